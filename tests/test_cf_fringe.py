import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "cf_fringe.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import cf_fringe as cf  # noqa: E402

# A stand-in for the kit's MIM: 2 fF per um2, so w=6 l=6 is 72 fF.
HEADER = """\
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplate c0 c1 {2e-15*w*l}
.ends
"""

NETLIST = """\
* core, extracted by Magic
.subckt core pad drain vss
X0 drain gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X80 gate1 drain sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X81 pad gate1 sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw1 drain gate1 8.6e-15
Cw2 gate1 drain
+ 1.4f
Cw3 drain vss 5e-15
Cw4 gate1 vss 31e-15
.ends core
"""


def run(tmp_path, netlist=NETLIST, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    if netlist is not None:
        (tmp_path / "core.spice").write_text(netlist)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "core.spice"))
    return subprocess.run([sys.executable, SCRIPT, "drain", "gate1"], capture_output=True,
                          text=True, env=env)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


# NETLIST READING
def test_across_takes_the_mim_and_both_wiring_orders():
    mim, wires = cf.across(NETLIST, "drain", "gate1")
    assert mim.startswith("X80 ")
    assert [line.split()[0] for line in wires] == ["Cw1", "Cw2"]
    assert wires[1].endswith("1.4f")


def test_across_ignores_capacitors_to_other_nets():
    _, wires = cf.across(NETLIST, "gate1", "drain")
    assert not any(line.startswith(("Cw3", "Cw4")) for line in wires)


@pytest.mark.parametrize("netlist", [NETLIST.replace("X80 gate1 drain", "X80 gate1 vss"),
                                     NETLIST.replace("X81 pad gate1", "X81 drain gate1")])
def test_across_needs_exactly_one_mim(netlist):
    with pytest.raises(cf.FringeError):
        cf.across(netlist, "drain", "gate1")


# WHOLE SCRIPT
def test_known_answer(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fringe_ff"] == pytest.approx(10.0, rel=1e-4)
    assert values["mim_ff"] == pytest.approx(72.0, rel=1e-4)


def test_no_wiring_gives_zero(tmp_path):
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Cw1", "Cw2", "+")))
    result = run(tmp_path, bare)
    assert result.returncode == 0, result.stderr
    assert abs(figures(result.stdout)["fringe_ff"]) < 1e-3


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path, netlist=None)
    assert result.returncode != 0
    assert "fringe_ff" not in result.stdout


def test_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT, "drain", "gate1"], capture_output=True,
                            text=True, env=env)
    assert result.returncode != 0


def test_missing_mim_fails(tmp_path):
    result = run(tmp_path, NETLIST.replace("X80 gate1 drain", "X80 gate1 pad"))
    assert result.returncode != 0
    assert "fringe_ff" not in result.stdout


def test_header_without_the_mim_model_fails(tmp_path):
    result = run(tmp_path, header=".subckt nothing a b\n.ends\n")
    assert result.returncode != 0
    assert "fringe_ff" not in result.stdout
