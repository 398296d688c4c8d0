import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import slot_measure as sm  # noqa: E402

F = 2.44e9
STEP = 1 / F / 32
EMF = 0.02
RISE = 10e-9
FALL = 160e-9


def slot(mean, envelope):
    """Output of one 150 ns slot from RISE, with the mean and tone envelope given in local time."""
    t = np.arange(0, 200e-9, STEP)
    local = t - RISE
    on = (local >= 0) & (t < FALL)
    wave = mean(local) + envelope(local) * np.sin(2 * np.pi * F * t)
    return t, np.where(on, wave, 0.0)


# SETTLING AGAINST THE 130 TO 150 NS REFERENCE
# Both tails still move inside 100 to 150 ns, so a reference window that starts earlier
# moves the settle time by more than 2 ns.

def test_mean_tail_is_judged_against_130_to_150ns():
    tau = 50e-9
    t, x = slot(lambda local: 0.8 + 0.1 * np.exp(-local / tau), lambda local: 0.05 + 0 * local)
    reference = 0.1 * tau * (np.exp(-130e-9 / tau) - np.exp(-150e-9 / tau)) / 20e-9
    expected = tau * np.log(0.1 / (0.015 + reference)) * 1e9
    assert expected == pytest.approx(77.7, abs=0.1)
    assert sm.settle_ns(t, x, RISE, FALL) == pytest.approx(expected, abs=0.5)


def test_amplitude_tail_is_judged_against_130_to_150ns():
    tau = 40e-9
    t, x = slot(lambda local: 0.8 + 0 * local, lambda local: 0.05 * (1 - 0.5 * np.exp(-local / tau)))
    reference = 1 - 0.5 * tau * (np.exp(-130e-9 / tau) - np.exp(-150e-9 / tau)) / 20e-9
    expected = tau * np.log(0.5 / (1 - reference * 10 ** (-1 / 20))) * 1e9
    assert expected == pytest.approx(56.3, abs=0.1)
    assert sm.settle_ns(t, x, RISE, FALL) == pytest.approx(expected, abs=0.5)


# GAIN WINDOWS FROM 20 TO 150 NS
# The gain is still 6 dB short from 20 to 26 ns and far lower before 19 ns, so a first window
# that starts later reads 6 dB, and one that starts earlier reads -14 dB.

def test_least_gain_takes_the_window_at_20ns():
    def envelope(local):
        return np.select([local < 19e-9, local < 26e-9], [EMF / 20, EMF / 2], EMF)

    t, x = slot(lambda local: 0.8 + 0 * local, envelope)
    assert sm.least_gain_db(t, x, RISE, EMF) == pytest.approx(0.0, abs=0.05)


def test_least_gain_takes_the_window_ending_at_150ns():
    def envelope(local):
        return np.where((local > 146e-9) & (local < 149e-9), EMF / 2, EMF)

    t, x = slot(lambda local: 0.8 + 0 * local, envelope)
    late = sm.least_gain_db(t, x, RISE, EMF)
    assert late < 20 * np.log10(2) - 1.0
    assert late > 0.0
