#!/usr/bin/env python3
"""Calibration at the corner's end of the temperature range, then operation at the other end."""

import os
import pathlib
import re
import subprocess
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from slot_measure import (MeasureError, crossings, least_gain_db, read_table,  # noqa: E402
                          settle_ns, slots)
from wake_figures import read_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CAL_DECK = ROOT / "benches" / "wake.sp"
RUN_DECK = ROOT / "benches" / "wake_run.sp"
ENDS_C = (-40.0, 105.0)
CAL_SLOTS = 6        # the priming slot, four trials, a fifth for code 0, and cal_done inside the last
RUN_SLOTS = 4
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)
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


def simulate(folder, name, text):
    """Run one deck in folder; a non-zero exit or an error line in its log fails."""
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR_LINE.search(log):
        raise MeasureError(f"ngspice failed on {name}, see {folder / name}.log")


def calibrated_code(table, vdig):
    """Code and cal_fail held at the end of a calibration run; cal_done must have risen."""
    time = table["time"]
    half = vdig / 2
    if not len(crossings(time, table["cal_done"], half, True)):
        raise MeasureError("cal_done never rises in the calibration run")
    code = sum(int(table[f"code{bit}"][-1] > half) << bit for bit in range(4))
    return code, int(table["cal_fail"][-1] > half)


def operating_figures(table, params):
    """Settling and least gain of each whole operating slot, worst over the slots."""
    time = table["time"]
    pairs = [(rise, fall) for rise, fall in slots(time, table["sw"], params["vdig"] / 2)
             if rise + 500e-9 <= time[-1] + 10e-9]
    if len(pairs) < RUN_SLOTS:
        raise MeasureError(f"{len(pairs)} operating slots, {RUN_SLOTS} needed")
    figures = []
    settle = [settle_ns(time, table["rf_out"], rise, fall) for rise, fall in pairs[:RUN_SLOTS]]
    gain = [least_gain_db(time, table["rf_out"], rise, params["emf"]) for rise, _ in pairs[:RUN_SLOTS]]
    for index, value in enumerate(settle, 1):
        figures.append((f"settle_slot{index}_ns", value))
    figures.append(("settle_ns", max(settle)))
    figures.append(("gain_db", min(gain)))
    return figures


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_cal = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"wake_cross: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        try:
            given = subcircuits(pathlib.Path(netlist).read_text())
        except OSError as error:
            raise MeasureError(f"cannot read {netlist}: {error}") from None
        temp_run = other_end(temp_cal)
        simulate(folder, "cal.sp", compose(CAL_DECK, header, netlist, {"slots": CAL_SLOTS}, given=given))
        cal_params = read_params(folder / "params.txt")
        code, cal_fail = calibrated_code(read_table(folder / "wake.txt"), cal_params["vdig"])
        simulate(folder, "run.sp", compose(RUN_DECK, header, netlist, {"code": code}, temp_run, given))
        figures = operating_figures(read_table(folder / "run.txt"), read_params(folder / "params.txt"))
    except MeasureError as error:
        print(f"wake_cross: {error}", file=sys.stderr)
        return 1
    print(f"temp_cal = {temp_cal:g}")
    print(f"temp_run = {temp_run:g}")
    print(f"code = {code}")
    print(f"cal_fail = {cal_fail}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
