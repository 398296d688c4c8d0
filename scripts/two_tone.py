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
MIN_LEVELS = 3
MAX_COMPRESSION_DB = 0.5
PRODUCT_CLEARANCE_DB = 20.0   # IM3 over the median of the empty bins

# Every product of the two tones lies on 2.42 GHz plus a multiple of 40 MHz, so the bins halfway
# between hold only the record's own floor.
EMPTY_BINS = (2.36e9, 2.40e9, 2.44e9, 2.48e9, 2.52e9)


class FigureError(Exception):
    pass


def read_output(path):
    _, data = bench_io.read_table(path, FigureError, ["time", "v(rf_out)"])
    return data[:, 0], data[:, 1]


def tone_amplitudes(time, wave):
    """Amplitudes at 2.38, 2.42, 2.46 and 2.50 GHz over the last whole window, and the floor."""
    step = np.diff(time)
    if step.size < 2 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise FigureError("samples are not on a uniform grid")
    dt = step.mean()
    count = int(round(WINDOW / dt))
    if time[-1] - time[0] < WINDOW - dt / 2 or count > wave.size:
        raise FigureError("record is shorter than one window")
    spectrum = np.abs(np.fft.rfft(wave[-count:])) * 2 / count
    resolution = 1 / (count * dt)
    floor = np.median([spectrum[int(round(f / resolution))] for f in EMPTY_BINS]) + 1e-30
    result = []
    for frequency in (2 * TONE_LOW - TONE_HIGH, TONE_LOW, TONE_HIGH, 2 * TONE_HIGH - TONE_LOW):
        index = frequency / resolution
        if abs(index - round(index)) > 1e-6:
            raise FigureError(f"{frequency:.4g} Hz is not on the FFT grid")
        result.append(spectrum[int(round(index))])
    return result, floor


def level_intercepts(power, levels):
    """IIP3 of each sideband from one input power: Pin + (fundamental - IM3) / 2, in dB."""
    return (power + (levels[1] - levels[0]) / 2, power + (levels[2] - levels[3]) / 2)


def check_products(path, amplitudes, floor):
    """Fail when an IM3 product is not clear of the record's own floor."""
    for name, index in (("2.38 GHz", 0), ("2.50 GHz", 3)):
        if 20 * np.log10(amplitudes[index] / floor) < PRODUCT_CLEARANCE_DB:
            raise FigureError(f"IM3 at {name} in {path.name} is within {PRODUCT_CLEARANCE_DB:g} dB "
                              "of the record's floor")


def figures(folder):
    runs = []
    for path in sorted(folder.glob("tone_*dBm.dat")):
        match = FILE_PATTERN.search(path.name)
        if match:
            amplitudes, floor = tone_amplitudes(*read_output(path))
            check_products(path, amplitudes, floor)
            runs.append((float(match.group(1)), amplitudes))
    if len(runs) < MIN_LEVELS:
        raise FigureError(f"need {MIN_LEVELS} input powers in {folder}, found {len(runs)}")
    runs.sort()
    powers = np.array([power for power, _ in runs])
    levels = 20 * np.log10(np.array([amplitudes for _, amplitudes in runs]) + 1e-30)

    # the fundamental must stay linear over the levels
    compression = (levels[0, 1] - powers[0]) - (levels[-1, 1] - powers[-1])
    if abs(compression) > MAX_COMPRESSION_DB:
        raise FigureError(f"fundamental gain moves by {compression:.2f} dB over the levels")

    # each level's own intercept, so that an IM3 slope under 3 gives the lower figure
    intercepts = np.array([level_intercepts(power, row) for power, row in zip(powers, levels)])
    worst = np.unravel_index(np.argmin(intercepts), intercepts.shape)
    slope_low = np.polyfit(powers, levels[:, 0], 1)[0]
    slope_high = np.polyfit(powers, levels[:, 3], 1)[0]

    # gain at the lowest power, output over half the EMF of one tone
    emf = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (powers[0] / 10))
    return {
        "iip3_dbm": intercepts[worst],
        "iip3_low_dbm": intercepts[:, 0].min(),
        "iip3_high_dbm": intercepts[:, 1].min(),
        "iip3_worst_pin_dbm": powers[worst[0]],
        "im3_slope_low": slope_low,
        "im3_slope_high": slope_high,
        "gv_tone_db": levels[0, 1] - 20 * np.log10(emf / 2),
    }


def main(argv):
    return bench_io.run_post("two_tone", figures, (FigureError, OSError), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
