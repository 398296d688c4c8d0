# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt unless a
note says otherwise.

## Comparator

- **Hysteresis of 9 mV.** With the NAND SR latch directly on the StrongARM outputs, the trip point
  was +5.9 mV on a rising ramp and -3.3 mV on a falling one. The latch's input load changed with its
  state. Fix: equal decision inverters between the StrongARM and the latch.
- **False trip on slow decisions.** Near zero overdrive both StrongARM outputs dipped below the
  inverter threshold together, both latch inputs went high and out glitched, so the ramp read a trip
  at +4.1 mV. Fix: the decision inverters are skewed to trip at 0.64 V, and out now makes exactly one
  transition per ramp.
- **Idle current of 263 nA at ff_hot.** The latch and buffer gates at L = 0.15 um leaked, one NMOS
  alone about 165 nA. Fix: L = 0.5 um in the latch and buffer, giving 10.7 nA.

## Calibration logic

- **Reset test saw every output X.** The bench set rst_n low in its declaration, which makes no
  negative edge, so the asynchronous reset never fired. Fix: the bench drives rst_n from X to 0 at
  time 0.
- **Icarus 13 crash.** vvp segfaulted when a task took a queue argument. Fix: the trial codes are
  passed as a packed 20-bit vector.
- **The first trial started from power-up.** The slot counter left reset at its last clock, so
  the code-8 trial, which decides the top bit, ran in the first slot after power-up, and that
  slot needs about 10% more width than later ones. At tt the wake bench (extracted core) failed
  code 8 in that slot and found code 9 (settle 12.30 ns, settle_mid 87.7 ns). Fix: one priming
  slot before the first trial, with sw_en and rep_en high for 15 clocks at code 8, the guard low
  and no strobe, so calibration ends 500 ns later. The wake bench now finds code 8 at tt (code 8
  passes, 4, 6 and 7 fail; settle 11.89 ns, settle_mid 34.4 ns) and code 4 at ss_hot as before
  (8 and 4 pass, 2 and 3 fail; settle 11.48 ns). A logic bench case holds pass low through
  slot 1 with code 8 needed: the old logic found 9 there, the new one finds 8.

## Pulse generator and DAC

- **mult= ignored on kit MOSFETs.** The DAC diode was first sized with `mult=4`, and its current
  came out a quarter of the intended value: on sky130_fd_pr__nfet_01v8 and pfet_01v8, `mult` scales
  only the mismatch sigma. Fix: repeated instances, and `nf` for fingers.
- **Timing capacitor wired d g s b with its gate on vss.** It gave 4 fF instead of 200 fF and a
  0.1 ns pulse. Fix: the terminal order.
- **en_b starve clamp drained the delay node.** en_b falls a stage after en rises, so the clamp
  pulled the delay node down within 0.2 ns. Fix: starve is precharged on en instead.
- **Guard ratio 1.36 at code 0.** The bias-line kick over-kicked when guard lowered the final bias.
  Fix: part of the kick capacitor is switched off by guard.
- **Width rose 11% at -40 C with a plain inverter as threshold.** It was slow near its trip point at
  ss_cold, and the ss to tt spread was 29%. Fix: an NMOS with a switched poly-resistor load, whose
  threshold tracks the same vdd - Vgs as the DAC current.
- **2.4% width drift from slot to slot.** With the code switches under the units, idle sources
  recharged from starve by an amount that depended on the previous slot. Fix: PMOS pull-ups hold
  the idle sources at vdd.
- **2 uA standby at ff_hot in the three blocks.** PMOS at L = 0.15 um leak about 90 nA/um at ff,
  105 C with full Vds. Fix: every PMOS there at L = 0.2 um, giving 10 nA.
- **Monotonicity margin of 2.8 sigma from code 7 to 8.** The 0.7/0.35 units mismatched too much.
  Fix: 1/0.5 units, about 5 sigma.
- **Pulse bench took 7.5 minutes.** A 10 ps step was forced over the whole run, and a plain 0.5 ns
  step gave an 11% error in slot 1. Fix: `trtol=1` and a 1 ns step limit (12 s a run).

## RF path and bias

- **Reference took 33 ns to start.** The first start-up circuit was a static detector on vn, which
  released before vp had come down. Fix: a 0.7 ns one-shot on the rising edge of en pulls vp and vpb
  down and vn up, and the static detector stays for power-up.
- **Reference 3% off at the end of trise (settle 16.7 ns in the startup bench).** The boost current
  dropped the shared bias rail by 27 mV and its switching kicked vp. Fix: the boost has its own
  header rail and its own mirror gate, vpb.
- **2.2% bump on vn.** vpb was first made by a copy of Mn2 gated by vn, which coupled vpb's steps
  back into vn. Fix: vpb is derived through a PMOS and NMOS mirror (vq).
- **NF of 4.56 dB.** The x48 sink mirror of the buffer carried the noise of the vbsink diode and its
  PMOS source. Fix: a 4 kohm and 0.52 pF filter on the sink gate, giving 3.3 dB.
- **Buffer gate 270 mV behind vb2.** TG2 was too small and the vb2 boost (x3) too weak. Fix: a
  32 um PMOS in TG2 and a x10 boost copy.
- **Gate1 60 mV short at ss_cold after 6 ns.** The PMOS half of TG1 is off at 0.8 V there. Fix:
  16 um and 16 um switches with half-size charge dummies.
- **vb2 21 mV off under boost at ff_hot.** The vpb to vp ratio drifted over corners and the switch
  fingers were of mixed widths. Fix: the main vb1, vb2 and vbrep sources on vpb too, equal finger
  widths and a doubled boost header.
- **IM3 slope of 3.66 at ff_cold.** The -35 and -25 dBm pair was outside the 3:1 region, so the
  script refused it. Fix: tones at -40 and -30 dBm.
- **S11 of -4.9 dB at tt with Lg = 6 nH.** The placeholder Lg of the analog top did not match the
  sized LNA. Fix: Lg = 9.5 nH (S11 -20 dB at tt).

## Whole circuit

- **The logic ran at about twice the clock rate.** The d_cosim input bridge had an unknown band
  between 30% and 70% of vdig, and the clock gate's edge passed through X. Verilog counts both 0 to
  X and X to 1 as rising edges. Fix: one threshold at vdig/2 on every input bridge.
- **Wake run of 6.6 minutes.** A 25 ps step limit was forced over the whole 4.5 us. Fix: the step
  is left to the truncation error with a 0.5 ns limit, so it is fine only while the tone is on
  (3.5 minutes).
- **Replica 40 mV below the drain.** The LNA's RL and header changed after the replica was scaled.
  Fix: the replica follows them (RL units 10% shorter than RL, header 105 um).
- **Calibration chose code 0 and settling took 112 ns.** The reference's one-shot kick drove vp and
  vpb past their final values, so vb1 overshot by 40 mV for the first 3 ns. A short trise left gate1
  high and the drain low, which the comparator takes as a pass, so every trial passed. Fix: the vpb
  kick device halved (1 um), so vb1 approaches from below and short pulses fail. The startup figure
  stays at 3.5 ns.
- **Settling of 56 ns at the found code 10.** The buffer gate settles after the drain, because vb2 is
  the slowest bias line and the drain's 0.6 V fall couples into gate2 through Cc2. The comparison
  watches only the drain, so it passes before gate2 is ready. Fix for this cut: the guard switches
  ten diode units instead of six, for a width ratio of 1.8 instead of 1.5 (settle 16.4 ns at tt).
  A faster vb2 line, which would let the ratio return to 1.5, is not built.
- **Wake run post script failed at ss_cold, ff_hot and four mismatch samples.** wrdata printed time
  with 7 digits, so two points a fraction of a picosecond apart shared a time stamp, and the reader
  refused the file as not increasing. Fix: 10 digits in the deck, and the reader keeps the last
  point of a repeated time stamp (time that runs backwards still fails).

## Corners and mismatch

These notes come from closing the corners and the mismatch run on the schematic. Figures name their
corner.

- **Every trial failed at ss_cold at -40 dBm, and settle reached 54 ns.** The wake bench applied
  -20 dBm instead of -40 dBm, and the large signal hid a replica that read only half of its designed
  delta: res_high_po's contact head does not scale with length, so units 10% shorter were only 5.5%
  lower. Fix: the tone at -40 dBm (EMF amplitude 6.32 mV), and the replica's load built from RL's two
  units with a string of three units of nearly their length across them, so head and body weigh
  alike and the ratio (0.85 of RL) holds within 0.1% over the corners.
- **Replica against the drain, 45 mV sigma.** The LNA and the replica had separate 5 um bias
  diodes, and vb1 minus vbrep explained most of the spread. Fix: the replica gate on the vb1 diode.
  A 1:2 replica then gave 12.6 mV sigma, and a single RL unit has about 1% head mismatch (5 to 6 mV
  at the drain). Fix: a 1:1 replica and RL from two long units, 6.3 mV sigma in 30 samples.
- **Replica bench drain drifting 4.7 mV over 40 ns at ss_cold.** Code 8 left gate1 61 mV low, and
  RB1 C is 63 to 67 ns, not 35 ns. Fix: the longest pulse, a window at 480 to 500 ns, and a drift
  check that fails the run. A mismatch sample whose pulse ran 60.7 ns failed the old 60 ns trise
  limit, which is now 100 ns.
- **NF of 4.51 dB at ss_hot.** Fix: M1 of 40 fingers instead of 32, Cin 23 um, Cf 4.5 um and RL of
  130 ohm, for 3.77 dB at ss_hot on the schematic. A larger RL with the wider M1 only moved the drain
  down and slowed its settling at ss_cold, for no gain.
- **Gates kept the boost copies' mismatch.** When the switches opened, gate1 and gate2 held the
  combined value of the main branch and its boost copies. Fix: a boost pulse (trise) and a longer
  bypass pulse, so each boost ends 3.5 to 5.9 ns before its switch opens and the gates settle on the
  main branches. The bypass hold was first 12.7 ns at tt, past the strobe, and is now set by a
  shorter hold resistor.
- **Code 0 at tt and 32 ns settle with a 280 uA vb1 branch.** The strong main branch charged gate1
  inside the hold at any code, so calibration was blind, while gate2 was dragged by a late drain
  swing that the comparison does not watch. Fix: the vb1 main branch back at 70 uA into one 5 um
  finger, with six boost copies. A 7 um diode at 100 uA falls in another model bin, where vb1 sat
  30 mV low and NF at ss_hot rose by 0.44 dB, so it was not kept.
- **Boost started 4 ns late at ss_cold.** The vq mirror gate charged at only 25 uA. Fix: 100 uA.
- **Boost switch-off kicked vb1 by -8 mV and vb2 by +5 to +7 mV.** Fix: charge dummies on vb1 and
  vb2 beside the boost switches.
- **trise_b lagged trise by 23 to 41 ps, and by 150 to 240 ps in the first circuit.** Fix: a
  complementary output through an inverter and an always-on pass gate, tied by a weak
  cross-coupled pair, with the stages resized; 12 to 24 ps now.
- **Sink line slowest at ss_cold.** The sink gate filter charged only from the 50 uA vbsink branch
  through Rf. Fix: the vbsink source on the boost-side mirror, its own boost copy, and a low-Vt
  switch that shorts Rf while bypass is high.
- **Gate errors read at a single point caught 3 mV of ringing** in the input network. Fix: the
  errors are means over 2 to 4 ns after the bypass falls.
- **Settle of 21.3 ns at ss_cold.** The gain stays 2.7 dB low while the bypass switches hold gate1
  and gate2 on the bias lines, and the guarded pulse at code 12 was 12.6 ns, so the switches opened
  near 20 ns. The guard's ratio of 1.8 dated from the first circuit, where the buffer gate settled
  after the drain. Fix: six guard diode units instead of ten, a ratio of 1.50 to 1.54; 18.9 ns at
  ss_cold.
- **IIP3 with no figure at ff_cold.** The IM3 slope from -40 to -30 dBm is 2.4 at the output, while
  at the drain and at the buffer gate it is 3.0. The source follower adds its own product, near
  -94 dBV at the output from -40 to -30 dBm, which first adds to the LNA's product and then
  cancels part of it. Numerics were ruled out (reltol 1e-6 and a 2 ps step give the same lines).
  Fix of the figure: the lowest single-level intercept over -40, -35 and -30 dBm and both
  sidebands, with the slopes reported, so the figure cannot be optimistic.

- **The startup bench read the switch edges up to 14 ps off.** Its 100 ps step cap with the default
  trtol left the truncation error loose on the 50 ps edges (trise skew -8.8 ps at tt, against
  +5.8 ps with trtol=1), and the cap made the 10 us off time most of the run. Fix: trtol=1 and
  reltol=1e-4 with a 1 ns cap, which match a 100 ps cap at that bound within 0.1 ps and 0.01 mV at
  tt in a fifth of the CPU time (51 s against 270 s, extracted core). gate1_strobe_mismatch then
  reads 5 of 10 samples outside 1.5 mV, where it read 4.
- **The startup bench's fixed strobe code vetoed a width that follows temperature.** Slot 6 ran
  code 11 at every corner, and with the DAC of crossing attempt 3 code 11 at ss_cold was a 9.6 ns
  pulse whose bypass was still high at the 15 ns strobe. Fix: four probe slots after slot 4 halve
  towards the longest code whose bypass ends at least 2 ns before the strobe at the corner (the
  run stops before each probe and sets its code), and slot 6 runs that code. The script checks
  the code against the probe file and prints it as code_strobe: 12 at tt, 11 at ss_cold and
  ss_hot, 13 at ff_cold (extracted core, circuit of 041e6c4). Slot 5 still follows 10 us off. The
  four probes add about 2 us of simulated time.

## Core layout and extraction

These notes come from drawing the core and simulating its extracted netlist in every bench.

- **The drawn core failed LVS on its wire-load capacitors.** The estimated wire loads in lna and buf
  are ideal capacitors, which the match refuses, and the MIM capacitors' plates are compared in
  order. Fix: the wire loads are dropped from the drawn cells, since the extraction gives the
  wiring, and Cf and Cc2 are written with their top plates on the gate side, as drawn, so the
  bottom plates' capacitance to the substrate sits on the drain.
- **The startup figures and wake_cross lost the sink gate and the core's extracted view.** The
  extracted core is flat, so the sink gate comes back as xcore.xbuf_sgate, and wake_cross included
  the schematic core after signoff's netlist. Fix: the startup script maps the flat name, and
  wake_cross leaves out the bench's include of a cell that the netlist already gives.
- **replica_delta of 32 mV at ss_cold with the extracted core (88 mV at ff_hot).** The extraction
  gives M1 and the header as 5 um fingers, and the kit's corner shift of the threshold depends on
  an instance's own width, so a 5 um finger moves about 12% further than a 200 um device written
  with nf = 40. The extracted drain sat 12 mV above the schematic one at ss_cold and 10 mV below at
  ff_hot, and the replica, still written with nf, did not follow. Fix: the replica's M1 and header
  are written as fingers (w = 5 um with mult and m), 42.9 to 78.4 mV over the five corners and
  8.2 mV sigma in 30 samples at tt against the extracted core.
- **switch_skew of 56 ps at ss_hot on the extracted core.** The bypass lines carry 37 to 41 fF of
  wiring in the core, and bypass_b's rising edge comes through the NAND's series pull-down and the
  pass gate. A run with a 5 ps step gave 46 ps where the bench, at its 100 ps step limit, read
  52 ps, so the bench reads an edge to about 10 ps. Squaring the hold inverter's edge with two more
  inverters moved it by only 4 ps and was not kept. Fix: the bypass output's pull-down at 2.5 um
  instead of 4 um: 12 and 14 ps at ss_hot and -6 and -11 ps at ff_cold with a 5 ps step, and
  17.3 ps (ss_hot) and 15.8 ps (ff_cold) as the startup bench reads them.

## Model

These notes come from the Verilog-A model and its fit (`model/fit.py`, the model bench), always
against the extracted core.

- **Model gain 0.58 dB above the transistors at tt.** The follower's gain and output resistance
  came from kit devices at its bias, without the core's wiring. A stage check on the afe showed
  out over gate2 at 0.762 against 0.795 in that block: the wiring ties out to the follower's drain
  node (23 fF), which then moves 15% of gate2. Fix: the Cc2 divider and the follower are taken from
  the extracted core at its bias with the drain driven, and the follower's gain is set so that its
  loaded gain matches. gain_err_db is now 0.07 dB at tt and 0.06 to 0.08 dB at the five corners.
- **Model gain of -14.5 dB at ff_cold (an error of 30 dB).** The wake-up clock's equation had no
  operating point with sw_en fully high, so ngspice found a singular matrix at that node and the
  model's .ac ran from a failed point. tt got through only because tanh stops just short of 1.
  Fix: a leak that puts the clock at 10 us in the operating point, which moves it by 0.03 ns over
  a 25 ns slot start.
- **The model's needed code was higher than the one calibration finds on transistors.** The
  first law gave 13 at tt, 13 at ss_hot and ff_cold, 5 at ff_hot and none at ss_cold, against 9,
  4, 11, 3 and 12 in the wake bench, and 39.8 ns at tt with code 9. tau_fast was fitted on the
  drain with trise and bypass held high from sw_en, over its whole approach (2.76 ns at tt), and
  tau_slow on the unboosted gate's tail (17.3 ns). Block runs with the real trise of every code
  (extracted core) show a different shape. The drain error at the opening barely moves for the
  first 5.6 ns at tt and then falls by e every 0.53 ns of width. After the opening it decays
  over 57 ns, not 17 ns. Fix: a boost lag t_lag (0 keeps the old law), with tau_fast and t_lag
  fitted on the gate error 0.3 ns after bypass falls at the codes inside the band, and tau_slow
  on its decay over the next 8 ns. The needed code is now 8 at tt, 13 at ss_cold, 5 at ss_hot,
  11 at ff_cold and 1 at ff_hot, the same codes that the blocks' own drain error at the strobe
  gives. The fit takes 32 to 41 s of CPU a corner, up from 22 to 27 s.
- **Model settle time short of the wake bench.** With the lagged law alone, and the sweep reading
  the mean within 15 mV without a tone, the settle time at the wake bench's code was 8.4 ns at tt,
  13.5 ns at ss_cold, 8.7 ns at ss_hot, 8.4 ns at ff_cold and 5.6 ns at ff_hot. That is within
  1.4 ns of the blocks' mean but 2.2 to 5.8 ns short of the wake bench. A wake run at tt (code 9,
  12.30 ns) shows why: the mean settles 8.2 ns after sw, but the gain is about 4 dB low until
  bypass falls, and the amplitude criterion (1 dB) holds the figure to 12.3 ns. Fix: the closed
  switches load gate1 and gate2 with their conductance at 2.44 GHz (g_on1 8.1 mS and g_on2
  1.8 mS at tt, from bias_sw closed at the bias), and the sweep runs the wake bench's -40 dBm tone
  and settle criterion. Settle at the wake bench's code is now 10.2, 16.4, 9.4, 10.2 and 6.6 ns
  from sw_en, 1.2 to 2.9 ns short of the wake bench, of which about 1.25 ns is the lead of sw
  over sw_en. gain_err_db is unchanged, since the on-state .ac runs with the switches open.
- **Two fitted codes at ss_cold.** At ss_cold only codes 11 and 12 open with a drain error
  inside 10 mV to 0.7 of the headroom (code 13 opens after the strobe), so the line there has no
  residual to check it. As a check outside the bench, guard-on runs of every code (run folder
  `/work/run-model2/explore`) add codes 9 and 10 with the guard. The line through all four gives
  tau_fast 0.90 ns and t_lag 8.84 ns, every point within 0.04 of it in the logarithm, and the
  same needed code. At tt the guard-on points fall on the guard-off line within 0.15, so the
  closed time w + hold carries both. Adding them to the bench would cost about 0.6 to 1.3 s of CPU
  a run, and we left them out.
- **The DAC fault leaves the opening law without codes at ff_cold.** With the DAC fault the
  widths are about a third, every code up to 14 opens with the drain still saturated at ff_cold,
  and the bench stops there ("0 codes open within the fitted band") instead of reporting the
  width. The row still misses at tt, ss_hot and ff_hot (0.97, 1.24 and 0.89 ns). At ss_cold the
  width deck itself fails under the fault, as it did before this change.
- **First fault aimed at model_width_c8 was too weak.** Five of the ten DAC diode units left out
  moved the code 8 width from 3.58 to only 2.15 ns at ss_hot, 2% below the 2.2 ns bound. The
  fault then became the reference resistor drawn 2.2 um long instead of 22 um (1.24 ns).
- **signoff counted the 2.2 um DAC fault as not caught.** A bench that stops at one corner gives
  no value there, and signoff judges a fault only on values, so the CI run of 6abce45 failed its
  faults check. Two fixes in the fit: a code whose switches are still closed at the end of the
  opening run is left out (it opens after the strobe), and the width law is fitted with w_min and
  w_code held at zero or above, the bounds the model declares (a negative w_min stopped the
  model's own run). With those, a reference of 44 um (twice the width) still stops the fit at
  ff_hot, where every code then settles before its switches open and none lies in the fitted
  band. The fault is now the reference drawn 32 um long (a mistyped digit). Every corner gives a
  value, and the row misses at ss_hot (4.69 ns against 4.5 ns) and holds at the other four
  (3.34 to 4.49 ns). The fit's range is listed in signoff/pending.
- **The 32 um DAC fault stopped the fit at ff_hot once the vb1 boost moved to vpm.** Calibration
  at ff_hot then finds code 2, and with the longer widths only one code lies in the fitted band
  there, so the CI run of 6fd0f42 failed its faults check with no value at ff_hot. The fault is
  now the reference drawn 16 um long: the model bench gives a value at all five corners and the
  row misses at ff_cold and ff_hot (2.00 and 2.18 ns against 2.2 ns). A reference of 18 um missed
  at ff_cold only (2.17 ns).

## Logic and flow

Figures here come from the RTL (Icarus, or d_cosim against the Verilog-A model) and from the
routed block of the stock OpenROAD flow.

- **The reset test counted sw_en as unknown.** The test left sw unknown for the whole first
  calibration, and once cal_done rises sw_en passes sw straight through, so sw_en went X with
  it. That is the intended behaviour, not a reset fault. Fix: sw stays unknown only until the
  last trial has ended. A copy of the SAR without the reset of cal_fail gives x_outputs = 1, so
  the test still sees a missing reset.
- **Needed code 15 could not be set with the model's default width law.** Codes 14 and 15 give
  22 and 42 ns of trise, both past the 15 ns strobe, so the comparator sees the same drain at
  both. Fix: the cases for codes 14 and 15 run the model with w_code = 8 ns (6 and 10 ns of
  trise), and tau_fast puts the needed width halfway between the two codes' widths.
- **Slow Liberty view.** On the same routed block the setup slack was 1.14 ns with
  ss_100C_1v60 and 0.92 ns with ss_n40C_1v60, so at 1.60 V the cold view is the slower one; hold
  slack was 0.209 ns with ff_n40C_1v95 and 0.224 ns with ff_100C_1v95. The flow runs with
  ss_n40C_1v60 and ff_n40C_1v95. The worst setup path is strobe, launched on the falling edge
  and timed to the next rising edge with 2 ns of output delay.
- **Routed block as it stands.** 149 cells and 46 taps on a 60 um by 60 um core, 0 routing
  violations, 0 antenna nets, 0 unrouted nets; worst setup slack 0.891 ns (slow), worst hold slack
  0.203 ns (fast), with 82 s of user CPU time for the whole flow on one thread. No attempt missed.
- **Calibration records against the fitted model differ from the transistors.** With each corner's
  model card, cal_sar finds code 13 at tt, ss_hot and ff_cold, 5 at ff_hot, and no code at ss_cold
  (cal_fail, code 15 applied). Each agrees with the needed code that the model bench prints from its
  fitted law, so the SAR and its d_cosim harness do what the law asks. The wake bench on the
  transistors (extracted core) finds 9 at tt and 3 to 12 over the corners, so the fitted settling
  law asks for longer pulses than the circuit needs, most at ss_cold. This is left to the model's
  fit; the records say that their figures come from the model.
- **Planted fault sar_applies_failing_code.** With the patch, the logic bench applies code 8
  where code 9 is needed and code 14 where 15 is needed: failures = 2 (x_outputs = 0).

- **The flow's port buffers were delay cells.** Left to itself, buffer_ports chose
  sky130_fd_sc_hd__clkdlybuf4s15_1 for all 14 ports, so 0.87 ns of the 1.13 ns rising path from sw
  to sw_en (slow corner, 5% derate) was port buffering, and that path counts in every wake-up
  time. Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2`. The path is now 0.695 ns
  rising and 1.222 ns falling, setup slack 1.165 ns and hold slack 0.200 ns, with 0 violations.
  The flow bench prints the path (sw_path_rise_ns), and the wake and wake_run decks carry it.

## Build and CI

- **make wake stopped on a fresh clone.** signoff sim reported "layout of core: there is no file
  build/layout/core.gds", because the target built the logic for d_cosim but not the core layout.
  CI never ran it, since `make test` builds the layout first. Fix: wake depends on the layout too,
  every target that simulates was started from a fresh clone, and `.ci/run` runs `make wake`
  before anything else is built.
- **CI stopped at pip with the system's PATH.** Without the pyenv shims on PATH, python3 is
  Debian's 3.13, which has no scipy and refuses `pip install` (externally-managed-environment).
  Fix: `.ci/run` installs requirements.txt into a virtual environment of its own and puts it first
  on PATH, so it no longer depends on HOME or on which Python comes first.
- **CI over its CPU bound.** The CI run of 1b2f21d took 176.2 minutes of user time and a review
  run 208.7, against 150. Single runs at tt (extracted core, shared machine) gave wake 11.3 min,
  iip3 6.0, wake_cross 5.5 (ss_cold), startup 1.5, model 1.0, pulse 0.6, replica 0.5 and comp 0.4.
  The wake bench runs 15 times and is two thirds of the total. Cuts in the benches that change no
  figure:
  - iip3 on KLU: 299 s against 394 s run side by side, iip3_dbm -4.4061 against -4.4059 dBm and the
    IM3 slopes within 0.0001. A 10 ps step cap in place of 5 ps ran in 192 s but moved iip3_dbm to
    -4.4529 dBm and gv_tone_db by 0.025 dB, so the 5 ps cap stays. A shorter run is no cut either:
    windows ending anywhere from 60 to 200 ns read -4.21 to -4.58 dBm, so the figure moves with
    the window's place.
  - replica with a 1 ns step cap in place of 0.1 ns: 116 s against 566 s for 31 runs, delta_mv
    within 0.004 mV in every run (sigma 8.1761 against 8.1762 mV). KLU gave nothing on this small
    circuit.
  - comp: a 200 ps step cap moved 18 of 30 offsets by 0.2 to 0.4 mV (sigma 1.717 against
    1.638 mV), and 50 ps still moved 11, so the 20 ps cap stays. The ramp spans 8 mV each way
    instead of 15 at the same slope, so every input level comes 35 strobe periods earlier. Every
    offset is the same in all 30 samples (sigma 1.637814 mV both), the decision delays agree
    within 1e-6 ns, and the 30 runs took 322 s against 561 s.
  - KLU in the model fit's decks saved under 10% and moved needed_code at tt from 8 to 9, so the
    fit keeps the default solver.
- **ngspice's rusage gives wall time here.** Two runs of one deck that shared a single core each
  printed a total analysis time of 14.5 s, against 7.7 s for the deck alone, so rusage cannot split
  the CI's CPU time by bench on a loaded machine. The run-time table reads each run's time from
  the start and end of its log instead, which is its CPU time while every run has a core.

- **CI took 210.5 minutes of CPU on a clean clone with every bench in (6fd0f42).** It took
  40.0 minutes of wall time on 8 cores. The table that `.ci/run` prints puts the fifteen wake runs
  at 115 of the benches' 202 minutes, the in-use bench at 29, startup at 18 and iip3 at 15. A run
  costs more CPU when eight run side by side than alone: a wake run at tt took 6.8 minutes alone
  and 11.7 in CI, the model bench 0.7 and 1.05, startup 1.0 and 1.2, so the estimate of about
  146 minutes from single runs was short. One more cut was tried on the wake deck: calibration at
  the default reltol and `option reltol=1e-4` before the operating slots resume. The run took
  293 s in place of about 407 s, but the least gain read 13.88 dB against 14.10 dB, since
  ngspice keeps the reltol that the transient started with. Not kept; `ci-cpu` stays in
  `signoff/pending`. The CI run of 1169af5, with the DAC fault replaced and nothing else that
  simulates changed, gave the same figures in 42.0 minutes and 216.5 minutes of CPU.

## In use

These notes come from the in-use bench (`wake_cross`) and the time-step and Switch-path repairs,
always on the extracted core. The decks' own control is recorded in `doc/convergence.md`.

- **wake_run read the tone's gain 1.3 dB low, and the wake bench 0.26 dB low.** ngspice reduces
  trtol to 1 only in decks with XSPICE devices, so wake_run ran at trtol 7 (tt, one slot at
  code 8: 12.81 dB), and trtol 1 with the default reltol still gave 13.83 dB where a ten times
  tighter control converges at 14.08 to 14.09 dB. Fix: `.option trtol=1 reltol=1e-4 klu` in
  both decks. The wake bench's least gain rises by about 0.2 dB (tt 13.88 to 14.08 dB, ss_hot
  13.04 to 13.27 dB), and wake_run at tt now reads 14.04 dB against the wake bench's 14.08 dB.
  The settle figures did not move.
- **wake_run's Switch path was 1.1 ns short.** wake_run drove sw_en from sw through one kit
  buffer (0.22 ns at ss_cold), while the wake bench went through the bridges and d_cosim's
  default delay (1.30 ns). The routed logic, from the stock flow at its slow corner
  (ss_n40C_1v60, 5% derate), takes 1.131 ns from the sw pin to the sw_en pin on its rising edge:
  0.360 ns in an input buffer, 0.263 ns in the mux2 and 0.508 ns in an output buffer (the flow
  puts sky130_fd_sc_hd__clkdlybuf4s15_1 on every port). The falling edge takes 1.521 ns and
  counts in no figure. Fix: d_cosim carries 1.031 ns (the routed delay less the bridges' 50 ps
  and half of the output bridge's 100 ps edge) and wake_run a copy of sw delayed by 1.131 ns with
  the output bridge's edges. Both benches print sw to sw_en at the analog pin: 1.273 ns at tt,
  1.326 ns at ss_cold, 1.312 ns at ss_hot and 1.252 ns at ff_cold, where the wake bench read
  1.248 ns at tt before.
- **The first slot after a long idle needs more width one code below the found one.** At the
  found code the idle slot settles as later slots do (tt code 8: 11.89 ns; ss_cold code 12:
  19.26 ns), but at tt code 7 the slot from the off-state operating point settles in 31.97 ns and
  the slot after it in 11.48 ns, and at ss_cold code 11 in 30.33 ns against 17.21 ns. The output
  mean at 20 ns sits 16.0 mV below its 130 to 150 ns value in the idle slot and 7.8 mV below in
  the later one (ss_cold, code 11). Comparing every node at the off-state point with the state
  350 ns after a slot shows the LNA drain (with the RL top and the follower's header node)
  floating while the header is off: it sits at 1.16 V after a long idle and at 0.27 V after a
  normal off time, since M1 pulls it down as the slot ends and only header leakage lifts it. The
  bias block's header-side nodes (vddb, p1, p2, ps) also differ, by 0.3 to 0.6 V. Holding the
  drain group at its post-slot values at the start (.ic) brings the idle slot to 17.21 ns and
  the mean at 20 ns to 9.8 mV low; the bias group alone gives 14.4 mV low. A 0.5/0.15 um NMOS from
  the drain to vss, gated by en_b, in a scratch copy of afe.sp made both slots settle alike
  (17.21 ns at ss_cold code 11, 11.48 ns at tt code 7). Fix: a keeper on the LNA drain while
  en_b is high and one on the replica drain while rep_en_b is high (five 0.42/15 um NMOS in
  series, under 1 uA each), and PMOS pull-ups that hold the bias block's rails vddb and vddbb at
  vdd while en is low. With them the slot from the off-state operating point and the slot after
  it settle alike one code below the found one: 11.48 ns in both at tt (code 8) and 16.80 ns in
  both at ss_cold (code 11), and wake_cross at tt reads 10.66 ns for code 7 from the off-state
  point. Gv, S11, NF and replica_delta stay within 0.01 dB and 0.02 mV of the datasheet at every
  corner, power at tt is 3.78 mW, and standby at ff_hot rises from 6.43 to 7.30 uA.
- **The wake bench took 494 s of CPU at tt, and 696 s with the priming slot under a heavier load.** Fix: the tone only where a figure reads it
  (the trials and the priming slot to the comparator's decision, the code-8 trial whole, the
  first two operating slots), KLU, and a 2 ns step cap in the off times. The converged control
  costs 2.3 times the points in a window with the tone, so a run still takes 400 to 413 s of
  CPU at the four corners run (88631 points at tt, against 81390 for the D16 deck at the old
  control), over the 4-minute aim. The in-use bench takes 166 to 226 s a corner.
- **The priming slot's tone shows in the next slot.** A trial run without the tone in the
  priming slot moved the code-8 trial's mean by 0.5 mV and settle_mid from 38.1 to 40.6 ns at
  tt, since the drain keeps the previous slot's state (the note above). The priming slot keeps a
  trial's tone.
- **A code found at 1.89 V and 105 C failed once the supply fell to 1.71 V.** The in-use bench,
  given a run at the other end of the supply range (two slots from the off-state operating
  point, the second 500 ns later), read settle_supply at ff_hot at 61.07 ns in the first slot and
  36.89 ns in the second (code 2), and at the typical process, 105 C and 1.89 V (code 0) 50.0 and
  9.43 ns, on the DAC with the plain guard of 1.5 times (extracted core, runs of the bench on that
  circuit). Held-code slots at 105 C and 1.71 V gave at ff code 3 (2.67 ns guarded) 41.4 and
  8.6 ns, and at tt code 2 (2.83 ns) 9.4 ns in both slots. At 1.89 V the same corner settled at
  code 2 in 7.8 ns. Three things add up:
  - The lines settle later at the low supply. At ff, 105 C and 1.71 V, code 3, vb1 was still
    10.6 mV low and gate1 11.7 mV low 8 ns after Switch, just before the switches opened, where
    at 1.89 V gate1 was 3.3 mV low. en and trise rise about 0.2 ns later, and the vpm kick lands
    60 mV below its final value against 107 mV at 1.89 V, so the boost starts weaker.
  - At 105 C the LNA header's leakage outweighs the drain keepers. After a long idle the drain
    sits at 1.52 V (ff, 1.71 V) and 0.87 V (tt, 1.71 V), against 0.87 and 0.21 V 350 ns after a
    slot, so gate2 gets less charge through Cc2 when the header turns on and the first slot needs
    the longer pulse. A keeper that held the drain at ground would draw the header's leakage
    (about 19 uA at ff_hot, against the 10 uA standby row).
  - The hot corners calibrate at the bottom of the DAC (code 2 at ff, 0 at tt), where the
    guard's 1.5 times added under a nanosecond.

  Fix: a guard that adds more at the low codes and none at the top (DAC, next note). settle_supply
  is now 9.43 ns at ff_hot and 10.25 ns at the typical process at 105 C, and the reverse
  direction and the cold ends meet 20 ns as before.
- **A mismatch sample that calibrated one code high at ss_cold missed 20 ns.** In `make
  wake-mismatch-cold` (eight samples of the whole circuit at ss_cold) on the plain guard, six
  samples found code 11 or 12 and settled in 16.39 to 18.85 ns, and sample 6 found code 13 and
  settled in 22.13 ns. The in-use bench's code 13 at ss_cold (used at 105 C) took 21.72 ns. At
  ss_cold the settle time is the guarded pulse plus about 8.5 ns of bypass hold and release:
  codes 11, 12 and 13 are 8.26, 10.31 and 13.69 ns guarded and settle in 16.80, 18.85 and
  21.72 ns from a long idle. The DAC's current is 16 - code units, so the step from code 12 to 13
  adds a third of the width, and calibration at ss_cold already asks for about 1.6 times what
  settling needs. Fix: the guarded current is about 0.32 (22 - code) units, so the guard
  lengthens the pulse about 2 times at code 0, 1.7 times at code 8 and not at all at code 13.
  At ss_cold code 12 is now 8.17 ns guarded and settles in 16.39 ns, and code 13 9.03 ns and
  17.62 ns (held-code slots); the in-use bench reads settle_code_hi at ss_cold at 17.21 ns.
- **The first cut of that guard re-drew the startup bench's mismatch samples.** It added 23
  devices to the DAC (twelve more guard diode units and a branch of five units with its switch
  and pull-up). ngspice draws mismatch in instance order and the startup bench places the DAC
  ahead of the bias, so every sample drew the bias anew. In that draw sample 6 had a vb1 boost
  offset of +12.1 mV (the old draw's largest is 10.2 mV), and gate2 read +9.91 mV at the
  strobe against 6 mV and gate1 +2.49 mV. The circuit runs the startup bench's slot 6 with the
  guard off, where its widths were within 2% of the old DAC's, so the miss is that of the draw;
  gate2's spread about its +1.6 mV nominal has a sigma of about 3.5 mV, and ten samples all
  inside 6 mV are not a safe draw. Three changes aimed at a sturdier gate2 in that draw were
  screened on its samples 1 and 6 and dropped: a longer bypass hold (Rh of 17 and 21 um, gate2
  8.37 and 7.08 mV in sample 6), a 2 pF capacitor across the vb2 line's Rx (6.81 mV, nominal
  moved to -1.91 mV) and the vb2 boost held on through the hold (its own mismatch spread gate2
  from -19.25 to +8.46 mV). Putting the startup bench's blocks in the afe's order stopped
  ngspice at 1.16 us (time step too small at the LNA header's node). The DAC as built keeps the
  number, kind and order of its devices: the guard diodes are the six old ones with four unit
  fingers each, the guard branch (one six-finger unit, its switch and its pull-up) takes the
  places of the kick trim's switch and its inverter, and the kick is two fixed MIMs. Every bench
  then draws its samples as before (vb1 boost offsets identical in all ten startup samples).
  gate1 reads -1.78 to +1.47 mV (1 outside, as before: -1.82 to +1.44 mV) and gate2 -3.74 to
  +5.84 mV (before -4.12 to +5.50 mV), so gate2 keeps only 0.16 mV to its bound. A guard from
  the kick alone (most of the kick switched off with the guard, weaker guard diodes) gave 2.44 ns
  at ff code 2 and 1.71 V, against about 2.8 ns needed, and was dropped. The guard branch's
  sources are pulled up by a 0.42 um PMOS, as on the bit branches; a 2 um one moved pulse_slot_drift
  at ss_hot from -1.66% to -2.33% (row 2%), and pulse_slot_drift is -0.58 to -1.66% over the five
  corners, against -0.30 to -0.90% before.
- **A wake run took 16.3 minutes of CPU alone at tt on this machine, against 6.8 minutes
  recorded earlier.** The bench's 20-minute time-out then stopped the wake runs at ff_cold and
  ff_hot, which take 23 to 25 minutes alone, in a full `signoff run`. The same deck with the DAC
  before these changes took 23 minutes at ff_hot, so it is the machine. The wake and in-use
  benches have 45 minutes.

## Open

- **Calibration at 105 C used at -40 C (wake_cross).** With the DAC's own temperature-flat
  reference (attempt 1, the design as built), calibrating at ss, 105 C finds code 4, and that code
  at -40 C settles after 117 ns with the least gain at -7.5 dB (ff: code 3, 122 ns; extracted core).
  The reverse direction meets 20 ns. A width found hot is about 2.7 times too short cold: the
  constant-gm branches carry half the current at -40 C (the vb1 branch 39 against 73 uA at ss), and
  the boost gate vpb starts late there, because its kick lands 0.2 V short of a higher PMOS
  threshold. The window at -40 C is narrow, about 8 to 12 ns of guarded pulse at ss, and slot 1
  after power-up needs about 10% more than later slots (ss, code 10: 75 ns against 14.8 ns).
  Attempt 2 took the unit current from a half-size copy of the bias's constant-gm reference (the
  same devices and densities, Rs doubled, the same one-shot kick and static start-up) into the same
  diode units, with a minimum branch of two units so that code 15 stays under 40 ns at ss, -40 C.
  The unit current rises 1.6 times from -40 to 105 C at ss and ff, and the copy overshoots for about
  2 ns after en, by 2.9 to 5.8 times its final current, which stretches the ratio further at ss.
  Codes found: 9 at ss_hot, 7 at ff_hot, 9 at ss_cold, ff_cold and tt. wake_cross gave 20.08 ns at
  ss_hot (missed: 12.1 ns of guarded pulse at -40 C), 10.66 ns at ff_hot, 13.1 ns at ss_cold and
  9.4 ns at ff_cold. At ss_hot the first trial (code 8, 2.47 ns) fails only because it is slot 1,
  which moves the code up by one. Attempt 3 added a guard of five diode units instead of six (six
  gave 1.8 to 2.2 at code 8, because with the guard on the overshoot is a smaller part of the
  width). wake_cross then met 20 ns at all four corners: 19.67 ns at ss_hot, 10.25 ns at ff_hot,
  12.70 ns at ss_cold and 9.43 ns at ff_cold. The wake rows held at the five corners (19.67 ns at
  ss_cold, 3.80 mW and 0.84 uA at tt), and so did the pulse rows (slot drift -0.6 to -1.5%). The
  startup bench failed at ss_cold, though: its slot 6 runs code 11, which at -40 C is now a 9.6 ns
  pulse, so bypass is still high at the 15 ns strobe. A code that follows the boost current no
  longer gives one width at every corner, and code 11 at ss_cold can only stay short enough if the
  top of the DAC is flattened (a minimum branch of about eight units) or the bench picks its strobe
  code per corner. The design is back as built. Two more ideas were screened with the pulse bench
  and dropped. A PMOS threshold at the boost sources' density, whose swing follows vpb's, made the
  ratio far too strong at ss (16.2 against 5.4 ns of guarded pulse at code 8). A copy of the vq and
  vpm mirror chain rang at start-up.
- **gate1 at the strobe in mismatch.** The row reads gate1 against vb1 at the strobe in slot 6 of
  the startup bench (code 11, guard off), in 10 samples at tt. Figures are from the schematic
  blocks with the extracted core. Before the attempts below this branch gave -2.49 to +0.87 mV
  (4 outside, sigma 1.19 mV, -0.68 mV without mismatch). The error is the offset that the boost
  leaves on vb1 and gate1 when trise falls, of which the 70 uA branch (gm 0.91 mS into about
  2.5 pF, 2.7 ns) takes off about four fifths within the 4.7 ns hold. The whole-circuit mismatch
  run settles in 10 of 10 samples.
  - Where the spread comes from. One-slot decks (the bench's cells and seeds, power-up and one
    slot at code 11), with mismatch left in one group of devices at a time, give these sigmas at
    the strobe (1.30 mV with all of them): the main diode and source 0.84 mV, the vpm and vpb
    mirror diodes with their NMOS mirrors 0.77 mV, the boost copies 0.38 mV, the pulse generator
    0.26 mV and the core 0.15 mV. The main diode alone gives 0.87 mV: a single 5 um finger at
    L = 0.15 um has about 6 mV of threshold sigma, and 6/7 of it sets the boost offset. Larger
    boost copies can therefore take off at most 0.38 mV in quadrature, and with no boost mismatch
    at all 4 of 10 samples were still outside.
  - Limits of the other levers. At code 11 the bypass fell 2.69 ns before the strobe at ss_cold
    and 2.98 ns at ss_hot, so a later hold has almost no room there. A 140 uA main branch of two
    5 um fingers halves the time constant, but in a one-slot deck gate1 at the strobe was -10 mV
    at code 3 and -2 mV at code 6 at tt (now -85 and -28 mV), so calibration would land near
    code 3 at tt and lower at ff, blind as with 280 uA. The main vb1 source on vpb, beside its
    boost copies, took the kick that all boost sources give vpb when trise falls (+37 mV), and
    gate1 ended 4.6 mV low at the strobe.
  - Attempt 2: a hold that is flatter over the corners, and a wider boost dummy. The hold switch
    sits below Rh, so hold falls as an RC and not at a follower's current, (vdd - Vt) / Rh, which
    was lowest at ss_cold. The first hold inverter trips near the NMOS threshold (2/0.5 against
    0.42/0.5), two small inverters sharpen its edge, and Rh is 20 um long. The hold is 4.97 ns at
    tt instead of 4.67 ns, and with it the bypass falls 2.68 ns before the strobe at ss_cold and
    2.71 ns at ss_hot. The vb1 dummy at 9 um instead of 6 um moves gate1 at the strobe from -0.73 to
    +0.15 mV at tt without mismatch. In mismatch at tt: -2.19 to +1.22 mV, 2 outside, sigma
    1.15 mV. The pulse cell has four more devices, so the samples draw other values than before.
  - Attempt 3: attempt 2 with the vb1 boost source on vpm beside the main source, so the mirror
    diodes drop out of the boost offset, and the dummy at 15 um. In mismatch at tt: -1.65 to
    +0.56 mV, 1 outside (sample 2), sigma 0.72 mV. The spread alone fits the row, but the nominal
    came out at -0.34 mV where the one-slot deck gave +0.03 mV. The source's drain now kicks vpm
    when trise falls, and gate2's error after the hold grew from -0.91 to -2.70 mV at tt, from
    -1.91 to -3.31 mV at ss_cold and from -1.53 to -3.75 mV at ss_hot (row 6 mV). The sharper
    hold edge moved the bypass falling-edge skew at ss_cold from 25 to 50 ps, so switch_skew
    missed there (50.5 ps; ss_hot 53 ps, was 55 ps). In the wake bench the code is 9 at tt and 12
    at ss_cold as before (settle 11.9 ns, was 12.7 ns, and 19.3 ns), but at ff_hot it fell from 3
    to 1, the edge of code_range: the longer hold lets the main branch finish short trial pulses.
  - Neither attempt is kept. Their common hold misses switch_skew at ss_cold, which the design as
    it was met (50.4 ps with attempt 2's hold), and brings the code at ff_hot to the edge of its
    range. The direction of a fix is the vb1 boost source on vpm, centred at tt, with a hold that
    keeps the code at ff_hot clear of 1 and a bypass output stage tuned for the hold edge it gets.
    Steering the vb1 boost source into a dummy diode while trise is low removes the vpm kick
    (sigma 0.91 mV in one-slot decks), but it draws 420 uA whenever en is high, about 0.23 mW at
    tt on top of 3.80 mW against the 4 mW row.
- **Crossing attempts on the corners-and-core design (block decks).** These attempts use one-slot
  decks of the drivers, bias, DAC, pulse generator, replica load and the extracted core, two slots
  a run (the first from the off-state operating point, the second after 350 ns off). The need is
  the shortest unguarded trise whose drain error at the strobe, in the second slot, is within
  delta (42.9 mV at ss_cold, 68.9 at ss_hot, 61.7 at tt, 59.5 at ff_cold, 78.4 at ff_hot). As
  built the needs are 6.61 ns at ss_cold, 2.28 at ss_hot, 2.76 at tt, 3.46 at ff_cold and 1.70
  at ff_hot, so the need rises 2.9 times from hot to cold at ss and 2.0 times at ff. The vb1 boost
  source carries 235 uA at ss_cold against 434 uA at ss_hot, and starts about 1.5 ns later there,
  because vpb's kick lands above the PMOS threshold and the vq mirror is slow at -40 C.
  - Attempt 1: twice the vpb diode current while trise is high (a second vq mirror behind a switch
    on trise), with the boost diodes, switches and dummies doubled so that the copies keep the
    main branches' density. Needs: 4.58, 1.74, 1.84, 2.25 and 1.20 ns. Doubling the boost sources
    instead made it worse (needed code above 12 at ss_cold): their gates load vpb, which then took
    6 ns to settle at -40 C. The ratio stays 2.6 at ss and 1.9 at ff, because the boost still has
    the constant-gm law, and the hot needs fall below the code 0 width (1.80 ns at ss_hot), so
    with the temperature-flat DAC calibration finds code 0 at the hot corners, outside code_range.
    A DAC whose unit current mirrors vpb follows the need (width ratio 1.96 at ss, 1.71 at ff) but
    its code 8 width spreads 2.53 times over the corners (2.43 to 6.15 ns), against the 2.05 that
    model_width_c8 allows, and its late start adds a fixed part, so code 0 is 0.7 to 0.76 of code 8.
  - Attempt 2: vpb kicked by charge sharing with a 1.35 pF MIM that sits at ground between slots,
    in place of the NMOS kick, so that vpb lands near 0.6 V at every corner. Needs: 4.77, 1.68,
    1.91, 2.67 and 1.31 ns. It shortens the lag at cold but overshoots at hot, so the ratio stays
    2.8 at ss and 2.0 at ff, and the hot codes fall to 0 as in attempt 1.
  - Attempt 3: a vb1 slew helper. An lvt follower from the boost rail, switched by trise, pulls vb1
    up until it is about 100 mV short of its final value; its gate is two diodes above ground (a
    copy of the vb1 diode at about a seventh of its density and an lvt diode), fed from vpm. Its current
    falls with temperature (540 uA peak at ss_cold, 200 uA at ss_hot), and the needs became 3.15,
    about 1.75, 1.6, 1.85 and about 1.15 ns (ratio 1.8 at ss, 1.6 at ff). With a DAC whose unit
    current is half from its resistor and half from a vpm mirror (width ratio 1.39 at ss and 1.34
    at ff, code 8 from 2.17 to 3.78 ns) the decks found codes 7 at ss_cold, 0 at ss_hot, 3 at
    ff_cold and 0 at ff_hot. It failed on two counts. The hot codes are 0, since delta is 69 to
    78 mV there and the helper brings the drain inside it at any code. And gate2 becomes the
    slowest line, which calibration does not watch: in the slot from the off-state operating point
    the drain starts at its leakage level (1.16 V at ss_cold, 1.70 V at ss_hot) instead of near
    0 V, Cc2 holds about 1 V too much, and TG2 is weak at ss_cold with gate2 between 0.8 and 1.1 V.
    With guarded pulses of 4.7 to 5.9 ns that slot settled (mean within 15 mV) in 65 to 97 ns at
    ss_cold and 83 ns at ss_hot, while the later slots settled in 12 to 13 ns. A keeper that holds
    the drain at ground while sw_en is low draws 19 uA of header leakage at ff_hot.
  - None of the three is kept; the circuit is that of 041e6c4. What they show: a code found at one
    end holds at the other with one code of margin only when guard times the DAC's width ratio is
    at least a code step (about 1.12) times the need's ratio. model_width_c8 holds the DAC's code
    8 width to a 2.05 spread over all five corners, while the constant-gm current spreads 3.1
    times (boost 235 uA at ss_cold, 724 uA at ff_hot), of which only 1.75 to 1.85 is temperature,
    so the tracking part of the DAC has to follow temperature without the process spread, or that
    row's bounds have to move with the law. The slot after a long idle bounds the guarded pulse at
    ss_cold from below at about 6.3 ns (gate2 through TG2), and settle_margin bounds it from above
    at about 7.8 ns (with the 5.95 ns hold there), so that slot needs its own fix (gate2 or Cc2
    brought to the steady start) before the cold need can be shortened much.
  - The design for attempts 4 to 6 adds to 041e6c4 an off-state keeper on the LNA and replica
    drains, pull-ups on vddb and vddbb, a vb1 slew helper (an lvt follower from the boost rail on
    while trise is high, its gate on two diodes fed from vpm) and a timing capacitor of L = 1.75 um
    in place of 3.4 um (commit 0cf1878, extracted core). The wake bench found codes 8 at tt, 12 at
    ss_cold, 6 at ss_hot, 11 at ff_cold and 4 at ff_hot, and settled in 9.43, 14.75, 10.25, 9.43
    and 7.38 ns. Cold to hot met 20 ns (ss_cold 14.34 ns, ff_cold 9.43 ns), but hot to cold did
    not: ss_hot code 6 (2.59 ns of guarded pulse at -40 C) settled in 93.4 ns and ff_hot code 4
    (1.61 ns) in 107.8 ns, with codes 5 and 7, and 3 and 5, no better.
  - The need on that design, from single slots from the off-state operating point. Settling
    within 20 ns has a sharp lower edge in guarded width: 3.22 ns gives 65.2 ns and 3.67 ns gives
    11.5 ns at ss, -40 C; 2.36 ns gives 32.8 ns and 2.68 ns gives 8.6 ns at ff, -40 C; 1.32 ns gives
    43.9 ns and 1.39 ns gives 7.0 ns at ff, 105 C; at ss, 105 C the shortest width tried (1.94 ns)
    settles in 9.4 ns. The calibration need (unguarded width between the largest failing and the
    least passing trial) is 3.30 to 4.13 ns at ss_cold, 1.60 to 1.75 ns at ss_hot, 1.64 to 1.84 ns
    at tt, 2.03 to 2.43 ns at ff_cold and 1.07 to 1.15 ns at ff_hot. Calibration thus asks for
    1.6 times the settling need at ss_cold but only about 1.25 times at ff_hot, which adds to the
    slope. For a code found hot to settle at -40 C one code below, the DAC's cold to hot width
    ratio must be at least the code step times the cold settling edge over guard times the hot
    calibration need: 1.4 to 1.7 at ss and 1.5 to 1.8 at ff with the guard of 1.52. A guard of
    1.65 lowers that to 1.25 to 1.65 and adds about 0.6 ns to settle at ss_cold.
  - What fails in such a slot. At ss, -40 C, code 8 (3.22 ns guarded), vb1 is still 9 mV low
    12 ns after Switch, and gate1 is 19 mV low at that time, after the bypass has opened; the drain
    then sits 78 to 92 mV high from 15 to 50 ns and decays only with RB1 C. Code 9 (3.67 ns)
    leaves gate1 12 mV low, and that slot settles in 11.5 ns. vbsink is 71 mV low at 9 ns with
    code 8 and 27 mV low with code 9, and within 7 mV of its final value by 12 ns in both.
  - Attempt 4: a boost copy in the DAC. A PMOS on vpb in the bias block (12 to 96 um, L 0.25),
    switched by trise_b like the boost sources, feeds a bank of three diode units (two more on the
    guard), and a second unit on that gate sits beside every resistor-fed unit, so each branch
    carries a resistor part and a boost part. Block decks (drivers, bias, DAC, pulse generator,
    extracted core) gave, at code 8 with the guard off, a cold to hot width ratio of 1.35 at ss and
    1.27 at ff with the 12 um copy, 1.63 and 1.62 with 48 um and 1.49 and 1.51 with 96 um. The
    ratio does not hold at low codes: with 12 um it is 0.94 at code 0. With 48 um (timing
    capacitor 10 um long) code 0 is 2.70 ns at ss_hot and 2.04 ns at ff_hot, and a fit of width
    against 1 / (16 - code) leaves a part of 1.9 and 1.5 ns that the capacitor does not set. The
    copy's current comes with vpb, 2 to 3 ns after en at 105 C and 4 to 6 ns after it at -40 C;
    until then the DAC current at code 8 is 0.33 to 0.62 of its final value. Short pulses end on
    the resistor part alone, and with the copy large its start sets a floor above the hot
    calibration need, so calibration would find code 0 at ss_hot and ff_hot. The whole circuit was
    not run with it.
  - Attempt 5: the slope from the reference diodes. More diode width on nbias (30 and 90 um
    beside the ten units, guard and kick scaled) lowers their density four and ten times, so their
    Vgs falls with temperature and (vdd - Vgs)/R rises. Four times gave a cold to hot ratio of 1.02
    at code 8 (3.84 ns at ss_cold, 3.76 ns at ss_hot). Ten times gave 1.30 at code 8, but the kick
    then dominated the short codes (code 0 at 0.32 to 0.54 ns) and code 12 came out three to five
    times code 8. Dropped.
  - Attempt 6: units on a fixed gate voltage. A second unit beside every unit has its gate on a
    poly divider from the DAC's switched rail (0.33 to 0.4 of the supply, 1 to 8 um wide), which
    settles within about 0.3 ns of en, so that part of the current follows the threshold's fall
    with temperature. The cold to hot ratio at code 8 was 0.97 to 1.13 at ss and 0.98 to 1.10 at
    ff (at most 1.27, at code 12 with 4 um at 0.4 of the supply). Near the point of zero
    temperature coefficient the slope is small, and below it the current grows exponentially with
    the process's threshold. Dropped.
  - None of attempts 4 to 6 is kept. The crossing needs a unit current with a slope of 1.4 to
    1.8 between 105 and -40 C that is there within about 1 ns of en, where the hot pulses end. A
    resistor current is there at once but flat, and every current of the bias block arrives 2 to
    6 ns after en. Two rows also bound the hot end. With the slew helper the calibration need at
    ff_hot is 1.07 to 1.15 ns, while under the DAC law (width = w_min + w_code / (16 - code))
    code 0 is at least half of code 8. With code 8 at 2.2 ns or more (model_width_c8), code 0 is
    then at least 1.1 ns, inside that range, and calibration at ff_hot finds code 0 or at best 1
    (code_range asks for at least 1). With the 1.75 um capacitor the model bench read
    code 8 at 1.87 ns at tt, 2.12 at ss_cold, 2.22 at ss_hot, 1.57 at ff_cold and 1.69 at ff_hot.
    The helper also moves boost_gate2_error to 8.76 mV at ff_cold and 7.20 mV at ff_hot (9.22 mV
    at ff_cold with the 3.4 um capacitor, 1.29 mV without the helper), and power at tt to 3.83 mW.
    The helper and the shorter capacitor are therefore not kept; the keeper and the pull-ups are
    (In use). With them alone, wake_cross finds code 5 at ss_hot and code 3 at ff_hot, which
    settle at -40 C in 113.5 ns (least gain -7.18 dB) and 120.5 ns (5.36 dB); cold to hot meets
    20 ns (ss_cold code 12 in 18.44 ns, ff_cold code 11 in 11.89 ns), but at ss_cold code 13 takes
    21.72 ns at 105 C, so there is no code of margin above.
  - With the guard of the supply and mismatch fixes (In use), which lengthens the low codes about
    2 times, the in-use bench reads settle_cross 90.2 ns at ss_hot (code 4, 4.62 ns guarded at
    -40 C, least gain 9.13 dB) and 93.4 ns at ff_hot (code 2, 2.96 ns, 15.11 dB), so gain_cross is
    met at ff_hot; the cold to hot runs read 15.57 ns at ss_cold and 11.48 ns at ff_cold. At tt a
    code found at 27 C (code 7 with that guard, 4.71 ns guarded) settled at -40 C in 35.25 ns, in one
    held-code slot of the wake_run deck from the off-state point, and code 8 (5.04 ns) in
    18.44 ns; with the plain guard code 8 (4.48 ns) took 76.6 ns.
- **settle at ss_cold (settle_margin, D4).** The three attempts at a shorter cold need on this
  design are those of the crossing entry above. Attempt 1 (twice the vpb diode current while
  trise is high) brought the need at ss_cold from 6.61 to 4.58 ns and attempt 2 (vpb kicked by
  charge sharing) to 4.77 ns, in block decks, but both put the hot needs below the code 0 width,
  so calibration would find code 0 at the hot corners (code_range). Attempt 3, the vb1 slew
  helper, settled in 14.75 ns at ss_cold in the whole circuit with the 1.75 um timing capacitor
  (commit 0cf1878), but it moved boost_gate2_error to 8.76 mV at ff_cold and 7.20 mV at ff_hot,
  and the shorter capacitor moved model_width_c8 below 2.2 ns at four corners. None is kept, and
  settle at ss_cold is 18.85 ns with the drain keepers, against 16 ns.
  With the guard of the supply and mismatch fixes (In use) it is 16.39 ns at ss_cold (code 12,
  8.18 ns guarded), still over 16 ns.
- **gate1 and gate2 at the strobe with the strobe code of each corner.** With the probe slots the
  startup bench runs slot 6 at code 12 at tt, in the nominal run and in every one of the ten
  samples (its bypass ends 2.91 to 3.67 ns before the strobe), where it ran code 11. The bypass
  now falls 3.6 ns before the strobe instead of 4.8 ns, so the main branch has less time to take
  off the boost's offset, but the boost also ends later relative to the gates' own settling. In
  the ten samples at tt (extracted core, circuit of 041e6c4) gate1 reads -2.52 to +0.63 mV with
  4 outside 1.5 mV (-0.75 mV nominal), against -2.74 to +0.43 mV with 5 outside at code 11, and
  gate2 reads -6.99 to +4.70 mV with 2 outside 6 mV (-0.32 mV nominal), against -9.35 to
  +2.47 mV. gate2_strobe_mismatch is now a row within 6 mV. The three attempts below
  were made on this design, in 10 samples at tt with the strobe code of 12 in every sample.
  Attempt 3 met both rows and is kept; with the drain keepers merged in, gate1 has one sample
  outside (last item).
  - Where the error comes from. We saved the inner nodes of slot 6 in samples 5, 6 and 10 and in
    the nominal run. vpm and vpb are both about 27 mV under their final values during the boost
    (the boost rail's drop). The boost ends 4.6 ns before bypass falls, and vb1 then relaxes on
    the main branch with a 2.7 ns time constant, so about a fifth of vb1's offset at the end of
    the boost (-9.7 mV in sample 10, +6.8 mV in sample 5) is still on gate1 when the switches
    open, and gate1 keeps it past the strobe. gate2 follows gate1 more than its own boost. The
    drain settles with gate1, and its slope drives about 10 uA through Cc2 into vb2, whose line
    (the follower copy on Rx) is about 1.2 kohm, so vb2 and gate2 sat 8 mV low before bypass
    fell in sample 10 and 2 mV high in sample 5. Over the samples gate2 at the strobe is about
    0.7 times vb1's boost offset. When bypass opens, gate2 moves about 2 mV up, the kick of its
    own switch.
  - Attempt 1: the vb1 boost source on vpm beside the main source, as in attempt 3 of the entry
    above, with the hold as built. Alone it set the nominal gate1 at -1.66 mV and gate2 at
    -4.21 mV at the strobe, because the source's drain kicks vpm 9 mV up 0.5 ns after trise
    falls and vb2 then sits 19 mV low. A MIM from trise to vpm cancels the kick, but a 3 um one
    skewed the trise edges by 31.7 ps at tt (55.5 ps at 4 um), so the MIM (2.2 um) is driven by a
    local inverter of trise_b, which leaves the skew at 6.2 ps. In mismatch gate1 reads -1.73 to
    +0.59 mV with 2 outside (samples 6 and 10, sigma 0.86 against 1.24 mV), -0.41 mV nominal,
    and gate2 -3.35 to +4.79 mV with none outside (sigma 3.12 against 4.55 mV), +1.45 mV
    nominal. vb1's boost offset has a sigma of 4.29 mV against 6.24 mV, about what the main
    diode's own threshold gives, so the rest of gate1's spread is that diode's.
  - Attempt 2: attempt 1 centred, with the vb1 boost dummy at 11 um instead of 6 um and the MIM
    at 2.1 um. gate1 reads -1.36 to +0.97 mV (0.00 mV nominal) and gate2 -2.67 to +5.45 mV
    (+2.13 mV nominal), both met, with 0.14 and 0.55 mV to spare. gate2 is at the vb2 level until
    bypass opens and then takes the 2 mV kick of its switch, which is in the core's layout.
    Without mismatch every startup row held at ss_cold, ss_hot and ff_hot.
  - Attempt 3: attempt 2 with gate2 centred as well. A smaller MIM (1.55 um) leaves part of the
    vpm kick, which lowers vb2 ahead of the switch's kick, and a wider dummy (18 um) brings
    gate1 back. Below about 1.7 um the MIM moves gate2 little (+1.67 mV at 1.4 um with a 21 um
    dummy), so gate2 cannot be centred further this way. In mismatch gate1 reads -1.20 to
    +1.16 mV (+0.20 mV nominal, sigma 0.86 mV) and gate2 -3.38 to +4.79 mV (+1.49 mV nominal,
    sigma 3.12 mV), none outside. The other startup rows, nominal against the design as built:

    | Row | tt | ss_cold | ss_hot | ff_hot |
    |---|---|---|---|---|
    | boost_gate1_error | 0.10 (-0.84) mV | -0.39 (-1.50) mV | 0.10 (-0.92) mV | 0.69 (-0.33) mV |
    | boost_gate2_error | 1.71 (0.24) mV | 0.16 (-1.90) mV | 0.86 (-0.76) mV | 3.42 (2.87) mV |
    | sink_gate_error | -0.69 (-0.68) mV | -0.76 (-0.81) mV | -0.55 (-0.58) mV | -0.79 (-0.78) mV |
    | switch_skew | 14.7 (6.2) ps | 26.2 (17.0) ps | 22.0 (19.1) ps | 12.1 (4.6) ps |
    | settle | 3.77 (3.77) ns | 4.41 (4.40) ns | 4.60 (4.60) ns | 3.21 (3.21) ns |
    | header_on | 0.47 (0.47) ns | 0.51 (0.51) ns | 0.60 (0.60) ns | 0.45 (0.45) ns |

    The skew grows with the dummy's load on trise_b, and in the samples at tt it reaches 18.2 ps.
    In the wake bench without mismatch, the design as built run in the same deck gives the
    figures in parentheses. Calibration finds code 7 (8) at tt and 2 (3) at ff_hot, so ff_hot is
    one code above code_range's floor. Settle is 10.66 (11.48) ns at tt and 7.79 (7.38) ns at
    ff_hot, the least gain 14.09 (14.08) dB and 13.78 (13.78) dB, standby 0.82 (0.82) uA and
    6.44 (6.44) uA. Power at tt is 3.800 (3.785) mW. Of the 7 pJ a slot that this adds, 3.6 pJ
    comes in the first 5 ns, during the boost, where vpm now carries the vb1 boost source as
    well, and the rest is the settling tail of the lower code. We take the stronger start of the
    boost to be what lets the shorter trial pulses pass, but did not check it on the inner nodes.
    At ss_cold nothing moved: code 12 (12), settle 18.85 (18.85) ns, least gain 13.04 (13.00) dB.
    replica_delta is 61.74 mV at tt, as before to 0.01 mV (it is read in steady state), and
    replica_sigma 7.28 mV over its 30 samples. The pulse bench's load on trise_b now holds the
    18 um dummy and the cancel's inverter gates in place of a 6 um NMOS, which lengthens code 8 at
    tt from 2.980 to 2.982 ns; the slot drift is -0.30 to -0.90% over the five corners.
  - With the drain keepers as well (the merge of both branches), the ten samples at tt read gate1
    from -1.82 to +1.44 mV with 1 outside (sample 7; +0.17 mV nominal) and gate2 from -4.12 to
    +5.50 mV, none outside (+1.17 mV nominal). The keepers add ten devices to the startup deck, so
    the samples draw other values, and with gate1's sigma of about 0.86 mV a set of ten samples
    will often hold one beyond 1.5 mV. gate1_strobe_mismatch stays pending after these three
    attempts; gate2_strobe_mismatch is met.
  - Not tried on this design: a longer hold, which would cut the fifth of the boost's offset that
    the main branch leaves, because it brought the code at ff_hot to the edge of code_range
    before. What is left of gate1's spread is the main vb1 diode's threshold, a single 5 um finger
    copied from M1, so a longer hold or a faster main branch is what remains to try.
