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
    frequency = np.array([1e9, 2e9])
    s11, s12, s21, s22 = constant(0.8, 2), constant(0, 2), constant(3, 2), constant(0.5j, 2)
    mu = stability.edwards_sinsky_mu(s11, s12, s21, s22)
    assert mu == pytest.approx([2.0, 2.0], rel=1e-9)
    result = stability.figures(frequency, [s11, s12, s21, s22])
    assert result["mu_min"] == pytest.approx(2.0, rel=1e-9)


def test_matched_bilateral_known_value():
    # S11 = S22 = 0: mu = 1 / |S12 S21|
    s = [constant(0, 1), constant(0.1, 1), constant(-2, 1), constant(0, 1)]
    assert stability.edwards_sinsky_mu(*s)[0] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("order", [(0.25, 0.5), (0.5, 0.25)])
def test_worst_point_in_either_order(tmp_path, order):
    frequency = np.array([1e9, 5e9])
    s22 = np.array([order[0], order[1]], dtype=complex)
    write_sparams(tmp_path, frequency, constant(0.3, 2), constant(0, 2), constant(2, 2), s22)
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "stability.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    worst_ghz = 1.0 if order[0] > order[1] else 5.0
    assert "mu_min = 2\n" in done.stdout
    assert f"mu_min_ghz = {worst_ghz:g}\n" in done.stdout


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
