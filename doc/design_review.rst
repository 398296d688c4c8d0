Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults that they could show. A second review later
added three cases (S1 to S3), the review of the first whole circuit seventeen (C1 to C17), and the
review of the corners and the core seventeen more (D1 to D17), of which D5, D13, D14 and D17 belong
to the gain step and are not in this table yet. Three cases found in use since (U1 to U3) close the table. Each row gives the failing case, its severity, the fix as built and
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
       settle_mismatch); ``replica`` bench (row replica_delta). The fault ``replica_reads_low``
       draws one of the replica's shunt units ten times too long, and must fail replica_delta.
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
       ``wake_cross`` (row settle_cross) calibrates at one end of -40 to 105 C and operates at
       the other, at ss and ff. Cold to hot meets 20 ns. Hot to cold fails, because the gates
       need about 2.7 times the width when cold; it is pending after three recorded attempts,
       one of which (a DAC current that follows the boost current) met the row but lengthened
       the pulses past the startup bench's strobe at ss_cold.
   * - S2
     - Gv, S11 and NF are held only on the schematic afe, so a layout that moves S11 at ss_hot
       would still pass.
     - high
     - The core is drawn, and every bench runs with the extracted core inside the afe at all
       five corners. Lg was set once from the extracted core at tt and frozen at 8.9 nH.
     - Rows gv, s11, nf and iip3 on the extracted core at all five corners (``ac``, ``noise``,
       ``iip3``); ``signoff/core.toml`` holds DRC, LVS and the extraction of the core.
   * - S3
     - A boost that adds current into the vb1 and vb2 diodes for the whole pulse drives the
       gates about 100 mV past their final bias, and calibration accepts the overshoot.
     - high
     - Each boost branch is a scaled copy of its mirror branch, source and diode together,
       so the final vb1 and vb2 do not move.
     - The project row ``boost_gate1_error`` (``startup.gate1_err_mv`` within 5 mV, 2 ns after a
       15 ns trise) at every corner, and ``wake.vb1_ts_v``.
   * - C1
     - The wake bench applied -20 dBm (EMF 63.2 mV) while its comment and the plan said -40 dBm.
     - high
     - The tone is -40 dBm, an EMF amplitude of 6.32 mV from 50 ohm. The -20 dBm wake-up is the
       make target ``wake-strong``.
     - ``wake`` at every corner and in the mismatch run; ``make wake-strong``, recorded in the
       README.
   * - C2
     - The replica read high by half its designed delta, because res_high_po's contact head does
       not scale with length.
     - high
     - The replica's load is RL's two units with a string of three units of nearly their length
       across them (0.85 of RL), so head and body weigh alike at every corner.
     - ``replica`` bench: row ``replica_delta`` (at least 41 mV, 4 sigma plus the systematic
       offset) at every corner. The fault ``replica_reads_low`` (one shunt unit ten times too
       long) must fail it.
   * - C3
     - Replica and drain differed by 45 mV sigma in mismatch, mostly from separate bias diodes.
     - high
     - The replica gate is on the vb1 diode, the replica is 1:1, and RL is two long units.
     - Row ``replica_sigma`` (at most 10 mV in 30 samples); ``settle_mismatch``.
   * - C4
     - The buffer's sink line was the slowest bias line at ss_cold.
     - high
     - The vbsink branch has a boost copy, and a low-Vt switch shorts the sink filter's resistor
       while bypass is high; the filter stays for noise.
     - Row ``sink_gate_error`` (startup bench, within 5 mV after the bypass) at every corner;
       ``settle`` at ss_cold.
   * - C5
     - The closed switches rectify a -20 dBm signal and hold the offset for RB C.
     - medium
     - No release phase is built. The bypass now ends after the boost, and the -20 dBm wake-up is
       recorded.
     - ``make wake-strong`` at tt and ss_cold, recorded in the README and listed in
       ``signoff/pending`` where it misses 20 ns.
   * - C6
     - trise_b lagged trise by 150 to 240 ps, and the startup bench used ideal edges.
     - medium
     - Balanced outputs for trise and bypass; the startup bench runs the DAC and the pulse
       generator, so the switches see the real edges.
     - Row ``switch_skew`` (at most 50 ps, on the extracted core's lines) at every corner;
       ``boost_gate1_error``,
       ``boost_gate2_error`` and ``sink_gate_error`` with the real edges.
   * - C7
     - The IIP3 at ff_cold was read from an IM3 slope of 2.4, outside the 3:1 region.
     - medium
     - The drain and the buffer gate have slope 3.0; the source follower adds its own product
       near -94 dBV at the output. The figure is the lowest single-level intercept over -40,
       -35 and -30 dBm and both sidebands, and the script fails when a product is within 20 dB of
       the record's floor.
     - ``iip3`` at every corner, ff_cold included; reported rows ``im3_slope_low`` and
       ``im3_slope_high``; ``tests/test_two_tone.py``.
   * - C8
     - The buffer gate's error after trise had no row, and slot drift was only printed.
     - medium
     - Rows on both.
     - Rows ``boost_gate2_error`` (within 6 mV) and ``pulse_slot_drift`` (within 2%) at every
       corner.
   * - C9
     - Measurement tests survived mutations (tolerance from the constant under test, the standby
       window, the conjugate in mu, a sweep that stops at 19.905 GHz).
     - medium
     - Expected values from literals; standby levels that differ by slot, in both orders, with a
       decaying tail; a complex S11 case; a sweep that reaches 20 GHz and a script that fails
       when it does not.
     - ``tests/test_startup_figures.py``, ``tests/test_wake_figures.py``,
       ``tests/test_stability.py``; each listed mutation fails a test.
   * - C10
     - The logic bench answered at once, and an unknown pass at code 0 read as a pass.
     - medium
     - The bench's comparator gives X at the strobe and its answer 8 ns later; the code-0 trial
       is written as the search is, so only a known pass applies code 0.
     - ``tests/test_logic.py`` with cases of an unknown answer in the search and at code 0;
       moving the sample to the first clock after the strobe fails it.
   * - C11
     - NF was 4.51 dB at ss_hot on the schematic, 0.49 dB from the limit before the layout.
     - medium
     - M1 of 40 fingers, Cin 23 um, Cf 4.5 um, RL 130 ohm: 3.77 dB at ss_hot on the schematic.
     - ``nf`` at every corner on the extracted core.
   * - C12
     - The header-on time was never rerun with the final en_b load.
     - low
     - Run with the real load; the driver did not need resizing.
     - Row ``header_on`` (at most 1 ns, startup bench) at every corner.
   * - C13
     - The boost copies' mismatch stayed on the gates when the switches opened.
     - high
     - Each boost ends 3.5 to 5.9 ns before its switch opens, so the gates settle on the main
       branches; the vb2 main branch carries 400 uA.
     - ``settle_mismatch``; rows ``gate1_strobe_mismatch`` and the reported
       ``gate2_strobe_mismatch`` and ``vb1_boost_mismatch`` in the startup bench's mismatch run.
   * - C14
     - The comparator's input filter loads the drain in operation.
     - low
     - None needed; the load stays in every bench.
     - ``gv`` and ``nf`` at every corner.
   * - C15
     - M1's gate resistance is in no netlist.
     - medium
     - Every M1 finger is contacted at both ends in the layout; the gate resistance from the
       drawn geometry and its NF cost are stated beside the nf figure in the README.
     - ``layout/core.py`` and the README's NF row.
   * - C16
     - A vbsink boost on the reference's vp would disturb the reference.
     - medium
     - The vbsink source is on the main mirror of the boost rail, not on vp, and its boost copy on
       the boost mirror.
     - Row ``startup`` and ``sink_gate_error`` at every corner.
   * - C17
     - A code calibrated under a strong signal is used at a weak one.
     - medium
     - No release phase is built; the case is recorded.
     - ``make wake-strong`` (calibration at -20 dBm, operation at -40 dBm) at tt and ss_cold,
       recorded in the README and listed in ``signoff/pending`` where it misses 20 ns.
   * - D1
     - A code found at 105 C failed at -40 C (ss code 4: 117 ns and -7.5 dB; ff code 3: 121 ns),
       because the needed width follows the boost current, which halves from hot to cold, while
       the DAC's width is flat.
     - high
     - Not fixed. Six attempts are recorded in ``doc/failures.md`` (Open), three of them on the
       design with the drain keepers: a boost copy in the DAC, low-density reference diodes and
       units on a fixed gate voltage. The crossing needs a DAC width 1.4 to 1.8 times longer at
       -40 C than at 105 C, present within about 1 ns of en, where the hot pulses end; a resistor
       current is there at once but flat, and every current of the bias block arrives 2 to 6 ns
       after en. ``settle_cross`` and ``gain_cross`` stand in ``signoff/pending`` with their best
       figures, and the datasheet asks the SoC to recalibrate after the die cools.
     - ``wake_cross`` at the four end corners (rows ``settle_cross`` and ``gain_cross``, with the
       guarded width at the operating temperature and the settle figures of the neighbouring
       codes reported).
   * - D2
     - The startup bench ran code 11 at every corner, so a DAC whose width follows the boost
       current failed it at ss_cold (bypass still closed at the 15 ns strobe), and that design
       was dropped for the bench's choice, not the circuit's.
     - medium
     - The startup bench finds its strobe code at each corner with four probe slots (the
       longest code whose unguarded bypass ends at least 2 ns before the strobe) and runs slot 6
       at it: 12 at tt, 11 at ss_cold and ss_hot, 13 at ff_cold and ff_hot.
     - ``startup`` at every corner (reported row ``code_strobe``; rows ``gate1_strobe_mismatch``
       and ``gate2_strobe_mismatch`` at its code).
   * - D3
     - Every settling figure followed a 350 ns off time, while in use a slot can follow
       milliseconds of idle.
     - medium
     - The in-use bench (``wake_cross``) calibrates at the corner and runs one slot at a time
       from the off-state operating point: at the same temperature, at the other end of -40 to
       105 C for the end corners, and one code either side of the found code. The node that
       remembers the previous slot is the LNA drain, which floats while the header is off
       (1.16 V after a long idle, 0.27 V after 350 ns at ss_cold), with the bias block's rails.
       Weak keepers hold the LNA and replica drains low while off, and PMOS pull-ups hold the
       rails at vdd. One code below the found code the slot from the off-state point now settles
       as later slots do: 16.80 ns in both at ss_cold (code 11), where it took 30.33 against
       17.21 ns before, and 10.66 ns at tt (code 7), where it took 31.97 ns.
     - ``wake_cross`` at every corner: rows ``settle_idle`` and ``gain_idle``, and the reported
       ``offset_idle`` (the output's mean at 20 ns against the on-state operating point) and
       ``settle_code_lo`` and ``settle_code_hi``.
   * - D4
     - settle was 19.26 ns at ss_cold against 20 ns, before the bias, pulse and DAC are drawn.
     - medium
     - Not met. A row ``settle_margin`` holds settle to 16 ns at every corner. The three
       attempts at a shorter cold need (a doubled vpb diode current, a charge-sharing kick of
       vpb, the vb1 slew helper) each broke another row (``doc/failures.md``, Open); the slew
       helper reached 14.75 ns at ss_cold but moved boost_gate2_error to 8.76 mV at ff_cold.
       settle is 16.39 ns at ss_cold with the guard that adds nothing from code 13 up (U2).
     - ``wake`` at every corner (rows ``settle``, ``settle_margin`` and ``settle_stretch``).
   * - D6
     - ``make wake``, the README's main command, stopped on a fresh clone with "layout of core:
       there is no file build/layout/core.gds": the target built the logic but not the layout.
       CI never ran it, because ``make test`` builds the layout first.
     - high
     - ``wake`` depends on ``rtl`` and ``layout``. Every target that simulates (wake,
       wake-strong, logic, flow, model-sweep, cal-records, crossings, datasheet, gmid, signoff,
       test) was started from a fresh clone and builds what it simulates.
     - ``.ci/run`` runs ``make wake`` on its clean checkout before anything else is built.
   * - D7
     - CI took 176.2 and 208.7 minutes of CPU (user time of ``time bash .ci/run``), against 150.
       The 15 wake runs are about two thirds of it.
     - medium
     - ``make cpu-table`` prints each bench's run time by corner from the logs of the last
       ``signoff run``, and ``.ci/run`` prints it and its own CPU time from the shell's ``times``.
       iip3 runs on KLU with a 10 ps cap, replica has a 1 ns step cap, comp a narrower ramp at the
       same slope, startup KLU with a 5 ns cap, the wake deck's mismatch samples the default
       reltol and its run ends after the fourth operating slot, each with the same judged figures
       (``doc/failures.md``, ``doc/convergence.md``). The CI runs of 6fd0f42 and 1169af5 still
       took 210.5 and 216.5 minutes (eight runs side by side cost 1.2 to 1.7 times the CPU of one
       alone), so ``ci-cpu`` stands in ``signoff/pending``.
     - ``.ci/run`` on a clean clone: it fails above 150 minutes unless ``signoff/pending`` lists
       ``ci-cpu``, and fails while the line stays once a passing run meets the bound.
       ``tests/test_ci_cpu.py`` holds the table to known run times.
   * - D8
     - gate2 against vb2 at the strobe read -9.35 to +2.47 mV over the ten samples, where
       boost_gate2_error allows 6 mV without mismatch, and calibration does not watch gate2.
     - medium
     - A row ``gate2_strobe_mismatch`` within 6 mV. gate2 follows vb1's boost offset through the
       drain and Cc2 more than its own boost, so the vb1 boost source moved to vpm beside the
       main source, a small MIM driven by a local inverter of trise_b takes back that source's
       kick on vpm, and the vb1 dummy is 18 um. The ten samples at tt read -4.12 to +5.50 mV.
       The same change narrowed gate1 (sigma 1.24 to 0.86 mV), which still has one sample of ten
       outside 1.5 mV and stays pending with three attempts (``doc/failures.md``, Open).
     - The startup bench's mismatch run at tt (rows ``gate2_strobe_mismatch`` and
       ``gate1_strobe_mismatch``).
   * - D9
     - In ``scripts/slot_measure.py`` a settle reference window of 100 to 150 ns in place of 130 to
       150 ns, and gain windows from 30 ns in place of 20 ns, each left every unit test passing.
     - low
     - Waveforms that make each window count: a mean tail and an amplitude tail that still move
       between 100 and 150 ns (settle 77.9 and 56.1 ns, 72.1 and 54.1 ns under the mutation), a
       gain 6 dB short from 20 to 26 ns and far lower before 19 ns (0.0 dB, 5.98 dB under the
       mutation), and a dip from 146 to 149 ns for the last window.
     - ``tests/test_slot_windows.py``. Each mutation, applied to a copy of the scripts, fails it
       while the other unit tests pass.
   * - D10
     - replica_delta was 42.9 mV at ss_cold against its 41 mV bound, and power 3.80 mW against
       4 mW at tt, with little room for a redesign.
     - low
     - Each change states its cost in both (``doc/failures.md``). The drain keepers and rail
       pull-ups moved replica_delta by under 0.02 mV and power at tt from 3.785 to 3.780 mW; the
       vb1 boost on vpm added 15 uW and the guard of U1 13 uW. Power at tt is 3.814 mW, 14 uW
       over the 3.8 mW budget, and ``signoff/pending`` lists it (``power-budget``). replica_delta reads 42.94 mV
       at ss_cold.
     - Rows ``power`` and ``replica_delta``.
   * - D11
     - ngspice sets trtol to 1 only in decks with XSPICE devices, so wake_run ran at trtol 7 and
       read the tone's gain 1 dB low; the cross-temperature gains in the README and datasheet
       carried that error.
     - high
     - Every deck with a tone sets ``.option trtol=1 reltol=1e-4 klu`` itself (the iip3 deck
       reltol 1e-5 with a 10 ps cap). A ten times tighter control moves the least gain by
       0.05 dB and the settle figure by nothing (``doc/convergence.md``), and wake_run reads
       14.04 dB at tt against the wake bench's 14.08 dB. The cross-temperature figures in the
       README and the datasheet come from the in-use bench at this control.
     - The convergence runs in ``doc/convergence.md``; ``wake`` and ``wake_cross`` at every
       corner.
   * - D12
     - sw_en rose 1.30 ns after sw in the wake bench (the XSPICE bridges and d_cosim's default
       delay), where the logic's own path is a buffer and a multiplexer.
     - medium
     - The flow buffers the ports with sky130_fd_sc_hd__buf_2 (it chose delay cells before), and
       its report gives 0.695 ns from the sw pin to the sw_en pin at the slow corner
       (ss, -40 C, 1.60 V, 5% derate). d_cosim and wake_run carry that delay.
     - ``flow`` (reported ``flow_sw_path``); ``wake`` prints the delay that it simulates
       (reported ``sw_en_delay``: 0.84 ns at tt, from sw to the analog pin at half supply).
   * - D15
     - The constant-gm unit current rose 1.6 times from -40 to 105 C where the need rose 2.7
       times; an earlier attempt made up the rest with a start-up overshoot.
     - high
     - The need was measured on the current design from single slots from the off-state point:
       the settling edge in guarded width and the hot calibration need at every end corner give
       the slope that the DAC must have (1.4 to 1.7 at ss, 1.5 to 1.8 at ff, with one code of
       margin and the guard of 1.52). No attempt leans on an overshoot; none reached the slope
       in time (row D1).
     - The block decks of attempts 4 to 6 and ``wake_cross`` at the end corners
       (``doc/failures.md``, Open).
   * - D16
     - The first trial started from the power-up state, which needs about 10% more width; at
       ss_hot that alone moved the found code up by one.
     - medium
     - cal_sar runs one priming slot at code 8 with the guard low and no strobe before the first
       trial.
     - ``tb/cal_sar_tb.sv`` through ``tests/test_logic.py`` (exactly one priming slot, first, at
       code 8); the logic bench case whose pass model holds pass low through slot 1 only
       (``tests/test_logic_bench.py``); ``wake`` prints each trial's code and verdict and the
       priming slot's width.
   * - U1
     - A code found at 105 C and 1.89 V failed at 1.71 V (ff_hot 61.1 ns).
     - high
     - The guard lengthens the low codes about 2 times.
     - ``wake_cross`` rows ``settle_supply``, ``settle_supply_hot``.
   * - U2
     - At ss_cold a mismatch sample one code high settled in 22.1 ns.
     - medium
     - The guard adds nothing from code 13 up.
     - ``make wake-mismatch-cold``; row ``settle_code_hi_cold``.
   * - U3
     - The datasheet did not say how much cooling a calibrated code takes.
     - low
     - Reset after any fall in die temperature.
     - The datasheet's start-up sequence and Temperature note.
