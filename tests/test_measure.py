import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure


def modulated_edges(f_carrier, duration, tones, start=0.3e-9):
    """Rising edges of a carrier whose phase is the sum of (beta, frequency) tones."""
    def phase(t):
        return sum(beta * np.sin(2 * np.pi * f * t + 0.4) for beta, f in tones)

    count = int(duration * f_carrier)
    times = start + np.arange(count) / f_carrier
    for _ in range(8):
        times = start + (np.arange(count) - phase(times) / (2 * np.pi)) / f_carrier
    return times


# crossings

def test_crossings_triangle_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.3), [0.25e-9, 2.25e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 0.3, rising=False), [1.75e-9, 3.75e-9], rtol=0, atol=1e-18)


def test_crossings_sine_interpolates():
    f = 64e6
    t = np.sort(np.random.default_rng(3).uniform(0, 10 / f, 20000))
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f * t)
    rising = measure.crossings(t, v, 0.6)
    falling = measure.crossings(t, v, 0.6, rising=False)
    assert np.allclose(rising, np.arange(1, 10) / f, rtol=0, atol=2e-12)
    assert np.allclose(falling, (np.arange(10) + 0.5) / f, rtol=0, atol=2e-12)


@pytest.mark.parametrize("t, v", [([], []), ([0.0, 1.0, 2.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, np.nan]), ([1.0, 0.0], [0.0, 1.0])])
def test_crossings_rejects_bad_input(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


# frequency error

@pytest.mark.parametrize("offset_ppm", [7.0, -7.0])
def test_freq_error_is_magnitude(offset_ppm):
    f_target = 1736.6e6
    jitter = np.random.default_rng(1).normal(0, 1e-12, 7000)
    edges = 2e-9 + np.arange(7000) / (f_target * (1 + offset_ppm * 1e-6)) + jitter
    assert measure.freq_error_ppm(edges, f_target) == pytest.approx(7.0, abs=0.1)


def test_freq_error_needs_three_edges():
    with pytest.raises(ValueError):
        measure.freq_error_ppm([0.0, 1e-9], 1e9)
    with pytest.raises(ValueError):
        measure.freq_error_ppm([0.0, 1e-9, 2e-9], 0.0)


# edge pairing and phase error

def test_pair_edges_gives_div_minus_ref():
    ref = 10e-9 + np.arange(64) / 64e6
    assert np.allclose(measure.pair_edges(ref, ref + 30e-12), 30e-12, rtol=0, atol=1e-18)
    assert np.allclose(measure.pair_edges(ref, ref - 20e-12), -20e-12, rtol=0, atol=1e-18)


def test_pair_edges_ignores_edges_outside_the_window():
    ref = 100e-9 + np.arange(16) / 64e6
    div = np.concatenate(([20e-9, 40e-9], ref + 5e-12, [ref[-1] + 15e-9]))
    assert np.allclose(measure.pair_edges(ref, div), 5e-12, rtol=0, atol=1e-18)


def test_pair_edges_rejects_missing_or_extra_edges():
    ref = np.arange(32) / 64e6
    with pytest.raises(ValueError):
        measure.pair_edges(ref, np.delete(ref + 10e-12, 12))
    with pytest.raises(ValueError):
        measure.pair_edges(ref, np.sort(np.append(ref, ref[5] + 7e-9)))
    with pytest.raises(ValueError):
        measure.pair_edges(ref, [])


def test_phase_error_is_rms_about_mean():
    differences = 50e-12 + 3e-12 * np.tile([1.0, -1.0], 32)
    assert measure.phase_error_ps(differences) == pytest.approx(3.0, rel=1e-9)
    sine = -40e-12 + 4e-12 * np.sin(2 * np.pi * np.arange(64) / 16)
    assert measure.phase_error_ps(sine) == pytest.approx(4.0 / math.sqrt(2), rel=1e-9)
    with pytest.raises(ValueError):
        measure.phase_error_ps([1e-12, np.nan, 2e-12])


# power

def test_power_takes_ngspice_source_sign():
    t = np.linspace(0, 1e-6, 1001)
    avdd = (2.5, np.full(t.size, -4e-3))
    vcore = (1.2, -1e-3 * (1 + 0.5 * np.sin(2 * np.pi * 10e6 * t)))
    assert measure.average_power_mw(t, [avdd, vcore], 0.0, 1e-6) == pytest.approx(11.2, rel=1e-4)
    with pytest.raises(ValueError):
        measure.average_power_mw(t, [(2.5, np.full(t.size, 4e-3))], 0.0, 1e-6)


def test_power_window_inside_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-6
    current = -np.array([0.0, 1.0, 2.0, 3.0]) * 1e-3
    # the current ramps linearly, so the mean over [0.5, 2.5] us is 1.5 mA
    assert measure.average_power_mw(t, [(2.0, current)], 0.5e-6, 2.5e-6) == pytest.approx(3.0, rel=1e-12)
    with pytest.raises(ValueError):
        measure.average_power_mw(t, [(2.0, current)], 0.5e-6, 4e-6)
    with pytest.raises(ValueError):
        measure.average_power_mw(t, [], 0.0, 1e-6)


# spurs

def test_spur_of_known_modulation():
    edges = modulated_edges(1736.6e6, 2.03e-6, [(0.01, 64e6)])
    assert measure.spur_dbc(edges, 64e6) == pytest.approx(-46.02, abs=0.05)
    assert measure.spur_dbc(edges, 32e6) < -120
    assert measure.spur_dbc(edges, 48e6) < -80


def test_spur_separates_two_tones_on_an_offset_carrier():
    edges = modulated_edges(1855.3e6, 10.2e-6, [(0.01, 64e6), (0.001, 0.8e6)])
    assert measure.spur_dbc(edges, 64e6) == pytest.approx(-46.02, abs=0.05)
    assert measure.spur_dbc(edges, 0.8e6) == pytest.approx(-66.02, abs=0.15)
    assert measure.spur_dbc(edges, 1.6e6) < -80


def test_spur_rejects_bad_offsets():
    edges = modulated_edges(1736.6e6, 0.5e-6, [(0.01, 64e6)])
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 1e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 1000e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:2], 64e6)


# bands

def test_band_summary_finds_worst_overlap_in_either_place():
    low = [1500.0, 1530.0, 1560.0, 1590.0]
    high = [1560.0, 1575.0, 1620.0, 1650.0]
    summary = measure.band_summary(low, high)
    assert summary == {"fmin": 1500.0, "fmax": 1650.0, "overlap": 15.0}

    low = [1500.0, 1530.0, 1560.0, 1590.0]
    high = [1560.0, 1590.0, 1585.0, 1650.0]
    assert measure.band_summary(low, high)["overlap"] == pytest.approx(-5.0)


def test_band_summary_rejects_bad_tables():
    with pytest.raises(ValueError):
        measure.band_summary([1500.0, 1530.0], [1560.0])
    with pytest.raises(ValueError):
        measure.band_summary([1500.0, np.nan], [1560.0, 1600.0])
    with pytest.raises(ValueError):
        measure.band_summary([1500.0, 1530.0], [1560.0, 1520.0])


# dtc

def test_dtc_cosine_bow():
    codes = np.arange(256)
    delays = 40e-12 + 3.5e-12 * codes + 1e-12 * np.cos(2 * np.pi * codes / 255)
    result = measure.dtc_nonlinearity(codes, delays, 255)
    assert result["range"] == pytest.approx(255 * 3.5e-12, rel=1e-9)
    assert result["lsb"] == pytest.approx(3.5e-12, rel=1e-9)
    assert result["inl_peak"] == pytest.approx(2e-12, rel=1e-3)
    assert result["fundamental"] == pytest.approx(1e-12, rel=1e-3)


def test_dtc_sine_bow_loses_its_linear_part():
    codes = np.arange(256)
    delays = 3.5e-12 * codes + 1e-12 * np.sin(2 * np.pi * codes / 255)
    result = measure.dtc_nonlinearity(codes, delays, 255)
    assert result["fundamental"] == pytest.approx(1e-12 * (1 - 6 / np.pi**2), rel=1e-2)


def test_dtc_fundamental_uses_only_the_span_in_use():
    codes = np.arange(0, 256, 8)
    bow = np.where(codes <= 160, 2e-12 * np.cos(2 * np.pi * codes / 160), 2e-12)
    delays = 3e-12 * codes + bow
    result = measure.dtc_nonlinearity(codes, delays, 160)
    assert result["fundamental"] == pytest.approx(2e-12, rel=1e-2)
    assert result["range"] == pytest.approx(248 * 3e-12, rel=1e-9)


def test_dtc_rejects_bad_input():
    codes = np.arange(256)
    with pytest.raises(ValueError):
        measure.dtc_nonlinearity(codes, 3e-12 * codes[:-1], 255)
    with pytest.raises(ValueError):
        measure.dtc_nonlinearity(codes[:200], 3e-12 * codes[:200], 255)
    delays = 3e-12 * codes
    delays[9] = np.nan
    with pytest.raises(ValueError):
        measure.dtc_nonlinearity(codes, delays, 255)


# figures

def test_print_figures(capsys):
    measure.print_figures({"fmin_mhz": np.float64(1498.25), "overlap_mhz": -3.5, "failures": 0})
    assert capsys.readouterr().out == "fmin_mhz = 1498.25\noverlap_mhz = -3.5\nfailures = 0\n"


@pytest.mark.parametrize("value", [float("nan"), np.nan, -math.inf, "12", None])
def test_print_figures_rejects_non_numbers(value, capsys):
    with pytest.raises(ValueError):
        measure.print_figures({"freq_error_ppm": 1.0, "spur_dbc": value})
    assert capsys.readouterr().out == ""


def test_fm_spur_of_a_known_ripple():
    # 1 mV at 64 MHz on a 250 MHz/V input gives beta = 250e3 / 64e6, so -54.2 dBc
    t = np.linspace(0, 1e-6, 200001)
    v = 1.8 + 1e-3 * np.sin(2 * np.pi * 64e6 * t)
    expected = 20 * np.log10(250e6 * 1e-3 / 64e6 / 2)
    assert measure.fm_spur_dbc(t, v, 250e6, 64e6, 0.0, 1e-6) == pytest.approx(expected, abs=0.05)
    assert measure.fm_spur_dbc(t, v, 500e6, 64e6, 0.0, 1e-6) == pytest.approx(expected + 6.02, abs=0.05)


def test_fm_spur_ignores_other_frequencies():
    t = np.linspace(0, 1e-6, 200001)
    v = 1.8 + 1e-3 * np.sin(2 * np.pi * 32e6 * t) + 1e-6 * np.sin(2 * np.pi * 64e6 * t)
    assert measure.fm_spur_dbc(t, v, 250e6, 64e6, 0.0, 1e-6) < -100


def test_fm_spur_rejects_bad_windows():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.8)
    with pytest.raises(ValueError):
        measure.fm_spur_dbc(t, v, 250e6, 64e6, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        measure.fm_spur_dbc(t, v, 250e6, 64e6, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.fm_spur_dbc(t[:-1], v, 250e6, 64e6, 0.0, 0.5e-6)


# pfd pairing

def test_pfd_pairs_keep_the_order_and_sign():
    ref = np.array([10.0, 25.625, 41.25]) * 1e-9
    late = ref + 200e-12
    paired_ref, paired_dtc = measure.pfd_pairs(ref, late)
    assert np.allclose(paired_dtc - paired_ref, 200e-12, rtol=0, atol=1e-15)
    early = ref - 300e-12
    paired_ref, paired_dtc = measure.pfd_pairs(ref, early)
    assert np.allclose(paired_dtc - paired_ref, -300e-12, rtol=0, atol=1e-15)


def test_pfd_pairs_lose_an_edge_as_the_pfd_does():
    # the dtc edge comes 8 ns late, more than half a period, so the nearest edges would pair otherwise
    ref = np.array([0.0, 15.625, 31.25]) * 1e-9
    dtc = np.array([8.0, 31.0]) * 1e-9
    paired_ref, paired_dtc = measure.pfd_pairs(ref, dtc)
    assert np.allclose(paired_ref, [0.0, 15.625e-9])
    assert np.allclose(paired_dtc, [8.0e-9, 31.0e-9])


@pytest.mark.parametrize("ref, dtc", [([], [1e-9]), ([1e-9], [np.nan]), ([2e-9, 1e-9], [1e-9, 2e-9]),
                                      ([1e-9, 2e-9], [])])
def test_pfd_pairs_reject_bad_input(ref, dtc):
    with pytest.raises(ValueError):
        measure.pfd_pairs(ref, dtc)


# filter charge

def test_cycle_charges_of_known_steps():
    t = np.linspace(0, 40e-9, 401)
    vctrl = 1.9 + 1e-3 * (t > 10e-9) - 2e-3 * (t > 30e-9)
    vzero = 1.9 + 0.1e-3 * (t > 10e-9)
    charges = measure.cycle_charges(t, vctrl, vzero, [5e-9, 20e-9, 35e-9], 4e-12, 75e-12)
    assert np.allclose(charges, [4e-15 + 7.5e-15, -8e-15], rtol=0, atol=1e-19)


def test_cycle_charges_sign_follows_the_larger_capacitor():
    t = np.linspace(0, 10e-9, 11)
    vctrl = np.full(t.size, 1.9) + 1e-3 * (t > 5e-9)
    vzero = np.full(t.size, 1.9) - 1e-4 * (t > 5e-9)
    assert measure.cycle_charges(t, vctrl, vzero, [1e-9, 9e-9], 4e-12, 75e-12)[0] < 0
    assert measure.cycle_charges(t, vctrl, vzero, [1e-9, 9e-9], 75e-12, 4e-12)[0] > 0


def test_cycle_charges_reject_bad_input():
    t = np.linspace(0, 10e-9, 11)
    v = np.full(t.size, 1.9)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, v, v, [1e-9, 12e-9], 4e-12, 75e-12)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, v, v[:-1], [1e-9, 9e-9], 4e-12, 75e-12)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, v, v, [1e-9, 9e-9], 0.0, 75e-12)
    with pytest.raises(ValueError):
        measure.cycle_charges(t, v, v, [9e-9, 1e-9], 4e-12, 75e-12)


# loop time constant

def test_slowest_time_constant_of_a_second_order_loop():
    # with c2 negligible the loop is second order: ratio c1 s^2 + k r c1 s + k = 0
    i_cp, kvco, ratio, r, c1 = 100e-6, 250e6, 27.0, 8.5e3, 75e-12
    gain = i_cp * kvco
    poles = np.roots([ratio * c1, gain * r * c1, gain])
    expected = 1 / np.min(np.abs(poles.real))
    assert measure.slowest_time_constant(i_cp, kvco, ratio, r, c1, 1e-18) == pytest.approx(expected, rel=1e-3)


def test_slowest_time_constant_near_the_filter_zero():
    tau = measure.slowest_time_constant(70e-6, 340e6, 27.13, 8.5e3, 75e-12, 4e-12)
    assert 0.3e-6 < tau < 8.5e3 * 75e-12
    assert measure.slowest_time_constant(35e-6, 340e6, 27.13, 8.5e3, 75e-12, 4e-12) > tau


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_slowest_time_constant_rejects_bad_values(bad):
    with pytest.raises(ValueError):
        measure.slowest_time_constant(bad, 340e6, 27.13, 8.5e3, 75e-12, 4e-12)
    with pytest.raises(ValueError):
        measure.slowest_time_constant(70e-6, 340e6, 27.13, 8.5e3, bad, 4e-12)


# correction sign

def test_correction_errors_against_the_settled_charge():
    errors = np.array([200e-12, 150e-12, -20e-12])
    charges = np.array([30e-15, 22e-15, 2e-15])
    assert measure.correction_errors(errors, charges, 0.0) == 1
    assert measure.correction_errors(errors, charges, 5e-15) == 0
    assert measure.correction_errors(-errors, charges, 5e-15) == 3


def test_correction_errors_reject_bad_input():
    with pytest.raises(ValueError):
        measure.correction_errors([1e-12, 2e-12], [1e-15], 0.0)
    with pytest.raises(ValueError):
        measure.correction_errors([1e-12], [1e-15], float("nan"))
    with pytest.raises(ValueError):
        measure.correction_errors([], [], 0.0)


# loop log

LOOP_LOG = """loop: band 6 at 1.830 V: 1706.3 MHz
loop: band 12, vctrl 1.583 V, kvco 154 MHz/V, pump scale 3, slowest closed-loop time constant 422 ns
loop: settling run: 74070 steps in 2698 s, 3.56 us, step at 18.06 ns
loop: settled state: residue 6186508, gain 1804, trim 121, vctrl 1.5808 V, zero 1.5834 V
"""


def test_parse_loop_log_reads_choice_and_run_in_si_units():
    choice, run = measure.parse_loop_log(LOOP_LOG)
    assert choice == {"band": 12, "vctrl": 1.583, "kvco": 154e6, "scale": 3, "tau": pytest.approx(422e-9)}
    assert run["points"] == 74070 and run["seconds"] == 2698.0
    assert run["stop"] == pytest.approx(3.56e-6) and run["step_at"] == pytest.approx(18.06e-9)


@pytest.mark.parametrize("text", [
    "",
    LOOP_LOG.replace("pump scale 3", "pump scale x"),
    LOOP_LOG.replace("loop: settling run", "loop: settling"),
    LOOP_LOG + LOOP_LOG,
    LOOP_LOG.replace("band 12,", "band 17,"),
])
def test_parse_loop_log_rejects_missing_garbled_or_repeated_lines(text):
    with pytest.raises(ValueError):
        measure.parse_loop_log(text)
