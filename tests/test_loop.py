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


def test_read_states_until_a_time_leave_out_later_rows_and_a_partial_line(tmp_path):
    path = tmp_path / "ctrl_state.txt"
    path.write_text("18662 0 2336 128 126 11 1\n34145 2254438 2340 127 0 12 1\n49770 45")
    states = loop.read_states(path, until=30e-9)
    assert states.shape == (1, 7)
    assert states[0, 1] == 0
    assert loop.read_states(path, until=1e-6).shape == (2, 7)
    with pytest.raises(RuntimeError):
        loop.read_states(path, until=10e-9)


def pause_record(offset, cycles=50, vctrl=1.95):
    """Edges of a settling run that sits offset past its reference, up to its pause."""
    t = np.arange(0, cycles * loop.T_REF, 10e-12)
    phase = (t % loop.T_REF) / loop.T_REF
    ref = np.where(phase < 0.5, 1.2, 0.0)
    late = ((t - offset) % loop.T_REF) / loop.T_REF
    dtc = np.where((late < 0.5) | (t < loop.T_REF / 2), 1.2, 0.0)
    return {"time": t, "v(ref_out)": ref, "v(clk_dtc)": dtc,
            "v(vctrl)": np.full(t.size, vctrl), "v(xlpf.zero)": np.full(t.size, vctrl - 0.01)}


def test_paused_state_takes_the_codes_before_the_pause_and_the_mean_offset(tmp_path):
    data = pause_record(20e-12)
    (tmp_path / "ctrl_state.txt").write_text(
        "500000 10 2336 128 126 11 1\n600000 20 2340 127 0 12 1\n900000 30 2350 126 0 12 1\n")
    start = loop.paused_state(tmp_path, data, 1.2)
    assert (start["residue"], start["gain"], start["trim"]) == (20, 2340, 127)
    assert start["time"] == pytest.approx(600e-9)
    assert start["offset"] == pytest.approx(20e-12, abs=2e-12)
    assert start["vctrl"] == pytest.approx(1.95)
    assert start["zero"] == pytest.approx(1.94)


def test_paused_state_needs_enough_cycles(tmp_path):
    (tmp_path / "ctrl_state.txt").write_text("50000 10 2336 128 126 11 1\n")
    with pytest.raises(RuntimeError):
        loop.paused_state(tmp_path, pause_record(20e-12, cycles=20), 1.2)


class FinishedRun:
    def __init__(self, error=None):
        self.error = error

    def done(self):
        return True

    def result(self):
        if self.error:
            raise self.error
        return {}


def test_wait_for_pause_fails_when_the_run_ends_without_it(tmp_path):
    with pytest.raises(RuntimeError, match="without writing"):
        loop.wait_for_pause(tmp_path, FinishedRun())
    with pytest.raises(loop.spice.SimulationError):
        loop.wait_for_pause(tmp_path, FinishedRun(loop.spice.SimulationError("stopped")))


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


def divider_record(ratios, drop=None):
    """A record whose oscillator edges are counted into divider cycles of the given ratios."""
    period = 1 / 1736.6e6
    t = np.arange(0, (sum(ratios) + 40) * period, period / 20)
    phase = t / period
    vco = np.sin(2 * np.pi * phase)
    if drop is not None:
        vco = np.where(np.abs(phase - drop) < 0.75, 0.5, vco)
    div = np.zeros(t.size)
    p_bits = np.zeros((4, t.size))
    start = 2.25
    for ratio in ratios:
        inside = (phase >= start) & (phase < start + ratio)
        div[inside & (phase < start + ratio / 2)] = 1.2
        ready = inside & (phase >= start + 3e-9 / period)
        for i in range(4):
            p_bits[i, ready] = 1.2 * (((ratio - 16) >> i) & 1)
        later = phase >= start + ratio
        for i in range(4):
            p_bits[i, later] = 1.2 * (((ratio - 16) >> i) & 1)
        start += ratio
    data = {"time": t, "v(xtop.div_out)": div, "v(xtop.vco_p)": vco, "v(xtop.vco_n)": -vco}
    data.update({f"v(xtop.p{i})": p_bits[i] for i in range(4)})
    return data


def test_count_errors_of_a_right_sequence():
    ratios = [27, 28, 27, 27, 28, 27, 27, 28, 27, 27, 28, 27]
    errors, counts = loop.count_errors(divider_record(ratios), 1.2, 0.0)
    assert errors == 0
    assert [count for count, _ in counts] == ratios[:len(counts)]
    assert len(counts) >= loop.TRANSISTOR_CYCLES


def test_count_errors_catch_a_lost_edge():
    ratios = [27, 28, 27, 27, 28, 27, 27, 28, 27, 27, 28, 27]
    errors, counts = loop.count_errors(divider_record(ratios, drop=2 + 27 + 10), 1.2, 0.0)
    assert errors == 1
    assert counts[1] == (27, 28)


def test_count_errors_need_enough_cycles():
    with pytest.raises(RuntimeError):
        loop.count_errors(divider_record([27, 28, 27]), 1.2, 0.0)


HEADER = """
* slow
.lib /kit/cornerMOSlv.lib mos_ss
.option seed=1 method=trap
.temp 85
.param vdd=2.375
.param vcore=1.14
"""


def settled_folder(folder, header=HEADER):
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    for name in ("cells.spice", "settling.raw", "ctrl_state.txt"):
        (folder / name).write_text("x\n")
    return folder


def test_corner_environment_of_a_known_folder(tmp_path):
    folder = settled_folder(tmp_path / "slow")
    corner = loop.corner_environment(folder)
    assert corner["SIGNOFF_VDD"] == "2.375" and corner["SIGNOFF_VCORE"] == "1.14"
    assert corner["SIGNOFF_TEMP"] == "85" and corner["SIGNOFF_CORNER"] == "slow"
    assert corner["SIGNOFF_HEADER"] == str(folder / "header.spice")
    assert corner["SIGNOFF_NETLIST"] == str(folder / "cells.spice")


def test_corner_environment_needs_the_settled_state(tmp_path):
    folder = settled_folder(tmp_path / "typ")
    (folder / "ctrl_state.txt").unlink()
    with pytest.raises(RuntimeError):
        loop.corner_environment(folder)


@pytest.mark.parametrize("line", [".param vdd=2.375", ".param vcore=1.14", ".temp 85"])
def test_corner_environment_rejects_a_header_without_a_setting(tmp_path, line):
    folder = settled_folder(tmp_path / "slow", HEADER.replace(line, ""))
    with pytest.raises(RuntimeError):
        loop.corner_environment(folder)


SLOW_HEADER = """
* slow
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=trap
.temp 85
.param vdd=2.375
.param vcore=1.14
"""


def test_typical_header_swaps_every_section_and_keeps_the_supplies():
    text = loop.typical_header(SLOW_HEADER)
    assert ".lib /kit/cornerMOSlv.lib mos_tt" in text and ".lib /kit/cornerMOShv.lib mos_tt" in text
    assert ".lib /kit/cornerRES.lib res_typ" in text and ".lib /kit/cornerHBT.lib hbt_typ" in text
    assert ".lib /kit/cornerCAP.lib cap_typ" in text and ".lib /kit/cornerDIO.lib dio_tt" in text
    assert ".temp 27" in text and ".temp 85" not in text
    assert ".param vdd=2.375" in text and ".param vcore=1.14" in text
    assert "_ss" not in text and "wcs" not in text


@pytest.mark.parametrize("line", [".lib /kit/cornerHBT.lib hbt_wcs", ".temp 85"])
def test_typical_header_rejects_a_header_without_a_section(line):
    with pytest.raises(RuntimeError):
        loop.typical_header(SLOW_HEADER.replace(line, ""))


def test_probe_spacing_of_a_settled_divider():
    edges = np.array([9.658, 23.099, 38.641, 54.670, 70.801, 86.968]) * 1e-9
    assert loop.probe_spacing(edges) == pytest.approx([16.131e-9, 16.167e-9], abs=1e-12)


@pytest.mark.parametrize("edges", [[17.743, 21.433, 30.182, 36.694, 42.256, 60.677],
                                   [0.0, 18.4, 24.0], [0.0, 5.6, 24.0], [1.0, 2.0],
                                   [0.0, 15.6, 15.6], [0.0, 15.6, float("nan")]])
def test_probe_spacing_rejects_an_irregular_or_short_probe(edges):
    with pytest.raises(RuntimeError):
        loop.probe_spacing(np.array(edges) * 1e-9)


@pytest.mark.parametrize("kvco, code", [(220e6, 2), (157e6, 3), (250e6 / 0.7, 0), (250e6 / 0.93, 1)])
def test_pump_scale_brings_the_loop_gain_nearest_the_plan(kvco, code):
    assert loop.pump_scale(kvco) == code


@pytest.mark.parametrize("kvco", [1927e6, 2 * 250e6 / 0.7 * 1.01, 250e6 / 1.4 / 2 * 0.99, 0.0, -100e6])
def test_pump_scale_refuses_a_gain_no_scale_brings_within_two(kvco):
    with pytest.raises(RuntimeError):
        loop.pump_scale(kvco)


def test_pump_scale_keeps_the_edges_of_the_range():
    assert loop.pump_scale(2 * 250e6 / 0.7 * 0.99) == 0
    assert loop.pump_scale(250e6 / 1.4 / 2 * 1.01) == 3


def test_settling_time_constant_follows_the_corner_filter():
    nominal = {"r_ohm": 8.5e3, "c1_f": 75.2e-12, "c2_f": 4.0e-12}
    slow = {"r_ohm": 9344.0, "c1_f": 82.7e-12, "c2_f": 4.44e-12}
    at_nominal = loop.settling_time_constant(3, 157e6, nominal)
    at_slow = loop.settling_time_constant(3, 157e6, slow)
    assert 470e-9 < at_nominal < 490e-9
    assert 630e-9 < at_slow < 655e-9


def test_settling_time_constant_takes_the_slower_pump_case():
    slow = {"r_ohm": 9344.0, "c1_f": 82.7e-12, "c2_f": 4.44e-12}
    single = [loop.measure.slowest_time_constant(1.4e-4 * factor, 157e6, loop.RATIO, 9344.0,
                                                 82.7e-12, 4.44e-12) for factor in (1.0, 1.2)]
    assert loop.settling_time_constant(3, 157e6, slow) == max(single)
    assert single[0] != single[1]


def band_curve(frequencies_mhz):
    calls = []

    def measure_bands(bands):
        calls.append(list(bands))
        return {band: frequencies_mhz[band] * 1e6 for band in bands}
    return measure_bands, calls


@pytest.mark.parametrize("target_band", range(16))
def test_choose_band_finds_the_nearest_band_in_few_rounds(target_band):
    # bands 70 MHz apart with the channel 20 MHz above target_band's frequency
    frequencies = [loop.F_TARGET / 1e6 - 20 + 70 * (band - target_band) for band in range(16)]
    measure_bands, calls = band_curve(frequencies)
    band, frequency = loop.choose_band(None, 1.8, measure_bands)
    assert band == target_band
    assert frequency == frequencies[target_band] * 1e6
    assert len(calls) <= 3
    assert all(len(set(call)) == len(call) for call in calls)


def test_choose_band_takes_the_nearer_of_two_neighbours():
    frequencies = [loop.F_TARGET / 1e6 - 400 + 70 * band for band in range(16)]
    measure_bands, _ = band_curve(frequencies)
    assert loop.choose_band(None, 1.8, measure_bands)[0] == 6
    frequencies = [loop.F_TARGET / 1e6 - 440 + 70 * band for band in range(16)]
    measure_bands, _ = band_curve(frequencies)
    assert loop.choose_band(None, 1.8, measure_bands)[0] == 6


def test_choose_band_ends_at_the_top_band_when_every_band_is_low():
    frequencies = [1000.0 + band for band in range(16)]
    measure_bands, _ = band_curve(frequencies)
    assert loop.choose_band(None, 1.8, measure_bands)[0] == 15


def test_raise_priority_asks_for_the_step(monkeypatch):
    asked = []
    monkeypatch.setattr(loop.os, "nice", lambda step: asked.append(step) or 0)
    loop.raise_priority()
    assert asked == [-loop.LOOP_PRIORITY]


def test_raise_priority_goes_on_when_refused(monkeypatch, capsys):
    def refuse(step):
        raise PermissionError("not permitted")
    monkeypatch.setattr(loop.os, "nice", refuse)
    loop.raise_priority()
    assert "not raised" in capsys.readouterr().err


def test_parse_levels_of_a_known_line():
    text = "VCD info\nlevels p=12 dtc_code=8 trim=121 band=6 scale=2\n"
    assert loop.parse_levels(text) == {"p": 12, "dtc_code": 8, "trim": 121, "band": 6, "scale": 2}


@pytest.mark.parametrize("text", ["", "levels p=12 dtc_code=8 trim=121 band=6\n",
                                  "levels p=12 dtc_code=8 trim=121 band=6 scale=x\n",
                                  "levels p=16 dtc_code=8 trim=121 band=6 scale=2\n",
                                  "levels p=12 dtc_code=8 trim=121 band=6 scale=2 band=7\n",
                                  "levels p=12 dtc_code=8 trim=121 band=6 scale=2\n" * 2])
def test_parse_levels_rejects_a_garbled_or_missing_line(text):
    with pytest.raises(RuntimeError):
        loop.parse_levels(text)


def test_level_lines_set_each_bit_of_its_own_line():
    levels = {"p": 12, "dtc_code": 1, "trim": 128, "band": 6, "scale": 2}
    lines = dict(line[4:].split("=") for line in loop.level_lines(levels, 1.2).splitlines())
    assert len(lines) == 26
    assert [float(lines[f"v(xtop.band{i})"]) for i in range(4)] == [0.0, 1.2, 1.2, 0.0]
    assert [float(lines[f"v(xtop.p{i})"]) for i in range(4)] == [0.0, 0.0, 1.2, 1.2]
    assert float(lines["v(xtop.d0)"]) == 1.2 and float(lines["v(xtop.d7)"]) == 0.0
    assert float(lines["v(xtop.trim7)"]) == 1.2 and float(lines["v(xtop.trim0)"]) == 0.0
    assert [float(lines[f"v(xtop.scale{i})"]) for i in range(2)] == [0.0, 1.2]


def test_preset_levels_of_the_settled_typ_state(tmp_path):
    # residue 3198058 follows 943620, which lies below the fraction, so the carry sets p to 12,
    # and 943620 >> 12 = 230 times 2332 over 2^16 rounds to code 8
    levels = loop.preset_levels(tmp_path, 6, 2332, 2, 121, 3198058)
    assert levels == {"p": 12, "dtc_code": 8, "trim": 121, "band": 6, "scale": 2}


def test_preset_levels_follow_the_residue(tmp_path):
    # 15728536 follows 13474098, above the fraction, so no carry, and 3289 * 2336 / 2^16 = 117.2
    levels = loop.preset_levels(tmp_path, 9, 2336, 1, 77, 15728536)
    assert levels == {"p": 11, "dtc_code": 117, "trim": 77, "band": 9, "scale": 1}


def test_state_hints_cover_every_node_but_device_internals():
    data = {"v(avdd)": np.array([2.5, 2.4]), "v(xtop.vctrl)": np.array([1.9516288, 1.9]),
            "v(n.xtop.xq1.npn13g2#t)": np.array([0.2]), "i(vavdd)": np.array([-7e-3])}
    lines = loop.state_hints(data).splitlines()
    assert lines == [".nodeset v(avdd)=2.5", ".nodeset v(xtop.vctrl)=1.951629"]


def test_state_hints_need_node_voltages():
    with pytest.raises(RuntimeError):
        loop.state_hints({"i(vavdd)": np.array([-7e-3])})


def test_cpu_seconds_count_simulations_waited_for():
    before = loop.cpu_seconds()
    loop.subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert loop.cpu_seconds() - before > 0.01


def test_cpu_printed_when_the_bench_stops(capsys):
    def stopped():
        raise RuntimeError("band 0 leaves the loop gain 5.4 times the plan's")

    with pytest.raises(RuntimeError):
        loop.print_with_cpu(stopped)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and lines[0].startswith("cpu_s = ")


def test_cpu_printed_after_the_figures(capsys):
    loop.print_with_cpu(lambda: {"lock_ppm": 0.8})
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["lock_ppm", "cpu_s"]
