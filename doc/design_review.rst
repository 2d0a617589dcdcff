Design review
=============

The channel plan was reviewed before any circuit existed, and a second reading of the plan followed. The table
keeps each finding with the fix taken and the run that covers it. Figures are from the schematic with estimated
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
     - ``sense`` bench, rows sense_margin and sense_headroom at vq 1.5, 2.5 and 3.3 V: SENSE_RESULT
   * - DR2
     - Gate window with no photon. L2 is never reset, the quench pMOS stays on while the reset nMOS turns on
       against it, and the channel never arms.
     - high
     - qcmd = gate + Q1·!Eq drives L2. L3 is set by qoff once L5 has seen the quench reported on, so every quench
       ends in exactly one reset.
     - ``gate`` bench, empty window: gate to armed GATE_EMPTY ns (tt, ss_cold, ff_hot), no count. vq_charge_ratio
       of the channel bench VQ_CHARGE.
   * - DR3
     - Translator with hv pMOS series clamps gated at vql. The falling node stops 0.76 V above vql at ss_cold, so
       L2 never sets.
     - high
     - No series clamps. Edge-pulsed hv nMOS pull-downs flip a full cross-coupled lv latch between vqd and vql,
       whose clamps hold the low node at vql.
     - ``lvlshift`` bench at every corner with vq 1.5, 2.5 and 3.3 V (in CI): low_error_v LVL_LOW, floor_margin_v
       LVL_FLOOR, hv nMOS drain undershoot 0 V (the pull-down drains are latch nodes).
   * - DR4
     - Reset nMOS sized as a 900 ohm switch saturates near 0.16 mA at ss_cold and needs about 10 ns.
     - high
     - 48 um / 0.45 um sg13_hv_nmos, sized for saturation current.
     - ``rdrv`` bench, reset_discharge: RDRV ns (at most 2.5). From 3.3 V: RDRV33 ns.
   * - DR5
     - Gate rising 10 ns into a 30 ns hold-off and falling later gives a second count.
     - high
     - L1 is reset by gate as well as Q3, and count is Q1 without gating.
     - ``gate`` bench, gate rising 2 ns after a photon, and ``function`` window at 180 ns: exactly one count at
       tt, ss_cold and ff_hot (gated_counts 0, function FUNCTION).
   * - DR6
     - A reset copied from the hold-off cell lasts microseconds at ctrlr = vdd, and a photon in reset then holds
       about 1 mA in the diode.
     - high
     - Separate reset cell with a floor current.
     - ``rdelay`` bench, reset_max: RMAX ns (at most 30). ``function``: a photon 2 ns into a long reset is
       counted once, late.
   * - DR7
     - Reset from the hold-off cell gives 9.7 ns at ss_cold, so dead time is 21.5 ns.
     - high
     - rdelay with about 0.1 pF. Hold-off pMOS sized for about 30 uA at ss_cold.
     - ``rdelay`` reset_min: RMIN ns (at most 2.5). ``holdoff`` short_min: SHORTMIN ns (at most 10). Dead time
       DEAD ns, gate to armed GATEARMED ns.
   * - DR8
     - Two planted faults could not fail their rows.
     - medium
     - Project row vq_charge at every corner. The clamp fault is replaced by the pass gate driven from vdd.
     - vq_charge_ratio VQ_CHARGE (at most 1.5). The planted faults are not built yet and are listed pending.
   * - DR9
     - Reset nMOS turn-off kicks the anode 45 to 75 mV below ground.
     - medium
     - The last driver stage has a weak nMOS, so the gate falls in about 2 ns, and a clamp holds it off.
     - ``channel`` bench, reset_kick: KICK mV (at most 30).
   * - DR10
     - Onset to quench gate mid-swing must fit in about 1.2 ns at ss_cold, or the 3 ns quench edge is lost.
     - medium
     - 60 um quench pMOS, so that the pMOS needs about 0.6 ns from gate mid-swing to 90% of the swing.
     - ``channel`` quench_gate_ns QGATE ns. QGATE_VERDICT
   * - R1
     - At vq = vqd = 1.5 V the vpass bias fed from vqd cannot reach vdd plus one hv V_GS, so the sense node stops
       low and the detection margin is lost.
     - high
     - R1_FIX
     - ``sense`` bench at vq = 1.5 V (rows sense_margin and sense_headroom): R1_RESULT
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
