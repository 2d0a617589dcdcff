# Device voltages at ff_hot, vq = 3.3 V

The table lists every MOS of the channel whose largest voltage between two terminals (gate-source, gate-drain,
drain-source, gate-body) comes closest to its limit, 1.45 V for thin oxide and 3.6 V for thick oxide, over the
function testbench at ff_hot with vq = 3.3 V. The five drawn cells are simulated from their extracted netlists
and the rest of the channel from its schematic. It was made by

    signoff sim signoff/bhiqa.toml function --corner ff_hot --at vq=3.3 --out /tmp/stress
    python3 tools/device_stress.py /tmp/stress/spec/function/ff_hot_vq_3.3 --most 60

which reruns the deck's transient with every node saved. The last column adds up the time that any pair of the
device spends over the limit in the 470 ns run, which holds about 15 switching events of each latch.

The largest thick-oxide voltage is 3.415 V (the reset nMOS, gate to source), below 3.6 V, and hlshift's nodes stay
within 0.1 V of their rails. 9 of the 540 MOS exceed 1.45 V, all thin oxide, by at most 39 mV: the range switch of
the hold-off cell, a few kit gates (xhold, xr4, xcommand), the pMOS gates on L4's armedb, which still dips below
ground when the latch is reset, and the keeper and reset pull-up of L1. Two more, the pump's precharge switches,
have forward-biased junctions (below). They are listed as open in `signoff/pending`.

Four changes were made against this record, each run as above:

| change | MOS over 1.45 V | largest (V) |
|---|---|---|
| none (five sg13g2_dlygate4sd3_1 delay Gate into L1, own latch with the set and reset pMOS at the output) | 46 of 412 | 1.583 |
| own latch with the pMOS gated by q at the output (`doc/notes/channel.md`) | 43 of 412 | 1.510 |
| and keepers on the inner nodes of the latch's stacks | 41 of 420 | 1.510 |
| and eighteen sg13g2_dlygate4sd1_1 in place of the five longer delay cells | 11 of 524 | 1.495 |
| and L6, which takes Q1 out of the quench command once Gate has been seen (`doc/notes/channel.md`) | 9 of 540 | 1.489 |

The longer kit delay cells have long-channel inner stages whose slow nodes are kicked about 0.2 V past the rails
through the gate-drain capacitance of the next stage. In a chain of each kind driven by a kit inverter at ff_hot,
sg13g2_dlygate4sd3_1 reached -0.200 and 1.514 V, sg13g2_dlygate4sd2_1 -0.107 and 1.448 V, and
sg13g2_dlygate4sd1_1 -0.072 and 1.404 V. Fourteen of the shortest gave 1.10 to 1.24 ns at ff_hot and 2.47 to
2.86 ns at ss_cold in that chain, so the channel uses eighteen, and the narrowest count pulse in the gate bench is
1.45 ns at ff_hot (`signoff sim signoff/bhiqa.toml gate --corner ff_hot,ss_cold`).

| device | model | worst (V) | pair | limit (V) | over a limit (ps) |
|---|---|---|---|---|---|
| xdut.xsense.x60 | sg13_hv_nmos | 0.443 | sb forward | 0.30 | 3101 |
| xdut.xsense.x70 | sg13_hv_nmos | 0.443 | db forward | 0.30 | 3101 |
| xdut.xholdoff.xm7 | sg13_lv_nmos | 1.489 | gd | 1.45 | 342 |
| xdut.xhold.xn0 | sg13_lv_nmos | 1.479 | ds | 1.45 | 6513 |
| xdut.xr4.xp1 | sg13_lv_pmos | 1.474 | ds | 1.45 | 1080 |
| xdut.xcommand.xp1 | sg13_lv_pmos | 1.471 | ds | 1.45 | 95 |
| xdut.xl4.xm3 | sg13_lv_pmos | 1.454 | db | 1.45 | 103 |
| xdut.xl4.xm10 | sg13_lv_pmos | 1.454 | gb | 1.45 | 103 |
| xdut.xpass.xp2 | sg13_lv_pmos | 1.454 | gb | 1.45 | 103 |
| xdut.xl1.xm14 | sg13_lv_pmos | 1.451 | gd | 1.45 | 175 |
| xdut.xl1.xm10 | sg13_lv_pmos | 1.450 | ds | 1.45 | 29 |
| xdut.xl3.xm14 | sg13_lv_pmos | 1.450 | gd | 1.45 | 0 |
| xdut.xl3.xm10 | sg13_lv_pmos | 1.448 | ds | 1.45 | 0 |
| xdut.xset2.xp2 | sg13_lv_pmos | 1.445 | ds | 1.45 | 0 |
| xdut.xreset2.xp2 | sg13_lv_pmos | 1.443 | ds | 1.45 | 0 |
| xdut.xreset2.xp1 | sg13_lv_pmos | 1.425 | gs | 1.45 | 0 |
| xdut.xsense.x39 | sg13_lv_pmos | 1.422 | ds | 1.45 | 0 |
| xdut.xl3.xm13 | sg13_lv_nmos | 1.414 | gd | 1.45 | 0 |
| xdut.xl1.xm13 | sg13_lv_nmos | 1.413 | gd | 1.45 | 0 |
| xdut.xl4.xm13 | sg13_lv_nmos | 1.413 | gd | 1.45 | 0 |
| xdut.xl6.xm3 | sg13_lv_pmos | 1.412 | db | 1.45 | 0 |
| xdut.xl6.xm10 | sg13_lv_pmos | 1.412 | gb | 1.45 | 0 |
| xdut.xcommand.xn0 | sg13_lv_nmos | 1.412 | ds | 1.45 | 0 |
| xdut.xcommand.xn1 | sg13_lv_nmos | 1.412 | ds | 1.45 | 0 |
| xdut.xset2.xn1 | sg13_lv_nmos | 1.412 | gb | 1.45 | 0 |
| xdut.xl3.xm6 | sg13_lv_nmos | 1.409 | ds | 1.45 | 0 |
| xdut.xl1.xm6 | sg13_lv_nmos | 1.407 | ds | 1.45 | 0 |
| xdut.xl6.xm14 | sg13_lv_pmos | 1.407 | gd | 1.45 | 0 |
| xdut.xholdoff.xm3 | sg13_lv_pmos | 1.406 | gs | 1.45 | 0 |
| xdut.xl1.xm3 | sg13_lv_pmos | 1.406 | db | 1.45 | 0 |
| xdut.xactive.xp1 | sg13_lv_pmos | 1.406 | gb | 1.45 | 0 |
| xdut.xsense.x43 | sg13_lv_pmos | 1.405 | ds | 1.45 | 0 |
| xdut.xsense.x45 | sg13_lv_pmos | 1.405 | gd | 1.45 | 0 |
| xdut.xrdrv.x7 | sg13_lv_nmos | 1.405 | ds | 1.45 | 0 |
| xdut.xrdrv.x8 | sg13_lv_nmos | 1.405 | gd | 1.45 | 0 |
| xdut.xl6.xm6 | sg13_lv_nmos | 1.404 | ds | 1.45 | 0 |
| xdut.xl6.xm13 | sg13_lv_nmos | 1.404 | gd | 1.45 | 0 |
| xdut.xrdrv.x5 | sg13_lv_pmos | 1.403 | gs | 1.45 | 0 |
| xdut.xactive.xp2 | sg13_lv_pmos | 1.402 | ds | 1.45 | 0 |
| xdut.xl4.xm6 | sg13_lv_nmos | 1.401 | ds | 1.45 | 0 |

## Junctions, and the cold fast corner

`tools/device_stress.py` also checks the source-body and drain-body junctions: reverse bias against the same limit
as the other pairs, because the kit's process specification is not readable here, and forward bias against 0.3 V,
beyond which a junction injects into the substrate or well. It was run on the function testbench at vq = 3.3 V at
ff_hot and at ff, -20 C, 1.32 V (`signoff sim signoff/long/crossings.toml function --corner ff_cold_high --at
vq=3.3`), both with L6 and the drawn core extracted.

| corner | MOS over a limit | worst thin oxide | worst junction |
|---|---|---|---|
| ff_hot | 11 of 540 | 1.489 V, the hold-off cell's range switch, gate to drain | 0.443 V forward |
| ff, -20 C, 1.32 V | 15 of 540 | 1.526 V, xr4's upper pMOS, drain to source | 0.487 V forward |

At -20 C the inner stack node of the clamp gate xhold (sg13g2_nand3_1) is kicked to about -0.2 V when its top input
falls, and leakage is too small there to pull it back before the next switching, so the device above it holds
1.52 V for 108 ns of the 470 ns. xr4, xcommand and xreset2, kit NOR and OR gates, show the same in their pMOS
stacks at 1.50 to 1.53 V. The forward-biased junctions are those of the pump's precharge switches M31 and M32 in
their isolated p-well, whose top plates dip below vpre for about 3 ns of each clock period. They inject into that
well, whose deep n-well is tied to vdd, not into the substrate. These remain open in `signoff/pending`.
