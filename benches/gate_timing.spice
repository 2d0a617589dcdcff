bhiqa gate timing: photons just before Gate rises and just after it falls
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vrange range_n 0 {vdd}

* A prompt photon at 30 ns. Then five windows of 10 ns every 40 ns from 80 ns, each with a photon 1.0, 0.8,
* 0.6, 0.4 and 0.2 ns before Gate rises, and six windows every 40 ns from 280 ns, each with a photon 0.5, 1, 2,
* 3, 4 and 6 ns after Gate falls.
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd}
+ 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd}
+ 240n {vdd} 240.1n 0 250n 0 250.1n {vdd}
+ 280n {vdd} 280.1n 0 290n 0 290.1n {vdd} 320n {vdd} 320.1n 0 330n 0 330.1n {vdd}
+ 360n {vdd} 360.1n 0 370n 0 370.1n {vdd} 400n {vdd} 400.1n 0 410n 0 410.1n {vdd}
+ 440n {vdd} 440.1n 0 450n 0 450.1n {vdd} 480n {vdd} 480.1n 0 490n 0 490.1n {vdd})
vphoton photon 0 pwl(0 0 30n 0 30.02n 1 30.2n 1 30.22n 0
+ 79n 0 79.02n 1 79.2n 1 79.22n 0 119.2n 0 119.22n 1 119.4n 1 119.42n 0
+ 159.4n 0 159.42n 1 159.6n 1 159.62n 0 199.6n 0 199.62n 1 199.8n 1 199.82n 0
+ 239.8n 0 239.82n 1 240n 1 240.02n 0
+ 290.6n 0 290.62n 1 290.8n 1 290.82n 0 331.1n 0 331.12n 1 331.3n 1 331.32n 0
+ 372.1n 0 372.12n 1 372.3n 1 372.32n 0 413.1n 0 413.12n 1 413.3n 1 413.32n 0
+ 454.1n 0 454.12n 1 454.3n 1 454.32n 0 496.1n 0 496.12n 1 496.3n 1 496.32n 0)

.control
save v(count) v(vdd) v(photon)
tran 50p 520n 0 1n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2

* the count delay of each photon, 1 s where no count follows within 15 ns
let delay = vector(12)
let event = 0
while event lt 12
  let edge = event + 1
  meas tran onset when v(photon)=0.5 rise=$&edge
  let count_at = 1
  meas tran count_at when v(count)=$&logic_mid rise=1 td=$&onset
  let delay[event] = count_at - onset
  if delay[event] gt 15n
    let delay[event] = 1
  end
  let event = event + 1
end
let prompt_delay_ns = delay[0] * 1e9

* setup time: the shortest lead before Gate rises at which a photon and every earlier one are counted, 0.2 ns
* where all are counted and 1.2 ns where none is
let setup_ns = 0
let lead = vector(5)
compose lead values 1.0 0.8 0.6 0.4 0.2
let index = 4
let open = 1
while index ge 0
  if open gt 0
    if delay[index + 1] gt 1m
      let setup_ns = lead[index]
    else
      let open = 0
    end
  end
  let index = index - 1
end
let setup_ns = setup_ns + 0.2

* photons after Gate falls: count delay beyond the prompt photon's
let late_0p5_ns = (delay[6] - delay[0]) * 1e9
let late_1_ns = (delay[7] - delay[0]) * 1e9
let late_2_ns = (delay[8] - delay[0]) * 1e9
let late_3_ns = (delay[9] - delay[0]) * 1e9
let late_4_ns = (delay[10] - delay[0]) * 1e9
let late_6_ns = (delay[11] - delay[0]) * 1e9
print prompt_delay_ns setup_ns late_0p5_ns late_1_ns late_2_ns late_3_ns late_4_ns late_6_ns
.endc
.end
