sense: bench diode into the sense cell, pass on
.include ../build/netlist/sense.spice
.include spad.spice
.param ctrls_v = 0.6

* supplies ramp from 0 V over 2 ns, so the transient needs no operating point. The diode bias ramps over
* 100 ns, because over 2 ns its displacement current through the diode lifts the anode to about 6 V.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvqd vqd 0 pwl(0 0 2n {vq})
vcathode cathode 0 pwl(0 0 100n {cathode_v})
vctrls ctrls_source 0 pwl(0 0 2n {ctrls_v})
rctrls ctrls_source ctrls 1k

* pass on throughout, anode held by the reset nMOS while the pump starts, reset off at 200 ns and clamp
* released at 200.5 ns
vpass_n pass_n 0 0
vhold_n hold_n 0 pwl(0 0 200.5n 0 200.6n {vdd})
vreset reset_gate 0 pwl(0 0 2n {vdd} 200n {vdd} 200.1n 0)
xpassdrive pass pass_n vdd 0 sg13g2_inv_1
xholddrive hold hold_n vdd 0 sg13g2_inv_1

* diode and 0.2 pF of extra anode load, one photon at 250 ns
xspad anode cathode photon spad
canode anode 0 0.2p
xreset anode reset_gate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vphoton photon 0 pwl(0 0 250n 0 250.02n 1 250.2n 1 250.22n 0)

xdut anode pass hold ctrls det vpass vqd vdd 0 sense
xdetload set1 det hold vdd 0 sg13g2_nor2_1

* anode lifted to vq at 280 ns with the pass switch still on
xlift anode lift_gate vqd vqd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
vlift lift_gate 0 pwl(0 {vq} 280n {vq} 280.2n 0)

* second copy for the trip point, its anode forced up and back down over 260 ns and its vpass held by the
* bench. The trip point is the mean of the sense node at the fall and at the rise of det, which cancels the
* delay of det.
vforce forced 0 pwl(0 0 20n 0 150n 1.2 280n 0)
vtrip_vpass trip_vpass 0 pwl(0 0 2n {vdd + 0.8})
vtrip_pass_n trip_pass_n 0 0
vtrip_hold_n trip_hold_n 0 pwl(0 0 2n {vdd})
xtrippassdrive trip_pass trip_pass_n vdd 0 sg13g2_inv_1
xtripholddrive trip_hold trip_hold_n vdd 0 sg13g2_inv_1
xtrip forced trip_pass trip_hold ctrls trip_det trip_vpass vqd vdd 0 sense
xtripload trip_set1 trip_det trip_hold vdd 0 sg13g2_nor2_1

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vdd) v(photon) v(det) v(xdut.sense) v(vpass) v(anode) v(trip_det) v(xtrip.sense)
tran 5p 300n
meas tran vdd_level find v(vdd) at=250n
let half = vdd_level / 2
meas tran trip_up find v(xtrip.sense) when v(trip_det)=$&half fall=1
meas tran trip_down find v(xtrip.sense) when v(trip_det)=$&half rise=1 td=150n
let trip_v = (trip_up + trip_down) / 2
meas tran onset_at when v(photon)=0.5 rise=1
meas tran det_at when v(det)=$&half fall=1 td=240n
meas tran peak max v(xdut.sense) from=240n
meas tran vpass_v find v(vpass) at=250n
meas tran vpass_ripple_v pp v(vpass) from=200n to=250n
meas tran anode_top_v max v(anode) from=0 to=200n
let sense_peak_v = peak
let sense_headroom_v = vdd_level - peak
let sense_margin_v = peak - trip_v
let detect_ns = (det_at - onset_at) * 1e9

print sense_peak_v sense_headroom_v sense_margin_v detect_ns vpass_v vpass_ripple_v anode_top_v trip_v
.endc
.end
