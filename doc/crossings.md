# Crossing corners

The five corners of the locked limits pair the slow process with low supply and the fast one with
high supply. We also ran each block's shortest bench at four crossings, outside CI, with
`make crossings` (`char/crossings.toml`, which adds the corners to the sign-off configuration). The
core is the extracted layout in every run. The last run was made at commit 1eff47a, on two cores,
in 15.4 minutes (30.4 minutes of CPU time).

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 V | -40 C | high |
| ff_hot_lv | ff | 1.71 V | 105 C | low |
| ss_rc_low | ss | 1.71 V | -40 C | low |
| ff_rc_high | ff | 1.89 V | 105 C | high |

Every row that these benches carry was met at every crossing.

| Row (bench) | Limit | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| gv (`ac`) | at least 10 dB | 13.80 dB | 13.25 dB | 13.86 dB | 13.63 dB |
| s11 (`ac`) | at most -7 dB | -15.03 dB | -9.39 dB | -10.71 dB | -12.75 dB |
| nf (`noise`) | at most 5 dB | 2.55 dB | 3.53 dB | 2.65 dB | 3.25 dB |
| stability, least mu (`stab`) | at least 1 | 1.267 | 1.390 | 1.296 | 1.384 |
| startup (`startup`) | at most 10 ns | 4.09 ns | 3.33 ns | 2.85 ns | 3.77 ns |
| boost_gate1_error (`startup`) | within 5 mV | -1.56 mV | 0.21 mV | -1.57 mV | -1.01 mV |
| boost_gate2_error (`startup`) | within 6 mV | -2.34 mV | 2.78 mV | -1.49 mV | 2.33 mV |
| sink_gate_error (`startup`) | within 5 mV | -0.79 mV | -0.60 mV | -0.65 mV | -1.06 mV |
| switch_skew (`startup`) | at most 50 ps | 14.7 ps | 7.7 ps | 21.8 ps | 8.8 ps |
| header_on (`startup`) | at most 1 ns | 0.44 ns | 0.50 ns | 0.51 ns | 0.45 ns |
| replica_delta (`replica`) | at least 41 mV | 50.7 mV | 69.2 mV | 44.4 mV | 77.9 mV |
| pulse_slot_drift (`pulse`) | within 2% | -0.52% | -0.56% | -0.55% | -0.64% |
| guard_ratio (`pulse`) | reported | 1.570 | 1.483 | 1.475 | 1.588 |
| comparator offset (`comp`) | reported, systematic | 0.106 mV | 0.106 mV | 0.107 mV | 0.105 mV |

The pulse widths at code 0, 8 and 15 (guard off) were 1.54, 3.10 and 25.4 ns at ss_cold_hv,
1.53, 2.81 and 21.1 ns at ff_hot_lv, 1.61, 2.88 and 20.9 ns at ss_rc_low, and 1.47, 3.09 and
26.4 ns at ff_rc_high, monotonic at every crossing.

The whole circuit (`wake`, `wake_cross`) and the two-tone bench (`iip3`) were not run at the
crossings: they are the long benches, and the five corners of the limits hold them in CI.
