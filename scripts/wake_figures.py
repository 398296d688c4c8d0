#!/usr/bin/env python3
"""Figures of the wake bench, from the waveforms that benches/wake.sp writes into $SIGNOFF_DIR."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_leakage  # noqa: E402
from slot_measure import (MeasureError, average, crossings, edge_delay_ns,  # noqa: E402
                          least_gain_db, pulse_width_ns, read_table, settle_ns, slots)

COLUMNS = ["rf_out", "sw", "sw_en", "cal_done", "cal_fail", "code0", "code1", "code2", "code3",
           "trise", "vb1", "i_vdd", "i_vdig", "strobe", "pass_buf", "gclk"]
OPERATING_SLOTS = 4
TONE_SLOTS = 2               # operating slots with the tone, which the settle and gain figures read
SLOT_NS = 500.0
STROBE_NS = 15.0
MID_CODE = 8
CODE_AT_NS = 5.0
SAMPLE_NS = (35.0, 45.0)     # cal_sar reads pass on the clock edge 40 ns after its slot starts
STANDBY_NS = (249.0, 349.0)  # ends 1 ns before the next Switch edge


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                name, equals, value = line.partition("=")
                if not equals:
                    raise MeasureError(f"{path}: unparsed line {line.strip()!r}")
                params[name.strip()] = float(value)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    for name in ("vdd", "vdig", "emf"):
        if name not in params:
            raise MeasureError(f"{path}: no value for {name}")
    return params


def calibration_slots(table, half_dig, t_done):
    """Slots before cal_done: the priming slots (no strobe) as (rise, fall), and the trials as
    (rise, fall, code, verdict), the verdict being pass as the logic's clock edge samples it."""
    time = table["time"]
    strobes = crossings(time, table["strobe"], half_dig, True)
    clock = crossings(time, table["gclk"], half_dig, True)
    primes, trials = [], []
    for rise, fall in slots(time, table["sw_en"], half_dig):
        if rise >= t_done:
            continue
        if not np.any((strobes > rise) & (strobes < fall)):
            primes.append((rise, fall))
            continue
        edges = clock[(clock > rise + SAMPLE_NS[0] * 1e-9) & (clock < rise + SAMPLE_NS[1] * 1e-9)]
        if not len(edges):
            raise MeasureError(f"no clock edge samples the trial at {rise * 1e9:.1f} ns")
        at = rise + CODE_AT_NS * 1e-9
        code = sum(int(np.interp(at, time, table[f"code{bit}"]) > half_dig) << bit
                   for bit in range(4))
        verdict = int(np.interp(edges[0], time, table["pass_buf"]) > half_dig)
        trials.append((rise, fall, code, verdict))
    return primes, trials


def wake_figures(table, params):
    """Every figure of the wake bench, as an ordered list of (name, value)."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError("waveform columns missing: " + ", ".join(missing))
    time = table["time"]
    half_dig = params["vdig"] / 2
    half_vdd = params["vdd"] / 2

    done = crossings(time, table["cal_done"], half_dig, True)
    if len(done) == 0:
        raise MeasureError("cal_done never rises")
    t_done = done[0]
    final = time[-1]

    def level(name):
        return int(np.interp(final, time, table[name]) > half_dig)

    code = sum(level(f"code{bit}") << bit for bit in range(4))
    figures = [("code", code), ("cal_fail", level("cal_fail")), ("cal_done_us", t_done * 1e6)]

    primes, trials = calibration_slots(table, half_dig, t_done)
    enable_rises = crossings(time, table["sw_en"], half_dig, True)
    operating = []
    for rise, fall in slots(time, table["sw"], half_dig):
        followed = np.any(np.abs(enable_rises - rise) < 5e-9)
        if rise > t_done and followed and rise + SLOT_NS * 1e-9 <= final:
            operating.append((rise, fall))
    if not trials:
        raise MeasureError("no calibration trial before cal_done")
    if len(operating) < OPERATING_SLOTS:
        raise MeasureError(f"{len(operating)} operating slots after calibration, "
                           f"{OPERATING_SLOTS} needed")
    operating = operating[:OPERATING_SLOTS]
    if trials[0][2] != MID_CODE:
        raise MeasureError(f"the first trial runs code {trials[0][2]}, not {MID_CODE}")
    figures.append(("priming_slots", len(primes)))
    figures.append(("trials", len(trials)))

    # CALIBRATION SLOTS, PULSE WIDTHS AND BIAS AT THE STROBE
    for index, (rise, fall) in enumerate(primes, 1):
        figures.append((f"trise_prime{index}_ns",
                        pulse_width_ns(time, table["trise"], rise, fall, half_vdd)))
    for index, (rise, fall, trial_code, verdict) in enumerate(trials, 1):
        figures.append((f"trial{index}_code", trial_code))
        figures.append((f"trial{index}_pass", verdict))
        figures.append((f"trise_trial{index}_ns",
                        pulse_width_ns(time, table["trise"], rise, fall, half_vdd)))
    for index, (rise, fall) in enumerate(operating, 1):
        figures.append((f"trise_slot{index}_ns",
                        pulse_width_ns(time, table["trise"], rise, fall, half_vdd)))
    strobe = trials[0][0] + STROBE_NS * 1e-9
    figures.append(("vb1_ts_mid_v", float(np.interp(strobe, time, table["vb1"]))))
    strobe = operating[0][0] + STROBE_NS * 1e-9
    figures.append(("vb1_ts_v", float(np.interp(strobe, time, table["vb1"]))))

    # SWITCH PATH
    delays = [edge_delay_ns(time, table["sw_en"], rise, half_dig) for rise, _ in operating]
    for index, value in enumerate(delays, 1):
        figures.append((f"sw_en_delay_slot{index}_ns", value))
    figures.append(("sw_en_delay_ns", max(delays)))

    # SETTLING AND GAIN
    output = table["rf_out"]
    toned = operating[:TONE_SLOTS]
    settle = [settle_ns(time, output, rise, fall) for rise, fall in toned]
    gain = [least_gain_db(time, output, rise, params["emf"]) for rise, _ in toned]
    for index, (value, slot_gain) in enumerate(zip(settle, gain), 1):
        figures.append((f"settle_slot{index}_ns", value))
        figures.append((f"gain_slot{index}_db", slot_gain))
    figures.append(("settle_mid_ns", settle_ns(time, output, *trials[0][:2])))
    figures.append(("settle_ns", max(settle)))
    figures.append(("gain_db", min(gain)))

    # SUPPLY
    power = params["vdd"] * -table["i_vdd"] + params["vdig"] * -table["i_vdig"]
    start = operating[0][0]
    figures.append(("p_avg_mw",
                    average(time, power, start, start + OPERATING_SLOTS * SLOT_NS * 1e-9) * 1e3))
    current = -table["i_vdd"] - table["i_vdig"]
    standby = []
    for rise, fall in operating:
        window = [fall + value * 1e-9 for value in STANDBY_NS]
        standby.append(average(time, current, *window) * 1e6)
    figures.append(("i_off_circuit_ua", max(standby)))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        params = read_params(os.path.join(folder, "params.txt"))
        table = read_table(os.path.join(folder, "wake.txt"))
        figures = wake_figures(table, params)
        leakage_ua = logic_leakage.leakage_ua(
            os.environ.get("SIGNOFF_PROCESS", ""), os.environ.get("SIGNOFF_TEMP", ""),
            params["vdig"])
    except (MeasureError, logic_leakage.LeakageError) as error:
        print(f"wake_figures: {error}", file=sys.stderr)
        return 1
    values = dict(figures)
    figures.append(("i_off_logic_leak_ua", leakage_ua))
    figures.append(("i_off_ua", values["i_off_circuit_ua"] + leakage_ua))
    # A found code of 15 is printed as it is, so the code_range row fails on it.
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
