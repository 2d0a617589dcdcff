# Sense stage

The sense cell connects the SPAD anode to a thin-oxide sense node through the thick-oxide pass switch M1
(sg13_hv_nmos, 4u/0.45u). The gate of M1 is driven to vpass, which is vdd plus the V_GS of the diode-connected
replica M2 (sg13_hv_nmos, 2u/0.45u) at about 1 uA. vpass is fed from vdd by a regulated charge pump and held by the
reservoir C1 (cap_cmim, 20u by 20u, about 0.6 pF), so it does not depend on vq. M1 carries the current of the sense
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
rise to vpre + vdd. M31 and M32 sit in an isolated p-well (D1) with their bodies at vpre, so their threshold carries
no body effect. With their bodies at vss they charged a top plate only to a threshold below the opposite plate,
which starved the pump while vpass was low (see Design failures). The pump runs all the time. It is regulated
through its precharge supply rather than its clock, because every charge packet then stays small, and the ripple on
vpass stays within 10 to 20 mV.

The charge that the pump delivers to vpass in each cycle is the charge that the top plates take from vpre, so the
current of M30 into vpre sets the pump current. M30 is controlled by a copy of the replica. M28 (half the width of
M2) runs from vpass at the current that M27 sinks, half the reference of R2 and M26, and M29 shifts its source down
by one lv pMOS V_GS. M30 mirrors M29 when vpass equals vdd plus the V_GS of M28 at that current, which is the V_GS of
M2 at twice it. Above that level M30 turns off exponentially and below it M30 turns on, so the replica current stays
near the reference (0.5 to 1.9 uA from ss_cold to ff_hot) while the pump delivers from nothing to the pass gate
charge at 40 Mcounts/s. The loop has a gain of a few only, so it needs no compensation.

While vpass is well below its level, M28 is off, M27 pulls level to ground and M30 is fully on, so the pump runs at
its full current without a separate bypass. At power-up the gate capacitance of M30 couples level up with vdd, and
M27 alone took about 60 ns to discharge it. C8 from level to vss keeps level near a quarter of vdd during the ramp,
so M30 conducts from the start. C8 is small enough that vpass overshoots its level by at most about 20 mV.

The start-up charger M3 to M5 lifts vpass from vqd while vpass is below its level, so that the operating point of
a testbench has vpass near its level for vq of 2.5 V and above. It also shortens the start-up whenever vq is up.
M3 is an nMOS follower, but with vqd at 0 V and start pulled to vdd by M4 it would conduct from vpass back into
vqd. M6 ties start to vqd whenever vqd is below vdd by a threshold, so M3 stays off until vq is up.

| device | size | reason |
|---|---|---|
| C1 | cap_cmim 20u by 20u | about 0.6 pF, 100 mV droop per pass turn-on; 22u started 12 ns later at ss_hot_low |
| R2 | rhigh 0.5u by 200u | reference, 1.3 uA at tt |
| M26, M27 | lv nMOS 0.5u/2u, m = 2 and 1 | long mirror, halves the reference |
| M28 | hv nMOS 1u/0.45u | copy of M2 at half its width, matched V_GS and body effect |
| M29, M30 | lv pMOS 2u/1u, m = 1 and 2 | wide for weak inversion, which steepens the loop; the ratio sets the idle replica current |
| C8 | cap_cmim 6u by 6u | about 55 fF, holds level low against the gate of M30 during the vdd ramp |
| C5 | cap_cmim 7u by 7u | small, so little charge is left on vpre when the loop backs off |
| M31, M32 | hv nMOS 2u/0.45u, bodies at vpre | precharge switches; 4u drew 1.1 uA more from vdd for 8% faster start-up |
| D1 | isolbox 6u by 6u, n-well at vdd | isolated p-well of M31 and M32, so their bodies can follow vpre |
| M33, M34 | hv pMOS 4u/0.4u | output switches, gate drive about vdd; 8u gave only 15% more pump current |
| C6, C7 | cap_cmim 20u by 20u | about 0.6 pF each, 20 uA into vpass at 1.2 V at ss_cold |
| M35 to M44 | lv 0.15u/2u | slow ring without load capacitors |
| M45 to M48 | lv 0.15u n, 0.3u p | small buffers, limit the crossover current of the slow ring edges |
| M49 to M52 | lv 0.5u n, 1u p | clock drivers for the flying capacitors |
| M3 | hv nMOS 1u/0.45u | start-up follower from vqd |
| M4, M5 | hv nMOS 1u/0.45u, hv pMOS 0.3u/4u | turn the charger off near the vpass level |
| M6 | hv nMOS 2u/0.45u, gate vdd | holds start at vqd while vqd is low, wider than M4 so it wins |

## ControlS

The datasheet value is ctrls = 0.6 V. Any value from 0 V to vdd keeps the sense node at least 24 mV below vdd with
the anode at 3.3 V, because the floor M19 carries 10 to 17 uA on its own. At ctrls = vdd the sense path draws at most
about 63 uA at ff_hot, below the 100 uA latch current of the diode, so an avalanche also quenches passively.

## Results

Both sense testbenches start from a power-up, so neither needs an operating point: vdd, vqd and ctrls ramp from
0 V over 2 ns, the diode bias over 100 ns, and the anode is held at ground while the pump starts. The trip point is
taken from the cell under test. The clamp is released at 150 ns while the reset nMOS still holds the anode, and the
bench walks the anode from 0.15 V to 0.5 V and back through that device's source (its gate at 3.3 V). The trip
point is the mean of the sense node at the fall and at the rise of det, which cancels most of the delay of det.
The reset nMOS lets go at 245 ns, the photon comes at 250 ns, and the anode is lifted to vq at 280 ns.
sense_margin_v is the avalanche's own peak (250 to 280 ns) minus the trip point, and sense_headroom_v is vdd minus
the highest of that peak and the lifted anode's (280 to 300 ns). The train testbench takes its trip point in the
same way from 1365 to 1452 ns, after the tenth photon.

Sense testbench, drawn cell extracted, ctrls = 0.6 V (`signoff sim signoff/bhiqa.toml sense --corner
tt,ss_cold,ff_hot --at vq=1.5,2.5,3.3`, 5 to 7 CPU s a run):

| corner | vq (V) | vpass (V) | trip_v (V) | sense_headroom_v (V) | sense_margin_v (V) | detect_ns |
|---|---|---|---|---|---|---|
| tt | 1.5 | 2.036 | 0.307 | 0.128 | 0.558 | 0.597 |
| tt | 2.5 | 2.036 | 0.307 | 0.101 | 0.782 | 0.321 |
| tt | 3.3 | 2.035 | 0.307 | 0.081 | 0.802 | 0.247 |
| ss_cold | 1.5 | 1.960 | 0.381 | 0.106 | 0.482 | 0.684 |
| ss_cold | 2.5 | 1.962 | 0.381 | 0.080 | 0.604 | 0.348 |
| ss_cold | 3.3 | 1.963 | 0.381 | 0.061 | 0.624 | 0.264 |
| ff_hot | 1.5 | 2.118 | 0.221 | 0.145 | 0.643 | 0.517 |
| ff_hot | 2.5 | 2.118 | 0.221 | 0.111 | 0.978 | 0.297 |
| ff_hot | 3.3 | 2.118 | 0.221 | 0.092 | 1.000 | 0.234 |

At vq = 1.5 V the avalanche lifts the anode only to the excess bias of 1.0 V, so its own peak is lower than the
lifted anode's, and the margin is 0.48 V at ss_cold where the former testbench, which took the highest sense node
of both phases, printed 0.594 V. The tables below come from the former testbenches, which took the trip point from
a second copy of the cell with its vpass held by the bench and its anode ramped from 0 to 1.2 V and back, and
stepped at 5 ps (sense) and 20 ps (train). On the same netlist the train testbench as it is now gives a train
margin within 0.3 mV of the former one at tt and ss_cold, vq 1.5 V, in a quarter of the CPU time.

Sense testbench, schematic, ctrls = 0.6 V (vpass ripple from 200 to 250 ns):

| corner | vq (V) | vpass (V) | trip_v (V) | sense_peak_v (V) | sense_headroom_v (V) | sense_margin_v (V) | detect_ns | ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.5 | 2.040 | 0.291 | 1.056 | 0.144 | 0.765 | 0.538 | 12.1 |
| tt | 2.5 | 2.040 | 0.291 | 1.083 | 0.117 | 0.792 | 0.294 | 12.2 |
| tt | 3.3 | 2.040 | 0.291 | 1.103 | 0.097 | 0.811 | 0.227 | 12.1 |
| ss_cold | 1.5 | 1.972 | 0.361 | 0.958 | 0.122 | 0.597 | 0.618 | 10.6 |
| ss_cold | 2.5 | 1.972 | 0.361 | 0.983 | 0.097 | 0.622 | 0.319 | 10.4 |
| ss_cold | 3.3 | 1.972 | 0.361 | 1.001 | 0.079 | 0.641 | 0.243 | 9.9 |
| ff_hot | 1.5 | 2.115 | 0.211 | 1.163 | 0.157 | 0.952 | 0.466 | 19.6 |
| ff_hot | 2.5 | 2.115 | 0.211 | 1.195 | 0.125 | 0.984 | 0.271 | 19.6 |
| ff_hot | 3.3 | 2.115 | 0.211 | 1.215 | 0.105 | 1.004 | 0.214 | 19.5 |

At the crossings (`signoff sim signoff/crossings.toml sense`), sense_margin_v is at least 0.607 V and
sense_headroom_v at least 0.067 V, both at ss_cold_bcs.

Train testbench (`benches/sense_train.spice`), schematic. The cell under test is held as under a high Gate until
300 ns, armed, and then counts ten photons at 10 Mcounts/s from 450 ns. Idle figures are taken from 350 to 450 ns.
Start-up is the time from the start of the vdd ramp until vpass stays within 5% of its final level: for the cell
under test with both supplies together, and for two copies (pass on, anode at ground) whose second supply ramps
100 ns after the first. The overshoot is the worst of the three. The two copies now run in their own deck,
`benches/sense_startup.spice`, because four free-running pumps in one deck set the time step for all of them. It
takes the start-up as the time until vpass first reaches 95% of its level, the mean from 350 to 450 ns, for the row
vpass_startup (at most 200 ns), and then loads the first copy's vpass with 3 uA from 450 to 600 ns, a little more
than the pass gate takes at 40 Mcounts/s, to show the regulation settling. Drawn cell extracted (`signoff sim
signoff/bhiqa.toml sense_startup --corner tt,ss_cold,ff_hot`):

| corner | vdd first (ns) | vq first (ns) | lowest vpass under the load | highest after it |
|---|---|---|---|---|
| tt | 94.1 | 56.2 | -4.4% | +0.33% |
| ss_cold | 154.8 | 102.1 | -5.5% | +0.15% |
| ff_hot | 64.5 | 49.1 | -3.8% | +0.55% |

vpass returns to its level after the load without ringing. The table below is the train testbench's, with its
former trip point and start-up figures.

| corner | vq (V) | train_margin_v (V) | idle vpass (V) | lowest vpass (V) | idle ripple (mV) | idle power (uW) | start-up, together (ns) | vdd first (ns) | vq first (ns) | overshoot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.5 | 0.426 | 2.037 | 1.971 | 15.9 | 12.7 | 63 | 64 | 57 | 5.1 |
| tt | 2.5 | 0.776 | 2.037 | 1.972 | 15.9 | 12.7 | 47 | 64 | 46 | 5.3 |
| tt | 3.3 | 0.795 | 2.037 | 1.972 | 15.9 | 12.1 | 15 | 64 | 12 | 7.6 |
| ss_cold | 1.5 | 0.369 | 1.967 | 1.905 | 15.2 | 7.6 | 100 | 109 | 93 | 6.8 |
| ss_cold | 2.5 | 0.602 | 1.967 | 1.904 | 15.2 | 7.6 | 73 | 109 | 72 | 6.8 |
| ss_cold | 3.3 | 0.621 | 1.969 | 1.919 | 10.5 | 6.9 | 16 | 109 | 13 | 5.8 |
| ff_hot | 1.5 | 0.496 | 2.109 | 2.025 | 22.0 | 22.6 | 46 | 46 | 45 | 14.1 |
| ff_hot | 2.5 | 0.961 | 2.109 | 2.031 | 22.0 | 22.6 | 37 | 46 | 36 | 16.9 |
| ff_hot | 3.3 | 0.991 | 2.109 | 2.032 | 21.9 | 22.0 | 13 | 46 | 11 | 20.7 |

The start-up copies of the train testbench, run alone in a scratch deck at the crossings of `signoff/crossings.toml`
(every vq, both orders and both supplies together), reach their level within 123 ns, the slowest being
ss_hot_low at vq = 1.5 V with vdd first. The largest overshoot there is 18 mV (ff_hot_low, vq = 3.3 V, vq first),
below the sense headroom of 99 mV at that corner.

The jitter testbench (`benches/jitter.spice`, tt), which still starts from its operating point, gives 0.30 ps rms
(580 uV rms over 1.93 V/ns), against 0.27 ps before.

## Layout

The cell is drawn by `layout/core.tcl` in three device rows, each with its own track channels, under a strip of
the five MIM capacitors, and `layout/rhigh_layers.py` completes the rhigh layers of the GDS. The bottom row holds the vpass n-well of
the pass gate driver, the thick-oxide ring with the pass switch M1 at its edge, and beside it the thin-oxide sense
devices and the pass inverter. The middle row holds the ring oscillator and clock drivers, each pMOS beside its
nMOS and the ring folded in the order 1, 5, 2, 4, 3, and the top row the charger, the replica pair, the pump
switches, the isolated p-well of M31 and M32 and the level loop. R2 is five straight rhigh segments of 0.5u by 40u
in series, standing to the right of the rows.

The area (`sense.area_um2`) is 6261 um², 83.0 um by 75.4 um. M20 is drawn as four fingers of 1u, which LVS merges
into the schematic's single 4u device. The 2 fF wire estimates on sense, det and pgate were removed from the
schematic, so the schematic figures below differ slightly from those under Results, which still include them.

signoff's LVS stops at the isolbox D1, so the cell is simulated from its own extraction (`build/own/sense.spice`,
Magic's flat extraction with the drawn deep n-well added as an isolbox of 7.62 um by 6.1 um, the size the schematic
now carries). The pex check of `signoff run signoff/sense.toml` compares that netlist with the schematic and
passes. The capacitors of the rhigh bodies, which touch no device, are left out of it, because they made the
start-up testbench's operating point singular.

Sense testbench, sense_margin_v (V), extracted layout against the schematic from `signoff sim signoff/sense.toml
sense --corner tt,ss_cold,ff_hot --at vq=1.5,2.5,3.3 --schematic`:

| corner | vq (V) | extracted | schematic | detect_ns, extracted | detect_ns, schematic | ripple (mV), extracted | ripple (mV), schematic |
|---|---|---|---|---|---|---|---|
| tt | 1.5 | 0.761 | 0.764 | 0.573 | 0.513 | 25.9 | 12.2 |
| tt | 2.5 | 0.793 | 0.791 | 0.309 | 0.280 | 25.6 | 12.2 |
| tt | 3.3 | 0.812 | 0.811 | 0.238 | 0.217 | 25.3 | 12.1 |
| ss_cold | 1.5 | 0.593 | 0.597 | 0.661 | 0.590 | 19.9 | 10.6 |
| ss_cold | 2.5 | 0.619 | 0.622 | 0.336 | 0.305 | 18.4 | 10.5 |
| ss_cold | 3.3 | 0.638 | 0.640 | 0.255 | 0.232 | 18.6 | 9.9 |
| ff_hot | 1.5 | 0.954 | 0.952 | 0.491 | 0.443 | 35.5 | 19.6 |
| ff_hot | 2.5 | 0.988 | 0.984 | 0.284 | 0.258 | 35.6 | 19.7 |
| ff_hot | 3.3 | 1.009 | 1.004 | 0.224 | 0.204 | 35.5 | 19.6 |

The limit is 0.2 V. The trip point rises by 10 to 20 mV in the extracted cell, and vpass settles 1 to 9 mV lower.

The ring oscillator carries 4 to 5 fF of wiring on each node, about as much as its gate load, and runs at 37 MHz
at tt and 30 MHz at ss_cold in a scratch deck with the extracted cell alone (pass on, vq = 1.5 V), against 61 MHz on
the schematic at tt. The pump therefore delivers less, which doubles the ripple above and slows the start-up. The
train testbench at vq = 1.5 V, extracted cell (scratch configuration with sense_train) against the schematic
(`signoff sim signoff/bhiqa.toml sense_train --corner tt,ss_cold --at vq=1.5 --schematic`):

| corner | netlist | train_margin_v (V) | idle ripple (mV) | lowest vpass (V) | idle power (uW) | start-up, together (ns) | vdd first (ns) | vq first (ns) | overshoot (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | 0.415 | 33.1 | 1.894 | 16.0 | 82 | 83 | 80 | 14.1 |
| tt | schematic | 0.427 | 15.5 | 1.976 | 12.7 | 63 | 64 | 57 | 4.9 |
| ss_cold | extracted | 0.362 | 27.5 | 1.824 | 9.3 | 149 | 150 | 133 | 13.3 |
| ss_cold | schematic | 0.370 | 14.5 | 1.910 | 7.6 | 100 | 109 | 93 | 6.4 |

## Design failures

**Pump that idles between counts.** A ring stopped while vpass was within its band (a current comparator on
the level node, a NAND first stage, the precharge supply cut while stopped, M2 removed) cut the cell's idle vdd
current from 10.5 to 5.9 uA at tt and the channel testbench's CPU time by a third, but it was withdrawn. Drawn and
extracted, its ring restarted only tens of ns after a pass turn-on had taken its charge from C1, because the level
node follows vpass down slowly, so at ss_cold vpass was still at 1.78 V when a prompt photon came 20 ns after the
arm and at 1.51 V at the armed instant, and a photon there was counted 311 ps late (row arm_shift, at most 100 ps;
66 ps with the free-running ring). Under a 3 uA load on vpass it sagged 8 to 9% against 4 to 6%, and at 10
Mcounts/s it saved no power, because the ring ran after every count. The schematic had hidden the sag: there the
armed photon was 4 ps late. The findings of the review of that change are P1 to P5 in `doc/design_review.rst`.

**Pass gate translator after extraction.** With the drawn cell in the channel, a photon at the armed instant was
counted 2.5 ns late at every corner (arm_shift 2496 to 2616 ps, `signoff run signoff/bhiqa.toml --only spec`). The
pass gate rose about 4 ns after pass: the 0.3u/1u cross-coupled pMOS M12 and M13 needed 3 ns to lift shift against
its 12 fF of wiring, and the 0.3u M15 another 2 ns to pull pgateb down, while the clamp is released 1.8 ns after
pass. Widening M12, M13 and M15 to 1u (l 1u) left 0.79 to 1.13 ns. With M12 and M13 at 1u/0.45u the nMOS M10 and
M11 (1.5u, gate at vdd) no longer flipped the translator at ss_cold. M10 and M11 were doubled to two fingers of
1.5u. arm_shift is then 12 to 67 ps at the three corners (`signoff sim signoff/bhiqa.toml arm_photon`).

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

**Slow pump start.** After a 2 ns power-up at ss_cold with vq = 1.5 V, vpass was 0.73 V at 30 ns and 1.65 V at
190 ns against 1.97 V settled. The gate capacitance of M30 had carried level up with vdd, and the 0.65 uA of M27
took about 60 ns to pull it down, so M30 stayed off while the clocks pulled vpre to -0.28 V. After that the
precharge switches, thick-oxide with their bodies at vss, charged each top plate only to about 1 V below the
opposite one, and the pump delivered 12 uA into vpass at 1.2 V where 0.6 pF at 54 MHz allows about 55 uA. C8 now
holds level low at power-up, M31 and M32 sit in an isolated p-well with their bodies at vpre (20 uA at 1.2 V), and
C1 was reduced from 26u to 20u. vpass now settles within 109 ns at ss_cold (sense_train, vdd first).

**Thin-oxide precharge switches overstressed.** Thin-oxide nMOS (1u/0.13u) in the isolated well gave 25 uA and
start-up within 100 ns at ss_cold. At ff_hot with vq = 3.3 V, however, the charger lifted vpass to its level within
12 ns while the loop was already pulling vpre down, and the gate-drain voltage of M31 reached 1.63 V
(`tools/device_stress.py` on sense_train). In steady state it was 1.28 V at ff_hot, close to the 1.32 V rating.
Thick-oxide switches were kept in the same well.

**vpass drained into an unpowered vqd.** With vdd up and vqd still at 0 V, M4 pulled start to vdd, and M3 conducted
from vpass into vqd. At ss_cold vpass stayed near 1.6 V until vq came up. M6 was added.

**Anode lifted at power-up in the testbench.** With the diode bias ramped over 2 ns, the displacement current
through the 0.5 pF diode lifted the anode to 5 to 7 V before the reset nMOS could hold it. The benches ramp the
diode bias over 100 ns, and the anode then stays below 0.73 V (ss_cold).

**Ring oscillator wiring in the layout.** In the first floorplan the five nMOS and the five pMOS of the ring stood
in two groups about 25 um apart, and each ring node carried about 20 fF of tracks. The extracted ring ran below
35 MHz at tt, the vpass ripple in the sense testbench was 50 to 195 mV, and at ss_cold with vq = 1.5 V vpass had
reached only 1.60 V at 250 ns, where the margin fell to 0.424 V. Each inverter's pMOS now stands beside its nMOS and
the ring is folded, which leaves 4 to 5 fF on each node.

**Gate bar over narrow fingers.** A single finger narrower than 0.3 um (the 0.15u devices) has its diffusion widened
round the contacts, and the gate bar that the generator draws with conn_gates passed 0.145 um above the source and
drain metal (M1.b). `mos` leaves the bar off for such a finger.

**rhigh in the GDS.** Magic writes rhigh without nSD and EXTBlock, and LVS then finds no rhigh in the layout.
`layout/rhigh_layers.py` copies the pSD of each rhigh cell onto both layers, as the kit's PCell draws them. At 1
um pitch the copied EXTBlock of neighbouring segments was 0.14 um apart (EXTB.b, 0.31 um), so the segments stand at
1.2 um. The Metal2 pads of the joined heads were below the Metal2 minimum area (M2.d) until the heads were joined
on Metal2 as well.

## Open items

The ripple on vpass doubled with the smaller reservoir and the stronger precharge: 12 mV at tt and 20 mV at ff_hot
in the sense testbench, against about 6 mV and 12 mV with the previous pump in the same scratch deck. C1 at 22u by
22u gives about 10 mV at tt but 135 ns start-up at ss_hot_low with vdd first.

The pump, its oscillator and the reference draw 12.7 uW at tt in the train testbench (idle window 50 to 150 ns after
the arm), above the 10 uW aimed for. In a scratch deck with the cell alone the new pump draws 0.3 uA more from vdd
than the previous one at tt. A slower ring with larger flying capacitors saves about 1.5 uW.

The jitter testbench still starts from its operating point, where the pump cannot run. At vq = 2.5 V the charger
M3 holds vpass near its level there, and the first pump cycles lift it by up to 0.3 V for about 30 ns.

The extracted ring runs at about 60% of the schematic's frequency (see Layout), which doubles the vpass ripple,
raises the idle power by about 25% and lengthens the start-up by 30 to 50%. Shorter ring devices would restore the
frequency. The channel rows are simulated with the drawn cell (see the README for their figures).

`tools/device_stress.py` on sense_train at ff_hot and vq = 3.3 V reports 1.43 V gate-source on the pMOS of the ring
oscillator (M35 to M44), above the 1.32 V rating. This was not examined yet. It also reports 1.56 V on the clock
driver M52 of the trip point copy, whose vpass the bench forces up within 2 ns. A slower ramp of that source would
avoid it.

## Limits

The pass gate takes about 60 fC from C1 each time it turns on, which lowers vpass by up to 85 mV at every count
(lowest vpass in the train testbench against idle). The pump restores it within the cycle at 10 Mcounts/s.
