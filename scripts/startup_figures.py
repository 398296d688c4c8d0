#!/usr/bin/env python3

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_io  # noqa: E402
from bench_io import crossings  # noqa: E402

COLUMNS = ("time", "v(vdd)", "v(sw_en)", "v(en)", "v(en_b)", "v(trise)", "v(trise_b)", "v(bypass)",
           "v(bypass_b)", "v(xbias.vrs)", "v(vb1)", "v(vb2)", "v(vbsink)", "v(xcore.gate1)",
           "v(xcore.gate2)", "v(xcore.xbuf.sgate)")
CASES = ("powerup", "slot1", "slot2", "slot3", "slot4", "probe1", "probe2", "probe3", "probe4",
         "slot5", "slot6")
LONG_SLOTS = (0, 1, 2, 3, 8)  # slots 1 to 5 among the gated slots run the long code
PROBES = (4, 5, 6, 7)         # the probe slots, whose codes halve towards the strobe code
TOLERANCE = 0.02      # reference current band, fraction of final
FINAL_WINDOW = 20e-9  # final value is the mean over the last 20 ns before en falls
GUARD = 1e-9          # the window ends this long before en falls, when the header starts to open
HOLD = 2e-9           # gate errors are read from this long after bypass falls, once the switches are open
AVERAGE = 2e-9        # and averaged over this long, past the ringing of the input network
STROBE = 15e-9        # comparator strobe after sw_en rises
BOOST_END = 0.5e-9    # a line's boost offset is its mean over the 1 ns that ends this long
BOOST_WINDOW = 1e-9   # before trise falls, clear of the switch edge
HEADER_ON = 0.1       # en_b below this fraction of the supply turns the headers on
GATES = (("gate1", "v(xcore.gate1)", "v(vb1)"), ("gate2", "v(xcore.gate2)", "v(vb2)"),
         ("sink", "v(xcore.xbuf.sgate)", "v(vbsink)"))
LINES = (("vb1", "v(vb1)"), ("vb2", "v(vb2)"), ("vbsink", "v(vbsink)"))
# the extracted core is flat, so its inner nets come back as xcore.xbuf_sgate
FLAT_NAMES = {"v(xcore.xbuf_sgate)": "v(xcore.xbuf.sgate)"}


class FigureError(Exception):
    pass


def read_probes(path):
    """The deck's strobe lead (ns), its probe slots as (code, lead in ns) and the code it chose."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as problem:
        raise FigureError(f"cannot read {path}: {problem}") from problem
    lead, probes, chosen = None, [], None
    try:
        for line in lines:
            words = line.replace("=", " ").split()
            if not words:
                continue
            if words[0] == "strobe_lead_ns":
                lead = float(words[1])
            elif words[0] == "probe":
                probes.append((int(float(words[1])), float(words[2])))
            elif words[0] == "code_strobe":
                chosen = int(float(words[1]))
    except (IndexError, ValueError) as problem:
        raise FigureError(f"{path}: garbled line ({problem})") from problem
    if lead is None or chosen is None or len(probes) != len(PROBES):
        raise FigureError(f"{path}: needs strobe_lead_ns, {len(PROBES)} probe lines and code_strobe")
    return lead, probes, chosen


def strobe_code(probes, lead):
    """The longest probed code whose bypass ends at least lead before the strobe, 0 when none does.
    The probes add one bit each, from the top, so the passing codes rise and the last is the longest."""
    found, bit = 0, 8
    for code, margin in probes:
        if code != found + bit:
            raise FigureError(f"probe of code {code} where the halving search tries {found + bit}")
        if margin >= lead:
            found = code
        bit //= 2
    return found


def read_waves(path):
    header, data = bench_io.read_table(path, FigureError)
    header = [FLAT_NAMES.get(name, name) for name in header]
    if header != list(COLUMNS):
        raise FigureError(f"{path}: columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    data = bench_io.merge_time_stamps(data, path, FigureError)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def settle_time(time, wave, start, stop):
    """Time after start at which wave enters and stays within TOLERANCE of its final value."""
    window = (time >= start) & (time <= stop)
    final_window = window & (time >= stop - FINAL_WINDOW)
    if final_window.sum() < 2:
        raise FigureError(f"window {start:.3g} to {stop:.3g} s holds too few points")
    final = wave[final_window].mean()
    if final <= 0:
        raise FigureError(f"reference current is not positive at {stop:.3g} s")
    outside = np.nonzero(window & (np.abs(wave - final) > TOLERANCE * final))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > stop:
        raise FigureError(f"reference current never settles in the window ending at {stop:.3g} s")
    # interpolate where the deviation crosses the band edge
    excess = np.abs(wave[last:last + 2] - final) - TOLERANCE * final
    crossing = time[last] + excess[0] / (excess[0] - excess[1]) * (time[last + 1] - time[last])
    return crossing - start, final


def one_edge(time, wave, level, rising, start, stop, what):
    """The single crossing of level in [start, stop]."""
    found = crossings(time, wave, level, rising)
    found = found[(found > start) & (found < stop)]
    if found.size != 1:
        direction = "rise" if rising else "fall"
        raise FigureError(f"expected one {what} {direction} in the slot at {start:.3g} s, found {found.size}")
    return found[0]


def mean_over(time, wave, start, length):
    """Mean of wave over [start, start + length], by the trapezoid rule on the simulator's points."""
    inside = (time > start) & (time < start + length)
    points = np.concatenate(([start], time[inside], [start + length]))
    values = np.interp(points, time, wave)
    return np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / length


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def figures(waves):
    time = waves["time"]
    supply = waves["v(vdd)"]
    full = supply.max()
    half = full / 2

    # case windows: supply at 99% with en high, then each en pulse
    ramp_end = time[np.argmax(supply >= 0.99 * full)]
    en_rise = crossings(time, waves["v(en)"], half, rising=True)
    en_fall = crossings(time, waves["v(en)"], half, rising=False)
    en_rise = en_rise[en_rise > ramp_end]
    starts = [ramp_end] + list(en_rise)
    stops = [en_fall[en_fall > start][0] - GUARD if np.any(en_fall > start) else None for start in starts]
    if len(starts) != len(CASES) or None in stops:
        raise FigureError(f"found {len(starts)} complete cases, expected {len(CASES)}")

    result = {}
    for name, start, stop in zip(CASES, starts, stops):
        settle, _ = settle_time(time, waves["v(xbias.vrs)"], start, stop)
        result[f"settle_{name}_ns"] = settle * 1e9
    result["settle_ns"] = max(result[f"settle_{name}_ns"] for name in CASES)

    # each slot from sw_en rising to en falling
    sw_rise = crossings(time, waves["v(sw_en)"], half, rising=True)
    sw_rise = sw_rise[sw_rise > ramp_end]
    if sw_rise.size != len(CASES) - 1:
        raise FigureError(f"found {sw_rise.size} sw_en pulses after power-up, expected {len(CASES) - 1}")
    slots = list(zip(sw_rise, starts[1:], stops[1:]))

    header_on, trise_skew, bypass_skew, holds = [], [], [], []
    edges = []
    for switch, start, stop in slots:
        header_on.append(one_edge(time, waves["v(en_b)"], HEADER_ON * full, False, switch, stop, "en_b") - switch)
        edge = {}
        for name in ("trise", "bypass"):
            edge[name] = (one_edge(time, waves[f"v({name})"], half, True, start, stop, name),
                          one_edge(time, waves[f"v({name})"], half, False, start, stop, name))
            edge[name + "_b"] = (one_edge(time, waves[f"v({name}_b)"], half, False, start, stop, name + "_b"),
                                 one_edge(time, waves[f"v({name}_b)"], half, True, start, stop, name + "_b"))
        trise_skew += [edge["trise_b"][0] - edge["trise"][0], edge["trise_b"][1] - edge["trise"][1]]
        bypass_skew += [edge["bypass_b"][0] - edge["bypass"][0], edge["bypass_b"][1] - edge["bypass"][1]]
        holds.append(edge["bypass"][1] - edge["trise"][1])
        edges.append(edge)
    result["header_on_ns"] = max(header_on) * 1e9
    result["trise_skew_ps"] = worst(trise_skew) * 1e12
    result["bypass_skew_ps"] = worst(bypass_skew) * 1e12
    result["edge_skew_ps"] = max(abs(result["trise_skew_ps"]), abs(result["bypass_skew_ps"]))
    result["bypass_hold_ns"] = min(holds) * 1e9

    # gate errors once the switches are open, worst of the long-code slots, and at the strobe of slot 6
    for label, gate, bias in GATES:
        errors = []
        for index in LONG_SLOTS:
            (switch, start, stop), edge = slots[index], edges[index]
            final = waves[bias][(time >= stop - FINAL_WINDOW) & (time <= stop)].mean()
            errors.append(mean_over(time, waves[gate], edge["bypass"][1] + HOLD, AVERAGE) - final)
        result[f"{label}_err_mv"] = worst(errors) * 1e3
    # the lines while the boost copies still drive them: their mismatch shows here
    for label, line in LINES:
        offsets = []
        for index in LONG_SLOTS:
            (switch, start, stop), edge = slots[index], edges[index]
            final = waves[line][(time >= stop - FINAL_WINDOW) & (time <= stop)].mean()
            begin = edge["trise"][1] - BOOST_END - BOOST_WINDOW
            offsets.append(mean_over(time, waves[line], begin, BOOST_WINDOW) - final)
        result[f"{label}_boost_mv"] = worst(offsets) * 1e3
    switch, start, stop = slots[-1]
    if edges[-1]["bypass"][1] >= switch + STROBE:
        raise FigureError(f"bypass is still high at the strobe of the slot at {start:.3g} s")
    result["strobe_after_bypass_ns"] = (switch + STROBE - edges[-1]["bypass"][1]) * 1e9
    for label, gate, bias in GATES[:2]:
        final = waves[bias][(time >= stop - FINAL_WINDOW) & (time <= stop)].mean()
        strobe = mean_over(time, waves[gate], switch + STROBE - AVERAGE / 2, AVERAGE)
        result[f"{label}_strobe_mv"] = (strobe - final) * 1e3
    return result


def strobe_figures(result, path):
    """code_strobe from the deck, checked against its own probe slots."""
    lead, probes, chosen = read_probes(path)
    expected = strobe_code(probes, lead)
    if chosen != expected:
        raise FigureError(f"the deck ran code {chosen} in slot 6, its probes give {expected}")
    result["code_strobe"] = chosen
    result["strobe_lead_ns"] = lead
    return result


def main(argv):
    def compute(folder):
        return strobe_figures(figures(read_waves(folder / "startup.dat")), folder / "strobe_probes.txt")

    return bench_io.run_post("startup_figures", compute, FigureError, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
