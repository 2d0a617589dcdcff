lvlshift: L2 closed through hlshift as in the channel, the quench driver on a 0.7 pF anode
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/qdrv.spice
.include ../build/netlist/hlshift.spice
.param vql = {vq - vdd}

* supplies ramp up together from 1 ns to 3 ns with the command low
vvdd vdd 0 pwl(0 0 1n 0 3n {vdd})
vvq vq 0 pwl(0 0 1n 0 3n {vq})
vvqd vqd 0 pwl(0 0 1n 0 3n {vq})
vvql vql 0 pwl(0 0 1n 0 3n {vql})
vvpass vpass 0 pwl(0 0 1n 0 3n {vdd + 0.75})
vbench vbench 0 {vdd}

* command through a kit inverter on the bench supply
* 15 ns: quench cycle of 10 ns, 40 ns: 0.3 ns pulse, 55 ns: 1 ns pulse,
* 70 ns: quench held for 40 ns while the latch holds alone
vcommand_n command_n 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd}
+ 40n {vdd} 40.05n 0 40.3n 0 40.35n {vdd} 55n {vdd} 55.05n 0 56n 0 56.05n {vdd}
+ 70n {vdd} 70.05n 0 110n 0 110.05n {vdd})
xcommand command command_n vbench 0 sg13g2_inv_1
xcommandb commandb command vbench 0 sg13g2_inv_1

* handshake as in the channel: set = command qoff, reset = !command !qoff
xqoffb qoffb qoff vdd 0 sg13g2_inv_1
xset set commandb qoffb vdd 0 sg13g2_nor2_2
xreset reset command qoff vdd 0 sg13g2_nor2_2
cset set 0 3f
creset reset 0 3f
cqoff qoff 0 3f

xdut set reset q qb vqd vql 0 lvlshift
xdrv q qgate anode vq vqd vql 0 qdrv
xsense qgate qoff vqd vql vpass vdd 0 hlshift

* anode load, cleared by a bench device once the quench is reported off and not commanded
canode anode 0 0.7p
xclearlogic clear command qoffb vbench 0 sg13g2_nor2_1
xclear anode clear 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save v(vdd) v(vqd) v(vql) v(command) v(set) v(reset) v(q) v(qb) v(qgate) v(anode) v(qoff)
+ v(xdut.set_mirror) v(xdut.reset_mirror) v(xdrv.stage1) v(xdrv.stage2)
+ i(vvq) i(vvqd) i(vvql) i(vvdd)
tran 5p 125n 0 250p

meas tran supply find v(vdd) at=10n
meas tran quench find v(vqd) at=10n
meas tran low find v(vql) at=10n
let half = supply / 2
let middle = (quench + low) / 2
let top = 0.9 * quench

* final state of each case against the command: power-up, cycle on and off, 0.3 ns pulse,
* 1 ns pulse, held on and off
compose wanted values 0 1 0 0 0 1 0
let index = 0
let low_error_v = 0
let stuck = 0
foreach at 12n 24.5n 38n 53n 68n 109.5n 124n
  meas tran q_end find v(q) at=$at
  meas tran qb_end find v(qb) at=$at
  meas tran gate_end find v(qgate) at=$at
  meas tran qoff_end find v(qoff) at=$at
  if wanted[index] gt 0.5
    let error = abs(qb_end - low)
    let wrong = (q_end lt middle) + (qb_end gt middle) + (gate_end gt middle) + (qoff_end gt half)
  else
    let error = abs(q_end - low)
    let wrong = (q_end gt middle) + (qb_end lt middle) + (gate_end lt middle) + (qoff_end lt half)
  end
  let low_error_v = (low_error_v + error + abs(low_error_v - error)) / 2
  if wrong gt 0
    let stuck = 1
  end
  let index = index + 1
end
* a wrong final state fails the low row
let low_error_v = low_error_v + stuck

* lowest high-side node after power-up
let settled = 10n
let min_node_v = quench
foreach node q qb qgate xdut.set_mirror xdut.reset_mirror xdrv.stage1 xdrv.stage2
  meas tran node_min min v($node) from=$&settled to=125n
  let min_node_v = (min_node_v + node_min - abs(min_node_v - node_min)) / 2
end
let floor_margin_v = min_node_v - (low - 0.1)

* mirror diodes, thin oxide, at most 1.32 V
let set_gap = v(vqd) - v(xdut.set_mirror)
let reset_gap = v(vqd) - v(xdut.reset_mirror)
meas tran set_diode max set_gap from=$&settled to=125n
meas tran reset_diode max reset_gap from=$&settled to=125n
let mirror_vsg_v = (set_diode + reset_diode + abs(set_diode - reset_diode)) / 2

* hv pull-down drains below vss
meas tran drain_set min v(xdut.set_mirror) from=$&settled to=125n
meas tran drain_reset min v(xdut.reset_mirror) from=$&settled to=125n
let drain_min = (drain_set + drain_reset - abs(drain_set - drain_reset)) / 2
let drain_undershoot_v = (abs(drain_min) - drain_min) / 2

* set to qgate mid-swing, cycle and hold
meas tran set1 trig v(set) val=$&half rise=1 td=14n targ v(qgate) val=$&middle fall=1 td=14n
meas tran set2 trig v(set) val=$&half rise=1 td=69n targ v(qgate) val=$&middle fall=1 td=69n
let delay_ns = (set1 + set2 + abs(set1 - set2)) / 2 * 1e9

* reset to qoff rising, cycle and hold
meas tran reset1 trig v(reset) val=$&half rise=1 td=24n targ v(qoff) val=$&half rise=1 td=24n
meas tran reset2 trig v(reset) val=$&half rise=1 td=109n targ v(qoff) val=$&half rise=1 td=109n
let qoff_delay_ns = (reset1 + reset2 + abs(reset1 - reset2)) / 2 * 1e9

* anode from ground to 90% of vq
meas tran lift trig v(set) val=$&half rise=1 td=14n targ v(anode) val=$&top rise=1 td=14n
let quench_ns = lift * 1e9

* one quench cycle, 14 to 40 ns
meas tran charge_vq integ i(vvq) from=14n to=40n
meas tran charge_vqd integ i(vvqd) from=14n to=40n
meas tran charge_vql integ i(vvql) from=14n to=40n
meas tran charge_vdd integ i(vvdd) from=14n to=40n
let vq_charge_pc = -charge_vq * 1e12
let energy_pj = -(quench * charge_vqd + low * charge_vql + supply * charge_vdd) * 1e12

echo "stuck = $&stuck"
echo "low_error_v = $&low_error_v"
echo "floor_margin_v = $&floor_margin_v"
echo "min_node_v = $&min_node_v"
echo "mirror_vsg_v = $&mirror_vsg_v"
echo "drain_undershoot_v = $&drain_undershoot_v"
echo "delay_ns = $&delay_ns"
echo "qoff_delay_ns = $&qoff_delay_ns"
echo "quench_ns = $&quench_ns"
echo "vq_charge_pc = $&vq_charge_pc"
echo "energy_pj = $&energy_pj"
.endc
.end
