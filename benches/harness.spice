* channel harness: supplies, bench diode, input drivers, count load
.param vql = {vq - vdd}
vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvqd vqd 0 {vq}
vvql vql 0 {vql}
vcathode cathode 0 {cathode_v}
xspad anode cathode photon spad

* control voltages, 1 kohm source impedance (ctrlr is each bench's own)
vctrls ctrls_source 0 {ctrls_v}
rctrls ctrls_source ctrls 1k
vctrlq ctrlq_source 0 {ctrlq_v}
rctrlq ctrlq_source ctrlq 1k

* digital inputs through kit inverters, so the bench sources drive gate_n and range_n
* the bench's own cells sit on a supply of their own, so that vvdd carries the IP's current alone
vbench bench_vdd 0 {vdd}
xgatedrive gate gate_n bench_vdd 0 sg13g2_inv_1
xrangedrive range range_n bench_vdd 0 sg13g2_inv_1

* count load: 50 fF and one standard-cell input
ccount count 0 50f
xcountload count_n count bench_vdd 0 sg13g2_inv_1

xdut anode vq vqd vql vdd 0 gate range ctrls ctrlq ctrlr count bhiqa
