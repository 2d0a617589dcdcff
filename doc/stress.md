# Device voltages at ff_hot, vq = 3.3 V

The table lists every MOS of the channel whose largest voltage between two terminals (gate-source, gate-drain,
drain-source, gate-body) comes closest to its limit, 1.45 V for thin oxide and 3.6 V for thick oxide, over the
function testbench at ff_hot with vq = 3.3 V. The five drawn cells are simulated from their extracted netlists
and the rest of the channel from its schematic. It was made by

    signoff sim signoff/bhiqa.toml function --corner ff_hot --at vq=3.3 --out /tmp/stress
    python3 tools/device_stress.py /tmp/stress/spec/function/ff_hot_vq_3.3 --most 60

which reruns the deck's transient with every node saved. The last column adds up the time that any pair of the
device spends over the limit in the 470 ns run, which holds about 15 switching events of each latch.

The largest thick-oxide voltage is 3.415 V (the reset nMOS, gate to drain), below 3.6 V, and hlshift's nodes stay
within 0.1 V of their rails. 41 of the 420 MOS exceed 1.45 V, all thin oxide. Thirty of them are in the kit's
delay cells (sg13g2_dlygate4sd3_1, the five cells that delay the reset of L1 by Gate), whose own internal nodes
go about 0.19 V past the rails, to at most 1.51 V. The other eleven reach at most 1.49 V: the pMOS gates on L4's
armedb, which still dips below ground, a few kit gates and the range switch of the hold-off cell. These are listed
as open in `signoff/pending`.

The own latch was changed twice against this record, as `doc/notes/channel.md` describes. Before, 46 of 412
devices were over, at most 1.58 V (L4's armedb 0.26 V below ground, and the floating middle node of each latch's
set stack). With the pMOS gated by q at the output, 43 were over. With keepers on the inner nodes, 41 are over.

| device | model | largest (V) | pair | limit (V) | over the limit (ps) |
|---|---|---|---|---|---|
| xdut.xgatelate2.xp2 | sg13_lv_pmos | 1.509 | gs | 1.45 | 652 |
| xdut.xgatelate2.xp1 | sg13_lv_pmos | 1.509 | ds | 1.45 | 194 |
| xdut.xgatelate4.xp2 | sg13_lv_pmos | 1.509 | gs | 1.45 | 668 |
| xdut.xgatelate4.xp1 | sg13_lv_pmos | 1.509 | ds | 1.45 | 189 |
| xdut.xgatelate3.xp2 | sg13_lv_pmos | 1.508 | gs | 1.45 | 667 |
| xdut.xgatelate3.xp1 | sg13_lv_pmos | 1.508 | ds | 1.45 | 189 |
| xdut.xgatelate5.xp2 | sg13_lv_pmos | 1.507 | gs | 1.45 | 659 |
| xdut.xgatelate5.xp1 | sg13_lv_pmos | 1.507 | ds | 1.45 | 182 |
| xdut.xgatelate4.xn2 | sg13_lv_nmos | 1.507 | gs | 1.45 | 622 |
| xdut.xgatelate4.xn1 | sg13_lv_nmos | 1.507 | ds | 1.45 | 286 |
| xdut.xgatelate5.xn2 | sg13_lv_nmos | 1.506 | gs | 1.45 | 646 |
| xdut.xgatelate5.xn1 | sg13_lv_nmos | 1.506 | ds | 1.45 | 274 |
| xdut.xgatelate2.xn2 | sg13_lv_nmos | 1.505 | gs | 1.45 | 664 |
| xdut.xgatelate2.xn1 | sg13_lv_nmos | 1.505 | ds | 1.45 | 253 |
| xdut.xgatelate3.xn2 | sg13_lv_nmos | 1.505 | gs | 1.45 | 677 |
| xdut.xgatelate3.xn1 | sg13_lv_nmos | 1.505 | ds | 1.45 | 288 |
| xdut.xgatelate1.xn2 | sg13_lv_nmos | 1.499 | gs | 1.45 | 539 |
| xdut.xgatelate1.xn1 | sg13_lv_nmos | 1.499 | ds | 1.45 | 286 |
| xdut.xgatelate1.xp2 | sg13_lv_pmos | 1.496 | gs | 1.45 | 640 |
| xdut.xgatelate1.xp1 | sg13_lv_pmos | 1.496 | ds | 1.45 | 165 |
| xdut.xhold.xn0 | sg13_lv_nmos | 1.491 | ds | 1.45 | 8446 |
| xdut.xholdoff.xm7 | sg13_lv_nmos | 1.489 | gd | 1.45 | 346 |
| xdut.xl4.xm10 | sg13_lv_pmos | 1.485 | gb | 1.45 | 80 |
| xdut.xpass.xp2 | sg13_lv_pmos | 1.485 | gb | 1.45 | 80 |
| xdut.xcommand.xp1 | sg13_lv_pmos | 1.477 | ds | 1.45 | 293 |
| xdut.xr4.xp1 | sg13_lv_pmos | 1.477 | ds | 1.45 | 1095 |
| xdut.xgatelate5.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 451 |
| xdut.xgatelate4.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 456 |
| xdut.xgatelate4.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 424 |
| xdut.xgatelate5.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 458 |
| xdut.xgatelate3.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 494 |
| xdut.xgatelate3.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 502 |
| xdut.xgatelate2.xn3 | sg13_lv_nmos | 1.474 | gs | 1.45 | 484 |
| xdut.xgatelate2.xp3 | sg13_lv_pmos | 1.474 | gd | 1.45 | 474 |
| xdut.xgatelate1.xn3 | sg13_lv_nmos | 1.474 | gs | 1.45 | 513 |
| xdut.xgatelate1.xp3 | sg13_lv_pmos | 1.473 | gd | 1.45 | 513 |
| xdut.xreset2.xp2 | sg13_lv_pmos | 1.457 | ds | 1.45 | 1012 |
| xdut.xl1.xm14 | sg13_lv_pmos | 1.453 | gd | 1.45 | 257 |
| xdut.xl3.xm14 | sg13_lv_pmos | 1.452 | gd | 1.45 | 128 |
| xdut.xl1.xm10 | sg13_lv_pmos | 1.452 | ds | 1.45 | 202 |
