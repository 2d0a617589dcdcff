bhiqa rate shift: count delay in a seeded Poisson train, rested photons against a 40 Mcounts/s train
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.include poisson_train.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}

* A photon counts as rested when the one before it came at least 150 ns earlier, else as busy. Only
* photons that find the channel armed are compared, and each must be counted within 3 ns.
.control
save v(count) v(vdd) v(photon) v(xdut.hold)
* up to 1 ns between photons: the mean rested and busy delays agree with a 100 ps step to 0.01 ps
tran 100p 3.37u 0 1n
meas tran vdd_level find v(vdd) at=1n
let logic_mid = vdd_level / 2
let arriving = v(photon) gt 0.5
let points = length(arriving)
let edges = (arriving[1,points-1] - arriving[0,points-2]) gt 0.5
let photons = floor(mean(edges) * length(edges) + 0.5)

let rested_total = 0
let rested = 0
let busy_total = 0
let busy = 0
let late = 0
let previous = -1
let index = 1
while index le photons
  meas tran onset when v(photon)=0.5 rise=$&index
  meas tran hold_at find v(xdut.hold) at=$&onset
  if hold_at lt logic_mid
    * the delay in one measure, so that it keeps its digits, where two times near 1 us would round to 1 ps
    let delay = 1
    meas tran delay trig v(photon) val=0.5 rise=$&index targ v(count) val=$&logic_mid td=$&onset rise=1
    if delay gt 3n
      let late = late + 1
    else
      if onset - previous ge 150n
        let rested_total = rested_total + delay
        let rested = rested + 1
      else
        let busy_total = busy_total + delay
        let busy = busy + 1
      end
    end
  end
  let previous = onset
  let index = index + 1
end

* no rested or no busy photon leaves the figure at 1 us
let poisson_shift_ps = 1e6
if rested gt 0
  if busy gt 0
    let rested_delay_ps = rested_total / rested * 1e12
    let busy_delay_ps = busy_total / busy * 1e12
    let poisson_shift_ps = abs(busy_delay_ps - rested_delay_ps)
    print rested_delay_ps busy_delay_ps
  end
end
print photons rested busy late poisson_shift_ps
.endc
.end
