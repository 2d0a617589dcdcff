sense_startup: the sense cell's vpass start-up in both supply orders, pass on and anode at ground
.include ../build/netlist/sense.spice
.param ctrls_v = 0.6

vctrls ctrls_source 0 pwl(0 0 2n {ctrls_v})
rctrls ctrls_source ctrls 1k

* vdd first (a) and vq first (b), the second supply 100 ns after the first
vvdd_a vdd_a 0 pwl(0 0 2n {vdd})
vvq_a vq_a 0 pwl(0 0 100n 0 102n {vq})
xpassdrive_a pass_a 0 vdd_a 0 sg13g2_inv_1
xup_a 0 pass_a 0 ctrls det_a vpass_a vq_a vdd_a 0 sense
vvdd_b vdd_b 0 pwl(0 0 100n 0 102n {vdd})
vvq_b vq_b 0 pwl(0 0 2n {vq})
xpassdrive_b pass_b 0 vdd_b 0 sg13g2_inv_1
xup_b 0 pass_b 0 ctrls det_b vpass_b vq_b vdd_b 0 sense

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vpass_a) v(vpass_b)
tran 10p 600n 0 20p

* from the start of the first supply ramp until vpass stays within 5% of its level at the end
meas tran settled_a avg v(vpass_a) from=500n to=600n
meas tran settled_b avg v(vpass_b) from=500n to=600n
let low_a = 0.95 * settled_a
let low_b = 0.95 * settled_b
meas tran reach_a when v(vpass_a)=$&low_a rise=last
meas tran reach_b when v(vpass_b)=$&low_b rise=last
meas tran top_a max v(vpass_a)
meas tran top_b max v(vpass_b)
let startup_vdd_first_ns = reach_a * 1e9
let startup_vq_first_ns = (reach_b - 100n) * 1e9
let startup_overshoot_mv = max(top_a - settled_a, top_b - settled_b) * 1e3
print startup_vdd_first_ns startup_vq_first_ns startup_overshoot_mv settled_a settled_b
.endc
.end
