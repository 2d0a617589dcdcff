hold-off cell at both ends of ctrl in both ranges
.include ../build/netlist/holdoff.spice

vdd vdd 0 {vdd}
vzero zero 0 0

vsrc src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vshort shortsrc 0 {vdd}
vlong longsrc 0 0
xshort short shortsrc vdd 0 sg13g2_inv_1
xlong long longsrc vdd 0 sg13g2_inv_1

* one cell for each case, all started together
xin_smin in_smin src vdd 0 sg13g2_inv_1
xdut_smin in_smin out_smin zero short vdd 0 holdoff
xload_smin load_smin out_smin 0 vdd 0 sg13g2_nor2_1

xin_smax in_smax src vdd 0 sg13g2_inv_1
xdut_smax in_smax out_smax vdd short vdd 0 holdoff
xload_smax load_smax out_smax 0 vdd 0 sg13g2_nor2_1

xin_lmin in_lmin src vdd 0 sg13g2_inv_1
xdut_lmin in_lmin out_lmin zero long vdd 0 holdoff
xload_lmin load_lmin out_lmin 0 vdd 0 sg13g2_nor2_1

xin_lmax in_lmax src vdd 0 sg13g2_inv_1
xdut_lmax in_lmax out_lmax vdd long vdd 0 holdoff
xload_lmax load_lmax out_lmax 0 vdd 0 sg13g2_nor2_1

* the ctrl = vdd cases end on the floor current after microseconds, so the step is capped at 2 ns.
* a case whose out has not risen when the run ends prints the run's length from its start instead,
* and that figure is then only a lower bound.
.control
save in_smin in_smax in_lmin in_lmax out_smin out_smax out_lmin out_lmax
tran 100p 20u 0 2n
let half = @vdd[dc] / 2
let t_stop = 20u

meas tran start_smin when v(in_smin)=$&half rise=1
meas tran peak_smin max v(out_smin)
let short_min_ns = (t_stop - start_smin) * 1e9
if peak_smin > half
  meas tran end_smin when v(out_smin)=$&half rise=1
  let short_min_ns = (end_smin - start_smin) * 1e9
end

meas tran start_smax when v(in_smax)=$&half rise=1
meas tran peak_smax max v(out_smax)
let short_max_ns = (t_stop - start_smax) * 1e9
if peak_smax > half
  meas tran end_smax when v(out_smax)=$&half rise=1
  let short_max_ns = (end_smax - start_smax) * 1e9
end

meas tran start_lmin when v(in_lmin)=$&half rise=1
meas tran peak_lmin max v(out_lmin)
let long_min_ns = (t_stop - start_lmin) * 1e9
if peak_lmin > half
  meas tran end_lmin when v(out_lmin)=$&half rise=1
  let long_min_ns = (end_lmin - start_lmin) * 1e9
end

meas tran start_lmax when v(in_lmax)=$&half rise=1
meas tran peak_lmax max v(out_lmax)
let long_max_ns = (t_stop - start_lmax) * 1e9
if peak_lmax > half
  meas tran end_lmax when v(out_lmax)=$&half rise=1
  let long_max_ns = (end_lmax - start_lmax) * 1e9
end

echo "short_min_ns = $&short_min_ns"
echo "short_max_ns = $&short_max_ns"
echo "long_min_ns = $&long_min_ns"
echo "long_max_ns = $&long_max_ns"
.endc
.end
