#!/usr/bin/env python3
"""Settling against code from the Verilog-A model, with each corner's fitted parameters."""

import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from fit import OSDI, T_STROBE, FitError  # noqa: E402
from slot_measure import F_TONE, read_table, settle_ns, slots  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ss_hot": 1.71, "ff_cold": 1.89, "ff_hot": 1.89}
SWEEP_LINE = re.compile(r"^sweep (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
START = 10e-9
SLOT = 152e-9
STOP = START + SLOT + 5e-9
EMF_V = 6.32e-3                  # -40 dBm from 50 ohm, as in the wake bench


def sweep_deck(card, supply):
    """Every code twice, with the wake bench's tone at the input: guard on for the operating
    settle time, guard off for the calibration trial's decision at the strobe."""
    runs = []
    for guard in (0, 1):
        for code in range(16):
            bits = [(code >> bit) & 1 for bit in range(4)] + [guard]
            sources = ("vc0", "vc1", "vc2", "vc3", "vgd")
            runs += [f"alter {source} dc = {supply * bit:g}" for source, bit in zip(sources, bits)]
            runs += [f"tran 10p {STOP:g} 0 20p",
                     "let passed = v(pass)[length(v(pass)) - 1] gt vhalf",
                     f'echo "sweep {guard} {code} $&passed"',
                     f"wrdata sweep_g{guard}_c{code}.txt v(rf_out) v(sw_en)",
                     "destroy all"]
    return f"""model sweep: settling against code
.include {card}
.csparam vdd_run={supply:g}
vvdd vdd 0 {supply:g}
vsw sw_src 0 pwl(0 0 {START:g} 0 {START + 0.1e-9:g} {supply:g} {START + SLOT:g} {supply:g} {START + SLOT + 0.1e-9:g} 0)
rsw sw_src sw_en 100
vrep rep_en 0 dc {supply:g}
vstb strobe 0 pwl(0 0 {START + T_STROBE:g} 0 {START + T_STROBE + 0.1e-9:g} {supply:g} {START + T_STROBE + 10e-9:g} {supply:g} {START + T_STROBE + 10.1e-9:g} 0)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vgd guard 0 0
vrf rf_src 0 sin(0 {EMF_V:g} {F_TONE:g})
rrf rf_src rf_in 50
nafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 komgatelna
cmix rf_out 0 200f
rmix rf_out 0 5k
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let vhalf = 0.5 * vdd_run
""" + "\n".join(runs) + """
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
    rows = {(int(guard), int(code)): int(float(passed)) for guard, code, passed in SWEEP_LINE.findall(log)}
    if result.returncode != 0 or len(rows) != 32:
        raise FitError(f"ngspice failed on the sweep at {corner}, see {work / 'sweep.sp.log'}")
    settle = []
    for code in range(16):
        table = read_table(work / f"sweep_g1_c{code}.txt")
        time, output, switch = table["time"], table["v(rf_out)"], table["v(sw_en)"]
        pairs = slots(time, switch, 0.5 * SUPPLY[corner])
        if len(pairs) != 1:
            raise FitError(f"{corner}, code {code}: {len(pairs)} sw_en pulses in the sweep run")
        # the judged slot ends 1 ns before sw_en falls, as sw leads sw_en in the wake bench;
        # a last period that takes in the falling edge reads 1.1 dB high
        rise, fall = pairs[0]
        settle.append(settle_ns(time, output, rise, fall - 1e-9))
    passed = [rows[(0, code)] for code in range(16)]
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
