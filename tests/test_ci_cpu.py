import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(HERE), "scripts")
sys.path.insert(0, SCRIPTS)

import ci_cpu  # noqa: E402

START = 1_700_000_000


def tool_run(folder, relative, seconds, command="ngspice -b run.sp", start=START):
    """A log and its .cmd as signoff leaves them, the log written seconds after the command."""
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = log.with_name(log.name + ".cmd")
    cmd.write_text(f"cd {log.parent} && {command}\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (start + seconds, start + seconds))


@pytest.fixture
def report(tmp_path):
    tool_run(tmp_path, "spec/wake/tt/run.log", 360)
    tool_run(tmp_path, "spec/wake/tt/post.log", 6, "bash -c python3 scripts/wake_figures.py")
    tool_run(tmp_path, "spec/wake/ss_cold/run.log", 420)
    tool_run(tmp_path, "spec/wake/tt_sample_1/run.log", 300)
    tool_run(tmp_path, "spec/replica/ff_hot/run.log", 30)
    tool_run(tmp_path, "cells/core/extract.log", 12, "magic -dnull")
    tool_run(tmp_path, "faults/replica_reads_low/run.log", 900, "/opt/signoff/bin/signoff run x")
    tool_run(tmp_path, "faults/replica_reads_low/patch.log", 0, "patch -p1")
    tool_run(tmp_path, "faults/replica_reads_low/run/spec/replica/tt/run.log", 60)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 720}}}))
    return tmp_path


def test_runs_by_bench_corner_and_fault(report):
    found = {}
    for group, bench, point, seconds in ci_cpu.runs(report):
        found[(group, bench, point)] = found.get((group, bench, point), 0) + seconds
    assert found[("bench", "wake", "tt")] == pytest.approx(366)
    assert found[("bench", "wake", "ss_cold")] == pytest.approx(420)
    assert found[("fault replica_reads_low", "replica", "tt")] == pytest.approx(60)
    assert found[("tools", "cells", "")] == pytest.approx(12)
    assert sum(found.values()) == pytest.approx(366 + 420 + 300 + 30 + 12 + 60)


def test_corner_of_point_folders():
    assert ci_cpu.corner_of("ss_cold") == "ss_cold"
    assert ci_cpu.corner_of("tt_sample_10003") == "samples"
    assert ci_cpu.corner_of("ff_hot_emf_63.2m") == "ff_hot"
    assert ci_cpu.corner_of("ss_cold_hv") == "ss_cold"
    assert ci_cpu.corner_of("slow") == "other"


def test_table_rows_and_total(report):
    lines, total = ci_cpu.table(report)
    assert total == pytest.approx(1188)
    wake = next(line for line in lines if line.startswith("wake "))
    words = wake.split()
    assert words[1:4] == ["3", "18.1", "6.03"]
    assert words[4:7] == ["6.1", "7.0", "-"]
    assert words[-2] == "5.0"
    assert any(line.startswith("replica (fault replica_reads_low)") for line in lines)
    assert lines[-1].startswith("wall minutes by check") and "spec 12.0" in lines[-1]


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "ci_cpu.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no tool logs" in result.stderr
