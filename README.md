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

The subcircuit is `.subckt bhiqa anode vq vqd vql vdd vss gate range ctrls ctrlq ctrlr count` in
`spice/bhiqa.spice`. The leaf cells are xschem schematics in `cells/`, and the testbenches are ngspice decks in
`benches/`. The channel logic and its latches are described in `doc/notes/channel.md`, and each block has a note
of its own in `doc/notes/`.

## Results

Every figure below comes from the schematic with estimated wire loads (no layout is drawn yet), simulated by
`signoff sim signoff/bhiqa.toml BENCH --corner tt,ss_cold,ff_hot` with ControlS at 0.6 V, vq at 2.5 V and the
bench diode of `benches/spad.spice` (0.5 pF, 2.0 V excess bias). The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

RESULTS_TABLE

## Use

    make typ      # the channel at tt: dead time, quench edge, count delay, and doc/channel_cycle.png
    make check    # what CI runs: netlists, pytest, signoff run on every configuration, the pending list

`make corners` and `make holdoff` run the channel and the hold-off bench at the three corners. The targets
`layout`, `drc`, `lvs`, `pex`, `datasheet` and `long` stop with a message until those parts exist.

## Tools

The project needs xschem (netlists), ngspice (simulation), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, which judges every configuration in
`signoff/` against the locked limits in `signoff/bhiqa.limits.toml`. `.ci/run` installs the Python packages and
calls `make check`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints.
