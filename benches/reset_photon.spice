bhiqa reset photon: diode charge of a photon early in the longest reset against a normal avalanche
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 {ctrlr_fraction * vdd}
rctrlr ctrlr_source ctrlr 1k
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}

* photon source outside the IP: a prompt photon at 30 ns, then one held from the moment the first reset has
* brought the anode 0.1 V below the excess bias (the diode's latch level) until that reset ends
bbegun 0 begun i = 1m * ((time > 32n && v(xdut.q3) > {vdd} / 2) || v(begun) > 0.5 ? 1 : 0) - 1m * v(begun)
cbegun begun 0 10f
bended 0 ended i = 1m * ((v(begun) > 0.5 && v(xdut.q3) < {vdd} / 2) || v(ended) > 0.5 ? 1 : 0) - 1m * v(ended)
cended ended 0 10f
vprompt prompt 0 pwl(0 0 30n 0 30.02n 1 30.2n 1 30.22n 0)
bphoton photon 0 v = max(v(prompt), (v(begun) > 0.5 && v(ended) < 0.5 && v(anode) < {vq} - 0.6) ? 1 : 0)

.control
save v(anode) v(vdd) v(photon) v(xdut.q3) v(count) @b.xspad.bavalanche[i]
tran 20p 130n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2

* a missing edge leaves its time at 1 s, so every charge below reads far off
let reset_at = 1
let reset_end = 1
let late_at = 1
let late_count_at = 1
meas tran reset_at when v(xdut.q3)=$&logic_mid rise=1 td=30n
meas tran reset_end when v(xdut.q3)=$&logic_mid fall=1 td=$&reset_at
meas tran late_at when v(photon)=0.5 rise=1 td=$&reset_at
meas tran late_count_at when v(count)=$&logic_mid rise=1 td=$&late_at
let middle = (late_at + reset_end) / 2
meas tran normal_charge integ @b.xspad.bavalanche[i] from=29n to=$&reset_at
meas tran reset_charge integ @b.xspad.bavalanche[i] from=$&late_at to=$&reset_end
meas tran late_charge integ @b.xspad.bavalanche[i] from=$&late_at to=125n
meas tran reset_current find @b.xspad.bavalanche[i] at=$&middle
let reset_ns = (reset_end - reset_at) * 1e9
let photon_in_reset_ns = (late_at - reset_at) * 1e9
let count_after_reset_ns = (late_count_at - reset_end) * 1e9
let normal_charge_pc = normal_charge * 1e12
let reset_charge_pc = reset_charge * 1e12
let late_charge_pc = late_charge * 1e12
let reset_current_ma = reset_current * 1e3
let charge_ratio = reset_charge / normal_charge
print reset_ns photon_in_reset_ns count_after_reset_ns reset_current_ma normal_charge_pc reset_charge_pc late_charge_pc charge_ratio
.endc
.end
