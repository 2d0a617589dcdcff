# High-to-low translator

The high-to-low translator (`hlshift`) reports the state of the quench gate to the low side as `qoff`, high when
`in` (the quench gate) is at vqd and low when it is at vql. Edge pulses make both transitions fast, and a small level feed
holds the state while the quench is on. On the high side, M1 and M2 form an inverter with a high trip point, so the quench is only
reported off with `in` close to vqd. Three inverters loaded by the MIM capacitors C3 and C4 delay that state, and
two NAND gates turn each edge into a low pulse on `on_pulse` or `off_pulse`, 250 ps long at ff_hot and 650 ps at
ss_cold. Each pulse turns on an sg13_hv_pmos (M19, M20) that drives current from vqd into a diode-connected lv nMOS
on the low side. The diode node cannot rise much above 1 V, and its mirror (gain 4) pulls one side of a low-side
latch down. `qoff` is buffered from the latch. M25 and M26 empty the other diode node, so a late tail of one pulse
cannot hold the latch against the next.

| port | direction | function |
|---|---|---|
| in | input, vql to vqd | quench gate |
| qoff | output, 0 to vdd | high when the quench pMOS is off |
| vqd, vql | supply | high-side domain |
| vpass | supply | not used, kept for the channel's interface |
| vdd, vss | supply | low-side logic supply and ground |

| device | size | reason |
|---|---|---|
| M1, M2 | 1 um, 0.3 um | high trip point, off is reported with the quench pMOS nearly off |
| M19, M20 | sg13_hv_pmos 6 um / 0.4 um | about 40 uA at ss_cold with 1.08 V of gate drive |
| M21, M23 | 0.5 um | diodes, keep the sensed node below vdd |
| M22, M24 | 2 um | mirrors, beat the latch pMOS |
| C3, C4 | 2 um square cap_cmim | set the pulse length |
| M27, M29 | 0.15 um / 1 um | weak latch, so that the mirrors and the level feed overpower it |
| M33 | sg13_hv_pmos 0.3 um / 0.4 um | level feed while the quench is on, 2.5 to 10 uA |

The sensed nodes reached at most 1.08 V at ff_hot with vq = 3.3 V, below vdd. When a pulse ends, the gate charge of
M19 or M20 takes the sensed node about 0.19 V below ground at ff_hot, which does not forward-bias the diode
junction. The translator is measured on its own in `benches/hlshift.spice`, and behind lvlshift and the quench
driver in `benches/lvlshift.spice` (qoff_delay_ns).

The latch is also fed by level while the quench is on. M33 conducts from vqd into the on diode whenever the
quench gate is low, so the latch reports the quench on at the operating point, at power-up with gate high, and
after any missed edge. The feed draws nothing while the quench is off, which is most of the time.

## Testbench

`benches/hlshift.spice` drives the quench gate through the real quench driver (`qdrv`) on a 0.7 pF anode, which
a bench hv nMOS clears while the quench is off. The driver input comes from two kit inverters between vqd and vql,
and qoff is loaded by two kit inverter inputs. The deck holds eight copies of the translator.

| case | stimulus | settled report checked at |
|---|---|---|
| main | quench on for 10 ns at 20 ns, 1 ns at 50 ns, 200 ns from 80 ns | 19, 29.5, 45, 75, 275, 299 ns |
| f1, f2 | quench held off (f1) or on (f2), latch forced to the other report by `.ic` | 10 ns |
| p1 to p4 | supplies from 0 V, vdd first (p1, p3) or vq first (p2, p4), quench off (p1, p2) or on (p3, p4), toggled at 150 ns and back at 200 ns | 115, 155, 205 ns |

| figure | meaning |
|---|---|
| on_delay_ns | qgate mid-swing falling to qoff at vdd/2, worst of the three quench pulses |
| off_delay_ns | qgate mid-swing rising to qoff at vdd/2, worst of the three |
| mismatch | checks whose qoff differs from the quench state, plus 1000 for each delay that failed or exceeded 5 ns |
| low_min_v, low_over_v | lowest low-side node of the main case, highest minus vdd |
| high_min_v, high_over_v | lowest high-side node minus vql, highest minus vqd |
| static_off/on_vqd/vdd_ua | translator current from vqd and vdd, settled with the quench off and on |

The off delay is taken from mid-swing, not from vqd - 0.1 vdd, so it includes the rest of the gate edge up to the
high trip point of M1 and M2. `hlshift_mismatch` (at most 0) and `hlshift_floor` (low_min_v at least -0.1 V) are
judged at vq = 1.5, 2.5 and 3.3 V in `signoff/bhiqa.toml` and `signoff/crossings.toml`.

## Results

Schematic, `signoff sim signoff/bhiqa.toml hlshift`, worst of vq = 1.5, 2.5 and 3.3 V. The delays of the cases
that measured (the 10 ns and 200 ns quench) are given, since the 1 ns quench fails at tt and ss_cold.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| on delay, 10 ns and 200 ns quench | 1.31 to 1.36 ns | 1.03 to 1.93 ns | 1.10 to 1.12 ns |
| off delay | 0.33 to 0.34 ns | 0.59 to 0.61 ns | 0.20 to 0.24 ns |
| mismatch | 2003 to 3004 | 2003 | 3 to 1004 |
| low_min_v | -0.225 V | -0.149 V | -0.231 V |
| low_over_v | 0.112 V | 0.107 V | 0.094 V |
| high_min_v | -0.046 V | -0.065 V | -0.038 V |
| static current from vqd, quench on | 5.6 to 6.2 uA | 2.3 to 2.6 uA | 9.8 to 10.8 uA |
| static current from vdd, quench off | at most 0.9 nA | 0.60 uA | 7 to 75 nA |

Schematic, `signoff sim signoff/crossings.toml hlshift`, same figures at the crossings.

| figure | ss_hot_low | ff_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| on delay, cases that measured | 2.27 to 2.28 ns | 0.86 to 0.90 ns | 0.82 to 1.52 ns | 1.02 to 1.93 ns | 1.10 to 1.12 ns |
| off delay | 0.53 to 0.55 ns | 0.21 to 0.23 ns | 0.33 to 0.34 ns | 0.58 to 0.60 ns | 0.20 to 0.24 ns |
| mismatch | 3004 | 3 to 1004 | 2003 | 2003 | 3 to 1004 |
| low_min_v | -0.161 V | -0.256 V | -0.176 V | -0.151 V | -0.221 V |
| static current from vqd, quench on | 2.7 to 3.0 uA | 11.1 to 12.2 uA | 5.5 to 6.0 uA | 2.3 to 2.6 uA | 9.8 to 10.8 uA |

Both rows fail at every corner and crossing, and the cell is not changed yet. The faults are listed below.

## Design failures

The first version sensed `in` with one hv pMOS into a cascode at vpass and a static lv sink. qoff rose about 1.8 ns
after the quench gate had reached vqd at tt, because the sink had to drain the hv drain node down from vqd through
the cascode. A stronger sink would draw current through every hold-off, and at ss_cold it would also overpower the
hv pMOS, which gives only about 7 uA per um at 1.08 V of gate drive.

Pulses through cascodes at vpass did not flip the low-side latch at ss_cold. At tt the flipped node rose 90 mV
above vdd, because the cascode source drifts up to vpass minus a subthreshold gate voltage once its current stops.
The hv pMOS now drives the diodes directly, so vpass is not needed.

The delay inverters first had 0.5 um gates. Their channel charge, drawn from the output as the pMOS turned on,
kicked `delay1` 0.18 V below vql. Minimum-length inverters with MIM loads keep every high-side node within 0.1 V of
vql.

The on report is slow. The on mirror pulls `off_state` down at once, but `on_state`, and with it qoff, only
follows through the weak 0.15 um / 1 um latch pMOS, about 1.1 ns at ff_hot and up to 1.9 ns at ss_cold. A 1 ns
quench therefore ends before qoff falls at tt and ss_cold, and the bench counts the missing edges. A pull-up on
the opposite latch node, switched by an inverter on each sensing diode, removes the wait for the weak pMOS and
is the candidate fix.

The off state has no level feed. With the latch forced to the on report while the quench is off (case f1), and
after power-up in either supply order with the quench off (p1, p2), qoff stays low until the next edge pulse. At
tt, ff_hot and ff_hot_wcs with vq = 1.5 V, at ff_cold_high with vq = 1.5 and 3.3 V and at ss_hot_low, the main
case also starts with qoff low at the operating point.

The low-side nodes undershoot. The 6 um hv pMOS is switched at its gate, so the falling pulse couples through its
gate-drain capacitance into the sensing node before any current flows, and the fast fall of one latch node pulls
the other below ground through the channel charge of the long latch pMOS. low_min_v is -0.23 V at ff_hot and the
latch nodes also rise about 0.11 V above vdd. Switching the hv pMOS at its source, with its gate held at vql and
the source driven by an lv inverter between vqd and vql, takes the gate edge off the sensing node.

A switched off feed (an hv pMOS driven by quench_on, in series with an hv nMOS that conducts only while the
report is on) did not converge. The hv nMOS has only vdd minus the diode voltage as gate drive, under its
threshold at ss_cold, so the feed stalls with both latch nodes near mid-supply. At tt and ff_hot the node between
the two devices is left at vqd while the quench is off, and when the report turns on the switch closes and dumps
that charge into the off diode, which flips the report back. The feed node must be emptied to vss before the
switch closes, or the switch must sit where it has a full gate drive.

The on feed draws 2.3 to 10.8 uA from vqd for as long as the quench is on. At ss_cold the translator also draws
0.60 uA from vdd with the quench off at the start of the main case, where qoff settles at 1.06 V rather than vdd,
and at ff_hot_low 1.4 to 4.5 uA at vq = 1.5 and 3.3 V. The cause is not found yet.
