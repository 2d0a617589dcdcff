bhiqa function: photon train through every phase of the channel
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0

* a long reset from 46 ns to 100 ns, so that the photon at 64 ns lands in a reset at every corner
vctrlr ctrlr_source 0 pwl(0 0 46n 0 48n {vdd} 100n {vdd} 102n 0)
rctrlr ctrlr_source ctrlr 1k

* gate windows (gate_n is the inverted gate): start-up 0-10, photon inside 130-160, after a photon
* 182-200, back to back 220-230 and 236-250, a 1 ns pulse at 270
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd}
+ 130n {vdd} 130.1n 0 160n 0 160.1n {vdd}
+ 182n {vdd} 182.1n 0 200n 0 200.1n {vdd}
+ 220n {vdd} 220.1n 0 230n 0 230.1n {vdd} 236n {vdd} 236.1n 0 250n 0 250.1n {vdd}
+ 270n {vdd} 270.1n 0 271n 0 271.1n {vdd})

* long range from 297 ns to 380 ns, switched while the channel is armed
vrange range_n 0 pwl(0 {vdd} 297n {vdd} 297.1n 0 380n 0 380.1n {vdd})

* photons: armed 30, hold-off 34, armed 50, reset 64, gated 140, armed before a gate 180,
* gated 225 and 240, armed after a pulse 282, long range 305 and in its hold-off 312, armed 400
vphoton photon 0 pwl(0 0
+ 30n 0 30.02n 1 30.2n 1 30.22n 0  34n 0 34.02n 1 34.2n 1 34.22n 0
+ 50n 0 50.02n 1 50.2n 1 50.22n 0  64n 0 64.02n 1 64.2n 1 64.22n 0
+ 140n 0 140.02n 1 140.2n 1 140.22n 0  180n 0 180.02n 1 180.2n 1 180.22n 0
+ 225n 0 225.02n 1 225.2n 1 225.22n 0  240n 0 240.02n 1 240.2n 1 240.22n 0
+ 282n 0 282.02n 1 282.2n 1 282.22n 0  305n 0 305.02n 1 305.2n 1 305.22n 0
+ 312n 0 312.02n 1 312.2n 1 312.22n 0  400n 0 400.02n 1 400.2n 1 400.22n 0)

.control
save v(count) v(vdd)
tran 50p 430n
meas tran vdd_level find v(vdd) at=1n
let counting = v(count) gt (vdd_level / 2)
let points = length(counting)
let rising = (counting[1,points-1] - counting[0,points-2]) gt 0.5
let times = time[1,points-1]

* expected counts in each window: one, two (the second late, after the reset), none, one, none, one, one, one
let starts = vector(8)
let ends = vector(8)
let expected = vector(8)
compose starts values 25n 45n 125n 175n 215n 265n 295n 390n
compose ends values 45n 125n 175n 215n 265n 295n 390n 430n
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
