# Channel logic

The channel's low-side logic is built from kit standard cells and the own `srlatch` cell (L1, L3 and two more
latches, L4 and L5). Each set-reset latch is reset-dominant. The quench command is qcmd = gate + Q1·!Eq.

| latch | set | reset | drives |
|---|---|---|---|
| L1 | det while armed (NOR of det and hold) | Q3 + gate | count, hold-off input, pass, clamp |
| L2 (lvlshift) | qcmd·!Q3 | !qcmd·!qoff | quench driver |
| L3 | qoff·seen | Er + gate | reset driver, reset delay, L1 reset |
| L4 (armed) | Q3 | !qoff + gate | pass = !Q1·!gate·armed, clamp = Q1 + Q3 + gate + !armed |
| L5 (seen) | !qoff | Q3 | L3 set |

L5 and the qoff term in the reset of L2 form a handshake with the high side. The quench pMOS is commanded off
only after hlshift has reported it on, and the reset nMOS is turned on only after hlshift has reported it off
since that report. Every quench phase therefore ends in exactly one reset, and both translators always see a whole
on and off cycle, however short the gate pulse that started it.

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
