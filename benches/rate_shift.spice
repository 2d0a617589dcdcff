bhiqa rate shift: count delay at 40 and at 1 Mcounts/s
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.45 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}

* 40 Mcounts/s on the harness channel
vphoton photon 0 pulse(0 1 30n 20p 20p 180p 25n 9)

* 1 Mcounts/s on a second channel
xspad_slow anode_slow cathode photon_slow spad
vphoton_slow photon_slow 0 pulse(0 1 30n 20p 20p 180p 1u 2)
ccount_slow count_slow 0 50f
xcountload_slow count_n_slow count_slow bench_vdd 0 sg13g2_inv_1
xdut_slow anode_slow vq vqd vql vdd 0 gate range ctrls ctrlq ctrlr count_slow bhiqa

.control
save v(count) v(count_slow) v(vdd)
tran 10p 1.06u
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2
let total = 0
let photon = 3
while photon lt 9
  let onset = 30n + photon * 25n
  meas tran count_at when v(count)=$&logic_mid rise=1 td=$&onset
  let total = total + count_at - onset
  let photon = photon + 1
end
let fast_delay = total / 6
meas tran slow_at when v(count_slow)=$&logic_mid rise=1 td=1.029u
let slow_delay = slow_at - 1.03u
let count_delay_shift_ps = abs(fast_delay - slow_delay) * 1e12
let fast_delay_ps = fast_delay * 1e12
let slow_delay_ps = slow_delay * 1e12
print fast_delay_ps slow_delay_ps count_delay_shift_ps
.endc
.end
