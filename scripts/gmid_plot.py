#!/usr/bin/env python3

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("id_w", "gm_id", "ft", "gm_rds")


def read_curve(path):
    """Return a dict of columns from one wrdata file (single scale, named vectors)."""
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    names = lines[0].split()
    if names[1:] != list(COLUMNS):
        raise ValueError(f"{path}: unexpected columns {names}")
    data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled data")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(argv):
    if len(argv) != 3:
        print("usage: gmid_plot.py DIR PNG", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    files = sorted(folder.glob("gmid_l*.dat"))
    if not files:
        print(f"no gmid_l*.dat in {folder}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.0), dpi=90)
    for path in files:
        try:
            curve = read_curve(path)
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
        length = int(path.stem.split("_l")[1]) / 100
        label = f"L = {length:g} um"
        # weak inversion only clutters the fT and gain panels
        useful = curve["id_w"] > 1e-8
        axes[0].semilogx(curve["id_w"][useful] * 1e6, curve["gm_id"][useful], label=label)
        axes[1].plot(curve["gm_id"][useful], curve["ft"][useful] / 1e9, label=label)
        axes[2].plot(curve["gm_id"][useful], curve["gm_rds"][useful], label=label)

    axes[0].set_xlabel("ID/W (uA/um)")
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("fT (GHz)")
    axes[2].set_xlabel("gm/ID (1/V)")
    axes[2].set_ylabel("gm rds")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.xaxis.label.set_size(8)
        axis.yaxis.label.set_size(8)
    axes[0].legend(fontsize=7)
    figure.suptitle("nfet_01v8, tt, 27 C, VDS = 0.9 V", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
