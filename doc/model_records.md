# Model records

The Verilog-A model (`model/komgatelna.va`) is a drop-in for the afe subcircuit, with the same
ports in the same order. Its parameters come from block simulations that `model/fit.py` runs at
each corner through the model bench, on the extracted core. Every figure on this page comes from
the model, except the transistor gain that it is compared with (extracted core).

The figures are from `make model-sweep CORES=3` at commit 69e5731, run folder
`build/model-sweep` of the model2 worktree. It fits the five corners and then runs the model at all
16 codes with each corner's `model_card.sp`. The fit takes 32 to 41 s of CPU a corner (40.8 s at
ff_cold), and the sweep about 4 s a corner.

## Gain against the transistors

The model's .ac and the transistors' afe .ac (the ac bench's deck) at 2.44 GHz, at the same corner.

| Corner | Model Gv (dB) | Transistors Gv (dB) | gain_err_db |
|---|---|---|---|
| tt | 14.26 | 14.19 | 0.0696 |
| ss_cold | 13.22 | 13.15 | 0.0717 |
| ss_hot | 13.48 | 13.39 | 0.0812 |
| ff_cold | 15.7 | 15.64 | 0.0621 |
| ff_hot | 13.89 | 13.83 | 0.0587 |

## Fitted settling law

The trise width follows width = w_min + w_code / (16 - code), fitted on the pulse generator and
DAC at codes 0, 4, 8, 12 and 15 with the bias block and the core as their loads. The guard ratio
and the bypass hold are taken at code 8.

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

| Corner | Width at code 8 (ns) | Law error (%) | Guard ratio | Hold (ns) | tau_fast (ns) | t_lag (ns) | tau_slow (ns) | Codes fitted | delta (mV) | g_on1 (mS) | g_on2 (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.012 | 0.996 | 1.52 | 4.696 | 0.530 | 5.568 | 56.6 | 6 | 61.74 | 8.08 | 1.85 |
| ss_cold | 3.406 | 0.956 | 1.534 | 5.948 | 0.864 | 8.965 | 62.1 | 2 | 42.95 | 3.23 | 0.88 |
| ss_hot | 3.576 | 1.01 | 1.516 | 5.451 | 0.582 | 5.650 | 70.0 | 9 | 68.9 | 3.65 | 2.26 |
| ff_cold | 2.515 | 0.931 | 1.521 | 3.918 | 0.602 | 5.108 | 48.1 | 3 | 59.52 | 16.6 | 1.40 |
| ff_hot | 2.706 | 1.15 | 1.504 | 3.724 | 0.282 | 4.214 | 47.2 | 6 | 78.41 | 10.6 | 3.44 |

The boost charges the gates at close to a constant current, so the error barely moves for the
first 4 to 9 ns and then falls by e in about 0.3 to 0.9 ns. After the switches open the drain's
residual decays over 47 to 70 ns, much slower than the unboosted gate's tail (RB C, 12 to 23 ns
in the earlier fit). We have not traced which node sets this slow decay. At ss_cold only codes
11 and 12 open inside the band, so the line there rests on two points.

## Settling against code

Each cell is the settle time in ns from sw_en rising with the guard on, judged as the wake bench
judges it. A -40 dBm tone at 2.44 GHz drives the input, and the output settles when its mean per
period stays within 15 mV and its amplitude within 1 dB of their values 130 to 150 ns into the
slot. P marks a code that passes the comparator at the strobe (15 ns) with the guard off, as a
calibration trial does.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 104.5 | 150.8 | 52.0 | 127.9 | 6.1 |
| 1 | 96.7 | 150.8 | 32.0 | 125.4 | 6.6 P |
| 2 | 86.5 | 150.8 | 18.4 | 122.5 | 6.6 P |
| 3 | 73.0 | 150.8 | 9.0 | 118.4 | 6.6 P |
| 4 | 56.6 | 150.8 | 9.4 | 112.7 | 7.0 P |
| 5 | 27.5 | 150.8 | 9.8 P | 104.9 | 7.0 P |
| 6 | 8.6 | 129.1 | 9.8 P | 92.2 | 7.4 P |
| 7 | 9.0 | 123.8 | 10.7 P | 75.0 | 7.8 P |
| 8 | 9.4 P | 113.1 | 11.1 P | 50.0 | 8.2 P |
| 9 | 10.2 P | 91.0 | 11.9 P | 20.9 | 8.6 P |
| 10 | 11.1 P | 45.5 | 12.7 P | 9.4 | 9.4 P |
| 11 | 12.3 P | 14.3 | 14.3 P | 10.2 P | 10.7 P |
| 12 | 13.9 P | 16.4 | 16.4 P | 11.9 P | 11.9 P |
| 13 | 16.8 P | 19.7 P | 20.1 P | 14.3 P | 14.8 P |
| 14 | 23.0 P | 26.6 P | 27.0 P | 19.3 P | 19.7 P |
| 15 | 40.6 P | 47.1 P | 48.4 P | 33.6 P | 35.2 P |

At low codes the mean sets the settle time, and 150.8 ns means that it never settles within the
slot. At high codes the amplitude sets it, since the gain stays low until the switches open.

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
