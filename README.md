# komgatelna

komgatelna is a power-gated 2.4 GHz low-noise amplifier for an IEEE 802.15.4 sensor radio on
SKY130 (1.8 V devices, 1.71 to 1.89 V, -40 to 105 C). It is on for 150 ns of every 500 ns slot.
When Switch rises, a pulse (Trise) shorts the large bias resistors of the LNA and buffer gates, so
the gates charge through a low-impedance path and the amplifier settles inside the slot. The pulse
width is set by a 4-bit code that the IP finds by itself after reset: a replica of the LNA bias path
and a StrongARM comparator tell a small SAR whether the drain has settled 15 ns after the slot
starts. Weak keepers hold the gated drains low between slots, so a slot after a long idle starts
as one after a short off time.

```
          Lg (off chip, Q=10)  +------------------ core ------------------------+
 rf_in --[Lg]--pad--Cin--+--| lna: M1, RL, Cf, PMOS header |--drain--Cc2--+--| buf: gated SF |-- rf_out --> mixer
                         |  +-------------------------------+              |  +----------------+   (200 fF || 5 kohm)
                       RB1 || TG1 <-- bypass                           RB2 || TG2 <-- bypass    (bias_sw)
                         vb1 (+ boost during trise)                       vb2 (+ boost), vbsink (+ boost)
  bias: constant-gm reference, gated, one-shot kick --- vb1, vb2, vbsink
  dac --> pulse --> trise, trise_b (boost), bypass, bypass_b (switches, a hold longer than trise)
  replica (1:1, reads high by delta) --RC--> comp (StrongARM + latch) <--RC-- drain
  cal_sar (clock gated by dlclkp): clk, rst_n, sw, pass --> sw_en, rep_en, strobe, code[3:0], guard, cal_done, cal_fail
```

Every analog block is a hand-written SPICE subcircuit under `cells/`, one block a file. The
calibration logic is `rtl/cal_sar.sv`, which runs in the whole-circuit bench through ngspice's
d_cosim. The design notes are in `doc/`: `design_review.rst` (review findings and the tests that
cover them) and `failures.md` (what failed on the way, and the fix). The datasheet for an SoC team
that uses the IP is [`doc/datasheet.md`](doc/datasheet.md): ports, modes, the start-up sequence,
every figure at every corner and the integration notes. Its plots come from `make datasheet`.

## Results

The figures below come from the CI run of commit 1169af5 (`bash .ci/run` on a clean clone, which
runs `signoff run` on both configurations: SIGNOFF PASS for the core, SIGNOFF OPEN for
komgatelna), at the typical corner (tt, 1.8 V, 27 C) and over the five corners of the locked
limits. The CI run of 6fd0f42 gave every figure the same. The core (LNA, buffer and bias switches) is simulated from its
extracted layout in every bench; the other blocks are schematics (transistor netlists with
junction areas and estimated wire loads). The last three rows come from the Verilog-A model, the
RTL and the routed logic. Every unmet row is in `signoff/pending`. The datasheet
(`doc/datasheet.md`) has every figure at every corner.

| Figure | Limit | tt | Five corners | Bench |
|---|---|---|---|---|
| Gv at 2.44 GHz | at least 10 dB | 14.18 dB | 13.14 (ss_cold) to 15.64 dB (ff_cold) | `ac` |
| S11, 2.405 to 2.48 GHz | at most -7 dB | -15.51 dB | worst -9.78 dB (ff_hot) | `ac` |
| NF, 2.405 to 2.48 GHz | at most 5 dB | 2.90 dB | worst 3.96 dB (ss_hot) | `noise` |
| IIP3, 2.42 and 2.46 GHz | at least -12 dBm | -4.44 dBm | worst -9.27 dBm (ff_cold) | `iip3` |
| Stability, least mu | at least 1 | 1.32 | least 1.24 (ss_cold) | `stab` |
| Reference start-up | at most 10 ns | 3.77 ns | 3.02 (ff_cold) to 4.61 ns (ss_hot) | `startup` |
| gate2 against vb2 at the strobe, 10 mismatch samples | within 6 mV | -4.12 to +5.50 mV | tt only | `startup` |
| gate1 against vb1 at the strobe, 10 mismatch samples | within 1.5 mV | -1.82 to +1.44 mV (missed, 1 of 10) | tt only | `startup` |
| Comparator offset sigma, 30 samples | at most 3 mV | 1.64 mV | tt only | `comp` |
| Calibrated code | 1 to 14 | 8 | 2 (ff_hot) to 12 (ss_cold) | `wake` |
| Wake-up after calibration | at most 20 ns | 11.5 ns | 7.8 (ff_hot) to 18.9 ns (ss_cold) | `wake` |
| Wake-up, margin | at most 16 ns | 11.5 ns | 18.9 ns at ss_cold (missed) | `wake` |
| Wake-up, 10 mismatch samples | at most 20 ns | 10.2 to 11.9 ns | tt only | `wake` |
| Wake-up at code 8 before calibration | reported | 16.4 ns | 7.4 to 117.2 ns | `wake` |
| Least gain, 20 to 150 ns of the slot | at least 10 dB | 14.10 dB | at least 13.04 dB (ss_cold) | `wake` |
| Average power, four slots | at most 4 mW | 3.80 mW | tt only | `wake` |
| Supply current with Switch low | at most 10 uA | 0.81 uA | at most 7.30 uA (ff_hot) | `wake` |
| Wake-up after a long idle | at most 20 ns | 11.5 ns | 7.8 (ff_hot) to 18.9 ns (ss_cold) | `wake_cross` |
| Least gain after a long idle | at least 10 dB | 14.11 dB | at least 13.04 dB (ss_cold) | `wake_cross` |
| Wake-up at the other end of -40 to 105 C | at most 20 ns | not run | 18.4 (ss_cold), 11.9 (ff_cold); 114.8 (ss_hot) and 120.9 ns (ff_hot) missed | `wake_cross` |
| Least gain at the other end of -40 to 105 C | at least 10 dB | not run | 13.32 (ss_cold), 13.78 (ff_cold); -7.41 (ss_hot) and 3.53 dB (ff_hot) missed | `wake_cross` |
| Model against transistors, Gv at 2.44 GHz | within 0.5 dB | 0.07 dB | 0.06 to 0.08 dB | `model` |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | no corners | `logic` |
| Flow: violations, setup slack, hold slack | 0, at least 0, at least 0 | 0, 1.17 ns, 0.20 ns | slow and fast Liberty, 5% derate | `flow` |

NF is an estimate from `.noise` with the amplifier on, since the circuit is gated and ngspice has
no periodic noise analysis. The extracted netlist holds no resistance, so M1's gate resistance is
not in the NF figure. From the drawn geometry (every finger contacted at both ends) it is 7.8 ohm
at tt and 10.9 ohm at ss_hot, and a noise run of the extracted core at ss_hot with that resistance
in series with the gate gave 4.33 to 4.43 dB across the band (made while drawing the core, not in
CI). The IIP3 on the schematic core was -4.3 dBm at tt (the first circuit's `signoff run`); the
extracted figure above is the lowest single-level intercept over -40, -35 and -30 dBm and both
sidebands.

The Verilog-A model (`model/komgatelna.va`, OpenVAF) takes its parameters at each corner from
block simulations that the `model` bench runs on the extracted core and the other blocks, never
from the whole circuit's gain. Its least passing code is within two codes of the code that
calibration finds on transistors (8 against 9 at tt), and it carries the code-versus-settling
sweep (`make model-sweep`, `doc/model_records.md`) and the calibration records of cal_sar through
d_cosim against it (`make cal-records`, `doc/calibration_records.md`). The logic bench runs the
same SAR against the model for needed codes 0, 1, 8, 9, 15 and none, and the reset test in
Icarus. The flow is the kit's stock OpenROAD flow on cal_sar, checked at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, which gave less slack than the
hot views of the same routed block (`doc/failures.md`).

Lg is an off-chip inductor with a Q of 10, frozen at 8.9 nH from an `ac` sweep of the extracted
core at tt (8.6 to 9.2 nH, best in-band S11 -15.5 dB), made once while the core was drawn. The drawn
core is 6961 um2 (`signoff run signoff/core.toml`, SIGNOFF PASS: DRC, LVS, extraction, the core
area and a Cf fringe of 7.25 fF against its 15 fF bound).

![Core layout](doc/core.png)

The in-use bench (`wake_cross`) calibrates at the corner and then runs single slots from the
off-state operating point, the state after a long idle: at the same temperature, one code either
side of the found code, and at the end corners at the other end of -40 to 105 C. Every figure in
it and in the wake bench is read at `.option trtol=1 reltol=1e-4 klu`, which a ten times tighter
control moves by 0.05 dB at most (`doc/convergence.md`), and Switch reaches sw_en through the
routed logic's 0.695 ns (the flow's sw to sw_en path at its slow corner), which the wake bench
prints (0.84 ns at tt at the analog pin). A slot after a long idle settles as later slots do,
because keepers hold the gated drains low while the IP is off. A code found cold works hot, but a
code found hot fails cold (114.8 ns at ss, 120.9 ns at ff, least gain -7.41 and 3.53 dB), because
the DAC's width is flat over temperature while the need rises from hot to cold; settle_cross,
gain_cross and the 16 ns margin at ss_cold are pending with their attempts in `doc/failures.md`.
The strong-signal runs (`make wake-strong` on the extracted core,
commit 8b57fac, whose circuit is that of 38a298b, not in CI) found code 9 at tt and code 12 at
ss_cold. Calibrating and operating at -20 dBm, the output settled in 29.1 ns at tt and 66.8 ns at
ss_cold (least gain 13.78 and 12.53 dB), which misses 20 ns. Calibrating at -20 dBm and operating
at -40 dBm, it settled in 12.3 ns and 19.3 ns (least gain 13.88 and 12.77 dB), as at -40 dBm
throughout.

The wake bench is the whole circuit: every analog block as transistors, the kit's interface cells
and clock gate (sky130_fd_sc_hd, transistor netlists), and the logic through d_cosim. A -40 dBm
tone at 2.44 GHz is applied in the trials and the first two operating slots, where figures read
it. The CI run of 1169af5 took 42.0 minutes on the machine's 8 cores, with nothing else running,
and 216.5 minutes of CPU (user) time, over the 150-minute bound (210.5 minutes for 6fd0f42);
`ci-cpu` is in `signoff/pending`. The fifteen wake runs (five corners and ten mismatch samples) are
106 of the benches' 208 minutes.
A wake run at a corner takes about 7 minutes of CPU alone and 12 minutes in CI, where eight runs
share the cores.

## Use

The main job, the whole circuit at tt (reset, a priming slot, calibration, four operating slots),
prints the code, each trial's verdict, settling time, gain, power and standby current:

```
make wake
```

The tests (unit tests of the measurement scripts and the logic, then `signoff run` on every
configuration in `signoff/`, then the pending list):

```
make test
```

CI runs `bash .ci/run`. It installs what it uses, runs `make wake` on the clean checkout before
anything else is built (so a target that misses a prerequisite fails CI), then `make test`. At
the end it prints the run time of each bench by corner (`make cpu-table`, from the logs that
`signoff run` leaves in `build/signoff/`) and its own CPU time from the shell's `times`, which
counts every child as `time bash .ci/run` does. CI fails above 150 minutes of user time, unless
`signoff/pending` lists `ci-cpu`.

Runs kept out of CI, with their results recorded here or in `doc/`:

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/layout/core.gds` (`layout-plot` also writes `doc/core.png`) |
| `make wake-strong` | the wake bench at -20 dBm at tt and ss_cold, then calibration at -20 dBm and operation at -40 dBm |
| `make wake-mismatch-cold` | the wake bench in eight fixed-seed mismatch samples at ss_cold, calibration included (`char/mismatch_cold.toml`); it exits non-zero while a row that it prints is missed, settle_margin at ss_cold among them |
| `make crossings` | each block's shortest bench at four crossing corners (`doc/crossings.md`) |
| `make gmid` | the gm/ID curves (`doc/gmid.png`) |
| `make model-sweep` | the model fitted at the five corners, settling at all 16 codes (`doc/model_records.md`, `doc/model_sweep.png`) |
| `make cal-records` | cal_sar through d_cosim against the model fitted at each corner, every trial (`doc/calibration_records.md`) |
| `make datasheet` | the ac and noise sweeps at five corners and a wake run at tt for the datasheet plots |

The model, the logic bench and the flow also build and run alone: `make model` compiles
`model/komgatelna.va` with OpenVAF into `build/model/`, `make logic` runs the logic bench and `make
flow` the OpenROAD flow. Every target that simulates builds what it simulates first (the logic
for d_cosim, the core layout, the model), so each one runs from a fresh clone.

## Tools

- `signoff`, the project's sign-off command, installed on the machine. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the
  pending list.
- ngspice 45 with d_cosim and the Icarus shim (ivlng), Icarus Verilog, Yosys, and OpenVAF for the
  Verilog-A model (loaded with `pre_osdi`).
- OpenROAD with the kit's stock flow (OpenROAD-flow-scripts) under `FLOW_HOME`, platform sky130hd,
  for the calibration logic. Its `make lvs` is not used.
- The SKY130 PDK under `PDK_ROOT` (sky130_fd_pr devices, sky130_fd_sc_hd cells and Liberty).
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`). `.ci/run` installs
  them with pip into a virtual environment of its own and puts it first on PATH, so every
  bench's script uses it whatever HOME and the system's Python hold. It also installs make,
  time, patch and python3-venv with apt-get.
- KLayout's Python module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`) for the core layout
  script; `signoff` runs the kit's KLayout and Magic DRC, Magic's extraction and netgen's LVS on
  it.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file; `core.sp` (lna, buf, bias_sw) and `afe.sp` (analog top) are the levels above |
| `benches/` | ngspice decks, one a bench of `signoff/komgatelna.toml` |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper and its self-checking bench |
| `scripts/` | measurement code (numpy, scipy) and the gm/ID plot |
| `char/` | the gm/ID characterisation deck (`make gmid`) and the crossing corners (`make crossings`) |
| `layout/` | `core.py`, the klayout.db script that draws the core (`make layout`), and `render.py` for its plot |
| `model/` | the Verilog-A model (`komgatelna.va`), its fit from block simulations (`fit.py`, the `model` bench) and the settling sweep (`sweep.py`) |
| `flow/` | the OpenROAD configuration, constraints and script for cal_sar (the `flow` bench) |
| `tests/` | unit tests, `cases/` (inputs written here), `fixtures/`, `faults/` |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | the datasheet (`datasheet.md` and its plots), design review table, failure notes, the crossing corners (`crossings.md`), the model's records (`model_records.md`, `calibration_records.md`), `core.png` (the core layout, written by `make layout-plot`) and `gmid.png` (gm/ID curves of nfet_01v8, written by `make gmid`) |
