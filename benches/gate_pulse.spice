bhiqa gate pulse: 1 ns Gate pulses 0.5 ns and 2 ns after a photon
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k

* gate window until 10 ns arms the channel. Photon at 30 ns with Gate high from 30.5 to 31.5 ns, the
* slowest window of the gate bench to arm after. Photon at 60 ns with Gate high from 62 to 63 ns, which
* must give one count, not two. A photon when armed at 90 ns.
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd} 30.5n {vdd} 30.6n 0 31.5n 0 31.6n {vdd}
+ 62n {vdd} 62.1n 0 63n 0 63.1n {vdd})
vrange range_n 0 {vdd}
vphoton photon 0 pwl(0 0 30n 0 30.02n 1 30.2n 1 30.22n 0 60n 0 60.02n 1 60.2n 1 60.22n 0
+ 90n 0 90.02n 1 90.2n 1 90.22n 0)

.control
save v(count) v(vdd) v(gate) v(anode) v(xdut.hold)
tran 50p 105n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2

* a failed measure keeps the value set here, so a channel that never arms reads 1 s
let gate_fell_at = 1
let released_at = 1
let low_at = 1
let kick_recovered_at = 1
meas tran gate_fell_at when v(gate)=$&logic_mid fall=1 td=31n
meas tran released_at when v(xdut.hold)=$&logic_mid fall=1 td=$&gate_fell_at
meas tran low_at when v(anode)=0.05 fall=1 td=$&gate_fell_at
let armed_at = released_at
if low_at gt armed_at
  let armed_at = low_at
end
let kick_end = low_at + 10n
if kick_end lt 60n
  meas tran anode_min min v(anode) from=$&low_at to=$&kick_end
  if anode_min lt -0.05
    meas tran kick_recovered_at when v(anode)=-0.05 rise=1 td=$&low_at
    if kick_recovered_at gt armed_at
      let armed_at = kick_recovered_at
    end
  end
end
let gate_to_armed_ns = (armed_at - gate_fell_at) * 1e9

* one count for the photon 2 ns before a pulse and one for the armed photon
let counting = v(count) gt logic_mid
let points = length(counting)
let rising = (counting[1,points-1] - counting[0,points-2]) gt 0.5
let times = time[1,points-1]
let inside = rising * (times ge 59n) * (times lt 89n)
let before = floor(mean(inside) * length(inside) + 0.5)
let inside = rising * (times ge 89n)
let armed = floor(mean(inside) * length(inside) + 0.5)
let count_errors = abs(before - 1) + abs(armed - 1)
print gate_to_armed_ns count_errors before armed
.endc
.end
