sense: bench diode into the sense cell, pass on
.include ../build/netlist/sense.spice
.include spad.spice
.param ctrls_v = 0.6

* supplies ramp from 0 V over 2 ns, so the transient needs no operating point. The diode bias ramps over
* 100 ns, because over 2 ns its displacement current through the diode lifts the anode to about 6 V.
vvdd vdd 0 pwl(0 0 2n {vdd})
vvqd vqd 0 pwl(0 0 2n {vq})
vhigh high 0 pwl(0 0 2n 3.3)
vcathode cathode 0 pwl(0 0 100n {cathode_v})
vctrls ctrls_source 0 pwl(0 0 2n {ctrls_v})
rctrls ctrls_source ctrls 1k

* pass on throughout, clamp released at 150 ns
vpass_n pass_n 0 0
vhold_n hold_n 0 pwl(0 0 150n 0 150.1n {vdd})
xpassdrive pass pass_n vdd 0 sg13g2_inv_1
xholddrive hold hold_n vdd 0 sg13g2_inv_1

* The reset nMOS holds the anode while the pump starts, then walks it from 0.15 V to 0.5 V and back through its
* source for the trip point of det, and lets go at 245 ns.
xspad anode cathode photon spad
canode anode 0 0.2p
vreset reset_gate 0 pwl(0 0 2n 3.3 245n 3.3 245.1n 0)
vforce forced 0 pwl(0 0 155n 0 156n 0.15 196n 0.5 236n 0.15 237n 0)
xreset anode reset_gate forced 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

xdut anode pass hold ctrls det vpass vqd vdd 0 sense
xdetload set1 det hold vdd 0 sg13g2_nor2_1

* photon at 250 ns, anode lifted to vq at 280 ns with the pass switch still on
vphoton photon 0 pwl(0 0 250n 0 250.02n 1 250.2n 1 250.22n 0)
vlift lift_gate 0 pwl(0 {vq} 280n {vq} 280.2n 0)
xlift anode lift_gate vqd vqd sg13_hv_pmos w=4u l=0.45u ng=1 m=1

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vdd) v(photon) v(det) v(xdut.sense) v(vpass) v(anode) v(lift_gate)
tran 50p 300n 0 50p
meas tran vdd_level find v(vdd) at=245n
let half = vdd_level / 2

* trip point: the mean of the sense node at the fall and the rise of det, which cancels the delay of det
let trip_up = 10
let trip_down = 10
meas tran trip_up find v(xdut.sense) when v(det)=$&half fall=1 td=155n
meas tran trip_down find v(xdut.sense) when v(det)=$&half rise=1 td=196n
let trip_v = (trip_up + trip_down) / 2

* a detection that never came leaves its time at 1 s, and detect_ns fails
let det_at = 2
meas tran onset_at when v(photon)=0.5 rise=1
meas tran det_at when v(det)=$&half fall=1 td=$&onset_at
meas tran sense_peak_v max v(xdut.sense) from=249n to=280n
meas tran lifted_peak_v max v(xdut.sense) from=280n to=300n
meas tran vpass_v find v(vpass) at=250n
meas tran vpass_ripple_v pp v(vpass) from=200n to=250n
meas tran anode_top_v max v(anode) from=0 to=150n
let highest = sense_peak_v
if lifted_peak_v gt highest
  let highest = lifted_peak_v
end
let sense_headroom_v = vdd_level - highest
let sense_margin_v = sense_peak_v - trip_v
let detect_ns = (det_at - onset_at) * 1e9

print sense_peak_v lifted_peak_v sense_headroom_v sense_margin_v detect_ns trip_v anode_top_v vpass_v vpass_ripple_v
.endc
.end
