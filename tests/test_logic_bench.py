import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import logic_bench as lb  # noqa: E402


def passes(code, parameters):
    """The model's decision at the strobe for a trial width below the strobe time."""
    w = lb.width(code, parameters["w_min"], parameters["w_code"])
    error = math.exp(-w / parameters["tau_fast"] - (lb.T_STROBE - w) / lb.TAU_SLOW)
    headroom = lb.VDD - lb.VD
    return headroom * math.tanh(lb.GM_RL * lb.VB1 * error / headroom) < lb.DELTA


@pytest.mark.parametrize("needed, trials, code, fail", [
    (0, [8, 4, 2, 1, 0], 0, False),
    (1, [8, 4, 2, 1, 0], 1, False),
    (8, [8, 4, 6, 7], 8, False),
    (9, [8, 12, 10, 9], 9, False),
    (15, [8, 12, 14, 15], 15, False),
    (16, [8, 12, 14, 15], 15, True),
])
def test_expected_search(needed, trials, code, fail):
    got_trials, got_code, got_fail = lb.expected_search(needed)
    assert [trial for trial, _ in got_trials] == trials
    assert all(passed == (trial >= needed) for trial, passed in got_trials)
    assert (got_code, got_fail) == (code, fail)


@pytest.mark.parametrize("needed", [0, 1, 8, 9, 15])
def test_parameters_set_the_needed_code(needed):
    parameters = lb.case_parameters(needed)
    for code in range(16):
        if lb.width(code, parameters["w_min"], parameters["w_code"]) < lb.T_STROBE:
            assert passes(code, parameters) == (code >= needed)


def test_no_code_passes():
    tau_fast = lb.case_parameters(16)["tau_fast"]
    error = math.exp(-lb.T_STROBE / tau_fast)
    assert lb.GM_RL * lb.VB1 * error > 2 * lb.DELTA


def test_card_name(tmp_path):
    card = tmp_path / "card.sp"
    card.write_text("* fitted at tt\n.model kg_tt komgatelna_model tau_fast=1.2e-9\n+ w_min=2e-9\n")
    assert lb.card_model_name(card) == "kg_tt"
    card.write_text(".model a komgatelna_model\n.model b komgatelna_model\n")
    with pytest.raises(lb.BenchError):
        lb.card_model_name(card)


# FIRST-SLOT CASE
def test_first_slot_forcing_window():
    first = math.ceil(lb.RESET_RELEASE / lb.PERIOD) * lb.PERIOD
    slot1_sample = first + 4 * lb.PERIOD
    slot2_strobe = first + lb.SLOT + 15e-9
    assert slot1_sample < lb.FORCED_UNTIL < slot2_strobe
    parameters = lb.case_parameters(8)
    forced = lb.deck("x.vvp", None, parameters, first_slot_fails=True)
    plain = lb.deck("x.vvp", None, parameters)
    assert "sforce pass 0 force 0" in forced
    assert "sforce" not in plain and "vforce" not in plain
    assert (8, True) in lb.CASES and (8, False) in lb.CASES


# READING A CALIBRATION
def record(slots, code=8, fail=False):
    """Waves of a calibration: slots are (code, strobed, passed), then cal_done with code."""
    time = np.arange(0, lb.STOP, 1e-9)
    waves = {name: np.zeros_like(time) for name in lb.SIGNALS}
    waves["time"] = time
    first = 60e-9
    done = first + (len(slots) - 1) * lb.SLOT + 250e-9
    for index, (slot_code, strobed, passed) in enumerate(slots):
        rise = first + index * lb.SLOT
        on = (time >= rise) & (time < rise + 150e-9)
        waves["sw_en"][on] = lb.VDD
        load = (time >= rise - 250e-9) & (time < rise + 250e-9)
        for bit in range(4):
            waves[f"code{bit}"][load] = lb.VDD * ((slot_code >> bit) & 1)
        if strobed:
            waves["strobe"][(time >= rise + 15e-9) & (time < rise + 20e-9)] = lb.VDD
            waves["pass"][(time >= rise + 19e-9) & (time < rise + lb.SLOT)] = lb.VDD * passed
    after = time >= done
    for bit in range(4):
        waves[f"code{bit}"][after] = lb.VDD * ((code >> bit) & 1)
    for name in ("cal_done", "guard"):
        waves[name][after] = lb.VDD
    waves["cal_fail"][after] = lb.VDD * fail
    waves["clk_raw"] = lb.VDD * ((time // 5e-9) % 2)
    waves["clk"] = np.where(after, 0.0, waves["clk_raw"])
    sw = (time >= lb.SW_ON) & (time < lb.SW_OFF)
    waves["sw"][sw] = lb.VDD
    waves["sw_en"][sw] = lb.VDD
    return waves


NEEDED_8 = [(8, True, True), (4, True, False), (6, True, False), (7, True, False)]


def test_priming_slot_and_trials_are_told_apart():
    trials, state = lb.read_calibration(record([(8, False, False)] + NEEDED_8))
    assert trials == [(8, True), (4, False), (6, False), (7, False)]
    assert state["primes"] == [(0, 8, False)]
    assert lb.check(8, trials, state) == []


@pytest.mark.parametrize("slots, code", [
    (NEEDED_8, 8),                                        # no priming slot
    ([(4, False, False)] + NEEDED_8, 8),                  # priming at another code
    ([(8, True, True), (8, False, False)] + NEEDED_8[1:], 8),  # unstrobed slot after a trial
    ([(8, True, False), (12, True, True), (10, True, True), (9, True, True)], 9),
])
def test_check_refuses_a_wrong_priming_slot_or_the_slot_1_search(slots, code):
    trials, state = lb.read_calibration(record(slots, code))
    assert lb.check(8, trials, state) != []
