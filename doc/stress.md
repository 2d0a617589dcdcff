# Device voltages at ff_hot, vq = 3.3 V

The table lists every MOS of the channel whose largest voltage between two terminals (gate-source, gate-drain,
drain-source, gate-body) comes closest to its limit, 1.45 V for thin oxide and 3.6 V for thick oxide, over the
function testbench at ff_hot with vq = 3.3 V. The five drawn cells are simulated from their extracted netlists
and the rest of the channel from its schematic. It was made at commit 7f551a5 by

    signoff sim signoff/bhiqa.toml function --corner ff_hot --at vq=3.3 --out /tmp/stress_now
    python3 tools/device_stress.py /tmp/stress_now/spec/function/ff_hot_vq_3.3 --most 60

which reruns the deck's transient with every node saved. The last column adds up the time that any pair of the
device spends over the limit in the 470 ns run, which holds about 15 switching events of each latch.

The largest thick-oxide voltage is 3.415 V (the reset nMOS, gate to drain), below 3.6 V, and hlshift's nodes stay
within 0.1 V of their rails. 46 of the 412 MOS exceed 1.45 V, all thin oxide, and they are of three kinds. The
outputs of the own set-reset latch (L4's armedb, and the inputs it drives) dip below ground when its reset input
switches, from the channel charge of the series pMOS that the reset inverter turns on, which takes the pMOS gates
on armedb to 1.58 V from their bodies. The floating middle node of the latch's nMOS set stack is left about 0.18 V
below ground by the charge of the device that turns off, so the device above it holds up to 1.5 V for
nanoseconds. The kit's delay cells (sg13g2_dlygate4sd3_1) show the same 0.19 V excursions on their own internal
nodes. These are listed as open in `signoff/pending`.

| device | model | largest (V) | pair | limit (V) | over the limit (ps) |
|---|---|---|---|---|---|
| xdut.xl4.xm10 | sg13_lv_pmos | 1.583 | gb | 1.45 | 466 |
| xdut.xpass.xp2 | sg13_lv_pmos | 1.583 | gb | 1.45 | 466 |
| xdut.xgatelate2.xp2 | sg13_lv_pmos | 1.510 | gs | 1.45 | 659 |
| xdut.xgatelate2.xp1 | sg13_lv_pmos | 1.510 | ds | 1.45 | 209 |
| xdut.xgatelate3.xp2 | sg13_lv_pmos | 1.508 | gs | 1.45 | 627 |
| xdut.xgatelate3.xp1 | sg13_lv_pmos | 1.508 | ds | 1.45 | 188 |
| xdut.xgatelate4.xp2 | sg13_lv_pmos | 1.507 | gs | 1.45 | 672 |
| xdut.xgatelate4.xp1 | sg13_lv_pmos | 1.507 | ds | 1.45 | 190 |
| xdut.xgatelate5.xp2 | sg13_lv_pmos | 1.507 | gs | 1.45 | 658 |
| xdut.xgatelate5.xp1 | sg13_lv_pmos | 1.507 | ds | 1.45 | 192 |
| xdut.xgatelate4.xn2 | sg13_lv_nmos | 1.506 | gs | 1.45 | 649 |
| xdut.xgatelate4.xn1 | sg13_lv_nmos | 1.506 | ds | 1.45 | 294 |
| xdut.xgatelate5.xn2 | sg13_lv_nmos | 1.506 | gs | 1.45 | 631 |
| xdut.xgatelate5.xn1 | sg13_lv_nmos | 1.506 | ds | 1.45 | 265 |
| xdut.xgatelate2.xn2 | sg13_lv_nmos | 1.504 | gs | 1.45 | 608 |
| xdut.xgatelate2.xn1 | sg13_lv_nmos | 1.504 | ds | 1.45 | 253 |
| xdut.xgatelate3.xn2 | sg13_lv_nmos | 1.502 | gs | 1.45 | 652 |
| xdut.xgatelate3.xn1 | sg13_lv_nmos | 1.502 | ds | 1.45 | 275 |
| xdut.xgatelate1.xn2 | sg13_lv_nmos | 1.499 | gs | 1.45 | 536 |
| xdut.xgatelate1.xn1 | sg13_lv_nmos | 1.499 | ds | 1.45 | 262 |
| xdut.xl3.xm6 | sg13_lv_nmos | 1.497 | ds | 1.45 | 4492 |
| xdut.xgatelate1.xp2 | sg13_lv_pmos | 1.495 | gs | 1.45 | 600 |
| xdut.xgatelate1.xp1 | sg13_lv_pmos | 1.495 | ds | 1.45 | 163 |
| xdut.xl4.xm6 | sg13_lv_nmos | 1.495 | ds | 1.45 | 8314 |
| xdut.xhold.xn0 | sg13_lv_nmos | 1.495 | ds | 1.45 | 9024 |
| xdut.xl1.xm6 | sg13_lv_nmos | 1.495 | ds | 1.45 | 8387 |
| xdut.xholdoff.xm7 | sg13_lv_nmos | 1.488 | gd | 1.45 | 365 |
| xdut.xl1.xm10 | sg13_lv_pmos | 1.482 | ds | 1.45 | 1517 |
| xdut.xl3.xm10 | sg13_lv_pmos | 1.482 | ds | 1.45 | 1680 |
| xdut.xcommand.xp1 | sg13_lv_pmos | 1.476 | ds | 1.45 | 284 |
| xdut.xgatelate2.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 531 |
| xdut.xgatelate4.xn3 | sg13_lv_nmos | 1.475 | gs | 1.45 | 484 |
| xdut.xgatelate2.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 531 |
| xdut.xgatelate4.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 490 |
| xdut.xgatelate3.xp3 | sg13_lv_pmos | 1.475 | gd | 1.45 | 502 |
| xdut.xgatelate3.xn3 | sg13_lv_nmos | 1.475 | gd | 1.45 | 495 |
| xdut.xgatelate5.xn3 | sg13_lv_nmos | 1.474 | gs | 1.45 | 461 |
| xdut.xgatelate5.xp3 | sg13_lv_pmos | 1.474 | gd | 1.45 | 476 |
| xdut.xgatelate1.xn3 | sg13_lv_nmos | 1.473 | gs | 1.45 | 395 |
| xdut.xr4.xp1 | sg13_lv_pmos | 1.473 | ds | 1.45 | 1090 |
