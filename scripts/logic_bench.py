#!/usr/bin/env python3
"""cal_sar through d_cosim against the front-end model, and its reset test in Icarus."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "cal_sar_cosim.sv", ROOT / "rtl" / "cal_sar.sv"]
MODEL = ROOT / "model" / "komgatelna.va"
RESET_TB = ROOT / "tb" / "cal_sar_reset_tb.sv"

VDD = 1.8
RESET_RELEASE = 52e-9
PERIOD = 10e-9
SLOT = 500e-9
SW_ON, SW_OFF = 3.20e-6, 3.35e-6    # sw high after calibration, to see it pass to sw_en
STOP = 3.7e-6
# The first-slot case holds pass low from the start until after slot 1's sample (100 ns) and
# before slot 2's strobe (575 ns), as a comparator would that sees slot 1 start from power-up.
FORCED_UNTIL = 300e-9
STEP = 0.1e-9
SIGNALS = ["clk_raw", "clk", "sw", "sw_en", "rep_en", "strobe", "code0", "code1", "code2",
           "code3", "guard", "cal_done", "cal_fail", "pass"]

# Settling law set on the model for every case, whatever its fitted defaults: with no bypass
# hold and no boost lag the drain error at the strobe falls as
# exp(-w / tau_fast - (t_strobe - w) / tau_slow), and passes below delta.
GM_RL, VB1, VD, DELTA = 6.0, 0.8, 1.26, 0.05
W_MIN, W_CODE = 2e-9, 40e-9
TAU_SLOW, T_STROBE = 35e-9, 15e-9

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# NEEDED CODE
def width(code, w_min=W_MIN, w_code=W_CODE):
    return w_min + w_code / (16 - code)


def tau_fast_for(needed, w_min=W_MIN, w_code=W_CODE):
    """tau_fast that puts the needed width halfway between the widths of codes needed - 1 and
    needed; 16 (no code) keeps the gate slow enough to fail even with trise held past the
    strobe."""
    headroom = VDD - VD
    error_limit = headroom * math.atanh(DELTA / headroom) / (GM_RL * VB1)
    if needed >= 16:
        return 2 * T_STROBE / -math.log(error_limit)
    low = width(needed - 1, w_min, w_code) if needed > 0 else 0.5 * width(0, w_min, w_code)
    need = 0.5 * (low + width(needed, w_min, w_code))
    if need >= T_STROBE:
        raise BenchError(f"code {needed}: width {need * 1e9:.1f} ns reaches the strobe")
    return need / (-math.log(error_limit) - (T_STROBE - need) / TAU_SLOW)


def case_parameters(needed):
    """Model parameters for a needed code. Codes 14 and 15 run a shorter width law, so that
    both end before the strobe."""
    if needed in (14, 15):
        w_min, w_code = 2e-9, 8e-9
    else:
        w_min, w_code = W_MIN, W_CODE
    return {"gm_rl": GM_RL, "vb1": VB1, "vd": VD, "delta": DELTA, "hold": 0.0, "t_lag": 0.0,
            "tau_slow": TAU_SLOW, "w_min": w_min, "w_code": w_code,
            "tau_fast": tau_fast_for(needed, w_min, w_code)}


def model_parameters():
    try:
        text = MODEL.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {MODEL}: {error}") from None
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.MULTILINE))


# WHAT THE SAR MUST DO
def expected_search(needed):
    """Trial codes, their decisions, the applied code and cal_fail for a least passing code
    (16 for none)."""
    trials, largest_fail = [], 0
    for bit in (3, 2, 1, 0):
        code = largest_fail | (1 << bit)
        passed = code >= needed
        trials.append((code, passed))
        if not passed:
            largest_fail = code
    if largest_fail == 0:
        passed = needed == 0
        trials.append((0, passed))
        return trials, 0 if passed else 1, False
    if largest_fail == 15:
        return trials, 15, True
    return trials, largest_fail + 1, False


# DECK
def card_model_name(card):
    """Name of the one .model card of a fitted model, which the instance must use."""
    try:
        text = pathlib.Path(card).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {card}: {error}") from None
    names = re.findall(r"^\s*\.model\s+(\S+)\s+komgatelna_model\b", text,
                       re.MULTILINE | re.IGNORECASE)
    if len(names) != 1:
        raise BenchError(f"{card}: {len(names)} komgatelna_model cards, expected one")
    return names[0]


def deck(vvp, card, parameters, first_slot_fails=False):
    if card is None:
        overrides = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
        model_name = "front"
        model = f".model front komgatelna_model {overrides}"
    else:
        model_name = card_model_name(card)
        model = f".include {card}"
    saved = " ".join(f"v({name})" for name in SIGNALS)
    forcing = ""
    if first_slot_fails:
        forcing = f"""
* PASS HELD LOW IN SLOT 1
vforce force 0 pwl(0 1 {FORCED_UNTIL:.4g} 1 {FORCED_UNTIL + 50e-12:.6g} 0)
sforce pass 0 force 0 hold_low
.model hold_low sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""
    return f"""\
komgatelna logic bench: cal_sar through d_cosim against the front-end model

.param vdd={VDD}
vdd vdd 0 {{vdd}}

* CLOCK, RESET AND SWITCH
vclk clk_a 0 pulse(0 {{vdd}} 0 50p 50p 4.95n 10n)
vrst rst_a 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 50e-12:.6g} {{vdd}})
vsw sw 0 pwl(0 0 {SW_ON:.6g} 0 {SW_ON + 50e-12:.6g} {{vdd}} {SW_OFF:.6g} {{vdd}} {SW_OFF + 50e-12:.6g} 0)

* BRIDGES IN
ain [clk_a rst_a sw pass] [clk_raw_d rst_d sw_d pass_d] to_digital
.model to_digital adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=50p fall_delay=50p

* CLOCK GATE
* latch open while the clock is low, as in the kit's dlclkp
aclkinv clk_raw_d clk_low inverter
agate clk_en_d clk_low null null gate_q null latch
aand [clk_raw_d gate_q] clk_d and2
.model inverter d_inverter rise_delay=20p fall_delay=20p
.model latch d_dlatch data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p
+ rise_delay=50p fall_delay=50p
.model and2 d_and rise_delay=50p fall_delay=50p

* LOGIC
alogic [clk_d rst_d sw_d pass_d]
+ [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d cal_fail_d clk_en_d]
+ sar
.model sar d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p

* BRIDGES OUT
aout [sw_en_d rep_en_d strobe_d code0_d code1_d code2_d code3_d guard_d cal_done_d cal_fail_d clk_d clk_raw_d]
+ [sw_en rep_en strobe code0 code1 code2 code3 guard cal_done cal_fail clk clk_raw] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p

* FRONT END MODEL
nfront rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 {model_name}
{model}
rsource rf_in 0 50
rmixer rf_out 0 5k
cmixer rf_out 0 200f
{forcing}
.control
set num_threads=1
save {saved}
tran {STEP:.3g} {STOP:.4g} 0 50p
linearize {saved}
set wr_singlescale
set wr_vecnames
wrdata logic.txt {saved}
.endc
.end
"""


def read_waves(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header = [word.lower() for word in lines[0].split()] if lines else []
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: garbled data") from None
    if data.ndim != 2 or len(data) < 100 or data.shape[1] != len(header):
        raise BenchError(f"{path}: garbled data")
    waves = {"time": data[:, 0]}
    for column, name in enumerate(header[1:], start=1):
        waves[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, column]
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise BenchError(f"{path}: no {' '.join(missing)}")
    return waves


# READING THE RUN
def level(waves, name, time):
    return bool(np.interp(time, waves["time"], waves[name]) > 0.5 * VDD)


def edges(waves, name, rising=True, start=0.0, stop=math.inf):
    high = waves[name] > 0.5 * VDD
    index = np.flatnonzero(high[1:] & ~high[:-1] if rising else ~high[1:] & high[:-1]) + 1
    times = waves["time"][index]
    return times[(times >= start) & (times < stop)]


def code_at(waves, time):
    return sum(level(waves, f"code{bit}", time) << bit for bit in range(4))


def read_calibration(waves):
    """Trials (code while sw_en is high, comparator decision held for the SAR's sample), the
    priming slots (slot index, code, guard) that have no strobe, and the state after cal_done."""
    done = edges(waves, "cal_done")
    done_time = done[0] if len(done) else math.inf
    trials, primes = [], []
    for index, rise in enumerate(edges(waves, "sw_en", start=RESET_RELEASE, stop=done_time)):
        code = code_at(waves, rise + 5e-9)
        if len(edges(waves, "strobe", start=rise, stop=rise + 150e-9)):
            trials.append((code, level(waves, "pass", rise + 35e-9)))
        else:
            primes.append((index, code, level(waves, "guard", rise + 5e-9)))
    after = done_time + 100e-9
    state = {
        "primes": primes,
        "done_ns": done_time * 1e9,
        "cal_done": math.isfinite(done_time) and level(waves, "cal_done", STOP - 1e-9),
        "code": code_at(waves, STOP - 1e-9),
        "cal_fail": level(waves, "cal_fail", STOP - 1e-9),
        "guard": level(waves, "guard", STOP - 1e-9),
        "rep_en_after": len(edges(waves, "rep_en", start=after)) == 0
                        and not level(waves, "rep_en", after),
        "gated_edges": len(edges(waves, "clk", start=after)),
        "raw_edges": len(edges(waves, "clk_raw", start=after)),
        "sw_en_low_before": not level(waves, "sw_en", SW_ON - 20e-9),
        "sw_en_high": level(waves, "sw_en", SW_ON + 5e-9)
                      and level(waves, "sw_en", SW_OFF - 5e-9),
        "sw_en_low_after": not level(waves, "sw_en", SW_OFF + 20e-9),
        "code_held": code_at(waves, SW_ON + 20e-9) == code_at(waves, STOP - 1e-9),
    }
    return trials, state


def check(needed, trials, state, tag=None):
    """Failed checks of one calibration, with their messages."""
    expect_trials, expect_code, expect_fail = expected_search(needed)
    tag = tag or f"needed {needed if needed < 16 else 'none'}"
    problems = []

    def require(ok, what):
        if not ok:
            problems.append(f"{tag}: {what}")

    require(state["cal_done"], "cal_done not high")
    require(state["primes"] == [(0, 8, False)],
            f"priming slots {state['primes']}, expected one, first, at code 8 with the guard low")
    require(len(trials) == len(expect_trials),
            f"{len(trials)} trials, expected {len(expect_trials)}")
    for index, (got, want) in enumerate(zip(trials, expect_trials)):
        require(got[0] == want[0], f"trial {index} code {got[0]}, expected {want[0]}")
        require(got[1] == want[1], f"trial {index} at code {got[0]} "
                                   f"{'passed' if got[1] else 'failed'} in the model")
    require(state["code"] == expect_code, f"applied code {state['code']}, expected {expect_code}")
    require(state["cal_fail"] == expect_fail, f"cal_fail {int(state['cal_fail'])}")
    require(state["guard"], "guard not set")
    require(state["rep_en_after"], "rep_en not dropped")
    require(state["gated_edges"] == 0 and state["raw_edges"] > 0,
            f"clock not gated ({state['gated_edges']} edges after cal_done)")
    require(state["sw_en_low_before"] and state["sw_en_high"] and state["sw_en_low_after"],
            "sw not passed to sw_en")
    require(state["code_held"], "code moved after cal_done")
    return problems


def describe(trials):
    return " ".join(f"{code}{'P' if passed else 'F'}" for code, passed in trials)


# BUILDS
def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "cal_sar.vvp"
    osdi = folder / "komgatelna.osdi"
    commands = [
        ["iverilog", "-g2012", "-o", str(vvp), "-s", "cal_sar_cosim", *map(str, RTL)],
        ["openvaf", str(MODEL), "-o", str(osdi)],
    ]
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return vvp, osdi


def reset_test(folder):
    image = folder / "reset.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "cal_sar_reset_tb",
                             str(RESET_TB), str(ROOT / "rtl" / "cal_sar.sv")],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    values = dict(FIGURE.findall(result.stdout))
    if result.returncode != 0 or "x_outputs" not in values:
        raise BenchError("the reset test printed no x_outputs")
    for line in result.stdout.splitlines():
        if "X or Z" in line:
            print(f"reset: {line}")
    return int(values["x_outputs"])


def write_spiceinit(folder, osdi):
    (folder / ".spiceinit").write_text(
        f"set ngbehavior=hsa\nset num_threads=1\nosdi {osdi}\n")


def run_case(folder, vvp, osdi, needed=None, card=None, first_slot_fails=False):
    """One calibration: the needed code set through the model's parameters, or the model as a
    fitted card gives it; first_slot_fails holds pass low through slot 1."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(vvp, folder / "cal_sar.vvp")
    parameters = case_parameters(needed) if card is None else {}
    unknown = sorted(set(parameters) - model_parameters())
    if unknown:
        raise BenchError(f"the model has no parameter {' '.join(unknown)}")
    waves = simulate_with_model(folder, osdi,
                                deck("cal_sar.vvp", card, parameters, first_slot_fails))
    trials, state = read_calibration(waves)
    return trials, state, waves


def simulate_with_model(folder, osdi, text):
    write_spiceinit(folder, osdi)
    (folder / "logic.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    log = result.stdout + result.stderr
    (folder / "logic.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise BenchError(f"ngspice failed in {folder}, see logic.log")
    return read_waves(folder / "logic.txt")


# MAIN
# (needed code, pass held low in slot 1); code 8 passes in every trial slot but the first, so a
# search whose first trial runs in slot 1 finds 9
CASES = [(0, False), (1, False), (8, False), (9, False), (15, False), (16, False), (8, True)]


def case_name(needed, first_slot_fails):
    name = f"needed {needed if needed < 16 else 'none'}"
    return name + ", slot 1 fails" if first_slot_fails else name


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv[1:])
    if not args.out:
        print("logic_bench: give --out or run under signoff", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.out).resolve()
    try:
        x_outputs = reset_test(folder.mkdir(parents=True, exist_ok=True) or folder)
        vvp, osdi = build(folder)
        failures = []
        for needed, first_slot_fails in CASES:
            sub = f"needed_{needed}" + ("_slot1_fails" if first_slot_fails else "")
            trials, state, _ = run_case(folder / sub, vvp, osdi, needed,
                                        first_slot_fails=first_slot_fails)
            problems = check(needed, trials, state, case_name(needed, first_slot_fails))
            failures += problems
            print(f"{case_name(needed, first_slot_fails)}: priming {len(state['primes'])}, "
                  f"trials {describe(trials)}, "
                  f"code {state['code']}, cal_fail {int(state['cal_fail'])}, "
                  f"cal_done at {state['done_ns']:.0f} ns")
        for problem in failures:
            print(f"FAIL {problem}")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"x_outputs = {x_outputs}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
