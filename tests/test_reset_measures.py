import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches"))

import spice
from test_bench_measures import run_deck

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

CELL_NODES = ["ap1", "ap2", "ap3", "an1", "an2", "an3", "bp", "bp1", "bp2", "bp3", "bn1", "bn2",
              "bn3", "mid", "leg0", "leg1", "leg2", "leg3"]
BIAS_NODES = ["vrep", "rmid", "rleg0", "rleg1", "rleg2", "rleg3", "vdrain", "band2n", "leg2on"]
VCO_NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "vring", "vbp", "vraised", "ga1", "ga2", "ga3",
             "gb1", "gb2", "gb3", "enb"]


def followers(nodes, port="rest"):
    return "\n".join(f"e_{node} {node} 0 {port} 0 1" for node in nodes)


# every probed node of the ring at 0.5 V, except bn of the second cell, which follows kick,
# and the sequencer lines; the phases are scaled to tref = 1 ns
def stand_in(kick_v, ring_en_v, cell_nodes=CELL_NODES):
    return f"""\
.param tref = 1n
.param tpre = {{18*tref}}
.param tpump = {{tpre+10*tref}}
.param treset = {{tpump+20*tref}}
.param trelease = {{treset+20*tref}}
.param tstop = {{trelease+8*tref}}
.csparam tref = {{tref}}
.csparam tpre = {{tpre}}
.csparam tpump = {{tpump}}
.csparam treset = {{treset}}
.csparam trelease = {{trelease}}
.csparam tstop = {{tstop}}
.subckt cell rest kick
{followers(cell_nodes)}
e_bn bn 0 kick 0 1
.ends
.subckt leg_switch rest
e_bitn bitn 0 rest 0 1
.ends
.subckt ring_bias rest
{followers(BIAS_NODES)}
xleg1 rest leg_switch
xleg2 rest leg_switch
xleg3 rest leg_switch
.ends
.subckt vco rest kick
{followers(VCO_NODES)}
x1 rest rest cell
x2 rest kick cell
x3 rest rest cell
xbias rest ring_bias
.ends
xvco rest kick vco
vrest rest 0 0.5
vkick kick 0 pwl(0 0.5 35n 0.5 35.1n {kick_v} 40n {kick_v} 40.1n 0.5)
vring_en ring_en 0 pwl(0 0.5 52n 0.5 52.1n {ring_en_v} 56n {ring_en_v} 56.1n 0.5)
vctrl vctrl 0 0.5
vband band 0 0.5
vbuf ib_buf 0 0.5
vcc vcore 0 1.2
vdd avdd 0 2.5
rload avdd 0 2.5k
"""


def largest(log):
    lines = [line for line in log.splitlines() if line.startswith("largest:")]
    assert len(lines) == 1, log
    return lines[0]


@needs_ngspice
@pytest.mark.parametrize("kick_v", [-1.5, 2.5])
def test_active_resistor_stress_in_either_sign(tmp_path, kick_v):
    figures, log = run_deck(tmp_path, stand_in(kick_v, 1.7), "reset.sp")
    assert not spice.failures(log), log
    assert figures["vgs_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vgs_window_max_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vgs_reset_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert "x2.xrb gate vctrl to xvco.x2.bn" in largest(log)


@needs_ngspice
def test_larger_stress_later_wins(tmp_path):
    figures, log = run_deck(tmp_path, stand_in(-0.5, 2.2), "reset.sp")
    assert not spice.failures(log), log
    assert figures["vgs_max_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["vgs_window_max_v"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vgs_reset_max_v"] == pytest.approx(2.2, abs=1e-3)
    assert "xbias.xinv gate ring_en to vss" in largest(log)


@needs_ngspice
def test_quiet_phases_read_the_rest_levels(tmp_path):
    # band at 0.5 V against vcore at 1.2 V is the largest pair without a kick
    figures, log = run_deck(tmp_path, stand_in(-1.5, 1.7), "reset.sp")
    assert not spice.failures(log), log
    assert figures["vgs_startup_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["vgs_release_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["vring_up_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["avdd_reset_ma"] == pytest.approx(1.0, rel=1e-3)


@needs_ngspice
def test_missing_node_fails(tmp_path):
    nodes = [node for node in CELL_NODES if node != "leg0"]
    figures, log = run_deck(tmp_path, stand_in(-1.5, 1.7, cell_nodes=nodes), "reset.sp")
    assert spice.failures(log)
