# Hold-off cell

The hold-off cell (`holdoff`) times the quench phase. While `in` is low the discharge nMOS M6 holds the timing node
`cap` at ground and the start switch M5 is open, so no current flows at any `ctrl`. When `in` rises, M5 connects
the charging pMOS M3 (gate on `ctrl`) and the floor pMOS M4 to `cap`, which ramps up. A NAND of `cap` and `in`
followed by an inverter gives `out`, which rises when `cap` crosses the NAND trip point and falls within about
0.1 ns of `in` falling. With `range` high, M7 grounds the bottom plate of the 1 pF capacitor C2 and adds it to the
0.27 pF short-range node.

| port | direction | function |
|---|---|---|
| in | input | rising edge starts the hold-off (L1 Q) |
| out | output | high once the hold-off has expired (Eq) |
| ctrl | analog input | ControlQ, 0 V gives the shortest hold-off |
| range | input | low selects the short range, high the long range |
| vdd, vss | supply | logic supply and ground |

| device | size | reason |
|---|---|---|
| M3 | 2.6 um / 1.7 um, one instance | about 30 uA at ss_cold with ctrl = 0 V, 4.4 um2 for matching |
| M4 | 0.15 um / 50 um | floor current of 0.08 to 0.19 uA over the corners, ten times the 10 nA leakage of M6 at ff_hot |
| M6 | 4 um / 0.13 um | empties 1.3 pF to 13 mV within 2 ns at ss_cold |
| C1, C2 | 13 um and 25.8 um square cap_cmim | 0.26 pF and 1.0 pF |

The 30 ns setting of the short range is ctrl = 0.62 V at tt. It moves with every change of the node capacitance
and must be set again after such a change.

## Results

Schematic with wire estimates, from `benches/holdoff.spice` and `benches/holdoff_30.spice`. The 30 ns spread is
over 30 mismatch samples at tt. The other holdoff_30 values are nominal.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| short_min_ns | 3.62 | 6.04 | 2.35 | at most 10 |
| short_max_ns | 988 | 1582 | 715 | at least 100 |
| long_min_ns | 16.0 | 25.8 | 10.8 | at most 100 |
| long_max_ns | 4962 | 7725 | 3609 | at least 2000 |
| holdoff_ns at 0.62 V | 30.0 | 299 | 9.1 | |
| holdoff_ns mean, 30 samples | 30.10 | | | 28.5 to 31.5 |
| holdoff_ns sigma/mean | 2.1% | | | at most 12% |

Runs outside the corners: at ss, 85 C, 1.08 V the figures are 6.39, 1971, 27.7 and 9735 ns, and at ff, -20 C,
1.32 V they are 2.16, 539, 9.78 and 2770 ns.

## Design failures

The first floor pMOS was 40 um long. The floor current of a long-channel device rises in the cold, so at ff, -20 C
and 1.32 V the long range at ctrl = vdd was only 2.22 us. The device was lengthened to 50 um, which gives 2.77 us
there and still ends the hold-off within 10 us at ss, 85 C.

With a 2 um discharge nMOS the long-range node still held 130 mV 2 ns after `in` fell at ss_cold. A hold-off that
starts shortly after a minimum reset would then be about 20% short. The device was widened to 4 um.

The first holdoff_30 deck let `in` fall at 60 ns. At ss_cold the fixed 0.62 V setting leaves M3 near threshold
and the hold-off lasts about 300 ns, so no figure was measured. The deck now keeps `in` high for a 2 us run and
prints the run's length as a lower bound if `out` has not risen.
