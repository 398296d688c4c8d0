import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(HERE), "scripts")
sys.path.insert(0, SCRIPTS)

import two_tone  # noqa: E402

STEP = 5e-12
GAIN = 5.0


def write_run(folder, pin_dbm, iip3_low, iip3_high, im3_slope=3.0, step=STEP):
    """Output record for one input power, with IM3 sidebands set for known IIP3 figures."""
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = GAIN * emf / 2
    # IM3 level in dB is 3 Pin - 2 IIP3 above the fundamental's Pin, for slope 3
    low = fundamental * 10 ** (((im3_slope - 1) * pin_dbm - (im3_slope - 1) * iip3_low) / 20)
    high = fundamental * 10 ** (((im3_slope - 1) * pin_dbm - (im3_slope - 1) * iip3_high) / 20)
    time = 140e-9 + np.arange(12001) * step
    wave = (0.4
            + low * np.cos(2 * np.pi * 2.38e9 * time + 0.3)
            + fundamental * np.sin(2 * np.pi * 2.42e9 * time)
            + fundamental * np.sin(2 * np.pi * 2.46e9 * time + 1.0)
            + high * np.cos(2 * np.pi * 2.50e9 * time - 0.7))
    path = folder / f"tone_{pin_dbm:g}dBm.dat"
    with open(path, "w") as handle:
        handle.write(" time            v(rf_out)\n")
        for t, v in zip(time, wave):
            handle.write(f" {t:.8e} {v:.10e}\n")
    return path


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "two_tone.py"), str(folder)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("low, high", [(-5.0, -8.0), (-8.0, -5.0)])
def test_each_sideband_and_the_lower_figure(tmp_path, low, high):
    for pin in (-35, -25):
        write_run(tmp_path, pin, low, high)
    result = two_tone.figures(tmp_path)
    assert result["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(high, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(min(low, high), abs=0.05)
    assert result["im3_slope_low"] == pytest.approx(3.0, abs=0.01)
    assert result["gv_tone_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


def test_prints_figures(tmp_path):
    for pin in (-30, -20):
        write_run(tmp_path, pin, -4.0, -6.0)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "iip3_dbm = -6" in done.stdout


def test_missing_input_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "need two input powers" in done.stderr


def test_one_power_fails(tmp_path):
    write_run(tmp_path, -30, -4.0, -6.0)
    assert run_script(tmp_path).returncode != 0


def test_garbled_input_fails(tmp_path):
    write_run(tmp_path, -35, -4.0, -6.0)
    path = write_run(tmp_path, -25, -4.0, -6.0)
    lines = path.read_text().splitlines()
    lines[500] = " 1.4e-07 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_outside_the_3_to_1_region_fails(tmp_path):
    for pin in (-35, -25):
        write_run(tmp_path, pin, -4.0, -6.0, im3_slope=2.0)
    with pytest.raises(two_tone.FigureError, match="3:1"):
        two_tone.figures(tmp_path)


def test_window_off_the_grid_fails(tmp_path):
    for pin in (-35, -25):
        write_run(tmp_path, pin, -4.0, -6.0, step=6e-12)
    with pytest.raises(two_tone.FigureError, match="FFT grid"):
        two_tone.figures(tmp_path)
