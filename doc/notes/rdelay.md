# Reset delay cell

The reset delay cell (`rdelay`) has the same structure as the hold-off cell with a single 0.1 pF node and no range
switch. Its floor pMOS M4 (0.3 um / 2 um) supplies at least 3.8 uA, so the reset at ctrl = vdd stays well under 30 ns at
every corner. The charging pMOS M3 (0.9 um / 0.5 um) sets the shortest reset, which must stay under 2.5 ns and
still outlast the anode discharge of the reset driver at the same corner.

| port | direction | function |
|---|---|---|
| in | input | rising edge starts the reset (L3 Q) |
| out | output | high once the reset has expired (Er) |
| ctrl | analog input | ControlR, 0 V gives the shortest reset |
| vdd, vss | supply | logic supply and ground |

## Results

Schematic with wire estimates, from `benches/rdelay.spice`. The discharge column is the rdrv figure at the same
corner, which the shortest reset must exceed.

| condition | reset_min_ns | reset_max_ns | rdrv discharge_ns |
|---|---|---|---|
| tt | 1.36 | 9.61 | 0.91 |
| ss_cold | 2.24 | 15.2 | 1.66 |
| ff_hot | 0.92 | 6.74 | 0.65 |
| ss, 85 C, 1.08 V | 2.36 | 17.0 | 1.84 |
| ff, -20 C, 1.32 V | 0.83 | 5.81 | 0.51 |

The limits are at most 2.5 ns for reset_min_ns and at most 30 ns for reset_max_ns.

## Design failures

The first charging pMOS was 0.75 um wide. It gave 2.49 ns at ss_cold and 2.62 ns at ss, 85 C, 1.08 V, which is at
or over the 2.5 ns limit. At 0.9 um the shortest reset is 2.24 ns at ss_cold and 2.36 ns at ss, 85 C, and it
still exceeds the anode discharge by at least 0.27 ns at every condition above.
