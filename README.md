# Bhiqa

Bhiqa is hard IP on IHP SG13G2: one gated active quenching and reset channel for an external single-photon
avalanche diode (SPAD), for a wearable time-gated fluorescence and near-infrared tissue monitor. The channel senses
the avalanche on the anode through a protected thin-oxide sense stage, lifts the anode to the quench supply for a
programmable hold-off, pulls it back to ground for a programmable reset and re-arms. A Gate input holds the diode
off around laser pulses and re-arms it within a few nanoseconds of its falling edge. The logic runs from 1.2 V in
two domains, one referred to ground and one floating under the quench supply, and thick-oxide devices carry the
quench swing of up to 3.3 V. The circuit follows "High-voltage integrated active quenching circuit for single
photon count rate up to 80 Mcounts/s" (Optics Express 24(16), 2016), section 3.

```
                 vq (1.5 to 3.3 V)       vqd / vql (floating 1.2 V domain)
                   |                         |
   SPAD anode --+--+-- quench pMOS <-- qdrv <-- lvlshift (L2) <------------+
                |                                                           |
                |                    hlshift --> qoff ----------+           | set, reset
                |                                               v           |
                +-- pass switch --> sense --> det --> L1 --> qcmd logic ----+
                |   (gate at vpass)                    |  \
                |                                      |   +--> count
                |                                      v
                |                                   holdoff (ControlQ, range) --> Eq
                |
                +-- reset nMOS <-- rdrv <-- L3 <-- qoff, L5      rdelay (ControlR) --> Er
```

| pin | function |
|---|---|
| anode | SPAD anode, 0 V to vq |
| vq | quench supply, source and n-well of the quench pMOS |
| vqd, vql | upper and lower rails of the high-side logic, vqd - vql is the logic supply |
| vdd, vss | low-side logic supply and ground |
| gate | high holds the diode off, the falling edge re-arms |
| range | low selects the short hold-off range, high the long one |
| ctrls, ctrlq, ctrlr | ControlS (sense resistor), ControlQ (hold-off) and ControlR (reset), 0 V to vdd |
| count | one pulse for each detected avalanche, from detection to the start of the reset |

A detection also sets L2 directly, one gate after det, and L2 is set and reset by handshake with hlshift's qoff
and with the reset driver's report that the reset nMOS is off, so each translator acts until the other side is
seen to follow. The pass-gate bias vpass comes from a regulated charge pump on vdd inside the sense cell, so it does
not depend on vq.

The subcircuit is `.subckt bhiqa anode vq vqd vql vdd vss gate range ctrls ctrlq ctrlr count` in
`spice/bhiqa.spice`. The leaf cells are xschem schematics in `cells/`, and the testbenches are ngspice decks in
`benches/`. The drawn core (sense, lvlshift, hlshift, qdrv and rdrv) is laid out by one Magic script,
`layout/core.tcl`, described with its picture in `doc/layout.md`. The channel logic and its latches are described in `doc/notes/channel.md`, and each block has a note
of its own in `doc/notes/`.

## Results

The table below comes from `signoff run signoff/bhiqa.toml` in `.ci/run` on a fresh clone of commit 2b4b770,
with ControlS at 0.6 V, vq at 2.5 V and the bench diode of `benches/spad.spice` (0.5 pF, excess bias vq - 0.5 V, so
2.0 V at 2.5 V). The five drawn cells (sense, lvlshift, hlshift, qdrv and rdrv) are simulated from their extracted
netlists, and the hold-off cell, the reset cell, the latches and the glue gates from their schematics. The corners
are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C). Every run starts from a 400 ns power-up
transient (supplies ramped over 100 ns, Gate high), because the vpass pump's ring oscillator has no stable DC
operating point.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| dead time, minimum hold-off and reset | at most 20 ns | 8.85 | 14.52 | 6.07 | channel |
| onset to anode at 90% of the swing | at most 3 ns | 1.35 | 2.02 | 1.05 | channel |
| onset to quench gate mid-swing | at most 1.2 ns | 0.84 | 1.12 | 0.69 | channel |
| reset kick below ground | at most 30 mV | 14.5 | 12.7 | 16.9 | channel |
| vq charge ratio | at most 1.5 | 1.12 | 1.23 | 1.10 | channel |
| anode at the clamp release, worst of vq 1.5, 2.5, 3.3 V | at most 50 mV | -3.1 | -5.9 | -13.7 | channel |
| hold-off, short range, ControlQ 0 V | at most 10 ns | 3.62 | 6.05 | 2.34 | holdoff |
| hold-off, short range, ControlQ vdd | at least 100 ns | 999 | 1598 | 723 | holdoff |
| hold-off, long range, ControlQ 0 V | at most 100 ns | 16.0 | 25.8 | 10.8 | holdoff |
| hold-off, long range, ControlQ vdd | at least 2000 ns | 4973 | 7741 | 3617 | holdoff |
| hold-off at the 30 ns setting (0.62 V), mean of 30 mismatch samples | 28.5 to 31.5 ns | 30.10 | | | holdoff_30 |
| same, sigma over mean | at most 12% | 2.10% | | | holdoff_30 |
| Gate falling to armed, worst window | at most 10 ns | 4.57 | 8.07 | 3.15 | gate |
| Gate falling to armed, 1 ns pulse 0.5 ns after a photon, vq 3.3 V | at most 10 ns | 4.49 | 7.57 | 3.11 | gate_pulse |
| counts for photons while Gate is high | 0 | 0 | 0 | 0 | gate |
| counts for a photon 2 ns before a 1 ns Gate pulse and an armed one, vq 3.3 V | 0 errors | 0 | 0 | 0 | gate_pulse |
| narrowest count pulse above 90% of vdd | at least 1 ns | 1.91 | 3.46 | 1.45 | gate |
| photon at the armed instant, count delay against a prompt photon | at most 100 ps | 12.2 | 66.9 | 15.9 | arm_photon |
| logic power at 10 Mcounts/s | at most 120 uW | 67.6 | | | power |
| count errors in the photon train, vq 1.5, 2.5 and 3.3 V | 0 | 0 | 0 | 0 | function |
| start-up faults, both supply orders, Gate high | 0 | 0 | 0 | 0 | startup |
| vpass within 5% of its level after power-up, later supply order | at most 200 ns | 94 | 155 | 64 | sense_startup |
| model against transistors, worst dead-time error | at most 10% | 2.57 | 3.55 | 2.13 | model |
| count delay shift, 1 us rest against 40 Mcounts/s periodic | at most 50 ps (stretch) | 1.4 | | | rate_shift |
| same, seeded Poisson train at 40 Mcounts/s against rested photons | at most 50 ps (stretch) | 3.7 | | | rate_poisson |
| jitter, estimate from .noise at the sense node | at most 30 ps rms (stretch) | 0.25 | | | jitter |
| reset cell, ControlR 0 V and vdd | at most 2.5 and 30 ns | 1.36, 9.61 | 2.24, 15.15 | 0.92, 6.74 | rdelay |
| reset driver, 0.65 pF from vq to 50 mV | at most 2.5 ns | 1.01 | 1.83 | 0.72 | rdrv |
| sense margin, worst of vq 1.5, 2.5, 3.3 V | at least 0.2 V | 0.558 | 0.482 | 0.643 | sense |
| sense margin at the last of ten photons at 10 Mcounts/s, worst vq | at least 0.2 V | 0.413 | 0.358 | 0.486 | sense_train |
| sense headroom, worst of vq 1.5, 2.5, 3.3 V | at least 0 V | 0.081 | 0.061 | 0.092 | sense |
| translator floor margin, worst of vq 1.5, 2.5, 3.3 V | at least 0 V | 0.065 | 0.053 | 0.062 | lvlshift |
| hlshift reports not matching the gate, worst vq | 0 | 0 | 0 | 0 | hlshift, hlshift_states |
| hlshift lowest low-side node, worst vq | at least -0.1 V | -0.066 | -0.081 | -0.055 | hlshift |

The sense margin is now taken from the avalanche's own peak, which at vq = 1.5 V lies below the lifted anode's,
so it reads lower than before at that vq (`doc/notes/sense.md`).

`signoff run signoff/crossings.toml` runs the block benches and the gate bench at five crossings of the
specification's ranges (ss at 85 C and 1.08 V, ff at -20 C and 1.32 V, ff at 85 C and 1.08 V, ss at -20 C with bcs
passives, ff at 85 C and 1.32 V with wcs passives), and `doc/crossings.md` tables those runs with the channel and
function benches there. The dead-time and quench-edge rows of the specification are judged on the extracted core.
All five of its cells are drawn, see `doc/layout.md`. The jitter figure is an estimate: ngspice
has no periodic noise analysis, so the deck divides the integrated noise of the sense node at the trip point (559 uV
rms from 1 kHz to 100 GHz) by the slope of that node (2.06 V/ns), and the noise of the thick-oxide pass switch in
the PSP model was not checked separately. The largest voltages across each device at ff_hot and vq = 3.3 V are in
`doc/stress.md`. Open items are listed in `signoff/pending`.

## Use

    make typ      # the channel at tt: dead time, quench edge, count delay, and doc/channel_cycle.png
    make layout   # the drawn core: build/gds/CELL.gds, and build/own/CELL.spice for cells with an isolated p-well
    make drc      # likewise lvs and pex: that check of each drawn cell's configuration
    make model    # the model bench at the three corners, then its parameters and agreement as a table
    make datasheet  # the electrical tables of doc/datasheet.md from the last run in build/signoff/bhiqa
    make check    # what CI runs: netlists, layout, pytest, signoff run on every configuration, the pending list
    make -k long  # the long records, sweeps too long for CI, into doc/ (about 50 minutes on 3 cores)

`make corners` and `make holdoff` run the channel and the hold-off bench at the three corners. `make power_split`
tables the logic power by block, and `make reset_window` and `make reset_charge` give the reset against ControlR
for the datasheet. `python3 tools/ci_profile.py build/signoff` tables the simulation time of the last sign-off run
by configuration and bench, and `doc/ci.md` holds its record. `make count_loss`
runs the count-loss record outside CI (seeded Poisson trains and a photon in the longest reset, configured in
`signoff/long/count_loss.toml`) and writes `doc/count_loss.md` with its plot.
`python3 tools/device_stress.py RUN_FOLDER` reruns a sign-off run folder with every node saved and lists the largest
voltage between the terminals of each MOS. `make doc/core.png` redraws the layout picture. The long records and
their commands (`make long`) are listed in `doc/long.md`.

## Tools

The project needs xschem (netlists), ngspice (simulation), Magic (layout and extraction), the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, and the sign-off command
`signoff`, which judges every configuration in `signoff/`: `bhiqa.toml` against the locked limits in
`signoff/bhiqa.limits.toml`, `crossings.toml`, the block and gate benches at the crossings of the operating range,
and one configuration of kind analog for each drawn cell (DRC, LVS, extraction and one row on that cell). `.ci/run` installs the Python packages and
calls `make check`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints.
