# Long records

The long records are sweeps of the channel and of its hold-off cell that take too long for CI. `make long` runs
them and writes their tables and plots into `doc/`. Each record's table is written by `tools/long_records.py` and
names the command that made it in its first lines. A run that gave no figure stays in its table as failed (or as
not run where its run folder is missing), and the generator then exits with status 1 once the table is written, so
`make -k long` is used to get every record in one pass. The configurations that only the long records use are in
`signoff/long/`, where CI, which runs every `signoff/*.toml`, does not pick them up. `LONG_JOBS` (3 by default)
sets the ngspice runs at once, and the runs are written under `build/long/`.

| record | target | command | written to | netlist |
|---|---|---|---|---|
| hold-off against ControlQ, both ranges, three corners and five crossings, transistors and model | `long_holdoff` | `signoff sim signoff/long/holdoff.toml holdoff_curves` | `doc/holdoff_curves.md`, `doc/holdoff_curves.png` | schematic hold-off cell |
| hold-off spread at the 30 ns setting, 300 mismatch samples at tt | `long_spread` | `signoff sim signoff/bhiqa.toml holdoff_30 --corner tt --samples 300` | `doc/holdoff_spread.md`, `doc/holdoff_spread.png` | schematic hold-off cell |
| quench edge and dead time against vq, three corners | `long_quench` | `signoff sim signoff/bhiqa.toml channel --corner tt,ss_cold,ff_hot --at vq=1.5,2.0,2.5,3.0,3.3` | `doc/quench_vq.md`, `doc/quench_vq.png` | extracted core |
| crossings: block and gate benches, channel and function benches | `long_crossings` | `signoff run signoff/crossings.toml` and `signoff sim signoff/long/crossings.toml channel function` | tables in `doc/crossings.md` | extracted core |

| count loss against rate, Poisson trains at 1 to 40 Mcounts/s at tt and ss_cold, and a photon in a long reset | `count_loss` | `signoff sim signoff/long/count_loss.toml train_1m train_10m train_20m train_40m reset_photon --corner tt,ss_cold` after the model bench | `doc/count_loss.md`, `doc/count_loss.png` | extracted core |

The hold-off, spread, vq and crossing records were run on the channel as it stood at commit 62b845c, before the own
latch and the Gate delay of L1 were changed against overstress (`doc/stress.md`). Neither change touches the
hold-off cell. The count-loss record was run on the same channel.

## Hold-off against ControlQ

The command bench `tools/holdoff_sweep.py` first measures the model's parameters at the corner with the block runs
of `model/blocks.py`, as the model bench does (see `doc/model.md`), and then simulates one hold-off cell for each
ControlQ value, each with its own input inverter, range inverter and NOR2 load as in `benches/holdoff.spice`. The
values run from 0 V to vdd in 0.1 V steps, in 0.05 V steps from 0.4 V to 1 V where the curve bends, and in steps of
at most 0.1 V from 1 V to vdd. Each run lasts 1.5 times the longest hold-off that the model predicts for its cells
plus 20 ns, so a cell that misses the model by more than half does not switch in the run. Its figure is then the
run's length from the start, a lower bound, marked with > in the table and an open triangle in the plot. The cells
of a range are split in two runs, those expected within a tenth of the longest hold-off and the rest, so that the
fast cells are not carried through the microseconds of the ControlQ = vdd end.

![hold-off against ControlQ](holdoff_curves.png)

Every cell switched within its run at all eight corners, so no figure in `doc/holdoff_curves.md` is a lower bound.
Over the 308 points the model reads 0.961 to 1.009 times the transistors. It reads short by more than 2% in three
places: the short range between strong and weak inversion of the charging pMOS (ControlQ 0.4 to 0.55 V, 0.961 at
ss_cold_bcs), the long range at ControlQ 0 V (0.962 at ss_cold_bcs, 0.965 at ss_cold), and the short range at the
floor end of the three 85 C corners with ff devices (0.964 at ff_hot_low, ControlQ = vdd). Where the floor sets the
long range it agrees within 0.1%. The shortest hold-offs at ControlQ = vdd are those of ff_cold_high, 606 ns in the
short range and 3084 ns in the long range, and the longest those of ss_hot_low, 1845 ns and 8903 ns.

## Hold-off spread at the 30 ns setting

`benches/holdoff_30.spice` with 300 mismatch samples at tt (fixed seeds, ControlQ 0.62 V, short range). Sigma is
the sample standard deviation (n - 1), as signoff takes it for the spread row.

![hold-off spread](holdoff_spread.png)

All 300 samples switched. The mean is 29.95 ns, sigma over mean 2.14%, and the samples range from 27.88 ns to
31.62 ns, against 30.10 ns and 2.10% from the 30 samples of the specification's rows.

## Quench edge and dead time against vq

The channel bench at vq 1.5, 2.0, 2.5, 3.0 and 3.3 V. The bench diode's excess bias follows vq - 0.5 V through
`cathode_v` in `benches/spad.spice`, as in the function rows at other vq. The five drawn cells are simulated from
their extractions. The dashed lines in the plot are the limits of the dead-time and quench-edge rows, which the
specification sets at vq = 2.5 V.

![quench edge and dead time against vq](quench_vq.png)

Both figures fall as vq rises, and both are worst at ss_cold and vq = 1.5 V, with a quench edge of 2.43 ns and a
dead time of 14.94 ns. The second table of `doc/quench_vq.md` holds the other figures of the channel bench. Two
project rows that are judged at vq = 2.5 V only are exceeded at vq = 1.5 V at ss_cold: onset to quench gate reads
1.56 ns against at most 1.2 ns (1.26 ns at vq = 2.0 V), and the vq charge ratio reads 1.545 against at most 1.5.
`signoff sim` ends with status 1 for that reason, and the table keeps the figures.

## Crossings

The tables are in `doc/crossings.md`. The channel and function benches passed at all five crossings (no count
error), but the onset to the quench gate reads 1.22 ns at ss_hot_low against the 1.2 ns that the project row sets
at the corners. The block table of `doc/crossings.md` is from the crossings run of CI on a fresh clone of
commit 44a3b5e, which ended SIGNOFF PASS with hlshift at every crossing, and the channel table from the run below.

## Last run

Every record was run on 21 December 2026 with `LONG_JOBS = 3`, one target after another, from 11:01 to 11:51 UTC.

| target | ran | result |
|---|---|---|
| `long_holdoff` | 11:01 to 11:02 | all 8 corners, every output switched |
| `long_spread` | 11:02 to 11:03 | all 300 samples |
| `long_quench` | 11:03 to 11:05 | all 15 runs; `signoff sim` exits 1 for the rows exceeded at vq = 1.5 V |
| `long_crossings` | 11:05 to 11:51 | channel and function: all 10 runs. `signoff run signoff/crossings.toml`: every run but hlshift at ff_hot_wcs |

The crossings run of that pass stopped hlshift at ff_hot_wcs (vq 1.5, 2.5 and 3.3 V) so that every simulation
ended before 12:00 UTC, and its verdict was SIGNOFF FAIL for that reason alone. The block table was then written
from the CI run above, with the command

    python3 tools/long_records.py crossings CI_RUN/build/signoff/crossings build/long/crossings_channel doc/crossings.md \
      --corners ss_hot_low ff_cold_high ff_hot_low ss_cold_bcs ff_hot_wcs ...

`make -k long` was not run as one command. `count_loss` ran from 11:00 to 11:21 UTC in its own tree, and the
four other targets were run by name.
