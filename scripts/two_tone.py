#!/usr/bin/env python3

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402

WINDOW = 50e-9          # whole periods of every tone on the 20 MHz grid
TONE_LOW = 2.42e9
TONE_HIGH = 2.46e9
SOURCE_OHMS = 50.0
FILE_PATTERN = re.compile(r"tone_(-?\d+(?:\.\d+)?)dBm\.dat$")


class FigureError(Exception):
    pass


def read_output(path):
    _, data = bench_io.read_table(path, FigureError, ["time", "v(rf_out)"])
    return data[:, 0], data[:, 1]


def tone_amplitudes(time, wave):
    """Amplitudes at 2.38, 2.42, 2.46 and 2.50 GHz over the last whole window."""
    step = np.diff(time)
    if step.size < 2 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise FigureError("samples are not on a uniform grid")
    dt = step.mean()
    count = int(round(WINDOW / dt))
    if time[-1] - time[0] < WINDOW - dt / 2 or count > wave.size:
        raise FigureError("record is shorter than one window")
    spectrum = np.abs(np.fft.rfft(wave[-count:])) * 2 / count
    resolution = 1 / (count * dt)
    result = []
    for frequency in (2 * TONE_LOW - TONE_HIGH, TONE_LOW, TONE_HIGH, 2 * TONE_HIGH - TONE_LOW):
        index = frequency / resolution
        if abs(index - round(index)) > 1e-6:
            raise FigureError(f"{frequency:.4g} Hz is not on the FFT grid")
        result.append(spectrum[int(round(index))])
    return result


def intercept(powers, fundamental, product):
    """Input power at which the fitted fundamental and IM3 lines meet, and the IM3 slope."""
    slope1, offset1 = np.polyfit(powers, fundamental, 1)
    slope3, offset3 = np.polyfit(powers, product, 1)
    if not 0.8 < slope1 < 1.2 or not 2.5 < slope3 < 3.5:
        raise FigureError(f"not in the 3:1 region (slopes {slope1:.2f} and {slope3:.2f})")
    return (offset1 - offset3) / (slope3 - slope1), slope3


def figures(folder):
    runs = []
    for path in sorted(folder.glob("tone_*dBm.dat")):
        match = FILE_PATTERN.search(path.name)
        if match:
            runs.append((float(match.group(1)), tone_amplitudes(*read_output(path))))
    if len(runs) < 2:
        raise FigureError(f"need two input powers in {folder}, found {len(runs)}")
    runs.sort()
    powers = np.array([power for power, _ in runs])
    levels = 20 * np.log10(np.array([amplitudes for _, amplitudes in runs]) + 1e-30)
    iip3_low, slope_low = intercept(powers, levels[:, 1], levels[:, 0])
    iip3_high, slope_high = intercept(powers, levels[:, 2], levels[:, 3])

    # gain at the lower power, output over half the EMF of one tone
    emf = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (powers[0] / 10))
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_slope_low": slope_low,
        "im3_slope_high": slope_high,
        "gv_tone_db": levels[0, 1] - 20 * np.log10(emf / 2),
    }


def main(argv):
    return bench_io.run_post("two_tone", figures, (FigureError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
