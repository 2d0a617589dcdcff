hlshift: quench gate through the real driver, reported to the low side, edges and node extremes
.include ../build/netlist/qdrv.spice
.include ../build/netlist/hlshift.spice
.param vql = {vq - vdd}
.param swing = 0.05n

vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvqd vqd 0 {vq}
vvql vql 0 {vql}
vvpass vpass 0 {vdd + 0.75}
vbench vbench 0 {vdd}

* one quench channel: the command is a fraction of the high-side supply, referred to vql, buffered by
* two kit inverters between vqd and vql, and the anode is cleared by a bench hv nMOS while the quench is off
.subckt quench fraction clear_n qgate vq vqd vql vbench
bcommand command 0 v = v(vql) + v(fraction) * (v(vqd) - v(vql))
xcommand1 command_n command vqd vql sg13g2_inv_1
xcommand2 command_buf command_n vqd vql sg13g2_inv_1
xqdrv command_buf qgate anode vq vqd vql 0 qdrv
canode anode 0 0.7p
xcleardrive clear clear_n vbench 0 sg13g2_inv_1
xclear anode clear 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1
.ends quench

* the translator under test, its supplies through ammeters, qoff loaded by two kit inputs
.subckt reporter qgate qoff vqd vql vpass vdd
vsense_qd vqd vqd_dut 0
vsense_dd vdd vdd_dut 0
xdut qgate qoff vqd_dut vql vpass vdd_dut 0 hlshift
xload1 qoff_n1 qoff vdd 0 sg13g2_inv_1
xload2 qoff_n2 qoff vdd 0 sg13g2_inv_1
.ends reporter

* main case: quench on for 10 ns at 20 ns, a 1 ns quench at 50 ns, a 200 ns quench from 80 ns
vfraction_m fraction_m 0 pwl(0 0 20n 0 {20n + swing} 1 30n 1 {30n + swing} 0 50n 0 {50n + swing} 1 51n 1
+ {51n + swing} 0 80n 0 {80n + swing} 1 280n 1 {280n + swing} 0)
vclear_m clear_n_m 0 pwl(0 0 19.5n 0 19.55n {vdd} 32n {vdd} 32.05n 0 49.5n 0 49.55n {vdd} 53n {vdd} 53.05n 0
+ 79.5n 0 79.55n {vdd} 282n {vdd} 282.05n 0)
xquench_m fraction_m clear_n_m qgate_m vq vqd vql vbench quench
xreport_m qgate_m qoff_m vqd vql vpass vdd reporter

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save v(qgate_m) v(qoff_m)
+ v(xreport_m.xdut.on_sense) v(xreport_m.xdut.off_sense) v(xreport_m.xdut.on_state) v(xreport_m.xdut.off_state)
+ v(xreport_m.xdut.quench_on) v(xreport_m.xdut.quench_off) v(xreport_m.xdut.delay1) v(xreport_m.xdut.delay2)
+ v(xreport_m.xdut.delay3) v(xreport_m.xdut.on_pulse) v(xreport_m.xdut.off_pulse) v(xreport_m.xdut.on_stack)
+ v(xreport_m.xdut.off_stack) v(xreport_m.xdut.on_source) v(xreport_m.xdut.off_source)
+ v(xreport_m.xdut.on_kick) v(xreport_m.xdut.off_kick) v(xreport_m.xdut.on_pull) v(xreport_m.xdut.off_pull)
+ v(xreport_m.xdut.on_kick_stack) v(xreport_m.xdut.off_kick_stack) v(xreport_m.xdut.on_report)
+ i(v.xreport_m.vsense_qd) i(v.xreport_m.vsense_dd)
tran 5p 300n 0 250p

let supply = @vvdd[dc]
let quench = @vvq[dc]
let low = @vvql[dc]
let half = supply / 2
let middle = quench - supply / 2

* qgate mid-swing to qoff at vdd/2, for the 10 ns, 1 ns and 200 ns quench. A measure that fails keeps -1,
* and one longer than 5 ns has caught a later edge, so both count as failed.
let on1 = -1
let on2 = -1
let on3 = -1
let off1 = -1
let off2 = -1
let off3 = -1
meas tran on1 trig v(qgate_m) val=$&middle fall=1 td=19n targ v(qoff_m) val=$&half fall=1 td=19n
meas tran off1 trig v(qgate_m) val=$&middle rise=1 td=29n targ v(qoff_m) val=$&half rise=1 td=29n
meas tran on2 trig v(qgate_m) val=$&middle fall=1 td=49n targ v(qoff_m) val=$&half fall=1 td=49n
meas tran off2 trig v(qgate_m) val=$&middle rise=1 td=50.5n targ v(qoff_m) val=$&half rise=1 td=50.5n
meas tran on3 trig v(qgate_m) val=$&middle fall=1 td=79n targ v(qoff_m) val=$&half fall=1 td=79n
meas tran off3 trig v(qgate_m) val=$&middle rise=1 td=279n targ v(qoff_m) val=$&half rise=1 td=279n
let failed = (on1 lt 0) + (on2 lt 0) + (on3 lt 0) + (off1 lt 0) + (off2 lt 0) + (off3 lt 0)
let failed = failed + (on1 gt 5n) + (on2 gt 5n) + (on3 gt 5n) + (off1 gt 5n) + (off2 gt 5n) + (off3 gt 5n)
let on12 = (on1 + on2 + abs(on1 - on2)) / 2
let on_delay_ns = (on12 + on3 + abs(on12 - on3)) / 2 * 1e9
let off12 = (off1 + off2 + abs(off1 - off2)) / 2
let off_delay_ns = (off12 + off3 + abs(off12 - off3)) / 2 * 1e9

* settled report against the quench state
meas tran m1 find v(qoff_m) at=19n
meas tran m2 find v(qoff_m) at=29.5n
meas tran m3 find v(qoff_m) at=45n
meas tran m4 find v(qoff_m) at=75n
meas tran m5 find v(qoff_m) at=275n
meas tran m6 find v(qoff_m) at=299n
let mismatch = failed * 1000
let mismatch = mismatch + (m1 lt half) + (m2 gt half) + (m3 lt half) + (m4 lt half) + (m5 gt half) + (m6 lt half)

* node extremes of the main case, low side against vss and vdd, high side against vql and vqd
let low_min_v = vecmin(v(xreport_m.xdut.on_sense))
let low_max_v = vecmax(v(xreport_m.xdut.on_sense))
foreach node on_sense off_sense on_state off_state on_kick off_kick on_pull off_pull on_kick_stack off_kick_stack on_report
  let low_min_v = (low_min_v + vecmin(v(xreport_m.xdut.$node)) - abs(low_min_v - vecmin(v(xreport_m.xdut.$node)))) / 2
  let low_max_v = (low_max_v + vecmax(v(xreport_m.xdut.$node)) + abs(low_max_v - vecmax(v(xreport_m.xdut.$node)))) / 2
end
let low_min_v = (low_min_v + vecmin(v(qoff_m)) - abs(low_min_v - vecmin(v(qoff_m)))) / 2
let low_max_v = (low_max_v + vecmax(v(qoff_m)) + abs(low_max_v - vecmax(v(qoff_m)))) / 2
let low_over_v = low_max_v - supply
let high_min = vecmin(v(xreport_m.xdut.quench_on))
let high_max = vecmax(v(xreport_m.xdut.quench_on))
foreach node quench_on quench_off delay1 delay2 delay3 on_pulse off_pulse on_stack off_stack on_source off_source
  let high_min = (high_min + vecmin(v(xreport_m.xdut.$node)) - abs(high_min - vecmin(v(xreport_m.xdut.$node)))) / 2
  let high_max = (high_max + vecmax(v(xreport_m.xdut.$node)) + abs(high_max - vecmax(v(xreport_m.xdut.$node)))) / 2
end
let high_min_v = high_min - low
let high_over_v = high_max - quench

* settled supply currents of the main case, quench off and on
meas tran off_vqd avg i(v.xreport_m.vsense_qd) from=15n to=19n
meas tran off_vdd avg i(v.xreport_m.vsense_dd) from=15n to=19n
meas tran on_vqd avg i(v.xreport_m.vsense_qd) from=270n to=275n
meas tran on_vdd avg i(v.xreport_m.vsense_dd) from=270n to=275n
let static_off_vqd_ua = off_vqd * 1e6
let static_off_vdd_ua = off_vdd * 1e6
let static_on_vqd_ua = on_vqd * 1e6
let static_on_vdd_ua = on_vdd * 1e6

echo "on_delay_ns = $&on_delay_ns"
echo "off_delay_ns = $&off_delay_ns"
echo "mismatch = $&mismatch"
echo "low_min_v = $&low_min_v"
echo "low_over_v = $&low_over_v"
echo "high_min_v = $&high_min_v"
echo "high_over_v = $&high_over_v"
echo "static_off_vqd_ua = $&static_off_vqd_ua"
echo "static_off_vdd_ua = $&static_off_vdd_ua"
echo "static_on_vqd_ua = $&static_on_vqd_ua"
echo "static_on_vdd_ua = $&static_on_vdd_ua"
.endc
.end
