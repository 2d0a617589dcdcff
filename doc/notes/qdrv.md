# Quench driver

The quench driver (`qdrv`) is three lv inverters between vqd and vql and the quench pMOS M7 (sg13_hv_pmos, source
and n-well at vq, drain at the anode). A high `in` (q of L2) drives `qgate` to vql and turns the quench pMOS on with
a gate drive of vdd. `qgate` is brought out so that hlshift senses the real gate. The lv nMOS bodies sit at vql in
an isolated p-well (D1).

The inverters are skewed toward the quench edge. The devices that switch when the quench turns on (M2, M3, M6) are
wide, and the others are smaller, so each stage loads the one before it less for the same drive on that edge.
The turn-off edge is slower, which shows in qoff_delay_ns but not in the dead time, because the reset starts only
once qoff has reported the quench off.

| port | direction | function |
|---|---|---|
| in | input, vql to vqd | high turns the quench pMOS on |
| qgate | output, vql to vqd | gate of the quench pMOS, at vql while quenching |
| anode | inout | SPAD anode |
| vq | supply | quench supply, source and n-well of M7 only |
| vqd, vql | supply | high-side domain |
| vss | supply | substrate of the isolated p-well |

| device | size | reason |
|---|---|---|
| M1, M2 | 1.5 um, 1.5 um | first stage, light load on the latch node q, wide nMOS for the quench edge |
| M3, M4 | 8 um, 3 um, 2 fingers | second stage, wide pMOS for the quench edge |
| M5, M6 | 24 um, 16 um, 8 fingers | drive the gate of the 80 um quench pMOS, wide nMOS for the quench edge |
| M7 | 80 um / 0.4 um, 16 fingers | quench edge of 2.01 ns at ss_cold (2.2 ns target), adds about 24 fF to the anode |

The anode capacitance of M7 was taken from an ac run at tt with the pMOS off and the anode at 1 V (18 fF at 60 um,
24 fF at 80 um).

## Results

Schematic with wire estimates, `benches/channel.spice` with the bench diode at vq = 2.5 V, driven by the new
translator. The channel still drives L2 with its earlier set and reset terms.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| onset to anode at 90% of vq, ns | 1.34 | 2.01 | 1.02 |
| onset to quench gate mid-swing, ns | 0.93 | 1.33 | 0.73 |
| onset to count, ns | 0.79 | 1.11 | 0.61 |

At ss_cold, 60 um gave 2.18 ns and 70 um 2.09 ns from onset to the anode at 90% of vq in the same bench. At vq =
3.3 V the channel bench does not find its operating point at ss_cold (the isolbox diode, also with the earlier
cells). A copy of the bench with the supplies ramped over 2 ns gave 1.89 ns at ss_cold with 80 um (3 ns target).
The driver is also measured in `benches/lvlshift.spice` (delay_ns, quench_ns).

## Design failures

With the 60 um quench pMOS and the earlier taper of 4 per stage, onset to the anode at 90% of vq was 2.52 ns at
ss_cold against 2.2 ns, with 0.80 ns of it from the translator's set input to the quench gate. The skewed stages
and the faster translator bring set to quench gate to 0.38 ns at ss_cold (vq = 2.5 V), and the wider pMOS does the
rest.

## Layout

The quench pMOS (16 fingers of 5 um) stands at the anode end of the row in its own n-tap ring at vq, with 1 um
anode and vq straps. The three inverter pMOS share an n-well at vqd, and their nMOS sit in one isolated p-well at
vql. The cell is 706 um2. Its block bench drives the whole swing of 0.7 pF from ground, which in the channel the
avalanche mostly makes. Input to anode at 90% of vq takes 1.66, 3.72 and 0.99 ns at tt, ss_cold and ff_hot on the
extracted cell (3.50 ns at ss_cold on the schematic), from `signoff sim signoff/qdrv.toml qdrv`. The last inverter
stands next to the quench pMOS and the quench gate shares a lane with the anode strap, which took the quench gate's
wiring from 39 fF in the first floorplan to 28 fF.
