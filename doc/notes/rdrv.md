# Reset driver

The reset driver (`rdrv`) pulls the anode to ground through an sg13_hv_nmos (M5, 48 um / 0.45 um, 8 fingers). Two
lv inverters between vdd and vss drive its gate, and the first of them also drives the gate of a dummy sg13_hv_nmos
(M11, 32 um / 0.45 um, drain and source both on the anode) in antiphase. When the reset ends, M5 turns off within
about 0.3 ns and M11 turns on at the same time, so the charge that M5's channel and overlap push into the anode is
taken back by M11's. A NOR of `in` and the gate of M5 gives `off`, which is high once `in` is low and the gate is
below the NOR's trip point, where M5 no longer conducts. The channel releases its clamp and sets L2 only on `off`.

| port | direction | function |
|---|---|---|
| in | input | high turns the reset nMOS on (L3 Q) |
| anode | inout | SPAD anode, drain of M5, both terminals of M11 |
| off | output | high once the reset nMOS is off |
| vdd, vss | supply | logic supply and ground, source of M5 |

| device | size | reason |
|---|---|---|
| M1, M2 | 4 um, 2 um | drive M3, M4 and the 32 um gate of M11 |
| M3 | 8 um, 2 fingers | fast turn-on of M5 |
| M4 | 2 um | fast turn-off of M5, matched to the rise of M11's gate |
| M5 | sg13_hv_nmos 48 um / 0.45 um, 8 fingers | saturation current at 1.08 V of drive discharges 0.65 pF from 3.3 V within 2.5 ns at ss, 85 C |
| M11 | sg13_hv_nmos 32 um / 0.45 um, 4 fingers | cancels the turn-off charge of M5 at every corner (about two thirds of its width) |
| M7 to M10 | 1 um, 0.5 um | NOR with a low trip point, `off` waits for the gate of M5 |

## Results

Schematic with wire estimates, from `benches/rdrv.spice` (`signoff sim signoff/bhiqa.toml rdrv --corner
tt,ss_cold,ff_hot`): 0.65 pF charged to vq (2.5 V) or to 3.3 V, then `in` rises. After `in` falls again the anode
is held only by 10 kohm to ground. off_ns runs from `in` falling to `off` rising.

| condition | discharge_ns | discharge_33_ns | kick_mv | off_ns |
|---|---|---|---|---|
| tt | 0.96 | 1.16 | 9.3 | 0.28 |
| ss_cold | 1.74 | 2.10 | 7.2 | 0.41 |
| ff_hot | 0.68 | 0.82 | 10.5 | 0.22 |

The discharge limit is 2.5 ns and the kick limit, judged in the channel, is 30 mV.

## Design failures

A plain inverter driving a 40 um device turned it off in about 0.4 ns. Most of the channel charge and the overlap
charge then went into the anode, which undershot by 29 mV at tt and 34 mV at ff_hot. The weak pull-down M4 stretches
the gate fall to about 2 ns, so the channel charge drains while the device still conducts.

The weak pull-down alone let a fast anode edge couple the gate up by 0.55 V through the gate-drain overlap, enough
to turn M5 partly on during a quench. The NOR clamp M6 holds the gate once it is off and limits the bump to
0.12 V. It adds a few mV to the kick.

At 40 um the discharge from 3.3 V took 2.46 ns at ss, 85 C, 1.08 V. The device was widened to 48 um, which gives
2.20 ns there and raises the worst kick to 23 mV at ff_hot.

The clamp of the channel was first released as soon as L3 was reset, while the slow turn-off above still left the
gate of M5 above threshold for about 3 ns at ss_cold. A photon at the armed instant was then drained by M5 and
counted 0.73 ns late at tt (arm_photon bench). Waiting for the NOR would have added those 3 ns to the dead time and
to gate-to-armed. M4 was therefore made fast (2 um) and the dummy M11 added. In a sweep of the rdrv bench a 24 um
dummy left 30 mV of kick at ff_hot, and 32 um with the 2 um pull-down left 11 mV, 7.5 mV and 9.6 mV at ff_hot,
ss_cold and tt, with the gate off 0.2 to 0.4 ns after `in` falls. The NOR clamp of the gate (M6) was removed,
because the 2 um pull-down holds the gate by itself.

## Layout

The reset nMOS (8 fingers of 6 um) and its dummy (4 fingers of 8 um) stand side by side in one p-tap ring at the
anode end of the row, and the drains of both drop into a 1 um anode strap with two cuts each. The low-side
inverters and the off report follow, the pMOS in one n-well. The cell is 550 um2. With the drawn cell the discharge
takes 1.01, 1.82 and 0.72 ns at tt, ss_cold and ff_hot (extracted, `signoff run signoff/rdrv.toml`).
