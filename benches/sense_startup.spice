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

* load step on the first copy from 450 to 600 ns, about the pass gate's charge at 40 Mcounts/s
iload_a vpass_a 0 pwl(0 0 450n 0 450.1n 3u 600n 3u 600.1n 0)
vvdd_b vdd_b 0 pwl(0 0 100n 0 102n {vdd})
vvq_b vq_b 0 pwl(0 0 2n {vq})
xpassdrive_b pass_b 0 vdd_b 0 sg13g2_inv_1
xup_b 0 pass_b 0 ctrls det_b vpass_b vq_b vdd_b 0 sense

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vpass_a) v(vpass_b)
tran 50p 750n 0 100p

* from the start of the first supply ramp until vpass first reaches 95% of its level, the mean over 350 to
* 450 ns. The pump holds vpass in a band, so a later dip within the band does not count.
meas tran settled_a avg v(vpass_a) from=350n to=450n
meas tran settled_b avg v(vpass_b) from=350n to=450n
let low_a = 0.95 * settled_a
let low_b = 0.95 * settled_b
let reach_a = 1
let reach_b = 1
meas tran reach_a when v(vpass_a)=$&low_a rise=1
meas tran reach_b when v(vpass_b)=$&low_b rise=1 td=100n
meas tran early_b find v(vpass_b) at=100n
if early_b gt low_b
  let reach_b = 100n
end
meas tran top_a max v(vpass_a) to=450n
meas tran top_b max v(vpass_b) to=450n
let startup_vdd_first_ns = reach_a * 1e9
let startup_vq_first_ns = (reach_b - 100n) * 1e9
let startup_overshoot_mv = max(top_a - settled_a, top_b - settled_b) * 1e3
let startup_ns = max(startup_vdd_first_ns, startup_vq_first_ns)

* the band while idle, and the load step: lowest vpass under the load and the excursions after it, all
* against the level
meas tran idle_low min v(vpass_a) from=350n to=450n
meas tran idle_high max v(vpass_a) from=350n to=450n
let band_low_pct = (idle_low - settled_a) / settled_a * 100
let band_high_pct = (idle_high - settled_a) / settled_a * 100
meas tran loaded_low min v(vpass_a) from=450n to=600n
meas tran loaded_high max v(vpass_a) from=450n to=600n
meas tran after_low min v(vpass_a) from=600n to=750n
meas tran after_high max v(vpass_a) from=600n to=750n
let load_droop_pct = (settled_a - loaded_low) / settled_a * 100
let after_droop_pct = (settled_a - after_low) / settled_a * 100
let after_rise_pct = (after_high - settled_a) / settled_a * 100
print startup_vdd_first_ns startup_vq_first_ns startup_ns startup_overshoot_mv settled_a settled_b
print band_low_pct band_high_pct load_droop_pct after_droop_pct after_rise_pct loaded_low loaded_high after_low after_high
.endc
.end
