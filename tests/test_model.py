import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model_analysis as analysis  # noqa: E402
import model_harness as harness  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "model_params_standin.json"
R, C1, C2 = 8.5e3, 75e-12, 4e-12


@pytest.fixture(scope="module")
def arith(tmp_path_factory):
    """The filter and the parameter loader of the model, built alone around a small bench."""
    workdir = tmp_path_factory.mktemp("arith")
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1fs/1fs", "--top-module", "model_arith_tb", "-o", "arith",
               "-Mdir", str(workdir / "obj"),
               str(ROOT / "model" / "lindrel_model_pkg.sv"), str(ROOT / "model" / "model_filter.sv"),
               str(ROOT / "tests" / "model" / "model_arith_tb.sv")]
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return workdir / "obj" / "arith"


def filter_run(binary, current, conductance=0.0, source=0.0):
    text = subprocess.run([str(binary), "+mode=filter", f"+r={R}", f"+c1={C1}", f"+c2={C2}",
                           f"+i={current}", f"+g={conductance}", f"+vs={source}"],
                          check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in text.splitlines() if line.startswith("t ")]
    return np.array([[float(row[1]), float(row[3]), float(row[5]), float(row[7])] for row in rows])


def integrate(current, conductance, source, times):
    """Fourth-order Runge-Kutta on the filter, 1 ps steps, from rest at 1 ns."""
    def slope(state):
        v2, v1, _ = state
        through = (v2 - v1) / R
        return np.array([(current + conductance * (source - v2) - through) / C2, through / C1, v2])

    state = np.zeros(3)
    t, step, out = 1e-9, 1e-12, []
    for target in times:
        while t < target - step / 2:
            k1 = slope(state)
            k2 = slope(state + step / 2 * k1)
            k3 = slope(state + step / 2 * k2)
            k4 = slope(state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += step
        out.append(state.copy())
    return np.array(out)


def test_filter_pump_current(arith):
    result = filter_run(arith, 100e-6)
    expected = integrate(100e-6, 0.0, 0.0, result[:, 0])
    assert np.allclose(result[:, 1:], expected, rtol=1e-6, atol=1e-9)
    # charge balance: all of it on C1 + C2 at 100 ns
    assert result[-1, 2] * C1 + result[-1, 1] * C2 == pytest.approx(100e-6 * 100e-9, rel=1e-9)


def test_filter_discharge_direction(arith):
    result = filter_run(arith, -50e-6)
    assert result[-1, 1] < 0 and result[-1, 2] < 0
    assert np.allclose(result[:, 1:], integrate(-50e-6, 0.0, 0.0, result[:, 0]), rtol=1e-6, atol=1e-9)


def test_filter_precharge_switch(arith):
    result = filter_run(arith, 0.0, 1 / 3.6e3, 1.85)
    expected = integrate(0.0, 1 / 3.6e3, 1.85, result[:, 0])
    assert np.allclose(result[:, 1:], expected, rtol=1e-6, atol=1e-9)
    assert 0.5 < result[-1, 1] < 1.85


def test_loader_reads_standin(arith, tmp_path):
    path = tmp_path / "params.txt"
    harness.write_records(harness.load_params(STANDIN), path)
    text = subprocess.run([str(arith), "+mode=load", f"+params={path}"], check=True,
                          capture_output=True, text=True).stdout
    assert "loaded bands 16 points 7" in text


def test_pump_falls_to_zero_at_the_rails(arith, tmp_path):
    params = json.loads(STANDIN.read_text())
    params["cp"]["vctrl_v"] = [1.3, 1.75, 2.2]
    params["cp"]["up_a"] = [[70e-6, 69e-6, 65e-6]] * 3 + [[140e-6, 138e-6, 130e-6]]
    params["cp"]["dn_a"] = [[71e-6, 71.5e-6, 72e-6]] * 3 + [[142e-6, 143e-6, 144e-6]]
    path = tmp_path / "params.txt"
    harness.write_records(harness.check_params(params), path)
    text = subprocess.run([str(arith), "+mode=pump", f"+params={path}"], check=True,
                          capture_output=True, text=True).stdout
    rows = {round(float(row[1]), 3): (float(row[3]), float(row[5]))
            for row in (line.split() for line in text.splitlines()) if row[:1] == ["v"]}

    # inside the table, and held flat between the table and the other rail's headroom
    assert rows[1.5][0] == pytest.approx(140e-6 - 2e-6 * 0.2 / 0.45)
    assert rows[2.0][1] == pytest.approx(143e-6 + 1e-6 * 0.25 / 0.45)
    assert rows[0.5] == pytest.approx((140e-6, 142e-6))
    assert rows[2.2][1] == rows[3.0][1] == pytest.approx(144e-6)

    # 0.3 V of headroom to avdd above the table, and the same above vss
    assert rows[2.3][0] == pytest.approx(130e-6 * (1 - (1 / 3) ** 2))
    assert rows[2.4][0] == pytest.approx(130e-6 * (1 - (2 / 3) ** 2))
    assert rows[2.5][0] == rows[3.0][0] == 0.0
    assert rows[0.2][1] == pytest.approx(142e-6 * (1 - (1 / 3) ** 2))
    assert rows[0.0][1] == 0.0


@pytest.mark.parametrize("damage", ["drop", "short", "word", "twice"])
def test_loader_rejects_garbled(arith, tmp_path, damage):
    path = tmp_path / "params.txt"
    harness.write_records(harness.load_params(STANDIN), path)
    lines = path.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("filter_c1_f"))
    if damage == "drop":
        del lines[index]
    elif damage == "short":
        lines[index] = "dtc_delay_s 256 1e-10 2e-10"
    elif damage == "word":
        lines[index] = "filter_c1_f 1 seventy"
    else:
        lines.append(lines[index])
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(arith), "+mode=load", f"+params={path}"], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "loaded" not in result.stdout


def stopped_band_params():
    """Stand-in parameters with band 12 stopped and band 3 kept to its lowest three points."""
    params = json.loads(STANDIN.read_text())
    bands = params["vco"]["bands"]
    bands[12].update(vctrl_v=[], freq_hz=[], usable=False)
    bands[3].update(vctrl_v=bands[3]["vctrl_v"][:3], freq_hz=bands[3]["freq_hz"][:3], usable=True)
    return params


def test_loader_reads_a_stopped_and_a_short_band(arith, tmp_path):
    records = harness.check_params(stopped_band_params())
    assert records["band_points"][12] == 0 and records["band_points"][3] == 3
    assert analysis.tuning(records, 12, 1.8) == (0.0, 0.0)
    path = tmp_path / "params.txt"
    harness.write_records(records, path)
    result = subprocess.run([str(arith), "+mode=load", f"+params={path}"], capture_output=True,
                            text=True)
    assert result.returncode == 0 and "loaded" in result.stdout


@pytest.mark.parametrize("damage", ["points_of_a_stopped_band", "one_point", "usable_word"])
def test_stopped_band_markers_garbled(damage):
    params = stopped_band_params()
    bands = params["vco"]["bands"]
    if damage == "points_of_a_stopped_band":
        bands[12].update(vctrl_v=[1.5, 1.6], freq_hz=[2.0e9, 2.1e9])
    elif damage == "one_point":
        bands[3].update(vctrl_v=bands[3]["vctrl_v"][:1], freq_hz=bands[3]["freq_hz"][:1])
    else:
        bands[12]["usable"] = "no"
    with pytest.raises(harness.ParameterError):
        harness.check_params(params)


def test_loader_rejects_missing_file(arith, tmp_path):
    result = subprocess.run([str(arith), "+mode=load", f"+params={tmp_path / 'none.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_parameters_missing_or_garbled(tmp_path):
    with pytest.raises(harness.ParameterError):
        harness.load_params(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{\"vco\": ")
    with pytest.raises(harness.ParameterError):
        harness.load_params(tmp_path / "bad.json")

    params = json.loads(STANDIN.read_text())
    cases = []
    missing = json.loads(json.dumps(params))
    del missing["lpf"]["c2_f"]
    cases.append(missing)
    short = json.loads(json.dumps(params))
    short["dtc"]["delay_s"] = short["dtc"]["delay_s"][:255]
    cases.append(short)
    text = json.loads(json.dumps(params))
    text["vco"]["bands"][3]["freq_hz"][2] = "1.7e9"
    cases.append(text)
    order = json.loads(json.dumps(params))
    order["vco"]["bands"][5]["band"] = 6
    cases.append(order)
    scales = json.loads(json.dumps(params))
    scales["cp"]["up_a"] = scales["cp"]["up_a"][:3]
    cases.append(scales)
    for case in cases:
        with pytest.raises(harness.ParameterError):
            harness.check_params(case)
    (tmp_path / "nan.json").write_text(STANDIN.read_text().replace("8500.0", "NaN"))
    with pytest.raises(harness.ParameterError):
        harness.load_params(tmp_path / "nan.json")


def textbook_bandwidth(i_cp, kvco, ratio, r, c):
    """-3 dB frequency of the second-order loop with R and C alone."""
    wn = math.sqrt(i_cp * kvco / (ratio * c))
    zeta = r / 2 * math.sqrt(i_cp * kvco * c / ratio)
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def test_bandwidth_textbook():
    bandwidth, peaking = analysis.closed_loop(100e-6, 250e6, 27.1, R, C1, 0.0)
    assert bandwidth == pytest.approx(textbook_bandwidth(100e-6, 250e6, 27.1, R, C1), rel=0.01)
    assert 0 < peaking < 3


def test_bandwidth_follows_kvco():
    single, _ = analysis.closed_loop(100e-6, 250e6, 27.1, R, C1, 0.0)
    double, _ = analysis.closed_loop(100e-6, 500e6, 27.1, R, C1, 0.0)
    expected = (textbook_bandwidth(100e-6, 500e6, 27.1, R, C1)
                / textbook_bandwidth(100e-6, 250e6, 27.1, R, C1))
    assert double / single == pytest.approx(expected, rel=0.02)
    assert double / single > 1.5
    # the ripple pole and the sampling delay raise peaking, and the plan's loop stays near 1.9 MHz
    full, peaking = analysis.closed_loop(100e-6, 250e6, 27.1, R, C1, C2, 0.5 / 64e6)
    assert 1.6e6 < full < 2.3e6
    assert peaking > analysis.closed_loop(100e-6, 250e6, 27.1, R, C1, 0.0)[1]


def test_slowest_time_constant():
    # with C2 near zero the poles are the roots of N C s^2 + I K R C s + I K
    i_cp, kvco, ratio = 100e-6, 250e6, 27.1
    poles = np.roots([ratio * C1, i_cp * kvco * R * C1, i_cp * kvco])
    expected = 1 / np.min(-poles.real)
    assert analysis.slowest_time_constant(i_cp, kvco, ratio, R, C1, 1e-18) == pytest.approx(expected, rel=1e-3)
    # the plan's loop: the filter zero's slow pole near 0.6 us
    assert 0.3e-6 < analysis.slowest_time_constant(i_cp, kvco, ratio, R, C1, C2) < 1e-6
    # half the gain slows it
    assert (analysis.slowest_time_constant(i_cp / 2, kvco, ratio, R, C1, C2)
            > analysis.slowest_time_constant(i_cp, kvco, ratio, R, C1, C2))


def test_bandwidth_rejects_bad_loop():
    with pytest.raises(ValueError):
        analysis.closed_loop(0.0, 250e6, 27.1, R, C1, C2)


def tone(amplitude, frequency, count=1280, f_ref=64e6):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / f_ref)


def test_spur_known_level():
    # 3.05 ps peak at 1855 MHz is -35 dBc
    level, offset = analysis.spur_dbc(tone(3.05e-12, 800e3), 64e6, 1855e6)
    assert level == pytest.approx(-35.0, abs=0.1)
    assert offset == pytest.approx(800e3)
    level, _ = analysis.spur_dbc(tone(6.1e-12, 800e3), 64e6, 1855e6)
    assert level == pytest.approx(-29.0, abs=0.1)


def test_spur_picks_larger_tone_in_either_order():
    low = tone(1e-12, 400e3) + tone(3e-12, 4.8e6)
    high = tone(3e-12, 400e3) + tone(1e-12, 4.8e6)
    assert analysis.spur_dbc(low, 64e6, 1.8e9)[1] == pytest.approx(4.8e6)
    assert analysis.spur_dbc(high, 64e6, 1.8e9)[1] == pytest.approx(400e3)


def test_spur_ignores_ramp_and_slow_drift():
    count = np.arange(1280)
    record = tone(1e-12, 1.6e6) + 3e-12 * count + tone(20e-12, 50e3)
    level, offset = analysis.spur_dbc(record, 64e6, 1.8e9)
    assert offset == pytest.approx(1.6e6)


def test_spur_rejects_garbled():
    with pytest.raises(ValueError):
        analysis.spur_dbc([1e-12] * 10, 64e6, 1.8e9)
    with pytest.raises(ValueError):
        analysis.spur_dbc(np.full(1280, np.nan), 64e6, 1.8e9)


def test_tuning_slope_and_frequency():
    records = harness.load_params(STANDIN)
    v = records["band4_vctrl_v"]
    f = records["band4_freq_hz"]
    middle = 0.5 * (v[3] + v[4])
    frequency, slope = analysis.tuning(records, 4, middle)
    assert frequency == pytest.approx(0.5 * (f[3] + f[4]))
    assert slope == pytest.approx((f[4] - f[3]) / (v[4] - v[3]))
    assert analysis.tuning(records, 4, 0.0) == (f[0], 0.0)


def frequency_record(error_ppm, count=1000, f_ref=64e6):
    """Excess phase of an oscillator whose frequency error follows error_ppm(cycle)."""
    steps = np.array([error_ppm(k) for k in range(count)]) * 1e-6 / f_ref
    return np.concatenate([[0.0], np.cumsum(steps)])


def test_relock_time_known_decay():
    # 100 ppm falling to 1 ppm at cycle 200: the window from cycle 200 (16) or 198 (64, whose
    # mean is 4.1 ppm) is the first within 5 ppm, and the time is its end
    record = frequency_record(lambda k: 100.0 if k < 200 else 1.0)
    assert analysis.relock_time(record, 64e6, window=16) == pytest.approx(216 / 64e6)
    assert analysis.relock_time(record, 64e6) == pytest.approx(262 / 64e6)
    # either sign of error
    record = frequency_record(lambda k: -100.0 if k < 200 else -1.0)
    assert analysis.relock_time(record, 64e6, window=16) == pytest.approx(216 / 64e6)


def test_relock_time_late_excursion_counts():
    record = frequency_record(lambda k: 100.0 if k < 100 or 600 <= k < 610 else 0.0)
    assert analysis.relock_time(record, 64e6, window=16) == pytest.approx(626 / 64e6)


def test_relock_time_never():
    assert analysis.relock_time(frequency_record(lambda k: 20.0), 64e6) is None


def test_settle_index_both_orders():
    # sample 45 lies 8.16 from the final 100, sample 46 lies 6.12 from it
    values = np.concatenate([np.linspace(0, 100, 50), np.full(300, 100.0)])
    assert analysis.settle_index(values, 8, 256) == 46
    values = np.concatenate([np.linspace(200, 100, 50), np.full(300, 100.0)])
    assert analysis.settle_index(values, 8, 256) == 46


def test_parse_rejects_garbled_output():
    with pytest.raises(harness.ModelError):
        harness.parse(["channel 27 100 lock_cycles 3 gain_cycles", "done"])
    with pytest.raises(harness.ModelError):
        harness.parse(["phase 1e-12 abc", "done"])
    with pytest.raises(harness.ModelError):
        harness.parse(["mystery 1", "done"])


def test_channel_code():
    assert harness.channel_code(1736.6e6, 64e6) == (27, 2254438)
    assert harness.channel_code(1856e6, 64e6) == (29, 0)


@pytest.fixture(scope="module")
def event_model(tmp_path_factory):
    """The whole model with lindrel_ctrl, built once for the step-response tests."""
    workdir = tmp_path_factory.mktemp("model")
    return harness.build(workdir)


def linear_zero_crossing(i_cp, kvco, ratio, r, c1, c2, f_ref=64e6):
    """Reference cycle at which the linear loop's error after a phase step first crosses zero."""
    series, total = c1 * c2 / (c1 + c2), c1 + c2
    denominator = np.array([ratio * total * r * series, ratio * total, i_cp * kvco * r * c1, i_cp * kvco])
    numerator = np.array([ratio * total * r * series, ratio * total, 0.0])
    poles = np.roots(denominator)
    slope = np.polyder(denominator)
    time = np.arange(0, 200, 0.01) / f_ref
    error = sum(np.polyval(numerator, p) / np.polyval(slope, p) * np.exp(p * time) for p in poles).real
    return time[np.argmax(error < 0)] * f_ref


def event_zero_crossing(errors):
    index = int(np.argmax(errors < 0))
    return index - 1 + errors[index - 1] / (errors[index - 1] - errors[index])


def steeper(params, factor):
    """The stand-in with every tuning curve's slope multiplied about the window centre."""
    changed = json.loads(json.dumps(params))
    centre = 0.5 * (params["vco"]["window_low_v"] + params["vco"]["window_high_v"])
    for band in changed["vco"]["bands"]:
        middle = float(np.interp(centre, band["vctrl_v"], band["freq_hz"]))
        band["freq_hz"] = [middle + factor * (f - middle) for f in band["freq_hz"]]
    return changed


@pytest.mark.parametrize("factor", [1.0, 2.0])
def test_step_response_follows_linear_loop(event_model, tmp_path, factor):
    params = steeper(json.loads(STANDIN.read_text()), factor)
    errors = harness.step_response(params, 1736.6e6, 4, 1, 1e-9, 60, tmp_path, binary=event_model)
    assert errors[0] == pytest.approx(1e-9, rel=0.05)

    # the loop's own gain at the point where the model settled
    model = harness.Model(params, tmp_path, binary=event_model)
    block = model.step(1736.6e6, 1e-9, 4, band=4, scale=1)
    vctrl = block["state"]["vctrl"]
    _, kvco = analysis.tuning(model.records, 4, vctrl)
    i_cp = analysis.pump_current(model.records, 1, vctrl)
    expected = linear_zero_crossing(i_cp, kvco, 1736.6e6 / 64e6, 8.5e3, 75.02e-12, 4.02e-12)
    assert event_zero_crossing(errors) == pytest.approx(expected, rel=0.1)


def test_step_response_faster_with_twice_the_gain(event_model, tmp_path):
    base = json.loads(STANDIN.read_text())
    single = harness.step_response(base, 1736.6e6, 4, 1, 1e-9, 60, tmp_path / "single",
                                   binary=event_model)
    double = harness.step_response(steeper(base, 2.0), 1736.6e6, 4, 1, 1e-9, 60,
                                   tmp_path / "double", binary=event_model)
    assert event_zero_crossing(double) < 0.8 * event_zero_crossing(single)


def test_model_cpu_by_mode(event_model, tmp_path):
    model = harness.Model(json.loads(STANDIN.read_text()), tmp_path, binary=event_model)
    assert model.build_cpu_s == pytest.approx(0.0, abs=0.05)
    model.step(1736.6e6, 1e-9, 4, band=4, scale=1)
    model.step(1736.6e6, 1e-9, 4, band=4, scale=1, name="second")
    assert set(model.cpu_by_mode) == {"step"}
    assert model.cpu_by_mode["step"] > 0
    assert model.cpu_by_mode["step"] == pytest.approx(model.cpu_s)
