"""Slot measurements on a wake transient: settling, gain, pulse width, power."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402
from bench_io import crossings  # noqa: E402

F_TONE = 2.44e9
MEAN_TOL_V = 0.015
AMP_TOL_DB = 1.0
REFERENCE_NS = (130.0, 150.0)
GAIN_WINDOWS_NS = (20.0, 150.0, 5.0)
SAMPLES_PER_PERIOD = 32


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = bench_io.read_table(path, MeasureError, rows=10)
    if header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    data = bench_io.merge_time_stamps(data, path, MeasureError)
    return {name: data[:, index] for index, name in enumerate(header)}


def slots(time, switch, level):
    """(rise, fall) pairs of a digital waveform, whole pulses only."""
    rises = crossings(time, switch, level, True)
    falls = crossings(time, switch, level, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pairs.append((rise, later[0]))
    return pairs


def uniform(time, signal, start, stop, f=F_TONE):
    """Signal on a grid of SAMPLES_PER_PERIOD points per tone period, from start, whole periods."""
    period = 1.0 / f
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise MeasureError("window shorter than one period")
    if start < time[0] or start + periods * period > time[-1] + 1e-15:
        raise MeasureError("window outside the simulated time")
    step = period / SAMPLES_PER_PERIOD
    grid = start + step * np.arange(periods * SAMPLES_PER_PERIOD)
    return grid, np.interp(grid, time, signal), periods


def tone_amplitude(grid, values, f=F_TONE):
    """Amplitude of the tone by a least-squares fit of a sine, a cosine and an offset."""
    phase = 2 * np.pi * f * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(coefficients[0], coefficients[1]))


def per_period(time, signal, start, stop, f=F_TONE):
    """Start time, mean and tone amplitude of each whole period from start to stop."""
    grid, values, periods = uniform(time, signal, start, stop, f)
    frames = values.reshape(periods, SAMPLES_PER_PERIOD)
    phase = 2 * np.pi * f * grid.reshape(periods, SAMPLES_PER_PERIOD)
    means = frames.mean(axis=1)
    amplitudes = 2 * np.abs(((frames - means[:, None]) * np.exp(-1j * phase)).mean(axis=1))
    starts = start + np.arange(periods) / f
    return starts, means, amplitudes


def _enters_and_stays(starts, good, f):
    """End of the last bad period, or the first start when none is bad."""
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return starts[0]
    return starts[bad[-1]] + 1.0 / f


def settle_ns(time, output, rise, fall, f=F_TONE):
    """Later of the mean and amplitude settling times, in ns from rise, judged until fall."""
    ref_start, ref_stop = (rise + value * 1e-9 for value in REFERENCE_NS)
    if fall < ref_stop - 0.5e-9:
        raise MeasureError(f"slot at {rise * 1e9:.1f} ns ends before the reference window")
    ref_stop = min(ref_stop, fall)
    grid, values, _ = uniform(time, output, ref_start, ref_stop, f)
    reference_mean = values.mean()
    reference_amp = tone_amplitude(grid, values, f)
    if reference_amp <= 0:
        raise MeasureError("no tone at the output in the reference window")
    starts, means, amplitudes = per_period(time, output, rise, fall, f)
    with np.errstate(divide="ignore"):
        ratio_db = 20 * np.log10(amplitudes / reference_amp)
    mean_time = _enters_and_stays(starts, np.abs(means - reference_mean) <= MEAN_TOL_V, f)
    amp_time = _enters_and_stays(starts, np.abs(ratio_db) <= AMP_TOL_DB, f)
    return (max(mean_time, amp_time) - rise) * 1e9


def least_gain_db(time, output, rise, emf_amplitude, f=F_TONE):
    """Least gain over the 5 ns windows from 20 to 150 ns, output over half the source EMF."""
    first, last, width = GAIN_WINDOWS_NS
    gains = []
    for left in np.arange(first, last - width / 2, width):
        start = rise + left * 1e-9
        grid, values, _ = uniform(time, output, start, start + width * 1e-9, f)
        amplitude = tone_amplitude(grid, values, f)
        gains.append(20 * np.log10(max(amplitude, 1e-12) / (emf_amplitude / 2)))
    return min(gains)


def edge_delay_ns(time, follower, rise, level, limit_ns=10.0):
    """Time from rise to follower's next rising crossing of level, in ns; none within limit_ns fails."""
    later = crossings(time, follower, level, True)
    later = later[(later >= rise) & (later <= rise + limit_ns * 1e-9)]
    if not len(later):
        raise MeasureError(f"no rising edge within {limit_ns:g} ns of {rise * 1e9:.1f} ns")
    return (later[0] - rise) * 1e9


def pulse_width_ns(time, trise, rise, stop, level):
    """Width of the first trise pulse inside [rise, stop], in ns; 0 when there is none."""
    inside = (time >= rise - 2e-9) & (time <= stop)
    pairs = slots(time[inside], trise[inside], level)
    if not pairs:
        return 0.0
    return (pairs[0][1] - pairs[0][0]) * 1e9


def average(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("averaging window outside the simulated time")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    s = np.interp(t, time, signal)
    return float(np.trapezoid(s, t) / (stop - start))
