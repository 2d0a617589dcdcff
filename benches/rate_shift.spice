bhiqa rate shift: count delay after a 1 us rest and at 40 Mcounts/s
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}

* the first photon comes 1 us after the channel armed, as at 1 Mcounts/s, then eight more at 40 Mcounts/s
vphoton photon 0 pulse(0 1 1u 20p 20p 180p 25n 9)

.control
save v(count) v(vdd) v(photon)
tran 100p 1.23u
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2
* each delay in one measure, so that it keeps its digits, where two times near 1 us would round to 1 ps
meas tran rested_delay trig v(photon) val=0.5 rise=1 targ v(count) val=$&logic_mid td=0.99u rise=1
let total = 0
let pulse = 3
while pulse lt 9
  let onset = 1u + pulse * 25n
  let edge = pulse + 1
  meas tran delay trig v(photon) val=0.5 rise=$&edge targ v(count) val=$&logic_mid td=$&onset rise=1
  let total = total + delay
  let pulse = pulse + 1
end
let busy_delay = total / 6
let count_delay_shift_ps = abs(busy_delay - rested_delay) * 1e12
let rested_delay_ps = rested_delay * 1e12
let busy_delay_ps = busy_delay * 1e12
print rested_delay_ps busy_delay_ps count_delay_shift_ps
.endc
.end
