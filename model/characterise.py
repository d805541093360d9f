#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import charac_measure as cm  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
F_REF = 64e6
F_CHANNEL = 1736.6e6
BANDS = 16
CENTRE_BAND = 8
DELTA = 0.025

# the tuning-curve run: each band settles at the window top and steps down the window
VCO_RUN = {"points": 5, "first_settle": 32e-9, "settle": 21e-9, "hold": 3.5e-9, "low_hold": 6.5e-9,
           "low_levels": 1, "edge": 0.5e-9, "step": 15e-12, "first_band": 0, "last_band": BANDS - 1,
           "push_band": CENTRE_BAND, "push_settle": 16e-9, "delta": DELTA}
VCO_WINDOW = 2.0e-9
VCO_VECTORS = ("time", "v(outp)", "v(outn)", "v(xvco.p1)", "v(vctrl)")
FULL_SWING = 0.6
PUSH_NAMES = ("avdd_low", "avdd_high", "vcore_low", "vcore_high")

# the pump search: three comparisons a run, after two settling cycles on the same skew ramp
PUMP_POINTS = 3
PUMP_SETTLE = 2
PUMP_REACH = 80e-12
PUMP_BRACKET = 30e-12
PUMP_LIMIT = 500e-12
PUMP_TRIES = 3
PERIOD = 1 / F_REF

# the pump current is linear in the scale code, so only the end scales are searched
PUMP_SCALES = 4
PUMP_SEARCHED = (0, PUMP_SCALES - 1)


def log(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


# cpu seconds of each deck, summed over its runs
DECK_CPU = {}


def run_deck(block, values, workdir, expect):
    text = (ROOT / "benches" / f"charac_{block}.sp").read_text()
    body = cm.fill_deck(text, values)
    began, began_cpu = time.time(), cpu_seconds()
    result = spice.run(body, f"charac_{block}", workdir, expect=expect)
    used = cpu_seconds() - began_cpu
    DECK_CPU[block] = DECK_CPU.get(block, 0.0) + used
    log(f"{block}: {time.time() - began:.0f} s, {used:.0f} s of cpu")
    return result


def read(workdir, name):
    return spice.read_raw(Path(workdir) / name)


# oscillator

def vco_band_span(run):
    points, low_levels = run["points"], run["low_levels"]
    return run["settle"] + (points - 1 - low_levels) * run["hold"] + low_levels * run["low_hold"]


def vco_stop(run):
    bands = run["last_band"] - run["first_band"] + 1
    return run["first_settle"] - run["settle"] + bands * vco_band_span(run)


def vco_level_ends(run):
    """End time of every vctrl level of every band as the deck lays them out, lowest level first."""
    points, low_levels = run["points"], run["low_levels"]
    span = vco_band_span(run)
    lead = run["first_settle"] - run["settle"]
    bands = run["last_band"] - run["first_band"] + 1
    ends = []
    for band in range(bands):
        now = lead + band * span + run["settle"]
        band_ends = [now]
        for level in range(points - 2, -1, -1):
            now += run["low_hold"] if level < low_levels else run["hold"]
            band_ends.append(now)
        ends.append(band_ends[::-1])
    return ends


def characterise_band(data, ends, band):
    """One band's tuning curve, kept to its longest stretch of full-swing points, and how far the
    top level still moved over the end of its settle, as a share of its reading."""
    missing = [name for name in VCO_VECTORS if name not in data]
    if missing:
        raise cm.MeasurementError(f"the tuning record holds no {', '.join(missing)}")
    t = data["time"]
    edges = cm.rising_edges(t, data["v(outp)"] - data["v(outn)"])
    readings = [cm.ring_reading(t, edges, data["v(xvco.p1)"], end - VCO_WINDOW, end, FULL_SWING)
                for end in ends]
    vctrl = [float(np.mean(data["v(vctrl)"][(t >= end - VCO_WINDOW) & (t <= end)])) for end in ends]
    points = [dict(reading, vctrl_v=level) for reading, level in zip(readings, vctrl)]
    used = cm.full_swing_stretch([point["mode"] for point in points])
    if len(used) < 2:
        used = []

    # the window before the top level's reading, against that reading
    top = ends[-1]
    before = cm.ring_reading(t, edges, data["v(xvco.p1)"], top - 2 * VCO_WINDOW, top - VCO_WINDOW,
                             FULL_SWING)
    settle = None
    if readings[-1]["mode"] == "full" and before["mode"] == "full":
        settle = abs(readings[-1]["freq_hz"] - before["freq_hz"]) / readings[-1]["freq_hz"]
    entry = {"band": band,
             "vctrl_v": [points[index]["vctrl_v"] for index in used],
             "freq_hz": [points[index]["freq_hz"] for index in used],
             "swing_min_v": min(point["swing_v"] for point in points),
             "usable": bool(used),
             "points": points}
    return entry, settle


def characterise_vco(workdir):
    result = run_deck("vco", VCO_RUN, workdir, ["charac_vco.raw"] + [
        f"charac_vco_push{run}.raw" for run in range(len(PUSH_NAMES))])
    window_low = cm.echoed(result.text, "window_low_v")
    window_high = cm.echoed(result.text, "window_high_v")
    data = read(workdir, "charac_vco.raw")

    bands, settles = [], []
    for number, ends in enumerate(vco_level_ends(VCO_RUN)):
        band = VCO_RUN["first_band"] + number
        entry, settle = characterise_band(data, ends, band)
        bands.append(entry)
        if settle is not None:
            settles.append(settle)
        modes = [point["mode"] for point in entry["points"]]
        if modes.count("full") < len(modes):
            log(f"band {band}: " + " ".join(
                f"{point['vctrl_v']:.2f} V {point['mode']}" for point in entry["points"])
                + ("" if entry["usable"] else ", unusable"))
        if settle is None:
            log(f"band {band}: no settling figure, because its top level is not at full swing")
    usable = [entry for entry in bands if entry["usable"]]
    if not usable:
        raise cm.MeasurementError("no band runs at full swing at two or more vctrl points")
    log(f"bands {usable[0]['freq_hz'][0] / 1e6:.0f} to {usable[-1]['freq_hz'][-1] / 1e6:.0f} MHz "
        f"at full swing, top levels within "
        + (f"{max(settles) * 100:.3f}%" if settles else "an unmeasured share")
        + " of the window before their reading")

    # output levels for the divider's drive
    t = data["time"]
    last = vco_level_ends(VCO_RUN)[CENTRE_BAND][VCO_RUN["points"] // 2]
    inside = (t >= last - VCO_WINDOW) & (t <= last)
    levels = (float(np.max(data["v(outp)"][inside])), float(np.min(data["v(outp)"][inside])))

    # pushing, every run measured over the same window so the start-up drift cancels
    stop = VCO_RUN["push_settle"]
    pushed = {}
    for number, name in enumerate(PUSH_NAMES):
        run = read(workdir, f"charac_vco_push{number}.raw")
        run_edges = cm.rising_edges(run["time"], run["v(outp)"] - run["v(outn)"])
        pushed[name] = cm.window_frequency(run_edges, stop - 2 * VCO_WINDOW, stop)
    vco = {
        "window_low_v": window_low,
        "window_high_v": window_high,
        "bands": bands,
        "push_avdd_hz_per_v": cm.central_slope(pushed["avdd_low"], pushed["avdd_high"], DELTA),
        "push_vcore_hz_per_v": cm.central_slope(pushed["vcore_low"], pushed["vcore_high"], DELTA),
    }
    return vco, levels, max(settles) if settles else float("nan")


# divider

DIVIDER_SETTLED = 34e-9
DIVIDER_QUIET = 1.5e-9


def characterise_divider(workdir, levels):
    high, low = levels
    run_deck("divider", {"fin": F_CHANNEL, "high": high, "low": low, "delta": DELTA}, workdir,
             ["charac_divider.raw"])
    data = read(workdir, "charac_divider.raw")
    t = data["time"]
    half = vcore() / 2
    outputs = measure.crossings(t, data["v(out)"], half)
    outputs = outputs[outputs > DIVIDER_SETTLED]

    # from div_out back through the retiming clock, cell 2 and cell 1 to the vco edge
    o2 = data["v(xdut.o2p)"] - data["v(xdut.o2n)"]
    o1 = data["v(xdut.o1p)"] - data["v(xdut.o1n)"]
    stages = [measure.crossings(t, data["v(xdut.ckr)"], half),
              np.sort(np.concatenate([measure.crossings(t, o2, 0.0),
                                      measure.crossings(t, o2, 0.0, rising=False)])),
              np.sort(np.concatenate([measure.crossings(t, o1, 0.0),
                                      measure.crossings(t, o1, 0.0, rising=False)])),
              cm.rising_edges(t, data["v(inp)"] - data["v(inn)"])]

    # each edge counts for the rail it saw over the time before it
    delays = {0.0: [], DELTA: [], -DELTA: []}
    for edge in outputs:
        quiet = data["v(vdiv)"][(t >= edge - DIVIDER_QUIET) & (t <= edge)]
        if np.ptp(quiet) > DELTA / 10:
            continue
        offset = min(delays, key=lambda delta: abs(quiet.mean() - vcore() - delta))
        delays[offset].append(float(edge - cm.launching_edge(edge, stages)))
    for offset, values in delays.items():
        if not values:
            raise cm.MeasurementError(f"no divider edge with vcore {offset * 1e3:+.0f} mV")
    log("divider latency " + ", ".join(f"{offset * 1e3:+.0f} mV: "
                                       + " ".join(f"{value * 1e12:.1f}" for value in values)
                                       + " ps" for offset, values in delays.items()))
    return {
        "latency_s": float(np.mean(delays[0.0])),
        "push_vcore_s_per_v": cm.central_slope(np.mean(delays[-DELTA]), np.mean(delays[DELTA]), DELTA),
    }


# dtc

def characterise_dtc(workdir):
    codes = range(256)
    run_deck("dtc", {"delta": DELTA}, workdir,
             [f"charac_dtc_code{code}.raw" for code in codes]
             + ["charac_dtc_push_low.raw", "charac_dtc_push_high.raw"])
    half = vcore() / 2

    def delay(name, rail):
        data = read(workdir, name)
        return cm.edge_delay(data["time"], data["v(in)"], half, data["v(out)"], rail / 2)

    delays = [delay(f"charac_dtc_code{code}.raw", vcore()) for code in codes]
    low = delay("charac_dtc_push_low.raw", vcore() - DELTA)
    high = delay("charac_dtc_push_high.raw", vcore() + DELTA)
    return {"delay_s": delays, "push_vcore_s_per_v": cm.central_slope(low, high, DELTA)}


# reference buffer

def characterise_ref_buffer(workdir):
    run_deck("ref_buffer", {"delta": DELTA}, workdir,
             [f"charac_ref_buffer_{side}.raw" for side in ("nominal", "low", "high")])
    delays = {}
    for side, rail in (("nominal", vcore()), ("low", vcore() - DELTA), ("high", vcore() + DELTA)):
        data = read(workdir, f"charac_ref_buffer_{side}.raw")
        # the first rising edge after the half period low that follows the mid-level start
        delays[side] = cm.edge_delay(data["time"], data["v(ref)"], vcore() / 2, data["v(ref_out)"],
                                     rail / 2, after=2e-9)
    return {"delay_s": delays["nominal"],
            "push_vcore_s_per_v": cm.central_slope(delays["low"], delays["high"], DELTA)}


# pfd and sampler

PFD_RUN = {"bracket": 400e-12, "near": 400e-12, "fine": 9, "coarse": 6}


def characterise_pfd(workdir):
    result = run_deck("pfd", PFD_RUN, workdir, ["charac_pfd_reset.raw"])
    half = vcore() / 2
    data = read(workdir, "charac_pfd_reset.raw")
    t = data["time"]
    widths = [cm.pulse_width(t, data[name], half, after=5e-9) for name in ("v(up)", "v(dn)")]

    low = cm.echoed(result.text, "early_at_low")
    high = cm.echoed(result.text, "early_at_high")
    if {low, high} != {0.0, 1.0}:
        raise cm.MeasurementError(f"the sampler reads {low:.0f} at both ends of the skew range, "
                                  "so its decision lies outside it")
    if low != 1.0:
        log("the sampler reads 1 when the dtc edge comes after the reference")

    # a decision pinned to an end of its search range lies outside it, or on the wrong side of
    # code 128 for codes 0 and 255
    skews = {code: cm.echoed(result.text, f"decision_skew_c{code}") for code in (128, 0, 255)}
    half = PFD_RUN["near"] / 2
    bisected = {128: (0.0, PFD_RUN["bracket"], PFD_RUN["fine"]),
                0: (skews[128] + half, half, PFD_RUN["coarse"]),
                255: (skews[128] - half, half, PFD_RUN["coarse"])}
    for code, (centre, reach, rounds) in bisected.items():
        resolution = 2 * reach / 2 ** rounds
        if abs(skews[code] - centre) > reach - resolution:
            raise cm.MeasurementError(f"the decision at trim code {code} lies at the end of its "
                                      "search range")
    step = (skews[0] - skews[255]) / 255
    if not step > 0:
        raise cm.MeasurementError("a larger trim code does not delay the sampler clock")
    return {
        "reset_width_s": float(np.mean(widths)),
        "sampler_offset_s": skews[128],
        "trim_step_s": step,
        "trim_zero_code": 128,
    }, low == 1.0


# charge pump

def pump_charges(data, cycles):
    """Net charge into the filter for each comparison, from 3 ns before its reference edge."""
    return [cm.charge(data["time"], data["i(vmeter)"], cycle * PERIOD, (cycle + 1) * PERIOD)
            for cycle in cycles]


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def pump_run(workdir, scale, vstart, centre, width):
    """Net charge a cycle at centre - width, centre and centre + width."""
    if not width > 0:
        raise cm.MeasurementError("the skew step must be positive")
    run_deck("cp", {"vstart": vstart, "scale_high": scale >> 1, "scale_low": scale & 1,
                    "first": centre - (PUMP_SETTLE + 1) * width, "step": width,
                    "cycles": PUMP_SETTLE + 3}, workdir, ["charac_cp.raw"])
    data = read(workdir, "charac_cp.raw")
    return pump_charges(data, range(PUMP_SETTLE, PUMP_SETTLE + 3))


def characterise_cp(workdir, window_low, window_high, reset_width):
    vctrl = [float(level) for level in np.linspace(window_low, window_high, PUMP_POINTS)]
    up = [None] * PUMP_SCALES
    dn = [None] * PUMP_SCALES
    fits = {}
    began = cpu_seconds()
    for scale in PUMP_SEARCHED:
        fits[scale] = []
        for level in vctrl:
            def measure(centre, width):
                return pump_run(workdir, scale, level, centre, width)
            try:
                fits[scale].append(cm.pump_zero_search(measure, reset_width, PUMP_REACH,
                                                       PUMP_BRACKET, PUMP_LIMIT, PUMP_TRIES))
            except cm.MeasurementError as error:
                raise cm.MeasurementError(f"scale {scale}, vctrl {level:.2f} V: {error}")
        up[scale] = [fit["up_a"] for fit in fits[scale]]
        dn[scale] = [fit["dn_a"] for fit in fits[scale]]
        log(f"pump scale {scale}: zero-charge skew " + " ".join(
            f"{fit['zero_skew_s'] * 1e12:.1f}" for fit in fits[scale]) + " ps, slope early/late "
            + " ".join(f"{fit['slope_early_a'] * 1e6:.0f}/{fit['slope_late_a'] * 1e6:.0f}"
                       for fit in fits[scale]) + " uA, at the zero "
            + " ".join(f"{fit['slope_zero_a'] * 1e6:.0f}" for fit in fits[scale]) + " uA, runs "
            + " ".join(str(fit["runs"]) for fit in fits[scale]))

    low, high = PUMP_SEARCHED
    for scale in range(low + 1, high):
        up[scale] = cm.scale_between(up[low], up[high], scale, high)
        dn[scale] = cm.scale_between(dn[low], dn[high], scale, high)
    log("pump scales " + " and ".join(str(scale) for scale in range(low + 1, high))
        + f": linear in the scale code between scales {low} and {high}")
    pump_cpu = cpu_seconds() - began
    log(f"pump search: {pump_cpu:.0f} s of cpu")

    centre = 0.5 * (window_low + window_high)
    result = run_deck("cp_standby", {"vhold": centre}, workdir, [])
    cp = {"vctrl_v": vctrl, "up_a": up, "dn_a": dn,
          "leak_standby_a": cm.echoed(result.text, "leak_standby_a")}
    return cp, cm.echoed(result.text, "precharge_v"), fits, pump_cpu


# loop filter

FILTER_DEVICES = re.compile(r"^\s*x\S*\s+.*\b(rppd|cap_cmim)\b", re.IGNORECASE)


def filter_netlist_devices(netlist_text):
    """Kit devices of the lpf subcircuit as signoff instantiates it."""
    inside, devices = False, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "lpf":
            inside = True
            continue
        if inside and words[:1] and words[0].lower().startswith(".ends"):
            return devices
        if inside and FILTER_DEVICES.match(line):
            devices.append(FILTER_DEVICES.match(line).group(1).lower())
    raise cm.MeasurementError("the netlist holds no complete lpf subcircuit")


def characterise_lpf(workdir, centre):
    devices = filter_netlist_devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if devices.count("rppd") != 1 or devices.count("cap_cmim") != 2:
        raise cm.MeasurementError(f"the lpf holds {devices}, not one rppd and two cap_cmim")
    run_deck("lpf", {"vcentre": centre}, workdir, ["charac_lpf.raw"])
    data = cm.read_complex_raw(Path(workdir) / "charac_lpf.raw")
    frequency = data["frequency"].real
    admittance = -data["i(vdrive)"]
    values = cm.filter_values(frequency, admittance)
    if values["fit_error"] > 0.02:
        raise cm.MeasurementError(f"the filter fits a series R-C beside a C only to "
                                  f"{values['fit_error'] * 100:.1f}%")
    return {key: values[key] for key in ("r_ohm", "c1_f", "c2_f")}


def vcore():
    return float(os.environ["SIGNOFF_VCORE"])


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: characterise.py OUT.json")
    output = Path(sys.argv[1])
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCORE",
                 "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise SystemExit(f"${name} is not set; run inside a signoff command bench")
    workdir = Path(os.environ["SIGNOFF_DIR"]) / "charac"
    workdir.mkdir(parents=True, exist_ok=True)

    vco, levels, settle = characterise_vco(workdir)
    pfd, polarity_ok = characterise_pfd(workdir)
    cp, precharge, pump_fits, pump_cpu = characterise_cp(
        workdir, vco["window_low_v"], vco["window_high_v"], pfd["reset_width_s"])
    vco["precharge_v"] = precharge
    parameters = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "avdd_v": float(os.environ["SIGNOFF_VDD"]),
        "vcore_v": vcore(),
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "f_ref_hz": F_REF,
        "vco": vco,
        "divider": characterise_divider(workdir, levels),
        "dtc": characterise_dtc(workdir),
        "ref_buffer": characterise_ref_buffer(workdir),
        "pfd": pfd,
        "cp": cp,
        "lpf": characterise_lpf(workdir, precharge),
    }
    output.write_text(json.dumps(parameters, indent=1) + "\n")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    centre_band = vco["bands"][CENTRE_BAND]
    usable = [band for band in vco["bands"] if band["usable"]]
    modes = [point["mode"] for band in vco["bands"] for point in band["points"]]
    figures = {
        "fmin_mhz": min(band["freq_hz"][0] for band in usable) / 1e6,
        "fmax_mhz": max(band["freq_hz"][-1] for band in usable) / 1e6,
        "vco_small_swing_points": modes.count("small"),
        "vco_stopped_points": modes.count("stopped"),
        "vco_unusable_bands": len(vco["bands"]) - len(usable),
        "swing_min_v": min(band["swing_min_v"] for band in vco["bands"]),
        "window_low_v": vco["window_low_v"],
        "push_avdd_mhz_per_v": vco["push_avdd_hz_per_v"] / 1e6,
        "push_vcore_mhz_per_v": vco["push_vcore_hz_per_v"] / 1e6,
        "divider_latency_ps": parameters["divider"]["latency_s"] * 1e12,
        "dtc_range_ps": (parameters["dtc"]["delay_s"][-1] - parameters["dtc"]["delay_s"][0]) * 1e12,
        "ref_delay_ps": parameters["ref_buffer"]["delay_s"] * 1e12,
        "reset_width_ps": pfd["reset_width_s"] * 1e12,
        "sampler_offset_ps": pfd["sampler_offset_s"] * 1e12,
        "trim_step_ps": pfd["trim_step_s"] * 1e12,
        "sampler_sense_ok": int(polarity_ok),
        "iup_scale1_centre_ua": cp["up_a"][1][PUMP_POINTS // 2] * 1e6,
        "idn_scale1_centre_ua": cp["dn_a"][1][PUMP_POINTS // 2] * 1e6,
        "pump_zero_skew_scale0_centre_ps": pump_fits[0][PUMP_POINTS // 2]["zero_skew_s"] * 1e12,
        "pump_zero_skew_scale3_centre_ps": pump_fits[3][PUMP_POINTS // 2]["zero_skew_s"] * 1e12,
        "pump_slope_late_scale3_centre_ua": pump_fits[3][PUMP_POINTS // 2]["slope_late_a"] * 1e6,
        "pump_slope_early_scale0_low_ua": pump_fits[0][0]["slope_early_a"] * 1e6,
        "pump_slope_late_scale0_low_ua": pump_fits[0][0]["slope_late_a"] * 1e6,
        "pump_cpu_s": pump_cpu,
        "lpf_r_kohm": parameters["lpf"]["r_ohm"] / 1e3,
        "cpu_s": children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime,
    }
    figures.update({f"{block}_cpu_s": used for block, used in DECK_CPU.items()})
    centre = centre_band["points"][VCO_RUN["points"] // 2]["freq_hz"]
    if centre is None:
        log("no figure f_centre_b8_mhz, because the ring is stopped there")
    else:
        figures["f_centre_b8_mhz"] = centre / 1e6
    if math.isnan(settle):
        log("no figure vco_settle_pct, because no band has its top level at full swing")
    else:
        figures["vco_settle_pct"] = settle * 100

    # the model and loop benches run this script too, so every figure carries its own prefix
    measure.print_figures({f"charac_{name}": value for name, value in figures.items()})


if __name__ == "__main__":
    main()
