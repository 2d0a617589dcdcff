# Device voltages at ff_hot, vq = 3.3 V

The table lists every MOS of the channel whose largest voltage between two terminals (gate-source, gate-drain,
drain-source, gate-body) comes closest to its limit, 1.45 V for thin oxide and 3.6 V for thick oxide, over the
function testbench at ff_hot with vq = 3.3 V. It is schematic with estimated wire loads, and it was made by

    signoff sim signoff/bhiqa.toml function --corner ff_hot --at vq=3.3 --out /tmp/stress
    python3 tools/device_stress.py /tmp/stress/spec/function/ff_hot_vq_3.3 --most 40

which reruns the deck's transient with every node saved. The last column adds up the time that any pair of the
device spends over the limit in the 470 ns run, which holds about 15 switching events of each latch.

The largest thick-oxide voltage is 3.41 V (the reset nMOS, gate to drain), below 3.6 V, and hlshift's nodes now
stay within 0.1 V of their rails. 46 of the 333 MOS exceed 1.45 V, all thin oxide, and they are of three kinds. The
outputs of the own set-reset latch (L4's armedb, and the inputs it drives) dip about 0.22 V below ground when its
reset input switches, from the channel charge of the series pMOS that the reset inverter turns on. The floating
middle node of the latch's nMOS set stack is left about 0.18 V below ground by the charge of the device that turns
off, so the device above it holds up to 1.5 V for nanoseconds. The kit's delay cells (sg13g2_dlygate4sd3_1) show
the same 0.19 V excursions on their own internal nodes. These are listed as open in `signoff/pending`.

| device | model | largest (V) | pair | limit (V) | over the limit (ps) |
|---|---|---|---|---|---|
| xdut.xl4.xm10 | sg13_lv_pmos | 1.552 | gb | 1.45 | 425 |
| xdut.xpass.xp2 | sg13_lv_pmos | 1.552 | gb | 1.45 | 425 |
| xdut.xgatelate2.xp2 | sg13_lv_pmos | 1.512 | gs | 1.45 | 687 |
| xdut.xgatelate2.xp1 | sg13_lv_pmos | 1.512 | ds | 1.45 | 189 |
| xdut.xgatelate3.xp2 | sg13_lv_pmos | 1.509 | gs | 1.45 | 698 |
| xdut.xgatelate3.xp1 | sg13_lv_pmos | 1.509 | ds | 1.45 | 198 |
| xdut.xgatelate4.xp2 | sg13_lv_pmos | 1.508 | gs | 1.45 | 687 |
| xdut.xgatelate4.xp1 | sg13_lv_pmos | 1.508 | ds | 1.45 | 191 |
| xdut.xgatelate3.xn2 | sg13_lv_nmos | 1.507 | gs | 1.45 | 672 |
| xdut.xgatelate3.xn1 | sg13_lv_nmos | 1.507 | ds | 1.45 | 284 |
| xdut.xgatelate5.xp2 | sg13_lv_pmos | 1.507 | gs | 1.45 | 661 |
| xdut.xgatelate5.xp1 | sg13_lv_pmos | 1.507 | ds | 1.45 | 192 |
| xdut.xgatelate5.xn2 | sg13_lv_nmos | 1.507 | gs | 1.45 | 622 |
| xdut.xgatelate5.xn1 | sg13_lv_nmos | 1.507 | ds | 1.45 | 271 |
| xdut.xgatelate4.xn2 | sg13_lv_nmos | 1.506 | gs | 1.45 | 648 |
| xdut.xgatelate4.xn1 | sg13_lv_nmos | 1.506 | ds | 1.45 | 272 |
| xdut.xgatelate2.xn2 | sg13_lv_nmos | 1.505 | gs | 1.45 | 676 |
| xdut.xgatelate2.xn1 | sg13_lv_nmos | 1.505 | ds | 1.45 | 294 |
| xdut.xgatelate1.xn2 | sg13_lv_nmos | 1.499 | gs | 1.45 | 531 |
| xdut.xgatelate1.xn1 | sg13_lv_nmos | 1.499 | ds | 1.45 | 280 |
| xdut.xl1.xm6 | sg13_lv_nmos | 1.498 | ds | 1.45 | 8485 |
| xdut.xl4.xm6 | sg13_lv_nmos | 1.496 | ds | 1.45 | 8320 |
| xdut.xgatelate1.xp2 | sg13_lv_pmos | 1.495 | gs | 1.45 | 638 |
| xdut.xgatelate1.xp1 | sg13_lv_pmos | 1.495 | ds | 1.45 | 165 |
| xdut.xhold.xn0 | sg13_lv_nmos | 1.495 | ds | 1.45 | 8957 |
| xdut.xl3.xm6 | sg13_lv_nmos | 1.494 | ds | 1.45 | 4473 |
| xdut.xholdoff.xm7 | sg13_lv_nmos | 1.485 | gd | 1.45 | 346 |
| xdut.xl1.xm10 | sg13_lv_pmos | 1.482 | ds | 1.45 | 1496 |
| xdut.xl3.xm10 | sg13_lv_pmos | 1.482 | ds | 1.45 | 1821 |
| xdut.xcommand.xp1 | sg13_lv_pmos | 1.476 | ds | 1.45 | 284 |
| xdut.xgatelate2.xn3 | sg13_lv_nmos | 1.476 | gs | 1.45 | 512 |
| xdut.xgatelate2.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 503 |
| xdut.xgatelate5.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 484 |
| xdut.xgatelate4.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 489 |
| xdut.xgatelate5.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 527 |
| xdut.xgatelate4.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 531 |
| xdut.xgatelate3.xn3 | sg13_lv_nmos | 1.474 | gs | 1.45 | 481 |
| xdut.xgatelate3.xp3 | sg13_lv_pmos | 1.474 | gd | 1.45 | 481 |
| xdut.xgatelate1.xn3 | sg13_lv_nmos | 1.473 | gs | 1.45 | 483 |
| xdut.xgatelate1.xp3 | sg13_lv_pmos | 1.473 | gd | 1.45 | 483 |
