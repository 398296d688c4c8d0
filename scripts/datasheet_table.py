#!/usr/bin/env python3
"""Figures table of doc/datasheet.md, from the report folder of one signoff run."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- datasheet_table begin -->"
END = "<!-- datasheet_table end -->"

# rows of the locked limits that a user of the IP reads, in datasheet order
ROWS = [
    ("gv", "Gv at 2.44 GHz"),
    ("s11", "S11, worst of 2.405 to 2.48 GHz"),
    ("nf", "NF, worst of 2.405 to 2.48 GHz, estimate from .noise in the on state"),
    ("iip3", "IIP3, tones at 2.42 and 2.46 GHz, lower sideband figure"),
    ("stability", "Stability, least mu from 50 MHz to 20 GHz"),
    ("main", "Least gain from 20 to 150 ns of the slot"),
    ("settle", "Wake-up after calibration"),
    ("settle_mismatch", "Wake-up after calibration, mismatch run"),
    ("settle_mid", "Wake-up at code 8 before calibration"),
    ("settle_idle", "Wake-up after a long idle, first slot from the off-state operating point"),
    ("gain_idle", "Least gain after a long idle, 20 to 150 ns of that slot"),
    ("settle_cross", "Wake-up at the other end of -40 to 105 C with the code found at the corner"),
    ("gain_cross", "Least gain at the other end of -40 to 105 C, 20 to 150 ns of that slot"),
    ("settle_supply", "Wake-up at the other end of 1.71 to 1.89 V with the code found at the "
                      "corner, later of two slots"),
    ("gain_supply", "Least gain at the other end of 1.71 to 1.89 V, 20 to 150 ns of those slots"),
    ("settle_supply_hot", "Wake-up at 105 C and 1.71 V with the code found at 105 C and 1.89 V, "
                          "later of two slots"),
    ("gain_supply_hot", "Least gain at 105 C and 1.71 V with the code found at 105 C and 1.89 V"),
    ("code_range", "Calibrated code"),
    ("power", "Average power over four slots"),
    ("standby", "Supply current with Switch low, clock running"),
    ("startup", "Bias reference start-up"),
    ("comp_offset", "Comparator offset sigma, before calibration"),
    ("replica_delta", "Replica level above the LNA drain, before calibration"),
    ("replica_sigma", "Replica level sigma, before calibration"),
    ("cf_fringe", "Extracted fringe capacitance across Cf"),
    ("model_gain", "Verilog-A model against the transistors, Gv at 2.44 GHz"),
    ("model_width_c8", "Verilog-A model, trise width at code 8 (fitted DAC law)"),
]


class TableError(Exception):
    pass


# CONFIGURATION
def read_rows(config_path):
    """Rows of a signoff configuration and its include, by name, and the corner names in order."""
    config_path = pathlib.Path(config_path)
    root = config_path.resolve().parent.parent
    try:
        config = tomllib.loads(config_path.read_text())
        included = config.get("include")
        limits = tomllib.loads((root / included).read_text()) if included else {}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration: {error}") from error
    rows = {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    if not corners:
        raise TableError(f"{config_path}: no corners")
    return rows, corners


# REPORT
def read_report(folder):
    """Figures of report.json and every per-corner value of spec/values.csv."""
    folder = pathlib.Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        figures = report["figures"]
        verdict = report["verdict"]
        with open(folder / "spec" / "values.csv", newline="") as handle:
            lines = list(csv.DictReader(handle))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"cannot read the report in {folder}: {error!r}") from error

    values = {}
    for line in lines:
        try:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(line["value"])
            values.setdefault(line["row"], {})[line["where"]] = value
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{folder}/spec/values.csv: garbled line {line}") from error
    return figures, verdict, values


def netlist_kind(folder, bench, run):
    """extracted when the bench's cells came from a drawn layout, schematic when none did."""
    if bench == "model":
        return "model"
    path = pathlib.Path(folder) / "spec" / bench / run / "cells.spice"
    try:
        heading = [line for line in path.read_text().splitlines() if line.startswith("*")]
    except OSError as error:
        raise TableError(f"cannot tell the netlist of {bench} at {run}: {error}") from error
    return "extracted" if any("extracted by" in line for line in heading) else "schematic"


# CELLS
def number(value):
    if value == round(value) and abs(value) < 100:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "reported"


def missed(row, value):
    return (("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def cell(row, values):
    text = number(values[0]) if len(values) == 1 else \
        f"{number(min(values))} to {number(max(values))}"
    if any(missed(row, value) for value in values):
        text += " (missed)"
    return text


def row_cells(name, row, corners, values, report):
    """Text at each corner and the netlist kinds of one row; a figure not in the report fails."""
    bench = row["figure"].split(".")[0]
    found = values.get(name, {})
    samples = row.get("samples", 0)
    cells = {}
    kinds = set()

    if samples:
        corner = corners[0]
        if row.get("statistic") == "sigma":
            where = f"{corner}, sigma of {samples} samples"
            if where not in found:
                raise TableError(f"{name}: no value for {where!r} in the report")
            cells[corner] = number(found[where]) + f" (sigma of {samples})"
            if missed(row, found[where]):
                cells[corner] += " (missed)"
        else:
            drawn = [found.get(f"{corner} sample {index}") for index in range(1, samples + 1)]
            if None in drawn:
                raise TableError(f"{name}: {drawn.count(None)} of {samples} samples at "
                                 f"{corner} are not in the report")
            cells[corner] = cell(row, drawn) + f" ({samples} samples)"
        kinds.add(netlist_kind(report, bench, f"{corner}_sample_1"))
        return cells, kinds

    for corner in row.get("corners", corners):
        where = conditions_of(name, row, corner, found)
        cells[corner] = cell(row, [found[where]])
        kinds.add(netlist_kind(report, bench, where.replace(" ", "_").replace("=", "_")))
    return cells, kinds


def conditions_of(name, row, corner, found):
    """The report's name of the one run of a row at a corner: the corner, or with the row's at
    conditions the corner followed by them (tt temp=105.0 vdd=1.89), whose value goes in the
    corner's column."""
    if not row.get("at"):
        if corner not in found:
            raise TableError(f"{name}: no value at {corner} in the report")
        return corner
    runs = [where for where in found if where.startswith(f"{corner} ")]
    if len(runs) != 1:
        raise TableError(f"{name}: {len(runs)} runs at {corner} with its conditions in the "
                         f"report, expected one")
    return runs[0]


def table(report, config, commit, rows=ROWS):
    """The generated block, markers included."""
    definitions, corners = read_rows(config)
    figures, verdict, values = read_report(report)

    header = ["Figure", "Limit", "Unit", *corners, "Netlist", "Bench"]
    lines = [BEGIN,
             f"Generated by `scripts/datasheet_table.py` from the signoff report of commit "
             f"{commit} (verdict {verdict}). Do not edit the table by hand.",
             "",
             "| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    for name, label in rows:
        if name not in definitions:
            raise TableError(f"{name}: no such row in {config}")
        if f"spec.{name}" not in figures:
            raise TableError(f"{name}: not measured in the report")
        row = definitions[name]
        cells, kinds = row_cells(name, row, corners, values, report)
        text = [label, limit_text(row), row.get("unit", ""),
                *[cells.get(corner, "-") for corner in corners],
                " and ".join(sorted(kinds)), f"`{row['figure'].split('.')[0]}`"]
        lines.append("| " + " | ".join(text) + " |")
    lines.append(END)
    return "\n".join(lines)


def write_into(datasheet, block):
    path = pathlib.Path(datasheet)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{path}: expected one pair of table markers")
    path.write_text(pattern.sub(lambda match: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="report folder of a signoff run (build/signoff/komgatelna)")
    parser.add_argument("commit", help="commit the run was made from")
    parser.add_argument("--config", default="signoff/komgatelna.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        write_into(args.datasheet, table(args.report, args.config, args.commit))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
