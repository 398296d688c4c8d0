#!/usr/bin/env python3

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402

NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
BAND_HZ = (50e6, 20e9)
EDGE_TOL = 1e-6         # relative, for a grid point printed at the band edge


class FigureError(Exception):
    pass


def read_sparams(path):
    """Frequency and the four complex S-parameters from wrdata's complex columns."""
    expected = ["frequency"] + [name for name in NAMES for _ in range(2)]
    _, data = bench_io.read_table(path, FigureError, expected)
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
    low, high = BAND_HZ
    if frequency[0] > low * (1 + EDGE_TOL) or frequency[-1] < high * (1 - EDGE_TOL):
        raise FigureError(f"sweep {frequency[0] / 1e9:.4g} to {frequency[-1] / 1e9:.4g} GHz "
                          f"does not span {low / 1e9:g} to {high / 1e9:g} GHz")
    band = (frequency >= low * (1 - EDGE_TOL)) & (frequency <= high * (1 + EDGE_TOL))
    mu = edwards_sinsky_mu(*(values[band] for values in sparams))
    worst = int(np.argmin(mu))
    return {"mu_min": mu[worst], "mu_min_ghz": frequency[band][worst] / 1e9}


def main(argv):
    def compute(folder):
        return figures(*read_sparams(folder / "sparams.dat"))

    return bench_io.run_post("stability", compute, FigureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
