#!/usr/bin/env python3
"""Wiring capacitance across Cf in the extracted core: plates plus wiring, less the MIM alone."""

import math
import os
import pathlib
import re
import subprocess
import sys

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b", re.MULTILINE)
VALUE_LINE = re.compile(r"^\s*cap_f\s*=\s*(\S+)", re.MULTILINE)


class FringeError(Exception):
    pass


def elements(text):
    """Element lines of the netlist's subcircuits, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    lines = []
    for line in joined.splitlines():
        line = line.strip()
        if line and line[0] not in "*.":
            lines.append(line)
    return lines


def across(text, first, second):
    """The MIM between the two nets (either plate on either net) and the plain capacitors
    between them."""
    pair = {first.lower(), second.lower()}
    mims, wires = [], []
    for line in elements(text):
        words = line.split()
        name = words[0].lower()
        if name[0] == "x" and len(words) >= 4 and words[3].lower() == MIM_MODEL:
            if {words[1].lower(), words[2].lower()} == pair:
                mims.append(line)
        elif name[0] == "c" and len(words) >= 4 and {words[1].lower(), words[2].lower()} == pair:
            wires.append(line)
    if len(mims) != 1:
        raise FringeError(f"{len(mims)} {MIM_MODEL} between {first} and {second}, expected one")
    return mims[0], wires


def deck(header, first, second, lines):
    """An AC deck that drives first and reads the current into second."""
    return "\n".join([
        "cf fringe: capacitance between two nets",
        f".include {header}",
        *lines,
        f"vfringe_drive {first} 0 dc 0 ac 1",
        f"vfringe_sense {second} 0 dc 0",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let cap_f = imag(i(vfringe_sense)) / (2 * pi * {FREQUENCY:g})",
        'echo "cap_f = $&cap_f"',
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    """Run one deck and return the capacitance it prints, in farads."""
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    found = VALUE_LINE.findall(log)
    if result.returncode != 0 or ERROR_LINE.search(log) or len(found) != 1:
        raise FringeError(f"ngspice failed on {name}, see {folder / name}.log")
    try:
        value = float(found[0])
    except ValueError:
        raise FringeError(f"{name}: no number in 'cap_f = {found[0]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise FringeError(f"{name}: capacitance {value:g} F")
    return value


def main(argv):
    if len(argv) != 3:
        print("usage: cf_fringe.py NET NET", file=sys.stderr)
        return 1
    first, second = argv[1], argv[2]
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"cf_fringe: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        try:
            text = netlist.read_text()
        except OSError as error:
            raise FringeError(f"cannot read {netlist}: {error}") from None
        mim, wires = across(text, first, second)
        whole = simulate(folder, "whole.sp", deck(header, first, second, [mim, *wires]))
        alone = simulate(folder, "mim.sp", deck(header, first, second, [mim]))
    except FringeError as error:
        print(f"cf_fringe: {error}", file=sys.stderr)
        return 1
    print(f"mim_ff = {alone * 1e15:.6g}")
    print(f"fringe_ff = {(whole - alone) * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
