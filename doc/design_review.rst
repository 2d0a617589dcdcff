Design review
=============

The design review of the channel architecture, held before any circuit existed, and a second reading of the
architecture found the cases below (DR1 to DR10, then R1 to R3). Runs of the first channel beyond its three
corners then found F1 to F8, and the change that fixes them (vpass from a pump on vdd, a level-driven L2 set and
reset by handshake with hlshift, a direct detection path, a delayed Gate reset of L1, arming after the reset nMOS
is reported off) was read by one reviewer who had only the specification, the plan and the change, which found
R4 to R9. The table keeps each finding with the fix taken and the run that covers it. Figures are from the
schematic with estimated wire loads (``signoff sim signoff/bhiqa.toml BENCH --corner tt,ss_cold,ff_hot``, and
``signoff sim signoff/crossings.toml BENCH`` for the crossings), except for L1 to L4, which come from drawing the
core and name their runs. A finding whose run fails is marked open.

H1 to H10 came from a later review of the built channel, and the runs that answer them are named in each row. Two
changes proposed for them were read by one reviewer each before they were built: a vpass pump that idles between
counts (P1 to P5), a Gate clear of L1 timed from the count's age (G1 to G3) and a power-on reset (Q1 to Q4).
The first two were withdrawn, the pump after its drawn cell failed arm_shift and the Gate clear on G1. The
power-on reset was built to the review's findings but is not in the channel yet (H10).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result now
   * - DR1
     - Pass switch gated at vdd. At ss_cold the sense node stops near 0.2 V, below any lv trip point, and no
       avalanche is detected.
     - high
     - Pass gate driven to vpass, vdd plus the V_GS of a diode-connected sg13_hv_nmos replica fed from vqd.
       Ratioed inverter with a long-channel input for a low trip point.
     - ``sense`` bench, rows sense_margin and sense_headroom at vq 1.5, 2.5 and 3.3 V: margin 0.792, 0.622 and
       0.984 V at vq 2.5 V (tt, ss_cold, ff_hot), worst 0.597 V at ss_cold and vq 1.5 V; headroom worst 79 mV at
       ss_cold and vq 3.3 V. vpass now comes from the pump on vdd (F3). Met. The planted fault that drives the pass
       gate from vdd fails sense_margin.
   * - DR2
     - Gate window with no photon. L2 is never reset, the quench pMOS stays on while the reset nMOS turns on
       against it, and the channel never arms.
     - high
     - qcmd = gate + Q1·!Eq drives L2. L3 is set by qoff once L5 has seen the quench reported on, so every quench
       ends in exactly one reset.
     - ``gate`` bench, every window: gate to armed at most 4.88, 6.94 and 3.37 ns (tt, ss_cold, ff_hot), no gated
       count. vq_charge_ratio of the channel bench 0.85, 0.82 and 0.88. Met.
   * - DR3
     - Translator with hv pMOS series clamps gated at vql. The falling node stops 0.76 V above vql at ss_cold, so
       L2 never sets.
     - high
     - No series clamps. Level-driven hv nMOS pull-downs feed pMOS mirrors that lift one side of a full
       cross-coupled lv latch between vqd and vql, whose nMOS hold the other side at vql (first edge-pulsed, see F2).
     - ``lvlshift`` bench at every corner and crossing with vq 1.5, 2.5 and 3.3 V (in CI): low_error_v at most
       2.4 mV, floor_margin_v at least 39 mV. Met.
   * - DR4
     - Reset nMOS sized as a 900 ohm switch saturates near 0.16 mA at ss_cold and needs about 10 ns.
     - high
     - 48 um / 0.45 um sg13_hv_nmos, sized for saturation current.
     - ``rdrv`` bench, reset_discharge: 0.96, 1.74 and 0.68 ns (at most 2.5), 1.91 ns at ss, 85 C, 1.08 V. Met.
   * - DR5
     - Gate rising 10 ns into a 30 ns hold-off and falling later gives a second count.
     - high
     - L1 is reset by gate as well as Q3, and count is Q1 without gating.
     - ``gate`` bench, gate rising 2 ns after a photon, and ``function`` window at 180 ns: exactly one count at
       tt, ss_cold and ff_hot (gated_counts 0, function 0 count errors).
   * - DR6
     - A reset copied from the hold-off cell lasts microseconds at ctrlr = vdd, and a photon in reset then holds
       about 1 mA in the diode.
     - high
     - Separate reset cell with a floor current.
     - ``rdelay`` bench, reset_max: 9.61, 15.15 and 6.74 ns (at most 30), met. ``function``: a photon in a long
       reset, or just after it, is counted once at every corner. The diode current after that count was not
       measured.
   * - DR7
     - Reset from the hold-off cell gives 9.7 ns at ss_cold, so dead time is 21.5 ns.
     - high
     - rdelay with about 0.1 pF. Hold-off pMOS sized for about 30 uA at ss_cold.
     - ``rdelay`` reset_min: 1.36, 2.24 and 0.92 ns (at most 2.5). ``holdoff`` short_min: 3.62, 6.05 and 2.34 ns
       (at most 10). Dead time 8.17, 13.41 and 5.56 ns, gate to armed 4.88, 6.94 and 3.37 ns. Met.
   * - DR8
     - Two planted faults could not fail their rows.
     - medium
     - Project row vq_charge at every corner. The clamp fault is replaced by the pass gate driven from vdd.
     - vq_charge_ratio 0.85, 0.82 and 0.88 (at most 1.5). Met. The pass-gate fault fails sense_margin. The overlap
       fault (L3 set without waiting for qoff) raised the ratio only to 0.94 at tt, so it was replaced by a slip in
       the latch logic (count gated by Gate, L1 held by Q3 alone), which gated_counts catches, and the hold-off
       charger drawn twice as long is planted and fails holdoff_30_setting.
   * - DR9
     - Reset nMOS turn-off kicks the anode 45 to 75 mV below ground.
     - medium
     - First a weak last-stage nMOS that turned the reset nMOS off over about 2 ns. Now a fast turn-off with a
       32 um dummy in antiphase that takes back the charge (F5).
     - ``channel`` bench, reset_kick: 9.5, 9.0 and 11.4 mV (at most 30). Met.
   * - DR10
     - Onset to quench gate mid-swing must fit in about 1.2 ns at ss_cold, or the 3 ns quench edge is lost.
     - medium
     - Direct detection path to L2, level-driven translator, skewed driver and an 80 um quench pMOS (F7).
     - ``channel`` quench_gate_ns 0.67, 0.87 and 0.57 ns, project row quench_gate (at most 1.2 ns). Met.
   * - R1
     - At vq = vqd = 1.5 V the vpass bias fed from vqd cannot reach vdd plus one hv V_GS, so the sense node stops
       low and the detection margin is lost.
     - high
     - vpass from a regulated charge pump on vdd (F3).
     - ``sense`` at vq = 1.5 V: margin 0.765, 0.597 and 0.952 V, and ``sense_train`` at 10 Mcounts/s: 0.426,
       0.369 and 0.496 V (tt, ss_cold, ff_hot). Met.
   * - R2
     - After a gate window, qoff rises before the reset starts, so the clamp releases and the pass switch turns
       on with the anode still at vq, and a count can follow without a photon.
     - high
     - Pass and clamp follow L4 (armed), which is set by Q3 and cleared by !qoff and gate, so they act only
       once the reset has started. L2 is reset only after qoff has fallen.
     - ``gate`` bench, every window: gated_counts 0 at tt, ss_cold and ff_hot. Fixed.
   * - R3
     - vql fixed at vq - 1.2 V leaves the high side at 1.2 V at every corner, so the driver is judged too
       strong at ss_cold and too weak a stress at ff_hot.
     - medium
     - Every bench sets vql = vq - vdd from the corner.
     - Already handled: ``benches/harness.spice`` and every block bench with a high side.
   * - F1
     - No operating point at ss_cold with vq = 1.5 V or 3.3 V, so no channel run there. Separately, the bench
       diode's cathode was fixed at 22 V, so at vq = 1.5 V the quench could not lift the anode past the excess bias.
     - high
     - Bisection found the sense cell's rhigh feed from vqd (its terminal-to-body voltage beyond the model's vmax);
       it is gone with the pump of F3. The pump's ring oscillator has no stable DC point, and no ngspice option made
       the operating point converge at every corner, so every run's operating point is a 400 ns power-up transient
       with the supplies ramped over 100 ns (``optran`` in the configurations' ``[spice] init``). The bench diode's
       excess bias is vq - 0.5 V.
     - ``function`` at vq 1.5 and 3.3 V at tt, ss_cold and ff_hot, row function_vq (in CI): 0 count errors in
       all six runs. Met.
   * - F2
     - At ss MOS, -20 C, bcs passives the RC edge pulse of lvlshift reached 0.87 V for 1.4 ns, L2 never flipped
       and the channel never armed.
     - high
     - L2 is set and reset by level: each hv pull-down conducts while its input is high and feeds a pMOS mirror that
       lifts the far latch node. The channel asserts set only while the quench and the reset nMOS are reported off
       and reset only while the quench is reported on, so a pull-down acts until hlshift reports the flip and
       retries as long as command and state differ. Configuration ``signoff/crossings.toml`` runs the block benches
       and the gate bench at five crossings in CI.
     - ``crossings.toml``: lvlshift, rdrv, rdelay, holdoff, hlshift and gate rows met at every crossing, among them
       ss_cold_bcs (gate_to_armed 6.9 ns, no gated count). Met. The channel, gate and function runs at the
       crossings are tabled in ``doc/crossings.md``.
   * - F3
     - At vq = 1.5 V the vpass feed from vqd could not exceed vq; counting at 10 Mcounts/s it sagged to 1.26 V
       at ss_cold and a photon was lost.
     - high
     - vpass comes from a regulated charge pump on vdd (ring oscillator, cross-coupled doubler, the pump current
       set through its precharge supply by a copy of the replica), independent of vq. Its current is in logic power.
     - ``sense_train``: sense margin of the last detection of a 1 us train at 10 Mcounts/s, row
       sense_train_margin at vq 1.5, 2.5, 3.3 V: worst 0.426, 0.369 and 0.496 V (tt, ss_cold, ff_hot), all at
       vq 1.5 V. vpass within 5% of its level 13 to 109 ns after power-up, either supply order. Met.
   * - F4
     - A photon 0.2 to 0.7 ns before Gate rose gave a runt count pulse (0.72 V of 1.08 V at ss_cold).
     - medium
     - Gate clears L1 only after five kit delay cells (1.5 to 2.4 ns); it blocks L1's set at once.
     - ``gate`` bench with photons 0.2, 0.5, 1 and 2 ns before a Gate rise, row count_width (narrowest count pulse
       above 90% of vdd at least 1 ns): 2.49, 1.89 and 1.56 ns at tt, ss_cold and ff_hot, 1.30 ns at ff, -20 C,
       1.32 V. Met.
   * - F5
     - The clamp released while the slowly turned-off reset nMOS still conducted, so a photon at the armed instant
       was counted 0.73 ns late at tt.
     - medium
     - The clamp waits for the reset driver's off report (its NOR of input and gate). The reset nMOS turns off in
       0.2 to 0.4 ns and a 32 um antiphase dummy cancels its charge, so the reset kick stays at 9 to 11 mV.
     - ``arm_photon`` bench, the photon fired by the clamp release, row arm_shift (at most 100 ps): 1.4, 1.2 and
       5.4 ps (tt, ss_cold, ff_hot), 727 ps at tt before the change. ``rate_poisson`` (seeded Poisson train,
       40 Mcounts/s against rested photons): 2.1 ps at tt (stretch). Met.
   * - F6
     - The gate and function benches printed 0 for a channel that never armed, and the function bench's photon
       meant for the hold-off fell in the reset at ff, -20 C, 1.32 V.
     - medium
     - A window whose measures find nothing reads 1 s, gated_counts reads 1000 if either armed photon is not
       counted, and every measure keeps a sentinel. The hold-off photon is 4 ns into a long-range hold-off (at least
       9.8 ns at every corner and crossing).
     - ``gate`` and ``function`` at every corner; the old channel at ss_cold_bcs gives no value instead of 0.
       Met.
   * - F7
     - Onset to quench gate mid-swing was 1.83 ns at ss_cold, quench edge 2.52 ns at vq 2.5 V and 3.61 ns at
       3.3 V, gate to armed 8.21 ns.
     - medium
     - The detection sets L2 directly (AOI gate after det), L2 is a level-driven mirror translator, qdrv is skewed
       to the quench-on edge with an 80 um quench pMOS, and hlshift reports both edges through source-switched hv
       pMOS with kicks.
     - ``channel`` at ss_cold: quench_gate 0.87 ns (row quench_gate, at most 1.2 ns), quench edge 1.82 ns at vq
       2.5 V and 1.75 ns at 3.3 V, dead time 13.4 ns. ``gate`` at ss_cold: gate to armed 6.94 ns. Met.
   * - F8
     - At ff_hot, vq = 3.3 V, 17 thin-oxide devices saw up to 1.54 V between terminals from switching undershoot
       (hlshift on_state, L4 armedb).
     - medium
     - hlshift's latch is rebuilt (source-switched pulses, split long pull-ups), so its low-side nodes stay above
       -0.1 V (row hlshift_floor). The own set-reset latch and the kit's delay cells still show internal nodes
       0.15 to 0.2 V beyond the rails for tens of ps on fast edges.
     - ``tools/device_stress.py`` on the function run at ff_hot, vq 3.3 V, tabled in ``doc/stress.md``: thick oxide at most 3.41 V, 46 thin-oxide devices over 1.45 V
       (at most 1.55 V). Open, listed in ``signoff/pending``.
   * - R4
     - An unregulated pump at ff_hot would push 18 to 40 uA into the replica and lift the sense node above vdd.
     - high
     - The pump current is set through its precharge supply by a copy of the replica against an rhigh reference.
     - ``sense`` rows sense_headroom at vq 1.5, 2.5 and 3.3 V: worst 0.097, 0.079 and 0.105 V (tt, ss_cold, ff_hot),
       at least 0.067 V at the crossings. Met.
   * - R5
     - hlshift reported "off" only by an edge pulse, so a stale "on" at power-up or after a missed pulse would hang
       the handshake.
     - high
     - Level feeds for both states (0.3 um / 1.6 um hv pMOS, 0.5 to 2.1 uA from vqd, one always on).
     - ``hlshift`` bench with the latch forced wrong and power-up in both orders, row hlshift_mismatch: 0 at
       every corner, crossing and vq. Met.
   * - R6
     - Arming after the reset nMOS is off, with its slow turn-off, would add about 3 ns and take gate to armed
       over 10 ns.
     - high
     - Fast turn-off with the antiphase dummy (F5), so the off report comes 0.2 to 0.4 ns after L3's reset.
     - ``gate`` at ss_cold: 6.94 ns; at the crossings at most 8.2 ns (ss, 85 C, 1.08 V). A 1 ns window 0.5 ns after
       a photon is in the gate bench. Met.
   * - R7
     - With L1's reset by Gate delayed, a photon 0 to 0.1 ns after Gate rose could still set L1, because only the
       clamp, two gates behind Gate, blocked the set.
     - medium
     - Gate enters L1's set NOR directly.
     - ``gate`` bench photon 0.1 ns after a Gate rise: no gated count at every corner and crossing. Met.
   * - R8
     - F8's armedb undershoot was not addressed by the change.
     - medium
     - Not fixed in the own latch (reordering its stacks moved the dip from -0.26 V to -0.21 V); listed.
     - ``doc/stress.md``. Open, listed in ``signoff/pending``.
   * - R9
     - Gate rising during a reset cleared L3 and let L2 set while the reset nMOS still conducted.
     - medium
     - L2's set waits for the reset driver's off report instead of !Q3.
     - ``gate`` window rising during a reset, vq_charge of the channel: 0.82 to 0.88. Met.
   * - L1
     - With the drawn sense cell in the channel, a photon at the armed instant was counted 2.5 ns late at every
       corner (arm_shift 2496 to 2616 ps). The pass gate rose about 4 ns after pass, because the weak
       cross-coupled pMOS of the pass gate translator lifted its 12 fF of wiring slowly, while the clamp is
       released 1.8 ns after pass.
     - high
     - M12 and M13 at 1u/0.45u, M15 at 1u, and M10 and M11 at two fingers of 1.5u, so the translator still flips at
       ss_cold.
     - ``arm_photon`` with the drawn sense, lvlshift, qdrv and rdrv: 12 to 67 ps (``signoff sim
       signoff/bhiqa.toml arm_photon --corner tt,ss_cold,ff_hot``). Met.
   * - L2
     - The start-up bench's power-up operating point became singular with the drawn sense cell: the bodies of the
       rhigh segments were nets that only capacitors touched.
     - medium
     - The own extraction leaves out capacitors on nets that touch no device, and the start-up bench, whose
       supplies start at 0 V, takes the plain operating point.
     - ``startup`` at tt, ss_cold and ff_hot: 0 faults. Met.
   * - L3
     - hlshift as first drawn in two rows missed its block row (quench gate to qoff 1.92 ns at ss_cold against
       1.0 ns) and, with its extracted netlist in the hlshift bench, reported a 1 ns quench late at ss_cold. Its
       nets carry 10 to 28 fF of wiring against the 2 fF the schematic assumed.
     - high
     - Redrawn with each path's high-side devices over its own hv switch, so that the high-side nets span a few
       microns, and the critical path, the delay chain and the hv switches sized two to five times wider for the
       drawn load. The wire estimates are gone from the schematic.
     - ``signoff sim signoff/hlshift.toml hlshift_block`` (extracted): 0.51, 0.89 and 0.35 ns at tt, ss_cold and
       ff_hot. Met. The ``hlshift`` bench with the extracted
       hlshift and qdrv, worst of vq 1.5, 2.5 and 3.3 V: mismatch 0 at tt, ss_cold and ff_hot, lowest low-side node
       -0.064, -0.081 and -0.055 V. Met.
   * - L4
     - signoff's LVS stops at the schematic's isolbox and compares nothing for qdrv, lvlshift, sense and hlshift.
     - medium
     - Each such cell is simulated from its own extraction (Magic's, plus the drawn deep n-well as an isolbox),
       which signoff's pex check compares with the schematic device by device. A gate moved to the wrong net in
       that netlist made the check fail.
     - ``signoff run signoff/CELL.toml``: pex passes for qdrv, lvlshift, sense and hlshift; lvs open with a
       ``tool:`` row.
   * - P1
     - Idle pump: while its ring stood, the precharge supply M30 kept charging vpre, so the first packet after a
       restart lifted vpass 106 to 192 mV above its level (schematic, reviewer's run).
     - high
     - M30 cut from vdd while the ring stands (M63, gated by en_b).
     - Built and then withdrawn with the pump (see P5). Not in the channel.
   * - P2
     - Idle pump: the hysteresis band was 74 to 132 mV, not 50 mV, and lay above the free-running pump's level.
     - medium
     - Thresholds moved so that the band's top is the former level; hysteresis halved.
     - Withdrawn with the pump. The band was 65 to 126 mV on the schematic.
   * - P3
     - Idle pump: with the level chain at 0.28 uA, level lagged vpass and the ring overran at power-up, up to 147 mV
       above the level.
     - high
     - Level chain kept at its former current, M2 alone removed.
     - Withdrawn with the pump.
   * - P4
     - Idle pump: a 0.3 um replica M28 had a 19 mV offset sigma against 61 to 84 mV of headroom (hand estimate).
     - medium
     - M28 kept at 1u/0.45u.
     - Withdrawn with the pump.
   * - P5
     - Idle pump: "vpass within its band at 40 Mcounts/s" cannot hold, since each pass turn-on dips vpass 85 mV.
       Built and drawn, the pump then sagged to 1.51 V at the armed instant at ss_cold, because its ring
       restarted tens of ns after the dip, and arm_shift read 311 ps (schematic: 4 ps).
     - high
     - The pump was withdrawn, and the free-running one kept. The 40 Mcounts/s check is the train margin.
     - ``arm_photon`` with the free-running pump: 12.0, 66.5 and 15.2 ps (tt, ss_cold, ff_hot). A scratch copy of
       ``sense_train`` at 25 ns period: train margin 0.438, 0.348 and 0.492 V at vq = 1.5 V. Met.
   * - G1
     - Gate clear of L1 from the count's age (RC delay from Q1 and a latch remembering Gate): a 1 ns Gate pulse
       0.5 ns after a photon took 11.87 ns from Gate falling to armed at ss_cold and vq 3.3 V (chain 10.09 ns),
       because the RC's delay spreads 2.6 times from ff_hot to ss_cold.
     - high
     - Change withdrawn. An RC alone, tried first, swallowed 1 ns Gate pulses, so a long hold-off outlasted them.
     - ``gate_pulse`` on the prototype at ss_cold (reviewer's run). The chain stays.
   * - G2
     - Same change: a Gate rise that makes L1 metastable delayed the count's age, with no bound on the clear.
     - medium
     - Withdrawn with G1. The chain clears L1 a fixed delay after Gate.
     - Reviewer's sweep of the Gate rise in 2.5 ps steps at ss_cold.
   * - G3
     - Same change: the new latch drew 3.8 to 5.8 uA through its keeper while Gate was high without a count.
     - low
     - Withdrawn with G1.
     - Reviewer's gated operating point at ss_cold and ff_hot.
   * - H1
     - Arming before the anode is reset: the reset ends on its delay and the clamp releases once the reset nMOS
       is off, whatever the anode. A 1 pF, 1 kohm diode at ss_cold was armed with its anode at 90 mV, and the
       shortest reset (2.25 ns at ss_cold) outlasts the discharge of 0.65 pF from vq = 3.3 V by only 0.07 ns.
     - high
     - Rows release_anode and release_anode_vq on the channel bench (anode when the clamp releases, at most 50
       mV, at vq 1.5, 2.5 and 3.3 V) and release_anode at ss_hot_low and ss_cold_bcs, vq 3.3 V. The reset is not
       lengthened: with the 0.5 pF bench diode the clamp releases 0.8 to 1.6 ns after the anode is below 50 mV,
       and a larger diode takes a higher ControlR, tabled in the datasheet from ``make reset_window`` (0.40 V
       covers 0.5 pF at every corner, 0.66 V covers 2 pF).
     - ``signoff sim signoff/bhiqa.toml channel`` at tt, ss_cold and ff_hot, vq 1.5 and 3.3 V: anode at release
       -2 to -15 mV; ``signoff sim signoff/crossings.toml channel --at vq=3.3``: -4.3 mV (ss_hot_low) and -9.4 mV
       (ss_cold_bcs). Met.
   * - H2
     - A photon during the reset avalanches against the reset nMOS until the reset ends, 15.9 pC at the longest
       reset.
     - medium
     - Stated in the datasheet against ControlR. Ending the reset early is left for later.
     - ``make reset_charge`` at tt and ss_cold, ControlR 0 to vdd: 1.43 to 15.9 pC (tt), 1.50 to 16.5 pC
       (ss_cold), against 1.08 and 1.20 pC for a normal avalanche.
   * - H3
     - The sense bench took the trip point from a second instance, so under mismatch its margin mixed two
       instances.
     - medium
     - The trip point comes from the instance under test, whose anode the reset nMOS walks from 0.15 to 0.5 V
       and back through its source with the clamp released. The second instance and its pump are gone, which
       also cut the run from about 110 to 6 CPU s.
     - ``sense`` and ``sense_train`` at every corner and crossing. On the same netlist the train margin moved by
       0.3 mV at tt and ss_cold, vq 1.5 V. Met.
   * - H4
     - The device-stress record looked at gate-source, gate-drain, drain-source and gate-body only. At ff, -20 C,
       1.32 V the inner stack node of the clamp gate xhold sits at -0.22 V, so its nMOS holds 1.54 V drain to
       source for 110 ns of 470 ns.
     - medium
     - Source-body and drain-body added (reverse against the device's limit, forward against 0.3 V), and the
       record run at ff_hot and at ff, -20 C, 1.32 V, vq 3.3 V. The kit gates are not changed.
     - ``tools/device_stress.py`` on the function testbench (``doc/stress.md``): 12 and 15 of 524 MOS over a
       limit, at most 1.491 and 1.533 V, and the pump's precharge switches forward-biased 0.44 to 0.49 V into
       their isolated p-well. Open, listed in ``signoff/pending``.
   * - H5
     - arm_photon took the armed instant as the clamp release, which comes 1.15 to 1.6 ns after the anode is
       within 50 mV.
     - low
     - The bench prints both instants from the prompt photon.
     - ``arm_photon``: anode within 50 mV 7.70, 12.92 and 5.27 ns, clamp released 8.85, 14.52 and 6.07 ns after
       the prompt photon (tt, ss_cold, ff_hot).
   * - H6
     - Other diodes: 1 pF, 2 kohm, 1 V excess at vq 1.5 V gives a quench edge of 3.24 ns at tt and 4.83 ns at
       ss_cold, and a second diode model stopped the power-up transient at ff_hot.
     - medium
     - Not done: the long record of quench edge and dead time against diode capacitance and series resistance,
       and a power-up that does not depend on the diode model.
     - Open, listed in ``signoff/pending``.
   * - H7
     - Gate to armed at vq 3.3 V reached 9.97 ns at ss, 85 C, 1.08 V in the window of a 1 ns Gate pulse 0.5 ns
       after a photon. At ss_cold the photon is counted and Q1 holds the quench command until the delayed Gate
       clears L1, 3.5 ns after Gate rose, so the quench turns off 2.6 ns after Gate fell.
     - high
     - Short bench ``gate_pulse`` with rows gate_pulse_armed (at most 10 ns, vq 3.3 V, every corner and the slow
       crossings) and gate_pulse_counts. The Gate clear of L1 from the count's age (G1 to G3) did not shorten
       it, and L6 (H11) did.
     - ``gate_pulse`` at vq 3.3 V: 4.49, 7.57 and 3.11 ns (tt, ss_cold, ff_hot). Met.
   * - H8
     - The vpass start-up was judged by no row, and the regulation loop's stability was not shown.
     - medium
     - Row vpass_startup (vpass first within 5% of its level, vdd first and vq first) on ``sense_startup``, which
       also steps 3 uA on vpass from 450 to 600 ns.
     - ``sense_startup``: 94, 155 and 64 ns vdd first, 56, 102 and 49 ns vq first (tt, ss_cold, ff_hot; at most
       200 ns). Under the load vpass drops 4.4, 5.5 and 3.8% and after it overshoots by 0.3, 0.15 and 0.55%, with
       no ringing. Met.
   * - H9
     - A photon less than 0.43 to 0.75 ns before Gate rises fires the diode but gives no count, because Gate
       blocks L1's set before the detection arrives, and photons after Gate falls but before the arm are counted
       1 to 2.4 ns late.
     - medium
     - The Gate setup time and the photons after Gate falls are in the datasheet. Not done: the decision on
       blocking by the photon's arrival and the count-loss model's count of such photons.
     - ``make gate_timing``: shortest lead still counted 0.6, 0.6 and 0.4 ns (tt, ss_cold, ff_hot, 0.2 ns steps).
       Photons 0.5 to 2 ns after Gate falls are lost at tt (the quench still holds the diode below breakdown),
       one 3 ns after is counted 1.11 ns late, and from 4 to 6 ns they are on time; at ss_cold only the one 6 ns
       after is counted, 1.11 ns late. Open, listed in ``signoff/pending``.
   * - H10
     - Power-up with Gate low. The own latches come out of the vdd ramp undefined and L2 takes its state from
       vq, so with vq first the channel locks with the quench off and L5 clear (ff_hot), or arms onto an anode
       left charged by the vq ramp and counts with no photon (tt), already with a 300 ns vdd ramp.
     - high
     - A power-on reset holding L1, L3 and L4 reset and L5 set, released on the threshold of a thick-oxide nMOS
       gated by vdd so that it tracks the pass-gate translator, with every timing node held to vss. Built to Q1 to
       Q4, it released at 0.91, 0.99 and 0.81 V (DC) and gave no power-up fault at ss_cold, but after a 100 ns
       ramp it released 129 ns late at ss_cold, after the start-up bench's Gate had fallen, and the start-up row
       failed. It is not in the channel.
     - Open, listed in ``signoff/pending``. The power-up testbench with Gate low (300 ns ramp, both orders) gave
       a fault at tt, ss_cold and ff_hot with vq first.
   * - H11
     - Armed 10.11 ns after a 1 ns Gate pulse 1 ns after a counted photon (ss_cold).
     - high
     - L6 (Gate seen since armed) drops Q1 from qcmd. Review: no new fault, an older 0.25 ns runt lock.
     - ``gate``: 7.46 ns. Met.
   * - Q1
     - Power-on reset: on 1 and 10 us ramps a single threshold released at 0.60 to 0.94 V, below the 0.76 to
       0.95 V from which the pass-gate translator follows, and the channel counted with no photon (ss_cold,
       reviewer's run).
     - high
     - Release on a replica of the translator's thick-oxide pull-down against long lv loads, with hysteresis.
     - Cell alone: 10 us ramp release 0.947, 1.029 and 0.857 V (tt, ss_cold, ff_hot). Not in the channel (H10).
   * - Q2
     - Power-on reset: the channel showed armed while it could not detect, so a photon was counted 47 to 53 ns
       late.
     - low
     - As Q1.
     - As Q1.
   * - Q3
     - Power-on reset: a short loss of vdd drove the timing node below ground and did not bring the reset back;
       at ff_hot 1 us at 0 V flipped the latches.
     - medium
     - Timing capacitors to vss, and the delay node emptied into vdd when vdd falls.
     - Cell alone: reset back at 0.69, 0.77 and 0.59 V on a 10 us fall. Not in the channel (H10).
   * - Q4
     - Power-on reset: the thick-oxide detector's drain fell to -0.79 V on a 10 ns vdd fall, beyond the 0.3 V
       allowed below vss.
     - low
     - As Q3, with a small capacitor to vdd cancelling the loads' charge.
     - Cell alone: lowest detect node -0.105, -0.133 and -0.055 V. Not in the channel (H10).
