Design review
=============

The design review of the channel architecture, held before any circuit existed, and a second reading of the
architecture found the cases below (DR1 to DR10, then R1 to R3). The table keeps each finding with the fix taken
and the run that covers it. Figures are from the schematic with estimated
wire loads (``signoff sim signoff/bhiqa.toml BENCH --corner tt,ss_cold,ff_hot``), and no extracted layout exists
yet. A finding whose run fails is marked open.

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
     - ``sense`` bench, rows sense_margin and sense_headroom at vq 1.5, 2.5 and 3.3 V: margin 0.785, 0.626 and 0.962 V at vq 2.5 V (tt, ss_cold, ff_hot), worst 0.217 V at ss_cold and vq 1.5 V; headroom worst 45 mV at ss_cold and vq 3.3 V. Detection 0.29 to 0.32 ns. Met. The planted fault that drives the pass gate from vdd fails sense_margin.
   * - DR2
     - Gate window with no photon. L2 is never reset, the quench pMOS stays on while the reset nMOS turns on
       against it, and the channel never arms.
     - high
     - qcmd = gate + Q1·!Eq drives L2. L3 is set by qoff once L5 has seen the quench reported on, so every quench
       ends in exactly one reset.
     - ``gate`` bench, empty window: gate to armed 3.61, 6.03 and 2.47 ns (tt, ss_cold, ff_hot), no count. vq_charge_ratio
       of the channel bench 0.83, 0.87 and 0.82. Met..
   * - DR3
     - Translator with hv pMOS series clamps gated at vql. The falling node stops 0.76 V above vql at ss_cold, so
       L2 never sets.
     - high
     - No series clamps. Edge-pulsed hv nMOS pull-downs flip a full cross-coupled lv latch between vqd and vql,
       whose clamps hold the low node at vql.
     - ``lvlshift`` bench at every corner with vq 1.5, 2.5 and 3.3 V (in CI): low_error_v at most 15 uV, floor_margin_v
       at least 35 mV. Met, hv nMOS drain undershoot 0 V (the pull-down drains are latch nodes).
   * - DR4
     - Reset nMOS sized as a 900 ohm switch saturates near 0.16 mA at ss_cold and needs about 10 ns.
     - high
     - 48 um / 0.45 um sg13_hv_nmos, sized for saturation current.
     - ``rdrv`` bench, reset_discharge: 0.91, 1.65 and 0.65 ns (at most 2.5), from 3.3 V 1.98 ns at ss_cold. Met.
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
     - ``rdelay`` bench, reset_max: 9.61, 15.15 and 6.74 ns (at most 30), met. ``function``: a photon 2 ns into a long reset is
       counted once, late, at every corner. The diode current after that count was not measured.
   * - DR7
     - Reset from the hold-off cell gives 9.7 ns at ss_cold, so dead time is 21.5 ns.
     - high
     - rdelay with about 0.1 pF. Hold-off pMOS sized for about 30 uA at ss_cold.
     - ``rdelay`` reset_min: 1.36, 2.24 and 0.92 ns (at most 2.5). ``holdoff`` short_min: 3.62, 6.04 and 2.35 ns (at most 10). Dead time
       7.86, 13.00 and 5.32 ns, gate to armed 4.70, 8.21 and 3.10 ns. Met.
   * - DR8
     - Two planted faults could not fail their rows.
     - medium
     - Project row vq_charge at every corner. The clamp fault is replaced by the pass gate driven from vdd.
     - vq_charge_ratio 0.83, 0.87 and 0.82 (at most 1.5). Met. The pass-gate fault is planted and fails sense_margin. The overlap fault (L3 set without waiting for qoff) raised the ratio only to 0.94 at tt, so it is not planted and is listed in ``signoff/pending`` with the hold-off and layout faults.
   * - DR9
     - Reset nMOS turn-off kicks the anode 45 to 75 mV below ground.
     - medium
     - The last driver stage has a weak nMOS, so the gate falls in about 2 ns, and a clamp holds it off.
     - ``channel`` bench, reset_kick: 22.3, 20.9 and 25.6. Met mV (at most 30).
   * - DR10
     - Onset to quench gate mid-swing must fit in about 1.2 ns at ss_cold, or the 3 ns quench edge is lost.
     - medium
     - 60 um quench pMOS, so that the pMOS needs about 0.6 ns from gate mid-swing to 90% of the swing.
     - ``channel`` quench_gate_ns 1.18, 1.83 and 0.89 ns. Open at ss_cold: the translator gives 0.80 ns from set to the quench gate against about 0.5 ns. The quench edge itself is met at 2.52 ns, and the budget miss is listed in ``signoff/pending``.
   * - R1
     - At vq = vqd = 1.5 V the vpass bias fed from vqd cannot reach vdd plus one hv V_GS, so the sense node stops
       low and the detection margin is lost.
     - high
     - None yet. The margin holds statically, and a feed above vqd (a charge pump from vdd) is the planned fix.
     - ``sense`` bench at vq = 1.5 V (rows sense_margin and sense_headroom): margin 0.217 V at ss_cold, met. In a run outside the benches with the pass switch cycled at 10 Mcounts/s, vpass averaged 1.32 V and the margin fell to about 0.17 V. Still open, listed in ``signoff/pending``.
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
