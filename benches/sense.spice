sense: bench diode into the sense cell, pass on
.include ../build/netlist/sense.spice
.include spad.spice
.param ctrls_v = 0.6

vvdd vdd 0 {vdd}
vvqd vqd 0 {vq}
vcathode cathode 0 {cathode_v}
vctrls ctrls_source 0 {ctrls_v}
rctrls ctrls_source ctrls 1k

* pass on throughout, reset nMOS off at 1.5 ns, clamp released at 2 ns. The photon comes at 410 ns,
* because the pump takes up to about 300 ns to lift vpass from its operating point at ss_cold.
vpass_n pass_n 0 0
vhold_n hold_n 0 pwl(0 0 2n 0 2.1n {vdd})
vreset reset_gate 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
xpassdrive pass pass_n vdd 0 sg13g2_inv_1
xholddrive hold hold_n vdd 0 sg13g2_inv_1

* diode and 0.2 pF of extra anode load, one photon at 410 ns
xspad anode cathode photon spad
canode anode 0 0.2p
xreset anode reset_gate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vphoton photon 0 pwl(0 0 410n 0 410.02n 1 410.2n 1 410.22n 0)

xdut anode pass hold ctrls det vpass vqd vdd 0 sense
xdetload set1 det hold vdd 0 sg13g2_nor2_1

* anode lifted to vq at 440 ns with the pass switch still on
xlift anode lift_gate vqd vqd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
vlift lift_gate 0 pwl(0 {vq} 440n {vq} 440.2n 0)

* second copy, anode forced, for the trip point. Its pump does not run in a DC sweep, so its vpass is
* held by the bench.
vforce forced 0 0
vtrip_vpass trip_vpass 0 {vdd + 0.8}
vtrip_pass_n trip_pass_n 0 0
vtrip_hold_n trip_hold_n 0 {vdd}
xtrippassdrive trip_pass trip_pass_n vdd 0 sg13g2_inv_1
xtripholddrive trip_hold trip_hold_n vdd 0 sg13g2_inv_1
xtrip forced trip_pass trip_hold ctrls trip_det trip_vpass vqd vdd 0 sense
xtripload trip_set1 trip_det trip_hold vdd 0 sg13g2_nor2_1

.control
save v(vdd) v(trip_det) v(xtrip.sense)
dc vforce 0 1.5 1m
let half = v(vdd)[0] / 2
meas dc trip_point find v(xtrip.sense) when v(trip_det)=$&half fall=1
set trip = "$&trip_point"

save v(vdd) v(photon) v(det) v(xdut.sense) v(vpass)
tran 5p 460n
let half = v(vdd)[0] / 2
meas tran onset_at when v(photon)=0.5 rise=1
meas tran det_at when v(det)=$&half fall=1 td=400n
meas tran peak max v(xdut.sense) from=400n
meas tran vpass_v find v(vpass) at=410n
meas tran vpass_ripple_v pp v(vpass) from=300n to=400n
let sense_peak_v = peak
let sense_headroom_v = v(vdd)[0] - peak
let sense_margin_v = peak - $trip
let detect_ns = (det_at - onset_at) * 1e9

print sense_peak_v sense_headroom_v sense_margin_v detect_ns vpass_v vpass_ripple_v
echo "trip_v = $trip"
.endc
.end
