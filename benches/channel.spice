bhiqa channel: one photon at minimum hold-off and reset
.include ../spice/bhiqa.spice
.include spad.spice
.include harness.spice
.param ctrls_v = 0.6 ctrlq_v = 0
vctrlr ctrlr_source 0 0
rctrlr ctrlr_source ctrlr 1k

* gate window until 10 ns arms the channel from a defined state, photon at 30 ns
vgate gate_n 0 pwl(0 0 10n 0 10.1n {vdd})
vrange range_n 0 {vdd}
vphoton photon 0 pwl(0 0 30n 0 30.02n 1 30.2n 1 30.22n 0)

.control
save v(anode) v(vq) v(vdd) v(xdut.qgate) v(xdut.pass) v(xdut.hold) v(xdut.q3) v(count) v(vql) v(vqd) i(vvq)
tran 50p 90n 0 1n
let onset = 30n
meas tran vq_level find v(vq) at=1n
meas tran vdd_level find v(vdd) at=1n
meas tran vql_level find v(vql) at=1n
let anode_90 = 0.9 * vq_level
let logic_mid = vdd_level / 2
let gate_mid = vql_level + vdd_level / 2
meas tran quench_at when v(anode)=$&anode_90 rise=1 td=30n
meas tran quench_gate_at when v(xdut.qgate)=$&gate_mid fall=1 td=30n
meas tran count_at when v(count)=$&logic_mid rise=1 td=30n
meas tran release_at when v(xdut.hold)=$&logic_mid fall=1 td=30n
meas tran reset_off_at when v(xdut.q3)=$&logic_mid fall=1 td=30n
meas tran settled_at when v(anode)=0.05 fall=last
meas tran anode_min min v(anode) from=$&reset_off_at to=90n
meas tran anode_at_gate find v(anode) at=$&quench_gate_at
meas tran anode_at_release find v(anode) at=$&release_at
meas tran vq_charge integ i(vvq) from=30n to=90n
let quench_ns = (quench_at - onset) * 1e9
let quench_gate_ns = (quench_gate_at - onset) * 1e9
let count_delay_ns = (count_at - onset) * 1e9
let armed_at = release_at
if settled_at > armed_at
  let armed_at = settled_at
end
if anode_min < -0.05
  meas tran kick_recovered_at when v(anode)=-0.05 rise=last
  if kick_recovered_at > armed_at
    let armed_at = kick_recovered_at
  end
end
let dead_time_ns = (armed_at - onset) * 1e9
let reset_kick_mv = 0
if anode_min < 0
  let reset_kick_mv = -anode_min * 1000
end
let vq_charge_ratio = -vq_charge / (0.7p * (vq_level - anode_at_gate))
let release_anode_mv = anode_at_release * 1000
print quench_ns quench_gate_ns count_delay_ns dead_time_ns reset_kick_mv vq_charge_ratio release_anode_mv
wrdata channel.dat v(anode) v(xdut.pass) v(xdut.qgate) v(xdut.q3) v(count)
.endc
.end
