# Low-to-high translator (L2)

The translator (`lvlshift`) is the high-side latch L2. Its two inputs come from low-side logic and each one drives
an sg13_hv_nmos pull-down (M4 for set, M7 for reset) onto one node of a cross-coupled lv latch between vqd and vql.
The pull-downs conduct only for a short pulse after an input edge, so no current flows while an input is held. The
cell has no vdd pin, so each pulse generator is powered from its own input. On a rising edge of set, M1 passes set
to `set_pulse` until R1 and C1 raise `set_delay` and M2 ends the pulse, after 0.7 ns at ff_hot and 1.9 ns at
ss_cold. C2 couples the edge straight onto `set_pulse`, and R2 holds the hv gate low between edges. The reset side
is the same with a longer R3.

M4 pulls `set_node` down against only the weak keeper M8, because the accelerator pair M12 and M13 is off in the
reset state. As `set_node` falls, M14 and M15 lift `reset_node`, which turns on the clamp M9 before `set_node`
reaches vql. M9 then holds `set_node` within 0.1 V of vql for the rest of the pulse, and M15 turns off once
`reset_copy` shows that `reset_node` is up. The outputs are buffered from the latch nodes, so `q` rises as soon as
`set_node` passes the high trip point of M16 and M17. The lv nMOS bodies sit at vql in an isolated p-well (D1).

Reset is dominant. M3 holds `set_pulse` low while reset is high, so a set edge under a high reset does nothing, and
when both rise together the longer reset pulse outlasts whatever part of the set pulse got through. The latch acts
on edges only. It holds its state while both inputs are low, and a reset held high does not restore a latch that
has been upset. A supply ramp gives no edge, so the power-up state is the latch's own. It came up set, which is the
gated phase, in every ramp run outside the benches: vdd to 1.2 V and vq to 2.5 V over 1 us at tt (vdd first, vq
first and together) and at ff, 85 C, and over 100 ns at ss, -20 C, with set high, reset high or both low.

| port | direction | function |
|---|---|---|
| set | input, 0 to vdd | a rising edge while reset is low sets the latch |
| reset | input, 0 to vdd | a rising edge resets the latch, a high level blocks set |
| q | output, vql to vqd | at vqd after set (quench wanted), at vql after reset |
| qb | output, vql to vqd | complement of q |
| vqd, vql | supply | high-side domain, vqd - vql = vdd |
| vss | supply | ground, sources of M4 and M7, substrate |

| device | size | reason |
|---|---|---|
| M4, M7 | sg13_hv_nmos 3 um / 0.45 um | beat the keeper at every corner, a wider device only slows its own gate |
| M8, M10 | 0.15 um / 0.3 um | keepers, weak so that M4 and M7 switch the latch quickly |
| M9, M11 | 2.5 um | clamps, hold the pulled node within 0.1 V of vql while M4 or M7 still conducts |
| M12 to M15 | 3 um | accelerators, raise the far node before the near node reaches vql |
| M20 to M23 | 0.5 um | copies of the latch nodes that switch the accelerators off |
| R1, R3 | rhigh 0.5 um x 12 um and 16 um | pulse length with C1 and C3 (4 um square cap_cmim) |

The cell draws no static current. After the pulses only leakage flows, about 0.1 uA from vqd at ff_hot.

## Results

Schematic with wire estimates, from `benches/lvlshift.spice` in the CI run of `signoff run signoff/bhiqa.toml`, with hlshift's level feed in place: the translator drives the quench driver, whose 60 um
quench pMOS lifts a 0.7 pF anode from ground, and hlshift senses the quench gate. set and reset come from kit
inverters. The deck runs a channel-like cycle, a cycle of 2 ns input pulses with the latch holding alone in
between, both inputs rising together and a set edge under a high reset. quench_ns is a full swing from ground,
unlike the channel, where the avalanche leaves the anode at 2.0 V. vq_charge_pc and energy_pj cover one
channel-like cycle. low_error_v and floor_margin_v are the project rows.

| corner, vq | low_error_v | floor_margin_v | min_node_v | delay_ns | qoff_delay_ns | quench_ns | vq_charge_pc | energy_pj |
|---|---|---|---|---|---|---|---|---|
| tt, 1.5 V | 0.000 | 0.053 | 0.253 | 0.478 | 0.966 | 1.71 | 1.15 | 1.01 |
| tt, 2.5 V | 0.000 | 0.054 | 1.254 | 0.457 | 0.934 | 2.33 | 1.88 | 1.41 |
| tt, 3.3 V | 0.000 | 0.054 | 2.054 | 0.443 | 0.916 | 2.84 | 2.46 | 1.77 |
| ss_cold, 1.5 V | 0.000 | 0.035 | 0.355 | 0.854 | 1.691 | 3.67 | 1.14 | 0.78 |
| ss_cold, 2.5 V | 0.000 | 0.035 | 1.355 | 0.800 | 1.620 | 5.20 | 1.87 | 1.10 |
| ss_cold, 3.3 V | 0.000 | 0.035 | 2.155 | 0.768 | 1.575 | 6.42 | 2.45 | 1.40 |
| ff_hot, 1.5 V | 0.000 | 0.045 | 0.125 | 0.330 | 0.680 | 1.07 | 1.17 | 1.33 |
| ff_hot, 2.5 V | 0.000 | 0.039 | 1.119 | 0.316 | 0.653 | 1.40 | 1.90 | 1.73 |
| ff_hot, 3.3 V | 0.000 | 0.038 | 1.918 | 0.308 | 0.641 | 1.67 | 2.48 | 2.08 |

drain_undershoot_v is 0 everywhere, because the pull-down drains are the latch nodes and never go below vql - 0.1
V. The minimum high-side node is taken over lvlshift, the quench driver and the high side of hlshift. Mismatch and
the process crossings have not been run.

## Design failures

The first latch had 0.3 um keepers, 4 um pull-downs and no accelerators. At tt with vq = 2.5 V, `set_node` fell to
0.82 V against vql = 1.3 V, because `reset_node` had not yet risen to turn on the clamp when `set_node` reached
vql. Keepers strong enough to win that race made M4 fight them, and set to quench gate took 1.2 to 1.4 ns at
ss_cold. The keepers are now 0.15 um / 0.3 um and the accelerators carry the far node only during a transition.

With 0.15 um nMOS in the copy inverters, `reset_copy` was dragged 0.12 V below vql at ff_hot by the gate charge of
M15 as it turned on. The copy inverters were widened to 0.5 um, which leaves at least 35 mV of floor margin.

Set to quench gate and reset to qoff still miss their targets at ss_cold (about 0.8 ns against 0.5 ns and 1.6 ns
against 1 ns). M4 sees at most 1.08 V on its gate against a threshold near 0.75 V at -20 C. A set driver four times
stronger (sg13g2_inv_4) gave only 0.58 to 0.63 ns. An lv nMOS pull-down under an hv nMOS cascode gated at vpass
gave 0.52 to 0.55 ns but pulled `set_node` 0.5 V below vql, and it would need vpass in the port list. The 60 um
quench pMOS, which lifts the anode from 2.0 V to 2.25 V within 0.6 ns of the gate's mid-swing at ss_cold, takes up
part of the difference in the quench edge budget.
