import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(HERE), "scripts")
sys.path.insert(0, SCRIPTS)

import startup_figures as sf  # noqa: E402

VDD = 1.8
FINAL = 0.075
RAMP_END = 1e-6
POWERED = 0.99e-6  # supply at 99%, where the power-up case starts
SLOTS = (1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 3.5e-6, 4.0e-6, 4.5e-6, 5.0e-6, 6.0e-6, 6.5e-6)
ON = 150e-9
EDGE = 0.1e-9      # every logic edge is a 0.1 ns ramp, so its half-supply crossing is 0.05 ns in
EN_DELAY = 0.2e-9  # en follows sw_en
TRISE_RISE = 0.8e-9
BYPASS_RISE = 0.9e-9
LINES = {"gate1": ("v(xcore.gate1)", "v(vb1)", 0.79), "gate2": ("v(xcore.gate2)", "v(vb2)", 1.2),
         "sink": ("v(xcore.xbuf.sgate)", "v(vbsink)", 0.82)}
DECOY = 30e-3      # gate error until 1.5 ns after bypass falls
TAIL = 0.3e-3      # gate error from 4.5 ns after bypass falls to the end of the slot
RING = 2e-3        # 2.5 GHz ringing on the gates while the error is read
EARLY = 10e-3      # bias lines sit this high until 21.5 ns before en falls,
TILT = 1e-3        # then this high and as low again in two 10 ns halves,
SLOPE = 4e-3       # a line's boost offset ramps by this much a ns about its value
DROOP = -5e-3      # and this low in the last 1 ns, as the headers open


def ringing(since):
    """Whole periods over a 2 ns window average to nothing; a point or a 1 ns window does not."""
    return RING * np.sin(2 * np.pi * 2.5e9 * since + np.pi / 4)


def slot_plan(**changes):
    """Per-slot timing and errors; every list has one entry a slot: slots 1 to 4, the four probe
    slots, slot 5 and slot 6. The probe slots carry 40 mV errors that no long-code row may take."""
    plan = {
        "taus": [0.5e-9, 1e-9, 2e-9, 1.5e-9, 1e-9, 0.9e-9, 1.1e-9, 1.3e-9, 0.7e-9, 0.8e-9, 1.2e-9],
        "header": [0.30e-9, 0.25e-9, 0.41e-9, 0.30e-9, 0.31e-9, 0.26e-9, 0.33e-9, 0.29e-9, 0.35e-9, 0.28e-9],
        "trise_fall": [12.0e-9, 12.1e-9, 12.0e-9, 11.9e-9, 4.0e-9, 7.0e-9, 9.0e-9, 8.0e-9, 12.2e-9, 5.0e-9],
        "bypass_fall": [16.6e-9, 16.5e-9, 16.7e-9, 16.2e-9, 8.5e-9, 11.5e-9, 13.5e-9, 12.5e-9, 16.9e-9, 9.5e-9],
        "trise_b_start": [5e-12, -8e-12, 3e-12, 12e-12, 1e-12, 2e-12, -1e-12, 0.0, -4e-12, 6e-12],
        "trise_b_end": [-2e-12, 9e-12, -31e-12, 4e-12, 3e-12, -5e-12, 2e-12, 1e-12, 20e-12, -7e-12],
        "bypass_b_start": [14e-12, -3e-12, 7e-12, 1e-12, 2e-12, 0.0, 3e-12, -2e-12, -9e-12, 2e-12],
        "bypass_b_end": [-6e-12, 11e-12, 4e-12, -17e-12, 1e-12, 2e-12, -1e-12, 5e-12, 8e-12, 10e-12],
        "gate1": [1e-3, -3e-3, 2e-3, 0.5e-3, 40e-3, 40e-3, 40e-3, 40e-3, -1e-3, 40e-3],
        "gate2": [2e-3, 1e-3, -1e-3, 5e-3, -40e-3, -40e-3, -40e-3, -40e-3, 0.0, -40e-3],
        "sink": [-0.5e-3, 0.8e-3, -2.5e-3, 0.1e-3, 40e-3, 40e-3, 40e-3, 40e-3, 3.0e-3, 40e-3],
        "strobe": {"gate1": -1.7e-3, "gate2": 4.2e-3},
        "vb1": [-2e-3, 3.5e-3, 1e-3, -0.5e-3, 20e-3, 20e-3, 20e-3, 20e-3, 0.0, 20e-3],
        "vb2": [4e-3, -1e-3, -6e-3, 2e-3, 20e-3, 20e-3, 20e-3, 20e-3, 1e-3, 20e-3],
        "vbsink": [1e-3, 2e-3, -1e-3, 0.5e-3, 20e-3, 20e-3, 20e-3, 20e-3, -7e-3, 20e-3],
    }
    plan.update(changes)
    return plan


# the probes of a run that found code 11: 8 and 10 pass, 12 fails, 11 passes
PROBES = [(8, 6.5), (12, 1.2), (10, 3.9), (11, 2.6)]


def probe_text(probes=PROBES, lead=2.0, chosen=11):
    lines = [f"strobe_lead_ns = {lead:g}"] + [f"probe {code} {margin:g}" for code, margin in probes]
    return "\n".join(lines + [f"code_strobe = {chosen}"]) + "\n"


def step(points, at, low, high, rising=True):
    """Breakpoints of one ramp from low to high (or back) starting at `at`."""
    first, second = (low, high) if rising else (high, low)
    points += [(at, first), (at + EDGE, second)]


def wave(time, points, before=0.0):
    points = sorted(points)
    return np.interp(time, [p[0] for p in points], [p[1] for p in points], left=before)


def startup_waves(plan=None, slots=SLOTS):
    plan = plan or slot_plan()
    starts = slots
    pieces = [np.arange(0, slots[-1] + 0.7e-6, 5e-9), np.arange(0.98e-6, 1.2e-6, 0.1e-9)]
    for start in starts:
        pieces.append(start + np.arange(-2e-9, 40e-9, 0.01e-9))
        pieces.append(start + np.arange(40e-9, ON + 5e-9, 0.1e-9))
    time = np.unique(np.concatenate(pieces))

    vdd = np.clip(time / RAMP_END, 0, 1) * VDD
    sw_points, en_points, enb_points = [(0, 0.0)], [(0, 0.0)], [(0, 0.0)]
    sw_points += [(RAMP_END, VDD), (RAMP_END + ON, VDD), (RAMP_END + ON + EDGE, 0.0)]
    en_points += [(RAMP_END, VDD), (RAMP_END + ON, VDD), (RAMP_END + ON + EDGE, 0.0)]
    enb_points += [(RAMP_END + ON, 0.0), (RAMP_END + ON + EDGE, VDD)]
    traces = {name: [(0, 0.0)] for name in ("trise", "bypass")}
    traces.update({name: [(0, VDD)] for name in ("trise_b", "bypass_b")})
    for index, start in enumerate(starts):
        step(sw_points, start, 0, VDD)
        step(sw_points, start + ON, 0, VDD, rising=False)
        step(en_points, start + EN_DELAY, 0, VDD)
        step(en_points, start + ON + EN_DELAY, 0, VDD, rising=False)
        enb_points += [(start + plan["header"][index], VDD), (start + plan["header"][index] + 1e-9, 0.0)]
        step(enb_points, start + ON + EN_DELAY, 0, VDD)
        for name, rise, fall in (("trise", TRISE_RISE, plan["trise_fall"][index]),
                                 ("bypass", BYPASS_RISE, plan["bypass_fall"][index])):
            step(traces[name], start + rise, 0, VDD)
            step(traces[name], start + fall, 0, VDD, rising=False)
            step(traces[name + "_b"], start + rise + plan[name + "_b_start"][index], 0, VDD, rising=False)
            step(traces[name + "_b"], start + fall + plan[name + "_b_end"][index], 0, VDD)
    sw_en = wave(time, sw_points)
    en = wave(time, en_points)
    en_b = np.where(time < RAMP_END + ON, vdd * 0, wave(time, enb_points))
    signals = {name: wave(time, points) for name, points in traces.items()}
    signals["trise_b"] = np.where(time < 1.2e-6, vdd, signals["trise_b"])
    signals["bypass_b"] = np.where(time < 1.2e-6, vdd, signals["bypass_b"])

    vrs = np.where(time < RAMP_END + ON,
                   FINAL * (1 - np.exp(-np.clip(time - POWERED, 0, None) / plan["taus"][0])), 0.0)
    lines = {bias: np.zeros_like(time) for _, bias, _ in LINES.values()}
    gates = {gate: np.zeros_like(time) for gate, _, _ in LINES.values()}
    for index, start in enumerate(starts):
        local = time - start - EN_DELAY - EDGE / 2
        on = (local >= 0) & (local < ON)
        vrs[on] = FINAL * (1 - np.exp(-local[on] / plan["taus"][index + 1]))
        since = time - start - plan["bypass_fall"][index] - EDGE / 2
        boost = time - start - plan["trise_fall"][index] - EDGE / 2 + 1e-9
        for label, (gate, bias, level) in LINES.items():
            shift = np.select([local < ON - 21.5e-9, local < ON - 11e-9, local < ON - 1e-9],
                              [EARLY, TILT, -TILT], DROOP)
            offset = plan[bias[2:-1]][index] + SLOPE * boost / 1e-9
            shift = np.where(np.abs(boost) <= 0.6e-9, offset, shift)
            lines[bias][on] = level + shift[on]
            error = np.where(since < 1.5e-9, DECOY, np.where(since < 4.5e-9, plan[label][index], TAIL))
            ring = np.where((since >= 1.5e-9) & (since < 4.5e-9), ringing(since - 2e-9), 0.0)
            if index == len(starts) - 1 and label in plan["strobe"]:
                strobe = time - start - EDGE / 2 - sf.STROBE
                error = np.where(np.abs(strobe) <= 1e-9, plan["strobe"][label], error)
                ring = np.where(np.abs(strobe) <= 1e-9, ringing(strobe + 1e-9), ring)
            gates[gate][on] = level + error[on] + ring[on]
    columns = [time, vdd, sw_en, en, en_b, signals["trise"], signals["trise_b"], signals["bypass"],
               signals["bypass_b"], vrs, lines["v(vb1)"], lines["v(vb2)"], lines["v(vbsink)"],
               gates["v(xcore.gate1)"], gates["v(xcore.gate2)"], gates["v(xcore.xbuf.sgate)"]]
    return np.column_stack(columns)


def as_waves(data):
    return {name: data[:, index] for index, name in enumerate(sf.COLUMNS)}


def write_waves(folder, data, probes=None):
    path = folder / "startup.dat"
    np.savetxt(path, data, fmt="%.12e", header=" ".join(sf.COLUMNS), comments="")
    (folder / "strobe_probes.txt").write_text(probes if probes is not None else probe_text())
    return path


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "startup_figures.py"), str(folder)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def result():
    return sf.figures(as_waves(startup_waves()))


@pytest.mark.parametrize("taus", [(0.5e-9, 1e-9, 2e-9, 1.5e-9, 1e-9, 0.9e-9, 1.1e-9, 1.3e-9, 0.7e-9, 0.8e-9, 1.2e-9),
                                  (0.5e-9, 0.8e-9, 1e-9, 1.5e-9, 1e-9, 0.6e-9, 0.7e-9, 0.9e-9, 0.5e-9, 1.2e-9, 2e-9)])
def test_known_settle_times_and_the_latest(taus):
    result = sf.figures(as_waves(startup_waves(slot_plan(taus=list(taus)))))
    expected = [tau * np.log(1 / 0.02) * 1e9 for tau in taus]
    for name, value in zip(sf.CASES, expected):
        assert result[f"settle_{name}_ns"] == pytest.approx(value, abs=0.05)
    assert result["settle_ns"] == pytest.approx(max(expected), abs=0.05)


def test_header_on_is_the_latest_en_b_fall_from_sw_en(result):
    # en_b ramps down over 1 ns from 0.41 ns after sw_en starts to rise; sw_en crosses half
    # supply 0.05 ns in and en_b crosses 10% 0.9 ns in
    assert result["header_on_ns"] == pytest.approx(0.41 + 0.9 - 0.05, abs=1e-4)


def test_skews_keep_the_worst_edge_and_its_sign(result):
    assert result["trise_skew_ps"] == pytest.approx(-31.0, abs=0.01)
    assert result["bypass_skew_ps"] == pytest.approx(-17.0, abs=0.01)
    assert result["edge_skew_ps"] == pytest.approx(31.0, abs=0.01)


def test_edge_skew_takes_the_larger_pair():
    plan = slot_plan(bypass_b_start=[14e-12, -3e-12, 7e-12, 1e-12, 2e-12, 0.0, 3e-12, -2e-12, -9e-12, 42e-12])
    result = sf.figures(as_waves(startup_waves(plan)))
    assert result["bypass_skew_ps"] == pytest.approx(42.0, abs=0.01)
    assert result["edge_skew_ps"] == pytest.approx(42.0, abs=0.01)


def test_bypass_hold_is_the_shortest(result):
    assert result["bypass_hold_ns"] == pytest.approx(4.3, abs=1e-4)


def test_gate_errors_after_the_bypass_worst_long_slot(result):
    # the probe slots and slot 6 carry 40 mV errors of their own, which the long-code rows leave out
    assert result["gate1_err_mv"] == pytest.approx(-3.0, abs=0.02)
    assert result["gate2_err_mv"] == pytest.approx(5.0, abs=0.02)
    assert result["sink_err_mv"] == pytest.approx(3.0, abs=0.02)


def test_gate_errors_in_the_other_order():
    plan = slot_plan(gate1=[-1e-3, 0.5e-3, 2.5e-3, -0.4e-3, -40e-3, -40e-3, -40e-3, -40e-3, 1e-3, -40e-3],
                     gate2=[0.0, -4e-3, 1e-3, 2e-3, 40e-3, 40e-3, 40e-3, 40e-3, 3e-3, 40e-3])
    result = sf.figures(as_waves(startup_waves(plan)))
    assert result["gate1_err_mv"] == pytest.approx(2.5, abs=0.02)
    assert result["gate2_err_mv"] == pytest.approx(-4.0, abs=0.02)


def test_line_offsets_at_the_end_of_the_boost(result):
    # the probe slots and slot 6 carry 20 mV offsets of their own, which the long-code figures leave out
    assert result["vb1_boost_mv"] == pytest.approx(3.5, abs=0.02)
    assert result["vb2_boost_mv"] == pytest.approx(-6.0, abs=0.02)
    assert result["vbsink_boost_mv"] == pytest.approx(-7.0, abs=0.02)


def test_strobe_errors_in_slot_6(result):
    assert result["gate1_strobe_mv"] == pytest.approx(-1.7, abs=0.02)
    assert result["gate2_strobe_mv"] == pytest.approx(4.2, abs=0.02)
    assert result["strobe_after_bypass_ns"] == pytest.approx(15 - 9.5, abs=1e-4)


def test_bypass_past_the_strobe_fails():
    plan = slot_plan(bypass_fall=[16.6e-9, 16.5e-9, 16.7e-9, 16.2e-9, 8.5e-9, 11.5e-9, 13.5e-9, 12.5e-9, 16.9e-9, 15.5e-9])
    with pytest.raises(sf.FigureError, match="still high at the strobe"):
        sf.figures(as_waves(startup_waves(plan)))


def test_prints_figures(tmp_path):
    write_waves(tmp_path, startup_waves())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(2e-9 * np.log(1 / 0.02) * 1e9, abs=0.05)
    assert float(printed["gate2_err_mv"]) == pytest.approx(5.0, abs=0.02)
    assert printed["code_strobe"] == "11"
    assert float(printed["strobe_lead_ns"]) == pytest.approx(2.0)


@pytest.mark.parametrize("probes, lead, found", [
    (PROBES, 2.0, 11),
    ([(8, 6.5), (12, 1.2), (10, 3.9), (11, 1.9)], 2.0, 10),
    ([(8, 6.5), (12, 3.0), (14, 2.1), (15, -4.0)], 2.0, 14),
    ([(8, 1.5), (4, 1.0), (2, 0.5), (1, 0.2)], 2.0, 0),
    ([(8, 6.5), (12, 3.0), (14, -1.0), (13, 1.5)], 1.0, 13),
])
def test_strobe_code_is_the_longest_passing_probe(probes, lead, found):
    assert sf.strobe_code(probes, lead) == found


def test_strobe_code_refuses_probes_out_of_the_halving_order():
    with pytest.raises(sf.FigureError, match="halving"):
        sf.strobe_code([(8, 6.5), (10, 3.9), (12, 1.2), (11, 2.6)], 2.0)


def test_reads_the_probe_file(tmp_path):
    path = tmp_path / "strobe_probes.txt"
    path.write_text(probe_text())
    assert sf.read_probes(path) == (2.0, PROBES, 11)


@pytest.mark.parametrize("text", [probe_text(probes=PROBES[:3]), "strobe_lead_ns = 2\n",
                                  probe_text().replace("probe 12 1.2", "probe twelve 1.2")])
def test_incomplete_probe_file_fails(tmp_path, text):
    path = tmp_path / "strobe_probes.txt"
    path.write_text(text)
    with pytest.raises(sf.FigureError):
        sf.read_probes(path)


def test_strobe_code_other_than_the_probes_give_fails(tmp_path):
    write_waves(tmp_path, startup_waves(), probes=probe_text(chosen=10))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "its probes give 11" in done.stderr


def test_missing_probe_file_fails(tmp_path):
    write_waves(tmp_path, startup_waves())
    (tmp_path / "strobe_probes.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "strobe_probes.txt" in done.stderr


def test_reads_the_flat_sink_gate_of_the_extracted_core(tmp_path):
    path = write_waves(tmp_path, startup_waves())
    text = path.read_text().replace("v(xcore.xbuf.sgate)", "v(xcore.xbuf_sgate)", 1)
    path.write_text(text)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["gate2_err_mv"]) == pytest.approx(5.0, abs=0.02)


def test_unknown_column_fails(tmp_path):
    path = write_waves(tmp_path, startup_waves())
    text = path.read_text().replace("v(xcore.xbuf.sgate)", "v(xcore.xbuf_ftop)", 1)
    path.write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_missing_input_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_garbled_input_fails(tmp_path):
    path = write_waves(tmp_path, startup_waves())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_slot_fails():
    plan = slot_plan()
    with pytest.raises(sf.FigureError, match="complete cases"):
        sf.figures(as_waves(startup_waves(plan, slots=SLOTS[:9])))


def test_current_that_never_settles_fails():
    plan = slot_plan(taus=[1e-9, 1e-9, 400e-9] + [1e-9] * 8)
    with pytest.raises(sf.FigureError):
        sf.figures(as_waves(startup_waves(plan)))
