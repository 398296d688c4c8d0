# Model records

The Verilog-A model (`model/komgatelna.va`) is a drop-in for the afe subcircuit, with the same
ports in the same order. Its parameters come from block simulations that `model/fit.py` runs at
each corner through the model bench, on the extracted core. Every figure on this page comes from
the model, except the transistor gain that it is compared with (extracted core).

The figures are from `make model-sweep CORES=3` at commit ef0bec5, run folder
`build/model-sweep` of the model worktree. It fits the five corners and then runs the model at all
16 codes with each corner's `model_card.sp`. The fit takes about 23 s of CPU a corner, and the
sweep 4 s in all.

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
and the bypass hold are taken at code 8. tau_fast is fitted on the drain with trise and bypass held
high from sw_en, and tau_slow (RB C) on its tail with both held low.

| Corner | Width at code 8 (ns) | Law error (%) | Guard ratio | Hold (ns) | tau_fast (ns) | tau_slow (ns) | delta (mV) |
|---|---|---|---|---|---|---|---|
| tt | 3.012 | 0.996 | 1.52 | 4.696 | 2.764 | 17.28 | 61.74 |
| ss_cold | 3.406 | 0.956 | 1.534 | 5.948 | 5.049 | 13.78 | 42.95 |
| ss_hot | 3.576 | 1.01 | 1.516 | 5.451 | 3.428 | 11.51 | 68.9 |
| ff_cold | 2.515 | 0.931 | 1.521 | 3.918 | 2.207 | 23.05 | 59.52 |
| ff_hot | 2.706 | 1.15 | 1.504 | 3.724 | 1.69 | 23.39 | 78.41 |

## Settling against code

Each cell is the settle time in ns from sw_en rising with the guard on, read as the output mean
entering and staying within 15 mV of its final value. P marks a code that passes the comparator
at the strobe (15 ns) with the guard off, as a calibration trial does.

| code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 54.7 | 57.8 | 42.2 | 68.5 | 44.2 |
| 1 | 54.0 | 57.5 | 41.8 | 67.4 | 42.5 |
| 2 | 53.1 | 57.2 | 41.3 | 66.1 | 40.6 |
| 3 | 52.0 | 56.8 | 40.8 | 64.6 | 38.4 |
| 4 | 50.9 | 56.3 | 40.1 | 62.9 | 35.9 |
| 5 | 49.4 | 55.8 | 39.4 | 60.9 | 32.9 P |
| 6 | 47.8 | 55.2 | 38.5 | 58.4 | 29.3 P |
| 7 | 45.7 | 54.4 | 37.4 | 55.4 | 24.9 P |
| 8 | 43.1 | 53.4 | 36.0 | 51.6 | 19.3 P |
| 9 | 39.8 | 52.2 | 34.2 | 46.7 | 12.3 P |
| 10 | 35.4 | 50.5 | 31.8 | 40.2 | 8.6 P |
| 11 | 29.2 | 48.2 | 28.5 | 31.1 | 8.6 P |
| 12 | 19.9 | 44.7 | 23.5 | 17.4 | 8.6 P |
| 13 | 14.7 P | 38.8 | 18.3 P | 12.0 P | 8.6 P |
| 14 | 14.7 P | 27.1 | 18.3 P | 12.0 P | 8.6 P |
| 15 | 14.7 P | 26.7 | 18.3 P | 12.0 P | 8.6 P |

![Settle time against code, model](model_sweep.png)

The model is pessimistic on settling. Its least passing code is 13 at tt, ss_hot and ff_cold and
5 at ff_hot, and no code passes at ss_cold, whereas calibration on transistors (the wake bench)
finds 9 at tt and 3 to 12 over the corners. The law is first order: after the switches open the
model's drain decays with RB C alone, while the transistors' drain still closes on its bias in
the first nanoseconds. The sweep therefore shows the shape of settling against code and how it
moves over the corners, not the code that calibration will find.

## Overriding the needed code

The logic bench sets the code that passes by overriding the settling parameters of the model
card. The comment beside them in the model gives the law: a trial passes when the drain error at
the strobe, gm_rl vb1 exp(-(w + hold)/tau_fast - (15 ns - w - hold)/tau_slow), is within delta.
With cal_sar through d_cosim in front of the model and the tt card, calibration applies code 13,
the code the law predicts. With tau_fast overridden to 2.1 ns it applies code 9, again as
predicted (run folder `/work/run-model/cosim`, no kit cells between the logic and the model).
