import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import fit  # noqa: E402


# NUMBERS AND LOG LINES
@pytest.mark.parametrize("text, value", [("8.9n", 8.9e-9), ("8f", 8e-15), ("2.5meg", 2.5e6),
                                         ("1.2e-15", 1.2e-15), ("43.245", 43.245)])
def test_number_reads_scale_suffixes(text, value):
    assert fit.number(text) == pytest.approx(value)


def test_number_refuses_a_name():
    with pytest.raises(fit.FitError):
        fit.number("vdd")


def test_figures_keeps_the_last_value_and_reads_meas_lines():
    log = "gv_db = 14.1\nwidth_c8  =  3.0e-09 targ=  1.3e-08 trig=  1.0e-08\ngv_db = 14.2\n"
    assert fit.figures(log) == {"gv_db": 14.2, "width_c8": 3.0e-9}


# EXTRACTED WIRING
NETLIST = """* other cell
.subckt other gate1 vss
C1 gate1 vss 1p
.ends
.subckt core pad out drain vss
Cw0 gate1 drain 2f
Cw1 drain vss 3e-15
Cw2 gate1 bypass 1f
Cw3 drain gate2 4f
Cw4 out vss 9f
.ends core
"""


def test_wiring_sorts_core_capacitors_by_net():
    added = fit.wiring(NETLIST)
    assert added["c_f"] == pytest.approx(2e-15)
    assert added["c_c2"] == pytest.approx(4e-15)
    assert added["c_d"] == pytest.approx(3e-15)
    assert added["c_gs"] == pytest.approx(1e-15)
    assert "c_out" not in added


# DAC LAW
def test_width_law_recovers_its_own_curve():
    widths = {code: 0.2e-9 + 24e-9 / (16 - code) for code in (0, 4, 8, 12, 15)}
    w_min, w_code, error = fit.width_law(widths)
    assert w_min == pytest.approx(0.2e-9, rel=1e-6)
    assert w_code == pytest.approx(24e-9, rel=1e-6)
    assert error < 1e-9


def test_guard_law_recovers_its_own_curve():
    widths = {code: 0.2e-9 + 24e-9 / (0.32 * (16 - code + fit.GUARD_UNITS)) for code in (0, 8, 13)}
    scale, error = fit.guard_law(widths, 0.2e-9, 24e-9)
    assert scale == pytest.approx(0.32, rel=1e-6)
    assert error < 1e-9


def test_guard_law_reads_a_plain_ratio_as_a_poor_fit():
    # a guard that only scales the unit current, 1.5 times the width at every code
    widths = {code: 1.5 * (0.2e-9 + 24e-9 / (16 - code)) for code in (0, 8, 13)}
    scale, error = fit.guard_law(widths, 0.2e-9, 24e-9)
    assert error > 0.1


def test_guard_law_refuses_a_width_within_the_fixed_part():
    with pytest.raises(fit.FitError):
        fit.guard_law({0: 0.1e-9, 8: 5e-9}, 0.2e-9, 24e-9)


def test_needed_code_follows_the_width_law():
    params = {"gm_rl": 5.0, "vb1": 0.8, "delta": 0.06, "tau_fast": 2.8e-9, "tau_slow": 17e-9,
              "hold": 4.7e-9, "w_min": 0.1e-9, "w_code": 23e-9}
    assert fit.needed_code(params) == 13
    params["tau_fast"] = 1e-9
    assert fit.needed_code(params) == 0
    params["tau_fast"] = 20e-9
    assert fit.needed_code(params) == 16


# OPENING LAW
def test_settling_law_recovers_its_own_line():
    points = [(closed, math.exp(-(closed - 5.5e-9) / 0.6e-9)) for closed in (7.2e-9, 7.8e-9, 8.5e-9)]
    tau_fast, lag, tau_slow = fit.settling_law(points, [50e-9, 60e-9, 70e-9])
    assert tau_fast == pytest.approx(0.6e-9, rel=1e-6)
    assert lag == pytest.approx(5.5e-9, rel=1e-6)
    assert tau_slow == pytest.approx(60e-9)


def test_settling_law_needs_two_codes_and_a_decay():
    with pytest.raises(fit.FitError):
        fit.settling_law([(8e-9, 0.01)], [60e-9])
    with pytest.raises(fit.FitError):
        fit.settling_law([(7e-9, 0.05), (8e-9, 0.01)], [])


def test_needed_code_with_a_boost_lag():
    params = {"gm_rl": 5.0, "vb1": 0.8, "delta": 0.06, "tau_fast": 0.53e-9, "t_lag": 5.57e-9,
              "tau_slow": 57e-9, "hold": 4.7e-9, "w_min": 0.1e-9, "w_code": 23.3e-9, "vd": 1.26}
    assert fit.needed_code(params, 1.8) == 9
    params["t_lag"] = 0.0
    assert fit.needed_code(params) == 0
