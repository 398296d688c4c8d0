import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(HERE), "scripts")
sys.path.insert(0, SCRIPTS)

import stability  # noqa: E402

HEADER = " frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2\n"


def write_sparams(folder, frequency, s11, s12, s21, s22):
    path = folder / "sparams.dat"
    with open(path, "w") as handle:
        handle.write(HEADER)
        for row in zip(frequency, s11, s12, s21, s22):
            values = [row[0]]
            for value in row[1:]:
                values += [value.real, value.imag]
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def constant(value, count):
    return np.full(count, complex(value))


def test_unilateral_mu_is_one_over_s22():
    # with S12 = 0, mu = 1 / |S22| whatever S11 is; a swapped port gives 1 / |S11|
    frequency = np.array([50e6, 20e9])
    s11, s12, s21, s22 = constant(0.8, 2), constant(0, 2), constant(3, 2), constant(0.5j, 2)
    mu = stability.edwards_sinsky_mu(s11, s12, s21, s22)
    assert mu == pytest.approx([2.0, 2.0], rel=1e-9)
    result = stability.figures(frequency, [s11, s12, s21, s22])
    assert result["mu_min"] == pytest.approx(2.0, rel=1e-9)


def test_matched_bilateral_known_value():
    # S11 = S22 = 0: mu = 1 / |S12 S21|
    s = [constant(0, 1), constant(0.1, 1), constant(-2, 1), constant(0, 1)]
    assert stability.edwards_sinsky_mu(*s)[0] == pytest.approx(5.0, rel=1e-9)


def test_complex_case_needs_the_conjugate():
    # 0.75 / (|0.5j - 0.175j| + 0.1); without the conjugate on S11 it reads 0.75 / 0.775 = 0.968
    s = [constant(0.5j, 1), constant(0.1, 1), constant(1, 1), constant(0.5j, 1)]
    assert stability.edwards_sinsky_mu(*s)[0] == pytest.approx(1.7647, abs=1e-3)


@pytest.mark.parametrize("order", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_point_in_either_order(tmp_path, order):
    frequency = np.array([50e6, 1e9, 5e9, 20e9])
    s22 = np.array([0.1, order[0], order[1], 0.1], dtype=complex)
    write_sparams(tmp_path, frequency, constant(0.3, 4), constant(0, 4), constant(2, 4), s22)
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "stability.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    worst_ghz = 1.0 if order[0] > order[1] else 5.0
    assert "mu_min = 2\n" in done.stdout
    assert f"mu_min_ghz = {worst_ghz:g}\n" in done.stdout


@pytest.mark.parametrize("low, high", [(50e6, 19.905e9), (52e6, 20e9)])
def test_sweep_short_of_the_band_fails(low, high):
    frequency = np.array([low, 1e9, high])
    s = [constant(0.3, 3), constant(0, 3), constant(2, 3), constant(0.5, 3)]
    with pytest.raises(stability.FigureError, match="does not span"):
        stability.figures(frequency, s)


def test_points_outside_the_band_are_left_out():
    # the sweep's grid brackets the band; 47.4 MHz and 21 GHz lie outside it
    frequency = np.array([47.4e6, 50.2e6, 1e9, 19.999999e9, 21e9])
    s22 = np.array([0.9, 0.3, 0.25, 0.4, 0.9], dtype=complex)
    s = [constant(0.3, 5), constant(0, 5), constant(2, 5), s22]
    result = stability.figures(frequency, s)
    assert result["mu_min"] == pytest.approx(2.5, rel=1e-9)
    assert result["mu_min_ghz"] == pytest.approx(19.999999, rel=1e-9)


def test_unstable_two_port_reads_below_one():
    s = [constant(0.9, 1), constant(0.3, 1), constant(4, 1), constant(0.9, 1)]
    assert stability.edwards_sinsky_mu(*s)[0] < 1


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "stability.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_garbled_input_fails(tmp_path):
    path = write_sparams(tmp_path, np.array([1e9, 2e9]), constant(0.3, 2), constant(0, 2),
                         constant(2, 2), constant(0.5, 2))
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    with pytest.raises(stability.FigureError):
        stability.read_sparams(path)


def test_wrong_columns_fail(tmp_path):
    path = write_sparams(tmp_path, np.array([1e9]), constant(0.3, 1), constant(0, 1),
                         constant(2, 1), constant(0.5, 1))
    path.write_text(path.read_text().replace("s_2_1 s_2_1 s_2_2 s_2_2", "s_2_2 s_2_2 s_2_1 s_2_1"))
    with pytest.raises(stability.FigureError):
        stability.read_sparams(path)
