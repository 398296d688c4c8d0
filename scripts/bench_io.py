"""Tables that ngspice's wrdata writes (wr_singlescale, wr_vecnames), edge times, and the frame of a post script."""

import os
import pathlib
import sys

import numpy as np


def read_table(path, error, columns=None, rows=2):
    """Header and numeric rows of a table; with columns, the header must name exactly those."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem}") from problem
    header = [name.lower() for name in lines[0].split()] if lines else []
    if not header or (columns is not None and header != [name.lower() for name in columns]):
        expected = " ".join(columns) if columns is not None else "a header line"
        raise error(f"{path}: columns {' '.join(header) or 'none'}, expected {expected}")
    try:
        data = np.array([[float(value) for value in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError as problem:
        raise error(f"{path}: garbled data ({problem})") from problem
    if (data.ndim != 2 or len(data) < rows or data.shape[1] != len(header)
            or not np.all(np.isfinite(data))):
        raise error(f"{path}: garbled data")
    return header, data


def merge_time_stamps(data, path, error):
    """Rows in time order. A time stamp written twice keeps its later row; time running backwards fails."""
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise error(f"{path}: time runs backwards")
    return data[np.append(step > 0, True)]


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def run_post(tool, compute, errors, argv):
    """Figures of compute(folder) printed as name = value; 1 with the reason when they cannot be had."""
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = compute(folder)
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0
