bhiqa function: photon train through every phase of the channel
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0

* a long reset from 86 ns to 140 ns, so that the photon at 104 ns finds the reset or, where the reset is
* already over, the armed channel, and is counted once either way
vctrlr ctrlr_source 0 pwl(0 0 86n 0 88n {vdd} 140n {vdd} 142n 0)
rctrlr ctrlr_source ctrlr 1k

* gate windows (gate_n is the inverted gate): start-up 0-10, photon inside 170-200, after a photon
* 222-240, back to back 260-270 and 276-290, a 1 ns pulse at 310
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 170n {vdd} 170.1n 0 200n 0 200.1n {vdd}
+ 222n {vdd} 222.1n 0 240n 0 240.1n {vdd}
+ 260n {vdd} 260.1n 0 270n 0 270.1n {vdd} 276n {vdd} 276.1n 0 290n 0 290.1n {vdd}
+ 310n {vdd} 310.1n 0 311n 0 311.1n {vdd})

* long range until 70 ns and from 337 ns to 420 ns, switched while the channel is armed. Its shortest
* hold-off, about 10 ns at the fast corners, keeps the photons 4 and 7 ns after a count inside it.
vrange range_n 0 pwl(0 0 70n 0 70.1n {vdd} 337n {vdd} 337.1n 0 420n 0 420.1n {vdd})

* photons: armed 30, hold-off 34, armed 90, reset 104, gated 180, armed before a gate 220,
* gated 265 and 280, armed after a pulse 323, long range 345 and in its hold-off 352, armed 440
vphoton photon 0 pwl(0 0
+ 30n 0 30.02n 1 30.2n 1 30.22n 0  34n 0 34.02n 1 34.2n 1 34.22n 0
+ 90n 0 90.02n 1 90.2n 1 90.22n 0  104n 0 104.02n 1 104.2n 1 104.22n 0
+ 180n 0 180.02n 1 180.2n 1 180.22n 0  220n 0 220.02n 1 220.2n 1 220.22n 0
+ 265n 0 265.02n 1 265.2n 1 265.22n 0  280n 0 280.02n 1 280.2n 1 280.22n 0
+ 323n 0 323.02n 1 323.2n 1 323.22n 0  345n 0 345.02n 1 345.2n 1 345.22n 0
+ 352n 0 352.02n 1 352.2n 1 352.22n 0  440n 0 440.02n 1 440.2n 1 440.22n 0)

* a truncation tolerance of 20 rather than 7 moves none of the figures by 1% at tt and ss_cold, in fewer steps
.options trtol=20

.control
save v(count) v(vdd)
* keep the 50 ps step: with a 1 ns largest step the window from 85 to 165 ns counts one photon instead of
* two at ss_cold, at vq 1.5 and 2.5 V
tran 50p 470n
meas tran vdd_level find v(vdd) at=1n
let counting = v(count) gt (vdd_level / 2)
let points = length(counting)
let rising = (counting[1,points-1] - counting[0,points-2]) gt 0.5
let times = time[1,points-1]

* expected counts in each window: one, two (the second late if it finds the reset), none, one, none, one, one, one
let starts = vector(8)
let ends = vector(8)
let expected = vector(8)
compose starts values 25n 85n 165n 215n 255n 305n 335n 430n
compose ends values 85n 165n 215n 255n 305n 335n 430n 470n
compose expected values 1 2 0 1 0 1 1 1
let count_errors = 0
let window = 0
while window lt 8
  let inside = rising * (times ge starts[window]) * (times lt ends[window])
  let counted = floor(mean(inside) * length(inside) + 0.5)
  echo "window $&window counted $&counted"
  let count_errors = count_errors + abs(counted - expected[window])
  let window = window + 1
end
print count_errors
.endc
.end
