import os
import pathlib
import re
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import slot_measure as sm  # noqa: E402
import wake_cross as wc  # noqa: E402

F = sm.F_TONE
STEP = 1 / F / 32
VDIG = 1.8


# TEMPERATURE ENDS
def test_other_end_both_ways():
    assert wc.other_end(-40) == 105.0
    assert wc.other_end("105") == -40.0


@pytest.mark.parametrize("temp", [27, -39, "", "cold"])
def test_other_end_refuses_a_middle_or_garbled_temperature(temp):
    with pytest.raises(sm.MeasureError):
        wc.other_end(temp)


# SUPPLY ENDS
def test_other_supply_both_ways():
    assert wc.other_supply(1.71) == 1.89
    assert wc.other_supply("1.89") == 1.71
    assert wc.other_supply(1.8) is None


def test_other_supply_refuses_a_garbled_supply():
    with pytest.raises(sm.MeasureError):
        wc.other_supply("high")


def test_supply_header_moves_both_supplies(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".temp 105\n.param vdd=1.89\n.param vdig=1.89\n.param vddx=2\n")
    moved = wc.supply_header(header, tmp_path / "supply", 1.71)
    lines = moved.read_text().splitlines()
    assert moved.parent == tmp_path / "supply"
    assert lines == [".temp 105", ".param vdd=1.71", ".param vdig=1.71", ".param vddx=2"]
    assert "1.89" in header.read_text()


@pytest.mark.parametrize("text", [".param vdd=1.89\n", ".param vdd=1.89\n.param vdig=1.89\n.param vdig=1.8\n"])
def test_supply_header_needs_exactly_one_line_for_each_supply(tmp_path, text):
    header = tmp_path / "corner.spice"
    header.write_text(text)
    with pytest.raises(sm.MeasureError):
        wc.supply_header(header, tmp_path / "supply", 1.71)
    with pytest.raises(sm.MeasureError):
        wc.supply_header(tmp_path / "absent.spice", tmp_path / "supply", 1.71)


# DECK COMPOSITION
def template(tmp_path, body):
    path = tmp_path / "bench.sp"
    path.write_text("title line\n" + body)
    return path


def test_compose_sets_the_parameter_and_the_temperature(tmp_path):
    path = template(tmp_path, ".param slots=9\n.param slotsmore=2\nx1 a b $ROOT/x\n.end\n")
    text = wc.compose(path, "/h/header.spice", "/h/cells.spice", {"slots": 5}, 105.0)
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /h/header.spice", ".temp 105", ".include /h/cells.spice"]
    assert ".param slots=5" in lines and ".param slots=9" not in lines
    assert ".param slotsmore=2" in lines
    assert f"x1 a b {wc.ROOT}/x" in lines


def test_compose_without_temperature_keeps_the_corner(tmp_path):
    path = template(tmp_path, ".param code=8\n.end\n")
    text = wc.compose(path, "h", "c", {"code": 13})
    assert ".temp" not in text
    assert ".param code=13" in text.splitlines()


@pytest.mark.parametrize("body", [".param other=1\n", ".param code=1\n.param code=2\n"])
def test_compose_fails_unless_exactly_one_line_sets_the_parameter(tmp_path, body):
    with pytest.raises(sm.MeasureError):
        wc.compose(template(tmp_path, body), "h", "c", {"code": 3})


def test_compose_fails_on_an_empty_bench(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("")
    with pytest.raises(sm.MeasureError):
        wc.compose(path, "h", "c", {})


def test_compose_drops_the_include_of_a_cell_that_the_netlist_gives(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt core a b\nr1 a b 1\n.ends core\n")
    (tmp_path / "afe.sp").write_text(".subckt afe a b\nxcore a b core\n.ends afe\n")
    body = f".include {tmp_path}/core.sp\n.include {tmp_path}/afe.sp\n.param code=8\n.end\n"
    lines = wc.compose(template(tmp_path, body), "h", "c", {"code": 3}, given={"core"}).splitlines()
    assert f".include {tmp_path}/core.sp" not in lines
    assert f".include {tmp_path}/afe.sp" in lines
    assert ".param code=3" in lines


def test_compose_keeps_an_include_that_the_netlist_gives_only_in_part(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt core a b\n.ends core\n.SUBCKT lna a b\n.ends lna\n")
    body = f".include {tmp_path}/core.sp\n.param code=8\n"
    lines = wc.compose(template(tmp_path, body), "h", "c", {"code": 3}, given={"core"}).splitlines()
    assert f".include {tmp_path}/core.sp" in lines
    lines = wc.compose(template(tmp_path, body), "h", "c", {"code": 3}, given={"core", "lna"}).splitlines()
    assert f".include {tmp_path}/core.sp" not in lines


def test_subcircuits_of_a_netlist():
    text = "* cells\n.subckt core pad out\n.ends core\n  .SUBCKT Bias a b\n.ends\nxsubckt a b c\n"
    assert wc.subcircuits(text) == {"core", "bias"}


# CODE FROM THE CALIBRATION RUN
def calibration_table(bits, fail=0, done=True):
    time = np.linspace(0, 2.5e-6, 2501)
    table = {"time": time, "cal_fail": np.full_like(time, fail * VDIG)}
    table["cal_done"] = np.where(time > 1.8e-6, VDIG, 0.0) if done else np.zeros_like(time)
    for bit, level in enumerate(bits):
        # the code moves during the trials and holds its final value after cal_done
        table[f"code{bit}"] = np.where(time > 1.8e-6, level * VDIG, (1 - level) * VDIG)
    return table


def test_calibrated_code_bit_order():
    assert wc.calibrated_code(calibration_table([1, 0, 1, 1]), VDIG) == (13, 0)
    assert wc.calibrated_code(calibration_table([1, 1, 0, 1]), VDIG) == (11, 0)
    assert wc.calibrated_code(calibration_table([0, 1, 1, 1], fail=1), VDIG) == (14, 1)


def test_calibrated_code_needs_cal_done():
    with pytest.raises(sm.MeasureError):
        wc.calibrated_code(calibration_table([1, 0, 0, 0], done=False), VDIG)


# ON-STATE POINT
def test_read_onstate(tmp_path):
    path = tmp_path / "onstate.txt"
    path.write_text("rf_on = 0.369983\n")
    assert wc.read_onstate(path) == pytest.approx(0.369983)
    for text in ("rf_on = \n", "vb1 = 0.8\n", "rf_on = 0.37 0.38\n"):
        path.write_text(text)
        with pytest.raises(sm.MeasureError):
            wc.read_onstate(path)
    with pytest.raises(sm.MeasureError):
        wc.read_onstate(tmp_path / "absent.txt")


def test_temperature_of_every_analysis():
    log = "Doing analysis at TEMP = 105.000000 and TNOM = 27\nDoing analysis at TEMP = 105.0 and\n"
    wc.check_temperature(log, "run.sp", 105.0)
    with pytest.raises(sm.MeasureError):
        wc.check_temperature(log, "run.sp", -40.0)
    with pytest.raises(sm.MeasureError):
        wc.check_temperature(log + "Doing analysis at TEMP = -40.000000\n", "run.sp", 105.0)
    with pytest.raises(sm.MeasureError):
        wc.check_temperature("no analysis\n", "run.sp", 105.0)


def test_tagged_names():
    assert wc.tagged("settle_ns", "idle") == "settle_idle_ns"
    assert wc.tagged("sw_en_delay_ns", "cross") == "sw_en_delay_cross_ns"
    assert wc.tagged("offset_mv", "idle") == "offset_idle_mv"


# ONE OPERATING SLOT
def slot_table(offset=0.1, tau=5e-9, amp=0.02, width=6e-9, delay=1.3e-9, final=0.8):
    """One slot from 25 ns: the mean starts offset above final and decays with tau, the tone is
    amp, trise is width long and sw_en follows sw by delay."""
    time = np.arange(0, 180e-9, STEP)
    rise = 25e-9
    on = (time >= rise) & (time < rise + 150e-9)
    local = np.maximum(time - rise, 0)
    out = np.where(on, final + offset * np.exp(-local / tau) + amp * np.sin(2 * np.pi * F * time), 0.0)
    return {"time": time, "sw": np.where(on, VDIG, 0.0),
            "sw_en": np.where((time >= rise + delay) & (time < rise + 150e-9 + delay), VDIG, 0.0),
            "trise": np.where((time >= rise + delay) & (time < rise + delay + width), VDIG, 0.0),
            "rf_out": out}


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_slot_figures_known_answers(offset):
    params = {"vdd": VDIG, "vdig": VDIG, "emf": 0.02}
    figures, = wc.slot_figures(slot_table(offset=offset, tau=5e-9), params, rf_on=0.79)
    assert figures["settle_ns"] == pytest.approx(5 * np.log(0.1 / sm.MEAN_TOL_V), abs=0.5)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert figures["trise_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["sw_en_delay_ns"] == pytest.approx(1.3, abs=0.02)
    # the mean over the period at 20 ns, against the on-state point 10 mV below the final value
    expected = offset * np.exp(-20 / 5) * 1e3 + 10.0
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.3)


def two_slots(first, second):
    """Two slot tables on the 500 ns grid, the second shifted by 500 ns."""
    shifted = {name: values for name, values in second.items()}
    shifted["time"] = second["time"] + 500e-9
    return {name: np.concatenate([first[name], shifted[name]]) for name in first}


def test_slot_figures_of_two_slots_in_their_order():
    params = {"vdd": VDIG, "vdig": VDIG, "emf": 0.02}
    table = two_slots(slot_table(offset=0.1, tau=8e-9), slot_table(offset=0.1, tau=3e-9, width=4e-9))
    first, second = wc.slot_figures(table, params, 0.8, count=2)
    assert first["settle_ns"] == pytest.approx(8 * np.log(0.1 / sm.MEAN_TOL_V), abs=0.5)
    assert second["settle_ns"] == pytest.approx(3 * np.log(0.1 / sm.MEAN_TOL_V), abs=0.5)
    assert (first["trise_ns"], second["trise_ns"]) == pytest.approx((6.0, 4.0), abs=0.05)
    with pytest.raises(sm.MeasureError):
        wc.slot_figures(table, params, 0.8, count=3)


def test_slot_figures_need_a_whole_slot():
    table = slot_table()
    cut = table["time"] < 100e-9
    with pytest.raises(sm.MeasureError):
        wc.slot_figures({name: values[cut] for name, values in table.items()},
                        {"vdd": VDIG, "vdig": VDIG, "emf": 0.02}, 0.8)


def test_supply_figures_take_the_worse_slot_in_either_order():
    early = {"settle_ns": 9.0, "gain_db": 13.5, "trise_ns": 3.3}
    late = {"settle_ns": 41.0, "gain_db": 11.0, "trise_ns": 3.2}
    for first, second in ((early, late), (late, early)):
        figures = dict(wc.supply_figures(first, second))
        assert (figures["settle_supply_ns"], figures["gain_supply_db"]) == (41.0, 11.0)
        assert figures["settle_supply_first_ns"] == first["settle_ns"]
        assert figures["settle_supply_second_ns"] == second["settle_ns"]
        assert figures["trise_supply_ns"] == first["trise_ns"]


# THE RUNS OF THE BENCH
@pytest.fixture
def recorded_runs(tmp_path, monkeypatch):
    runs = []
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core a b\n.ends core\n")

    def simulate(folder, name, text, temp=None):
        code = re.search(r"^\.param code=(\S+)$", text, re.MULTILINE)
        deck_temp = re.search(r"^\.temp (\S+)$", text, re.MULTILINE)
        tight = bool(re.search(r"^\.option .*reltol=1e-4", text, re.MULTILINE))
        runs.append((pathlib.Path(folder).name, code and int(code.group(1)),
                     deck_temp and float(deck_temp.group(1)), temp, tight))

    monkeypatch.setattr(wc, "simulate", simulate)
    monkeypatch.setattr(wc, "read_table", lambda path: {})
    monkeypatch.setattr(wc, "read_params", lambda path: {"vdig": VDIG})
    monkeypatch.setattr(wc, "read_onstate", lambda path: 0.37)
    monkeypatch.setattr(wc, "calibration_figures", lambda table, vdig: (9, 0, [("code", 9)]))
    # each run's slots settle later and read less gain than the one before
    def slot_figures(table, params, rf_on, count=1):
        return [{"settle_ns": 12.0 + index, "gain_db": 13.0 - index, "trise_ns": 5.0,
                 "sw_en_delay_ns": 1.3, "offset_mv": -2.0} for index in range(count)]

    monkeypatch.setattr(wc, "slot_figures", slot_figures)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.89\n.param vdig=1.89\n")
    return tmp_path, netlist, runs


def test_runs_at_an_end_corner(recorded_runs):
    folder, netlist, runs = recorded_runs
    figures = dict(wc.in_use(folder, folder / "header.spice", netlist, 105.0, 1.89))
    assert runs == [("cal", None, None, 105.0, False), ("idle", 9, None, 105.0, True),
                    ("cross", 9, -40.0, -40.0, True), ("supply", 9, None, 105.0, True),
                    ("lo", 8, -40.0, -40.0, False), ("hi", 10, -40.0, -40.0, False)]
    assert ".param vdd=1.71" in (folder / "supply" / "header.spice").read_text()
    # the worse of the two slots at the other supply
    assert (figures["vdd_supply"], figures["settle_supply_ns"], figures["gain_supply_db"]) == (1.71, 13.0, 12.0)
    assert (figures["settle_supply_first_ns"], figures["settle_supply_second_ns"]) == (12.0, 13.0)
    for name in ("settle_idle_ns", "gain_idle_db", "offset_idle_mv", "trise_idle_ns",
                 "settle_cross_ns", "gain_cross_db", "offset_cross_mv", "trise_cross_ns",
                 "sw_en_delay_cross_ns", "trise_lo_ns", "settle_lo_ns", "trise_hi_ns",
                 "settle_hi_ns"):
        assert name in figures
    assert (figures["code_lo"], figures["code_hi"], figures["temp_cross"]) == (8, 10, -40.0)


def test_runs_at_tt(recorded_runs):
    folder, netlist, runs = recorded_runs
    figures = dict(wc.in_use(folder, "h", netlist, 27.0, 1.8))
    assert runs == [("cal", None, None, 27.0, False), ("idle", 9, None, 27.0, True),
                    ("lo", 8, None, 27.0, False), ("hi", 10, None, 27.0, False)]
    assert "settle_cross_ns" not in figures and "temp_cross" not in figures
    assert "settle_supply_ns" not in figures
    assert "gain_lo_db" not in figures and "gain_idle_db" in figures


@pytest.mark.parametrize("code, kept", [(0, ("hi", 1)), (15, ("lo", 14))])
def test_a_code_at_the_end_of_the_range_has_one_neighbour(recorded_runs, monkeypatch, code, kept):
    folder, netlist, runs = recorded_runs
    monkeypatch.setattr(wc, "calibration_figures", lambda table, vdig: (code, 0, [("code", code)]))
    figures = dict(wc.in_use(folder, folder / "header.spice", netlist, 105.0, 1.89))
    tag, neighbour = kept
    assert [run[:2] for run in runs if run[0] in ("lo", "hi")] == [(tag, neighbour)]
    assert figures[f"code_{tag}"] == neighbour
    other = "lo" if tag == "hi" else "hi"
    assert f"code_{other}" not in figures and f"settle_{other}_ns" not in figures


def test_calibration_run_has_no_tone_after_its_decisions():
    assert wc.CAL_PARAMS == {"slots": 6, "op_tone": 0, "tone_mid": 0, "stop_at_done": 1,
                             "loose_control": 1}
    text = wc.CAL_DECK.read_text()
    for name in wc.CAL_PARAMS:
        assert re.search(rf"^\.param {name}=", text, re.MULTILINE), name


def test_loose_control():
    text = "t\n.option num_threads=1\n.option trtol=1 reltol=1e-4 klu\n.end\n"
    assert ".option trtol=1 klu\n" in wc.loose_control(text)
    with pytest.raises(sm.MeasureError):
        wc.loose_control(text.replace(" reltol=1e-4", ""))
    with pytest.raises(sm.MeasureError):
        wc.loose_control(text + ".option reltol=1e-4\n")
    assert not re.search(r"^\.option.*reltol", wc.loose_control(wc.RUN_DECK.read_text()),
                         re.MULTILINE)


def test_wake_deck_sets_its_control_from_loose_control():
    text = wc.CAL_DECK.read_text()
    assert not re.search(r"^\.option.*reltol", text, re.MULTILINE)
    control = text[text.index(".control"):]
    branch = re.search(r"if \$&loose_run > 0\.5\s+option reltol=1e-3\s+else\s+option reltol=1e-4\s+end",
                       control)
    assert branch and control.index("option reltol") < control.index("\ntran ")
