qdrv: quench driver alone, its input from two kit inverters on the high side, the anode 0.7 pF from ground
.include ../build/netlist/qdrv.spice
.param vql = {vq - vdd}

vvdd vdd 0 {vdd}
vvq vq 0 {vq}
vvqd vqd 0 {vq}
vvql vql 0 {vql}

* command referred to vql, quench on at 5 ns for 10 ns, again at 30 ns
vcommand command_low 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
bcommand command 0 v = v(vql) + v(command_low)
xcommand1 command_n command vqd vql sg13g2_inv_1
xcommand2 in command_n vqd vql sg13g2_inv_1

xdut in qgate anode vq vqd vql 0 qdrv
canode anode 0 0.7p

* bench nMOS clears the anode while the quench is off
vclear clear 0 pwl(0 {vdd} 4.9n {vdd} 4.95n 0 17n 0 17.05n {vdd} 29.9n {vdd} 29.95n 0 42n 0 42.05n {vdd})
xclear anode clear 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save in qgate anode
* the anode approaches 90% of vq at a shallow slope, so the step is held to 50 ps for that interpolated crossing
tran 5p 50n 0 50p
let middle = @vvql[dc] + @vvdd[dc] / 2
let top = 0.9 * @vvq[dc]
let gate_middle = (@vvql[dc] + @vvq[dc]) / 2

meas tran t_in1 when v(in)=$&middle rise=1
meas tran t_top1 when v(anode)=$&top rise=1
meas tran t_gate1 when v(qgate)=$&gate_middle fall=1
meas tran t_in2 when v(in)=$&middle rise=2
meas tran t_top2 when v(anode)=$&top rise=2
let quench_ns = (max(t_top1 - t_in1, t_top2 - t_in2)) * 1e9
let gate_ns = (t_gate1 - t_in1) * 1e9
echo "quench_ns = $&quench_ns"
echo "gate_ns = $&gate_ns"
.endc
.end
