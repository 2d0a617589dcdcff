# Low-to-high translator (L2)

The translator (`lvlshift`) is the high-side latch L2. Its inputs are levels from the low side, and each one drives
an sg13_hv_nmos (M1 for set, M2 for reset) that conducts for as long as the input is high. The drain of M1 is not a
latch node. It is held up by the diode-connected lv pMOS M3, whose mirror M4 (gain 4) lifts `q`. The pull-down
current is therefore turned into a pull-up on the latch, and the drain cannot fall further than one pMOS
source-gate voltage below vqd (0.75 to 1.04 V in the corner runs), which keeps it above vql at every corner and
every vq. The reset side (M2, M5, M6) lifts `qb` in the same way.

The latch itself is a pair of weak cross-coupled inverters (M7 to M10) with the lv nMOS bodies at vql in an
isolated p-well (D1). As M4 lifts `q`, M10 pulls `qb` to vql and M7 turns off, so the far node is brought down by
the latch's own nMOS and nothing else pulls on it. Once a side has flipped, its mirror keeps pushing a node that is
already at vqd, so no current flows through the latch while the input stays high. `q` and `qb` are the latch nodes
and drive the quench driver directly, which removes the output buffer of the earlier cell from the set path.

In the channel the inputs come from a handshake with hlshift: set = command·qoff and reset = !command·!qoff. Each
input falls 1 to 3 ns after the latch has flipped, once qoff reports the new state, and a pull-down keeps pulling
for as long as the command and the reported state differ. A missed or partial flip is therefore retried, and a
command pulse shorter than the translator ends with the latch following the handshake back to the command. Set and
reset are never high together. While an input is high, the hv pull-down draws its current from vqd through the
diode, up to about 0.3 mA at ff, -20 C, 1.32 V.

| port | direction | function |
|---|---|---|
| set | input, 0 to vdd | high pulls `q` to vqd (quench wanted) |
| reset | input, 0 to vdd | high pulls `qb` to vqd (quench off) |
| q | output, vql to vqd | latch node, at vqd after set |
| qb | output, vql to vqd | latch node, complement of q |
| vqd, vql | supply | high-side domain, vqd - vql = vdd |
| vss | supply | ground, sources of M1 and M2, substrate |

| device | size | reason |
|---|---|---|
| M1, M2 | sg13_hv_nmos 3 um / 0.45 um, 2 fingers | about 90 uA at ss_cold with 1.08 V on the gate, and a shared drain keeps the mirror node light |
| M3, M5 | 2 um / 0.13 um, diode | source-gate voltage at most 1.04 V at ff_cold_high (1 um reached 1.32 V) |
| M4, M6 | 8 um / 0.13 um | mirror gain 4, overpowers M8 or M10 by a wide margin at ss_cold |
| M7, M9 | 0.15 um / 0.3 um | keepers, hold the high node while both inputs are low |
| M8, M10 | 0.2 um / 0.13 um | hold the low node within 3 mV of vql, weak enough for the mirrors |

The cell draws no static current while both inputs are low.

## Results

Schematic with wire estimates of 2 fF on set_mirror, reset_mirror, q and qb (since removed, the extracted layout
takes their place), from `benches/lvlshift.spice` run by `signoff sim signoff/bhiqa.toml lvlshift
--corner tt,ss_cold,ff_hot --at vq=1.5,2.5,3.3` and `signoff sim signoff/crossings.toml lvlshift`. The bench
closes the handshake as in the channel. A command from a PWL source passes through a kit inverter, set and reset
are sg13g2_nor2_2 gates of the command and of qoff, which is hlshift's output sensing the real quench gate, and qoff
carries the loads it has in the channel. The translator drives the quench driver into a 0.7 pF anode that a bench
device clears once the quench is reported off. The supplies ramp up with the command low, and the deck then runs a
10 ns quench cycle, command pulses of 0.3 ns and 1 ns, and a 40 ns quench while the latch holds alone.

The deck checks the final state after each case against the command (q, qb, the quench gate and qoff). A wrong
state prints `stuck = 1` and adds 1 V to low_error_v, so the row fails. floor_margin_v is taken over every
high-side node of lvlshift and qdrv after power-up, mirror_vsg_v is the largest source-gate voltage of M3 and M5,
and drain_undershoot_v is the depth of the hv drains below vss. delay_ns runs from set to the quench gate's
mid-swing, qoff_delay_ns from reset to qoff, quench_ns from set to the anode at 90% of vq from ground, and
vq_charge_pc and energy_pj cover one quench cycle. `stuck` was 0 and drain_undershoot_v 0 V in every run.

| corner, vq | low_error_v | floor_margin_v | mirror_vsg_v | delay_ns | qoff_delay_ns | quench_ns | vq_charge_pc | energy_pj |
|---|---|---|---|---|---|---|---|---|
| tt, 1.5 V | 0.002 | 0.056 | 0.894 | 0.257 | 0.914 | 1.20 | 1.17 | 1.47 |
| tt, 2.5 V | 0.002 | 0.055 | 0.927 | 0.245 | 0.896 | 1.67 | 1.91 | 2.12 |
| tt, 3.3 V | 0.002 | 0.054 | 0.943 | 0.238 | 0.886 | 2.05 | 2.50 | 2.68 |
| ss_cold, 1.5 V | 0.003 | 0.061 | 0.864 | 0.403 | 1.610 | 2.54 | 1.16 | 1.15 |
| ss_cold, 2.5 V | 0.002 | 0.059 | 0.888 | 0.379 | 1.574 | 3.72 | 1.89 | 1.69 |
| ss_cold, 3.3 V | 0.002 | 0.059 | 0.904 | 0.364 | 1.551 | 4.65 | 2.48 | 2.17 |
| ff_hot, 1.5 V | 0.002 | 0.041 | 0.882 | 0.190 | 0.638 | 0.76 | 1.19 | 1.81 |
| ff_hot, 2.5 V | 0.002 | 0.040 | 0.928 | 0.181 | 0.625 | 1.01 | 1.93 | 2.60 |
| ff_hot, 3.3 V | 0.002 | 0.039 | 0.945 | 0.176 | 0.619 | 1.21 | 2.51 | 3.23 |
| ss_hot_low, 1.5 V | 0.003 | 0.064 | 0.791 | 0.454 | 1.544 | 2.20 | 1.16 | 1.09 |
| ss_hot_low, 2.5 V | 0.003 | 0.062 | 0.815 | 0.427 | 1.508 | 3.12 | 1.90 | 1.57 |
| ss_hot_low, 3.3 V | 0.003 | 0.061 | 0.830 | 0.410 | 1.486 | 3.85 | 2.48 | 2.00 |
| ff_cold_high, 1.5 V | 0.002 | 0.050 | 0.977 | 0.161 | 0.595 | 0.70 | 1.19 | 1.91 |
| ff_cold_high, 2.5 V | 0.002 | 0.048 | 1.026 | 0.154 | 0.584 | 0.95 | 1.92 | 2.79 |
| ff_cold_high, 3.3 V | 0.002 | 0.050 | 1.042 | 0.151 | 0.579 | 1.16 | 2.51 | 3.51 |
| ff_hot_low, 1.5 V | 0.002 | 0.051 | 0.748 | 0.279 | 0.914 | 1.29 | 1.17 | 1.26 |
| ff_hot_low, 2.5 V | 0.002 | 0.050 | 0.774 | 0.265 | 0.895 | 1.79 | 1.91 | 1.82 |
| ff_hot_low, 3.3 V | 0.002 | 0.049 | 0.788 | 0.257 | 0.884 | 2.20 | 2.49 | 2.30 |
| ss_cold_bcs, 1.5 V | 0.003 | 0.061 | 0.864 | 0.399 | 1.594 | 2.54 | 1.15 | 1.13 |
| ss_cold_bcs, 2.5 V | 0.002 | 0.060 | 0.889 | 0.376 | 1.558 | 3.71 | 1.89 | 1.66 |
| ss_cold_bcs, 3.3 V | 0.002 | 0.058 | 0.904 | 0.361 | 1.536 | 4.64 | 2.48 | 2.14 |
| ff_hot_wcs, 1.5 V | 0.002 | 0.044 | 0.882 | 0.191 | 0.644 | 0.76 | 1.19 | 1.83 |
| ff_hot_wcs, 2.5 V | 0.002 | 0.043 | 0.928 | 0.183 | 0.632 | 1.01 | 1.93 | 2.63 |
| ff_hot_wcs, 3.3 V | 0.002 | 0.043 | 0.945 | 0.178 | 0.625 | 1.22 | 2.52 | 3.27 |

The lowest high-side node in every run is a latch node or a node of the quench driver, which capacitive coupling
takes 36 to 61 mV below vql as the quench gate switches. qoff_delay_ns is set mostly by hlshift. The energy is
higher than with the edge-pulsed cell because each pull-down draws from vqd until qoff reports the new state.
Mismatch has not been run.

## Layout

The cell is one row in `layout/core.tcl`, 32.6 um by 18.6 um (lvlshift.area_um2 = 605.06). From the left, a
substrate tie and the hv pull-downs M1 and M2 are followed by one n-well at vqd holding the mirrors as M3, M4, M6,
M5 and the keepers M7 and M9, then the deep n-well of D1 with its vql tie and the latch nMOS M8 and M10, and a
last substrate tie. The set half always sits left of the reset half, so the two paths have the same devices and
the same wiring. The q and qb tracks are never neighbours, and each has the same kinds of neighbour as the other.
This brings the coupling between q and qb to 2.4 fF, from 6.7 fF with the two tracks side by side. The wiring
capacitance of each node is below (Magic's extraction, `signoff extract`).

| net | capacitance (fF) |
|---|---|
| q | 12.9 |
| qb | 13.4 |
| set_mirror | 6.8 |
| reset_mirror | 7.4 |

The block row lvlshift_low is run by `benches/lvlshift_block.spice` (`signoff/lvlshift.toml`). Set and reset come
from sg13g2_inv_1 gates on vdd, each output carries an sg13g2_inv_2 between vqd and vql in place of the quench
driver's first stage, and the deck runs reset, set, reset, set, reset with 3 ns pulses. low_error_v is the worst
distance of the low output from vql at the end of each pulse and just before the next one, plus 1 V for a wrong state. The
delays run from the input's mid-swing to the rising output's mid-swing, worst of two. The first set follows a long
idle time and is the slower one.

| corner | low_error_v (V), schematic | low_error_v (V), extracted | set_delay_ns, schematic / extracted | reset_delay_ns, schematic / extracted |
|---|---|---|---|---|
| tt | 0.0071 | 0.0103 | 0.106 / 0.136 | 0.098 / 0.124 |
| ss_cold | 0.0088 | 0.0142 | 0.166 / 0.217 | 0.142 / 0.182 |
| ff_hot | 0.0079 | 0.0111 | 0.078 / 0.097 | 0.077 / 0.097 |

vq is 2.5 V in every run, and the limit is 0.1 V. The low output is highest at the end of a pulse, while the
active mirror still drives, and falls to 2 mV above vql once the input is released. The schematic figures are from
`signoff sim signoff/lvlshift.toml lvlshift_block --corner tt,ss_cold,ff_hot --schematic`. Magic does not extract
the isolbox, so the cell is simulated from its own extraction (`build/own/lvlshift.spice`, Magic's netlist of the
drawn cell with D1 added at the drawn size of its deep n-well, 7.1 um by 12.1 um), which the pex check of
`signoff run signoff/lvlshift.toml` compares with the schematic. The extracted figures above were made with an
earlier netlist from `signoff extract` on a copy of the schematic without D1. The own extraction gives 0.014, 0.020
and 0.015 V at tt, ss_cold and ff_hot.

## Design failures

The kit's generator places the gate contact of a 0.15 um finger with its Metal1 0.145 um from the source and
drain Metal1, which fails M1.b (0.18 um) at both keepers, M7 and M9. The keepers are generated with
gate_to_polycont = 0.27 um, which moves the gate contact out by 0.04 um and clears the rule.

The edge-pulsed cell (an rhigh and cap_cmim differentiator in front of each pull-down) acted once per input edge
and never retried. At ss, -20 C, 1.08 V with bcs passives, the reset pulse reached only 0.87 V for 1.4 ns, the
latch did not flip and the quench stayed on. Level inputs from the handshake replace the pulses, so the pull-down
acts for as long as the command and the reported state differ.

A first level-driven version kept the hv drains on the latch nodes, with the latch nMOS holding the pulled node at
vql. The clamp on the pulled node turns on only once the far node has risen, and the far node's pull-up fights the
wide nMOS that holds it low, so the pulled node raced the far node down to vql. With 3 um pull-downs, 2.5 um latch
nMOS and gated pMOS accelerators, floor_margin_v was 0.02 to 0.06 V but set to quench gate took 0.55 ns at ss_cold
with vq = 1.5 V. 4 um pull-downs gave 0.39 ns and a node 0.13 to 0.19 V below the floor limit at ss_cold and
ff_cold_high. The pMOS mirrors remove the race, because nothing from the low side pulls on a latch node any more.

With 1 um diodes the source-gate voltage of M3 reached 1.32 V at ff_cold_high with vq = 3.3 V, the thin-oxide
limit. 2 um diodes keep it at 1.04 V.
