reset window: the reset cell against ControlR and the reset driver against the diode's capacitance
.include ../build/netlist/rdelay.spice
.include ../build/netlist/rdrv.spice

vdd vdd 0 {vdd}
vq vq 0 {vq}
vhigh vhigh 0 3.3
vsrc src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 60n 0 60.05n {vdd})

* reset cell at ControlR from 0 to vdd in tenths, each with its own input and load
.subckt timer src ctrl out vdd
xin in src vdd 0 sg13g2_inv_1
xdut in out ctrl vdd 0 rdelay
xload load out 0 vdd 0 sg13g2_nor2_1
.ends timer
vc0 c0 0 0
vc1 c1 0 {0.1 * vdd}
vc2 c2 0 {0.2 * vdd}
vc3 c3 0 {0.3 * vdd}
vc4 c4 0 {0.4 * vdd}
vc5 c5 0 {0.5 * vdd}
vc6 c6 0 {0.6 * vdd}
vc7 c7 0 {0.7 * vdd}
vc8 c8 0 {0.8 * vdd}
vc9 c9 0 {0.9 * vdd}
vc10 c10 0 {vdd}
xt0 src c0 out0 vdd timer
xt1 src c1 out1 vdd timer
xt2 src c2 out2 vdd timer
xt3 src c3 out3 vdd timer
xt4 src c4 out4 vdd timer
xt5 src c5 out5 vdd timer
xt6 src c6 out6 vdd timer
xt7 src c7 out7 vdd timer
xt8 src c8 out8 vdd timer
xt9 src c9 out9 vdd timer
xt10 src c10 out10 vdd timer

* reset driver on the anode of a 0.5, 1 and 2 pF diode plus 0.15 pF of the channel's own, held at vq by a
* bench pMOS until the reset starts
.subckt discharge src anode vq vhigh vdd params: load=0.65p
xin in src vdd 0 sg13g2_inv_1
xdut in anode off vdd 0 rdrv
xoffload offload off vdd 0 sg13g2_inv_1
canode anode 0 {load}
rhold anode 0 10k
xpre anode pre vq vhigh sg13_hv_pmos w=20u l=0.45u ng=4 m=1
vpre pre 0 pwl(0 0 4.9n 0 5n {vq})
.ends discharge
xd1 src anode1 vq vhigh vdd discharge load=0.65p
xd2 src anode2 vq vhigh vdd discharge load=1.15p
xd3 src anode3 vq vhigh vdd discharge load=2.15p

.control
save xt0.in out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 anode1 anode2 anode3
tran 20p 55n 0 100p
let half = @vdd[dc] / 2
meas tran start when v(xt0.in)=$&half rise=1

* reset against ControlR, in ns, a reset that never ends reading 1 s
let reset = vector(11)
let step = 0
while step lt 11
  let ended = 1
  meas tran ended when v(out$&step)=$&half rise=1
  let reset[step] = (ended - start) * 1e9

  let step = step + 1
end

* each diode: discharge to 50 mV, and the lowest ControlR, in steps of a tenth of vdd, whose reset outlasts
* it by 0.5 ns (1.1 vdd where none does)
let discharge = vector(3)
let lowest = vector(3)
let diode = 0
while diode lt 3
  let index = diode + 1
  let low_at = 1
  meas tran low_at when v(anode$&index)=0.05 fall=1
  let discharge[diode] = (low_at - start) * 1e9
  let lowest[diode] = 11
  let step = 10
  while step ge 0
    if reset[step] ge discharge[diode] + 0.5
      let lowest[diode] = step
    end
    let step = step - 1
  end
  let diode = diode + 1
end
let discharge_0p5pf_ns = discharge[0]
let discharge_1pf_ns = discharge[1]
let discharge_2pf_ns = discharge[2]
let supply = @vdd[dc]
let lowest_ctrlr_0p5pf_v = lowest[0] / 10 * supply
let lowest_ctrlr_1pf_v = lowest[1] / 10 * supply
let lowest_ctrlr_2pf_v = lowest[2] / 10 * supply
let reset_min_ns = reset[0]
let reset_max_ns = reset[10]
print reset_min_ns reset_max_ns discharge_0p5pf_ns discharge_1pf_ns discharge_2pf_ns
print lowest_ctrlr_0p5pf_v lowest_ctrlr_1pf_v lowest_ctrlr_2pf_v
.endc
.end
