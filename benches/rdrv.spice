reset driver discharging the anode
.include ../build/netlist/rdrv.spice

vdd vdd 0 {vdd}
vq vq 0 {vq}
vhigh vhigh 0 3.3

vsrc src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0 48n 0 48.05n {vdd})
xsrc in src vdd 0 sg13g2_inv_1

xdut in anode off vdd 0 rdrv
xoffload offload off vdd 0 sg13g2_inv_1
canode anode 0 0.65p
* stands in for the pass switch and sense resistor after turn-off
rhold anode 0 10k

* kit pMOS stand in for the quench pMOS and let go of the anode as in rises
xpre1 anode pre1 vq vhigh sg13_hv_pmos w=20u l=0.45u ng=4 m=1
vpre1 pre1 0 pwl(0 0 1.9n 0 2n {vq} 30n {vq} 30.1n 3.3)
xpre2 anode pre2 vhigh vhigh sg13_hv_pmos w=20u l=0.45u ng=4 m=1
vpre2 pre2 0 pwl(0 3.3 30n 3.3 30.1n 0 39.9n 0 40n 3.3)

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save in anode off
tran 5p 60n 0 250p
let half = @vdd[dc] / 2

meas tran t_on when v(in)=$&half rise=1
meas tran t_low when v(anode)=0.05 fall=1
let discharge_ns = (t_low - t_on) * 1e9

meas tran t_off when v(in)=$&half fall=1
meas tran t_reported when v(off)=$&half rise=1 td=$&t_off
let off_ns = (t_reported - t_off) * 1e9
let undershoot = -v(anode)
meas tran kick max undershoot from=$&t_off to=30n
let kick_mv = kick * 1000
if kick_mv < 0
  let kick_mv = 0
end

meas tran t_on33 when v(in)=$&half rise=2
meas tran t_low33 when v(anode)=0.05 fall=2
let discharge_33_ns = (t_low33 - t_on33) * 1e9

echo "discharge_ns = $&discharge_ns"
echo "discharge_33_ns = $&discharge_33_ns"
echo "kick_mv = $&kick_mv"
echo "off_ns = $&off_ns"
.endc
.end
