import os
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


# OPERATING SLOTS
def operating_table(offsets, amps=(0.02, 0.02, 0.02, 0.02)):
    """Four slots; slot k's mean starts offsets[k] high and decays with 5 ns, its tone is amps[k]."""
    time = np.arange(0, 2.05e-6, STEP)
    sw = np.zeros_like(time)
    out = np.full_like(time, 0.8)
    for index, (offset, amp) in enumerate(zip(offsets, amps)):
        rise = 25e-9 + index * 500e-9
        on = (time >= rise) & (time < rise + 150e-9)
        sw[on] = VDIG
        local = time[on] - rise
        out[on] += offset * np.exp(-local / 5e-9) + amp * np.sin(2 * np.pi * F * time[on])
    return {"time": time, "sw": sw, "rf_out": out}


def test_operating_figures_take_the_worst_slot_in_either_order():
    params = {"vdig": VDIG, "emf": 0.02}
    expected = 5 * np.log(0.2 / sm.MEAN_TOL_V)
    cases = (([0.02, 0.2, 0.05, 0.03], [0.02, 0.03, 0.01, 0.02]),
             ([0.03, 0.05, 0.02, 0.2], [0.01, 0.02, 0.03, 0.02]))
    for offsets, amps in cases:
        figures = dict(wc.operating_figures(operating_table(offsets, amps), params))
        assert figures["settle_ns"] == pytest.approx(expected, abs=0.5)
        assert figures["gain_db"] == pytest.approx(0.0, abs=0.1)


def test_operating_figures_need_four_slots():
    table = operating_table([0.02, 0.02, 0.02, 0.02])
    cut = table["time"] < 1.5e-6
    short = {name: values[cut] for name, values in table.items()}
    with pytest.raises(sm.MeasureError):
        wc.operating_figures(short, {"vdig": VDIG, "emf": 0.02})
