hlshift_states: translator reports with the latch forced wrong and at power-up in both supply orders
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

* latch forced to the wrong report at the operating point, quench held off (f1) and on (f2)
vfraction_f1 fraction_f1 0 0
vclear_f1 clear_n_f1 0 0
xquench_f1 fraction_f1 clear_n_f1 qgate_f1 vq vqd vql vbench quench
xreport_f1 qgate_f1 qoff_f1 vqd vql vpass vdd reporter
vfraction_f2 fraction_f2 0 1
vclear_f2 clear_n_f2 0 {vdd}
xquench_f2 fraction_f2 clear_n_f2 qgate_f2 vq vqd vql vbench quench
xreport_f2 qgate_f2 qoff_f2 vqd vql vpass vdd reporter
.ic v(xreport_f1.xdut.on_state)={vdd} v(xreport_f1.xdut.off_state)=0
.ic v(xreport_f2.xdut.on_state)=0 v(xreport_f2.xdut.off_state)={vdd}

* power-up from 0 V: vdd first (p1, p3) or vq first (p2, p4), quench off (p1, p2) or on (p3, p4) at
* power-up, toggled at 150 ns and back at 200 ns
vvdd_early vdd_early 0 pwl(0 0 5n 0 55n {vdd})
vvq_early vq_early 0 pwl(0 0 5n 0 55n {vq})
vvql_early vql_early 0 pwl(0 0 5n 0 55n {vql})
vvdd_late vdd_late 0 pwl(0 0 60n 0 110n {vdd})
vvq_late vq_late 0 pwl(0 0 60n 0 110n {vq})
vvql_late vql_late 0 pwl(0 0 60n 0 110n {vql})
vfraction_up fraction_up 0 pwl(0 0 150n 0 {150n + swing} 1 200n 1 {200n + swing} 0)
vfraction_down fraction_down 0 pwl(0 1 150n 1 {150n + swing} 0 200n 0 {200n + swing} 1)
vclear_up clear_n_up 0 pwl(0 0 149.5n 0 149.55n {vdd} 202n {vdd} 202.05n 0)
vclear_down clear_n_down 0 pwl(0 {vdd} 152n {vdd} 152.05n 0 199.5n 0 199.55n {vdd})
xquench_p1 fraction_up clear_n_up qgate_p1 vq_late vq_late vql_late vbench quench
xreport_p1 qgate_p1 qoff_p1 vq_late vql_late vpass vdd_early reporter
xquench_p2 fraction_up clear_n_up qgate_p2 vq_early vq_early vql_early vbench quench
xreport_p2 qgate_p2 qoff_p2 vq_early vql_early vpass vdd_late reporter
xquench_p3 fraction_down clear_n_down qgate_p3 vq_late vq_late vql_late vbench quench
xreport_p3 qgate_p3 qoff_p3 vq_late vql_late vpass vdd_early reporter
xquench_p4 fraction_down clear_n_down qgate_p4 vq_early vq_early vql_early vbench quench
xreport_p4 qgate_p4 qoff_p4 vq_early vql_early vpass vdd_late reporter

.control
* the plain operating point holds the forced latch states, which a power-up transient from 0 V would lose
optran 1 1 1 500p 400n 100n
save v(qoff_f1) v(qoff_f2) v(qoff_p1) v(qoff_p2) v(qoff_p3) v(qoff_p4)
* only settled reports are judged here, several ns after each edge, so the step may grow to 1 ns
tran 5p 210n 0 1n

let half = @vvdd[dc] / 2
meas tran f1 find v(qoff_f1) at=100n
meas tran f2 find v(qoff_f2) at=100n
let mismatch = (f1 lt half) + (f2 gt half)

* how long each forced latch takes to correct its report, 1 s where it never does
let f1_recover_at = 1
let f2_recover_at = 1
meas tran f1_recover_at when v(qoff_f1)=$&half rise=1
meas tran f2_recover_at when v(qoff_f2)=$&half fall=1
let f1_recover_ns = f1_recover_at * 1e9
let f2_recover_ns = f2_recover_at * 1e9
meas tran p1a find v(qoff_p1) at=115n
meas tran p1b find v(qoff_p1) at=155n
meas tran p1c find v(qoff_p1) at=205n
meas tran p2a find v(qoff_p2) at=115n
meas tran p2b find v(qoff_p2) at=155n
meas tran p2c find v(qoff_p2) at=205n
meas tran p3a find v(qoff_p3) at=115n
meas tran p3b find v(qoff_p3) at=155n
meas tran p3c find v(qoff_p3) at=205n
meas tran p4a find v(qoff_p4) at=115n
meas tran p4b find v(qoff_p4) at=155n
meas tran p4c find v(qoff_p4) at=205n
let mismatch = mismatch + (p1a lt half) + (p1b gt half) + (p1c lt half) + (p2a lt half) + (p2b gt half) + (p2c lt half)
let mismatch = mismatch + (p3a gt half) + (p3b lt half) + (p3c gt half) + (p4a gt half) + (p4b lt half) + (p4c gt half)

echo "mismatch = $&mismatch"
echo "f1_recover_ns = $&f1_recover_ns"
echo "f2_recover_ns = $&f2_recover_ns"
.endc
.end
