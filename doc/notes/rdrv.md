# Reset driver

The reset driver (`rdrv`) pulls the anode to ground through an sg13_hv_nmos (M5, 48 um / 0.45 um, 8 fingers). Two
lv inverters between vdd and vss drive its gate. The last stage has a wide pMOS (M3, 8 um) for a fast turn-on and a
weak, long nMOS (M4, 0.15 um / 0.5 um) for a slow turn-off. A NOR of `in` and the gate drives the clamp M6 (2 um),
which holds the gate at ground once it has fallen below the NOR trip point.

| port | direction | function |
|---|---|---|
| in | input | high turns the reset nMOS on (L3 Q) |
| anode | inout | SPAD anode, drain of M5 |
| vdd, vss | supply | logic supply and ground, source of M5 |

## Results

Schematic with wire estimates, from `benches/rdrv.spice`: 0.65 pF charged to vq (2.5 V) or to 3.3 V, then `in`
rises. After `in` falls again the anode is held only by 10 kohm to ground.

| condition | discharge_ns | discharge_33_ns | kick_mv |
|---|---|---|---|
| tt | 0.91 | 1.09 | 20.2 |
| ss_cold | 1.66 | 1.98 | 18.5 |
| ff_hot | 0.65 | 0.77 | 23.0 |
| ss, 85 C, 1.08 V | 1.84 | 2.20 | 17.4 |
| ff, -20 C, 1.32 V | 0.51 | 0.61 | 22.5 |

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
