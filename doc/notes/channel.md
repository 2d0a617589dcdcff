# Channel logic

The channel's low-side logic is built from kit standard cells and the own `srlatch` cell (L1, L3 and three more
latches, L4, L5 and L6). Each set-reset latch is reset-dominant. The quench command is qcmd = gate + Q1·!Eq·!L6.

| latch | set | reset | drives |
|---|---|---|---|
| L1 | det while armed and gate low (NOR3 of det, hold and gate) | Q3 + gate delayed by about 1.5 ns | count, hold-off input, pass, clamp |
| L2 (lvlshift) | (qcmd + !det)·reset_off·qoff | !qcmd·!qoff | quench driver |
| L3 | qoff·seen | Er + gate | reset driver, reset delay, L1 reset |
| L4 (armed) | Q3 | !qoff + gate | pass = !Q1·!gate·armed |
| L5 (seen) | !qoff | Q3 | L3 set |
| L6 (gate_seen) | gate | armed | quench command |

The clamp is hold = Q1 + Q3 + gate + !armed + !reset_off, where reset_off comes from the reset driver and is high
once its input is low and the reset nMOS gate is below the trip point of a NOR, so the channel is armed only with
the reset nMOS off.

L2 works by handshake with the high side. Its set is asserted only while the reset nMOS and the quench are both
reported off, and its reset only while the quench is not commanded and is reported on, so each hv pull-down of the
translator acts until hlshift reports the new state and then stops, and retries for as long as command and state
differ. A detection sets L2 directly through an AOI gate, one gate after det, while L1 keeps qcmd asserted for the
hold-off. L5 and the qoff term in the reset of L2 make the rest of the handshake. The quench pMOS is commanded
off only after hlshift has reported it on, and the reset nMOS is turned on only after hlshift has reported it off
since that report. Every quench phase therefore ends in exactly one reset, however short the gate pulse that
started it.

Gate blocks the set of L1 at once, through set1 and through the clamp, but clears L1 only after eighteen kit delay
cells (sg13g2_dlygate4sd1_1). A photon detected just before gate rises therefore still gives a full count pulse,
at least 1.45 ns wide at ff_hot and 3.46 ns at ss_cold in the gate bench, and a gate rising later in a count still
ends it early. L6 records that gate has been high since the channel was last armed and takes Q1 out of the
quench command, so gate falling ends the quench at once, even while the delayed gate has not yet cleared L1.
L6 is reset by armed, and until then the clamp keeps any photon from setting L1.

The own latch computes qb = !((s·!r) + q) and q = !(r + qb). In each series pull-up the device on the output
side is the one whose gate changes last (q for qb, qb for q), so the edges of s and of the inverted reset reach only
the inner node. Each inner node of a series stack that can float has a keeper, a 0.15 um / 4 um device with its gate
at the opposite rail (M13 for the set stack, M14 for the reset pull-up), which returns it to its rail after the
channel charge of the device that turns off has kicked it past that rail. The keepers are too weak to upset the
reset dominance, and they carry current only while set and reset are asserted together.

## Design failures

The first integration at tt never left the start-up gate window. The low-side latch of hlshift is set by edge
pulses, and the operating point left it metastable (both nodes near 0.58 V), so qoff never rose when the quench
turned off and L3 was never set. A level feed (M33, an sg13_hv_pmos of 0.3 um / 0.4 um that conducts only while
the quench is on) now drives the sensing diode, and the latch pMOS are weakened to 0.15 um / 1 um so that the feed
overpowers them. The latch is then defined at the operating point and at power-up with gate high, and it recovers
if it ever misses an edge. The feed draws 2.5 to 10 uA from vqd while the quench is on and nothing otherwise.

The rising edge of qoff first set L3 through a pulse of three inverters and an AND gate. The pulse was about
60 ps wide and reached 0.18 V at the latch input, so L3 never set. The pulse generator is replaced by L5, which
makes the set of L3 a level that clears itself once the reset starts.

A 1 ns gate pulse left the channel stuck with the quench pMOS on. The reset of L2 arrived about 0.9 ns after its
set, inside the set pulse of the edge-pulsed translator, and the latch stayed set. Holding the reset of L2 until
qoff has fallen (the handshake above) fixed it. The same run then showed the clamp released and the pass switch on
for about 1 ns after the gate pulse while the anode was still rising under the quench, because the armed state was
still taken from qoff. L4 is therefore cleared by gate as well, and L3 takes its set from L5.

A photon 0.2 to 0.7 ns before gate rose gave a runt count pulse (0 ns above 90% of vdd at tt in the gate bench),
because L1 was set by det and reset by gate almost together. The reset of L1 by gate is now delayed, and the narrowest
count pulse in the gate bench is 1.65 ns at tt.

A photon at the armed instant was counted 0.73 ns late at tt (arm_photon bench), because the clamp was released while
the slowly turned-off reset nMOS still conducted and drained the avalanche current. The clamp now waits for
reset_off, and the reset driver turns off in about 0.3 ns with an antiphase dummy that cancels its charge (see the
rdrv note). The shift is now 3 ps at tt.

The design review of this logic found two more races. A photon 0 to 0.1 ns after gate rose could set L1, because
only the clamp blocked the set and it lags gate by two gates. Gate now enters set1 directly. Gate rising during a
reset cleared L3 and let L2 set at once while the reset nMOS still conducted, so both thick-oxide switches were on
together. L2's set now waits for reset_off instead of !Q3.

The whole channel had no operating point at ss_cold with vq = 1.5 V or 3.3 V (singular matrix, every node NaN).
Replacing single devices by ideal ones showed the cause: the sense cell's rhigh feed from vqd to vpass, whose
terminal-to-body voltage is beyond the range of the kit's resistor model. The feed is gone with the vpass pump.
The pump's ring oscillator has no stable DC point, and with it the operating point failed again at tt and ss_cold,
whatever the gmin, source-stepping or iteration options. Every run therefore finds its operating point as a 400 ns
transient from zero with the supplies ramped over 100 ns (`optran 0 0 0 500p 400n 100n` in the configurations'
`[spice] init`), which is a power-up ending in the gated state, since every bench holds Gate high at its start. The
outcome depends on the transient's step. With 0.1 ns or 1 ns steps one of 36 channel and sense decks still failed,
each a different one, and with 0.5 ns steps all of them converged, so a new deck that fails there is a known risk of
this setting. The sense cell's own benches start with their supplies at 0 V and take the plain operating point
(`optran 1 1 1 ...` in their control blocks), because the power-up transient failed in 3 of their 15 runs at the
crossings.

The gate and function testbenches printed 0 gated counts and 0 count errors for a channel that never armed: the
first-cut channel at ss, -20 C with bcs passives stuck with the quench on and still passed the gate bench's count.
Every measure of a window now starts from a sentinel of 1 s, so a window that never arms reads as about 10^9 ns,
and gated_counts reads 1000 unless both armed photons of the bench are counted. The function bench's photon meant
for the hold-off came 4 ns after a count with a short-range hold-off of 2.2 ns at ff, -20 C, 1.32 V, and fell in
the reset. It now comes 4 ns into a long-range hold-off, which is at least 9.8 ns at every corner and crossing.

At ff_hot with vq = 3.3 V, the outputs and inner nodes of the own latch went past the rails when it switched, and
46 thin-oxide devices of the channel saw more than 1.45 V (`doc/stress.md`). The output armedb of L4 dipped below
ground as the inverted reset fell, through the gate-drain capacitance of the pMOS that it turns on, because that
pMOS sat at the output. With the pMOS gated by q at the output instead, the pMOS gates on armedb saw 1.50 V from
their bodies against 1.58 V (43 devices over, `signoff sim signoff/bhiqa.toml function --corner ff_hot --at
vq=3.3` with `tools/device_stress.py`). The keepers then took the set-stack devices of L1, L3 and L4 from 1.50 V
to below 1.45 V, which left 41 devices over. Thirty of them are in the kit's delay cells, at most 1.51 V, and
the other eleven reach at most 1.49 V.

The five longer kit delay cells (sg13g2_dlygate4sd3_1) first used for the Gate delay of L1 kicked their own inner
nodes about 0.2 V past the rails at ff_hot, which put 30 of their devices over 1.45 V. Eighteen of the shortest
delay cells give the same delay with their inner nodes within 0.08 V of the rails (`doc/stress.md`).

The eighteen delay cells are a third of the channel's transistors, and every whole-channel simulation evaluates
them at every step (the channel testbench at tt took 85 CPU s without them against 122 s). Two smaller Gate delays
were tried and dropped. An RC between two kit inverters (rhigh 0.5 um by 21 um, 25 fF of cap_cmim) matched the
chain's 1.4 ns at ff_hot but swallowed a 1 ns Gate pulse, so a count, and with a long hold-off the quench, outlasted
it: gate to armed in the gate bench went from 5.77 to 7.28 ns at tt. Clearing L1 once Gate had been seen and the
count was an RC delay old kept the pulse but, with the RC's spread of 2.6 from ff_hot to ss_cold, took gate to
armed in a 1 ns window 0.5 ns after a photon to 11.87 ns at ss_cold and vq 3.3 V (`doc/design_review.rst`, G1 to
G3).

After a 1 ns Gate pulse rising 1 ns after a counted photon, Gate falling to armed took 10.11 ns at ss_cold with
vq = 2.5 V in the gate bench, against a limit of 10 ns. Q1 held the quench command until the delayed gate cleared
L1, about 2.8 ns after Gate fell at the slow corners, and only then did the quench turn off and the reset start.
The bench's only 1 ns window had its photon 0.5 ns before Gate rose, inside the Gate setup time at ss_cold, so that
photon was never counted and the window armed in 7.7 ns. The bench now also has a 1 ns window 1 ns after a photon
that must be counted. L6 was tried in three forms. Set by gate·Q1 and reset by !Q1, it loaded q1b, delayed the
count by 38 to 78 ps and put two more devices over 1.45 V at ff_hot with vq = 3.3 V. Reset by Q3, it was dropped
unbuilt, because a Gate runt that set it without starting a quench would leave it set into the next count, which
would then get no hold-off. Reset by armed, it is the form built. In the gate bench at ss_cold the new window
now arms in 7.46 ns, and the slowest window, the 1 ns pulse without a counted photon, in 8.07 ns, with the
narrowest count pulse 1.45 ns at ff_hot and 3.46 ns at ss_cold (`signoff sim signoff/bhiqa.toml gate --corner
tt,ss_cold,ff_hot`). The function testbench at vq = 3.3 V puts 11 of 540 devices over a limit at ff_hot and 15
at ff, -20 C, 1.32 V, against 12 and 15 of 524 before (`doc/stress.md`).
