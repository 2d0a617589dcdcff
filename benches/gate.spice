bhiqa gate: gate windows against photons
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0

* a long reset from 175 ns to 200 ns, so that gate rises inside the reset at every corner, and the
* minimum reset again well before that window ends
vctrlr ctrlr_source 0 pwl(0 0 175n 0 177n {vdd} 200n {vdd} 202n 0)
rctrlr ctrlr_source ctrlr 1k

* windows: start-up 0-10, empty 40-60, photon inside 80-100, 2 ns after a photon 122-140,
* a 1 ns pulse 160-161, during a reset 194-210
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 40n {vdd} 40.1n 0 60n 0 60.1n {vdd}
+ 80n {vdd} 80.1n 0 100n 0 100.1n {vdd}
+ 122n {vdd} 122.1n 0 140n 0 140.1n {vdd}
+ 160n {vdd} 160.1n 0 161n 0 161.1n {vdd}
+ 194n {vdd} 194.1n 0 210n 0 210.1n {vdd})
vrange range_n 0 {vdd}

* photons: inside a window 90, before a window 120, before a reset 180, armed 230
vphoton photon 0 pwl(0 0
+ 90n 0 90.02n 1 90.2n 1 90.22n 0  120n 0 120.02n 1 120.2n 1 120.22n 0
+ 180n 0 180.02n 1 180.2n 1 180.22n 0  230n 0 230.02n 1 230.2n 1 230.22n 0)

.control
save v(count) v(vdd) v(gate) v(anode) v(xdut.hold)
tran 50p 250n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2
let counting = v(count) gt logic_mid
let points = length(counting)
let rising = (counting[1,points-1] - counting[0,points-2]) gt 0.5
let times = time[1,points-1]

* no count from a window's rise until 10 ns after its fall
let opens = vector(5)
let closes = vector(5)
compose opens values 40n 80n 122n 160n 194n
compose closes values 60n 100n 140n 161n 210n
let gated_counts = 0
let gate_to_armed_ns = 0
let window = 0
while window lt 5
  let inside = rising * (times ge opens[window]) * (times lt (closes[window] + 10n))
  let gated_counts = gated_counts + floor(mean(inside) * length(inside) + 0.5)
  let closes_at = closes[window]
  meas tran gate_fell_at when v(gate)=$&logic_mid fall=1 td=$&closes_at
  meas tran released_at when v(xdut.hold)=$&logic_mid fall=1 td=$&gate_fell_at
  meas tran low_at when v(anode)=0.05 fall=1 td=$&gate_fell_at
  let armed_at = released_at
  if low_at gt armed_at
    let armed_at = low_at
  end
  let kick_end = low_at + 10n
  meas tran anode_min min v(anode) from=$&low_at to=$&kick_end
  if anode_min lt -0.05
    meas tran kick_recovered_at when v(anode)=-0.05 rise=1 td=$&low_at
    if kick_recovered_at gt armed_at
      let armed_at = kick_recovered_at
    end
  end
  let delay = (armed_at - gate_fell_at) * 1e9
  echo "window $&window gate to armed $&delay ns"
  if delay gt gate_to_armed_ns
    let gate_to_armed_ns = delay
  end
  let window = window + 1
end
print gated_counts gate_to_armed_ns
.endc
.end
