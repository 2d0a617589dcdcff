reset cell at both ends of ctrl
.include ../build/netlist/rdelay.spice

vdd vdd 0 {vdd}
vzero zero 0 0

vsrc src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 60n 0 60.05n {vdd})

xin_min in_min src vdd 0 sg13g2_inv_1
xdut_min in_min out_min zero vdd 0 rdelay
xload_min load_min out_min 0 vdd 0 sg13g2_nor2_1

xin_max in_max src vdd 0 sg13g2_inv_1
xdut_max in_max out_max vdd vdd 0 rdelay
xload_max load_max out_max 0 vdd 0 sg13g2_nor2_1

.control
save in_min in_max out_min out_max
tran 20p 80n 0 100p
let half = @vdd[dc] / 2

meas tran start_min when v(in_min)=$&half rise=1
meas tran end_min when v(out_min)=$&half rise=1
let reset_min_ns = (end_min - start_min) * 1e9

meas tran start_max when v(in_max)=$&half rise=1
meas tran end_max when v(out_max)=$&half rise=1
let reset_max_ns = (end_max - start_max) * 1e9

echo "reset_min_ns = $&reset_min_ns"
echo "reset_max_ns = $&reset_max_ns"
.endc
.end
