Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second review later
added three cases (S1 to S3). Each row gives the failing case, its severity, the fix as built and
the test or run that covers it. Where the covering part is not built yet, the row says so and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - The replica sat at the drain's final value. The drain approaches from above, so with a
       zero-mean offset half the mismatch samples never pass and the search ends at 15.
     - high
     - The replica reads high by delta (load units 10% shorter than the scaled RL). The guard
       is a width ratio of 1.8. A found code of 15 fails the code_range row.
     - ``wake`` at every corner and in the 10-sample mismatch run (rows code_range, settle,
       settle_mismatch). The fault ``replica_reads_low`` draws the replica's M1 copy twice too
       wide, and must fail code_range.
   * - R2
     - Four SAR trials return a failing code (L = 9 gives 8), and "none passes" wraps to 0.
     - high
     - The search keeps the largest failing code M and applies M + 1, with a fifth trial at
       code 0 when M = 0, and code 15 with cal_fail when 15 fails.
     - ``tb/cal_sar_tb.sv`` through ``tests/test_logic.py``: L = 0, 1, 8, 9, 15 and none. The
       fault ``sar_applies_failing_code`` applies M instead of M + 1 and must fail that test.
   * - R3
     - With the clock running in standby the logic's flops draw 40 to 55 uA, which d_cosim
       does not show.
     - high
     - The logic gates its own clock with the kit's dlclkp once cal_done is high. The wake
       bench keeps the clock running, simulates the clock gate and interface cells as
       transistors, and adds the logic's leakage from the kit's Liberty.
     - ``wake.i_off_ua`` (with ``i_off_logic_leak_ua`` printed apart) at every corner.
   * - R4
     - A guard of fixed codes is not a fixed time across corners.
     - medium
     - guard scales the DAC's unit current to about 1/1.8, so the width grows by 1.74 to 1.85 at
       every code (1.8 rather than 1.5, because the buffer gate settles after the drain).
     - ``pulse.guard_ratio`` at every corner. ``wake`` at ss_cold and ff_cold.
   * - R5
     - An NMOS switch on vb2 (near 1.1 V) cuts off at ss_cold.
     - medium
     - Both bypass switches are CMOS transmission gates on trise and trise_b.
     - ``wake`` at ss_cold (1.71 V, -40 C), and ``startup.gate2_err_mv``, the buffer gate 2 ns
       after trise ends, at every corner (-6.6 mV at ss_cold).
   * - R6
     - A 0.2 mA bias branch needs 10 to 18 ns for the 2 to 3 pC of gate charge, and a replica
       on the same vb1 follows the sag.
     - high
     - Boost branches lower the impedance of vb1 and vb2 while trise is high. The replica has
       its own branch, vbrep.
     - ``wake.vb1_ts_v`` and ``wake.vb1_ts_mid_v`` (vb1 at the strobe time) and the pulse widths
       printed in every slot.
   * - R7
     - A resistor-referenced bias loses 1.5 dB of gm RL at ss_hot.
     - high
     - Constant-gm reference with its resistor in res_high_po, start-up kick, x = w RL Cd at
       most 0.7.
     - ``ac``, ``noise`` at ss_hot, and the ``startup`` row.
   * - R8
     - The figure windows ran into the off time, and "the lower sideband" could report the
       better IIP3.
     - medium
     - Reference window 130 to 150 ns, "stays" judged until Switch falls, gain windows 20 to
       150 ns. IIP3 is computed from each sideband and the lower figure is taken.
     - ``tests/test_wake_figures.py`` and ``tests/test_two_tone.py``: known settle times,
       unequal slots and sidebands in both orders, missing and garbled input.
   * - R9
     - With both edges starved and the DAC off between slots, the delay node never resets.
     - medium
     - Only the edge that ends the pulse is starved. An unstarved device resets the node when
       en falls.
     - ``wake`` prints trise's width in every slot. ``pulse`` prints slot 1 and slot 4 widths.
   * - R10
     - The wake transient alone fills the CI time.
     - medium
     - The tone is on only in the on windows, and the time step is fine only there.
     - signoff's log of each run. The wake run time is in the README.
   * - R11
     - A found width near t_s plus the guard and release gives 20 to 22 ns at ss_cold.
     - medium
     - The DAC range keeps the found width at most 10 ns at every corner.
     - ``wake`` at ss_cold prints the found and guarded widths.
   * - S1
     - A code found at 105 C gives a pulse about twice as long at -40 C, because the DAC's
       current came from the constant-gm reference. Settling then misses 20 ns, while every
       wake run calibrates and operates at one temperature.
     - high
     - The DAC has its own reference whose current keeps the width nearly flat over
       temperature.
     - Scratch runs of the ``pulse`` bench at -40, 27 and 105 C: -2.6% to +4.3% at a fixed code.
       The wake runs that operate at the other end of the temperature range are not built yet
       (``wake-cross-temperature`` in ``signoff/pending``).
   * - S2
     - Gv, S11 and NF are held only on the schematic afe, so a layout that moves S11 at ss_hot
       would still pass.
     - high
     - Once the core is drawn, the ac and noise benches run with the extracted core inside the
       afe at all five corners.
     - Until the core is drawn, the rows gv, s11 and nf are judged on the schematic afe at all
       five corners (``ac``, ``noise``).
   * - S3
     - A boost that adds current into the vb1 and vb2 diodes for the whole pulse drives the
       gates about 100 mV past their final bias, and calibration accepts the overshoot.
     - high
     - Each boost branch is a scaled copy of its mirror branch, source and diode together,
       so the final vb1 and vb2 do not move.
     - The project row ``boost_gate1_error`` (``startup.gate1_err_mv`` within 5 mV, 2 ns after a
       15 ns trise) at every corner, and ``wake.vb1_ts_v``.
