# Quench driver

The quench driver (`qdrv`) is three lv inverters between vqd and vql, tapered by about 4 per stage, and the quench
pMOS M7 (sg13_hv_pmos, source and n-well at vq, drain at the anode). A high `in` (q of L2) drives `qgate` to vql
and turns the quench pMOS on with a gate drive of vdd. `qgate` is brought out so that hlshift senses the real gate.
The lv nMOS bodies sit at vql in an isolated p-well (D1).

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
| M1, M2 | 1.6 um, 0.8 um | first stage, light load on q |
| M3, M4 | 6 um, 3 um | second stage |
| M5, M6 | 24 um, 12 um, 8 fingers | drive the quench gate, about 0.2 pF with its Miller charge |
| M7 | 60 um / 0.4 um, 12 fingers | lifts 0.7 pF from 2.0 V to 2.25 V within 0.6 ns of the gate's mid-swing at ss_cold |

With the anode starting at 2.0 V, 40 um took 0.85 ns and 80 um 0.48 ns from the gate's mid-swing to 2.25 V at
ss_cold. 60 um is used because the translator misses its ss_cold target (see the lvlshift note). The driver is
measured in `benches/lvlshift.spice`.
