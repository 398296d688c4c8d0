#!/usr/bin/env python3
"""Plots of doc/datasheet.md: the frequency sweeps at each corner and one operating slot."""

import argparse
import os
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402
from datasheet_table import TableError, netlist_kind  # noqa: E402
from slot_measure import (MEAN_TOL_V, REFERENCE_NS, MeasureError, per_period,  # noqa: E402
                          read_table, settle_ns, slots)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BAND_GHZ = (2.405, 2.48)
SLOT_SPAN_NS = (-5.0, 160.0)


class PlotError(Exception):
    pass


def sweep(folder, bench, corner, name, columns):
    path = pathlib.Path(folder) / "spec" / bench / corner / name
    _, data = bench_io.read_table(path, PlotError, columns=columns, rows=10)
    return data


def kinds(folder, bench, corners):
    try:
        found = {netlist_kind(folder, bench, corner) for corner in corners}
    except TableError as error:
        raise PlotError(str(error)) from error
    return " and ".join(sorted(found))


# FREQUENCY SWEEPS
def frequency_plot(folder, run, output):
    ac = {corner: sweep(folder, "ac", corner, "ac_sweep.dat",
                        ["frequency", "gv_sweep", "s11_sweep"]) for corner in CORNERS}
    noise = {corner: sweep(folder, "noise", corner, "noise_sweep.dat",
                           ["frequency", "nf_sweep"]) for corner in CORNERS}
    netlist = kinds(folder, "ac", CORNERS)

    figure, axes = plt.subplots(1, 3, figsize=(10.5, 3.3), dpi=90)
    panels = [("Gv (dB)", ac, 1, 10, "at least"), ("S11 (dB)", ac, 2, -7, "at most"),
              ("NF (dB)", noise, 1, 5, "at most")]
    for axis, (label, data, column, limit, sense) in zip(axes, panels):
        for corner in CORNERS:
            axis.plot(data[corner][:, 0] / 1e9, data[corner][:, column], label=corner,
                      linewidth=1.2 if corner == "tt" else 0.9,
                      linestyle="-" if corner == "tt" else "--")
        axis.axvspan(*BAND_GHZ, color="0.85", zorder=0)
        axis.axhline(limit, color="r", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{label}, limit {sense} {limit}", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"afe in the on state, {netlist} core, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ONE SLOT AFTER CALIBRATION
def first_operating_slot(table):
    time = table["time"]
    half = table["cal_done"].max() / 2
    done = bench_io.crossings(time, table["cal_done"], half, True)
    if len(done) == 0:
        raise PlotError("cal_done never rises")
    enable_rises = bench_io.crossings(time, table["sw_en"], half, True)
    for rise, fall in slots(time, table["sw"], half):
        if rise > done[0] and np.any(np.abs(enable_rises - rise) < 5e-9):
            return rise, fall
    raise PlotError("no operating slot after cal_done")


def slot_plot(folder, run, output):
    path = pathlib.Path(folder) / "spec" / "wake" / "tt" / "wake.txt"
    try:
        table = read_table(path)
    except MeasureError as error:
        raise PlotError(str(error)) from error
    rise, fall = first_operating_slot(table)
    time = table["time"]
    starts, means, _ = per_period(time, table["rf_out"], rise, fall)
    reference = means[(starts - rise >= REFERENCE_NS[0] * 1e-9)
                      & (starts - rise < REFERENCE_NS[1] * 1e-9)].mean()
    settle = settle_ns(time, table["rf_out"], rise, fall)
    netlist = kinds(folder, "wake", ["tt"])

    shown = ((time >= rise + SLOT_SPAN_NS[0] * 1e-9) & (time <= rise + SLOT_SPAN_NS[1] * 1e-9))
    figure, (wave, zoom) = plt.subplots(1, 2, figsize=(10.5, 3.3), dpi=90)
    for axis in (wave, zoom):
        axis.plot((time[shown] - rise) * 1e9, table["rf_out"][shown], color="0.6", linewidth=0.4,
                  label="rf_out")
        axis.plot((starts - rise) * 1e9, means, color="C0", linewidth=1.2,
                  label="per-period mean")
        axis.axhspan(reference - MEAN_TOL_V, reference + MEAN_TOL_V, color="C2", alpha=0.2,
                     label="15 mV band")
        axis.axvline(settle, color="r", linewidth=0.8, label=f"settled, {settle:.1f} ns")
        axis.set_xlabel("time from Switch rising (ns)")
        axis.grid(alpha=0.3)
    wave.set_ylabel("V")
    wave.set_title("rf_out, first operating slot", fontsize=9)
    zoom.set_xlim(-2.0, 45.0)
    zoom.set_ylim(reference - 6 * MEAN_TOL_V, reference + 6 * MEAN_TOL_V)
    zoom.set_title("first 45 ns, per-period mean against the 15 mV band", fontsize=9)
    zoom.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"wake bench at tt, -40 dBm, {netlist} core, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", help="signoff sim folder of the ac and noise benches")
    parser.add_argument("wake", help="signoff sim folder of the wake bench at tt")
    parser.add_argument("run", help="what made the runs, printed on the plots")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    doc = pathlib.Path(args.doc)
    try:
        frequency_plot(args.sweeps, args.run, doc / "datasheet_frequency.png")
        slot_plot(args.wake, args.run, doc / "datasheet_slot.png")
    except (PlotError, MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
