# Calibration records

These records run cal_sar (`rtl/cal_sar.sv`, through ngspice's d_cosim) against the Verilog-A model
of the front end, with the model's parameters fitted at each corner by the model bench (`signoff sim
signoff/komgatelna.toml model --corner CORNER`, its `model_card.sp`). Every figure below comes from
the model, not from the transistors. They were made by `make cal-records` at commit 336d728, in
`build/cal-records`.

Each trial runs the operating slot timing (sw_en high for 150 ns of every 500 ns), and its decision
is the comparator's held answer as the SAR samples it, 35 ns after sw_en rises. An unstrobed priming
slot at code 8 comes first, so that no trial starts from the power-up state. The found code is the
one applied once cal_done is high; the guard then lengthens its pulse. The needed_code is the least
passing code that the model bench prints from its fitted settling law (none where even code 15
fails, so cal_fail must rise); a found code that differs from it, and a model bench that missed one
of its own rows at the corner, are noted beside the record.

| Corner | Trials (code, decision) | Found code | cal_fail | cal_done (ns) | needed_code | Notes |
|---|---|---|---|---|---|---|
| tt | 8 pass, 4 fail, 6 pass, 5 fail | 6 | 0 | 2310 | 6 |  |
| ss_cold | 8 fail, 12 pass, 10 fail, 11 fail | 12 | 0 | 2310 | 12 |  |
| ss_hot | 8 pass, 4 pass, 2 pass, 1 fail | 2 | 0 | 2310 | 2 |  |
| ff_cold | 8 fail, 12 pass, 10 pass, 9 fail | 10 | 0 | 2310 | 10 |  |
| ff_hot | 8 pass, 4 pass, 2 pass, 1 pass, 0 pass | 0 | 0 | 2810 | 0 |  |

![Calibration at tt](calibration_record.png)

The plot shows the trial codes, the held decision and cal_done at tt.
