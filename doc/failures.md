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

## Open

- **Settling at ss_cold (54 ns), ff_hot (34 ns) and in mismatch (up to 64 ns).** In every failing run
  the output mean steps 20 to 40 mV low when trise ends, even after a 16.8 ns pulse at ss_cold, and
  recovers with a time constant near RB C (35 to 40 ns). The step is an error left on the gates when
  the switches open: the boost copies and the switches' charge leave gate1 and gate2 a few mV from
  their final bias, and gate1's error is multiplied by gm RL (about 7) at the drain. A longer pulse
  does not remove it. The likely fix is to turn the boost off a few ns before the switches open, so
  the gates settle on the unboosted mirrors first. Not tried yet.
- **Replica against the LNA in mismatch.** The vb1 and vbrep diodes are 5 um devices at 75 uA. In 15
  mismatch seeds of a scratch run, the LNA current through its own mirror spread from 3.1 to 4.2 mA
  (about 8% sigma, 45 mV at the drain), and the replica path has its own spread, against a delta of
  about 40 mV. Calibration then passes or fails on mismatch rather than on settling.
- **The comparison passes on the drain's undershoot.** With the replica drawn 10% low of the drain's
  final value (a first version of the replica fault), calibration still passed at code 12 at tt,
  because after the longer pulses the drain at t_s sits below its final value. The drain does not
  always approach from above, as the plan assumed. The fault now uses a replica that reads far low,
  and the undershoot itself belongs to the step described above.
