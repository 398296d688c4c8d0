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
SLOTS = (1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 4.0e-6)
ON = 150e-9
PULSE = (0.3e-9, 15.3e-9)


def timeline():
    pieces = [np.arange(0, RAMP_END + ON + 5e-9, 1e-9), np.arange(0.98e-6, 1.03e-6, 0.02e-9)]
    for start in SLOTS:
        pieces.append(np.arange(start - 10e-9, start + ON + 10e-9, 0.02e-9))
    pieces.append(np.arange(0, 4.3e-6, 10e-9))
    time = np.unique(np.concatenate(pieces))
    return time


def startup_waves(taus, gate1_errors, gate2_errors, slots=SLOTS):
    """Waves with the reference current rising as 1 - exp(-t/tau) in each case."""
    time = timeline()
    vdd = np.clip(time / RAMP_END, 0, 1) * VDD
    en = np.where(time < RAMP_END + ON, vdd, 0.0)
    trise = np.zeros_like(time)
    rise = FINAL * (1 - np.exp(-np.clip(time - POWERED, 0, None) / taus[0]))
    vrs = np.where(time < RAMP_END + ON, rise, 0.0)
    vb1 = np.zeros_like(time)
    vb2 = np.zeros_like(time)
    gate1 = np.zeros_like(time)
    gate2 = np.zeros_like(time)
    for start, tau, error1, error2 in zip(slots, taus[1:], gate1_errors, gate2_errors):
        local = time - start
        on = (local >= 0) & (local < ON)
        en[on] = VDD
        trise[(local >= PULSE[0]) & (local < PULSE[1])] = VDD
        vrs[on] = FINAL * (1 - np.exp(-local[on] / tau))
        vb1[on] = 0.79
        vb2[on] = 1.2
        after = on & (local >= PULSE[1])
        gate1[on] = 0.79
        gate2[on] = 1.2
        gate1[after] += error1
        gate2[after] += error2
    return time, np.column_stack([time, vdd, en, trise, vrs, vb1, vb2, gate1, gate2])


def write_waves(folder, data):
    path = folder / "startup.dat"
    np.savetxt(path, data, fmt="%.9e", header=" ".join(sf.COLUMNS), comments="")
    return path


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "startup_figures.py"), str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("taus", [(0.5e-9, 1e-9, 2e-9, 1.5e-9, 1e-9, 0.8e-9),
                                  (0.5e-9, 0.8e-9, 1e-9, 1.5e-9, 1e-9, 2e-9)])
def test_known_settle_times_and_the_latest(tmp_path, taus):
    _, data = startup_waves(taus, (1e-3, -3e-3, 2e-3, 0.5e-3, -1e-3), (2e-3, 1e-3, -1e-3, 5e-3, 0))
    result = sf.figures(sf.read_waves(write_waves(tmp_path, data)))
    expected = [tau * np.log(1 / sf.TOLERANCE) * 1e9 for tau in taus]
    for name, value in zip(sf.CASES, expected):
        assert result[f"settle_{name}_ns"] == pytest.approx(value, abs=0.05)
    assert result["settle_ns"] == pytest.approx(max(expected), abs=0.05)


@pytest.mark.parametrize("errors", [(1e-3, -3e-3, 2e-3, 0.5e-3, -1e-3), (-1e-3, 0.5e-3, 2e-3, -3e-3, 1e-3)])
def test_worst_gate_error_keeps_its_sign(tmp_path, errors):
    _, data = startup_waves((1e-9,) * 6, errors, tuple(-e for e in errors))
    result = sf.figures(sf.read_waves(write_waves(tmp_path, data)))
    assert result["gate1_err_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert result["gate2_err_mv"] == pytest.approx(3.0, abs=1e-6)


def test_prints_figures(tmp_path):
    _, data = startup_waves((1e-9,) * 6, (0,) * 5, (0,) * 5)
    write_waves(tmp_path, data)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(1e-9 * np.log(1 / sf.TOLERANCE) * 1e9, abs=0.05)


def test_missing_input_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_garbled_input_fails(tmp_path):
    _, data = startup_waves((1e-9,) * 6, (0,) * 5, (0,) * 5)
    path = write_waves(tmp_path, data)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_slot_fails(tmp_path):
    _, data = startup_waves((1e-9,) * 5, (0,) * 4, (0,) * 4, slots=SLOTS[:4])
    with pytest.raises(sf.FigureError, match="complete cases"):
        sf.figures(sf.read_waves(write_waves(tmp_path, data)))


def test_current_that_never_settles_fails(tmp_path):
    _, data = startup_waves((1e-9, 1e-9, 400e-9, 1e-9, 1e-9, 1e-9), (0,) * 5, (0,) * 5)
    with pytest.raises(sf.FigureError):
        sf.figures(sf.read_waves(write_waves(tmp_path, data)))
