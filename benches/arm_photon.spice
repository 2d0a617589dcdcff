bhiqa arm photon: count delay of a photon at the armed instant against a prompt photon
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}

* photon source outside the IP: a prompt photon at 30 ns, then one whenever the clamp is released between
* 32 ns and 52 ns, so the second photon lands exactly at the armed instant at every corner
vprompt prompt 0 pwl(0 0 30n 0 30.02n 1 30.2n 1 30.22n 0)
bphoton photon 0 v = max(v(prompt), (time > 32n && time < 52n && v(xdut.hold) < {vdd} / 2) ? 1 : 0)

.control
save v(count) v(vdd) v(photon) v(xdut.hold) v(anode)
* keep the 20 ps step: with a largest step of 40 ps or more the shift at tt moves by about 1.5 ps, 12% of it
tran 20p 70n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2

* a count missing after either photon leaves its time at 1 s
let prompt_at = 1
let prompt_count_at = 1
let armed_at = 1
let armed_count_at = 1
meas tran prompt_at when v(photon)=0.5 rise=1
meas tran prompt_count_at when v(count)=$&logic_mid rise=1 td=$&prompt_at
meas tran armed_at when v(photon)=0.5 rise=1 td=32n
meas tran armed_count_at when v(count)=$&logic_mid rise=1 td=$&armed_at
let prompt_delay_ps = (prompt_count_at - prompt_at) * 1e12
let armed_delay_ps = (armed_count_at - armed_at) * 1e12
let arm_shift_ps = abs(armed_delay_ps - prompt_delay_ps)

* the anode is back within 50 mV of ground before the clamp lets go: both instants, from the prompt photon
let settled_at = 1
meas tran settled_at when v(anode)=0.05 fall=1 td=$&prompt_at
let anode_settled_ns = (settled_at - prompt_at) * 1e9
let released_ns = (armed_at - prompt_at) * 1e9
print prompt_delay_ps armed_delay_ps arm_shift_ps anode_settled_ns released_ns
.endc
.end
