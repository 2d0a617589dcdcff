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

The avalanche current, which flows to ground through the pass switch and the sense resistor, lifts the anode towards
the excess bias. The sense inverter trips, latch L1 sets, the count rises and the quench pMOS is turned on, which finishes the swing to vq and
holds the diode below breakdown. After the hold-off the quench pMOS turns off, the high-to-low translator reports it
off, and only then does the reset nMOS pull the anode to ground. The channel is armed again once the reset nMOS has
turned off and the sense clamp is released. The two thick-oxide switches therefore never conduct together.

![one cycle at tt](channel_cycle.png)

The plot shows one cycle at tt with the shortest hold-off and reset, the drawn core extracted (`make typ` at
commit 413c629, dead time 8.86 ns, quench edge 1.35 ns).

A photon during the hold-off meets a diode below breakdown and is not counted. A photon during the reset, once
the anode is below the excess bias, starts an avalanche against the reset nMOS and is counted once, late, when the
clamp is released. A photon while Gate is high is not counted. A photon detected just before Gate rises still gives
a count pulse at least 1 ns wide above 90% of vdd, and Gate rising during a count ends it early.

## Electrical characteristics

Rows of the specification, from `signoff run signoff/bhiqa.toml` in CI on a fresh clone of commit 2b4b770,
tabled by `make datasheet`. Each cell gives the worst value at that corner, over the quench supplies that the row names. The source column names the cells simulated from their extracted
layout; every other cell of the channel is simulated from its schematic.

<!-- begin specification rows -->
<!-- written by tools/datasheet.py (make datasheet) from build/signoff/bhiqa of CI at 2b4b770; edit the generator, not this table -->

| row | condition | limit | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| dead_time | avalanche onset to armed, minimum hold-off and reset, 2.5 V swing, 0.5 pF diode; extracted core | at most 20 | 8.846 | 14.52 | 6.068 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| quench_edge | avalanche onset to anode at 90% of the 2.5 V swing; extracted core | at most 3 | 1.35 | 2.022 | 1.054 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| holdoff_short_min | short range, ControlQ = 0 V: hold-off at most 10 ns; schematic | at most 10 | 3.619 | 6.053 | 2.344 | ns | schematic |
| holdoff_short_max | short range, ControlQ = logic supply: hold-off at least 100 ns; schematic | at least 100 | 999.1 | 1598 | 723.4 | ns | schematic |
| holdoff_long_min | long range, ControlQ = 0 V: hold-off at most 100 ns; schematic | at most 100 | 16.02 | 25.8 | 10.83 | ns | schematic |
| holdoff_long_max | long range, ControlQ = logic supply: hold-off at least 2 us; schematic | at least 2000 | 4973 | 7741 | 3617 | ns | schematic |
| holdoff_spread | untrimmed hold-off at the 30 ns setting of the short range: sigma over mean under mismatch; schematic | at most 0.12 | 0.02096 |  |  |  | schematic |
| holdoff_30_setting | the 30 ns setting of ControlQ gives a mean hold-off of 30 ns over the same mismatch samples | 28.5 to 31.5 | 30.1 |  |  | ns | schematic |
| gate_to_armed | Gate falling to armed, minimum reset; transistors | at most 10 | 4.574 | 8.07 | 3.15 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| gated_counts | count pulses for photons that arrive while Gate is high; transistors | at most 0 | 0 | 0 | 0 | counts | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| logic_power | both 1.2 V domains at 10 Mcounts/s periodic, minimum short-range hold-off, diode recharge excluded | at most 120 | 67.64 |  |  | uW | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| model_agreement | model against transistors: worst dead-time error at ControlQ 0 and 0.6 V in both ranges | at most 10 | 2.568 | 3.547 | 2.134 | % | model against transistors |
| function_typical | whole channel, photon train with events in dead time and in a gate window: counts differ from the expected by this many | at most 0 | 0 |  |  | counts | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| function | the same whole-channel photon train at every corner | at most 0 | 0 | 0 | 0 | counts | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| startup | supplies ramped in either order with Gate high: states other than gated (quench on, reset off, pass off, no count), and no arm within 10 ns of Gate falling | at most 0 | 0 | 0 | 0 | faults | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| rate_shift | count-output delay shift between 1 and 40 Mcounts/s periodic | at most 50 | 1.361 |  |  | ps | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| jitter | timing jitter of the count output, estimated from .noise at the sense node over the sense slope | at most 30 | 0.2527 |  |  | ps | extracted sense |
<!-- end specification rows -->

Rows of the project, from the same run.

<!-- begin project rows -->
<!-- written by tools/datasheet.py (make datasheet) from build/signoff/bhiqa of CI at 2b4b770; edit the generator, not this table -->

| row | condition | limit | tt | ss_cold | ff_hot | unit | source |
|---|---|---|---|---|---|---|---|
| vq_charge | charge from vq in one count over 0.7 pF times (vq minus the anode voltage at the quench gate's mid-swing) | at most 1.5 | 1.119 | 1.226 | 1.105 |  | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| release_anode | anode voltage when the clamp releases at the end of the shortest reset, which arms the channel | at most 50 | -5.958 | -5.92 | -13.73 | mV | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| release_anode_vq | the same at the ends of the quench supply range, bench diode excess bias vq - 0.5 V | at most 50 | -3.089 | -6.957 | -13.66 | mV | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| quench_gate | avalanche onset to the quench pMOS gate at mid-swing, the budget that leaves the quench pMOS its share of the quench edge | at most 1.2 | 0.837 | 1.124 | 0.69 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| reset_kick | anode undershoot below ground after the reset nMOS turns off | at most 30 | 14.48 | 12.7 | 16.9 | mV | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| sense_margin | sense node peak minus the trip point of det, bench diode into the sense cell with the pass switch on | at least 0.2 | 0.5585 | 0.4818 | 0.6427 | V | extracted sense |
| sense_headroom | vdd minus the sense node peak, with the anode lifted to vq | at least 0 | 0.08107 | 0.06108 | 0.09162 | V | extracted sense |
| sense_train_margin | sense node peak at the last of ten photons at 10 Mcounts/s minus the trip point of det, pass and clamp cycled as in the channel | at least 0.2 | 0.4131 | 0.3581 | 0.4856 | V | extracted sense |
| lvlshift_low | translator low level above vql, loaded by the quench driver | at most 0.1 | 0.00322 | 0.003665 | 0.003363 | V | extracted hlshift, lvlshift, qdrv |
| lvlshift_floor | lowest translator node minus (vql - 0.1 V) | at least 0 | 0.06496 | 0.05326 | 0.06185 | V | extracted hlshift, lvlshift, qdrv |
| hlshift_mismatch | edges of a 10 ns, a 1 ns and a 200 ns quench whose settled qoff differs from the quench gate, failed measures count 1000 | at most 0 | 0 | 0 | 0 |  | extracted hlshift, qdrv |
| hlshift_states | latch forced to the wrong report, and power-up in both supply orders with the quench on or off: settled qoff differing from the quench gate | at most 0 | 0 | 0 | 0 |  | extracted hlshift, qdrv |
| hlshift_floor | lowest low-side node of hlshift while switching | at least -0.1 | -0.06554 | -0.08055 | -0.0555 | V | extracted hlshift, qdrv |
| vpass_startup | vpass first within 5% of its level after power-up, vdd first and vq first, the later of the two; the channel benches take 400 ns | at most 200 | 94.11 | 154.8 | 64.49 | ns | extracted sense |
| reset_discharge | reset driver moves 0.65 pF from vq to 50 mV | at most 2.5 | 1.014 | 1.825 | 0.718 | ns | extracted rdrv |
| reset_min | reset cell at ControlR = 0 V | at most 2.5 | 1.359 | 2.243 | 0.9172 | ns | schematic |
| reset_max | reset cell at ControlR = logic supply | at most 30 | 9.613 | 15.15 | 6.737 | ns | schematic |
| rate_shift_poisson | count delay of armed photons in a seeded Poisson train at 40 Mcounts/s against rested photons | at most 50 | 3.729 |  |  | ps | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| arm_shift | count delay of a photon at the armed instant against that of a prompt photon, either sign | at most 100 | 12.15 | 66.88 | 15.92 | ps | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| count_width | narrowest count pulse above 90% of vdd, photons up to 2 ns before a Gate rise included | at least 1 | 1.906 | 3.461 | 1.455 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| function_vq | the whole-channel photon train at the ends of the quench supply range, bench diode excess bias vq - 0.5 V | at most 0 | 0 | 0 | 0 | counts | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| gate_pulse_armed | Gate falling to armed after a 1 ns Gate pulse 0.5 ns after a photon, the slowest window of the gate bench, at the top of the quench supply range | at most 10 | 4.488 | 7.566 | 3.114 | ns | extracted hlshift, lvlshift, qdrv, rdrv, sense |
| gate_pulse_counts | a photon 2 ns before a 1 ns Gate pulse and a later armed photon each counted once | at most 0 | 0 | 0 | 0 | counts | extracted hlshift, lvlshift, qdrv, rdrv, sense |
<!-- end project rows -->

## Hold-off

ControlQ sets the hold-off from about 2.3 to 6 ns at 0 V up to several hundred nanoseconds at vdd in the short
range, and from about 11 to 26 ns up to several microseconds in the long range. The curve is steepest between
0.5 and 0.9 V, where the charging pMOS leaves strong inversion, and the ControlQ = vdd end is set by the cell's
leakage floor. The plot shows the schematic hold-off cell (dots) and the model (lines) at the three corners and the
five crossings of the operating range, from `make long_holdoff` (`doc/holdoff_curves.md`). Over the 308 points the
model reads 0.961 to 1.009 times the transistors.

![hold-off against ControlQ](holdoff_curves.png)

The hold-off at the 30 ns setting (ControlQ = 0.62 V, short range, tt) has a mean of 29.95 ns and a sigma over mean
of 2.14% over 300 mismatch samples, from 27.88 to 31.62 ns (`make long_spread`, `doc/holdoff_spread.md`). The
hold-off is untrimmed, so a system that needs it closer than that sets ControlQ per channel.

## Count loss and its correction

A photon in the first part of the dead time is lost. Once the reset has pulled the anode below the excess bias,
the diode is above breakdown again, and a photon until the channel is armed is counted late, when the clamp
releases, instead of lost. The counted rate m at a true rate n is therefore

    m = 1 / (τd + exp(-n w) / n + δ (1 - exp(-n w)))

with the dead time τd, the window w = τd - τa between the acceptance time τa and the dead time, and the late-count
delay δ. With w = 0 it is the plain non-paralysable form m = n / (1 + n τd). `model.counting.late_true_rate`
corrects a counted rate by inverting the law, and `doc/model.md` describes both.

| parameter, ControlQ 0 V, short range | tt | ss_cold | ff_hot |
|---|---|---|---|
| dead time τd, model / transistors (ns) | 8.69 / 8.81 | 14.27 / 14.48 | 5.95 / 6.03 |
| acceptance time τa, model / transistors (ns) | 6.92 / 7.03 | 11.43 / 11.62 | 4.72 / 4.79 |
| late-count delay δ (ns) | -0.156 | +0.011 | -0.057 |
| counted rate at 30 Mcounts/s over that of the plain form | +4.3% | +6.1% | +3.2% |

On seeded Poisson trains of 5 us at up to 40 Mcounts/s with the extracted core, the law replayed on the same photon
times gives 289 counts against the 290 of the transistors at tt and 261 against 261 at ss_cold, where the plain
form gives 280 and 246. Corrected with the law, the counted rate of the 40 Mcounts/s train is 3.6% (tt) and 4.6%
(ss_cold) above its true rate, against 11.3% and 17.3% with the plain form, a residual that mostly holds the
spread of a 194-photon train. The figures and `count_loss.png` are from `make count_loss`, tabled in
`doc/count_loss.md`.

![counted against true rate](count_loss.png)

A photon that finds the reset avalanches against the reset nMOS until the reset ends, and its charge grows with
ControlR. In `make reset_charge` (`benches/reset_photon.spice`, drawn core extracted, at commit e290d7b) the
photon comes as soon as the reset has brought the anode 0.1 V below the excess bias, and its charge is counted
from then until the reset ends. A normal avalanche is 1.08 pC at tt and 1.20 pC at ss_cold.

| ControlR (fraction of vdd) | 0 | 0.25 | 0.5 | 0.75 | 1 |
|---|---|---|---|---|---|
| reset at tt (ns) | 1.66 | 2.48 | 5.57 | 9.85 | 9.92 |
| charge at tt (pC) | 1.43 | 2.85 | 8.27 | 15.8 | 15.9 |
| reset at ss_cold (ns) | 2.77 | 4.57 | 12.0 | 15.7 | 15.7 |
| charge at ss_cold (pC) | 1.50 | 3.49 | 12.2 | 16.5 | 16.5 |

At the longest reset that is 14 times a normal avalanche, and it adds to the afterpulsing of the diode. The
channel does not end the reset early when that happens, so a system that needs a low afterpulsing probability keeps
ControlR low. The photon is still counted once, 1.2 to 2.2 ns after the reset ends.

## Power

Logic power is the power of both 1.2 V domains, every supply pin but vq, with the channel counting a periodic
10 Mcounts/s photon train at the shortest hold-off and reset. The charge that recharges the diode from vq is left
out, because it belongs to the diode and the count rate.

| corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| logic power at 10 Mcounts/s (uW) | 67.9 | 54.5 | 88.4 |
| power over count rate, static bias included (pJ) | 6.8 | 5.4 | 8.8 |

The figures are from `signoff sim signoff/bhiqa.toml power --corner tt,ss_cold,ff_hot` at commit 7f551a5, with
the drawn core extracted. The specification's limit is 120 uW at tt.

The power at tt splits as follows over the blocks and the two domains (`make power_split`, which reruns the power
testbench on a copy of the channel whose instances take vdd, vqd and vql through sources of their own, at commit
e290d7b with the drawn core extracted; the sum is the testbench's logic power). The vql column is negative because
current flows from the high-side logic into that rail, which counts against the power drawn from vqd.

| block | vdd (uW) | vqd (uW) | vql (uW) | total (uW) | share |
|---|---|---|---|---|---|
| sense and vpass pump | 24.07 | 0.00 | 0.00 | 24.07 | 36% |
| low-to-high translator (L2) | 0.00 | 14.71 | -2.40 | 12.31 | 18% |
| high-to-low translator | 1.99 | 13.72 | -3.64 | 12.07 | 18% |
| quench driver | 0.00 | 10.84 | -5.65 | 5.20 | 8% |
| hold-off cell | 3.20 | 0.00 | 0.00 | 3.20 | 5% |
| glue gates and input buffers | 3.12 | 0.00 | 0.00 | 3.12 | 5% |
| latches | 2.99 | 0.00 | 0.00 | 2.99 | 4% |
| reset driver | 2.70 | 0.00 | 0.00 | 2.70 | 4% |
| reset cell | 1.16 | 0.00 | 0.00 | 1.16 | 2% |
| count buffer | 0.96 | 0.00 | 0.00 | 0.96 | 1% |
| Gate delay of L1 | 0.00 | 0.00 | 0.00 | 0.00 | 0% |
| all | 40.18 | 39.27 | -11.69 | 67.77 | 100% |

The sense cell takes a third, about half of it in the vpass pump, whose ring runs all the time (12.7 uW idle at
tt, `doc/notes/sense.md`). The two translators and the quench driver, the switching charge of the high side, take
another 44%. The eighteen delay cells of L1's Gate delay switch only with Gate and draw no measurable power here.
A pump that stops between counts was built and withdrawn (`doc/notes/sense.md`): at this rate its ring ran after
every count and it saved nothing.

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
reset nMOS and pass switch off, no count) and arms normally when Gate falls. Gate should be held high until both
supplies have settled and the vpass pump has reached its level: within 5% of it 94, 155 and 64 ns after the
start of the vdd ramp at tt, ss_cold and ff_hot with vdd first, and 56, 102 and 49 ns after vdd with vq first
(`signoff sim signoff/bhiqa.toml sense_startup --corner tt,ss_cold,ff_hot`, row vpass_startup, at most 200 ns).
With Gate held low during power-up the channel can come up locked or give a count with no photon (open in
`signoff/pending`), so Gate must be high until then.

ControlS at 0.6 V is the value of every figure here. Any value from 0 V to vdd keeps the sense node below vdd with
the anode at 3.3 V, and at vdd the sense path draws less than the diode's latch current, so an avalanche also
quenches passively if the active quench fails.

The reset nMOS is sized to move 0.65 pF (the diode and up to 0.15 pF of the channel's own drains and wiring) from
vq to 50 mV within 2.5 ns at every corner. The reset ends on its own delay, whatever the anode, so a larger diode
needs a longer reset, set by ControlR. The table gives the lowest ControlR at which the reset outlasts the
discharge to 50 mV by 0.5 ns, in steps of a tenth of vdd (`make reset_window`, the reset cell and the reset
driver on the schematic and the drawn cell, vq = 2.5 V, at commit e290d7b).

| diode | 0.5 pF | 1 pF | 2 pF |
|---|---|---|---|
| discharge at tt, ss_cold, ff_hot (ns) | 1.04, 1.86, 0.74 | 1.56, 2.85, 1.10 | 2.60, 4.83, 1.83 |
| lowest ControlR at tt (V) | 0.12 | 0.36 | 0.48 |
| lowest ControlR at ss_cold (V) | 0.11 | 0.22 | 0.43 |
| lowest ControlR at ff_hot (V) | 0.40 | 0.53 | 0.66 |

The reset at ControlR = 0 V is 1.37, 2.25 and 0.92 ns. With the bench diode of 0.5 pF, the anode is already below
ground when the clamp releases (row release_anode), because the clamp waits for the reset nMOS to be reported
off, but the margin at ff_hot is 0.19 ns, so ControlR of 0.4 V covers a 0.5 pF diode at every corner, and 0.66 V a
2 pF diode. A larger diode also slows the quench edge and lengthens the dead time.

Gate blocks a new count at once, before the detection of a photon that came just ahead of it has reached L1,
and a photon right after Gate falls meets a diode that the quench still holds below breakdown. In `make
gate_timing` (drawn core extracted, vq = 2.5 V, ControlQ and ControlR at 0 V, at commit 2b4b770) photons came
0.2 to 1.0 ns before Gate rose and 0.5 to 6 ns after it fell, in 10 ns windows:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| shortest lead before Gate rises that is still counted, 0.2 ns steps (ns) | 0.6 | 0.6 | 0.4 |
| photon 0.5, 1 and 2 ns after Gate falls | lost | lost | lost, lost, 0.89 ns late |
| photon 3 ns after | 1.11 ns late | lost | on time |
| photon 4 ns after | 0.15 ns late | lost | on time |
| photon 6 ns after | on time | 1.11 ns late | on time |

A photon lost just before Gate rises has fired the diode, which is then quenched and reset without a count. One
lost just after Gate falls found the diode still below breakdown. A system that counts only inside a fixed window
after Gate falls should therefore open it 6 ns after Gate falls at ss_cold and 4 ns at tt. The count-loss law in
the section above does not include these photons.

Gate falling arms the channel within 10 ns at every corner, whatever the hold-off setting and whether or not a
photon was counted just before Gate rose, because Gate falling ends any hold-off in progress and every quench
phase ends in exactly one reset. A Gate pulse as short as 1 ns is safe. Shorter pulses are not covered, and a runt of
0.25 ns while the channel is armed can leave it unarmed at ss_cold (open in `signoff/pending`).
