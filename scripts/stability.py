#!/usr/bin/env python3

import os
import pathlib
import sys

import numpy as np

NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


class FigureError(Exception):
    pass


def read_sparams(path):
    """Frequency and the four complex S-parameters from wrdata's complex columns."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    expected = ["frequency"] + [name for name in NAMES for _ in range(2)]
    if len(lines) < 3 or [name.lower() for name in lines[0].split()] != expected:
        raise FigureError(f"{path}: expected columns {' '.join(expected)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FigureError(f"{path}: garbled data ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: garbled data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FigureError(f"{path}: frequency is not increasing")
    frequency = data[:, 0]
    sparams = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(4)]
    return frequency, sparams


def edwards_sinsky_mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu: the two-port is unconditionally stable where mu > 1."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(frequency, sparams):
    mu = edwards_sinsky_mu(*sparams)
    worst = int(np.argmin(mu))
    return {"mu_min": mu[worst], "mu_min_ghz": frequency[worst] / 1e9}


def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(*read_sparams(folder / "sparams.dat"))
    except FigureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
