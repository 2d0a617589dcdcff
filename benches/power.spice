bhiqa power: both 1.2 V domains at 10 Mcounts/s
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k

vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}
vphoton photon 0 pulse(0 1 30n 20p 20p 180p 100n)

* a truncation tolerance of 20 rather than 7 moves none of the figures by 1% at tt and ss_cold, in fewer steps
.options trtol=20

.control
save v(vdd) v(vqd) v(vql) i(vvdd) i(vvqd) i(vvql) v(count)
tran 50p 330n 0 1n
let logic = -(v(vdd) * i(vvdd) + v(vqd) * i(vvqd) + v(vql) * i(vvql))
meas tran logic_power avg logic from=125n to=325n
meas tran counts_seen pp v(count) from=125n to=325n
let logic_power_uw = logic_power * 1e6
print logic_power_uw
.endc
.end
