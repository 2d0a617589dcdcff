# CI time

`.ci/run` installs its packages and runs `make check`: the netlists and the drawn core, pytest, and `signoff run`
on every configuration in `signoff/`, the channel's configuration with five eighths of the cores beside the others,
then the faults one at a time. Almost all of its time is ngspice. CI's hard limit is 120 minutes, machines of the
project's kind have 2 cores and differ in speed by three times or more, so the budget is set in CPU time: the
simulation CPU time of `make check` at most one sixth of that of commit 5379182, `.ci/run` held to two cores within
60 minutes and on all cores within 30 minutes, on the machine that measured both.

## Figures

Each commit was run on a fresh clone with an empty HOME on the same 8-core machine, the first while other
simulations shared the machine. 590b96e was run held to two cores under `/usr/bin/time -v`, with the locked
limits beside the clone, and its CPU time is that of the whole `.ci/run`. Its all-cores figure is that of
2b4b770, which has the same netlists and testbenches.

| commit | `make check` CPU, user + system (s) | all cores, wall | two cores (`taskset -c 0,1`), wall |
|---|---|---|---|
| 5379182 | 18,856 | 54 min 9 s | not run |
| 497ec4b | 9,540 | 30 min 26 s | not run |
| 590b96e | 7,276 | 21 min | 61 min 59 s |

The CPU time is 0.39 of that of 5379182, not a sixth, and two cores take 62 minutes, over the 60 of the budget,
so on a machine three times slower `.ci/run` would exceed CI's hard limit of 120 minutes. The budget is not met
and stays open in `signoff/pending` with these figures. Every row, corner, crossing, vq point, sample and fault of 5379182 is still judged, and new
rows were added (gate_pulse_armed, gate_pulse_counts, release_anode, release_anode_vq, vpass_startup).

## Where the time goes

Seconds per bench, the sum of each run's span from its run folders (`python3 tools/ci_profile.py build/signoff`),
with every core busy, which is close to CPU time.

| configuration | bench | runs, 5379182 | s, 5379182 | runs, 497ec4b | s, 497ec4b |
|---|---|---|---|---|---|
| bhiqa | function | 9 | 1776 | 9 | 1695 |
| bhiqa | sense_train | 9 | 1392 | 9 | 337 |
| bhiqa | model | 3 | 1349 | 3 | 1218 |
| bhiqa | gate | 3 | 1022 | 3 | 663 |
| bhiqa | startup | 3 | 987 | 3 | 319 |
| bhiqa | sense | 9 | 937 | 9 | 76 |
| bhiqa | hlshift | 9 | 796 | 9 | 88 |
| bhiqa | hlshift_states | 9 | 758 | 9 | 220 |
| bhiqa | rate_poisson | 1 | 565 | 1 | 661 |
| bhiqa | lvlshift | 9 | 430 | 9 | 113 |
| bhiqa | rate_shift | 1 | 235 | 1 | 255 |
| bhiqa | arm_photon | 3 | 210 | 3 | 241 |
| bhiqa | channel | 3 | 191 | 9 | 449 |
| bhiqa | power | 1 | 164 | 1 | 58 |
| bhiqa | jitter | 1 | 64 | 1 | 58 |
| bhiqa | holdoff | 3 | 29 | 3 | 27 |
| bhiqa | holdoff_30 | 30 | 26 | 30 | 23 |
| bhiqa | rdrv | 3 | 12 | 3 | 3 |
| bhiqa | rdelay | 3 | 3 | 3 | 3 |
| bhiqa | gate_pulse | | | 3 | 263 |
| bhiqa | sense_startup | | | 3 | 65 |
| bhiqa, fault count_gated_l1_held | gate (then gate_pulse) | 3 | 1105 | 3 | 416 |
| bhiqa, fault holdoff_charger_long | holdoff_30 | 30 | 62 | 30 | 61 |
| bhiqa, fault pass_gate_from_vdd | sense | 9 | 1634 | 9 | 160 |
| crossings | sense | 15 | 1936 | 15 | 103 |
| crossings | hlshift | 15 | 1233 | 15 | 163 |
| crossings | hlshift_states | 15 | 1187 | 15 | 334 |
| crossings | gate | 5 | 1164 | 5 | 1086 |
| crossings | lvlshift | 15 | 709 | 15 | 207 |
| crossings | holdoff | 5 | 56 | 5 | 44 |
| crossings | rdrv | 5 | 23 | 5 | 6 |
| crossings | rdelay | 5 | 5 | 5 | 4 |
| crossings | channel | | | 2 | 90 |
| crossings | gate_pulse | | | 2 | 151 |
| hlshift | hlshift_block | 3 | 15 | 3 | 6 |
| lvlshift | lvlshift_block | 3 | 15 | 3 | 9 |
| qdrv | qdrv | 3 | 21 | 3 | 13 |
| rdrv | rdrv | 3 | 18 | 3 | 10 |
| sense | sense | 9 | 1080 | 3 | 24 |
| all | | 255 | 21,209 | 265 | 9,722 |

The block testbenches fell by five to twenty times and the whole-channel ones by at most a third. Every
whole-channel run evaluates 534 transistors (the gate testbench's channel at tt with the drawn core extracted, at
2b4b770) at each of 50,000 to 100,000 Newton iterations, of which the Gate delay of L1 holds 144
(`doc/notes/channel.md`), and starts from a 400 ns power-up transient with the vpass pump's ring running, 15 to
30 s of each run.

## Changes

| testbench | change | old and new figures |
|---|---|---|
| sense | trip point from the cell under test instead of a second copy with its own pump, 50 ps largest step instead of 5 ps | `doc/notes/sense.md` |
| sense_train | trip point from the cell under test after the train, largest step 50 ps instead of 20 ps | train margin 0.42729 / 0.42695 V (tt), 0.36963 / 0.36995 V (ss_cold), vq 1.5 V, schematic |
| hlshift, lvlshift, lvlshift_block, hlshift_block, rdrv, qdrv | steps by truncation error with chgtol 1e-16 and a largest step of 250 ps (qdrv 50 ps) instead of fixed 5 ps | below |
| hlshift_states | largest step 1 ns instead of 50 ps, plain operating point | reports unchanged within 0.4 mV |
| channel, power, gate, startup | largest step 1 ns instead of 50 ps | below |
| function, power, startup | truncation tolerance 20 instead of 7 | below |
| signoff/sense.toml | its one row at vq 2.5 V; the full row stays in signoff/bhiqa.toml | |
| faults | pass_gate_from_vdd on the sense testbench as it is now (5 to 10 s a run), count_gated_l1_held on the short gate_pulse testbench instead of the gate testbench | |
| gate | a twelfth window, a 1 ns Gate pulse 1 ns after a counted photon, and 500 ns instead of 460 ns, with L6 in the channel (`doc/notes/channel.md`) | 141 / 149 CPU s at tt |

Old against new figures, tt and ss_cold, vq 2.5 V unless given (CPU s of one run, one thread, on a shared machine):

| testbench | figure | tt old / new | ss_cold old / new | CPU s tt old / new |
|---|---|---|---|---|
| hlshift | on_delay_ns | 0.47326 / 0.47326 | 0.82246 / 0.82302 | 75.5 / 10.0 |
| hlshift | low_min_v | -0.06389 / -0.06447 | -0.07996 / -0.07935 | |
| hlshift | high_over_v | 0.08902 / 0.09060 | 0.10822 / 0.10860 | |
| lvlshift | floor_margin_v | 0.065989 / 0.065644 | 0.054232 / 0.054077 | 40.6 / 13.4 |
| lvlshift | delay_ns | 0.36902 / 0.36921 | 0.58246 / 0.58307 | |
| lvlshift_block | low_error_v | 0.013787 / 0.013582 | 0.019886 / 0.019734 | 4.5 / 2.3 |
| hlshift_block | delay_ns | 0.51177 / 0.51186 | 0.89254 / 0.89319 | 7.1 / 3.6 |
| qdrv | quench_ns | 1.6560 / 1.6578 | 3.7191 / 3.7199 | 6.1 / 2.8 |
| rdrv | discharge_ns | 1.0123 / 1.0144 | 1.8193 / 1.8251 | 4.5 / 1.9 |
| channel | dead_time_ns | 8.85903 / 8.85007 | 14.5415 / 14.5270 | 39.4 / 30.1 |
| channel | vq_charge_ratio | 1.11917 / 1.11803 | 1.21942 / 1.21207 | |
| power | logic_power_uw | 67.949 / 68.047 | 54.539 / 54.528 | 79.3 / 45.6 |
| gate | gate_to_armed_ns | 5.7756 / 5.7744 | 8.0582 / 8.0580 | 226.8 / 166.6 |
| gate | narrowest_count_ns | 1.89549 / 1.89674 | 3.45089 / 3.43637 | |
| startup | startup_faults | 0 / 0 | 0 / 0 | 269.9 / 112.8 |
| power, trtol 20 | logic_power_uw | 67.923 / 67.49 | 54.445 / 54.066 | |
| startup, trtol 20 | vpass at the arm, side a (V) | 2.0396 / 2.04 | 1.8809 / 1.8799 | |
| function, trtol 20 | count_errors at vq 1.5, 2.5, 3.3 | 0 / 0 | 0 / 0 | |

Every other figure those testbenches print moved by less than 1% or 2 mV, except hlshift's static_off_vdd_ua, a
leakage of 0.02 to 0.57 nA that moved by up to 11 pA; the fixed 5 ps step with the new charge tolerance gives the
same values, so the tolerance, not the step, moved it.

The rate testbenches took each delay as the difference of two measured times near 1 us, which ngspice keeps to
seven digits, so every delay was rounded to 1 ps and their figures, differences of 1 to 4 ps between two delays of
about 930 ps, moved by 3 to 7% with the step. They now take each delay in one trig-targ measure. At tt that moved
rate_shift's figure from 1.17 to 1.34 ps and rate_poisson's from 3.12 to 3.81 ps, both stretch rows with a 50 ps
limit. With the delays measured so, rate_poisson gives the same figures to 0.01 ps with steps up to 1 ns, which cut
its run from about 620 to 465 s here (after commit 497ec4b, so not in the table above), while rate_shift's moved
from 1.34 to 1.02 ps and keeps its 100 ps step.

Kept as they were: function and arm_photon (a 1 ns largest step miscounted the photon in the reset at ss_cold and
moved arm_shift by 12%), the model bench (a 1 ns step moved dead_time_error_pct by 1.8%), rate_shift, and the
truncation tolerance in channel, gate, arm_photon and gate_pulse (it moved gate's narrowest count by 3% and
channel's vq_charge_ratio by 1.5% at ss_cold). rate_poisson still takes about 465 s here, about 23 minutes on a
machine three times slower, near signoff's limit of 30 minutes for one run.

Tried and withdrawn: a vpass pump whose ring stops between counts (a third off every whole-channel run, but it
failed arm_shift once drawn, `doc/notes/sense.md`), and two smaller Gate delays for L1 (about a third off every
whole-channel run, but they lengthened gate to armed, `doc/notes/channel.md`). A plain operating point in the block
testbenches saved 6%.
