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
* a 1 ns pulse 160-161, during a reset 194-210, then gate rising 0.2, 0.5, 1 and 2 ns after a photon,
* a photon 0.1 ns after gate rises 382-392, a 1 ns pulse 0.5 ns after a photon 410.5-411.5, and a 1 ns
* pulse 1 ns after a photon 471-472, late enough that the photon is counted at every corner
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 40n {vdd} 40.1n 0 60n 0 60.1n {vdd}
+ 80n {vdd} 80.1n 0 100n 0 100.1n {vdd}
+ 122n {vdd} 122.1n 0 140n 0 140.1n {vdd}
+ 160n {vdd} 160.1n 0 161n 0 161.1n {vdd}
+ 194n {vdd} 194.1n 0 210n 0 210.1n {vdd}
+ 260.2n {vdd} 260.3n 0 270n 0 270.1n {vdd}
+ 290.5n {vdd} 290.6n 0 300n 0 300.1n {vdd}
+ 321n {vdd} 321.1n 0 330n 0 330.1n {vdd}
+ 352n {vdd} 352.1n 0 360n 0 360.1n {vdd}
+ 382n {vdd} 382.1n 0 392n 0 392.1n {vdd}
+ 410.5n {vdd} 410.6n 0 411.5n 0 411.6n {vdd}
+ 471n {vdd} 471.1n 0 472n 0 472.1n {vdd})
vrange range_n 0 {vdd}

* photons: inside a window 90, before a window 120, before a reset 180, armed 230, before the
* late windows 260, 290, 320 and 350, just inside a window 382.1, before a pulse 410, armed 440, and
* counted before a pulse 470
vphoton photon 0 pwl(0 0
+ 90n 0 90.02n 1 90.2n 1 90.22n 0  120n 0 120.02n 1 120.2n 1 120.22n 0
+ 180n 0 180.02n 1 180.2n 1 180.22n 0  230n 0 230.02n 1 230.2n 1 230.22n 0
+ 260n 0 260.02n 1 260.2n 1 260.22n 0  290n 0 290.02n 1 290.2n 1 290.22n 0
+ 320n 0 320.02n 1 320.2n 1 320.22n 0  350n 0 350.02n 1 350.2n 1 350.22n 0
+ 382.1n 0 382.12n 1 382.3n 1 382.32n 0  410n 0 410.02n 1 410.2n 1 410.22n 0
+ 440n 0 440.02n 1 440.2n 1 440.22n 0  470n 0 470.02n 1 470.2n 1 470.22n 0)

.control
save v(count) v(vdd) v(gate) v(anode) v(xdut.hold)
tran 50p 500n 0 1n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2
let counting = v(count) gt logic_mid
let points = length(counting)
let rising = (counting[1,points-1] - counting[0,points-2]) gt 0.5
let times = time[1,points-1]

* counts from a window's rise until 10 ns after its fall, and where a photon comes just before the
* window, only from 2 ns after its rise, later than any count of that photon
let opens = vector(12)
let closes = vector(12)
let counted_from = vector(12)
compose opens values 40n 80n 122n 160n 194n 260.2n 290.5n 321n 352n 382n 410.5n 471n
compose closes values 60n 100n 140n 161n 210n 270n 300n 330n 360n 392n 411.5n 472n
compose counted_from values 40n 80n 124n 160n 194n 262.2n 292.5n 323n 354n 382n 412.5n 473n
let gated_counts = 0
let gate_to_armed_ns = 0
let window = 0
while window lt 12
  let inside = rising * (times ge counted_from[window]) * (times lt (closes[window] + 10n))
  let gated_counts = gated_counts + floor(mean(inside) * length(inside) + 0.5)

  * a failed measure keeps the value set here, so a window that never arms reads 1 s
  let closes_at = closes[window]
  let gate_fell_at = 1
  let released_at = 1
  let low_at = 1
  let kick_recovered_at = 1
  meas tran gate_fell_at when v(gate)=$&logic_mid fall=1 td=$&closes_at
  let delay = 1e9
  if gate_fell_at lt 1
    meas tran released_at when v(xdut.hold)=$&logic_mid fall=1 td=$&gate_fell_at
    meas tran low_at when v(anode)=0.05 fall=1 td=$&gate_fell_at
    let armed_at = released_at
    if low_at gt armed_at
      let armed_at = low_at
    end
    let kick_end = low_at + 10n
    if kick_end lt 500n
      meas tran anode_min min v(anode) from=$&low_at to=$&kick_end
      if anode_min lt -0.05
        meas tran kick_recovered_at when v(anode)=-0.05 rise=1 td=$&low_at
        if kick_recovered_at gt armed_at
          let armed_at = kick_recovered_at
        end
      end
    end
    let delay = (armed_at - gate_fell_at) * 1e9
  end
  echo "window $&window gate to armed $&delay ns"
  if delay gt gate_to_armed_ns
    let gate_to_armed_ns = delay
  end
  let window = window + 1
end

* the armed photons at 230 and 440 must each give one count, or the channel never armed, and so must the
* photon at 470, or its window does not follow a count
let armed_counts = 0
let inside = rising * (times ge 230n) * (times lt 240n)
let armed_counts = armed_counts + floor(mean(inside) * length(inside) + 0.5)
let inside = rising * (times ge 440n) * (times lt 450n)
let armed_counts = armed_counts + floor(mean(inside) * length(inside) + 0.5)
let inside = rising * (times ge 470n) * (times lt 473n)
let armed_counts = armed_counts + floor(mean(inside) * length(inside) + 0.5)
if armed_counts ne 3
  echo "armed photons counted $&armed_counts of 3"
  let gated_counts = 1000
end

* count pulses above 10% of vdd, each one's time above 90%
let high = v(count) gt (0.9 * vdd_level)
let high_time = integ(high)
let low_edge = 0.1 * vdd_level
let above = v(count) gt low_edge
let starts = (above[1,points-1] - above[0,points-2]) gt 0.5
let pulses = floor(mean(starts) * length(starts) + 0.5)
let narrowest_count_ns = 0
if pulses gt 0
  let narrowest_count_ns = 1e9
end
let pulse = 1
while pulse le pulses
  let pulse_start = 1
  let pulse_end = 1
  let high_before = 0
  let high_after = 0
  meas tran pulse_start when v(count)=$&low_edge rise=$&pulse
  meas tran pulse_end when v(count)=$&low_edge fall=$&pulse
  meas tran high_before find high_time at=$&pulse_start
  meas tran high_after find high_time at=$&pulse_end
  let width = (high_after - high_before) * 1e9
  echo "count pulse $&pulse above 90% for $&width ns"
  if width lt narrowest_count_ns
    let narrowest_count_ns = width
  end
  let pulse = pulse + 1
end
print gated_counts gate_to_armed_ns narrowest_count_ns pulses
.endc
.end
