#!/usr/bin/env python3
"""Run time by bench and corner from the logs that signoff run leaves in its report folders."""

import collections
import json
import pathlib
import re
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
NESTED_RUN = re.compile(r"bin/signoff run\b")


class TableError(Exception):
    pass


def runs(folder):
    """(group, bench, point, seconds) for every tool that signoff started under folder.

    signoff writes LOG.cmd just before a tool starts and the tool writes LOG until it ends, so the
    difference of their times is the tool's run time. A fault's nested signoff run is left out,
    since the runs inside it are counted themselves.
    """
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists() or NESTED_RUN.search(command.read_text(errors="replace")):
            continue
        seconds = max(0.0, log.stat().st_mtime - command.stat().st_mtime)
        parts = log.relative_to(folder).parts
        group = "bench"
        if parts[0] == "faults" and len(parts) > 2:
            group, parts = f"fault {parts[1]}", parts[2:]
            parts = parts[1:] if parts[0] == "run" else parts
        if len(parts) >= 4 and parts[0] == "spec":
            found.append((group, parts[1], parts[2], seconds))
        else:
            found.append((group if group != "bench" else "tools", parts[0], "", seconds))
    return found


def corner_of(point):
    """The corner of a run folder's name; mismatch samples count apart."""
    if "sample" in point:
        return "samples"
    for name in CORNERS:
        if point == name or point.startswith(name + "_"):
            return name
    return "other"


def table(folder):
    """Lines of the table for one report folder, and its total in seconds."""
    found = runs(folder)
    if not found:
        raise TableError(f"{folder} holds no tool logs; run signoff run first")
    columns = CORNERS + ("samples", "other")
    rows = collections.OrderedDict()
    for group, bench, point, seconds in found:
        key = bench if group == "bench" else f"{bench} ({group})"
        row = rows.setdefault(key, {"runs": set(), "seconds": 0.0, **{name: 0.0 for name in columns}})
        row["runs"].add(point)
        row["seconds"] += seconds
        row[corner_of(point) if point else "other"] += seconds
    width = max(len(key) for key in rows) + 2
    lines = [f"{'bench':<{width}}{'runs':>5}{'min':>8}{'min/run':>9}"
             + "".join(f"{name:>9}" for name in columns)]
    ordered = sorted(rows.items(), key=lambda item: -item[1]["seconds"])
    for key, row in ordered:
        count = len(row["runs"])
        lines.append(f"{key:<{width}}{count:>5}{row['seconds'] / 60:>8.1f}"
                     f"{row['seconds'] / 60 / count:>9.2f}"
                     + "".join(f"{row[name] / 60:>9.1f}" if row[name] else f"{'-':>9}" for name in columns))
    total = sum(row["seconds"] for row in rows.values())
    lines.append(f"{'all':<{width}}{'':>5}{total / 60:>8.1f}")
    report = folder / "report.json"
    if report.exists():
        checks = json.loads(report.read_text()).get("checks", {})
        spent = [f"{name} {check.get('seconds', 0) / 60:.1f}" for name, check in checks.items()
                 if check.get("seconds", 0) >= 6]
        lines.append("wall minutes by check (report.json): " + (", ".join(spent) or "none over 0.1"))
    return lines, total


def main(argv):
    if len(argv) < 2:
        print("usage: ci_cpu.py REPORT_FOLDER...", file=sys.stderr)
        return 2
    grand = 0.0
    for name in argv[1:]:
        folder = pathlib.Path(name)
        try:
            lines, total = table(folder)
        except (TableError, OSError, ValueError) as error:
            print(f"ci_cpu: {error}", file=sys.stderr)
            return 1
        grand += total
        print(f"== run time of {folder} in minutes, one thread a run, from each log's start and end")
        print("\n".join(lines))
    print(f"== all configurations: {grand / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
