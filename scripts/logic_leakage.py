"""Leakage current of the synthesised calibration logic, from the kit's Liberty at the nearest corner."""

import json
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAT = os.path.join(ROOT, "build", "rtl", "cal_sar_stat.json")
LIBERTY_DIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                           "sky130_fd_sc_hd", "lib")

# The kit has no 105 C or 1.71 V views. The hot views are at 100 C, the slow cold view is at
# 1.76 V, and the slow hot view is at 1.60 V, the nearest to 1.71 V that the kit has at 100 C.
LIBERTY = {
    ("tt", "typ"): "sky130_fd_sc_hd__tt_025C_1v80.lib",
    ("ss", "cold"): "sky130_fd_sc_hd__ss_n40C_1v76.lib",
    ("ss", "hot"): "sky130_fd_sc_hd__ss_100C_1v60.lib",
    ("ff", "cold"): "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    ("ff", "hot"): "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class LeakageError(Exception):
    pass


def liberty_for(process, temp):
    try:
        temperature = float(temp)
    except ValueError:
        raise LeakageError(f"temperature {temp!r} is not a number")
    if process == "tt":
        key = ("tt", "typ")
    elif process in ("ss", "ff"):
        key = (process, "cold" if temperature < 27 else "hot")
    else:
        raise LeakageError(f"no Liberty view for process {process!r}")
    return os.path.join(LIBERTY_DIR, LIBERTY[key])


def cell_leakage_nw(liberty_text):
    """cell_leakage_power of every cell, in the library's unit, which must be 1nW."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?([^";]+)"?\s*;', liberty_text)
    if not unit or unit.group(1).strip() != "1nW":
        raise LeakageError("the Liberty file's leakage unit is not 1nW")
    leakage = {}
    heads = list(re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', liberty_text))
    for head, after in zip(heads, heads[1:] + [None]):
        body = liberty_text[head.end():after.start() if after else len(liberty_text)]
        value = re.search(r'\bcell_leakage_power\s*:\s*([-+0-9.eE]+)', body)
        if value:
            leakage[head.group(1)] = float(value.group(1))
    if not leakage:
        raise LeakageError("no cell_leakage_power in the Liberty file")
    return leakage


def cell_counts(stat_path=STAT):
    try:
        with open(stat_path) as handle:
            stat = json.load(handle)
        counts = stat["design"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as error:
        raise LeakageError(f"no cell tally in {stat_path} ({error}); run make rtl")
    if not counts:
        raise LeakageError(f"{stat_path} lists no cells")
    return counts


def total_leakage_ua(counts, leakage_nw, vdig):
    missing = sorted(set(counts) - set(leakage_nw))
    if missing:
        raise LeakageError("no leakage for " + ", ".join(missing))
    power_nw = sum(number * leakage_nw[name] for name, number in counts.items())
    return power_nw / vdig * 1e-3


def leakage_ua(process, temp, vdig, stat_path=STAT):
    path = liberty_for(process, temp)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LeakageError(f"cannot read {path}: {error}")
    return total_leakage_ua(cell_counts(stat_path), cell_leakage_nw(text), vdig)
