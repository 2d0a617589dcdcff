# Crossings of the operating range

The three locked corners hold vq at 2.5 V and move process, supply and temperature together. The crossings below
move them apart: ss at 85 C and 1.08 V (ss_hot_low), ff at -20 C and 1.32 V (ff_cold_high), ff at 85 C and 1.08 V
(ff_hot_low), ss at -20 C and 1.08 V with bcs passives (ss_cold_bcs), and ff at 85 C and 1.32 V with wcs passives
(ff_hot_wcs). `signoff/crossings.toml` runs the block benches and the gate bench there in CI. The channel table
is from the schematic with estimated wire loads, before the core was drawn.

## Channel

From `signoff sim` on a copy of `signoff/crossings.toml` with the channel and function benches added, run once
outside CI, with vq = 2.5 V.

| crossing | dead_time_ns | quench_ns | quench_gate_ns | reset_kick_mv | vq_charge_ratio | count_errors | gate_to_armed_ns | gated_counts | narrowest_count_ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 13.03 | 1.68 | 0.94 | 5.3 | 0.86 | 0 | 6.74 | 0 | 2.84 |
| ff_cold_high | 5.48 | 0.90 | 0.53 | 14.6 | 0.88 | 0 | 2.98 | 0 | 1.30 |
| ff_hot_low | 8.12 | 1.23 | 0.67 | 0.5 | 0.84 | 0 | 5.08 | 0 | 1.92 |
| ss_cold_bcs | 12.01 | 1.78 | 0.85 | 9.1 | 0.80 | 0 | 6.53 | 0 | 2.52 |
| ff_hot_wcs | 6.26 | 0.95 | 0.58 | 4.3 | 0.89 | 0 | 3.55 | 0 | 1.54 |

## Blocks

From `signoff run signoff/crossings.toml` with the drawn sense, lvlshift, qdrv and rdrv as extracted and the other
cells as schematics, worst over vq 1.5, 2.5 and 3.3 V where the bench runs at each.

| crossing | sense_margin_v | sense_headroom_v | lvlshift floor_margin_v | hlshift mismatch | hlshift low_min_v | discharge_ns | reset_min_ns | reset_max_ns | short_min_ns | long_min_ns |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 0.682 | 0.065 | 0.065 | 0 | -0.071 | 2.00 | 2.19 | 15.68 | 5.84 | 25.25 |
| ff_cold_high | 0.863 | 0.096 | 0.066 | 0 | -0.091 | 0.57 | 0.89 | 6.36 | 2.39 | 10.83 |
| ff_hot_low | 0.746 | 0.088 | 0.067 | 0 | -0.068 | 1.19 | 1.37 | 9.90 | 3.58 | 16.24 |
| ss_cold_bcs | 0.601 | 0.053 | 0.053 | 0 | -0.073 | 1.82 | 1.93 | 12.77 | 5.07 | 21.32 |
| ff_hot_wcs | 0.933 | 0.114 | 0.063 | 0 | -0.093 | 0.72 | 1.06 | 8.02 | 2.86 | 13.17 |

The shortest reset exceeds the anode discharge at every crossing,
by 0.19 ns at ss_hot_low, where both are longest.

## First channel at the crossings

The first channel (edge-pulsed translator, vpass fed from vqd, clamp released before the reset nMOS was off) gave
these results in the same benches, which led to the present design.

| crossing | result |
|---|---|
| ss_hot_low | gate to armed 55.3 ns, narrowest count pulse 0.39 ns, sense headroom 20 mV at vq 3.3 V |
| ff_cold_high | narrowest count pulse 0.14 ns |
| ff_hot_low | narrowest count pulse 0.05 ns |
| ss_cold_bcs | translator never flipped at vq 1.5 and 2.5 V, channel never armed after its first quench, sense margin 0.206 V at vq 1.5 V |
| ff_hot_wcs | narrowest count pulse 0.11 ns |
