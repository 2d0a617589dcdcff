lvlshift: set and reset into L2, the quench driver on a 0.7 pF anode, qgate sensed back by hlshift
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/qdrv.spice
.include ../build/netlist/hlshift.spice
.param vql = {vq - vdd}

vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvqd vqd 0 {vq}
vvql vql 0 {vql}
vvpass vpass 0 {vdd + 0.75}
vbench vbench 0 {vdd}

* inverted stimuli through kit inverters
* 1 ns: first reset
* 10 ns: cycle as in the channel, reset falls, set rises, 20 ns reset rises, set falls
* 35 ns: set and reset as short pulses, the latch holds alone in between
* 65 ns: set and reset rise together, 75 ns: set rises while reset is high
vset_n set_n 0 pwl(0 {vdd} 10.1n {vdd} 10.15n 0 20.1n 0 20.15n {vdd} 35n {vdd} 35.05n 0 37n 0 37.05n {vdd}
+ 65n {vdd} 65.05n 0 70n 0 70.05n {vdd} 75n {vdd} 75.05n 0 80n 0 80.05n {vdd})
vreset_n reset_n 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 34n 0 34.05n {vdd}
+ 45n {vdd} 45.05n 0 47n 0 47.05n {vdd} 55n {vdd} 55.05n 0 62n 0 62.05n {vdd} 65n {vdd} 65.05n 0)
xsetdrive set set_n vdd 0 sg13g2_inv_1
xresetdrive reset reset_n vdd 0 sg13g2_inv_1

xdut set reset q qb vqd vql 0 lvlshift
xdrv q qgate anode vq vqd vql 0 qdrv
xsense qgate qoff vqd vql vpass vdd 0 hlshift
xqoffload qoff_n qoff vdd 0 sg13g2_inv_1

* anode load, pulled to ground by a bench device only while the quench pMOS is off
canode anode 0 0.7p
vclear_n clear_n 0 pwl(0 0 9n 0 9.05n {vdd} 23n {vdd} 23.05n 0 33n 0 33.05n {vdd} 48n {vdd} 48.05n 0 54n 0 54.05n {vdd})
xcleardrive clear clear_n vbench 0 sg13g2_inv_1
xclear anode clear 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1

.control
save v(set) v(reset) v(q) v(qb) v(qgate) v(anode) v(qoff)
+ v(xdut.set_node) v(xdut.reset_node) v(xdut.set_boost) v(xdut.reset_boost) v(xdut.set_copy) v(xdut.reset_copy)
+ v(xdrv.stage1) v(xdrv.stage2)
+ v(xsense.quench_on) v(xsense.quench_off) v(xsense.delay1) v(xsense.delay2) v(xsense.delay3)
+ v(xsense.on_pulse) v(xsense.off_pulse) v(xsense.on_stack) v(xsense.off_stack)
+ i(vvq) i(vvqd) i(vvql) i(vvdd)
tran 5p 85n

let supply = @vvdd[dc]
let quench = @vvq[dc]
let low = @vvql[dc]
let half = supply / 2
let middle = (quench + low) / 2
let top = 0.9 * quench

* low level of q and qb after settling: set, reset, set by pulse, reset by pulse, both high, set under reset
meas tran qb_set find v(qb) at=19n
meas tran q_reset find v(q) at=33n
meas tran qb_pulse find v(qb) at=44n
meas tran q_pulse find v(q) at=54n
meas tran q_both find v(q) at=69n
meas tran q_held find v(q) at=79.5n
let e1 = abs(qb_set - low)
let e2 = abs(q_reset - low)
let e3 = abs(qb_pulse - low)
let e4 = abs(q_pulse - low)
let e5 = abs(q_both - low)
let e6 = abs(q_held - low)
let e12 = (e1 + e2 + abs(e1 - e2)) / 2
let e34 = (e3 + e4 + abs(e3 - e4)) / 2
let e56 = (e5 + e6 + abs(e5 - e6)) / 2
let e1234 = (e12 + e34 + abs(e12 - e34)) / 2
let low_error_v = (e1234 + e56 + abs(e1234 - e56)) / 2

* lowest high-side node of the translators and the driver
let n1 = vecmin(v(xdut.set_node))
let n2 = vecmin(v(xdut.reset_node))
let n3 = vecmin(v(q))
let n4 = vecmin(v(qb))
let n5 = vecmin(v(xdut.set_copy))
let n6 = vecmin(v(xdut.reset_copy))
let n7 = vecmin(v(xdut.set_boost))
let n8 = vecmin(v(xdut.reset_boost))
let n9 = vecmin(v(xdrv.stage1))
let n10 = vecmin(v(xdrv.stage2))
let n11 = vecmin(v(qgate))
let n12 = vecmin(v(xsense.quench_on))
let n13 = vecmin(v(xsense.quench_off))
let n14 = vecmin(v(xsense.delay1))
let n15 = vecmin(v(xsense.delay2))
let n16 = vecmin(v(xsense.delay3))
let n17 = vecmin(v(xsense.on_pulse))
let n18 = vecmin(v(xsense.off_pulse))
let n19 = vecmin(v(xsense.on_stack))
let n20 = vecmin(v(xsense.off_stack))
let min_node_v = n1
foreach n n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20
  let min_node_v = (min_node_v + $n - abs(min_node_v - $n)) / 2
end
let floor_margin_v = min_node_v - (low - 0.1)

* hv pull-down drains below vss
let drain_min = (n1 + n2 - abs(n1 - n2)) / 2
let drain_undershoot_v = (abs(drain_min) - drain_min) / 2

* set to qgate mid-swing, both set cycles
meas tran set1 trig v(set) val=$&half rise=1 td=9n targ v(qgate) val=$&middle fall=1 td=9n
meas tran set2 trig v(set) val=$&half rise=1 td=34n targ v(qgate) val=$&middle fall=1 td=34n
let delay_ns = (set1 + set2 + abs(set1 - set2)) / 2 * 1e9

* reset to qoff rising, both reset cycles
meas tran reset1 trig v(reset) val=$&half rise=1 td=19n targ v(qoff) val=$&half rise=1 td=19n
meas tran reset2 trig v(reset) val=$&half rise=1 td=44n targ v(qoff) val=$&half rise=1 td=44n
let qoff_delay_ns = (reset1 + reset2 + abs(reset1 - reset2)) / 2 * 1e9

* anode from ground to 90% of vq
meas tran lift trig v(set) val=$&half rise=1 td=9n targ v(anode) val=$&top rise=1 td=9n
let quench_ns = lift * 1e9

* one channel-like cycle, 9.5 to 33 ns
meas tran charge_vq integ i(vvq) from=9.5n to=33n
meas tran charge_vqd integ i(vvqd) from=9.5n to=33n
meas tran charge_vql integ i(vvql) from=9.5n to=33n
meas tran charge_vdd integ i(vvdd) from=9.5n to=33n
let vq_charge_pc = -charge_vq * 1e12
let energy_pj = -(quench * charge_vqd + low * charge_vql + supply * charge_vdd) * 1e12

echo "low_error_v = $&low_error_v"
echo "floor_margin_v = $&floor_margin_v"
echo "min_node_v = $&min_node_v"
echo "drain_undershoot_v = $&drain_undershoot_v"
echo "delay_ns = $&delay_ns"
echo "qoff_delay_ns = $&qoff_delay_ns"
echo "quench_ns = $&quench_ns"
echo "vq_charge_pc = $&vq_charge_pc"
echo "energy_pj = $&energy_pj"
.endc
.end
