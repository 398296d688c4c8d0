#!/usr/bin/env python3
"""In-use bench: calibration at the corner, then slots from the off-state operating point with the
found code, at the corner's temperature, at the other end of the temperature range and at the other
end of the supply range."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slot_measure import (MeasureError, crossings, edge_delay_ns, least_gain_db,  # noqa: E402
                          per_period, pulse_width_ns, read_table, settle_ns, slots)
from wake_figures import calibration_slots, read_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAL_DECK = ROOT / "benches" / "wake.sp"
RUN_DECK = ROOT / "benches" / "wake_run.sp"
ENDS_C = (-40.0, 105.0)
ENDS_V = (1.71, 1.89)
# the priming slot, four trials, a fifth for code 0, and cal_done inside the last; no figure
# reads the tone after a trial's decision, so the calibration run carries no more of it, and it
# stops once cal_done is high
CAL_PARAMS = {"slots": 6, "op_tone": 0, "tone_mid": 0, "stop_at_done": 1, "loose_control": 1}
# Runs that read no gain keep ngspice's default reltol: the codes and the settle figures did not
# move with a ten times tighter control (doc/convergence.md), and it halves their time steps.
TIGHT_OPTION = re.compile(r"^(\.option\b.*?)\s+reltol=1e-4(.*)$", re.MULTILINE)
OFFSET_AT_NS = 20.0
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)
ABORT_LINE = re.compile(r"simulation\(s\) aborted|Timestep too small", re.IGNORECASE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.IGNORECASE)


def other_end(temp):
    """The other end of the temperature range; only the two ends have one."""
    try:
        value = float(temp)
    except (TypeError, ValueError):
        raise MeasureError(f"temperature {temp!r} is not a number")
    if value == ENDS_C[0]:
        return ENDS_C[1]
    if value == ENDS_C[1]:
        return ENDS_C[0]
    raise MeasureError(f"{value:g} C is not an end of the temperature range")


def other_supply(vdd):
    """The other end of the supply range; only the two ends have one."""
    try:
        value = float(vdd)
    except (TypeError, ValueError):
        raise MeasureError(f"supply {vdd!r} is not a number")
    for end, other in zip(ENDS_V, reversed(ENDS_V)):
        if abs(value - end) < 1e-6:
            return other
    return None


SUPPLY_LINE = {name: re.compile(rf"^\.param {name}=\S+$", re.MULTILINE) for name in ("vdd", "vdig")}


def supply_header(header, folder, vdd):
    """A copy of the corner's header in folder with vdd and vdig both set to vdd, as the supply
    after it has moved; exactly one line must set each."""
    try:
        text = pathlib.Path(header).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {header}: {error}") from None
    for name, line in SUPPLY_LINE.items():
        text, count = line.subn(f".param {name}={vdd:g}", text)
        if count != 1:
            raise MeasureError(f"{header}: {count} lines set .param {name}, expected one")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def subcircuits(text):
    return {name.lower() for name in SUBCKT_LINE.findall(text)}


def drop_given(body, given):
    """The body without each .include whose subcircuits the netlist already holds. signoff drops
    a deck's own copies of the listed cells in the same way, so that a drawn cell keeps its
    extracted view."""
    kept = []
    for line in body.splitlines():
        match = INCLUDE_LINE.match(line)
        if match and given:
            try:
                names = subcircuits(pathlib.Path(match.group(1)).read_text())
            except OSError:
                names = set()
            if names and names <= given:
                continue
        kept.append(line)
    return "\n".join(kept)


def compose(template, header, netlist, params, temp=None, given=frozenset()):
    """A deck from a bench's text: its title, the corner's header, an optional .temp, the cells,
    and its body with $ROOT filled in, each named .param set and the cells in given left out."""
    lines = pathlib.Path(template).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{template} is empty")
    body = drop_given("\n".join(lines[1:]).replace("$ROOT", str(ROOT)), given)
    for name, value in params.items():
        body, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body,
                              flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{template}: {count} lines set .param {name}, expected one")
    head = [lines[0], f".include {header}"]
    if temp is not None:
        head.append(f".temp {temp:g}")
    head.append(f".include {netlist}")
    return "\n".join(head) + "\n" + body + "\n"


def simulate(folder, name, text, temp=None):
    """Run one deck in folder; a non-zero exit, an error line or an aborted analysis in its log
    fails, and so does an analysis at another temperature than temp, when given."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log) or ABORT_LINE.search(log):
        raise MeasureError(f"ngspice failed on {name}, see {folder / name}.log")
    if temp is not None:
        check_temperature(log, name, temp)
    return log


def check_temperature(log, name, temp):
    """Every analysis in the log ran at temp."""
    temps = {float(value) for value in TEMP_LINE.findall(log)}
    if temps != {float(temp)}:
        raise MeasureError(f"{name} ran at {sorted(temps)} C, not at {temp:g} C")


def loose_control(text):
    """wake_run without its reltol=1e-4, which exactly one .option line must set (the wake deck
    takes its loose_control parameter instead)."""
    text, count = TIGHT_OPTION.subn(r"\1\2", text)
    if count != 1:
        raise MeasureError(f"{count} .option lines set reltol=1e-4, expected one")
    return text


def calibrated_code(table, vdig):
    """Code and cal_fail held at the end of a calibration run; cal_done must have risen."""
    time = table["time"]
    half = vdig / 2
    if not len(crossings(time, table["cal_done"], half, True)):
        raise MeasureError("cal_done never rises in the calibration run")
    code = sum(int(table[f"code{bit}"][-1] > half) << bit for bit in range(4))
    return code, int(table["cal_fail"][-1] > half)


def calibration_figures(table, vdig):
    """Found code, cal_fail, and each trial's code and verdict."""
    code, cal_fail = calibrated_code(table, vdig)
    t_done = crossings(table["time"], table["cal_done"], vdig / 2, True)[0]
    primes, trials = calibration_slots(table, vdig / 2, t_done)
    figures = [("code", code), ("cal_fail", cal_fail), ("priming_slots", len(primes)),
               ("trials", len(trials))]
    for index, (_, _, trial_code, verdict) in enumerate(trials, 1):
        figures.append((f"trial{index}_code", trial_code))
        figures.append((f"trial{index}_pass", verdict))
    return code, cal_fail, figures


def read_onstate(path):
    """rf_out at the on-state operating point (Switch high, switches open)."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    match = re.fullmatch(r"\s*rf_on\s*=\s*(\S+)\s*", text)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise MeasureError(f"{path}: no rf_on value") from None


def slot_figures(table, params, rf_on, count=1):
    """Figures of each of the first count whole slots of a run, as a list: settle, least gain, the
    guarded trise width, the sw to sw_en delay, and the output's mean over the tone period at
    OFFSET_AT_NS against the on-state operating point."""
    pairs = slots(table["time"], table["sw"], params["vdig"] / 2)
    if len(pairs) < count:
        raise MeasureError(f"{len(pairs)} whole slots in the operating run, expected {count}")
    return [one_slot(table, params, rf_on, rise, fall) for rise, fall in pairs[:count]]


def one_slot(table, params, rf_on, rise, fall):
    time = table["time"]
    output = table["rf_out"]
    start = rise + OFFSET_AT_NS * 1e-9
    _, means, _ = per_period(time, output, start, start + 1.001 / 2.44e9)
    return {
        "settle_ns": settle_ns(time, output, rise, fall),
        "gain_db": least_gain_db(time, output, rise, params["emf"]),
        "trise_ns": pulse_width_ns(time, table["trise"], rise, fall, params["vdd"] / 2),
        "sw_en_delay_ns": edge_delay_ns(time, table["sw_en"], rise, params["vdig"] / 2),
        "offset_mv": (means[0] - rf_on) * 1e3,
    }


def tagged(name, tag):
    """settle_ns with tag idle is settle_idle_ns."""
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{tag}_{unit}"


def run_slots(folder, header, netlist, given, code, temp, corner_temp, gain=True, count=1):
    """count slots on the 500 ns grid, the first from the off-state operating point, at code and
    temp (None keeps the corner's); without gain the run keeps the default reltol and no gain is
    returned."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} has no DAC setting")
    text = compose(RUN_DECK, header, netlist, {"code": code, "slots": count}, temp, given)
    simulate(folder, "run.sp", text if gain else loose_control(text),
             corner_temp if temp is None else temp)
    each = slot_figures(read_table(folder / "run.txt"), read_params(folder / "params.txt"),
                        read_onstate(folder / "onstate.txt"), count)
    if not gain:
        for figures in each:
            del figures["gain_db"]
    return each


def run_slot(folder, header, netlist, given, code, temp, corner_temp, gain=True):
    """One slot from the off-state operating point."""
    return run_slots(folder, header, netlist, given, code, temp, corner_temp, gain)[0]


def supply_figures(first, second):
    """The later settle and the least gain of the two slots at the other supply, then each
    slot's settle and the guarded width."""
    return [("settle_supply_ns", max(first["settle_ns"], second["settle_ns"])),
            ("gain_supply_db", min(first["gain_db"], second["gain_db"])),
            ("settle_supply_first_ns", first["settle_ns"]),
            ("settle_supply_second_ns", second["settle_ns"]),
            ("trise_supply_ns", first["trise_ns"])]


def in_use(folder, header, netlist, temp_cal, vdd_cal=None):
    """Every figure of the in-use bench, as an ordered list of (name, value)."""
    try:
        given = subcircuits(pathlib.Path(netlist).read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error}") from None
    temp_cross = other_end(temp_cal) if temp_cal in ENDS_C else None

    cal = folder / "cal"
    simulate(cal, "cal.sp", compose(CAL_DECK, header, netlist, CAL_PARAMS, given=given), temp_cal)
    cal_params = read_params(cal / "params.txt")
    code, cal_fail, figures = calibration_figures(read_table(cal / "wake.txt"), cal_params["vdig"])

    # SAME TEMPERATURE, AFTER A LONG IDLE
    idle = run_slot(folder / "idle", header, netlist, given, code, None, temp_cal)
    figures += [(tagged(name, "idle"), value) for name, value in idle.items()]

    # OTHER END OF THE RANGE
    if temp_cross is not None:
        figures.append(("temp_cross", temp_cross))
        cross = run_slot(folder / "cross", header, netlist, given, code, temp_cross, temp_cal)
        figures += [(tagged(name, "cross"), value) for name, value in cross.items()]

    # OTHER END OF THE SUPPLY RANGE
    # vdd and vdig move together after calibration; the first slot starts from the off-state
    # operating point at the new supply and the second follows it on the grid
    vdd_other = other_supply(vdd_cal) if vdd_cal is not None else None
    if vdd_other is not None:
        supply = folder / "supply"
        moved = supply_header(header, supply, vdd_other)
        first, second = run_slots(supply, moved, netlist, given, code, None, temp_cal, count=2)
        figures += [("vdd_supply", vdd_other)] + supply_figures(first, second)

    # NEIGHBOUR CODES AT THE OPERATING TEMPERATURE
    # the crossing's temperature where there is one, since the temperature law sets the margin
    # a code at the end of the DAC's range has no neighbour beyond it
    for tag, neighbour in (("lo", code - 1), ("hi", code + 1)):
        if not 0 <= neighbour <= 15:
            continue
        slot = run_slot(folder / tag, header, netlist, given, neighbour, temp_cross, temp_cal,
                        gain=False)
        figures.append((f"code_{tag}", neighbour))
        figures.append((f"trise_{tag}_ns", slot["trise_ns"]))
        figures.append((f"settle_{tag}_ns", slot["settle_ns"]))
    return [("temp_cal", temp_cal)] + figures


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_cal = float(os.environ["SIGNOFF_TEMP"])
        vdd_cal = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"wake_cross: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        figures = in_use(folder, header, netlist, temp_cal, vdd_cal)
    except MeasureError as error:
        print(f"wake_cross: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
