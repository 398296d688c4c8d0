#!/usr/bin/env python3
"""Parameters of the Verilog-A model from block simulations at the corner, and the model's gain
against the transistors'."""

import math
import os
import pathlib
import re
import sys
import time

import numpy as np
import scipy.optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from wake_cross import MeasureError, compose, subcircuits  # noqa: E402
from wake_cross import simulate as run_deck  # noqa: E402

OSDI = ROOT / "build" / "model" / "komgatelna.osdi"
F_RF = 2.44e9
OMEGA = 2 * math.pi * F_RF
T_STROBE = 15e-9
WIDTH_CODES = (0, 4, 8, 12, 15)
GUARD_CODES = (0, 8, 13)
GUARD_UNITS = 6                      # unit fingers that the guard adds to the DAC
OPENING_CODES = tuple(range(15))
OPEN_SETTLE = 0.3e-9                 # drain read this long after bypass falls, past its kick
OPEN_BAND = (10e-3, 0.7)             # drain errors fitted: above the boost offset, below the tanh knee
DECAY_BAND = (20e-3, 0.5)
DECAY_WINDOW = 8e-9
MIXER = (200e-15, 5e3)
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)
CAP_LINE = re.compile(r"^\s*(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# each net of the LNA that the model holds, and the model parameter that its wiring adds to;
# the buffer's wiring is in its own block run
WIRE_NETS = {"pad": "c_pad", "gate1": "c_gs", "drain": "c_d"}
WIRE_PAIRS = {frozenset(("gate1", "drain")): "c_f", frozenset(("drain", "gate2")): "c_c2",
              frozenset(("pad", "gate1")): "c_in"}


class FitError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def figures(log):
    """Every 'name = value' line of a log, the last value of each name kept."""
    found = {}
    for name, value in VALUE_LINE.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def simulate(folder, name, text, needed=()):
    """Run one deck in folder and return its figures; a failed run or a missing figure fails."""
    try:
        run_deck(folder, name, text)
    except MeasureError as error:
        raise FitError(str(error)) from None
    found = figures((folder / f"{name}.log").read_text())
    missing = [key for key in needed if key not in found]
    if missing:
        raise FitError(f"{name} printed no {' '.join(missing)}, see {folder / name}.log")
    return found


def wiring(netlist_text):
    """Extracted wiring capacitance of the core: to ground for each net of WIRE_NETS, and
    between the pairs of WIRE_PAIRS. A capacitor to any other net counts as to ground."""
    added = {}
    inside = False
    for line in netlist_text.splitlines():
        head = line.strip().lower()
        if head.startswith(".subckt"):
            inside = head.split()[1] == "core"
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        match = CAP_LINE.match(line)
        if not inside or not match:
            continue
        first, second = match.group(2).lower(), match.group(3).lower()
        value = number(match.group(4))
        pair = WIRE_PAIRS.get(frozenset((first, second)))
        if pair:
            added[pair] = added.get(pair, 0.0) + value
            continue
        for net in (first, second):
            if net in WIRE_NETS:
                key = WIRE_NETS[net]
                added[key] = added.get(key, 0.0) + value
    return added


def afe_values():
    """Lg and the drain's wire load, as the analog top sets them."""
    text = (ROOT / "cells" / "afe.sp").read_text()
    lg = re.search(r"^\.param\s+lg\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    wire = re.search(r"^cw_drain\s+drain\s+vss\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not lg or not wire:
        raise FitError("cells/afe.sp: no .param lg or cw_drain line")
    return number(lg.group(1)), number(wire.group(1))


def head(header, netlist, title):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {ROOT}/cells/bias_sw.sp", ".option num_threads=1", ""])


# OPERATING POINT
# bias, drivers, core and replica on, trise low and the switches open
def bias_deck(header, netlist):
    return head(header, netlist, "model fit: operating point") + """
vvdd vdd 0 {vdd}
vsw sw_en 0 {vdd}
vtr trise 0 0
vtrb trise_b 0 {vdd}
vbp bypass 0 0
vbpb bypass_b 0 {vdd}
xdrivers sw_en en en_b vdd 0 drivers
xbias en en_b trise trise_b vb1 vb2 vbsink vdd 0 bias
xcore pad out drain vb1 vb2 vbsink en_b bypass bypass_b vdd 0 core
xreplica vb1 0 rep_out vdd 0 replica
xkeep drain en_b 0 keeper
xkeepr rep_out 0 0 keeper
rpad pad 0 50
cmix out 0 200f
rmix out 0 5k
.control
set num_threads=1
op
let vb1 = v(vb1)
let vb2 = v(vb2)
let vbsink = v(vbsink)
let vd = v(drain)
let vout = v(out)
let delta = v(rep_out) - v(drain)
let supply = v(vdd)
echo "vb1 = $&vb1"
echo "vb2 = $&vb2"
echo "vbsink = $&vbsink"
echo "vd = $&vd"
echo "vout = $&vout"
echo "delta = $&delta"
echo "supply = $&supply"
.endc
.end
"""


# SMALL-SIGNAL BLOCKS
# Each block has its own ports; run 1 drives the first port of every block, run 2 the second.
# M1 and the follower are written as the layout draws them, 5 um fingers.
def small_signal_deck(header, netlist, op):
    values = {key: f"{value:.6g}" for key, value in op.items()}
    return head(header, netlist, "model fit: small-signal blocks") + f"""
vvdd vdd 0 {{vdd}}

* M1 AT ITS BIAS
vg1 g1 0 dc {values['vb1']} ac 1
vd1 d1 0 dc {values['vd']} ac 0
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.875 as=0.875 pd=5.35 ps=5.35 m=40

* RL AND HEADER
vdl dl 0 dc {values['vd']} ac 1
xrl1 dl rtop 0 sky130_fd_pr__res_high_po_5p73 l=3.3
xrl2 dl rtop 0 sky130_fd_pr__res_high_po_5p73 l=3.3
xhdr rtop 0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.875 as=0.875 pd=5.35 ps=5.35 m=84

* CIN, CF AND CC2
vcin cin 0 dc 0 ac 1
xcin cin 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
vcf cf 0 dc 0 ac 1
xcf cf 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
vcc2 cc2 0 dc 0 ac 1
xcc2 cc2 0 sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* BIAS SWITCHES OPEN
vsb1 sb1 0 dc {values['vb1']} ac 0
vsg1 sg1 0 dc {values['vb1']} ac 1
vsb2 sb2 0 dc {values['vb2']} ac 0
vsg2 sg2 0 dc {values['vb2']} ac 0
xsw sb1 sg1 sb2 sg2 0 vdd vdd 0 bias_sw

* BIAS SWITCHES CLOSED
vcb1 cb1 0 dc {values['vb1']} ac 0
vcg1 cg1 0 dc {values['vb1']} ac 1
vcb2 cb2 0 dc {values['vb2']} ac 0
vcg2 cg2 0 dc {values['vb2']} ac 0
xswc cb1 cg1 cb2 cg2 vdd 0 vdd 0 bias_sw

* COMPARATOR INPUT ON THE DRAIN
vcd cd 0 dc {values['vd']} ac 1
vcr cr 0 dc {op['vd'] + op['delta']:.6g}
xcomp cr cd 0 cpass vdd 0 comp

.control
set num_threads=1
ac lin 1 {F_RF:g} {F_RF:g}
let y11 = -i(vg1)
let y21 = -i(vd1)
let yl = -i(vdl)
let ycin = -i(vcin)
let ycf = -i(vcf)
let ycc2 = -i(vcc2)
let ysw1 = -i(vsg1)
let yon1 = -i(vcg1)
let ycd = -i(vcd)
alter @vg1[acmag] = 0
alter @vd1[acmag] = 1
alter @vdl[acmag] = 0
alter @vcin[acmag] = 0
alter @vcf[acmag] = 0
alter @vcc2[acmag] = 0
alter @vsg1[acmag] = 0
alter @vsg2[acmag] = 1
alter @vcg1[acmag] = 0
alter @vcg2[acmag] = 1
alter @vcd[acmag] = 0
ac lin 1 {F_RF:g} {F_RF:g}
let y12 = -i(vg1)
let y22 = -i(vd1)
let ysw2 = -i(vsg2)
let yon2 = -i(vcg2)
let gm_re = real(ac1.y21)
let gm_im = imag(ac1.y21)
let gds = real(y22)
let c11 = imag(ac1.y11) / {OMEGA:.9g}
let c12 = -imag(y12) / {OMEGA:.9g}
let c22 = imag(y22) / {OMEGA:.9g}
let gl = real(ac1.yl)
let cl = imag(ac1.yl) / {OMEGA:.9g}
let cin = imag(ac1.ycin) / {OMEGA:.9g}
let cf = imag(ac1.ycf) / {OMEGA:.9g}
let cc2 = imag(ac1.ycc2) / {OMEGA:.9g}
let gsw1 = real(ac1.ysw1)
let csw1 = imag(ac1.ysw1) / {OMEGA:.9g}
let gsw2 = real(ysw2)
let csw2 = imag(ysw2) / {OMEGA:.9g}
let gon1 = real(ac1.yon1) - gsw1
let gon2 = real(yon2) - gsw2
let zcd = 1 / ac1.ycd
let rcd = real(zcd)
let ccd = -1 / ({OMEGA:.9g} * imag(zcd))
echo "gm_re = $&gm_re"
echo "gm_im = $&gm_im"
echo "gds = $&gds"
echo "c11 = $&c11"
echo "c12 = $&c12"
echo "c22 = $&c22"
echo "gl = $&gl"
echo "cl = $&cl"
echo "cin = $&cin"
echo "cf = $&cf"
echo "cc2 = $&cc2"
echo "gsw1 = $&gsw1"
echo "csw1 = $&csw1"
echo "gsw2 = $&gsw2"
echo "csw2 = $&csw2"
echo "gon1 = $&gon1"
echo "gon2 = $&gon2"
echo "rcd = $&rcd"
echo "ccd = $&ccd"

* M1 TRANSFER CURVE FOR THE CUBIC TERM
dc vg1 {op['vb1'] - 0.06:.6g} {op['vb1'] + 0.06:.6g} 2m
set wr_singlescale
set wr_vecnames
option numdgt=10
let id = -i(vd1)
wrdata m1_dc.txt id
.endc
.end
"""


# BUFFER
# the extracted core at its bias with the drain driven: Cc2 into gate2, the follower and its
# wiring into the mixer-input model; run 2 drives the output with the drain held
def buffer_deck(header, netlist, op):
    values = {key: f"{value:.6g}" for key, value in op.items()}
    return head(header, netlist, "model fit: buffer") + f"""
vvdd vdd 0 {{vdd}}
vb1 vb1 0 dc {values['vb1']}
vb2 vb2 0 dc {values['vb2']}
vbs vbsink 0 dc {values['vbsink']}
vdr drain 0 dc {values['vd']} ac 1
iout 0 out dc 0 ac 0
xcore pad out drain vb1 vb2 vbsink 0 0 vdd vdd 0 core
rpad pad 0 50
cmix out 0 {MIXER[0]:g}
rmix out 0 {MIXER[1]:g}
.control
set num_threads=1
ac lin 1 {F_RF:g} {F_RF:g}
let hg = v(xcore.gate2) / v(drain)
let hf = v(out) / v(xcore.gate2)
alter @vdr[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 {F_RF:g} {F_RF:g}
let zp = v(out)
let hg_re = real(ac1.hg)
let hg_im = imag(ac1.hg)
let hf_re = real(ac1.hf)
let hf_im = imag(ac1.hf)
let zp_re = real(zp)
let zp_im = imag(zp)
echo "hg_re = $&hg_re"
echo "hg_im = $&hg_im"
echo "hf_re = $&hf_re"
echo "hf_im = $&hf_im"
echo "zp_re = $&zp_re"
echo "zp_im = $&zp_im"
.endc
.end
"""


# TRISE WIDTH AGAINST CODE
# pulse generator and DAC on the bias block and the core, their real loads
PULSE_CIRCUIT = """
.option trtol=1 method=gear
.csparam vdd_run={vdd}
vvdd vdd 0 {vdd}
vsw sw_src 0 pwl(0 0 10n 0 10.1n {vdd})
rsw sw_src sw_en 100
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vgd guard 0 0
xdrivers sw_en en en_b vdd 0 drivers
xbias en en_b trise trise_b vb1 vb2 vbsink vdd 0 bias
xdac en en_b code0 code1 code2 code3 guard starve vdd 0 dac
xpulse en starve trise trise_b bypass bypass_b vdd 0 pulse
xcore pad out drain vb1 vb2 vbsink en_b bypass bypass_b vdd 0 core
xkeep drain en_b 0 keeper
rpad pad 0 50
cmix out 0 200f
rmix out 0 5k
cw_trise trise 0 6f
cw_triseb trise_b 0 6f
cw_bypass bypass 0 8f
cw_bypassb bypass_b 0 8f
.control
set num_threads=1
let vhalf = 0.5 * vdd_run
"""


def code_alters(code, guard):
    bits = [(code >> bit) & 1 for bit in range(4)]
    alters = [f"alter vc{bit} dc = {'$&vdd_run' if value else '0'}" for bit, value in enumerate(bits)]
    alters.append(f"alter vgd dc = {'$&vdd_run' if guard else '0'}")
    return alters


def width_deck(header, netlist, codes):
    runs = []
    for code, guard in codes:
        name = f"width_c{code}{'_guard' if guard else ''}"
        runs.append("\n".join(code_alters(code, guard) + [
            "tran 20p 90n 0 1n",
            f"meas tran {name} trig v(trise) val=$&vhalf rise=1 targ v(trise) val=$&vhalf fall=1",
            f"meas tran hold_c{code}{'_guard' if guard else ''} trig v(trise) val=$&vhalf fall=1 "
            "targ v(bypass) val=$&vhalf fall=1",
            "destroy all"]))
    return (head(header, netlist, "model fit: trise width") + PULSE_CIRCUIT + "save v(trise) v(bypass)\n"
            + "\n".join(runs) + "\n.endc\n.end\n")


# DRAIN WHEN THE SWITCHES OPEN
# the same blocks with the real trise of each code, guard off, up to DECAY_WINDOW past the
# strobe so that a late opening still shows its decay
def opening_deck(header, netlist, codes):
    stop = 10e-9 + T_STROBE + DECAY_WINDOW + 1e-9
    runs = []
    for code in codes:
        runs.append("\n".join(code_alters(code, 0) + [
            f"tran 20p {stop:g} 0 1n",
            f"wrdata opening_c{code}.txt v(sw_en) v(bypass) v(drain)",
            "destroy all"]))
    return (head(header, netlist, "model fit: drain when the switches open") + PULSE_CIRCUIT
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            + "save v(sw_en) v(bypass) v(drain)\n" + "\n".join(runs) + "\n.endc\n.end\n")


def time_to(time_s, error, level):
    """First time after which error stays at or below level."""
    above = np.nonzero(error > level)[0]
    if not len(above):
        return time_s[0]
    last = above[-1]
    if last + 1 >= len(time_s):
        raise FitError(f"the drain error never stays below {level * 1e3:.1f} mV")
    t0, t1 = time_s[last], time_s[last + 1]
    e0, e1 = error[last], error[last + 1]
    return t0 + (e0 - level) * (t1 - t0) / (e0 - e1)


def sw_start(time_s, switch, supply):
    index = np.nonzero(switch > 0.5 * supply)[0]
    if not len(index):
        raise FitError("sw_en never rises in the settling run")
    return time_s[index[0]]


def last_fall(time_s, wave, level):
    """Time of the last fall through level, None while the wave is still high at the run's end."""
    index = np.nonzero(wave > level)[0]
    if not len(index):
        raise FitError("bypass never rises in the opening run")
    if index[-1] + 1 >= len(time_s):
        return None
    return time_s[index[-1]]


def gate_error(drain_error, params, supply):
    """The model's normalised gate error behind a drain error, through its headroom tanh."""
    headroom = supply - params["vd"]
    ratio = min(drain_error / headroom, 0.999)
    return headroom * math.atanh(ratio) / (params["gm_rl"] * params["vb1"])


def opening_points(folder, codes, supply, params):
    """For each code that opens before the strobe: the model's closed time, the gate error just
    after the switches open, and the gate error's decay constant over DECAY_WINDOW after that."""
    headroom = supply - params["vd"]
    points, decays = [], []
    for code in codes:
        time_s, switch, bypass, drain = read_wave_columns(folder / f"opening_c{code}.txt", 4)
        start = sw_start(time_s, switch, supply)
        # a code whose switches are still closed at the run's end opens after the strobe
        fall = last_fall(time_s, bypass, 0.5 * supply)
        if fall is None:
            continue
        opened = fall + OPEN_SETTLE
        if opened - start > T_STROBE:
            continue
        error = drain - params["vd"]
        closed = params["w_min"] + params["w_code"] / (16 - code) + params["hold"]
        at_open = float(np.interp(opened, time_s, error))
        if OPEN_BAND[0] < at_open < OPEN_BAND[1] * headroom:
            points.append((closed, gate_error(at_open, params, supply)))
        if DECAY_BAND[0] < at_open < DECAY_BAND[1] * headroom and opened + DECAY_WINDOW <= time_s[-1]:
            later = float(np.interp(opened + DECAY_WINDOW, time_s, error))
            ratio = gate_error(at_open, params, supply) / gate_error(max(later, 1e-6), params, supply)
            if ratio > 1:
                decays.append(DECAY_WINDOW / math.log(ratio))
    return points, decays


def settling_law(points, decays):
    """tau_fast and t_lag of a gate error exp(-(closed - t_lag) / tau_fast) at the opening, by
    least squares on its logarithm, and tau_slow as the median decay after it."""
    if len(points) < 2:
        raise FitError(f"{len(points)} codes open within the fitted band, two needed")
    if not decays:
        raise FitError("no code opens with a drain error that shows its decay")
    closed = np.array([point[0] for point in points])
    logs = np.log([point[1] for point in points])
    slope, intercept = np.polyfit(closed, logs, 1)
    if slope >= 0:
        raise FitError("the gate error at the opening does not fall with the code")
    tau_fast = -1 / slope
    return tau_fast, max(intercept * tau_fast, 0.0), float(np.median(decays))


def width_law(widths):
    """w_min and w_code of width = w_min + w_code / (16 - code), least squares with neither
    below zero, the bounds that the model holds them to."""
    codes = np.array(sorted(widths))
    values = np.array([widths[code] for code in codes])
    basis = np.column_stack([np.ones(len(codes)), 1 / (16 - codes)])
    (w_min, w_code), _ = scipy.optimize.nnls(basis, values)
    fit = basis @ np.array([w_min, w_code])
    return w_min, w_code, float(np.max(np.abs(fit / values - 1)))


def guard_law(widths, w_min, w_code):
    """guard_scale of the guarded width w_min + w_code / (guard_scale (16 - code + GUARD_UNITS)),
    least squares on the currents that the widths give, and the worst relative width error."""
    codes = np.array(sorted(widths))
    values = np.array([widths[code] for code in codes])
    if np.any(values <= w_min):
        raise FitError("a guarded width is no longer than the fixed part of the DAC law")
    units = 16 - codes + GUARD_UNITS
    currents = w_code / (values - w_min)
    scale = float(np.dot(currents, units) / np.dot(units, units))
    fit = w_min + w_code / (scale * units)
    return scale, float(np.max(np.abs(fit / values - 1)))


def cubic_term(folder, params):
    """i = gm (v + a3 v^3) around the bias, from M1's transfer curve."""
    try:
        data = np.loadtxt(folder / "m1_dc.txt", skiprows=1)
    except (OSError, ValueError) as problem:
        raise FitError(f"cannot read m1_dc.txt: {problem}") from None
    volts = data[:, 0] - params["vb1"]
    coefficients = np.polyfit(volts, data[:, 1], 3)
    return coefficients[0] / coefficients[2]


def extract(small, op, wires, lg, c_wire_drain):
    """Model parameters from the small-signal blocks, with the extracted wiring added."""
    c_gd = small["c12"]
    c_c2 = small["cc2"] + wires.get("c_c2", 0.0)
    y_load = complex(MIXER[1] ** -1, OMEGA * MIXER[0])
    # gate2's load from the divider that Cc2 forms with it
    ratio = complex(small["hg_re"], small["hg_im"])
    y_gate2 = 1j * OMEGA * c_c2 * (1 / ratio - 1)
    # the follower as a real source behind real resistance, its gain set to give the measured
    # loaded gain, which holds the wiring on the output
    z_out = 1 / (1 / complex(small["zp_re"], small["zp_im"]) - y_load)
    loaded = abs(complex(small["hf_re"], small["hf_im"]))
    r_out = z_out.real
    params = {
        "lg": lg,
        "c_in": small["cin"] + wires.get("c_in", 0.0),
        "c_pad": wires.get("c_pad", 0.0),
        "gm": math.hypot(small["gm_re"], small["gm_im"] + OMEGA * c_gd),
        "gds": small["gds"],
        "c_gd": c_gd,
        "c_gs": small["c11"] - c_gd + small["csw1"] + wires.get("c_gs", 0.0),
        "c_f": small["cf"] + wires.get("c_f", 0.0),
        "c_d": small["c22"] - c_gd + small["cl"] + wires.get("c_d", 0.0) + c_wire_drain,
        "r_l": 1 / small["gl"],
        "r_b1": 1 / small["gsw1"],
        "r_cmp": small["rcd"],
        "c_cmp": small["ccd"],
        "c_c2": c_c2,
        "c_g2": y_gate2.imag / OMEGA,
        "r_b2": 1 / small["gsw2"],
        "g_on1": small["gon1"],
        "g_on2": small["gon2"],
        "a_f": loaded * abs(1 + r_out * y_load),
        "r_out": r_out,
        "c_out": 0.0,
        "vb1": op["vb1"],
        "vd": op["vd"],
        "vout": op["vout"],
        "delta": op["delta"],
    }
    params["gm_rl"] = params["gm"] / (params["gds"] + 1 / params["r_l"])
    return params


def model_card(params, corner):
    order = ["lg", "c_in", "c_pad", "gm", "a3", "gds", "c_gs", "c_gd", "c_f", "c_d", "r_l", "r_b1",
             "r_cmp", "c_cmp", "c_c2", "c_g2", "r_b2", "g_on1", "g_on2", "a_f", "r_out", "c_out", "vb1", "vd", "vout",
             "delta", "gm_rl", "w_min", "w_code", "guard_scale", "guard_units", "hold", "tau_fast", "t_lag",
             "tau_slow"]
    lines = [f"* komgatelna model parameters fitted at {corner}", ".model komgatelna komgatelna_model"]
    lines += [f"+ {name}={params[name]:.6g}" for name in order]
    return "\n".join(lines) + "\n"


# MODEL RUNS
# .ac on state, then one slot at code 8: the comparator strobed at t_strobe
def model_deck(header_vdd, card):
    return f"""model fit: the Verilog-A model, ac and one slot
.include {card}
vvdd vdd 0 {header_vdd:g}
vsw sw_src 0 dc {header_vdd:g} pwl(0 0 10n 0 10.1n {header_vdd:g} 160n {header_vdd:g} 160.1n 0)
rsw sw_src sw_en 100
vrep rep_en 0 dc {header_vdd:g}
vstb strobe 0 pwl(0 0 {10e-9 + T_STROBE:g} 0 {10.1e-9 + T_STROBE:g} {header_vdd:g} {20e-9 + T_STROBE:g} {header_vdd:g} {20.1e-9 + T_STROBE:g} 0)
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {header_vdd:g}
vgd guard 0 0
vrf rf_src 0 dc 0 ac 2
rrf rf_src rf_in 50
nafe rf_in rf_out sw_en rep_en strobe code0 code1 code2 code3 guard pass vdd 0 komgatelna
cmix rf_out 0 200f
rmix rf_out 0 5k
.control
pre_osdi {OSDI}
set num_threads=1
ac lin 1 {F_RF:g} {F_RF:g}
let gv_db = db(v(rf_out))
echo "gv_db = $&gv_db"
alter vrf ac = 0
tran 50p 200n
set wr_singlescale
set wr_vecnames
option numdgt=10
let sw = v(sw_en)
let out = v(rf_out)
let pass = v(pass)
wrdata model_slot.txt sw out pass
.endc
.end
"""


def slot_figures(folder, supply, vout):
    """Settle time at code 8, None when the output is still outside its band as the slot ends,
    and the comparator's decision."""
    time_s, switch, out, passed = read_wave_columns(folder / "model_slot.txt", 4)
    start = sw_start(time_s, switch, supply)
    keep = (time_s >= start) & (time_s < start + 140e-9)
    try:
        settle = time_to(time_s[keep], np.abs(out[keep] - vout), 0.015) - start
    except FitError:
        settle = None
    read = np.interp(start + 40e-9, time_s, passed)
    return settle, int(read > 0.5 * supply)


def read_wave_columns(path, count):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as problem:
        raise FitError(f"cannot read {path}: {problem}") from None
    if data.ndim != 2 or data.shape[1] != count or len(data) < 20:
        raise FitError(f"{path}: garbled data")
    return [data[:, index] for index in range(count)]


def needed_code(params, supply=None):
    """Least code whose drain error at the strobe is within delta, by the model's own law; 16 for
    none. Without the supply the drain error is taken as small."""
    gain = params["gm_rl"] * params["vb1"]
    lag = params.get("t_lag", 0.0)
    for code in range(16):
        closed = min(params["w_min"] + params["w_code"] / (16 - code) + params["hold"], T_STROBE)
        exponent = max(closed - lag, 0.0) / params["tau_fast"] + (T_STROBE - closed) / params["tau_slow"]
        error = gain * math.exp(-exponent)
        if supply is not None:
            headroom = supply - params["vd"]
            error = headroom * math.tanh(error / headroom)
        if error <= params["delta"]:
            return code
    return 16


def main():
    started = time.process_time()
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    except KeyError as error:
        print(f"model: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        if not OSDI.exists():
            raise FitError(f"{OSDI} is missing; run make model")
        try:
            netlist_text = pathlib.Path(netlist).read_text()
        except OSError as error:
            raise FitError(f"cannot read {netlist}: {error}") from None
        lg, c_wire_drain = afe_values()
        # BSIM4 stops on a fatal check at the ff corners without the HSPICE behaviour
        init = folder / ".spiceinit"
        if not init.exists():
            init.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")

        # BLOCKS
        op = simulate(folder, "bias.sp", bias_deck(header, netlist),
                      ("vb1", "vb2", "vbsink", "vd", "vout", "delta", "supply"))
        supply = op["supply"]
        small = simulate(folder, "small.sp", small_signal_deck(header, netlist, op),
                         ("gm_re", "c11", "c12", "c22", "gl", "cin", "gsw1", "gsw2", "gon1", "gon2", "rcd"))
        small.update(simulate(folder, "buffer.sp", buffer_deck(header, netlist, op),
                              ("hg_re", "hf_re", "zp_re")))
        params = extract(small, op, wiring(netlist_text), lg, c_wire_drain)
        params["a3"] = cubic_term(folder, params)
        codes = [(code, 0) for code in WIDTH_CODES] + [(code, 1) for code in GUARD_CODES]
        found = simulate(folder, "width.sp", width_deck(header, netlist, codes),
                         [f"width_c{code}{'_guard' if guard else ''}" for code, guard in codes])
        widths = {code: found[f"width_c{code}"] for code in WIDTH_CODES}
        params["w_min"], params["w_code"], law_error = width_law(widths)
        guarded = {code: found[f"width_c{code}_guard"] for code in GUARD_CODES}
        params["guard_scale"], guard_error = guard_law(guarded, params["w_min"], params["w_code"])
        params["guard_units"] = GUARD_UNITS
        params["hold"] = found["hold_c8"]
        simulate(folder, "opening.sp", opening_deck(header, netlist, OPENING_CODES))
        points, decays = opening_points(folder, OPENING_CODES, supply, params)
        params["tau_fast"], params["t_lag"], params["tau_slow"] = settling_law(points, decays)

        # MODEL AGAINST THE TRANSISTORS
        card = folder / "model_card.sp"
        card.write_text(model_card(params, corner))
        model = simulate(folder, "model.sp", model_deck(supply, card), ("gv_db",))
        settle, passed = slot_figures(folder, supply, params["vout"])
        given = subcircuits(netlist_text)
        afe = simulate(folder, "afe_ac.sp", compose(ROOT / "benches" / "ac.sp", header, netlist, {},
                                                    given=given), ("gv_db",))
    except (FitError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    width_8 = params["w_min"] + params["w_code"] / 8
    print(f"gain_err_db = {abs(model['gv_db'] - afe['gv_db']):.4g}")
    print(f"gv_db = {model['gv_db']:.4g}")
    print(f"afe_gv_db = {afe['gv_db']:.4g}")
    print(f"width_c8_ns = {width_8 * 1e9:.4g}")
    print(f"width_c8_block_ns = {widths[8] * 1e9:.4g}")
    print(f"width_law_err_pct = {law_error * 100:.3g}")
    print(f"guard_scale = {params['guard_scale']:.4g}")
    print(f"guard_law_err_pct = {guard_error * 100:.3g}")
    print(f"hold_ns = {params['hold'] * 1e9:.4g}")
    print(f"tau_fast_ns = {params['tau_fast'] * 1e9:.4g}")
    print(f"t_lag_ns = {params['t_lag'] * 1e9:.4g}")
    print(f"tau_slow_ns = {params['tau_slow'] * 1e9:.4g}")
    print(f"opening_points = {len(points)}")
    print(f"delta_mv = {params['delta'] * 1e3:.4g}")
    print(f"needed_code = {needed_code(params, supply)}")
    if settle is not None:
        print(f"settle_c8_ns = {settle * 1e9:.4g}")
    print(f"pass_c8 = {passed}")
    print(f"fit_cpu_s = {time.process_time() - started + cpu_of_children():.3g}")
    return 0


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    sys.exit(main())
