# Dead-time model

The Python package `model/` predicts the hold-off and the dead time of the channel from simulations of its blocks at
the same corner, and the count loss that the dead time causes. No parameter is typed in: every one is measured by the
command bench (`python3 -m model.bench`) in ngspice runs of the cells that `signoff/bhiqa.toml` lists, through the
corner's own header. The bench then simulates the whole channel at four settings and reports how far the model is
from the transistors, which the specification's model-agreement row limits to 10% at every corner.

## Hold-off

The hold-off cell charges its timing node `cap` from the charging pMOS M3 (gate on ControlQ) and the floor pMOS M4
through the start switch M5, and `out` rises when `cap` crosses the trip voltage of the NAND that follows.

    T_holdoff = (C(range) * V_trip - Q_start(ctrlq)) / I(ctrlq) + t_delay

| symbol | meaning | block run | measured as |
|---|---|---|---|
| V_trip | trip voltage of `cap` | `holdoff_trip`, DC sweep of `cap` with `in` high | `cap` where `out` crosses vdd/2 |
| I(ctrlq) | charging current, floor included | `holdoff_current`, DC sweep of ctrl in 5 mV steps, `cap` held at V_trip/2 | current into the source that holds `cap` |
| C(short), C(long) | capacitance of `cap` in each range | `holdoff_capacitance`, `cap` ramped from 0 V to V_trip in 2 ns and held for 12 ns, ctrl at 0 V | charge of the ramp beyond the charging current, over V_trip |
| Q_start(ctrlq) | charge moved onto `cap` when the start switch closes | `holdoff_start`, one cell for each 0.1 V of ctrl, `cap` held at 0 V, `in` rising | charge into the holding source beyond the steady current |
| t_delay | the cell's own delay | `holdoff_delay`, the cell running at ctrl 0 V, short range | `in` to M5 gate at vdd/2, plus `cap` at V_trip to `out` at vdd/2 |

The current is interpolated in its logarithm (monotone cubic), because it falls exponentially once ControlQ brings
M3 below threshold. It changes by at most about 4% while `cap` moves from 0 V to V_trip, so its value at V_trip/2
stands for the whole ramp.

Q_start is needed because the node between M3 and M5 sits at vdd while the cell is idle, and the 50 um long gate of
the floor pMOS adds a large capacitance to it. When M5 closes that charge moves onto `cap`. It is 8 to 20 fC over the
corners, 6% to 18% of the charge to the trip point in the short range, and without the term the model reads long by
about as much.

The capacitance ramp runs at ctrl 0 V so that the node between M3 and M5 stays at its running voltage, and the
charging current at each node voltage (from the `holdoff_trip` sweep) is taken out of the source current. The node
is held 12 ns after the ramp because the long capacitor charges through the range switch M7.

Every cell in these runs is driven by a kit inverter, its range input by a second one, and its output is loaded by
a kit NOR2 input, as in the channel. The timing node is held by a voltage source on the internal node `cap`.

## Dead time

    T_dead = t_detect + T_holdoff(ctrlq, range) + t_nonoverlap + max(T_reset + t_arm, t_discharge)

The fixed part, T_fixed = t_detect + t_nonoverlap + t_arm, and the reset time come from two runs of parts of the
channel. No term is a typed-in constant. Each run takes its instances (cells, glue gates and wire estimates) by name
from `spice/bhiqa.spice`, so the runs follow the channel as it changes, and drives the nodes at the edge of that
part from sources through kit inverters. Before simulating, the bench checks against the cell symbols' pin
directions that every input of the part is driven, and stops otherwise. The bench diode of `benches/spad.spice`
loads the anode. ControlR is 0 V and ControlS 0.45 V throughout.

| term | interval | run |
|---|---|---|
| t_detect | photon onset to Q1 at vdd/2 | `detect`: the front end alone (sense cell, L1 with its set and reset gates, the loads of Q1, and rdrv and qdrv held off on the anode) |
| t_nonoverlap | Eq to Q3 at vdd/2 | `quench_off`: the channel without its input buffers, the set gate of L1 and the hold-off cell. A set pulse into L1 starts a quench, and a source in place of Eq ends it and falls with Q1 |
| T_reset | Q3 to Er at vdd/2 | `quench_off`, the reset cell in place at ctrlr 0 V |
| t_arm | Er to the clamp (hold) falling through vdd/2 | `quench_off` |
| t_discharge | Q3 to the anode staying within 50 mV of ground | `quench_off` |

The two lists of instances are in `model/blocks.py`. A listed instance that is missing from `spice/bhiqa.spice`
stops the bench, as does an input left without a driver.

The channel is armed at the later of the clamp release and the anode settling, so the release term is the larger
of T_reset + t_arm and t_discharge. The reset cell is sized to outlast the discharge at every corner, so the first
term normally wins.

## Count loss

In the plain non-paralysable form, a photon that arrives in dead time is lost and does not extend it. With the
true photon rate n and the dead time τ, the counted rate m and its correction are

    m = n / (1 + n * τ)
    n = m / (1 - m * τ)

`model.counting` holds `measured_rate`, `true_rate` and `count_loss` (the share of photons lost, n τ / (1 + n τ)),
which take numbers or numpy arrays. The correction has no solution once m τ reaches 1 and raises `ValueError` there.
The dead time to use is the one that the model predicts for the ControlQ setting and range in use, for example

    from model import measured_rate, true_rate
    counted = measured_rate(40e6, 12.5e-9)
    photons = true_rate(counted, 12.5e-9)

### Acceptance time and late counts

The channel loses fewer photons than the plain form says. Once the reset has pulled the anode below the excess
bias (vq - 0.5 V for the bench diode), the diode is above breakdown again, and a photon from then until the channel
is armed starts an avalanche. The reset nMOS holds the anode near ground against the avalanche current until the
reset ends, and the sense stage detects the avalanche as soon as the clamp releases, so the photon is counted late
instead of lost. Two parameters describe this besides the dead time τ_d (τ above):

| symbol | meaning | measured in |
|---|---|---|
| τ_a | acceptance time, photon onset to the anode below vq - 0.5 V after the quench | model: τ_d - w, with w = max(T_reset + t_arm, t_discharge) - t_fall and t_fall from Q3 to the anode below vq - 0.5 V in `quench_off`. Transistors: each channel run |
| δ | late-count delay | `late_count`, the channel at ControlQ 0 V, short range, with a second photon midway between τ_a and τ_d of the single-photon run |

δ is defined so that the late count is the count of a prompt photon arriving δ after the end of the dead time:
δ = (late count) - (prompt count delay of the first photon) - (clamp release). The cycle that follows a late count
then starts at τ_d + δ, exactly as if a photon had arrived there, and its hold-off, reset and window are the usual
ones. The window w does not depend on the hold-off, so τ_a follows every ControlQ setting and range with τ_d.

Each counted photon starts a cycle. Photons in its first τ_a are lost. If a photon arrives in the window w = τ_d - τ_a
(probability 1 - exp(-n w)), the next cycle starts at τ_d + δ, otherwise at τ_d plus an exponential wait of mean 1/n.
The mean cycle and the counted rate are therefore

    m = 1 / (τ_d + exp(-n w) / n + δ (1 - exp(-n w)))

which is the plain form when w = 0. At 30 Mcounts/s it counts 4.3%, 6.1% and 3.2% more than the plain form with the
model's parameters at tt, ss_cold and ff_hot (ControlQ 0 V, short range, table below). `tests/test_counting.py` checks the law against a seeded Monte Carlo
of the same process (`replay`, 40000 cycles at each of four settings), which it matches within 1.2% where the plain
form is 4% to 17% off.

`late_counted_rate(n, τ_d, τ_a, δ)` evaluates the law and `late_true_rate(m, τ_d, τ_a, δ)` corrects a counted rate
by inverting it with `scipy.optimize.brentq`. With δ > 0 the counted rate peaks at n* = (w + sqrt(w² + 4 δ w)) /
(2 δ w) (`rate_peak`) and falls beyond it, so the correction returns the true rate below n*, and a counted rate at or
above the peak raises `ValueError`. With δ ≤ 0 the law rises towards 1 / (τ_d + δ), and a counted rate at or above
that raises `ValueError`. `replay(arrivals, τ_d, τ_a, δ)` passes given photon times through the process and returns
the count times, each referred to the onset of an equivalent prompt photon, and with τ_a = τ_d it is the plain
counter.

The late-count delay changes little with the place of the photon in the window. At tt, photons 0.17 ns after τ_a
and 0.2 ns before τ_d gave -0.150 ns against -0.156 ns midway (run once outside the bench with the bench's own
deck). Counts from seeded Poisson trains on the extracted core are compared with both laws in `doc/count_loss.md`.

## Command bench

`signoff sim signoff/bhiqa.toml model --corner CORNER` runs `python3 -m model.bench` once per corner. The bench
writes its decks into `$SIGNOFF_DIR`, each including `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the kit's standard
cells, and runs them with `ngspice -b` one at a time. It leaves every deck, log and `wrdata` table there.

After the block runs it simulates the channel (`spice/bhiqa.spice` without its `.include` lines, driven by
`benches/harness.spice` and `benches/spad.spice`) at ControlQ 0 V and 0.6 V in both ranges. A gate window until
10 ns starts the channel from a defined state and one photon arrives at 30 ns. The dead time is measured as in the
channel testbench, from the photon edge to the later of the clamp (`xdut.hold`) falling and the anode settling
within 50 mV of ground, and the acceptance time from the photon edge to the anode falling below vq - 0.5 V after
it has passed 90% of vq. Each run lasts 1.5 times the model's dead time plus 20 ns, so a channel that misses the
model by more than half does not arm in the run and the bench fails, as it does when the channel is not armed at
the photon. A last run, `late_count`, repeats ControlQ 0 V in the short range with a second photon midway between
the acceptance time and the dead time measured there, and measures δ. It fails unless that photon arrives inside
the window and exactly one count follows each photon. The time step is at most 0.2 ns, and the `quench_off` run uses 20 ps steps.

| figure | unit | meaning |
|---|---|---|
| dead_time_error_pct | % | worst of the four \|model - transistors\| / transistors |
| model_RANGE_MVmv_ns, transistor_RANGE_MVmv_ns | ns | the four dead times, for example `model_long_600mv_ns` |
| trip_v, cap_short_pf, cap_long_pf | V, pF | V_trip and C(range) |
| current_0mv_ua, current_600mv_ua | uA | I(ctrlq) |
| start_charge_0mv_fc, start_charge_600mv_fc | fC | Q_start(ctrlq) |
| holdoff_delay_ns, detect_ns, nonoverlap_ns, reset_ns, arm_ns, discharge_ns | ns | t_delay and the dead-time terms |
| fixed_ns | ns | T_fixed |
| fall_ns, window_ns | ns | t_fall and w |
| model_acceptance_RANGE_MVmv_ns, transistor_acceptance_RANGE_MVmv_ns | ns | the four acceptance times |
| acceptance_error_pct | % | worst of the four acceptance-time errors, printed only |
| late_count_ns | ns | δ |

The bench exits with status 1 and prints the reason on stderr when a run fails (an ngspice error or non-zero exit,
a missing or garbled table) or when a figure cannot be measured (an edge that never comes, an anode that never
settles, a clamp that is held again before the run ends).

## Results

Dead times in ns, model against transistors, from `signoff sim signoff/bhiqa.toml model` at each corner with the
schematic netlists of every cell (wire estimates included). One run takes 3.5 to 5 minutes of one core.

| ControlQ, range | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 V, short | 7.76 / 7.85 | 12.78 / 12.99 | 5.28 / 5.31 |
| 0.6 V, short | 29.66 / 30.24 | 217.9 / 220.3 | 11.19 / 11.38 |
| 0 V, long | 19.77 / 20.33 | 31.62 / 32.93 | 13.54 / 13.84 |
| 0.6 V, long | 130.6 / 132.2 | 1034 / 1041 | 45.06 / 45.72 |
| T_fixed | 2.68 | 4.27 | 1.95 |
| T_reset | 1.43 | 2.41 | 0.96 |
| dead_time_error_pct | 2.74 | 3.97 | 2.11 |

The model reads short at every setting. The largest error is the long range at ControlQ 0 V. There the hold-off
alone read 1.8% to 3.4% short against a transient of the cell on its own, run once outside the bench, while the
short range read within 1%. The cause has not been isolated.

The acceptance time and the late-count delay come from `make count_loss`, which runs `signoff sim signoff/bhiqa.toml
model --corner tt,ss_cold,ff_hot` with the five drawn cells from their extractions (times in ns, model /
transistors where both exist, ControlQ 0 V, short range).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dead time τ_d | 8.69 / 8.81 | 14.27 / 14.48 | 5.95 / 6.03 |
| acceptance time τ_a | 6.92 / 7.03 | 11.43 / 11.62 | 4.72 / 4.79 |
| t_fall | 0.484 | 0.853 | 0.322 |
| window w | 1.769 | 2.841 | 1.228 |
| late-count delay δ | -0.156 | +0.011 | -0.057 |
| dead_time_error_pct, all four settings | 2.56 | 3.54 | 2.15 |
| acceptance_error_pct, all four settings | 2.74 | 3.80 | 2.28 |

The acceptance time reads short by about as much as the dead time, because both share the hold-off term. The late
avalanche is detected about as fast as a prompt photon once the clamp releases, so δ stays within 0.16 ns of zero.
The late_count run adds 17 to 20 s of one core to each corner, where the whole bench took 2.3 to 2.8 minutes.

The long record `doc/holdoff_curves.md` (`make long_holdoff`, see `doc/long.md`) compares the hold-off alone, model
against the schematic cell, from ControlQ 0 V to vdd in both ranges at the three corners and the five crossings.
There the model reads 0.961 to 1.009 times the transistors. It reads short by more than 2% between strong and weak
inversion of the charging pMOS, in the long range at ControlQ 0 V, and at the floor end of the short range at the
85 C corners with ff devices.

## Limits

The model-agreement row compares the model with the channel, not with the requirement. A fault inside the hold-off
cell moves the model's parameters and the channel together, so that row does not catch it. The hold-off rows do.

ControlR is 0 V in every run. The reset time is not modelled against ControlR, and neither is the window w, which
grows with the reset. The acceptance level vq - 0.5 V is the bench diode's, and a diode with another excess bias
changes t_fall and w.

Mismatch is not modelled. The bench runs the nominal sample of each corner.
