import math
import os
import sys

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
