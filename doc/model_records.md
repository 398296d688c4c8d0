# Model records

The Verilog-A model (`model/komgatelna.va`) is a drop-in for the afe subcircuit, with the same
ports in the same order. Its parameters come from block simulations that `model/fit.py` runs at
each corner through the model bench, on the extracted core. Every figure on this page comes from
the model, except the transistor gain that it is compared with (extracted core).

The figures are from `make model-sweep CORES=3` at commit 5a0c220, run folder
`build/model-sweep` of the model2 worktree. It fits the five corners and then runs the model at all
16 codes with each corner's `model_card.sp`. The fit takes 32 to 40 s of CPU a corner (40.4 s at
ff_cold), and the sweep 4 s in all.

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

| Corner | Width at code 8 (ns) | Law error (%) | Guard ratio | Hold (ns) | tau_fast (ns) | t_lag (ns) | tau_slow (ns) | Codes fitted | delta (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.012 | 0.996 | 1.52 | 4.696 | 0.530 | 5.568 | 56.6 | 6 | 61.74 |
| ss_cold | 3.406 | 0.956 | 1.534 | 5.948 | 0.864 | 8.965 | 62.1 | 2 | 42.95 |
| ss_hot | 3.576 | 1.01 | 1.516 | 5.451 | 0.582 | 5.650 | 70.0 | 9 | 68.9 |
| ff_cold | 2.515 | 0.931 | 1.521 | 3.918 | 0.602 | 5.108 | 48.1 | 3 | 59.52 |
| ff_hot | 2.706 | 1.15 | 1.504 | 3.724 | 0.282 | 4.214 | 47.2 | 6 | 78.41 |

The boost charges the gates at close to a constant current, so the error barely moves for the
first 4 to 9 ns and then falls by e in about 0.3 to 0.9 ns. After the switches open the drain's
residual decays over 47 to 70 ns, much slower than the unboosted gate's tail (RB C, 12 to 23 ns
in the earlier fit). We have not traced which node sets this slow decay. At ss_cold only
codes 11 and 12 open inside the band, so the line there rests on two points.

## Settling against code

Each cell is the settle time in ns from sw_en rising with the guard on, read as the output mean
entering and staying within 15 mV of its final value. P marks a code that passes the comparator
at the strobe (15 ns) with the guard off, as a calibration trial does.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 109.6 | 140.1 | 52.2 | 135.7 | 5.6 |
| 1 | 101.2 | 140.1 | 35.6 | 133.1 | 5.6 P |
| 2 | 90.0 | 140.6 | 15.7 | 129.6 | 5.6 P |
| 3 | 75.8 | 141.9 | 8.7 | 125.0 | 5.6 P |
| 4 | 57.3 | 142.0 | 8.7 | 118.5 | 5.6 P |
| 5 | 33.3 | 140.8 | 8.7 P | 109.2 | 5.6 P |
| 6 | 8.3 | 137.9 | 8.7 P | 96.3 | 5.6 P |
| 7 | 8.4 | 132.0 | 8.8 P | 77.5 | 5.6 P |
| 8 | 8.4 P | 119.8 | 8.8 P | 50.8 | 5.6 P |
| 9 | 8.4 P | 95.2 | 8.8 P | 13.1 | 5.6 P |
| 10 | 8.4 P | 46.8 | 8.8 P | 8.4 | 5.6 P |
| 11 | 8.4 P | 13.5 | 8.8 P | 8.4 P | 5.6 P |
| 12 | 8.4 P | 13.5 | 8.8 P | 8.4 P | 5.6 P |
| 13 | 8.4 P | 13.5 P | 8.8 P | 8.4 P | 5.6 P |
| 14 | 8.4 P | 13.5 P | 8.8 P | 8.4 P | 5.6 P |
| 15 | 8.4 P | 13.5 P | 8.8 P | 8.4 P | 5.6 P |

Settle times near 140 ns mean that the output is still outside its band when the slot ends.

![Settle time against code, model](model_sweep.png)

## Against the transistors

The transistor figures are calibration on the wake bench (extracted core, CI run of 38a298b): the
code it applies and the settle time with that code. The block column is the same blocks that the
fit runs, with the real trise at the transistors' code and the guard on, read as the sweep reads
the model (run folder `/work/run-model2/explore`, not part of the bench).

| Corner | Needed code, model | Code, wake bench | Settle at that code, model (ns) | Blocks (ns) | Wake bench (ns) |
|---|---|---|---|---|---|
| tt | 8 | 9 | 8.4 | 8.1 | 12.3 |
| ss_cold | 13 | 12 | 13.5 | 14.9 | 19.3 |
| ss_hot | 5 | 4 | 8.7 | 9.6 | 11.5 |
| ff_cold | 11 | 11 | 8.4 | 7.4 | 11.5 |
| ff_hot | 1 | 3 | 5.6 | 6.9 | 7.8 |

The needed code is within two codes at every corner and exact at ff_cold. The blocks alone,
with their drain error at the strobe compared with delta, give the model's codes at all five
corners. The rest of the gap therefore comes from what the blocks leave out, most likely the
comparator's filter and offset. The model's settle time follows the blocks within 1.4 ns, but both are 1 to 6 ns short of the
wake bench. The wake bench takes the later of the mean and the tone amplitude (within 1 dB), with
a -40 dBm tone at the input. The model's gain does not follow the bias error, so it settles as
soon as its mean does.

## Overriding the needed code

The logic bench sets the code that passes by overriding the settling parameters of the model
card. The comment beside them in the model gives the law: a trial passes when the drain error at
the strobe, gm_rl vb1 exp(-(w + hold - t_lag)/tau_fast - (15 ns - w - hold)/tau_slow), is within
delta. t_lag defaults to 0, which is the earlier law without a lag. With cal_sar through d_cosim
in front of that earlier law and its tt card, calibration applied code 13, the code the law
predicts, and with tau_fast overridden to 2.1 ns it applied code 9, again as predicted (run folder
`/work/run-model/cosim`, no kit cells between the logic and the model). This was not rerun with the
lagged law.
