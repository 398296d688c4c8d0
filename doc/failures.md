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
