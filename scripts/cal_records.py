#!/usr/bin/env python3
"""Calibration records: cal_sar through d_cosim against the model fitted at each corner."""

import argparse
import pathlib
import re
import subprocess
import sys
import textwrap

import logic_bench as bench

ROOT = bench.ROOT
CONFIG = "signoff/komgatelna.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def fitted_card(corner, folder):
    """The model bench's card for one corner, from a run of its own."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (folder.parent / f"model_{corner}.log").write_text(result.stdout + result.stderr)
    cards = sorted(folder.glob("**/model_card.sp"))
    if len(cards) != 1:
        raise bench.BenchError(f"the model bench at {corner} left {len(cards)} model_card.sp "
                               f"(exit {result.returncode}), see model_{corner}.log")
    missed = re.findall(r"^row (\S+), missed", result.stdout, re.MULTILINE)
    return cards[0], needed_code(cards[0].parent), missed


def needed_code(folder):
    """The needed code that the model bench prints from its fitted law, or None."""
    for log in sorted(folder.glob("*.log")):
        found = re.findall(r"^needed_code\s*=\s*(\d+)\s*$", log.read_text(), re.MULTILINE)
        if found:
            return int(found[-1])
    return None


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    # the records and their plot are this script's own output, so only sources count as changes
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            "cells", "benches", "model", "rtl", "scripts", "signoff", "Makefile"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with local changes" if dirty else "")


def plot(waves, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    code = sum((waves[f"code{bit}"] > 0.5 * bench.VDD) * (1 << bit) for bit in range(4))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.step(time, code, where="post", color="tab:blue")
    upper.set_ylabel("code")
    upper.set_ylim(-0.5, 15.5)
    upper.set_yticks([0, 4, 8, 12, 15])
    upper.grid(alpha=0.3)
    for offset, name, color in ((2.4, "sw_en", "tab:gray"), (1.2, "pass", "tab:green"),
                                (0.0, "cal_done", "tab:red")):
        lower.plot(time, offset + waves[name] / bench.VDD, color=color, linewidth=0.8)
        lower.text(time[-1] * 1.01, offset + 0.3, name, fontsize=8)
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    upper.set_title(f"Calibration at {corner}, model fitted at that corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def wrap(text):
    """Paragraphs filled to 100 columns; tables, images and headings as written."""
    blocks = []
    for block in text.split("\n\n"):
        if block.lstrip().startswith(("|", "!", "#")):
            blocks.append(block.strip("\n"))
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), 100))
    return "\n\n".join(blocks) + "\n"


def code_name(code):
    return "none" if code >= 16 else str(code)


def records_table(records):
    lines = ["| Corner | Trials (code, decision) | Found code | cal_fail | cal_done (ns) "
             "| needed_code | Notes |",
             "|---|---|---|---|---|---|---|"]
    for corner, needed, trials, state, notes in records:
        trial_text = ", ".join(f"{code} {'pass' if passed else 'fail'}" for code, passed in trials)
        lines.append(f"| {corner} | {trial_text} | {state['code']} | {int(state['cal_fail'])} "
                     f"| {state['done_ns']:.0f} | {'not printed' if needed is None else code_name(needed)} "
                     f"| {'; '.join(notes)} |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "cal-records"))
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "calibration_records.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "calibration_record.png"))
    parser.add_argument("--plot-corner", default="tt")
    args = parser.parse_args(argv[1:])
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    records, failures = [], []
    try:
        vvp, osdi = bench.build(folder)
        for corner in args.corner.split(","):
            card, needed, missed = fitted_card(corner, folder / f"model_{corner}")
            trials, state, waves = bench.run_case(folder / corner, vvp, osdi, card=card)
            print(f"{corner}: trials {bench.describe(trials)}, code {state['code']}, "
                  f"cal_fail {int(state['cal_fail'])}, model's needed code {needed}")
            if not state["cal_done"]:
                failures.append(corner)
            notes = []
            consistent = [passed == (code >= state["code"]) for code, passed in trials]
            if not state["cal_fail"] and not all(consistent):
                notes.append("decisions not monotonic in the code")
            found = 16 if state["cal_fail"] else state["code"]
            if needed is not None and needed != found:
                notes.append(f"the fitted law gives {code_name(needed)}")
            if state["primes"] != [(0, 8, False)]:
                notes.append("no single priming slot at code 8 ahead of the trials")
            if missed:
                notes.append(f"model bench missed {', '.join(missed)}")
            records.append((corner, needed, trials, state, notes))
            if corner == args.plot_corner:
                plot(waves, corner, args.plot)
    except bench.BenchError as error:
        print(f"cal_records: {error}", file=sys.stderr)
        return 1

    text = f"""\
# Calibration records

These records run cal_sar (`rtl/cal_sar.sv`, through ngspice's d_cosim) against the Verilog-A
model of the front end, with the model's parameters fitted at each corner by the model bench
(`signoff sim {CONFIG} model --corner CORNER`, its `model_card.sp`).
Every figure below comes from the model, not from the transistors. They were made by `make cal-records` at commit
{commit()}, in `{folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}`.

Each trial runs the operating slot timing (sw_en high for 150 ns of every 500 ns), and its
decision is the comparator's held answer as the SAR samples it, 35 ns after sw_en rises. An
unstrobed priming slot at code 8 comes first, so that no trial starts from the power-up state. The
found code is the one applied once cal_done is high; the guard then lengthens its pulse. The
needed_code is the least passing code that the model bench prints from its fitted settling
law (none where even code 15 fails, so cal_fail must rise); a found code that differs from it, and a model bench that missed one of its own rows at
the corner, are noted beside the record.

{records_table(records)}

![Calibration at {args.plot_corner}](calibration_record.png)

The plot shows the trial codes, the held decision and cal_done at {args.plot_corner}.
"""
    pathlib.Path(args.doc).write_text(wrap(text))
    if failures:
        print(f"cal_records: no cal_done at {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
