bhiqa start-up: supplies ramped in both orders with gate high
.include ../spice/bhiqa.spice
.include spad.spice
.param vql = {vq - vdd}
.param ctrls_v = 0.6

* one channel with vdd first, one with vq first; gate falls at 300 ns, a photon at 330 ns
vcathode cathode 0 {cathode_v}
vctrls ctrls_source 0 {ctrls_v}
rctrls ctrls_source ctrls 1k
vctrlq ctrlq_source 0 0
rctrlq ctrlq_source ctrlq 1k
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vphoton photon 0 pwl(0 0 330n 0 330.02n 1 330.2n 1 330.22n 0)
vbench bench_vdd 0 {vdd}
vgate gate_n 0 pwl(0 0 300n 0 300.1n {vdd})
vrange range_n 0 {vdd}

vvdd_a vdd_a 0 pwl(0 0 20n 0 120n {vdd})
vvq_a vq_a 0 pwl(0 0 120n 0 220n {vq})
vvql_a vql_a 0 pwl(0 0 120n 0 220n {vql})
xgatedrive_a gate_a gate_n vdd_a 0 sg13g2_inv_1
xrangedrive_a range_a range_n vdd_a 0 sg13g2_inv_1
xspad_a anode_a cathode photon spad
ccount_a count_a 0 50f
xcountload_a count_n_a count_a bench_vdd 0 sg13g2_inv_1
xdut_a anode_a vq_a vq_a vql_a vdd_a 0 gate_a range_a ctrls ctrlq ctrlr count_a bhiqa

vvdd_b vdd_b 0 pwl(0 0 120n 0 220n {vdd})
vvq_b vq_b 0 pwl(0 0 20n 0 120n {vq})
vvql_b vql_b 0 pwl(0 0 20n 0 120n {vql})
xgatedrive_b gate_b gate_n vdd_b 0 sg13g2_inv_1
xrangedrive_b range_b range_n vdd_b 0 sg13g2_inv_1
xspad_b anode_b cathode photon spad
ccount_b count_b 0 50f
xcountload_b count_n_b count_b bench_vdd 0 sg13g2_inv_1
xdut_b anode_b vq_b vq_b vql_b vdd_b 0 gate_b range_b ctrls ctrlq ctrlr count_b bhiqa

* a truncation tolerance of 20 rather than 7 moves none of the figures by 1% at tt and ss_cold, in fewer steps
.options trtol=20

.control
* the supplies start at 0 V, so the plain operating point is the one to take here
optran 1 1 1 500p 400n 100n
save v(vdd_a) v(vq_a) v(anode_a) v(count_a) v(xdut_a.q3) v(xdut_a.pass) v(xdut_a.hold) v(xdut_a.vpass)
+ v(vdd_b) v(vq_b) v(anode_b) v(count_b) v(xdut_b.q3) v(xdut_b.pass) v(xdut_b.hold) v(xdut_b.vpass)
tran 50p 600n 0 1n
meas tran vdd_level find v(vdd_a) at=290n
meas tran vq_level find v(vq_a) at=290n
let logic_mid = vdd_level / 2
let startup_faults = 0
let released_at = 1
let low_at = 1
meas tran anode_gated find v(anode_a) at=290n
meas tran reset_gated find v(xdut_a.q3) at=290n
meas tran pass_gated find v(xdut_a.pass) at=290n
meas tran count_high max v(count_a) from=220n to=300n
meas tran released_at when v(xdut_a.hold)=$&logic_mid fall=1 td=300n
meas tran low_at when v(anode_a)=0.05 fall=1 td=300n
let faults = (anode_gated lt 0.9 * vq_level) + (reset_gated gt logic_mid) + (pass_gated gt logic_mid)
let faults = faults + (count_high gt logic_mid) + (released_at gt 310n) + (low_at gt 310n)

* the photon at 330 ns is counted, and vpass at the arm is within 5% of its level at the end
let counted_at = 1
meas tran counted_at when v(count_a)=$&logic_mid rise=1 td=330n
meas tran vpass_armed find v(xdut_a.vpass) at=300n
meas tran vpass_settled avg v(xdut_a.vpass) from=500n to=600n
let faults = faults + (counted_at gt 335n) + (abs(vpass_armed - vpass_settled) gt 0.05 * vpass_settled)
echo "side a faults $&faults, vpass $&vpass_armed V at the arm, $&vpass_settled V settled"
let startup_faults = startup_faults + faults

let released_at = 1
let low_at = 1
meas tran anode_gated find v(anode_b) at=290n
meas tran reset_gated find v(xdut_b.q3) at=290n
meas tran pass_gated find v(xdut_b.pass) at=290n
meas tran count_high max v(count_b) from=220n to=300n
meas tran released_at when v(xdut_b.hold)=$&logic_mid fall=1 td=300n
meas tran low_at when v(anode_b)=0.05 fall=1 td=300n
let faults = (anode_gated lt 0.9 * vq_level) + (reset_gated gt logic_mid) + (pass_gated gt logic_mid)
let faults = faults + (count_high gt logic_mid) + (released_at gt 310n) + (low_at gt 310n)

* the photon at 330 ns is counted, and vpass at the arm is within 5% of its level at the end
let counted_at = 1
meas tran counted_at when v(count_b)=$&logic_mid rise=1 td=330n
meas tran vpass_armed find v(xdut_b.vpass) at=300n
meas tran vpass_settled avg v(xdut_b.vpass) from=500n to=600n
let faults = faults + (counted_at gt 335n) + (abs(vpass_armed - vpass_settled) gt 0.05 * vpass_settled)
echo "side b faults $&faults, vpass $&vpass_armed V at the arm, $&vpass_settled V settled"
let startup_faults = startup_faults + faults

print startup_faults
.endc
.end
