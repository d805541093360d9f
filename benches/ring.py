#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring_measure  # noqa: E402
import ring_netlist  # noqa: E402
import spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent

BANDS = (0, 3, 8, 15)
SWING_MIN = 0.6
READ = 3e-9

# levels of the growth run as fundamentals of the differential drive; the limiter squares the
# drive, so its level is pi/4 of each
GROWTH_AMPLITUDES = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9)
GROWTH_SEGMENT = 1.6e-9
GROWTH_READ = 0.9e-9

# segments of the history run
HISTORY = {"rest": 20e-9, "dwell": 8e-9, "jump": 25e-9, "standby": 15e-9, "ramp": 5e-9,
           "precharge": 30e-9, "wake": 30e-9}

# history points of a sign-off run: the band edges of the tuning range
HISTORY_POINTS = ((0, "floor"), (15, "top"))


def log(text):
    print(f"ring: {text}", file=sys.stderr, flush=True)


def run_deck(template, values, name, workdir, includes=(), retries=(), expect=None):
    """Fill a plain deck from benches/ and run it; a time step too small is retried at the next
    step of retries, because it struck at one breakpoint and not at its neighbours."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    attempts = [dict(values)] + [{**values, "tstep": step} for step in retries]
    for number, attempt in enumerate(attempts):
        body = spice.fill(BENCHES / template, attempt)
        try:
            return spice.run(body, name, workdir, expect=expect or f"{name}.raw", includes=includes)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or number == len(attempts) - 1:
                raise
            log(f"{name}: time step too small at tstep {attempt.get('tstep')}, rerun")


def small_signal(workdir, band, vctrl, includes, latch=False):
    """The latch cell's figures with vctrl on vss (latch), or the broken ring's loop gains."""
    name = f"small_b{band}_{'latch' if latch else f'{vctrl:.3f}'}".replace(".", "p")
    folder = Path(workdir) / name
    parts = ("cell", "sweep") if latch else ("dm", "cm")
    result = run_deck("ring_small.sp", {"band": band, "vctrl": vctrl, "latch": int(latch)}, "small",
                      folder, includes, expect=[f"small_{part}.raw" for part in parts])
    values = {}
    if latch:
        for key in ("floor_v", "top_v", "cell_offset_v"):
            # ngspice's notes on stderr can land inside a printed line, so read the number alone
            values[key] = float(re.match(r"[-+0-9.eE]+", result.text.split(f"{key} = ")[1]).group())
        cell = spice.read_raw(folder / "small_cell.raw", complex_data=True)
        sweep = spice.read_raw(folder / "small_sweep.raw")
        z_pp, z_pn = complex(cell["v(cell_p)"][0]), complex(cell["v(cell_n)"][0])
        values["latch_ratio"] = ring_measure.latch_ratio(z_pp - z_pn, z_pp + z_pn)
        values["sweep_slope"] = ring_measure.least_slope(np.real(sweep["v(v-sweep)"]),
                                                         -np.real(sweep["i(vsweep)"]))
        return values
    dm = spice.read_raw(folder / "small_dm.raw", complex_data=True)
    cm = spice.read_raw(folder / "small_cm.raw", complex_data=True)
    frequency, gain_dm = ring_measure.loop_gain(dm, "dm")
    _, gain_cm = ring_measure.loop_gain(cm, "cm")
    values["dm_crossings"] = ring_measure.zero_phase_crossings(frequency, gain_dm)
    values["cm_crossings"] = ring_measure.zero_phase_crossings(frequency, gain_cm)
    return values


def growth(workdir, band, vctrl, f_mode, includes):
    """Returned over driven fundamental at each level of the limiter loop."""
    name = f"growth_b{band}_{vctrl:.3f}".replace(".", "p")
    folder = Path(workdir) / name
    values = {"band": band, "vctrl": vctrl, "segment": GROWTH_SEGMENT,
              "tstep": 1.0 / (30.0 * f_mode)}
    for index, amplitude in enumerate(GROWTH_AMPLITUDES):
        values[f"level{index + 1}"] = amplitude * math.pi / 4.0
    run_deck("ring_growth.sp", values, "growth", folder, includes,
             retries=(0.9 / (30.0 * f_mode), 0.8 / (30.0 * f_mode)))
    data = spice.read_raw(folder / "growth.raw")
    t = data["time"]
    returned = data["v(ring_return_p)"] - data["v(ring_return_n)"]
    rows = []
    for index, amplitude in enumerate(GROWTH_AMPLITUDES):
        stop = (index + 1) * GROWTH_SEGMENT
        found = ring_measure.fundamentals(t, data["v(drive)"], returned, stop - GROWTH_READ, stop)
        if found is None:
            # below about 1.7 GHz the read holds fewer than three half periods, so it takes
            # the segment from its first 0.2 ns on
            found = ring_measure.fundamentals(t, data["v(drive)"], returned,
                                              stop - GROWTH_SEGMENT + 0.2e-9, stop)
        if found is None:
            raise RuntimeError(f"growth run of band {band} at {vctrl:.3f} V holds no oscillation "
                               f"at level {index + 1}")
        frequency, driven, back = found
        rows.append({"target": amplitude, "driven": abs(driven), "returned": abs(back),
                     "ratio": abs(back) / abs(driven), "f_ghz": frequency / 1e9,
                     "phase_deg": math.degrees(np.angle(back / driven))})
    levels = [row["driven"] for row in rows]
    ratios = [row["ratio"] for row in rows]
    order = np.argsort(levels)
    full, least = ring_measure.growth_figures(np.array(levels)[order], np.array(ratios)[order])
    return {"rows": rows, "full_swing": full, "least_ratio": least}


def history(workdir, band, vctrl, f_guess, times=HISTORY):
    """Frequencies and swings after each history, and the settle after the jump into the band."""
    name = f"history_b{band}_{vctrl:.3f}".replace(".", "p")
    folder = Path(workdir) / name
    step = 1.0 / (50.0 * f_guess)
    values = {"band": band, "other": band ^ 1, "vctrl": vctrl, "tstep": step, **times}
    run_deck("ring_history.sp", values, "history", folder, retries=(step * 1.25, step * 0.8))
    data = spice.read_raw(folder / "history.raw")
    t = data["time"]
    p1 = data["v(xdut.p1)"]
    edges = ring_measure.edge_times(t, p1 - data["v(xdut.n1)"])

    t1 = times["rest"]
    t2 = t1 + times["dwell"]
    t3 = t2 + times["jump"]
    t4 = t3 + times["standby"]
    t7 = t4 + times["precharge"]
    t9 = t7 + times["standby"] + times["wake"]
    ends = {"rest": t1, "jump": t3, "precharge": t7, "wake": t9}
    found = {}
    for key, end in ends.items():
        inside = (t >= end - READ) & (t <= end)
        frequency = ring_measure.window_frequency(edges, end - READ, end)
        found[key] = {"f_mhz": frequency / 1e6 if frequency else 0.0,
                      "swing_v": float(p1[inside].max() - p1[inside].min())}
    settle, settled = ring_measure.settle_time(edges, t2, t3, READ)
    return {"histories": found, "settle_ns": None if settle is None else settle * 1e9,
            "settled": settled}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def prepare(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text, cells = ring_netlist.open_ring(netlist)
    (workdir / "vco_open.spice").write_text(text)
    (workdir / "vco_open_ring.spice").write_text(ring_netlist.open_ring(netlist, latch=False)[0])
    log("ring broken at " + cells[0]["name"] + "'s inputs, ring order "
        + " ".join(cell["name"] for cell in cells))
    return workdir / "vco_open.spice", workdir / "vco_open_ring.spice"


def small_signal_points(workdir, includes, jobs):
    """The latch of every band with vctrl on vss, then the loops at both window ends."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        latches = dict(zip(BANDS, pool.map(
            lambda band: small_signal(workdir, band, 0.0, includes, latch=True), BANDS)))
    ends = {"floor": latches[8]["floor_v"], "top": latches[8]["top_v"]}
    log(f"window {ends['floor']:.3f} to {ends['top']:.3f} V")
    tasks = [(band, end) for band in BANDS for end in ends]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        loops = dict(zip(tasks, pool.map(
            lambda task: small_signal(workdir, task[0], ends[task[1]], includes), tasks)))
    return ends, latches, loops


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    jobs = int(os.environ.get("RING_JOBS", "1"))
    with_latch, ring_only = prepare(workdir)
    failures = []
    report = {"corner": os.environ.get("SIGNOFF_CORNER"), "points": {}}

    ends, latches, loops = small_signal_points(workdir, [with_latch], jobs)
    report["window"] = ends

    latch = []
    slopes = []
    low = []
    common = []
    modes = {}
    for band in BANDS:
        cell = latches[band]
        ratio = cell["latch_ratio"]
        if abs(cell["cell_offset_v"]) > 1e-3:
            failures.append(f"band {band}: the latch cell settled {cell['cell_offset_v']:.3f} V "
                            "off balance, so its figures are not at the balanced point")
        latch.append((ratio, band))
        slopes.append((cell["sweep_slope"], band))
        log(f"band {band}: latch ratio {ratio:.3f}, least dI/dV_d {cell['sweep_slope'] * 1e6:.0f} uS")
        for end, vctrl in ends.items():
            values = loops[(band, end)]
            mode = ring_measure.ring_mode(values["dm_crossings"])
            point = f"b{band}_{end}"
            report["points"][point] = {"vctrl": vctrl, "dm_crossings": values["dm_crossings"],
                                       "cm_crossings": values["cm_crossings"], "ring_mode": mode}
            if mode is None:
                failures.append(f"band {band} at the window {end}: no 0 degree crossing with gain above one")
                continue
            modes[(band, end)] = mode
            low.append((ring_measure.low_loop_gain(values["dm_crossings"], mode), point))
            common.append((ring_measure.cm_loop_gain(values["cm_crossings"]), point))
            listed = ", ".join(f"{f / 1e6:.0f} MHz x{g:.2f}" for f, g in values["dm_crossings"])
            listed_cm = ", ".join(f"{f / 1e6:.0f} MHz x{g:.2f}" for f, g in values["cm_crossings"])
            log(f"{point}: ring mode {mode[0] / 1e9:.2f} GHz x{mode[1]:.2f}; "
                f"differential crossings {listed or 'none'}; common-mode crossings {listed_cm or 'none'}")

    growths = {}
    tasks = [(band, end) for band in BANDS for end in ends if (band, end) in modes]

    def grow(task):
        band, end = task
        return growth(workdir, band, ends[end], modes[task][0], [ring_only])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, result in zip(tasks, pool.map(grow, tasks)):
            growths[task] = result
            point = f"b{task[0]}_{task[1]}"
            report["points"][point]["growth"] = result
            rows = "; ".join(f"{row['driven']:.3f} V x{row['ratio']:.2f} at {row['f_ghz']:.2f} GHz"
                             for row in result["rows"])
            full = result["full_swing"]
            log(f"{point}: growth {rows}; full swing "
                + (f"{full:.3f} V" if full else "beyond the levels") + f", least {result['least_ratio']:.3f}")

    figures = {}
    if latch:
        figures["latch_ratio"] = max(latch)[0]
        figures["latch_didv_min_us"] = min(slopes)[0] * 1e6
    if low:
        figures["low_loop_gain"] = max(low)[0]
        figures["cm_loop_gain"] = max(common)[0]
        figures["ring_mode_min_ghz"] = min(mode[0] for mode in modes.values()) / 1e9
    if growths and len(growths) == len(modes):
        figures["small_signal_growth"] = min(result["least_ratio"] for result in growths.values())
    figures["cpu_s"] = cpu_seconds()

    where = {"latch_ratio": f"band {max(latch)[1]}" if latch else None,
             "low_loop_gain": max(low)[1] if low else None,
             "cm_loop_gain": max(common)[1] if common else None}
    if growths:
        worst = min(growths, key=lambda task: growths[task]["least_ratio"])
        where["small_signal_growth"] = f"b{worst[0]}_{worst[1]}"
    report["worst_points"] = where
    report["figures"] = figures
    report["failures"] = failures
    (workdir / "ring.json").write_text(json.dumps(report, indent=1, default=str) + "\n")
    for key, point in where.items():
        if point:
            log(f"worst {key} at {point}")

    measure.print_figures(figures)
    if failures:
        for failure in failures:
            log(f"FAILED: {failure}")
        sys.exit(1)


def history_main():
    """Settle and histories at the band edges of the tuning range."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    jobs = int(os.environ.get("RING_JOBS", "1"))
    with_latch, _ = prepare(workdir)
    first = small_signal(workdir, 8, 0.0, [with_latch], latch=True)
    ends = {"floor": first["floor_v"], "top": first["top_v"]}
    failures = []
    report = {"corner": os.environ.get("SIGNOFF_CORNER"), "window": ends, "points": {}}
    histories = sweep_histories(workdir, ends, [with_latch], HISTORY_POINTS, jobs, failures, report)

    figures = {}
    summarise(figures, histories)
    figures["cpu_s"] = cpu_seconds()
    report["figures"] = figures
    report["failures"] = failures
    (workdir / "ring_history.json").write_text(json.dumps(report, indent=1, default=str) + "\n")
    measure.print_figures(figures)
    if failures:
        for failure in failures:
            log(f"FAILED: {failure}")
        sys.exit(1)


def sweep_histories(workdir, ends, includes, points, jobs, failures, report):
    """History runs at points, each checked for full swing after every history."""
    tasks = [(band, end) for band, end in points]

    def one(task):
        band, end = task
        loops = small_signal(workdir, band, ends[end], includes)
        mode = ring_measure.ring_mode(loops["dm_crossings"])
        # the full-swing mode runs near half the small-signal one, so the step follows it
        guess = mode[0] / 2.0 if mode else 2.5e9
        return history(workdir, band, ends[end], guess)

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for task, result in zip(tasks, pool.map(one, tasks)):
            results[task] = result
            point = f"b{task[0]}_{task[1]}"
            report["points"].setdefault(point, {})["history"] = result
            listed = ", ".join(f"{key} {value['f_mhz']:.1f} MHz {value['swing_v']:.3f} V"
                               for key, value in result["histories"].items())
            settle = result["settle_ns"]
            log(f"{point}: {listed}; settle "
                + ("none" if settle is None else f"{settle:.1f} ns" + ("" if result["settled"] else " (not settled within the segment)")))
            for key, value in result["histories"].items():
                if value["swing_v"] < SWING_MIN or value["f_mhz"] <= 0:
                    failures.append(f"{point} after {key}: {value['swing_v']:.3f} V swing at "
                                    f"{value['f_mhz']:.1f} MHz, out of the full-swing mode")
            if settle is None:
                failures.append(f"{point}: no frequency to settle to after the jump")
    return results


def summarise(figures, histories):
    settles = [(result["settle_ns"], task) for task, result in histories.items()
               if result["settle_ns"] is not None]
    if settles:
        figures["settle_ns"] = max(settles)[0]
    spreads = []
    for task, result in histories.items():
        frequencies = [value["f_mhz"] for value in result["histories"].values()]
        if all(frequency > 0 for frequency in frequencies):
            spreads.append((ring_measure.spread_pct(frequencies), task))
    if spreads:
        figures["history_spread_pct"] = max(spreads)[0]


def corner_environment(source):
    """SIGNOFF_* variables of an earlier ring folder, from its header.spice and cells.spice."""
    source = Path(source)
    header, netlist = source / "header.spice", source / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{source} holds no {path.name}")
    corner = header.read_text().splitlines()[0].lstrip("* ").strip()
    return {"SIGNOFF_HEADER": str(header.resolve()), "SIGNOFF_NETLIST": str(netlist.resolve()),
            "SIGNOFF_CORNER": corner}


def sweep_main(source, workdir, jobs):
    """Settle and histories at every band and both window ends."""
    os.environ.update(corner_environment(source))
    workdir = Path(workdir)
    with_latch, _ = prepare(workdir)
    first = small_signal(workdir, 8, 0.0, [with_latch], latch=True)
    ends = {"floor": first["floor_v"], "top": first["top_v"]}
    log(f"corner {os.environ['SIGNOFF_CORNER']}, window {ends['floor']:.3f} to {ends['top']:.3f} V")
    tasks = [(band, end) for band in range(16) for end in ends]

    def one(task):
        band, end = task
        loops = small_signal(workdir, band, ends[end], [with_latch])
        mode = ring_measure.ring_mode(loops["dm_crossings"])
        # the full-swing mode runs near half the small-signal one, so the step follows it
        guess = mode[0] / 2.0 if mode else 2.5e9
        return history(workdir, band, ends[end], guess)

    failures = []
    report = {"corner": os.environ["SIGNOFF_CORNER"], "window": ends, "points": {}}
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(one, task) for task in tasks}
        for task in tasks:
            try:
                results[task] = futures[task].result()
            except (spice.SimulationError, RuntimeError) as error:
                failures.append(f"b{task[0]}_{task[1]}: {error}")
                log(f"FAILED: b{task[0]}_{task[1]}: {error}")

    lines = ["band  end    rest MHz  jump MHz  precharge MHz  wake MHz  least swing V  settle ns  spread %"]
    for (band, end), result in results.items():
        point = f"b{band}_{end}"
        report["points"][point] = result
        found = result["histories"]
        frequencies = [found[key]["f_mhz"] for key in ("rest", "jump", "precharge", "wake")]
        swing = min(value["swing_v"] for value in found.values())
        spread = ring_measure.spread_pct(frequencies) if all(frequencies) else float("nan")
        settle = result["settle_ns"]
        mark = "" if result["settled"] else ">"
        lines.append(f"{band:4d}  {end:5s}  " + "  ".join(f"{value:8.1f}" for value in frequencies)
                     + f"  {swing:13.3f}  {mark}{settle if settle is not None else float('nan'):8.1f}"
                     + f"  {spread:8.2f}")
        for key, value in found.items():
            if value["swing_v"] < SWING_MIN or value["f_mhz"] <= 0:
                failures.append(f"{point} after {key}: {value['swing_v']:.3f} V swing at "
                                f"{value['f_mhz']:.1f} MHz, out of the full-swing mode")
    table = "\n".join(lines) + "\n"
    (workdir / "ring_sweep.txt").write_text(table)
    report["failures"] = failures
    (workdir / "ring_sweep.json").write_text(json.dumps(report, indent=1, default=str) + "\n")
    print(table, end="")
    figures = {}
    summarise(figures, results)
    figures["points_out_of_full_swing"] = len({failure.split()[0] for failure in failures})
    figures["cpu_s"] = cpu_seconds()
    measure.print_figures(figures)
    for failure in failures:
        log(f"FAILED: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--sweep":
        sys.exit(sweep_main(sys.argv[2], sys.argv[3], int(os.environ.get("RING_JOBS", "2"))))
    elif len(sys.argv) == 2 and sys.argv[1] == "--history":
        history_main()
    elif len(sys.argv) == 1:
        main()
    else:
        sys.exit("usage: ring.py [--history | --sweep FROM WORKDIR]")
