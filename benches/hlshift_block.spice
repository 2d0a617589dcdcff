hlshift block: quench gate to qoff, both edges
.include ../build/netlist/hlshift.spice
.param vql = {vq - vdd}

vvdd vdd 0 {vdd}
vvqd vqd 0 {vq}
vvql vql 0 {vql}
vvpass vpass 0 {vdd + 0.75}

* quench command referred to vql, 100 ps edges, buffered between vqd and vql: quench on at 5 ns, off at 15 ns
vcommand command vql pwl(0 {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})
xbuffer1 command_n command vqd vql sg13g2_inv_1
xbuffer2 in command_n vqd vql sg13g2_inv_2

xdut in qoff vqd vql vpass vdd 0 hlshift
xload1 qoff_n1 qoff vdd 0 sg13g2_inv_1
xload2 qoff_n2 qoff vdd 0 sg13g2_inv_1

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save in qoff
tran 5p 25n 0 250p

let half = @vvdd[dc] / 2
let middle = @vvqd[dc] - half
meas tran t_on_in when v(in)=$&middle fall=1
meas tran t_on_qoff when v(qoff)=$&half fall=1 td=$&t_on_in
meas tran t_off_in when v(in)=$&middle rise=1
meas tran t_off_qoff when v(qoff)=$&half rise=1 td=$&t_off_in
let on_delay_ns = (t_on_qoff - t_on_in) * 1e9
let off_delay_ns = (t_off_qoff - t_off_in) * 1e9
let delay_ns = (on_delay_ns + off_delay_ns + abs(on_delay_ns - off_delay_ns)) / 2

echo "on_delay_ns = $&on_delay_ns"
echo "off_delay_ns = $&off_delay_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
