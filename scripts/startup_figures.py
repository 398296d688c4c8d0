#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402
from bench_io import crossings  # noqa: E402

COLUMNS = ("time", "v(vdd)", "v(en)", "v(trise)", "v(xbias.vrs)", "v(vb1)", "v(vb2)",
           "v(xcore.gate1)", "v(xcore.gate2)")
CASES = ("powerup", "slot1", "slot2", "slot3", "slot4", "slot5")
TOLERANCE = 0.02      # reference current band, fraction of final
FINAL_WINDOW = 20e-9  # final value is the mean over the last 20 ns before en falls
GUARD = 1e-9          # the window ends this long before en falls, when the header starts to open
HOLD = 2e-9           # gate error is read this long after trise falls, once the switches are open


class FigureError(Exception):
    pass


def read_waves(path):
    _, data = bench_io.read_table(path, FigureError, COLUMNS)
    data = bench_io.merge_time_stamps(data, path, FigureError)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def settle_time(time, wave, start, stop):
    """Time after start at which wave enters and stays within TOLERANCE of its final value."""
    window = (time >= start) & (time <= stop)
    final_window = window & (time >= stop - FINAL_WINDOW)
    if final_window.sum() < 2:
        raise FigureError(f"window {start:.3g} to {stop:.3g} s holds too few points")
    final = wave[final_window].mean()
    if final <= 0:
        raise FigureError(f"reference current is not positive at {stop:.3g} s")
    outside = np.nonzero(window & (np.abs(wave - final) > TOLERANCE * final))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise FigureError(f"reference current never settles in the window ending at {stop:.3g} s")
    # interpolate where the deviation crosses the band edge
    excess = np.abs(wave[last:last + 2] - final) - TOLERANCE * final
    crossing = time[last] + excess[0] / (excess[0] - excess[1]) * (time[last + 1] - time[last])
    return crossing - start, final


def figures(waves):
    time = waves["time"]
    supply = waves["v(vdd)"]
    full = supply.max()
    half = full / 2

    # case windows: supply at 99% with en high, then each en pulse
    ramp_end = time[np.argmax(supply >= 0.99 * full)]
    en_rise = crossings(time, waves["v(en)"], half, rising=True)
    en_fall = crossings(time, waves["v(en)"], half, rising=False)
    en_rise = en_rise[en_rise > ramp_end]
    starts = [ramp_end] + list(en_rise)
    stops = [en_fall[en_fall > start][0] - GUARD if np.any(en_fall > start) else None for start in starts]
    if len(starts) != len(CASES) or None in stops:
        raise FigureError(f"found {len(starts)} complete cases, expected {len(CASES)}")

    result = {}
    for name, start, stop in zip(CASES, starts, stops):
        settle, _ = settle_time(time, waves["v(xbias.vrs)"], start, stop)
        result[f"settle_{name}_ns"] = settle * 1e9
    result["settle_ns"] = max(result[f"settle_{name}_ns"] for name in CASES)

    # gate error left once trise has ended and the switches are open, worst slot
    trise_fall = crossings(time, waves["v(trise)"], half, rising=False)
    for gate, bias, label in (("v(xcore.gate1)", "v(vb1)", "gate1"), ("v(xcore.gate2)", "v(vb2)", "gate2")):
        worst = 0.0
        for start, stop in zip(starts[1:], stops[1:]):
            ends = trise_fall[(trise_fall > start) & (trise_fall < stop)]
            if ends.size != 1:
                raise FigureError(f"expected one trise pulse in the slot at {start:.3g} s")
            final = waves[bias][(time >= stop - FINAL_WINDOW) & (time <= stop)].mean()
            error = np.interp(ends[0] + HOLD, time, waves[gate]) - final
            if abs(error) > abs(worst):
                worst = error
        result[f"{label}_err_mv"] = worst * 1e3
    return result


def main(argv):
    def compute(folder):
        return figures(read_waves(folder / "startup.dat"))

    return bench_io.run_post("startup_figures", compute, FigureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
