#!/usr/bin/env python3
"""Violations and worst slack of the routed cal_sar from the stock flow's work folder."""

import math
import pathlib
import re
import sys

DESIGN = pathlib.Path("sky130hd") / "cal_sar" / "base"
CORNERS = ("slow", "fast")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE | re.IGNORECASE)
REPORT_LINE = re.compile(r"^(setup_slack|hold_slack|sw_path_rise|sw_path_fall|antenna_nets|"
                         r"unrouted_nets|routed_nets)"
                         r"(?:\s+(slow|fast))?\s+(\S+)\s*$", re.MULTILINE)
NO_PATH = 1e6


class FlowError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def route_violations(route_log, drc_report):
    """The detailed router's last count, and the larger of it and its report's entries."""
    counts = ROUTE_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the route log has no final violation count")
    return max(int(counts[-1]), len(DRC_ENTRY.findall(drc_report)))


def report_values(text):
    """Counts and per-corner slacks printed by flow/report.tcl."""
    counts, slacks = {}, {}
    for name, corner, value in REPORT_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name}: '{value}' is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{name}: '{value}' is not finite")
        if corner:
            slacks[(name, corner)] = number
        else:
            counts[name] = int(number)
    return counts, slacks


def worst_slack(slacks, name):
    """Worst over both corners; a corner without a timed path gives no figure."""
    values = []
    for corner in CORNERS:
        value = slacks.get((name, corner))
        if value is None or abs(value) >= NO_PATH:
            raise FlowError(f"no {name} at the {corner} corner")
        values.append(value)
    return min(values)


def figures(work):
    work = pathlib.Path(work)
    drc_path = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not drc_path.exists():
        raise FlowError(f"{drc_path} is missing")
    routing = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"), read(drc_path))
    counts, slacks = report_values(read(work / "report.log"))
    for name in ("antenna_nets", "unrouted_nets", "routed_nets"):
        if name not in counts:
            raise FlowError(f"report.log has no {name}")
    if counts["routed_nets"] == 0:
        raise FlowError("report.log counts no routed net")
    values = {
        "drc_violations": routing,
        "antenna_nets": counts["antenna_nets"],
        "unrouted_nets": counts["unrouted_nets"],
        "violations": routing + counts["antenna_nets"] + counts["unrouted_nets"],
        "setup_slack_ns": worst_slack(slacks, "setup_slack"),
        "hold_slack_ns": worst_slack(slacks, "hold_slack"),
    }
    # the path's own delay at the slow corner, in seconds as OpenSTA gives it
    for edge in ("rise", "fall"):
        delay = slacks.get((f"sw_path_{edge}", "slow"))
        if delay is None or not 0 < delay < 1e-8:
            raise FlowError(f"report.log has no sw to sw_en {edge} delay at the slow corner")
        values[f"sw_path_{edge}_ns"] = delay * 1e9
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slacks[("setup_slack", corner)]
        values[f"hold_slack_{corner}_ns"] = slacks[("hold_slack", corner)]
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 1
    try:
        values = figures(argv[1])
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
