import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop


def test_read_states_of_a_known_file(tmp_path):
    path = tmp_path / "ctrl_state.txt"
    path.write_text("18662 0 2336 128 126 11 1\n34145 2254438 2340 127 0 12 1\n")
    states = loop.read_states(path)
    assert states.shape == (2, 7)
    assert states[1, 0] == pytest.approx(34.145e-9)
    assert list(states[1, 1:]) == [2254438, 2340, 127, 0, 12, 1]


@pytest.mark.parametrize("text", ["", "18662 0 2336 128 126 11\n", "18662 0 2336 x 126 11 1\n",
                                  "18662 -1 2336 128 126 11 1\n"])
def test_read_states_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "ctrl_state.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        loop.read_states(path)


def test_read_states_needs_the_file(tmp_path):
    with pytest.raises(RuntimeError):
        loop.read_states(tmp_path / "ctrl_state.txt")


def test_probe_edges_take_the_first_reference_edge():
    t = np.linspace(0, 40e-9, 4001)
    ref_out = np.where((t > 12.4e-9) & (t < 20e-9), 1.2, 0.0)
    clk_dtc = np.where((t > 18.6e-9) & (t < 26e-9) | (t > 34.2e-9), 1.2, 0.0)
    delay, dtc = loop.probe_edges({"time": t, "v(ref_out)": ref_out, "v(clk_dtc)": clk_dtc}, "", 1.2)
    assert delay == pytest.approx(12.4e-9 - loop.PROBE_REF, abs=2e-11)
    assert np.allclose(dtc, [18.6e-9, 34.2e-9], atol=2e-11)


def test_probe_edges_fail_without_edges():
    t = np.linspace(0, 40e-9, 401)
    flat = np.zeros(t.size)
    with pytest.raises(RuntimeError):
        loop.probe_edges({"time": t, "v(ref_out)": flat, "v(clk_dtc)": flat}, "", 1.2)
