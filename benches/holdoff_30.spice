hold-off cell at the 30 ns setting of the short range
.include ../build/netlist/holdoff.spice

vdd vdd 0 {vdd}

* ctrl for a 30 ns hold-off at tt, nominal
vctrl ctrl 0 0.62

vsrc src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xsrc in src vdd 0 sg13g2_inv_1
vrange rsrc 0 {vdd}
xrange range rsrc vdd 0 sg13g2_inv_1

xdut in out ctrl range vdd 0 holdoff
xload load out 0 vdd 0 sg13g2_nor2_1

* at ss_cold the same ctrl leaves the pMOS near threshold and the hold-off runs to hundreds of ns.
* if out has not risen when the run ends, the run's length from the start is printed as a lower bound.
.control
save in out
tran 50p 2u 0 1n
let half = @vdd[dc] / 2
let t_stop = 2u
meas tran t_start when v(in)=$&half rise=1
meas tran out_peak max v(out)
let holdoff_ns = (t_stop - t_start) * 1e9
if out_peak > half
  meas tran t_end when v(out)=$&half rise=1
  let holdoff_ns = (t_end - t_start) * 1e9
end
echo "holdoff_ns = $&holdoff_ns"
.endc
.end
