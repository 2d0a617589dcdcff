# Sense stage

The sense cell connects the SPAD anode to a thin-oxide sense node through the thick-oxide pass switch M1
(sg13_hv_nmos, 4u/0.45u). The gate of M1 is driven to vpass, which is vdd plus the V_GS of the diode-connected
replica M2 (sg13_hv_nmos, 2u/0.45u). M2 is fed from vqd through R1 (rhigh, 0.5u by 150u, about 1 uA at vq = 2.5 V)
and vpass is held by the reservoir C1 (cap_cmim, 26u by 26u, about 1 pF). M1 carries the current of the sense
resistor and the floor at a far higher density than M2 carries its bias, so the sense node stops below vdd even
with the anode at vq. The sense resistor M18 (0.3u/1u, gate ctrls), the floor M19 (0.15u/1.5u, gate vdd) and the
ratioed inverter M20 (4u/0.5u) with its weak load M21 (0.15u/1u) are sg13_lv devices. While hold is high, M22 holds
the sense node low and M23 holds det high.

| port | direction | function |
|---|---|---|
| anode | inout | SPAD anode, 0 to vq |
| pass | in | high turns the pass switch on |
| hold | in | high clamps the sense node low and det high |
| ctrls | in | gate of the sense resistor, 0 to vdd |
| det | out | active low, falls when the sense node passes the trip point |
| vpass | inout | pass gate bias, also a cascode gate elsewhere in the channel |
| vqd | inout | feed of the vpass bias |
| vdd, vss | inout | logic supply and ground |

The pass gate driver is a cross-coupled hv translator (M10 to M13) followed by two hv inverters (M14 to M17), all
between vpass and vss. The last stage, M16, holds pgate to vpass while the anode slews. A start-up charger (M3 to M7)
pulls vpass up from vqd while vpass is low and turns itself off near its level. The replica then
sets the final value.

## ControlS

The datasheet value is ctrls = 0.6 V. Any value from 0 V to vdd keeps the sense node at least 24 mV below vdd with
the anode at 3.3 V, because the floor M19 carries 10 to 17 uA on its own. At ctrls = vdd the sense path draws at most
about 63 uA at ff_hot, below the 100 uA latch current of the diode, so an avalanche also quenches passively.

## Results

Sense testbench, schematic, ctrls = 0.6 V. The trip point is the sense node voltage at which det crosses vdd/2 in a
DC sweep of a second copy of the cell.

| corner | vq (V) | sense_peak_v (V) | sense_headroom_v (V) | sense_margin_v (V) | detect_ns | trip_v (V) |
|---|---|---|---|---|---|---|
| tt | 2.5 | 1.078 | 0.122 | 0.785 | 0.295 | 0.294 |
| tt | 1.5 | 0.624 | 0.576 | 0.330 | 0.327 | 0.294 |
| tt | 3.3 | 1.134 | 0.066 | 0.840 | 0.294 | 0.294 |
| ss_cold | 2.5 | 0.989 | 0.091 | 0.626 | 0.320 | 0.363 |
| ss_cold | 1.5 | 0.580 | 0.500 | 0.217 | 0.377 | 0.363 |
| ss_cold | 3.3 | 1.035 | 0.045 | 0.672 | 0.319 | 0.363 |
| ff_hot | 2.5 | 1.176 | 0.145 | 0.962 | 0.273 | 0.213 |
| ff_hot | 1.5 | 0.681 | 0.639 | 0.467 | 0.295 | 0.213 |
| ff_hot | 3.3 | 1.246 | 0.074 | 1.032 | 0.272 | 0.213 |

## Design failures

**Slow detection.** The first cut (input 1u/0.5u, pass switch 2u) took 0.39 ns at tt, of which 0.22 ns passed
between the sense node crossing the trip point and det crossing vdd/2. The input was widened to 4u/0.5u and the
pass switch to 4u, so detection takes 0.32 ns at ss_cold.

**Pass gate lifted by the anode.** With pgate held only by a 0.3u cross-coupled pMOS, the anode edge coupled through
M1 and raised pgate from 1.98 V to 2.30 V at ss_cold. The sense node then peaked at 1.067 V against 0.916 V static.
An hv inverter whose 1.5u pMOS ties pgate to the reservoir was added, and the peak now equals the static level.

**Slow pass turn-off.** The first driver took 1.9 ns to pull pgate below 1 V at ss_cold, because a weak pMOS
switched the driver input. In the present driver every stage that turns the pass switch off is pulled by an nMOS
or by a pMOS with its full gate drive. Turn-off takes 0.73 ns and turn-on 1.3 ns from the pass input at ss_cold.

**No passive quench at ctrls = vdd.** A 0.5u/1u sense resistor drew about 76 uA at ff_hot, which with the floor
kept the diode current near its 100 uA latch current, and the transient stalled. The resistor was narrowed to
0.3u/1u.

**Sense node above vdd at ctrls = 0.** With the sense resistor off, M1 carried only the 6 uA of a 0.15u/4u floor,
close to the replica density, and its drain-induced barrier lowering at 2.1 V drain-source voltage lifted the sense
node to 1.35 V at ff_hot and vq = 3.3 V. The floor was
shortened to 0.15u/1.5u, which gives 1.28 V.

**Slow start-up.** With 1 uA into 1 pF, vpass reached only 0.39 V 80 ns after vq had ramped at ss_cold and took
1.3 us to settle. The start-up charger brings vpass to its level by 300 ns in either supply order of the start-up
testbench (vq settled at 220 ns).

## Limits

At vq = 1.5 V the feed cannot reach vdd plus one hv V_GS, so vpass stops at vq and the sense node at about vq less
the V_GS of M1. The margin at ss_cold is 0.217 V against the 0.2 V the project requires, and it holds only at ctrls
values at or below 0.6 V. Counting lowers vpass further, because the pass gate takes about 60 fC from C1 in every cycle and
R1 recharges it with only (vq - vpass)/R1. In a separate transient with the pass switch cycled at 10 Mcounts/s
(ss_cold, vq = 1.5 V), vpass averaged 1.32 V and the margin fell to about 0.17 V. A fix needs a higher feed than vqd for R1 and M2 (for example a small charge pump
from vdd). Letting the start-up charger tie vpass to vqd whenever vqd is below the replica level would remove the
extra sag while counting but not the static limit. From vq = 1.8 V upwards the margin at ss_cold is 0.46 V or
more.

The same charge lowers vpass at high count rates at every vq. With the pass switch cycled at 40 Mcounts/s (tt,
vq = 2.5 V), vpass averaged 1.84 V against 2.03 V idle. The sense level fell by about as much and stayed 0.7 V
above the trip point.

With vdd up first, the start-up charger engages only once vq passes about 2 V, because its inverter trips above
vdd. vpass then overshoots its level by up to 90 mV at ss_cold, and the replica drains the excess within about
200 ns after vq has settled. A photon in that window can lift the sense node by as much, which at vq near 3.3 V
takes it slightly above vdd.
