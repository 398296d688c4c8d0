# komgatelna

komgatelna is a power-gated 2.4 GHz low-noise amplifier for an IEEE 802.15.4 sensor radio on
SKY130 (1.8 V devices, 1.71 to 1.89 V, -40 to 105 C). It is on for 150 ns of every 500 ns slot.
When Switch rises, a pulse (Trise) shorts the large bias resistors of the LNA and buffer gates, so
the gates charge through a low-impedance path and the amplifier settles inside the slot. The pulse
width is set by a 4-bit code that the IP finds by itself after reset: a replica of the LNA bias path
and a StrongARM comparator tell a small SAR whether the drain has settled 15 ns after the slot
starts.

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
cover them) and `failures.md` (what failed on the way, and the fix).

## Results

All figures below are from the schematic (transistor netlists with junction areas and estimated
wire loads), from `signoff run signoff/komgatelna.toml`, at the typical corner (tt, 1.8 V, 27 C)
and, in the last column, over the five corners of the locked limits. Nothing is extracted yet, and
the Verilog-A model is not built. Every unmet row and every part not built is in `signoff/pending`.

| Figure | Limit | tt | Five corners | Bench |
|---|---|---|---|---|
| Gv at 2.44 GHz | at least 10 dB | 13.8 dB | 12.7 to 15.4 dB | `ac` |
| S11, 2.405 to 2.48 GHz | at most -7 dB | -20.2 dB | worst -10.0 dB (ff_hot) | `ac` |
| NF, 2.405 to 2.48 GHz | at most 5 dB | 3.3 dB | worst 4.5 dB (ss_hot) | `noise` |
| IIP3, 2.42 and 2.46 GHz | at least -12 dBm | -4.3 dBm | no figure at ff_cold (pending) | `iip3` |
| Stability, least mu | at least 1 | 1.45 | least 1.38 (ss_cold) | `stab` |
| Reference start-up | at most 10 ns | 3.5 ns | at most 4.3 ns | `startup` |
| Comparator offset sigma, 30 samples | at most 3 mV | 1.6 mV | tt only | `comp` |
| Calibrated code | 1 to 14 | 10 | 7 to 13 | `wake` |
| Wake-up after calibration | at most 20 ns | 16.4 ns | 13.9 to 54.1 ns, missed at ss_cold and ff_hot | `wake` |
| Wake-up, 10 mismatch samples | at most 20 ns | 15.6 to 63.9 ns | tt only, 9 samples miss | `wake` |
| Wake-up at mid code before calibration | reported | 123 ns | 86 to 127 ns | `wake` |
| Least gain, 20 to 150 ns of the slot | at least 10 dB | 13.5 dB | at least 12.0 dB | `wake` |
| Average power, four slots | at most 4 mW | 3.10 mW | tt only | `wake` |
| Supply current with Switch low | at most 10 uA | 0.78 uA | at most 5.0 uA (ff_hot) | `wake` |

The wake bench is the whole circuit: every analog block as transistors, the kit's interface cells
and clock gate (sky130_fd_sc_hd, transistor netlists), and the logic through d_cosim. A -40 dBm
tone at 2.44 GHz is applied in every on window. A wake run takes about 3.5 minutes on one core,
and the whole `signoff run` about 18 minutes on 8 cores, faults included.

## Use

The main job, the whole circuit at tt (reset, calibration, four operating slots), prints the code,
settling time, gain, power and standby current:

```
make wake
```

The tests (unit tests of the measurement scripts and the logic, then `signoff run` on every
configuration in `signoff/`, then the pending list):

```
make test
```

CI runs `bash .ci/run`, which installs what it uses and then runs `make test`.

## Tools

- `signoff`, the project's sign-off command, installed on the machine. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the
  pending list.
- ngspice 45 with d_cosim and the Icarus shim (ivlng), Icarus Verilog, Yosys.
- The SKY130 PDK under `PDK_ROOT` (sky130_fd_pr devices, sky130_fd_sc_hd cells and Liberty).
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`).
- KLayout's Python module (`PYTHON_EXE`) for the core layout script; `signoff` runs the kit's
  KLayout and Magic DRC, Magic's extraction and netgen's LVS on it.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file; `core.sp` (lna, buf, bias_sw) and `afe.sp` (analog top) are the levels above |
| `benches/` | ngspice decks, one a bench of `signoff/komgatelna.toml` |
| `rtl/`, `tb/` | calibration logic, its d_cosim wrapper and its self-checking bench |
| `scripts/` | measurement code (numpy, scipy) and the gm/ID plot |
| `char/` | the gm/ID characterisation deck (`make gmid`) and the crossing corners (`make crossings`) |
| `layout/` | `core.py`, the klayout.db script that draws the core (`make layout`), and `render.py` for its plot |
| `tests/` | unit tests, `cases/` (inputs written here), `fixtures/`, `faults/` |
| `signoff/` | configuration, the copy of the locked limits, `pending` |
| `doc/` | design review table, failure notes, the crossing corners (`crossings.md`), `core.png` (the core layout, written by `make layout-plot`) and `gmid.png` (gm/ID curves of nfet_01v8, written by `make gmid`) |
