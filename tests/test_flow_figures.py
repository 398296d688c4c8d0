import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "flow_figures.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import flow_figures as ff  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
"""

REPORT = """\
setup_slack slow 0.8911
hold_slack slow 0.4001
setup_slack fast 2.2783
hold_slack fast 0.2026
sw_path_rise slow 6.948935316053451e-10
sw_path_fall slow 1.22212528985699e-9
[INFO ANT-0002] Found 0 net violations.
antenna_nets 0
routed_nets 159
unrouted_nets 0
"""

DRC_ENTRY = """\
violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
"""


def work_folder(tmp_path, route_log=ROUTE_LOG, report=REPORT, drc=""):
    logs = tmp_path / "logs" / ff.DESIGN
    reports = tmp_path / "reports" / ff.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route_log is not None:
        (logs / "5_2_route.log").write_text(route_log)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if report is not None:
        (tmp_path / "report.log").write_text(report)
    return tmp_path


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def test_clean_block(tmp_path):
    values = ff.figures(work_folder(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(0.8911)
    assert values["hold_slack_ns"] == pytest.approx(0.2026)
    assert values["sw_path_rise_ns"] == pytest.approx(0.6949, abs=1e-4)
    assert values["sw_path_fall_ns"] == pytest.approx(1.2221, abs=1e-4)


def test_violations_add_up(tmp_path):
    report = REPORT.replace("antenna_nets 0", "antenna_nets 2").replace("unrouted_nets 0",
                                                                         "unrouted_nets 1")
    values = ff.figures(work_folder(tmp_path, report=report, drc=DRC_ENTRY * 4))
    assert values["drc_violations"] == 4
    assert values["violations"] == 7


def test_negative_slack_is_printed(tmp_path):
    report = REPORT.replace("hold_slack fast 0.2026", "hold_slack fast -0.0150")
    status, out, _ = run(work_folder(tmp_path, report=report))
    assert status == 0
    assert "hold_slack_ns = -0.0150" in out


@pytest.mark.parametrize("change", [
    dict(route_log="routing ended\n"),
    dict(route_log=None),
    dict(drc=None),
    dict(report=None),
    dict(report=REPORT.replace("setup_slack fast 2.2783\n", "")),
    dict(report=REPORT.replace("hold_slack slow 0.4001", "hold_slack slow 1e+30")),
    dict(report=REPORT.replace("hold_slack slow 0.4001", "hold_slack slow INF")),
    dict(report=REPORT.replace("antenna_nets 0\n", "")),
    dict(report=REPORT.replace("routed_nets 159", "routed_nets 0")),
    dict(report=REPORT.replace("sw_path_rise slow 6.948935316053451e-10\n", "")),
    dict(report=REPORT.replace("6.948935316053451e-10", "0.6949")),
])
def test_missing_figure_prints_nothing(tmp_path, change):
    status, out, err = run(work_folder(tmp_path, **change))
    assert status != 0
    assert out == ""
    assert "flow_figures:" in err
