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


def write_run(folder, pin_dbm, iip3_low, iip3_high, im3_slope=3.0, step=STEP, gain=GAIN,
              floor_db=None):
    """Output record for one input power, with IM3 sidebands set for known IIP3 figures.

    floor_db puts lines at the empty bins, that many dB under the low IM3 product.
    """
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    fundamental = gain * emf / 2
    # IM3 level in dB is 3 Pin - 2 IIP3 above the fundamental's Pin, for slope 3
    low = fundamental * 10 ** (((im3_slope - 1) * pin_dbm - (im3_slope - 1) * iip3_low) / 20)
    high = fundamental * 10 ** (((im3_slope - 1) * pin_dbm - (im3_slope - 1) * iip3_high) / 20)
    time = 140e-9 + np.arange(12001) * step
    wave = (0.4
            + low * np.cos(2 * np.pi * 2.38e9 * time + 0.3)
            + fundamental * np.sin(2 * np.pi * 2.42e9 * time)
            + fundamental * np.sin(2 * np.pi * 2.46e9 * time + 1.0)
            + high * np.cos(2 * np.pi * 2.50e9 * time - 0.7))
    if floor_db is not None:
        for frequency in (2.36e9, 2.40e9, 2.44e9, 2.48e9, 2.52e9):
            wave += low * 10 ** (-floor_db / 20) * np.cos(2 * np.pi * frequency * time)
    path = folder / f"tone_{pin_dbm:g}dBm.dat"
    with open(path, "w") as handle:
        handle.write(" time            v(rf_out)\n")
        for t, v in zip(time, wave):
            handle.write(f" {t:.8e} {v:.10e}\n")
    return path


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "two_tone.py"), str(folder)],
                          capture_output=True, text=True)


LEVELS = (-40, -35, -30)


@pytest.mark.parametrize("low, high", [(-5.0, -8.0), (-8.0, -5.0)])
def test_each_sideband_and_the_lower_figure(tmp_path, low, high):
    for pin in LEVELS:
        write_run(tmp_path, pin, low, high)
    result = two_tone.figures(tmp_path)
    assert result["iip3_low_dbm"] == pytest.approx(low, abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(high, abs=0.05)
    assert result["iip3_dbm"] == pytest.approx(min(low, high), abs=0.05)
    assert result["im3_slope_low"] == pytest.approx(3.0, abs=0.01)
    assert result["gv_tone_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.01)


# With an IM3 slope s, the level Pin gives Pin - (s - 1)(Pin - IIP3) / 2: for IIP3 = -5 dBm,
# slope 2.4 gives -15.5 dBm at -40 dBm and -12.5 dBm at -30 dBm, slope 3.6 gives +5.5 and +2.5.
# The upper sideband at IIP3 = +10 dBm gives -5 and -2 dBm, or +25 and +22 dBm.
@pytest.mark.parametrize("slope, worst_pin, expected, expected_high",
                         [(2.4, -40, -15.5, -5.0), (3.6, -30, 2.5, 22.0)])
def test_lowest_intercept_over_the_levels(tmp_path, slope, worst_pin, expected, expected_high):
    for pin in LEVELS:
        write_run(tmp_path, pin, -5.0, 10.0, im3_slope=slope)
    result = two_tone.figures(tmp_path)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["iip3_worst_pin_dbm"] == worst_pin
    assert result["iip3_low_dbm"] == pytest.approx(expected, abs=0.05)
    assert result["iip3_high_dbm"] == pytest.approx(expected_high, abs=0.05)
    assert result["im3_slope_low"] == pytest.approx(slope, abs=0.01)
    assert result["im3_slope_high"] == pytest.approx(slope, abs=0.01)


def test_prints_figures(tmp_path):
    for pin in LEVELS:
        write_run(tmp_path, pin, -4.0, -6.0)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "iip3_dbm = -6" in done.stdout
    assert "im3_slope_high = 3" in done.stdout


def test_missing_input_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "need 3 input powers" in done.stderr


def test_two_powers_fail(tmp_path):
    for pin in (-40, -30):
        write_run(tmp_path, pin, -4.0, -6.0)
    assert run_script(tmp_path).returncode != 0


def test_garbled_input_fails(tmp_path):
    for pin in LEVELS[:2]:
        write_run(tmp_path, pin, -4.0, -6.0)
    path = write_run(tmp_path, LEVELS[2], -4.0, -6.0)
    lines = path.read_text().splitlines()
    lines[500] = " 1.4e-07 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_compressed_fundamental_fails(tmp_path):
    # 1 dB less gain at the top level
    for pin in LEVELS:
        write_run(tmp_path, pin, -4.0, -6.0, gain=GAIN * (10 ** (-1 / 20) if pin == -30 else 1))
    with pytest.raises(two_tone.FigureError, match="fundamental gain"):
        two_tone.figures(tmp_path)


def test_product_at_the_floor_fails(tmp_path):
    for pin in LEVELS:
        write_run(tmp_path, pin, -4.0, -6.0, floor_db=10.0 if pin == -40 else 40.0)
    with pytest.raises(two_tone.FigureError, match="floor"):
        two_tone.figures(tmp_path)


def test_product_clear_of_the_floor_passes(tmp_path):
    for pin in LEVELS:
        write_run(tmp_path, pin, -4.0, -6.0, floor_db=30.0)
    assert two_tone.figures(tmp_path)["iip3_dbm"] == pytest.approx(-6.0, abs=0.1)


def test_window_off_the_grid_fails(tmp_path):
    for pin in LEVELS:
        write_run(tmp_path, pin, -4.0, -6.0, step=6e-12)
    with pytest.raises(two_tone.FigureError, match="FFT grid"):
        two_tone.figures(tmp_path)
