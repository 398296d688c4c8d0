#!/usr/bin/env python3
"""Settling against code from the Verilog-A model, with each corner's fitted parameters."""

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from fit import OSDI, T_STROBE, FitError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}
BAND_V = 0.015
SWEEP_LINE = re.compile(r"^sweep (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
START = 10e-9


def sweep_deck(card, supply):
    """Every code twice: guard on for the operating settle time, guard off for the
    calibration trial's decision at the strobe."""
    return f"""model sweep: settling against code
.include {card}
.csparam vdd_run={supply:g}
vvdd vdd 0 {supply:g}
vsw sw_src 0 pwl(0 0 {START:g} 0 {START + 0.1e-9:g} {supply:g} 160n {supply:g} 160.1n 0)
rsw sw_src sw_en 100
vrep rep_en 0 dc {supply:g}
vstb strobe 0 pwl(0 0 {START + T_STROBE:g} 0 {START + T_STROBE + 0.1e-9:g} {supply:g} {START + T_STROBE + 10e-9:g} {supply:g} {START + T_STROBE + 10.1e-9:g} 0)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vgd guard 0 0
vrf rf_src 0 0
rrf rf_src rf_in 50
nafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 komgatelna
cmix rf_out 0 200f
rmix rf_out 0 5k
.control
pre_osdi {OSDI}
set num_threads=1
let vhalf = 0.5 * vdd_run
let gd = 0
repeat 2
  let code = 0
  repeat 16
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8)
    let v0 = b0 * vdd_run
    let v1 = b1 * vdd_run
    let v2 = b2 * vdd_run
    let v3 = b3 * vdd_run
    let vg = gd * vdd_run
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    alter vc2 dc = $&v2
    alter vc3 dc = $&v3
    alter vgd dc = $&vg
    tran 0.1n 160n
    let final = v(rf_out)[length(v(rf_out)) - 1]
    let outside = (abs(v(rf_out) - final) gt {BAND_V:g}) * (time gt {START:g})
    let settle = (vecmax(outside * time) - {START:g}) * 1e9
    let passed = v(pass)[length(v(pass)) - 1] gt vhalf
    echo "sweep $&gd $&code $&settle $&passed"
    destroy all
    let code = code + 1
  end
  let gd = gd + 1
end
.endc
.end
"""


def run_corner(folder, corner):
    card = folder / corner / "model_card.sp"
    if not card.exists():
        raise FitError(f"{card} is missing; the model bench did not run at {corner}")
    work = folder / corner / "sweep"
    work.mkdir(exist_ok=True)
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (work / "sweep.sp").write_text(sweep_deck(card.resolve(), SUPPLY[corner]))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "sweep.sp.log").write_text(log)
    rows = {(int(guard), int(code)): (float(settle), int(float(passed)))
            for guard, code, settle, passed in SWEEP_LINE.findall(log)}
    if result.returncode != 0 or len(rows) != 32:
        raise FitError(f"ngspice failed on the sweep at {corner}, see {work / 'sweep.sp.log'}")
    settle = [rows[(1, code)][0] for code in range(16)]
    passed = [rows[(0, code)][1] for code in range(16)]
    return settle, passed


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, (settle, passed) in results.items():
        line, = axes.plot(range(16), settle, marker=".", label=corner)
        first = next((code for code, value in enumerate(passed) if value), None)
        if first is not None:
            axes.plot(first, settle[first], marker="o", markersize=8, fillstyle="none",
                      color=line.get_color())
    axes.axhline(20, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("code")
    axes.set_ylabel("settle time (ns), guard on")
    axes.set_title("Verilog-A model; circles: least passing code", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 3:
        print("usage: sweep.py RUN/spec/model OUT.png", file=sys.stderr)
        return 2
    folder, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    results = {}
    try:
        for corner in CORNERS:
            results[corner] = run_corner(folder, corner)
    except FitError as error:
        print(f"model-sweep: {error}", file=sys.stderr)
        return 1
    print("| code | " + " | ".join(CORNERS) + " |")
    print("|---" * (len(CORNERS) + 1) + "|")
    for code in range(16):
        cells = []
        for corner in CORNERS:
            settle, passed = results[corner]
            cells.append(f"{settle[code]:.1f}{' P' if passed[code] else ''}")
        print(f"| {code} | " + " | ".join(cells) + " |")
    plot(results, png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
