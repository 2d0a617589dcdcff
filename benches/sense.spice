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

* The photon comes when the pump next starts after 250 ns, with vpass at the bottom of its band, which is
* the worst case for the margin, or at 700 ns if the pump has not run by then (vqd then feeds vpass through
* the start-up charger). Some 14 ns later the anode is lifted to vq as soon as the pump is stopped, at the
* top of its band, the worst case for the headroom. Photon and lift then hold themselves.
bflag flag_step 0 v = (time > 250n && (v(xdut.en) < v(vdd) / 2 || v(flag) > 0.5)) ? 1 : 0
rflag flag_step flag 100k
cflag flag 0 20f
bphoton photon_step 0 v = ((v(flag) > 0.5 && v(xdut.en) > v(vdd) / 2) || time > 700n || v(photon) > 0.5) ? 1 : 0
rphoton photon_step photon 1k
cphoton photon 0 20f
rlate photon late 20k
clate late 0 1p
blift lift_gate 0 v = (v(late) > 0.5 && (v(xdut.en) < v(vdd) / 2 || v(anode) > {vq} - 0.3)) ? 0 : v(vqd)
xlift anode lift_gate vqd vqd sg13_hv_pmos w=4u l=0.45u ng=1 m=1

* the run stops about 20 ns after the lift
bdone done_step 0 v = (v(late) > 0.5 && v(lift_gate) < v(vqd) / 2) ? 1 : 0
rdone done_step done 10k
cdone done 0 3p

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vdd) v(photon) v(late) v(det) v(xdut.sense) v(vpass) v(anode) v(lift_gate) v(xdut.en) v(done)
stop when v(done) > 0.5
tran 50p 1000n 0 50p
meas tran vdd_level find v(vdd) at=245n
let half = vdd_level / 2

* trip point: the mean of the sense node at the fall and the rise of det, which cancels the delay of det
let trip_up = 10
let trip_down = 10
meas tran trip_up find v(xdut.sense) when v(det)=$&half fall=1 td=155n
meas tran trip_down find v(xdut.sense) when v(det)=$&half rise=1 td=196n
let trip_v = (trip_up + trip_down) / 2

* a photon or a lift that never came leaves its time at 1 s, and the figures fail
let onset_at = 1
let lifted_at = 1
let det_at = 2
meas tran onset_at when v(photon)=0.5 rise=1
meas tran lifted_at when v(lift_gate)=$&half fall=1 td=$&onset_at
meas tran det_at when v(det)=$&half fall=1 td=$&onset_at
let peak_from = onset_at - 1n
let peak_to = lifted_at
let sense_peak_v = 10
let lifted_peak_v = 10
let vpass_photon_v = 0
let vpass_lift_v = 0
let stop_at = lifted_at + 15n
if stop_at lt 1000n
  meas tran sense_peak_v max v(xdut.sense) from=$&peak_from to=$&peak_to
  meas tran lifted_peak_v max v(xdut.sense) from=$&lifted_at to=$&stop_at
  meas tran vpass_photon_v find v(vpass) at=$&onset_at
  meas tran vpass_lift_v find v(vpass) at=$&lifted_at
end
meas tran anode_top_v max v(anode) from=0 to=150n
meas tran vpass_low_v min v(vpass) from=250n to=$&onset_at
meas tran vpass_high_v max v(vpass) from=250n to=$&onset_at
let highest = sense_peak_v
if lifted_peak_v gt highest
  let highest = lifted_peak_v
end
let sense_headroom_v = vdd_level - highest
let sense_margin_v = sense_peak_v - trip_v
let detect_ns = (det_at - onset_at) * 1e9
let onset_ns = onset_at * 1e9
let lifted_ns = lifted_at * 1e9

print sense_peak_v lifted_peak_v sense_headroom_v sense_margin_v detect_ns trip_v onset_ns lifted_ns anode_top_v
print vpass_photon_v vpass_lift_v vpass_low_v vpass_high_v
.endc
.end
