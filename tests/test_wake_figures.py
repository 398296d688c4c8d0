import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(HERE), "scripts")
sys.path.insert(0, SCRIPTS)

import logic_leakage  # noqa: E402
import slot_measure as sm  # noqa: E402
import wake_figures as wf  # noqa: E402

F = sm.F_TONE
STEP = 1 / F / 32
EMF = 0.02


def slot_output(t, rise, fall, offset0=0.0, tau_mean=0.0, amp=0.05, tau_amp=0.0):
    """Output of one slot: mean decays from offset0, amplitude rises to amp, zero outside."""
    local = t - rise
    on = (local >= 0) & (t < fall)
    mean = 0.8 + (offset0 * np.exp(-np.maximum(local, 0) / tau_mean) if tau_mean else 0.0)
    envelope = amp * (1 - np.exp(-local / tau_amp)) if tau_amp else amp
    return np.where(on, mean + envelope * np.sin(2 * np.pi * F * t), 0.0)


def test_settle_mean_known_time():
    t = np.arange(0, 200e-9, STEP)
    tau = 10e-9
    x = slot_output(t, 10e-9, 170e-9, offset0=0.1, tau_mean=tau)
    expected = tau * np.log(0.1 / sm.MEAN_TOL_V) * 1e9
    assert sm.settle_ns(t, x, 10e-9, 170e-9) == pytest.approx(expected, abs=0.5)


def test_settle_amplitude_known_time_and_later_of_two():
    t = np.arange(0, 200e-9, STEP)
    x = slot_output(t, 10e-9, 170e-9, offset0=0.1, tau_mean=2e-9, amp=0.05, tau_amp=6e-9)
    expected = 6.0 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert sm.settle_ns(t, x, 10e-9, 170e-9) == pytest.approx(expected, abs=0.5)


def test_settle_from_rise_not_fall():
    t = np.arange(0, 400e-9, STEP)
    x = slot_output(t, 100e-9, 260e-9, offset0=0.1, tau_mean=5e-9)
    early = sm.settle_ns(t, x, 100e-9, 260e-9)
    assert early == pytest.approx(5 * np.log(0.1 / 0.015), abs=0.5)


def test_gain_factor_of_two():
    t = np.arange(0, 200e-9, STEP)
    x = slot_output(t, 10e-9, 170e-9, amp=EMF)
    assert sm.least_gain_db(t, x, 10e-9, EMF) == pytest.approx(20 * np.log10(2), abs=0.05)


def test_gain_takes_the_least_window():
    t = np.arange(0, 200e-9, STEP)
    x = slot_output(t, 10e-9, 170e-9, amp=EMF)
    dip = (t > 10e-9 + 80e-9) & (t < 10e-9 + 85e-9)
    x[dip] = 0.8 + (x[dip] - 0.8) / 2
    assert sm.least_gain_db(t, x, 10e-9, EMF) == pytest.approx(0.0, abs=0.05)


def test_pulse_width_and_edges():
    t = np.arange(0, 100e-9, 10e-12)
    trise = np.where((t > 20e-9) & (t < 27.5e-9), 1.8, 0.0)
    assert sm.pulse_width_ns(t, trise, 20e-9, 90e-9, 0.9) == pytest.approx(7.5, abs=0.02)
    assert sm.pulse_width_ns(t, np.zeros_like(t), 20e-9, 90e-9, 0.9) == 0.0
    falls = sm.crossings(t, trise, 0.9, rising=False)
    assert falls[0] == pytest.approx(27.5e-9, abs=20e-12)


def test_average_power_window():
    t = np.linspace(0, 1e-6, 1001)
    p = np.where(t < 0.5e-6, 2.0, 4.0)
    assert sm.average(t, p, 0.25e-6, 0.75e-6) == pytest.approx(3.0, rel=1e-2)
    with pytest.raises(sm.MeasureError):
        sm.average(t, p, 0.5e-6, 2e-6)


SLOT_LAG = 1.3e-9     # sw_en after the logic's clock edge


def wake_table(settles, gains, standby_ua=(2.0,) * 4, tail_ma=0.0, tail_ns=20.0,
               trial_codes=(8, 4), delays_ns=(1.2,) * 4):
    """A whole wake record: a priming slot, two trials (the first passes, the second fails),
    cal_done, then four operating slots, sw_en following sw by delays_ns. The first two have
    the tone with the given settle and gain; the last two have none, as in the bench.

    After each operating slot the supply current falls to that slot's standby level plus a tail
    that decays from tail_ma.
    """
    t = np.arange(0, 3.6e-6, STEP)
    vdig = 1.8
    prime, trial_rises = 0.02e-6, (0.52e-6, 1.02e-6)
    rises = [1.52e-6 + k * 0.5e-6 for k in range(4)]
    sw = np.zeros_like(t)
    out = np.zeros_like(t)
    trise = np.zeros_like(t)
    sw_en = np.zeros_like(t)
    for index, (rise, delay) in enumerate(zip(rises, delays_ns)):
        sw[(t >= rise) & (t < rise + 150e-9)] = vdig
        sw_en[(t >= rise + delay * 1e-9) & (t < rise + 150e-9 + delay * 1e-9)] = vdig
        amp = EMF / 2 * 10 ** (gains[index] / 20) if index < 2 else 0.0
        out += slot_output(t, rise, rise + 150e-9, offset0=0.1, tau_mean=settles[index], amp=amp)
        trise[(t >= rise) & (t < rise + 6e-9)] = vdig
    strobe = np.zeros_like(t)
    pass_buf = np.zeros_like(t)
    code = np.zeros_like(t, dtype=int)
    # the priming slot settles slowly and has a long pulse, so figures taken from it show
    sw_en[(t >= prime) & (t < prime + 150e-9)] = vdig
    out += slot_output(t, prime, prime + 150e-9, offset0=0.1, tau_mean=30e-9, amp=EMF)
    trise[(t >= prime) & (t < prime + 9e-9)] = vdig
    code[t < trial_rises[0] - 250e-9] = 8
    for index, (rise, trial_code) in enumerate(zip(trial_rises, trial_codes)):
        sw_en[(t >= rise) & (t < rise + 150e-9)] = vdig
        strobe[(t >= rise + 15e-9) & (t < rise + 20e-9)] = vdig
        code[(t >= rise - 250e-9) & (t < rise + 250e-9)] = trial_code
        # the comparator answers 4 ns after the strobe and holds until the next one
        pass_buf[(t >= rise + 19e-9) & (t < rise + 519e-9)] = vdig * (index == 0)
    out += slot_output(t, trial_rises[0], trial_rises[0] + 150e-9, offset0=0.1, tau_mean=8e-9,
                       amp=EMF)
    trise[(t >= trial_rises[0]) & (t < trial_rises[0] + 4e-9)] = vdig
    trise[(t >= trial_rises[1]) & (t < trial_rises[1] + 3e-9)] = vdig
    done = np.where(t > 1.3e-6, vdig, 0.0)
    code[t > 1.3e-6] = 5
    gclk = np.where(((t - prime + SLOT_LAG) % 10e-9 < 5e-9) & (t < 1.3e-6), vdig, 0.0)
    i_vdd = np.where(sw > 0, -5e-3, -2e-6)
    for rise, level in zip(rises, standby_ua):
        fall = rise + 150e-9
        off = (t >= fall) & (t < fall + 350e-9)
        i_vdd[off] = -(level * 1e-6 + tail_ma * 1e-3 * np.exp(-(t[off] - fall) / (tail_ns * 1e-9)))
    table = {"time": t, "rf_out": out, "sw": sw, "sw_en": sw_en, "cal_done": done,
             "cal_fail": np.zeros_like(t), "trise": trise, "vb1": 0.6 + 0 * t,
             "i_vdd": i_vdd, "i_vdig": -1e-6 + 0 * t, "strobe": strobe, "pass_buf": pass_buf,
             "gclk": gclk}
    for bit in range(4):
        table[f"code{bit}"] = vdig * ((code >> bit) & 1).astype(float)
    return table, {"vdd": 1.8, "vdig": vdig, "emf": EMF}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slot_in_both_orders(order):
    settles = [3e-9, 9e-9][::order] + [4e-9, 5e-9]
    gains = [13.0, 11.0][::order] + [12.0, 12.5]
    table, params = wake_table(settles, gains)
    figures = dict(wf.wake_figures(table, params))
    assert figures["settle_ns"] == pytest.approx(9 * np.log(0.1 / 0.015), abs=0.5)
    assert figures["gain_db"] == pytest.approx(11.0, abs=0.1)
    assert "settle_slot3_ns" not in figures
    assert figures["code"] == 5
    on_share = 150 / 500
    power = 1.8 * (5e-3 * on_share + 2e-6 * (1 - on_share)) + 1.8 * 1e-6
    assert figures["p_avg_mw"] == pytest.approx(power * 1e3, rel=0.02)
    assert figures["i_off_circuit_ua"] == pytest.approx(3.0, rel=0.02)


def test_priming_slot_and_trial_verdicts():
    table, params = wake_table([3e-9] * 4, [12.0] * 4)
    figures = dict(wf.wake_figures(table, params))
    assert figures["priming_slots"] == 1
    assert figures["trials"] == 2
    assert figures["trise_prime1_ns"] == pytest.approx(9.0, abs=0.05)
    assert (figures["trial1_code"], figures["trial1_pass"]) == (8, 1)
    assert (figures["trial2_code"], figures["trial2_pass"]) == (4, 0)
    assert figures["trise_trial1_ns"] == pytest.approx(4.0, abs=0.05)
    assert figures["trise_trial2_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["trise_slot1_ns"] == pytest.approx(6.0, abs=0.05)
    # from the first trial, not from the priming slot (30 ns)
    assert figures["settle_mid_ns"] == pytest.approx(8 * np.log(0.1 / 0.015), abs=0.5)


@pytest.mark.parametrize("delays", [(1.1, 1.3, 2.4, 1.2), (2.4, 1.2, 1.1, 1.3)])
def test_switch_delay_every_slot_and_worst(delays):
    table, params = wake_table([3e-9] * 4, [12.0] * 4, delays_ns=delays)
    figures = dict(wf.wake_figures(table, params))
    for index, delay in enumerate(delays, 1):
        assert figures[f"sw_en_delay_slot{index}_ns"] == pytest.approx(delay, abs=0.02)
    assert figures["sw_en_delay_ns"] == pytest.approx(2.4, abs=0.02)


def test_switch_delay_edge_and_absence():
    t = np.arange(0, 100e-9, 10e-12)
    sw_en = np.where((t > 21.3e-9) & (t < 60e-9), 1.8, 0.0)
    # the rising edge counts, not the falling one
    assert sm.edge_delay_ns(t, sw_en, 20e-9, 0.9) == pytest.approx(1.3, abs=0.02)
    with pytest.raises(sm.MeasureError):
        sm.edge_delay_ns(t, sw_en, 30e-9, 0.9)


def test_first_trial_off_code_8_fails():
    table, params = wake_table([3e-9] * 4, [12.0] * 4, trial_codes=(4, 8))
    with pytest.raises(sm.MeasureError):
        wf.wake_figures(table, params)


def test_trial_without_a_sampling_edge_fails():
    table, params = wake_table([3e-9] * 4, [12.0] * 4)
    table["gclk"][(table["time"] > 1.0e-6) & (table["time"] < 1.3e-6)] = 0.0
    with pytest.raises(sm.MeasureError):
        wf.wake_figures(table, params)


@pytest.mark.parametrize("levels", [(2.0, 5.0, 3.0, 4.0), (4.0, 3.0, 5.0, 2.0)])
def test_standby_is_the_last_100ns_of_the_worst_slot(levels):
    # A 0.5 mA tail with 20 ns decay adds about 99 uA over the first 100 ns after Switch falls,
    # 0.7 uA over 249 to 349 ns after Switch rises, and under 1 nA over the last 100 ns.
    table, params = wake_table([3e-9] * 4, [12.0] * 4, standby_ua=levels, tail_ma=0.5)
    figures = dict(wf.wake_figures(table, params))
    assert figures["i_off_circuit_ua"] == pytest.approx(6.0, abs=0.05)


def test_missing_column_fails():
    table, params = wake_table([3e-9] * 4, [12.0] * 4)
    del table["trise"]
    with pytest.raises(sm.MeasureError):
        wf.wake_figures(table, params)


def test_too_few_operating_slots_fails():
    table, params = wake_table([3e-9] * 4, [12.0] * 4)
    table["sw"][table["time"] > 1.9e-6] = 0.0
    with pytest.raises(sm.MeasureError):
        wf.wake_figures(table, params)


def test_read_table_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v\n" + "".join(f"{k}e-9 {k}\n" for k in range(20)))
    assert len(sm.read_table(good)["v"]) == 20
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v\n" + "".join(f"{k}e-9 {k}\n" for k in range(20)) + "1e-7 nan?\n")
    with pytest.raises(sm.MeasureError):
        sm.read_table(garbled)
    with pytest.raises(sm.MeasureError):
        sm.read_table(tmp_path / "absent.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" time v\n" + "".join(f"{k}e-9 {k}\n" for k in range(20)) + "1e-9 3\n")
    with pytest.raises(sm.MeasureError):
        sm.read_table(backwards)


def test_read_table_merges_equal_time_stamps(tmp_path):
    repeated = tmp_path / "repeated.txt"
    rows = [f"{k}e-9 {k}\n" for k in range(20)]
    rows.insert(4, "4e-9 99\n")
    repeated.write_text(" time v\n" + "".join(rows))
    table = sm.read_table(repeated)
    assert len(table["time"]) == 20
    assert table["v"][4] == 4


def test_main_fails_without_input(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "wake_figures.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


LIBERTY = """library (x) {
  leakage_power_unit : "1nW";
  cell ("a_1") { area : 1; cell_leakage_power : 2.0; }
  cell ("b_1") { area : 1; }
  cell ("c_1") { cell_leakage_power : 5.0; }
}
"""


def test_leakage_sum_and_unit():
    leakage = logic_leakage.cell_leakage_nw(LIBERTY)
    assert leakage == {"a_1": 2.0, "c_1": 5.0}
    assert logic_leakage.total_leakage_ua({"a_1": 3, "c_1": 2}, leakage, 2.0) == pytest.approx(8e-3)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.total_leakage_ua({"b_1": 1}, leakage, 2.0)
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.cell_leakage_nw(LIBERTY.replace("1nW", "1pW"))


def test_leakage_corner_views():
    assert logic_leakage.liberty_for("ff", "105").endswith("ff_100C_1v95.lib")
    assert logic_leakage.liberty_for("ff", "-40").endswith("ff_n40C_1v95.lib")
    assert logic_leakage.liberty_for("ss", "105").endswith("ss_100C_1v60.lib")
    with pytest.raises(logic_leakage.LeakageError):
        logic_leakage.liberty_for("nokit", "27")
