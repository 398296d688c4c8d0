# Time-step control of the tone decks

The wake bench (`benches/wake.sp`) and the operating run (`benches/wake_run.sp`) carry a -40 dBm
tone at 2.44 GHz, and the least gain, the settle figure and the mean against the on-state point
are read from it. ngspice reduces trtol to 1 by itself only in a deck that holds XSPICE devices,
so the wake bench ran at trtol = 1 and wake_run, which has none, at the default of 7. Both decks
now set their control explicitly:

```
.option trtol=1 reltol=1e-4 klu
```

The step is otherwise left to the truncation error, with a cap of 0.5 ns (wake_run) or 2 ns (the
wake bench, whose off times are set by the clock edges).

## Convergence runs

One slot of wake_run from the off-state operating point at tt, code 8 with the guard, extracted
core, commit 87a5bee with the routed Switch delay. CPU is the user time of the ngspice process on
the shared machine, which moved by up to a third with the load (runs in pairs).

| Control | Points | CPU (s) | Least gain (dB) | Settle (ns) | trise (ns) | Mean at 20 ns (mV) |
|---|---|---|---|---|---|---|
| trtol 7 (the default without XSPICE) | 2864 | 20.4 | 12.812 | 11.885 | 4.577 | 357.58 |
| trtol 1 | 6350 | 45.0 | 13.826 | 11.885 | 4.562 | 357.94 |
| trtol 1, klu | 6342 | 38.5 | 13.826 | 11.885 | 4.562 | 357.94 |
| trtol 1, reltol 1e-4 | 14772 | 94.8 | 14.038 | 11.885 | 4.563 | 358.14 |
| trtol 1, reltol 1e-4, klu (as set) | 14760 | 58.4 | 14.037 | 11.885 | 4.563 | 358.14 |
| trtol 0.1, klu | 14762 | 59.0 | 14.037 | 11.885 | 4.563 | 358.16 |
| trtol 1, reltol 1e-5 | 31530 | 186.5 | 14.084 | 11.885 | 4.563 | 358.21 |
| trtol 1, 5 ps step cap | 36042 | 155.7 | 14.089 | 11.885 | 4.563 | 358.24 |

A ten times tighter control than the one set moves the least gain by 0.05 dB, the settle figure
and the sw to sw_en delay by nothing, trise by under 1 ps and the mean by 0.1 mV. The default of
the wake bench (trtol 1, reltol 1e-3) read the gain 0.26 dB low, and wake_run's trtol 7 read it
1.28 dB low. About 0.09 dB of the trtol 1 error comes from the linear resampling in
`slot_measure.py` at 18 points a period, the rest from the integration itself. The settle figure
is a ratio to its own 130 to 150 ns reference, and it did not move at any setting, nor did the
codes and the comparator's verdicts in the calibration runs. The in-use bench therefore runs its
calibration and its neighbour-code slots, which read no gain, at the default reltol. At ss_cold
the two controls gave the same code, verdicts, settle_lo_ns and settle_hi_ns (16.80 and 22.13 ns).

With the control as set, wake_run at tt reads 14.04 dB in its slot from the off state, where the
wake bench reads 14.08 dB in its first operating slot.

settle_mid_ns is the exception. Its code-8 trial approaches the 15 mV band at about 0.1 mV/ns,
so half a millivolt moves it by several ns: it read 34.4 ns at reltol 1e-3 and 38.1 ns at 1e-4,
and 40.6 ns in a trial run without the tone in the priming slot. The mean itself agrees within
0.7 mV. It is a reported figure, and we read it as "not settled by about 35 to 40 ns".

## Bench time

Whole wake run at tt, extracted core. The first column is the D16 deck at the old control.

| | 87a5bee | As set |
|---|---|---|
| Points | 81390 | 88631 |
| CPU (s) | 695.7 (heavy load) | 413.4 |
| code, trials | 8; 8 pass, 4, 6, 7 fail | the same |
| settle_ns | 11.885 | 11.885 |
| gain_db | 13.876 | 14.083 |
| settle_mid_ns | 34.43 | 38.11 |
| p_avg_mw | 3.7847 | 3.7848 |
| i_off_ua | 0.835 | 0.820 |

The tighter control costs 2.3 times the points in every window with the tone, so the wake bench
gives the tone only where a figure reads it: the trials and the priming slot until the
comparator has decided (25 ns), the code-8 trial whole, and the first two operating slots. The
last two operating slots still count in the power figure. The in-use bench stops its
calibration run once cal_done is high and runs each operating slot alone (180 ns).

| In-use bench, ss_cold | First version | As set |
|---|---|---|
| Points: calibration, idle, cross, code - 1, code + 1 | 38555, 14695, 14761, 14761, 14762 | 15040, 14695, 14761, 6439, 6429 |
| CPU (s) | 403.7 | 226.0 (278.1 under heavier load) |
| Figures | | identical to six digits, but trise of codes 11 and 13 (8.5837 against 8.5841 ns, 14.248 against 14.251 ns) |

## Mismatch samples

In the mismatch run only settle_ns is judged (the settle_mismatch row), and the settle figure,
the codes and the comparator's verdicts read the same at every control above. The wake deck
therefore runs its mismatch samples (the kit's MC_MM_SWITCH set) at the default reltol of 1e-3,
and its corners at 1e-4. Two samples at tt, commit 391be78 against the deck with the switch, both
with the routed Switch delay of 0.695 ns:

| Sample | Control | Points | code, verdicts | settle_ns | settle_mid_ns | gain_db (not judged) |
|---|---|---|---|---|---|---|
| 1 | reltol 1e-4 | 88143 | 9; 8 fail, 12, 10, 9 pass | 11.475 | 72.13 | 13.954 |
| 1 | reltol 1e-3 | 42286 | the same | 11.475 | 72.13 | 13.741 |
| 2 | reltol 1e-4 | 88864 | 7; 8 pass, 4, 6 fail, 7 pass | 10.656 | 9.02 | 14.447 |
| 2 | reltol 1e-3 | 42899 | the same | 10.656 | 9.02 | 14.224 |

The three runs (the corner and two samples) took 852 s of CPU with the switch and 1364 s without
it, so a sample costs about 200 s in place of 455 s.

## Two-tone bench

The iip3 deck runs three powers for 200 ns each with reltol 1e-5, gear, and a fixed step cap,
and reads the last 50 ns. A 10 ps cap in place of 5 ps (extracted core, KLU):

| Corner | Cap | iip3_dbm | iip3 of the other sideband | gv_tone_db | CPU (s) |
|---|---|---|---|---|---|
| tt | 5 ps | -4.406 | -3.875 | 14.247 | 299 |
| tt | 10 ps | -4.453 | | 14.222 | 192 |
| ff_cold | 5 ps | -9.264 | -9.059 | 15.73 | 231 |
| ff_cold | 10 ps | -9.288 | -9.105 | 15.71 | 131 |

The tighter cap moves the figure by 0.05 dB at most, so the deck runs the 10 ps cap. The tt rows
come from runs side by side on a loaded machine, the ff_cold rows from single runs.

## Startup bench

The startup deck runs 15.85 us, of which 10 us is the off time before slot 6, at trtol 1 and
reltol 1e-4. KLU and a 5 ns step cap in place of 1 ns (extracted core, tt, runs side by side):

| Control | CPU (s) | settle_ns | switch_skew (ps) | gate1_strobe_mv | gate2_strobe_mv | code_strobe |
|---|---|---|---|---|---|---|
| 1 ns cap | 99.0 | 3.767 | 6.186 | -0.7477 | -0.3211 | 12 |
| 1 ns cap, klu | 77.7 | 3.767 | 6.181 | -0.7477 | -0.3211 | 12 |
| 5 ns cap, klu (as set) | 58.5 | 3.767 | 6.211 | -0.7474 | -0.3211 | 12 |

The probe slots' leads and every other figure agree within 0.03 ps and 0.3 uV. KLU in the pulse
bench saved 3% (30.0 against 30.9 s at tt), so that deck keeps the default solver.
