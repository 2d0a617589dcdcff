lvlshift block: set and reset from kit inverters, q and qb loaded by the quench driver's first stage
.include ../build/netlist/lvlshift.spice
.param vql = {vq - vdd}

vvdd vdd 0 {vdd}
vvqd vqd 0 {vq}
vvql vql 0 {vql}

* inputs low except a 3 ns pulse each: reset at 2 ns clears the latch, then set at 12 and 32 ns,
* reset at 22 and 42 ns
vset_n set_n 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 15n 0 15.05n {vdd}
+ 32n {vdd} 32.05n 0 35n 0 35.05n {vdd})
vreset_n reset_n 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 5n 0 5.05n {vdd} 22n {vdd} 22.05n 0 25n 0 25.05n {vdd}
+ 42n {vdd} 42.05n 0 45n 0 45.05n {vdd})
xset set set_n vdd 0 sg13g2_inv_1
xreset reset reset_n vdd 0 sg13g2_inv_1

xdut set reset q qb vqd vql 0 lvlshift

* first stage of the quench driver on each output
xqload qload q vqd vql sg13g2_inv_2
xqbload qbload qb vqd vql sg13g2_inv_2

* the default chgtol of 10 fC exceeds the charge on the small nodes, so tighten it to keep their edges
* resolved while the step grows between them
.options chgtol=1e-16

.control
save v(set) v(reset) v(q) v(qb) v(vqd) v(vql)
tran 5p 52n 0 250p

meas tran high find v(vqd) at=1n
meas tran low find v(vql) at=1n
let half = @vvdd[dc] / 2
let middle = (high + low) / 2

* low output against vql at the end of each pulse and just before the next, and the state
compose times values 14.9n 21.9n 24.9n 31.9n 34.9n 41.9n 44.9n 51.9n
compose wanted values 1 1 0 0 1 1 0 0
let index = 0
let low_error_v = 0
let stuck = 0
while index lt length(times)
  let at = times[index]
  meas tran q_end find v(q) at=$&at
  meas tran qb_end find v(qb) at=$&at
  if wanted[index] gt 0.5
    let error = abs(qb_end - low)
    let wrong = (q_end lt middle) + (qb_end gt middle)
  else
    let error = abs(q_end - low)
    let wrong = (q_end gt middle) + (qb_end lt middle)
  end
  let low_error_v = (low_error_v + error + abs(low_error_v - error)) / 2
  if wrong gt 0
    let stuck = 1
  end
  let index = index + 1
end
* a wrong final state fails the row
let low_error_v = low_error_v + stuck

* input mid-swing to the rising output's mid-swing, worst of two
meas tran set1 trig v(set) val=$&half rise=1 td=10n targ v(q) val=$&middle rise=1 td=10n
meas tran set2 trig v(set) val=$&half rise=1 td=30n targ v(q) val=$&middle rise=1 td=30n
meas tran reset1 trig v(reset) val=$&half rise=1 td=20n targ v(qb) val=$&middle rise=1 td=20n
meas tran reset2 trig v(reset) val=$&half rise=1 td=40n targ v(qb) val=$&middle rise=1 td=40n
let set_delay_ns = (set1 + set2 + abs(set1 - set2)) / 2 * 1e9
let reset_delay_ns = (reset1 + reset2 + abs(reset1 - reset2)) / 2 * 1e9

echo "stuck = $&stuck"
echo "low_error_v = $&low_error_v"
echo "set_delay_ns = $&set_delay_ns"
echo "reset_delay_ns = $&reset_delay_ns"
.endc
.end
