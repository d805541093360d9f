import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ring_measure
import ring_netlist

RING = """\
.subckt cell vring vss inp inn outp outn vbase vctrl
r1 outp vring 1k
r2 outn vring 1k
.ends
.subckt buffer avdd vss inp inn outp outn
r1 outp avdd 1k
.ends
.subckt vco avdd vss vctrl outp outn
xbias avdd vss vring vbase vctrl bias
x1 vring vss p1 n1 p2 n2 vbase vctrl cell
x2 vring vss p2 n2 p3 n3 vbase vctrl cell
* crossed outputs
x3 vring vss p3 n3 n1 p1 vbase
+ vctrl cell
xbuf avdd vss p1 n1 outp outn buffer $ tap
cw p1 vss 15f
.ends
"""


def test_ring_cells_follow_the_loop_and_leave_the_buffer_out():
    cells = ring_netlist.ring_cells(ring_netlist.subcircuits(RING))
    assert [cell["name"] for cell in cells] == ["x1", "x2", "x3"]
    assert cells[2]["nets"]["outp"] == "n1"


def test_open_ring_drives_the_first_cell_and_loads_its_old_inputs():
    text, _ = ring_netlist.open_ring(RING)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "vco_open"]
    assert lines[0].split()[-8:] == list(ring_netlist.OPEN_PORTS)
    first = next(line for line in lines if line.startswith("x1 "))
    assert first.split()[3:5] == ["ring_drive_p", "ring_drive_n"]
    load = next(line for line in lines if line.startswith("xring_load "))
    assert load.split()[1:7] == ["copy_vring", "vss", "p1", "n1", "load_p", "load_n"]
    assert "ecopy_vring copy_vring vss vring vss 1" in lines
    assert "ereturn_p ring_return_p vss p1 vss 1" in lines
    assert any(line.startswith("xlatch_cell ") for line in lines)
    assert not any(line.startswith("xlatch") for line in ring_netlist.open_ring(RING, latch=False)[0].splitlines())


def test_a_chain_without_a_loop_is_refused():
    broken = RING.replace("x3 vring vss p3 n3 n1 p1", "x3 vring vss p3 n3 q1 q2")
    with pytest.raises(ring_netlist.NetlistError):
        ring_netlist.ring_cells(ring_netlist.subcircuits(broken))


def test_crossings_of_three_poles_and_a_high_pass():
    def loop(f):
        s = 2j * np.pi * np.asarray(f)
        zero, pole = 2 * np.pi * 50e6, 2 * np.pi * 2e9
        return -8.0 * ((s / zero) / (1 + s / zero) / (1 + s / pole)) ** 3

    f = np.logspace(6, 10.6, 400)
    found = ring_measure.zero_phase_crossings(f, loop(f))
    assert len(found) == 2
    for frequency, gain in found:
        exact = loop(frequency)
        assert abs(np.angle(exact)) < math.radians(0.5)
        assert gain == pytest.approx(abs(exact), rel=0.01)
    low, high = sorted(found)
    assert low[0] < 100e6 < 1e9 < high[0]
    mode = ring_measure.ring_mode([low, (high[0], 2.0)])
    assert mode[0] == high[0]
    assert ring_measure.low_loop_gain(found, mode) == pytest.approx(low[1])
    assert ring_measure.cm_loop_gain([]) == 0.0


def test_latch_ratio_from_cell_impedances():
    load, latch = 2e-3, 1e-3
    y = np.array([[load, latch], [latch, load]])
    z = np.linalg.inv(y)
    z_dm = z[0, 0] - z[0, 1]
    z_cm = z[0, 0] + z[0, 1]
    assert ring_measure.latch_ratio(z_dm, z_cm) == pytest.approx(0.5)


def test_fundamentals_of_a_square_drive():
    f = 2.5e9
    t = np.linspace(0, 4e-9, 40001)
    drive = 0.3 * np.sign(np.sin(2 * np.pi * f * t + 0.1))
    returned = 0.5 * np.sin(2 * np.pi * f * t + 0.1)
    frequency, driven, back = ring_measure.fundamentals(t, drive, returned, 1e-9, 4e-9)
    assert frequency == pytest.approx(f, rel=1e-3)
    assert abs(driven) == pytest.approx(4 / math.pi * 0.3, rel=0.01)
    assert abs(back) == pytest.approx(0.5, rel=0.01)
    assert abs(np.angle(back / driven)) < 0.01


def test_growth_figures():
    levels = [0.05, 0.1, 0.2, 0.4, 0.6, 0.8]
    ratios = [3.0, 2.8, 2.0, 1.5, 1.0 - 0.2, 0.6]
    full, least = ring_measure.growth_figures(levels, ratios)
    assert full == pytest.approx(0.4 + 0.5 / 0.7 * 0.2)
    assert least == pytest.approx(np.interp(0.8 * full, levels, ratios))
    full, least = ring_measure.growth_figures([0.05, 0.1], [0.8, 0.7])
    assert full is None and least == pytest.approx(0.7)


def test_settle_time_of_a_decaying_step():
    f_final = 2e9
    t = np.linspace(0, 40e-9, 400001)
    step = 5e-9
    frequency = f_final * (1 + 0.02 * np.exp(-(t - step) / 3e-9) * (t > step))
    phase = 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])
    edges = ring_measure.edge_times(t, np.sin(phase))
    settle, settled = ring_measure.settle_time(edges, step, 40e-9)
    assert settled
    # 2% decays to 0.1% after ln(20) time constants
    assert settle == pytest.approx(3e-9 * math.log(20), abs=1.1e-9)


def test_unsettled_run_gives_its_whole_segment():
    t = np.linspace(0, 30e-9, 300001)
    frequency = 2e9 * (1 + 0.05 * t / 30e-9)
    phase = 2 * np.pi * np.cumsum(frequency) * (t[1] - t[0])
    edges = ring_measure.edge_times(t, np.sin(phase))
    settle, settled = ring_measure.settle_time(edges, 5e-9, 30e-9)
    assert not settled and settle == pytest.approx(25e-9)


def test_spread():
    assert ring_measure.spread_pct([100.0, 101.0, 99.0]) == pytest.approx(2.0)
