# Sense stage

The sense cell connects the SPAD anode to a thin-oxide sense node through the thick-oxide pass switch M1
(sg13_hv_nmos, 4u/0.45u). The gate of M1 is driven to vpass, which is vdd plus the V_GS of the diode-connected
replica M2 (sg13_hv_nmos, 2u/0.45u) at about 1 uA. vpass is fed from vdd by a regulated charge pump and held by the
reservoir C1 (cap_cmim, 26u by 26u, about 1 pF), so it no longer depends on vq. M1 carries the current of the sense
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
| vqd | inout | feed of the start-up charger only |
| vdd, vss | inout | logic supply and ground |

The pass gate driver is a cross-coupled hv translator (M10 to M13) followed by two hv inverters (M14 to M17), all
between vpass and vss. The last stage, M16, holds pgate to vpass while the anode slews.

## vpass pump

A five-stage ring oscillator of long-channel inverters (M35 to M44, about 60 MHz at every corner) drives two
complementary clocks (M45 to M52) onto the bottom plates of the flying capacitors C6 and C7. The top plates form a
cross-coupled doubler: M31 and M32 precharge them to vpre, and M33 and M34 pass the high one to vpass, so vpass can
rise to vpre + vdd. The pump runs all the time. It is regulated through its precharge supply rather than its clock,
because every charge packet then stays small and the ripple on vpass stays at a few millivolts.

The charge that the pump delivers to vpass in each cycle is the charge that the top plates take from vpre, so the
current of M30 into vpre sets the pump current. M30 is controlled by a copy of the replica. M28 (half the width of
M2) runs from vpass at the current that M27 sinks, half the reference of R2 and M26, and M29 shifts its source down
by one lv pMOS V_GS. M30 mirrors M29 when vpass equals vdd plus the V_GS of M28 at that current, which is the V_GS of
M2 at twice it. Above that level M30 turns off exponentially and below it M30 turns on, so the replica current stays
near the reference (0.5 to 1.9 uA from ss_cold to ff_hot) while the pump delivers from nothing to the pass gate
charge at 40 Mcounts/s. The loop has a gain of a few only, so it needs no compensation.

The start-up charger M3 to M5 lifts vpass from vqd while vpass is below its level, so that the operating point of
a testbench has vpass near its level for vq of 2.5 V and above. M3 is an nMOS follower, so it cannot carry current
back from vpass into vqd when vq is below vpass.

| device | size | reason |
|---|---|---|
| R2 | rhigh 0.5u by 200u | reference, 1.3 uA at tt |
| M26, M27 | lv nMOS 0.5u/2u, m = 2 and 1 | long mirror, halves the reference |
| M28 | hv nMOS 1u/0.45u | copy of M2 at half its width, matched V_GS and body effect |
| M29, M30 | lv pMOS 2u/1u, m = 1 and 2 | wide for weak inversion, which steepens the loop; the ratio sets the idle replica current |
| C5 | cap_cmim 7u by 7u | small, so little charge is left on vpre when the loop backs off |
| M31, M32 | hv nMOS 2u/0.45u | precharge switches, settle within a half period at ss_cold |
| M33, M34 | hv pMOS 4u/0.4u | output switches, gate drive about vdd |
| C6, C7 | cap_cmim 20u by 20u | about 0.6 pF each, start-up within 300 ns at ss_cold |
| M35 to M44 | lv 0.15u/2u | slow ring without load capacitors |
| M45 to M48 | lv 0.15u n, 0.3u p | small buffers, limit the crossover current of the slow ring edges |
| M49 to M52 | lv 0.5u n, 1u p | clock drivers for the flying capacitors |
| M3 | hv nMOS 1u/0.45u | start-up follower from vqd |
| M4, M5 | hv nMOS 1u/0.45u, hv pMOS 0.3u/4u | turn the charger off near the vpass level |

## ControlS

The datasheet value is ctrls = 0.6 V. Any value from 0 V to vdd keeps the sense node at least 24 mV below vdd with
the anode at 3.3 V, because the floor M19 carries 10 to 17 uA on its own. At ctrls = vdd the sense path draws at most
about 63 uA at ff_hot, below the 100 uA latch current of the diode, so an avalanche also quenches passively.

## Results

Sense testbench (`benches/sense.spice`), schematic, ctrls = 0.6 V. The photon comes 410 ns after the start, once the
pump has lifted vpass from its operating point. The trip point is the sense node voltage at which det crosses vdd/2
in a DC sweep of a second copy of the cell whose vpass is held at vdd + 0.8 V.

| corner | vq (V) | vpass (V) | sense_peak_v (V) | sense_headroom_v (V) | sense_margin_v (V) | detect_ns |
|---|---|---|---|---|---|---|
| tt | 1.5 | 2.039 | 1.054 | 0.146 | 0.761 | 0.539 |
| tt | 2.5 | 2.040 | 1.081 | 0.119 | 0.788 | 0.294 |
| tt | 3.3 | 2.040 | 1.101 | 0.099 | 0.807 | 0.227 |
| ss_cold | 2.5 | 1.970 | 0.981 | 0.099 | 0.618 | 0.319 |
| ss_cold | 3.3 | 1.971 | 1.000 | 0.080 | 0.637 | 0.243 |
| ff_hot | 1.5 | 2.108 | 1.161 | 0.159 | 0.947 | 0.466 |
| ff_hot | 2.5 | 2.107 | 1.193 | 0.127 | 0.980 | 0.271 |
| ff_hot | 3.3 | 2.107 | 1.213 | 0.107 | 1.000 | 0.215 |

At ss_cold with vq = 1.5 V the operating point of the testbench does not converge by gmin or source stepping (see
Open items), so that case has no figure yet.

Train testbench (`benches/sense_train.spice`), schematic, tt, vq = 1.5 V: train_margin_v is 0.423 V at the tenth
photon, with vpass at 2.036 V (1.994 V lowest during the train, 2.039 V idle, 6 mV ripple). The cell draws
12.2 uW from vdd while idle, nearly all of it in the pump, its oscillator and the reference. From the supply ramps
of the start-up testbench, vpass is within 5% of its level 99 ns after vdd has settled with vdd first and 81 ns
after with vq first, and overshoots by 1.5 mV.

The channel testbench at tt gives the same figures as before (dead time 7.86 ns, quench edge 1.61 ns), and the
power testbench gives 38.7 uW of logic power at 10 Mcounts/s (27.2 uW with the feed from vqd).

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

**No operating point at ss_cold.** With vq at 1.5 V or 3.3 V the whole channel had no operating point at ss_cold
(singular matrix, every node NaN). R1, the rhigh feed from vqd to vpass with its body at vss, was the cause: with an
ideal resistor in its place the operating point converged, and ngspice reported that the r3_cmc terminal-to-body
voltage of R1 exceeded vmax. R1 was removed, and vpass is now fed by the pump from vdd.

**vpass limited by vq.** Fed from vqd, vpass stopped near 1.5 V at vq = 1.5 V, and the sense margin was 0.217 V at
ss_cold. While counting at 10 Mcounts/s the pass gate took about 60 fC from C1 in every cycle, vpass sagged from
1.50 to 1.26 V, the sense node peaked at the trip point of det and a photon was lost. The regulated pump holds
vpass at vdd plus the replica V_GS at every vq.

**Pump driver losses.** With 1u/2u clock drivers fed from a minimum buffer, the drivers drew 6.4 uA at tt for
1.8 uA of pump current. Most of it charged the gates of the cross-coupled switches through the flying capacitors,
and part was crossover current. Separate buffers for the two clocks and smaller drivers brought the drivers to
3.8 uA.

## Open items

At ss_cold with vq = 1.5 V the operating point of the sense testbench and of the channel does not converge by gmin
or source stepping. ngspice falls back to a transient operating point, which fails for the channel and is very slow
for the sense testbench. At that vq the follower M3 holds vpass only near 0.5 V at the operating point, and the
pump cannot run in a DC solution. A DC-only lift of vpass to about 1.3 V did not help, and breaking the ring or
removing any one of the new blocks did not either, so the cause is not found yet.

The pump, its oscillator and the reference draw about 12 uW at tt, above the 10 uW aimed for. A slower ring with
larger flying capacitors saves about 1.5 uW.

When a testbench starts from its operating point with vq = 3.3 V, vpass is already at its level but vpre is at vdd,
and the first cycles of the pump lift vpass by up to 0.3 V for about 30 ns. This happens only in simulation, because
at power-up the ring runs from the start.

## Limits

The pass gate still takes about 60 fC from C1 each time it turns on, which lowers vpass by about 40 mV for a few
nanoseconds at every count. The pump restores it within the cycle at 10 Mcounts/s.
