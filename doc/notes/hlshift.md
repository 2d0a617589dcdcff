# High-to-low translator

The high-to-low translator (`hlshift`) reports the state of the quench gate to the low side as `qoff`, high when
`in` (the quench gate) is at vqd and low when it is at vql. Edge pulses make both transitions fast, and a small level feed
holds the state while the quench is on. On the high side, M1 and M2 form an inverter with a high trip point, so the quench is only
reported off with `in` close to vqd. Three inverters loaded by the MIM capacitors C3 and C4 delay that state, and
two NAND gates turn each edge into a low pulse on `on_pulse` or `off_pulse`, 250 ps long at ff_hot and 650 ps at
ss_cold. Each pulse turns on an sg13_hv_pmos (M19, M20) that drives current from vqd into a diode-connected lv nMOS
on the low side. The diode node cannot rise much above 1 V, and its mirror (gain 4) pulls one side of a low-side
latch down. `qoff` is buffered from the latch. M25 and M26 empty the other diode node, so a late tail of one pulse
cannot hold the latch against the next.

| port | direction | function |
|---|---|---|
| in | input, vql to vqd | quench gate |
| qoff | output, 0 to vdd | high when the quench pMOS is off |
| vqd, vql | supply | high-side domain |
| vpass | supply | not used, kept for the channel's interface |
| vdd, vss | supply | low-side logic supply and ground |

| device | size | reason |
|---|---|---|
| M1, M2 | 1 um, 0.3 um | high trip point, off is reported with the quench pMOS nearly off |
| M19, M20 | sg13_hv_pmos 6 um / 0.4 um | about 40 uA at ss_cold with 1.08 V of gate drive |
| M21, M23 | 0.5 um | diodes, keep the sensed node below vdd |
| M22, M24 | 2 um | mirrors, beat the latch pMOS |
| C3, C4 | 2 um square cap_cmim | set the pulse length |
| M27, M29 | 0.15 um / 1 um | weak latch, so that the mirrors and the level feed overpower it |
| M33 | sg13_hv_pmos 0.3 um / 0.4 um | level feed while the quench is on, 2.5 to 10 uA |

The sensed nodes reached at most 1.08 V at ff_hot with vq = 3.3 V, below vdd. When a pulse ends, the gate charge of
M19 or M20 takes the sensed node about 0.19 V below ground at ff_hot, which does not forward-bias the diode
junction. The translator is measured in `benches/lvlshift.spice` (qoff_delay_ns).

The latch is also fed by level while the quench is on. M33 conducts from vqd into the on diode whenever the
quench gate is low, so the latch reports the quench on at the operating point, at power-up with gate high, and
after any missed edge. The feed draws nothing while the quench is off, which is most of the time.

## Design failures

The first version sensed `in` with one hv pMOS into a cascode at vpass and a static lv sink. qoff rose about 1.8 ns
after the quench gate had reached vqd at tt, because the sink had to drain the hv drain node down from vqd through
the cascode. A stronger sink would draw current through every hold-off, and at ss_cold it would also overpower the
hv pMOS, which gives only about 7 uA per um at 1.08 V of gate drive.

Pulses through cascodes at vpass did not flip the low-side latch at ss_cold. At tt the flipped node rose 90 mV
above vdd, because the cascode source drifts up to vpass minus a subthreshold gate voltage once its current stops.
The hv pMOS now drives the diodes directly, so vpass is not needed.

The delay inverters first had 0.5 um gates. Their channel charge, drawn from the output as the pMOS turned on,
kicked `delay1` 0.18 V below vql. Minimum-length inverters with MIM loads keep every high-side node within 0.1 V of
vql.
