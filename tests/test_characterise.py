import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import charac_measure as cm
import characterise
import spice

CASES = ROOT / "tests" / "cases"


def sine(frequency, duration, step=2e-12, delay=0.0):
    t = np.arange(0, duration, step)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


def ramp(t, start, rise, high=1.2):
    return np.clip((t - start) / rise, 0, 1) * high


def write_complex_raw(path, frequency, values, flags="complex", cut=0):
    names = ["frequency", "i(vdrive)"]
    lines = ["Title: synthetic", "Date: none", "Plotname: AC Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    rows = np.column_stack([np.asarray(frequency, dtype=complex), np.asarray(values, dtype=complex)])
    data = rows.astype("<c16").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])


# deck filling

DECK = """charac test: a deck
.param width=0.8n extra=0.25n
.param points=9
r1 a 0 {width*1e12}
"""


def test_fill_deck_sets_values_and_drops_title():
    body = cm.fill_deck(DECK, {"width": 1.1e-9, "points": 7})
    assert body.splitlines()[0] == ".param width=1.1e-09 extra=0.25n"
    assert body.splitlines()[1] == ".param points=7"
    assert "charac test" not in body


def test_fill_deck_rejects_unknown_parameter():
    with pytest.raises(cm.MeasurementError, match="gap"):
        cm.fill_deck(DECK, {"gap": 3e-9})


@pytest.mark.parametrize("value", ["1n", float("nan"), True])
def test_fill_deck_rejects_a_value_that_is_no_number(value):
    with pytest.raises(cm.MeasurementError):
        cm.fill_deck(DECK, {"width": value})


def test_fill_deck_needs_a_title_line():
    with pytest.raises(cm.MeasurementError, match="title"):
        cm.fill_deck(".param width=1n\nr1 a 0 1k\n", {"width": 2e-9})


# log figures

def test_echoed_reads_a_figure():
    assert cm.echoed("x\nwindow_low_v = 1.43128\nwindow_high_v = 2.25\n", "window_low_v") == 1.43128


@pytest.mark.parametrize("text", ["window_high_v = 2.25\n", "window_low_v = 1.2.3\n",
                                  "window_low_v = nan\n", "window_low_v = 1\nwindow_low_v = 2\n"])
def test_echoed_fails_on_missing_garbled_or_repeated_figure(text):
    with pytest.raises(cm.MeasurementError):
        cm.echoed(text, "window_low_v")


# frequency, swing and delay

@pytest.mark.parametrize("frequency", [1.35e9, 1.7366e9, 2.7e9])
def test_window_frequency_of_a_sine(frequency):
    t, v = sine(frequency, 6e-9)
    edges = cm.rising_edges(t, v)
    measured = cm.window_frequency(edges, 2e-9, 6e-9)
    assert measured == pytest.approx(frequency, rel=1e-4)


def test_window_frequency_needs_enough_edges():
    t, v = sine(1e9, 6e-9)
    edges = cm.rising_edges(t, v)
    with pytest.raises(cm.MeasurementError):
        cm.window_frequency(edges, 2e-9, 3.5e-9, least=3)


def test_peak_to_peak_inside_window_only():
    t, v = sine(1e9, 6e-9)
    v = np.where(t < 3e-9, 0.4 * v, v)
    assert cm.peak_to_peak(t, v, 3.2e-9, 6e-9) == pytest.approx(2.0, abs=1e-3)
    assert cm.peak_to_peak(t, v, 0.5e-9, 2.8e-9) == pytest.approx(0.8, abs=1e-3)


def test_edge_delay_of_a_known_ramp():
    t = np.arange(0, 5e-9, 1e-12)
    start, end = ramp(t, 1e-9, 100e-12), ramp(t, 1.3e-9, 100e-12)
    assert cm.edge_delay(t, start, 0.6, end, 0.6) == pytest.approx(300e-12, abs=0.05e-12)


def test_edge_delay_with_the_edges_swapped_fails():
    t = np.arange(0, 5e-9, 1e-12)
    start, end = ramp(t, 1.3e-9, 100e-12), ramp(t, 1e-9, 100e-12)
    with pytest.raises(cm.MeasurementError):
        cm.edge_delay(t, start, 0.6, end, 0.6)


def test_edge_delay_without_an_output_edge_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(cm.MeasurementError):
        cm.edge_delay(t, ramp(t, 1e-9, 100e-12), 0.6, np.zeros_like(t), 0.6)


def test_pulse_width_and_an_endless_pulse():
    t = np.arange(0, 10e-9, 1e-12)
    pulse = ramp(t, 2e-9, 50e-12) - ramp(t, 2.85e-9, 50e-12)
    assert cm.pulse_width(t, pulse, 0.6) == pytest.approx(850e-12, abs=0.05e-12)
    with pytest.raises(cm.MeasurementError):
        cm.pulse_width(t, ramp(t, 2e-9, 50e-12), 0.6)


# pump charge

def test_charge_of_two_pulses():
    t = np.arange(0, 20e-9, 5e-12)
    current = np.where((t > 1e-9) & (t < 1.8e-9), 70e-6, 0.0) + np.where(
        (t > 5e-9) & (t < 5.9e-9), 70e-6, 0.0)
    short = cm.charge(t, current, 0, 4e-9)
    long = cm.charge(t, current, 4e-9, 8e-9)
    assert short == pytest.approx(56e-15, rel=0.01)
    assert long == pytest.approx(63e-15, rel=0.01)


def test_charge_outside_the_record_fails():
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(cm.MeasurementError):
        cm.charge(t, np.ones_like(t), 8e-9, 12e-9)


def test_central_slope_keeps_its_sign():
    assert cm.central_slope(1.0e-9, 1.1e-9, 0.025) == pytest.approx(2e-9)
    assert cm.central_slope(1.1e-9, 1.0e-9, 0.025) == pytest.approx(-2e-9)
    with pytest.raises(cm.MeasurementError):
        cm.central_slope(1.0, 1.1, 0)


# divider latency

def test_launching_edge_walks_back_stage_by_stage():
    period = 1 / 1.7366e9
    inputs = np.arange(100) * period
    first = inputs[::2] + 90e-12
    second = first[::3] + 150e-12
    clock = second[::2] + 120e-12
    out = clock[4] + 200e-12
    launch = cm.launching_edge(out, [clock, second, first, inputs])
    assert launch == pytest.approx(inputs[48])
    assert out - launch == pytest.approx(560e-12)


def test_launching_edge_with_a_stage_missing_fails():
    inputs = np.arange(10) * 1e-9
    with pytest.raises(cm.MeasurementError):
        cm.launching_edge(5.5e-9, [np.array([6e-9, 7e-9]), inputs])


# loop filter

FREQUENCY = np.logspace(3, 8, 51)


def admittance(r, c1, c2):
    s = 2j * np.pi * FREQUENCY
    return s * (c2 + c1 / (1 + s * r * c1))


def test_filter_values_of_a_known_filter():
    values = cm.filter_values(FREQUENCY, admittance(8.5e3, 75e-12, 4e-12))
    assert values["r_ohm"] == pytest.approx(8.5e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(75e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(4e-12, rel=1e-6)


def test_filter_values_tell_the_two_capacitors_apart():
    values = cm.filter_values(FREQUENCY, admittance(8.5e3, 4e-12, 75e-12))
    assert values["c1_f"] == pytest.approx(4e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(75e-12, rel=1e-6)


def test_filter_values_of_a_plain_resistor_fail():
    with pytest.raises(cm.MeasurementError):
        cm.filter_values(FREQUENCY, np.full(FREQUENCY.size, 1 / 8.5e3, dtype=complex))


def test_complex_raw_round_trip_and_damage(tmp_path):
    path = tmp_path / "lpf.raw"
    write_complex_raw(path, FREQUENCY, -admittance(8.5e3, 75e-12, 4e-12))
    data = cm.read_complex_raw(path)
    values = cm.filter_values(data["frequency"].real, -data["i(vdrive)"])
    assert values["r_ohm"] == pytest.approx(8.5e3, rel=1e-6)

    write_complex_raw(path, FREQUENCY, FREQUENCY, cut=8)
    with pytest.raises(cm.MeasurementError, match="data bytes"):
        cm.read_complex_raw(path)
    write_complex_raw(path, FREQUENCY, FREQUENCY, flags="real")
    with pytest.raises(cm.MeasurementError, match="complex"):
        cm.read_complex_raw(path)
    path.write_bytes(b"Title: nothing here\n")
    with pytest.raises(cm.MeasurementError):
        cm.read_complex_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.read(tmp_path, "charac_vco.raw")
    (tmp_path / "charac_vco.raw").write_bytes(b"Title: x\nFlags: real\n")
    with pytest.raises(spice.RawFileError):
        characterise.read(tmp_path, "charac_vco.raw")


def test_filter_devices_read_from_the_netlist():
    text = (CASES / "charac_lpf_netlist.spice").read_text()
    assert sorted(characterise.filter_netlist_devices(text)) == ["cap_cmim", "cap_cmim", "rppd"]
    with pytest.raises(cm.MeasurementError):
        characterise.filter_netlist_devices(text.replace(".ends lpf", ""))


# tuning-curve timing

def test_level_ends_follow_the_deck():
    run = dict(characterise.VCO_RUN, points=5, first_settle=30e-9, settle=20e-9, hold=3e-9,
               low_hold=6e-9, low_levels=1, first_band=0, last_band=15)
    ends = characterise.vco_level_ends(run)
    span = 20e-9 + 3 * 3e-9 + 6e-9
    assert len(ends) == 16 and all(len(band) == 5 for band in ends)
    assert ends[0][-1] == pytest.approx(30e-9)
    assert ends[0][1] == pytest.approx(30e-9 + 3 * 3e-9)
    assert ends[0][0] == pytest.approx(30e-9 + 3 * 3e-9 + 6e-9)
    assert ends[1][-1] - ends[0][0] == pytest.approx(20e-9)
    assert ends[15][0] == pytest.approx(characterise.vco_stop(run))
    assert characterise.vco_stop(run) == pytest.approx(10e-9 + 16 * span)


# ring modes and the usable part of a band

def test_ring_reading_tells_full_small_and_stopped_apart():
    t, v = sine(1.7e9, 6e-9)
    edges = cm.rising_edges(t, v)
    full = cm.ring_reading(t, edges, 0.35 * v, 3e-9, 6e-9, 0.6)
    assert full["mode"] == "full"
    assert full["freq_hz"] == pytest.approx(1.7e9, rel=1e-4)
    assert full["swing_v"] == pytest.approx(0.7, abs=1e-3)
    small = cm.ring_reading(t, edges, 0.25 * v, 3e-9, 6e-9, 0.6)
    assert small["mode"] == "small" and small["freq_hz"] == pytest.approx(1.7e9, rel=1e-4)

    # a ring that latches after 3 ns keeps one edge in the window
    latched = np.where(t < 3.3e-9, v, 0.27)
    edges = cm.rising_edges(t, latched)
    stopped = cm.ring_reading(t, edges, latched, 3e-9, 6e-9, 0.6)
    assert stopped["mode"] == "stopped" and stopped["freq_hz"] is None


def test_ring_reading_of_a_garbled_node_fails():
    t, v = sine(1.7e9, 6e-9)
    edges = cm.rising_edges(t, v)
    with pytest.raises(cm.MeasurementError):
        cm.ring_reading(t, edges, np.where(t > 4e-9, np.nan, v), 3e-9, 6e-9, 0.6)
    with pytest.raises(cm.MeasurementError):
        cm.ring_reading(t, edges, v, 7e-9, 8e-9, 0.6)


@pytest.mark.parametrize("modes, used", [
    (["full", "full", "small", "full"], [0, 1]),
    (["small", "full", "small", "full", "full", "full", "stopped"], [3, 4, 5]),
    (["full", "stopped", "full"], [0]),
    (["stopped", "small", "small"], []),
])
def test_full_swing_stretch(modes, used):
    assert cm.full_swing_stretch(modes) == used


def test_full_swing_stretch_rejects_an_unknown_mode():
    with pytest.raises(cm.MeasurementError):
        cm.full_swing_stretch(["full", "fast"])


def band_record(frequencies, swings, step=2e-12, settling=0.0):
    """Band 0 of a tuning run with each level, lowest first, at its own frequency and ring swing,
    0 Hz for a stopped ring, and its level ends. The top level rises by settling, as a share,
    over the window before its reading."""
    ends = characterise.vco_level_ends(characterise.VCO_RUN)[0]
    order = ends[::-1]
    t = np.arange(0, max(ends) + step, step)
    level = (len(ends) - 1 - np.searchsorted(order, t)).clip(0, len(ends) - 1)
    frequency = np.asarray(frequencies, dtype=float)[level]
    early = t <= ends[-1] - characterise.VCO_WINDOW
    frequency = np.where(early, frequency * (1 - settling), frequency)
    phase = 2 * np.pi * np.cumsum(frequency) * step
    differential = np.where(frequency > 0, np.sin(phase), 0.3)
    swing = np.asarray(swings)[level]
    record = {"time": t, "v(outp)": 1.8 + 0.2 * differential, "v(outn)": 1.8 - 0.2 * differential,
              "v(xvco.p1)": 1.2 + swing / 2 * differential, "v(vctrl)": 1.4 + 0.2 * level}
    return record, ends


def test_band_keeps_only_its_full_swing_points():
    frequencies = [1.50e9, 1.60e9, 1.70e9, 3.5e9, 0.0]
    swings = [0.75, 0.72, 0.68, 0.30, 0.0]
    entry, settle = characterise.characterise_band(*band_record(frequencies, swings), 15)
    assert entry["band"] == 15 and entry["usable"]
    assert entry["freq_hz"] == pytest.approx(frequencies[:3], rel=2e-3)
    assert entry["vctrl_v"] == pytest.approx([1.4, 1.6, 1.8], abs=1e-3)
    assert [point["mode"] for point in entry["points"]] == ["full"] * 3 + ["small", "stopped"]
    assert entry["points"][3]["freq_hz"] == pytest.approx(3.5e9, rel=2e-3)
    assert entry["points"][4]["freq_hz"] is None
    assert entry["swing_min_v"] < 0.05
    assert settle is None


def test_band_reports_how_far_its_top_level_still_moved():
    frequencies = [1.50e9, 1.55e9, 1.60e9, 1.65e9, 1.70e9]
    entry, settle = characterise.characterise_band(*band_record(frequencies, [0.7] * 5), 2)
    assert entry["usable"] and entry["freq_hz"] == pytest.approx(frequencies, rel=2e-3)
    assert settle == pytest.approx(0.0, abs=2e-3)
    entry, settle = characterise.characterise_band(
        *band_record(frequencies, [0.7] * 5, settling=0.02), 2)
    assert entry["freq_hz"][-1] == pytest.approx(1.70e9, rel=2e-3)
    assert settle == pytest.approx(0.02, abs=3e-3)


def test_band_that_runs_at_one_point_is_unusable():
    frequencies = [0.0, 0.0, 2.2e9, 0.0, 0.0]
    swings = [0.0, 0.0, 0.7, 0.0, 0.0]
    entry, settle = characterise.characterise_band(*band_record(frequencies, swings), 0)
    assert not entry["usable"] and entry["vctrl_v"] == [] and entry["freq_hz"] == []
    assert settle is None


def test_band_record_without_its_ring_node_fails():
    record, ends = band_record([1.5e9] * 5, [0.7] * 5)
    del record["v(xvco.p1)"]
    with pytest.raises(cm.MeasurementError):
        characterise.characterise_band(record, ends, 3)
    record, ends = band_record([1.5e9] * 5, [0.7] * 5)
    with pytest.raises(cm.MeasurementError):
        characterise.characterise_band(record, [end + 40e-9 for end in ends], 3)


def tri_state_charge(skews, up, dn, reset_width):
    skews = np.asarray(skews)
    return np.where(skews >= 0, up * (reset_width + skews) - dn * reset_width,
                    up * reset_width - dn * (reset_width - skews))


class Sweep:
    """Synthetic net charge against skew, three skews a run, counting the runs asked of it."""

    def __init__(self, curve):
        self.curve = curve
        self.runs = []

    def __call__(self, centre, width):
        skews = [centre - width, centre, centre + width]
        self.runs.append(skews)
        return [self.curve(skew) for skew in skews]


@pytest.mark.parametrize("up, dn, zero", [(120e-6, 100e-6, -40e-12), (100e-6, 120e-6, 40e-12)])
def test_pump_search_of_the_model_pfd(up, dn, zero):
    sweep = Sweep(lambda skew: tri_state_charge(skew, up, dn, 200e-12))
    fit = cm.pump_zero_search(sweep, 200e-12)
    assert fit["up_a"] == pytest.approx(up, rel=1e-6)
    assert fit["dn_a"] == pytest.approx(dn, rel=1e-6)
    assert fit["zero_skew_s"] == pytest.approx(zero, abs=0.1e-12)
    assert fit["slope_early_a"] == pytest.approx(dn, rel=1e-6)
    assert fit["slope_late_a"] == pytest.approx(up, rel=1e-6)
    assert sweep.runs == [[-80e-12, 0.0, 80e-12]] and fit["runs"] == 1


def test_pump_search_keeps_unequal_slopes_on_their_sides():
    # late slope twice the early one, zero on the early side
    sweep = Sweep(lambda skew: 2e-15 + (50e-6 if skew < 0 else 100e-6) * skew)
    fit = cm.pump_zero_search(sweep, 400e-12)
    assert fit["zero_skew_s"] == pytest.approx(-40e-12, abs=0.1e-12)
    assert fit["slope_early_a"] == pytest.approx(50e-6, rel=1e-6)
    assert fit["slope_late_a"] == pytest.approx(100e-6, rel=1e-6)
    assert fit["dn_a"] == pytest.approx(50e-6, rel=1e-6)
    assert fit["up_a"] == pytest.approx(50e-6 * 1.1, rel=1e-6)


@pytest.mark.parametrize("zero", [230e-12, -170e-12])
def test_pump_search_follows_a_zero_beyond_the_first_run(zero):
    width = 850e-12
    if zero > 0:
        up, dn = 150e-6, 150e-6 * (1 + zero / width)
    else:
        up, dn = 150e-6 * (1 - zero / width), 150e-6
    sweep = Sweep(lambda skew: tri_state_charge(skew, up, dn, width))
    fit = cm.pump_zero_search(sweep, width)
    assert fit["zero_skew_s"] == pytest.approx(zero, abs=0.1e-12)
    assert fit["up_a"] == pytest.approx(up, rel=1e-6)
    assert fit["dn_a"] == pytest.approx(dn, rel=1e-6)
    assert fit["runs"] == 2 and len(sweep.runs) == 2
    assert sweep.runs[1][1] == pytest.approx(zero, abs=1e-12)


def test_pump_search_takes_the_slope_at_a_distant_zero():
    # the up current falls with the pulse width, as near the pump ceiling
    def curve(skew):
        late = max(skew, 0.0)
        return -20e-15 + 100e-6 * min(skew, 0.0) + 170e-6 * late - 2.5e5 * late ** 2

    sweep = Sweep(curve)
    fit = cm.pump_zero_search(sweep, 850e-12)
    zero = (170e-6 - np.sqrt(170e-6 ** 2 - 4 * 2.5e5 * 20e-15)) / (2 * 2.5e5)
    assert fit["zero_skew_s"] == pytest.approx(zero, abs=0.05e-12)
    assert fit["slope_zero_a"] == pytest.approx(170e-6 - 5e5 * zero, rel=1e-4)
    assert fit["up_a"] == pytest.approx(fit["slope_zero_a"], rel=1e-9)
    assert fit["slope_late_a"] == pytest.approx(170e-6 - 2.5e5 * 80e-12, rel=1e-6)
    assert fit["slope_early_a"] == pytest.approx(100e-6, rel=1e-6)
    assert fit["runs"] == 2


def test_pump_search_gives_up_after_its_tries():
    # a slope that keeps falling leaves every estimate short of the zero at 353 ps
    def curve(skew):
        if skew < 0:
            return -16.5e-15 + 100e-6 * skew
        return -16.5e-15 + 170e-6 * 100e-12 * (1 - np.exp(-skew / 100e-12))

    sweep = Sweep(curve)
    with pytest.raises(cm.MeasurementError, match="no zero-charge skew found in 4 runs"):
        cm.pump_zero_search(sweep, 850e-12)
    assert len(sweep.runs) == 4


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_search_without_a_zero_in_the_lock_window_fails(sign):
    sweep = Sweep(lambda skew: 100e-6 * (skew - sign * 700e-12))
    with pytest.raises(cm.MeasurementError, match="beyond 500 ps"):
        cm.pump_zero_search(sweep, 850e-12)
    assert max(abs(skew) for run in sweep.runs for skew in run) == pytest.approx(500e-12)


@pytest.mark.parametrize("curve", [lambda skew: 3e-15, lambda skew: -100e-6 * skew,
                                   lambda skew: 1e-15 + (-5e-6 if skew < 0 else 80e-6) * skew])
def test_pump_search_of_a_flat_or_falling_curve_fails(curve):
    with pytest.raises(cm.MeasurementError, match="does not rise"):
        cm.pump_zero_search(Sweep(curve), 850e-12)


@pytest.mark.parametrize("reply", [[1e-15, float("nan"), 2e-15], [1e-15, 2e-15], None, ["x"] * 3])
def test_pump_search_with_a_garbled_run_fails(reply):
    with pytest.raises((cm.MeasurementError, ValueError)):
        cm.pump_zero_search(lambda centre, width: reply, 850e-12)


def test_pump_search_needs_ordered_ranges():
    sweep = Sweep(lambda skew: 100e-6 * skew)
    with pytest.raises(cm.MeasurementError):
        cm.pump_zero_search(sweep, 850e-12, reach=20e-12, bracket=40e-12)
    assert not sweep.runs


@pytest.mark.parametrize("zero, slope, up, dn", [(-85e-12, 100e-6, 110e-6, 100e-6),
                                                 (85e-12, 100e-6, 100e-6, 110e-6)])
def test_pump_currents_place_the_zero(zero, slope, up, dn):
    got_up, got_dn = cm.pump_currents(zero, slope, 850e-12)
    assert got_up == pytest.approx(up, rel=1e-9)
    assert got_dn == pytest.approx(dn, rel=1e-9)
    assert tri_state_charge(zero, got_up, got_dn, 850e-12) == pytest.approx(0.0, abs=1e-24)


@pytest.mark.parametrize("zero, slope, width", [(10e-12, 0.0, 850e-12), (10e-12, 1e-4, 0.0),
                                                (900e-12, 1e-4, 850e-12)])
def test_pump_currents_reject_bad_input(zero, slope, width):
    with pytest.raises(cm.MeasurementError):
        cm.pump_currents(zero, slope, width)


def test_inner_scales_lie_on_the_line_between_the_end_scales():
    lowest, highest = [82e-6, 80e-6], [163e-6, 145e-6]
    assert cm.scale_between(lowest, highest, 1, 3) == pytest.approx([109e-6, 101.667e-6], rel=1e-4)
    assert cm.scale_between(lowest, highest, 2, 3) == pytest.approx([136e-6, 123.333e-6], rel=1e-4)


def test_end_scales_swapped_fail():
    with pytest.raises(cm.MeasurementError, match="more current"):
        cm.scale_between([163e-6, 145e-6], [82e-6, 80e-6], 1, 3)


@pytest.mark.parametrize("lowest, highest, scale", [
    ([82e-6, float("nan")], [163e-6, 145e-6], 1),
    ([82e-6], [163e-6, 145e-6], 1),
    ([], [], 1),
    ([-82e-6, 80e-6], [163e-6, 145e-6], 1),
    ([82e-6, 80e-6], [163e-6, 145e-6], 3),
    ([82e-6, 80e-6], [163e-6, 145e-6], 0)])
def test_scale_between_rejects_bad_input(lowest, highest, scale):
    with pytest.raises(cm.MeasurementError):
        cm.scale_between(lowest, highest, scale, 3)


def test_pump_run_lays_out_settling_and_skews(monkeypatch, tmp_path):
    seen = {}

    def fake_deck(block, values, workdir, expect):
        seen.update(values)

    period = characterise.PERIOD
    time = np.linspace(0, 3e-9 + 5 * period, 20001)
    current = np.zeros_like(time)
    for cycle, level in enumerate([9.0, 9.0, 1.0, 2.0, 3.0]):
        current[(time > cycle * period + 3.2e-9) & (time < cycle * period + 4.2e-9)] = level * 1e-6
    monkeypatch.setattr(characterise, "run_deck", fake_deck)
    monkeypatch.setattr(characterise, "read", lambda workdir, name: {"time": time,
                                                                     "i(vmeter)": current})
    charges = characterise.pump_run(tmp_path, 2, 1.8, 100e-12, 30e-12)
    assert charges == pytest.approx([1e-15, 2e-15, 3e-15], rel=2e-3)
    assert seen["scale_high"] == 1 and seen["scale_low"] == 0 and seen["cycles"] == 5
    assert seen["first"] == pytest.approx(10e-12) and seen["step"] == pytest.approx(30e-12)
    assert seen["vstart"] == 1.8
    with pytest.raises(cm.MeasurementError):
        characterise.pump_run(tmp_path, 0, 1.8, 0.0, -30e-12)


def test_pump_searches_the_end_scales_and_fills_the_inner_ones(monkeypatch, tmp_path):
    up = {0: 85e-6, 3: 170e-6}
    dn = {0: 80e-6, 3: 160e-6}
    asked = []

    def fake_run(workdir, scale, level, centre, width):
        asked.append((scale, level))
        skews = [centre - width, centre, centre + width]
        return list(tri_state_charge(skews, up[scale], dn[scale], 850e-12))

    class Standby:
        text = "leak_standby_a = 1e-13\nprecharge_v = 1.8\n"

    monkeypatch.setattr(characterise, "pump_run", fake_run)
    monkeypatch.setattr(characterise, "run_deck", lambda *args: Standby())
    cp, precharge, fits, _ = characterise.characterise_cp(tmp_path, 1.4, 2.2, 850e-12)
    assert sorted({scale for scale, _ in asked}) == [0, 3]
    assert cp["up_a"][1] == pytest.approx([113.333e-6] * 3, rel=1e-4)
    assert cp["dn_a"][2] == pytest.approx([133.333e-6] * 3, rel=1e-4)
    assert cp["up_a"][3] == pytest.approx([170e-6] * 3, rel=1e-6)
    assert cp["dn_a"][0] == pytest.approx([80e-6] * 3, rel=1e-6)
    assert cp["vctrl_v"] == pytest.approx([1.4, 1.8, 2.2])
    assert precharge == 1.8 and sorted(fits) == [0, 3]


def test_pump_end_scales_in_the_wrong_order_fail(monkeypatch, tmp_path):
    # scale lines swapped in the deck: the highest code drives the least current
    def fake_run(workdir, scale, level, centre, width):
        current = 170e-6 if scale == 0 else 85e-6
        return list(tri_state_charge([centre - width, centre, centre + width], current, current,
                                     850e-12))

    monkeypatch.setattr(characterise, "pump_run", fake_run)
    with pytest.raises(cm.MeasurementError, match="more current"):
        characterise.characterise_cp(tmp_path, 1.4, 2.2, 850e-12)


def pfd_log(offset, code0, code255):
    return (f"early_at_low = 1\nearly_at_high = 0\ndecision_skew_c128 = {offset}\n"
            f"decision_skew_c0 = {code0}\ndecision_skew_c255 = {code255}\n")


def fake_pfd(monkeypatch, text):
    class Result:
        pass

    result = Result()
    result.text = text
    time = np.linspace(0, 11e-9, 11001)
    pulse = ramp(time, 8.1e-9, 20e-12) - ramp(time, 8.95e-9, 20e-12)
    monkeypatch.setenv("SIGNOFF_VCORE", "1.2")
    monkeypatch.setattr(characterise, "run_deck", lambda *args: result)
    monkeypatch.setattr(characterise, "read", lambda workdir, name: {
        "time": time, "v(up)": pulse, "v(dn)": pulse})


def test_pfd_trim_step_from_codes_either_side_of_128(monkeypatch, tmp_path):
    fake_pfd(monkeypatch, pfd_log(2.4e-12, 2.4e-12 + 196.9e-12, 2.4e-12 - 190.6e-12))
    pfd, sense_ok = characterise.characterise_pfd(tmp_path)
    assert pfd["trim_step_s"] == pytest.approx(387.5e-12 / 255, rel=1e-6)
    assert pfd["sampler_offset_s"] == pytest.approx(2.4e-12)
    assert pfd["reset_width_s"] == pytest.approx(850e-12, abs=1e-12)
    assert sense_ok


@pytest.mark.parametrize("code0, code255", [
    (2.4e-12 + 3.125e-12, 2.4e-12 - 190.6e-12),
    (2.4e-12 + 196.9e-12, 2.4e-12 - 3.125e-12),
    (2.4e-12 + 396.875e-12, 2.4e-12 - 190.6e-12),
    (2.4e-12 + 190.6e-12, 2.4e-12 - 396.875e-12)])
def test_pfd_decision_pinned_to_a_search_end_fails(monkeypatch, tmp_path, code0, code255):
    # the first two are a trim line that runs the wrong way, the last two a span past 400 ps
    fake_pfd(monkeypatch, pfd_log(2.4e-12, code0, code255))
    with pytest.raises(cm.MeasurementError, match="end of its search range"):
        characterise.characterise_pfd(tmp_path)


def test_pfd_log_without_a_decision_fails(monkeypatch, tmp_path):
    fake_pfd(monkeypatch, "early_at_low = 1\nearly_at_high = 0\ndecision_skew_c128 = 2e-12\n")
    with pytest.raises(cm.MeasurementError, match="decision_skew_c0"):
        characterise.characterise_pfd(tmp_path)


def test_vco_pushing_keeps_the_rails_apart(monkeypatch, tmp_path):
    class Result:
        text = "window_low_v = 1.36\nwindow_high_v = 2.25\n"

    stop = characterise.VCO_RUN["push_settle"]
    # runs 0 to 3: avdd low, avdd high, vcore low, vcore high
    frequencies = {"charac_vco_push0.raw": 1.8e9, "charac_vco_push1.raw": 1.801e9,
                   "charac_vco_push2.raw": 1.8005e9, "charac_vco_push3.raw": 1.8e9}
    tuning_end = characterise.vco_stop(characterise.VCO_RUN)

    def fake_read(workdir, name):
        if name == "charac_vco.raw":
            t = np.linspace(0, tuning_end, 1001)
            return {"time": t, "v(outp)": 1.5 + 0.2 * np.sin(t * 1e9), "v(outn)": 0 * t}
        t, wave = sine(frequencies[name], stop)
        return {"time": t, "v(outp)": wave, "v(outn)": -wave}

    def fake_band(data, ends, band):
        return {"band": band, "vctrl_v": [1.36, 2.25], "freq_hz": [1.7e9, 1.9e9],
                "swing_min_v": 0.7, "usable": True, "points": [{"mode": "full"}] * 2}, 0.01

    monkeypatch.setattr(characterise, "run_deck", lambda *args: Result())
    monkeypatch.setattr(characterise, "read", fake_read)
    monkeypatch.setattr(characterise, "characterise_band", fake_band)
    vco, _, _ = characterise.characterise_vco(tmp_path)
    assert vco["push_avdd_hz_per_v"] == pytest.approx(20e6, rel=1e-3)
    assert vco["push_vcore_hz_per_v"] == pytest.approx(-10e6, rel=1e-3)


def test_vco_pushing_without_its_last_run_fails(monkeypatch, tmp_path):
    class Result:
        text = "window_low_v = 1.36\nwindow_high_v = 2.25\n"

    tuning_end = characterise.vco_stop(characterise.VCO_RUN)

    def fake_read(workdir, name):
        if name == "charac_vco_push3.raw":
            raise spice.RawFileError(f"{name} holds no points")
        if name == "charac_vco.raw":
            t = np.linspace(0, tuning_end, 1001)
            return {"time": t, "v(outp)": 1.5 + 0.2 * np.sin(t * 1e9), "v(outn)": 0 * t}
        t, wave = sine(1.8e9, characterise.VCO_RUN["push_settle"])
        return {"time": t, "v(outp)": wave, "v(outn)": -wave}

    monkeypatch.setattr(characterise, "run_deck", lambda *args: Result())
    monkeypatch.setattr(characterise, "read", fake_read)
    monkeypatch.setattr(characterise, "characterise_band", lambda data, ends, band: (
        {"band": band, "vctrl_v": [1.36, 2.25], "freq_hz": [1.7e9, 1.9e9], "swing_min_v": 0.7,
         "usable": True, "points": [{"mode": "full"}] * 2}, 0.01))
    with pytest.raises(spice.RawFileError):
        characterise.characterise_vco(tmp_path)


def test_run_deck_adds_up_cpu_by_deck(monkeypatch, tmp_path):
    def burn(body, name, workdir, expect=None):
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.2\n"
                        "while time.process_time() < end: pass"], check=True)
        return None
    monkeypatch.setattr(characterise.spice, "run", burn)
    monkeypatch.setattr(characterise, "DECK_CPU", {})
    characterise.run_deck("cp", {"vstart": 1.5}, tmp_path, [])
    once = characterise.DECK_CPU["cp"]
    characterise.run_deck("cp", {"vstart": 1.6}, tmp_path, [])
    assert set(characterise.DECK_CPU) == {"cp"}
    assert once >= 0.15
    assert characterise.DECK_CPU["cp"] >= once + 0.15
