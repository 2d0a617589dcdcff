# Bhiqa gated active quenching channel

Bhiqa is one gated active quenching and reset channel for an external single-photon avalanche diode (SPAD), hard IP
on IHP SG13G2. The diode's cathode sits at breakdown plus excess bias on the board and its anode connects to the
channel. The channel senses the avalanche on the anode through a thick-oxide pass switch and a thin-oxide sense
stage, lifts the anode to the quench supply for a programmable hold-off, pulls it back to ground for a programmable
reset and re-arms. A Gate input holds the diode off around laser pulses and re-arms it within a few nanoseconds of
its falling edge. Each detected avalanche gives one count pulse on the low-side logic supply.

The logic runs from 1.2 V in two domains, one referred to ground and one floating under the quench supply. The
quench pMOS and the reset nMOS are thick-oxide devices and carry a quench swing of 1.5 to 3.3 V.

## Pins

The channel is `.subckt bhiqa anode vq vqd vql vdd vss gate range ctrls ctrlq ctrlr count` in `spice/bhiqa.spice`.

| pin | range | direction | function |
|---|---|---|---|
| anode | 0 V to vq | inout | SPAD anode |
| vq | 1.5 to 3.3 V | supply | quench supply, source and n-well of the quench pMOS only |
| vqd | vq | supply | upper rail of the high-side logic, tied to vq on the board |
| vql | vq - vdd | supply | lower rail of the high-side logic |
| vdd | 1.08 to 1.32 V | supply | low-side logic supply |
| vss | 0 V | supply | ground and substrate |
| gate | 0 V or vdd | input | high holds the diode off, the falling edge re-arms |
| range | 0 V or vdd | input | hold-off range, low selects the short range and high the long one |
| ctrls | 0 V to vdd | analog input | ControlS, gate of the sense resistor, 0.6 V in every figure below |
| ctrlq | 0 V to vdd | analog input | ControlQ, hold-off, 0 V is the shortest |
| ctrlr | 0 V to vdd | analog input | ControlR, reset time, 0 V is the shortest |
| count | 0 V or vdd | output | one pulse for each detected avalanche, from detection to the start of the reset |

## Operating conditions

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| vdd (both logic domains) | 1.08 | 1.2 | 1.32 | V |
| vq (quench swing) | 1.5 | 2.5 | 3.3 | V |
| temperature | -20 | 27 | 85 | C |
| diode capacitance, anode to cathode | | 0.5 | | pF |
| excess bias | | vq - 0.5 | | V |
| count load | | 50 fF and one kit gate input | | |

Every figure in this datasheet is taken with the bench diode of `benches/spad.spice`: 0.5 pF, 1 kohm series
resistance, breakdown at 20 V, a cathode at 20 V + vq - 0.5 V (2.0 V of excess bias at vq = 2.5 V), and an
avalanche that stops once its current falls below 100 uA. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-20 C, worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives), all at vq = 2.5 V unless a row names
vq.

## Operation

| phase | pass switch | quench pMOS | reset nMOS | sense clamp | count | ends when |
|---|---|---|---|---|---|---|
| armed | on | off | off | released | low | an avalanche is detected |
| quench (hold-off) | off | on | off | held | high | the hold-off delay expires |
| reset | on | off | on | held | low | the reset delay expires and the anode is at ground |
| gated | off | on | off | held | low | gate falls, then one reset |

The avalanche lifts the anode to about the excess bias through the pass switch and the sense resistor. The sense
inverter trips, latch L1 sets, the count rises and the quench pMOS is turned on, which finishes the swing to vq and
holds the diode below breakdown. After the hold-off the quench pMOS turns off, the high-to-low translator reports it
off, and only then does the reset nMOS pull the anode to ground. The channel is armed again once the reset nMOS has
turned off and the sense clamp is released. The two thick-oxide switches therefore never conduct together.

![one cycle at tt](channel_cycle.png)

The plot shows one cycle at tt with the shortest hold-off and reset (`make typ`).

A photon during the hold-off meets a diode below breakdown and is not counted. A photon during the reset, once
the anode is below the excess bias, starts an avalanche against the reset nMOS and is counted once, late, when the
clamp is released. A photon while Gate is high is not counted. A photon detected just before Gate rises still gives
a count pulse at least 1 ns wide above 90% of vdd, and Gate rising during a count ends it early.

## Electrical characteristics

Rows of the specification, from `signoff run signoff/bhiqa.toml`. Each cell gives the worst value at that corner,
over the quench supplies that the row names. The source column names the cells simulated from their extracted
layout; every other cell of the channel is simulated from its schematic.

<!-- begin specification rows -->
<!-- end specification rows -->

Rows of the project, from the same run.

<!-- begin project rows -->
<!-- end project rows -->

## Layout

![drawn core](core.png)

The drawn core is five cells, each drawn by `layout/core.tcl` from the kit's device generators and checked by its
own configuration in `signoff/` (DRC, extraction and one block row on the extracted cell). From left to right in the
picture:

| cell | function | area (um2) |
|---|---|---|
| rdrv | reset driver and reset nMOS | 550 |
| qdrv | quench driver and quench pMOS | 706 |
| lvlshift | low-to-high translator, L2 | 605 |
| sense | pass switch, sense stage and vpass pump | 6261 |
| hlshift | high-to-low translator of the quench state | 3369 |

The hold-off cell, the reset cell, the latches and the glue gates are not drawn yet.

## Integration

Supplies may come up in either order with Gate high. The channel then sits in the gated phase (quench pMOS on,
reset nMOS and pass switch off, no count) and arms normally when Gate falls. Gate should be held high until vdd
and vq have settled, because the vpass pump needs about 100 ns after vdd to reach its level.

ControlS at 0.6 V is the value of every figure here. Any value from 0 V to vdd keeps the sense node below vdd with
the anode at 3.3 V, and at vdd the sense path draws less than the diode's latch current, so an avalanche also
quenches passively if the active quench fails.

The anode may carry at most 0.2 pF of the IP's own capacitance (drains and wiring) beside the diode. A larger diode
slows the quench edge and the reset; the reset nMOS is sized for 0.65 pF from vq to 50 mV within 2.5 ns at
ss_cold.

Gate falling arms the channel within 10 ns at every corner, whatever the hold-off setting, because Gate also clears
L1 and so always ends in exactly one reset. A Gate pulse as short as 1 ns is safe.
