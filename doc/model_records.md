# Model records

The Verilog-A model (`model/komgatelna.va`) is a drop-in for the afe subcircuit, with the same
ports in the same order. Its parameters come from block simulations that `model/fit.py` runs at
each corner through the model bench, on the extracted core. Every figure on this page comes from
the model, except the transistor gain that it is compared with (extracted core).

The figures are from `make model-sweep` at commit 336d728, run folder `build/model-sweep`. It
fits the five corners and then runs the model at all 16 codes with each corner's `model_card.sp`.
The fit takes 68 to 93 s of CPU a corner, with the five fits side by side on eight cores.

## Gain against the transistors

The model's .ac and the transistors' afe .ac (the ac bench's deck) at 2.44 GHz, at the same corner.

| Corner | Model Gv (dB) | Transistors Gv (dB) | gain_err_db |
|---|---|---|---|
| tt | 14.26 | 14.18 | 0.0717 |
| ss_cold | 13.22 | 13.14 | 0.0741 |
| ss_hot | 13.48 | 13.39 | 0.0837 |
| ff_cold | 15.7 | 15.64 | 0.0637 |
| ff_hot | 13.89 | 13.83 | 0.0603 |

## Fitted settling law

The trise width follows width = w_min + w_code / (16 - code), fitted on the pulse generator and
DAC at codes 0, 4, 8, 12 and 15 with the bias block and the core as their loads. With the guard the
DAC conducts guard_scale (16 - code + 6) units, and guard_scale is fitted at codes 0, 8 and 13
with the guard on; its law error is the worst of the three widths. The bypass hold is taken at
code 8.

The gate error comes from the same blocks run with the real trise of codes 0 to 14, guard off. In
each run the drain is read 0.3 ns after bypass falls, and its error is turned back into the
model's gate error through the headroom tanh. The codes whose drain error at the opening lies
between 10 mV and 0.7 of the headroom give tau_fast and t_lag, by a straight line through the
logarithm of the gate error against the model's closed time (w + hold). Below 10 mV the boost
offset of a few mV takes over, and above 0.7 of the headroom the tanh hides the gate error. The
codes with 20 mV to half the headroom at the opening give tau_slow, as the median decay of the
gate error over the 8 ns after it.

While the bypass switches are closed they tie gate1 and gate2 to their bias lines, and the gain
drops (by 5 dB in the model at tt, 4 dB in the wake run). g_on1 and g_on2 are the closed switches' conductance at 2.44 GHz, from the
bias_sw block at the bias (RB's own conductance taken off). The on-state .ac runs with the
switches open, so the gain figures above do not depend on them.

| Corner | Width at code 8 (ns) | Law error (%) | guard_scale | Guard law error (%) | Hold (ns) | tau_fast (ns) | t_lag (ns) | tau_slow (ns) | Codes fitted | delta (mV) | g_on1 (mS) | g_on2 (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.012 | 0.853 | 0.339 | 1.05 | 4.696 | 0.401 | 5.484 | 56.9 | 7 | 61.74 | 8.08 | 1.85 |
| ss_cold | 3.405 | 0.616 | 0.327 | 1.73 | 5.948 | 0.920 | 7.853 | 59.6 | 3 | 42.95 | 3.23 | 0.88 |
| ss_hot | 3.568 | 0.877 | 0.344 | 0.383 | 5.464 | 0.416 | 5.828 | 69.0 | 6 | 68.9 | 3.65 | 2.26 |
| ff_cold | 2.524 | 0.987 | 0.338 | 2.99 | 3.914 | 0.373 | 5.435 | 48.3 | 3 | 59.52 | 16.6 | 1.40 |
| ff_hot | 2.710 | 1.05 | 0.347 | 2.81 | 3.722 | 0.192 | 4.377 | 47.1 | 4 | 78.41 | 10.6 | 3.44 |

The boost charges the gates at close to a constant current, so the error barely moves for the
first 4 to 8 ns and then falls by e in about 0.2 to 0.9 ns. After the switches open the drain's
residual decays over 47 to 69 ns, much slower than the unboosted gate's tail (RB C, 12 to 23 ns
in the earlier fit). We have not traced which node sets this slow decay. At ss_cold and ff_cold
only three codes open inside the band.

## Settling against code

Each cell is the settle time in ns from sw_en rising with the guard on, judged as the wake bench
judges it. A -40 dBm tone at 2.44 GHz drives the input, and the output settles when its mean per
period stays within 15 mV and its amplitude within 1 dB of their values 130 to 150 ns into the
slot. P marks a code that passes the comparator at the strobe (15 ns) with the guard off, as a
calibration trial does.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 8.2 | 121.3 | 9.4 | 91.4 | 7.0 P |
| 1 | 8.2 | 118.4 | 9.4 | 81.6 | 7.0 P |
| 2 | 8.6 | 114.3 | 9.8 P | 68.0 | 7.4 P |
| 3 | 8.6 | 109.4 | 9.8 P | 52.5 | 7.4 P |
| 4 | 9.0 | 102.9 | 10.2 P | 29.1 | 7.4 P |
| 5 | 9.0 | 94.7 | 10.7 P | 19.7 | 7.8 P |
| 6 | 9.4 P | 83.6 | 10.7 P | 8.2 | 7.8 P |
| 7 | 9.8 P | 69.3 | 11.1 P | 8.2 | 8.2 P |
| 8 | 10.2 P | 51.2 | 11.5 P | 8.6 | 8.6 P |
| 9 | 10.7 P | 30.3 | 11.9 P | 9.0 | 9.0 P |
| 10 | 11.1 P | 13.1 | 12.7 P | 9.4 P | 9.4 P |
| 11 | 11.5 P | 13.5 | 13.1 P | 9.8 P | 9.8 P |
| 12 | 11.9 P | 14.3 P | 13.9 P | 10.2 P | 10.2 P |
| 13 | 12.7 P | 15.2 P | 14.8 P | 10.7 P | 11.1 P |
| 14 | 13.9 P | 16.4 P | 16.0 P | 11.5 P | 11.9 P |
| 15 | 15.2 P | 18.0 P | 17.6 P | 12.7 P | 12.7 P |

Below the passing codes at ss_cold and ff_cold the mean sets the settle time. The guarded width
grows little above code 12, so the top codes settle within 18 ns at every corner; the amplitude
sets the time there, since the gain stays low until the switches open.

![Settle time against code, model](model_sweep.png)

## Against the transistors

The transistor figures are calibration on the wake bench (extracted core, CI run of 38a298b): the
code it applies and the settle time with that code. The wake bench counts from sw, which leads
sw_en by 1.25 ns at tt (our own wake run at tt, `/work/run-model2/wake_tt`, which gave the same
code and 12.30 ns). The block column is the fit's blocks with the real trise at the transistors'
code and the guard on, with the mean alone read against 15 mV and no tone (run folder
`/work/run-model2/explore`, not part of the bench).

| Corner | Needed code, model | Code, wake bench | Settle at that code, model (ns) | Mean only, blocks (ns) | Wake bench (ns) |
|---|---|---|---|---|---|
| tt | 8 | 9 | 10.2 | 8.1 | 12.3 |
| ss_cold | 13 | 12 | 16.4 | 14.9 | 19.3 |
| ss_hot | 5 | 4 | 9.4 | 9.6 | 11.5 |
| ff_cold | 11 | 11 | 10.2 | 7.4 | 11.5 |
| ff_hot | 1 | 3 | 6.6 | 6.9 | 7.8 |

The needed code is within two codes at every corner and exact at ff_cold. The blocks alone,
with their drain error at the strobe compared with delta, give the model's codes at all five
corners. The rest of the gap therefore comes from what the blocks leave out, most likely the
comparator's filter and offset. The settle time is 1.2 to 2.9 ns short of the wake bench, of
which about 1.25 ns is the lead of sw over sw_en. In the wake run at tt the mean settles at
8.2 ns from sw and the amplitude at 12.3 ns, because the gain is about 4 dB low until bypass
falls.

## Overriding the needed code

The logic bench sets the code that passes by overriding the settling parameters of the model
card. The comment beside them in the model gives the law: a trial passes when the drain error at
the strobe, gm_rl vb1 exp(-(w + hold - t_lag)/tau_fast - (15 ns - w - hold)/tau_slow), is within
delta. The logic bench sets t_lag to 0 with the rest of its law. `make cal-records` runs cal_sar
through d_cosim against each corner's card with the lagged law, and every corner applied the code
that the law predicts (`calibration_records.md`, commit a064c74).
