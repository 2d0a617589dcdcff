sense_train: the sense cell cycled as in the channel at 10 Mcounts/s
.include ../build/netlist/sense.spice
.include spad.spice
.param ctrls_v = 0.6

* supplies ramp from 0 V over 2 ns, the diode bias over 100 ns (see the sense testbench)
vvdd vdd 0 pwl(0 0 2n {vdd})
vvqd vqd 0 pwl(0 0 2n {vq})
vcathode cathode 0 pwl(0 0 100n {cathode_v})
vctrls ctrls_source 0 pwl(0 0 2n {ctrls_v})
rctrls ctrls_source ctrls 1k

* held as under a high Gate (pass off, clamp on, anode at ground) until 300 ns, then armed until the first
* photon at 450 ns. In every 100 ns cycle after it: photon, pass off and clamp on 1 ns later, anode lifted
* to vq for 5 ns, pass on with the anode pulled to ground for 2.5 ns, clamp released at 10 ns.
vphoton photon 0 pulse(0 1 450n 20p 20p 180p 100n)
vpass_n pass_n held_pass 0 pulse(0 {vdd} 451n 0.1n 0.1n 5.9n 100n)
vheld_pass held_pass 0 pwl(0 0 2n {vdd} 300n {vdd} 300.1n 0)
vhold_n hold_n held_hold 0 pulse({vdd} 0 451n 0.1n 0.1n 8.9n 100n)
vheld_hold held_hold 0 pwl(0 0 2n {-vdd} 300n {-vdd} 300.1n 0)
vlift lift_gate 0 pulse({vq} 0 451.5n 0.2n 0.2n 4.8n 100n)
vreset reset_gate held_reset pulse(0 {vdd} 457n 0.1n 0.1n 2.4n 100n 10)
vheld_reset held_reset trip_gate pwl(0 0 2n {vdd} 300n {vdd} 300.1n 0)
vtrip_gate trip_gate 0 pwl(0 0 1365n 0 1365.1n 3.3 1452n 3.3 1452.1n 0)
xpassdrive pass pass_n vdd 0 sg13g2_inv_1
xholddrive hold hold_n vdd 0 sg13g2_inv_1

xspad anode cathode photon spad
canode anode 0 0.2p
xlift anode lift_gate vqd vqd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xreset anode reset_gate forced 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* after the train the reset nMOS walks the anode from 0.15 V to 0.5 V and back through its source, with the
* clamp released, for the trip point of det
vforce forced 0 pwl(0 0 1370n 0 1371n 0.15 1411n 0.5 1451n 0.15 1452n 0)

vdut vdd vdd_dut 0
xdut anode pass hold ctrls det vpass vqd vdd_dut 0 sense
xdetload set1 det hold vdd 0 sg13g2_nor2_1

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vdd) v(photon) v(det) v(xdut.sense) v(vpass) i(vdut) v(anode)
tran 50p 1455n 0 50p
meas tran vdd_level find v(vdd) at=400n
let half = vdd_level / 2
let trip_up = 10
let trip_down = 10
meas tran trip_up find v(xdut.sense) when v(det)=$&half fall=1 td=1365n
meas tran trip_down find v(xdut.sense) when v(det)=$&half rise=1 td=1411n
let trip_v = (trip_up + trip_down) / 2

* last detection
meas tran onset_at when v(photon)=0.5 rise=10
meas tran det_at when v(det)=$&half fall=1 td=1349n
meas tran last_peak max v(xdut.sense) from=1349n to=1352n
meas tran train_vpass_v find v(vpass) at=1350n
meas tran train_vpass_min_v min v(vpass) from=450n to=1360n
meas tran train_vpass_max_v max v(vpass) from=450n to=1360n
meas tran idle_vpass_v avg v(vpass) from=350n to=450n
meas tran idle_ripple_v pp v(vpass) from=350n to=450n
meas tran supply_a avg i(vdut) from=350n to=450n
meas tran anode_top_v max v(anode) from=0 to=300n
let train_margin_v = last_peak - trip_v
let train_detect_ns = (det_at - onset_at) * 1e9
let idle_supply_uw = supply_a * vdd_level * 1e6

* start-up: from the start of the vdd ramp until vpass stays within 5% of its level at the end. The
* cell under test starts with both supplies at once and is held until 300 ns.
meas tran settled avg v(vpass) from=350n to=450n
let low = 0.95 * settled
meas tran reach when v(vpass)=$&low rise=last to=300n
meas tran top max v(vpass) from=0 to=300n
let startup_ns = reach * 1e9
let startup_overshoot_mv = (top - settled) * 1e3

print train_margin_v train_detect_ns train_vpass_v train_vpass_min_v train_vpass_max_v idle_vpass_v idle_ripple_v
print idle_supply_uw startup_ns startup_overshoot_mv anode_top_v
print trip_v
.endc
.end
