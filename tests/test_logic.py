import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "cal_sar_cosim.sv", ROOT / "rtl" / "cal_sar.sv"]
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, cwd, timeout):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def test_self_checking_bench(tmp_path):
    image = tmp_path / "tb.vvp"
    status, log = run([tool("iverilog"), "-g2012", "-o", str(image), "-s", "cal_sar_tb",
                       str(ROOT / "tb" / "cal_sar_tb.sv"), str(ROOT / "rtl" / "cal_sar.sv")],
                      tmp_path, 60)
    assert status == 0, log
    status, log = run([tool("vvp"), "-n", str(image)], tmp_path, 120)
    assert status == 0, log

    totals = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.MULTILINE)
    assert totals, f"no summary line in the bench output:\n{log}"
    passed, failed = map(int, totals[-1])
    assert failed == 0, log
    assert passed > 100
    assert figures(log).get("x_outputs") == 0, log


def test_cosim_smoke(tmp_path):
    status, log = run([tool("iverilog"), "-g2012", "-o", "cal_sar.vvp", "-s", "cal_sar_cosim"]
                      + [str(path) for path in RTL], tmp_path, 60)
    assert status == 0, log
    shutil.copy(ROOT / "tests" / "cases" / "cosim_smoke.sp", tmp_path)
    status, log = run([tool("ngspice"), "-b", "cosim_smoke.sp"], tmp_path, 300)
    assert status == 0, log

    values = figures(log)
    for name in ("code", "strobe_delay_ns", "first_strobe_ns", "trial4_ns", "done_ns", "cal_fail", "guard",
                 "rep_en", "first_trial_bit3"):
        assert name in values, f"{name} missing from the ngspice output:\n{log}"

    # Reset is released at 52 ns, so the priming slot starts on the clock edge at 60 ns and
    # trial k at 560 + 500 k ns; the first strobe is trial 0's.
    assert values["code"] == 9
    assert values["cal_fail"] == 0
    assert values["guard"] == 1
    assert values["rep_en"] == 0
    assert values["first_trial_bit3"] == 1
    assert values["strobe_delay_ns"] == pytest.approx(15.0, abs=0.05)
    assert values["first_strobe_ns"] == pytest.approx(575.0, abs=1.0)
    assert values["trial4_ns"] == pytest.approx(2060.0, abs=1.0)
    assert values["done_ns"] == pytest.approx(2310.0, abs=1.0)
