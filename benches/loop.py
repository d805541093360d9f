#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

F_REF = 64e6
F_CHANNEL = 1736.6e6
N_INT = int(F_CHANNEL // F_REF)
FRAC = round((F_CHANNEL / F_REF - N_INT) * 2**24)
RATIO = N_INT + FRAC / 2**24
F_TARGET = F_REF * RATIO
T_REF = 1 / F_REF
T_VCO = 1 / F_TARGET
STEP = T_VCO / 50

SETTLING_STEP = 1e-9
TRANSISTOR_STEP = 200e-12
WINDOW_CYCLES = 64
SETTLING_TIME_CONSTANTS = 6
OFFSET_CYCLES = 32
PAUSE_POLL = 5
TRANSISTOR_CYCLES = 10
PROBE_CYCLES = 4
PROBE_SPREAD = 0.05
NOMINAL_LOOP_GAIN = 100e-6 * 250e6
LOOP_GAIN_SPREAD = 2.0
LOOP_PRIORITY = 10
PUMP_SCALES = (0.7, 0.93, 1.17, 1.4)
PUMP_SPREAD = (1.0, 1.2)
CURVE_OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)

# nominal capacitors of circuits/lpf.spice (20 x 3.76 pF and 2 x 2.0 pF cap_cmim), which scale
# the charge figures; a corner's own filter sets the settling run's length
FILTER_C1 = 75.2e-12
FILTER_C2 = 4.0e-12

# the pfd is released this long before the first reference edge, after the dtc edge before it.
# d_cosim's 2 ns and the pfd's reset release through its delay gate (0.73 ns at slow) must both
# have passed, because at 3 ns the reference edge met the flip-flops' reset recovery at slow and
# was lost. Each cycle's charge is taken from 1 ns ahead of its pair
PFD_LEAD = 6e-9
CHARGE_LEAD = 1e-9

# a probe's reference starts here, at least half a period in because the source starts high
PROBE_REF = 10e-9


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


def run_deck(template, values, name, workdir, hints=None, expect=None, includes=(), pauses=0):
    """Fill a plain deck from benches/ and run it, with the hint file it includes."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if hints is not None:
        (workdir / "hints.spice").write_text(hints + "\n")
    body = spice.fill(BENCHES / template, values)
    return spice.run(body, name, workdir, expect=expect or f"{name}.raw", includes=includes,
                     pauses=pauses)


TYPICAL_SECTIONS = (("mos_", "tt"), ("res_", "typ"), ("cap_", "typ"), ("hbt_", "typ"),
                    ("dio_", "tt"))


def typical_header(text):
    """A corner header with the kit's typical model sections and 27 C, supplies kept."""
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".lib") and len(fields) == 3:
            for prefix, typical in TYPICAL_SECTIONS:
                if fields[2].lower().startswith(prefix):
                    line = f"{fields[0]} {fields[1]} {prefix}{typical}"
                    found.add(prefix)
        elif line.lower().startswith(".temp"):
            line = ".temp 27"
            found.add(".temp")
        lines.append(line)
    missing = ({prefix for prefix, _ in TYPICAL_SECTIONS} | {".temp"}) - found
    if missing:
        raise RuntimeError(f"the corner header sets no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def operating_point(workdir, block, values):
    """Inner nodes of one block's operating point on ideal stimuli, by name."""
    result = run_deck("loop_op.sp", {"block": block, **values}, "op", workdir, expect="op.raw")
    return spice.read_raw(result.outputs[0])


def block_hints(workdir, prefix, band, vctrl, blocks, card=".nodeset", p=N_INT - 16,
                optional=False):
    """Operating points of blocks, each on ideal stimuli, as .nodeset or .ic lines."""
    numbers = {"xbias": 1, "xvco": 2, "xdivider": 3}
    workdir = Path(workdir)
    lines = []
    for block in blocks:
        values = {"vctrl_start": vctrl, **bits("band_bit", band, 4), **bits("p_bit", p, 4)}
        try:
            data = operating_point(workdir, numbers[block], values)
        except spice.SimulationError as failure:
            if not optional:
                raise
            data = typical_start(workdir, block, numbers[block], values, failure)
            if data is None:
                continue
        inner = [(name[2:-1], values[0]) for name, values in data.items()
                 if name.startswith(f"v({block}.") and "#" not in name]
        if not inner:
            raise RuntimeError(f"the operating point of {block} gave no inner nodes")
        lines += [f"{card} v({prefix}{name})={value:.5f}" for name, value in inner]
    return "\n".join(lines)


def typical_start(workdir, block, number, values, failure):
    """Operating point of a block that fails alone, solved again from its typical one.

    The divider alone finds no operating point under the slow models, where gmin and source
    stepping both fail on NaN in the self-heating HBTs, but converges at the corner from its
    operating point under the typical models, given as .nodeset."""
    log(f"{block} alone failed its operating point ({failure}); solving it from the typical one")
    corner_header = os.environ["SIGNOFF_HEADER"]
    header = workdir / "typical_header.spice"
    header.write_text(typical_header(Path(corner_header).read_text()))
    try:
        os.environ["SIGNOFF_HEADER"] = str(header)
        typical = operating_point(workdir / "typical", number, values)
    except spice.SimulationError as second:
        log(f"no hints for {block}, because its typical operating point failed too: {second}")
        return None
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header
    guesses = "\n".join(f".nodeset v({name[2:-1]})={vector[0]:.5f}" for name, vector in typical.items()
                        if name.startswith(f"v({block}.") and "#" not in name)
    (workdir / "start.spice").write_text(guesses + "\n")
    try:
        result = run_deck("loop_op.sp", {"block": number, **values}, "op", workdir,
                          expect="op.raw", includes=[workdir / "start.spice"])
    except spice.SimulationError as second:
        log(f"no hints for {block}, because its operating point failed from the typical one too: "
            f"{second}")
        return None
    return spice.read_raw(result.outputs[0])


def vco_frequency(workdir, band, vctrl, stop=30e-9):
    """Frequency of the oscillator and bias alone at one band and a fixed vctrl."""
    hints = block_hints(Path(workdir) / "hint", "", band, vctrl, ("xbias", "xvco"))
    values = {"vctrl_start": vctrl, "step": STEP, "stop": stop, **bits("band_bit", band, 4)}
    result = run_deck("loop_tune.sp", values, "tune", workdir, hints=hints)
    data = spice.read_raw(result.outputs[0])
    edges = measure.crossings(data["time"], data["v(vco_p)"] - data["v(vco_n)"], 0.0)
    edges = edges[edges > stop / 3]
    if len(edges) < 8:
        raise RuntimeError(f"band {band} at {vctrl} V: the ring did not oscillate")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    log(f"band {band} at {vctrl:.3f} V: {frequency / 1e6:.1f} MHz")
    return frequency


def band_frequencies(workdir, bands, centre):
    """Frequencies of several bands at one vctrl, run side by side."""
    with ThreadPoolExecutor(max_workers=max(1, len(bands))) as pool:
        runs = {band: pool.submit(vco_frequency, Path(workdir) / f"band{band}", band, centre)
                for band in bands}
        return {band: run.result() for band, run in runs.items()}


def next_span(low, high, picks, measured):
    """Narrowed search span after the picks: the lowest band at or above the channel lies in it."""
    for pick in sorted(picks):
        if measured[pick] >= F_TARGET:
            return low, pick
        low = pick + 1
    return low, high


def choose_band(workdir, centre, measure_bands=None):
    """Band whose frequency at the window centre lies nearest the channel.

    A search over quarters of the span, three bands at a time, finds the lowest band at or
    above the channel in two rounds, where a bisection takes four runs one after another."""
    measure_bands = measure_bands or (lambda bands: band_frequencies(workdir, bands, centre))
    low, high = 0, 15
    measured = {}
    while low < high:
        picks = sorted({low + (high - low) * quarter // 4 for quarter in (1, 2, 3)} - {high})
        measured.update(measure_bands([band for band in picks if band not in measured]))
        low, high = next_span(low, high, picks, measured)
    missing = [band for band in (low - 1, low) if 0 <= band <= 15 and band not in measured]
    if missing:
        measured.update(measure_bands(missing))
    candidates = [band for band in (low - 1, low) if band in measured]
    band = min(candidates, key=lambda band: abs(measured[band] - F_TARGET))
    return band, measured[band]


def tuning_curve(workdir, band, centre, f_centre):
    """Frequency against vctrl over the window, the oscillator's model at this corner."""
    # the points are independent runs, so they go side by side to shorten the bench's own path
    vctrl = np.array([centre + offset for offset in CURVE_OFFSETS])
    with ThreadPoolExecutor(max_workers=len(CURVE_OFFSETS)) as pool:
        runs = [None if offset == 0 else
                pool.submit(vco_frequency, Path(workdir) / f"point{index}", band, float(vctrl[index]))
                for index, offset in enumerate(CURVE_OFFSETS)]
        frequency = np.array([f_centre if run is None else run.result() for run in runs])
    rising = [index for index in range(len(vctrl) - 1)
              if frequency[index] <= F_TARGET <= frequency[index + 1]]
    if not rising:
        raise RuntimeError(f"band {band}: no rising part of the curve holds {F_TARGET / 1e6:.1f} MHz "
                           f"({np.round(frequency / 1e6, 1)} MHz)")
    return vctrl, frequency, rising[-1]


def last_delay(data, driven, output):
    """Delay from the last rising edge of driven to the next rising edge of output."""
    half = float(os.environ["SIGNOFF_VCORE"]) / 2
    start = measure.crossings(data["time"], data[driven], half)
    end = measure.crossings(data["time"], data[output], half)
    if len(start) == 0:
        raise RuntimeError(f"no rising edge of {driven}")
    later = end[end > start[-1]]
    if len(later) == 0:
        raise RuntimeError(f"no {output} edge after the last {driven} edge")
    return later[0] - start[-1]


def dtc_delay(workdir, code):
    """Rising-edge delay of the DTC at one code, clock to output."""
    result = run_deck("loop_dtc.sp", {"period": T_REF, **bits("code_bit", code, 8)}, "dtc", workdir)
    return last_delay(spice.read_raw(result.outputs[0]), "v(clock)", "v(out)")


def probe_edges(data, prefix, vcore):
    """Delay of the loaded reference buffer from the source's edge, and the clk_dtc edges."""
    ref_out = edges_of(data, f"v({prefix}ref_out)", vcore)
    dtc = edges_of(data, f"v({prefix}clk_dtc)", vcore)
    if len(ref_out) == 0 or len(dtc) == 0:
        raise RuntimeError(f"the probe shows {len(ref_out)} ref_out and {len(dtc)} clk_dtc edges")
    return ref_out[0] - PROBE_REF, dtc


def compile_logic(workdir, band, gain, scale, trim, residue=0, tracking=1, pfd_release=0.0):
    """Both cosim wrappers, started from presets, the pfd held in reset until pfd_release (s)."""
    parameters = {"N_INT": N_INT, "FRAC": FRAC, "GAIN": gain, "TRIM": trim, "BAND": band,
                  "SCALE": scale, "RESIDUE": residue, "TRACKING": tracking,
                  "PFD_RELEASE": int(round(pfd_release * 1e12))}
    Path(workdir).mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    for top, sources in (("lindrel_ctrl_cosim", ["ctrl_cosim.sv"]),
                         ("settling_cosim", ["settling_cosim.sv", "ctrl_cosim.sv", "divider_model.sv"])):
        command = ["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(Path(workdir) / f"{top}.vvp")]
        for name, value in parameters.items():
            command += ["-P", f"{top}.{name}={value}"]
        command += [str(BENCHES / name) for name in sources] + rtl
        subprocess.run(command, check=True)


LINE_WIDTHS = {"p": 4, "dtc_code": 8, "trim": 8, "band": 4, "scale": 2}
LINE_NAMES = {"p": "p", "dtc_code": "d", "trim": "trim", "band": "band", "scale": "scale"}


def parse_levels(text):
    """Codes of the preset logic's lines from the levels bench's output."""
    matches = [line for line in text.splitlines() if line.startswith("levels ")]
    if len(matches) != 1:
        raise RuntimeError(f"the levels bench printed {len(matches)} level lines")
    levels = {}
    for field in matches[0].split()[1:]:
        name, _, value = field.partition("=")
        if name not in LINE_WIDTHS or not value.isdigit() or name in levels:
            raise RuntimeError(f"the levels line is garbled: {matches[0]!r}")
        if int(value) >= 1 << LINE_WIDTHS[name]:
            raise RuntimeError(f"{name} = {value} does not fit its {LINE_WIDTHS[name]} lines")
        levels[name] = int(value)
    if set(levels) != set(LINE_WIDTHS):
        raise RuntimeError(f"the levels line names no {', '.join(sorted(set(LINE_WIDTHS) - set(levels)))}")
    return levels


def preset_levels(workdir, band, gain, scale, trim, residue):
    """Codes that the preset logic drives once d_cosim's delay has passed."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    parameters = {"N_INT": N_INT, "FRAC": FRAC, "GAIN": gain, "TRIM": trim, "BAND": band,
                  "SCALE": scale, "RESIDUE": residue, "TRACKING": 1}
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(workdir / "levels.vvp")]
    for name, value in parameters.items():
        command += ["-P", f"preset_levels.{name}={value}"]
    command += [str(BENCHES / "preset_levels.sv"), str(BENCHES / "ctrl_cosim.sv")] + rtl
    subprocess.run(command, check=True)
    result = subprocess.run(["vvp", "-n", "levels.vvp"], cwd=workdir, check=True,
                            capture_output=True, text=True)
    return parse_levels(result.stdout)


def level_lines(levels, vcore, prefix="xtop."):
    """.ic lines that start every code line at its preset level."""
    lines = []
    for name in levels:
        for bit in reversed(range(LINE_WIDTHS[name])):
            level = vcore if (levels[name] >> bit) & 1 else 0.0
            lines.append(f".ic v({prefix}{LINE_NAMES[name]}{bit})={level:g}")
    return "\n".join(lines)


def read_states(path, until=None):
    """Lines of ctrl_state.txt: time (s), residue, gain, trim, code, p, lock.

    With until, the file may still be growing, so its last line is read only once it is whole,
    and rows after until (s) are left out."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"the wrapper wrote no {path.name}")
    text = path.read_text()
    if until is not None:
        text = text[:text.rfind("\n") + 1]
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 7 or not all(field.isdigit() for field in fields):
            raise RuntimeError(f"{path.name} line {number} is garbled: {line!r}")
        rows.append([int(field) for field in fields])
    if until is not None:
        rows = [row for row in rows if row[0] * 1e-12 <= until]
    if not rows:
        raise RuntimeError(f"{path.name} holds no state" + ("" if until is None else f" before {until * 1e9:.1f} ns"))
    states = np.array(rows, dtype=float)
    states[:, 0] *= 1e-12
    return states


def settling_values(vctrl, ref_delay, stop, curve, pause=1.0):
    vctrl_points, frequencies = curve
    values = {"vctrl_start": vctrl, "zero_start": vctrl, "ref_delay": ref_delay, "period": T_REF,
              "stop": stop, "max_step": 200e-12, "pause": pause}
    values.update({f"cntl{i}": float(v) for i, v in enumerate(vctrl_points)})
    values.update({f"half{i}": float(f) / 2 for i, f in enumerate(frequencies)})
    return values


def transistor_deck(vctrl, ref_delay, stop, hints, zero=None, state_only=False):
    """Ten-cycle deck body with the hints in place of the file it includes."""
    values = {"vctrl_start": vctrl, "zero_start": vctrl if zero is None else zero,
              "ref_delay": ref_delay, "period": T_REF, "stop": stop, "step": STEP,
              "state_only": int(state_only)}
    body = spice.fill(BENCHES / "loop_transistors.sp", values)
    return body.replace(".include hints.spice", hints)


def run_transistors(body, name, workdir):
    return spice.run(body, name, workdir, expect=f"{name}.raw",
                     includes=[ROOT / "circuits" / "lindrel.spice"])


def state_hints(data):
    """.nodeset lines for every node of an operating point, device-internal nodes left out."""
    lines = [f".nodeset {name}={values[0]:.7g}" for name, values in data.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise RuntimeError("the operating point holds no node voltages")
    return "\n".join(lines)


def loop_state(workdir, vctrl, zero, hints, logic):
    """Hints for every node of the whole loop, from a run of two steps with the given hints.

    The logic is compiled into the folder as for the run, because d_cosim without its vvp file
    left ngspice waiting on the simulator thread for good (one run of three at typ)."""
    compile_logic(workdir, **logic, pfd_release=1.0)
    body = transistor_deck(vctrl, PROBE_REF, 2 * STEP, hints, zero, state_only=True)
    result = spice.run(body, "transistors", workdir, expect="state.raw",
                       includes=[ROOT / "circuits" / "lindrel.spice"])
    return state_hints(spice.read_raw(result.outputs[0], voltages_only=True))


def operating_state(workdir, vctrl, zero, levels, lines, logic):
    """Hints for every node of the whole loop at the preset levels, solved under the kit's
    typical models from the blocks' own and then at the corner from those."""
    workdir = Path(workdir)
    corner_header = os.environ["SIGNOFF_HEADER"]
    header = workdir / "typical_header.spice"
    workdir.mkdir(parents=True, exist_ok=True)
    corner_text = Path(corner_header).read_text()
    header.write_text(typical_header(corner_text))
    try:
        os.environ["SIGNOFF_HEADER"] = str(header)
        blocks = block_hints(workdir / "hint", "xtop.", levels["band"], vctrl, ("xbias", "xdivider"),
                             ".ic", p=levels["p"], optional=True)
        typical = loop_state(workdir / "typical", vctrl, zero, blocks + "\n" + lines, logic)
    finally:
        os.environ["SIGNOFF_HEADER"] = corner_header
    if typical_header(corner_text).split() == corner_text.split():
        return typical
    return loop_state(workdir / "corner", vctrl, zero, typical + "\n" + lines, logic)


def step_cost(log_text):
    seconds = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)
    points = re.search(r"Accepted timepoints\s*=\s*(\d+)", log_text)
    if not seconds or not points:
        raise RuntimeError("ngspice printed no transient statistics")
    return float(seconds.group(1)), int(points.group(1))


def edges_of(data, name, vcore):
    return measure.crossings(data["time"], data[name], vcore / 2)


def settling_figures(workdir, data, vcore, kvco, step_at):
    t = data["time"]
    ref_edges = edges_of(data, "v(ref_out)", vcore)
    dtc_edges = edges_of(data, "v(clk_dtc)", vcore)
    pair_ref, pair_dtc = measure.pfd_pairs(ref_edges, dtc_edges)
    error = pair_dtc - pair_ref

    end = pair_ref[-1]
    start = end - WINDOW_CYCLES * T_REF
    judged = pair_ref > start - 1e-12
    window_dtc = dtc_edges[(dtc_edges > start - T_REF / 2) & (dtc_edges < end + T_REF / 2)]

    boundaries = np.minimum(pair_ref, pair_dtc) - CHARGE_LEAD
    charges = measure.cycle_charges(t, data["v(vctrl)"], data["v(xlpf.zero)"], boundaries,
                                    FILTER_C2, FILTER_C1)
    settled_charges = charges[judged[:-1]]

    np.savetxt(workdir / "lock_transient.csv",
               np.column_stack([pair_ref, error, np.interp(pair_ref, t, data["v(vctrl)"])]),
               delimiter=",", header="time_s,dtc_minus_ref_s,vctrl_v")
    after = pair_ref >= step_at - T_REF / 2
    return {
        "freq_error_ppm": measure.freq_error_ppm(window_dtc, F_REF),
        "phase_error_ps": measure.phase_error_ps(error[judged]),
        "phase_offset_ps": float(np.mean(error[judged])) * 1e12,
        "static_offset_ps": abs(float(np.mean(error[judged]))) * 1e12,
        "ref_spur_dbc": measure.fm_spur_dbc(t, data["v(vctrl)"], kvco, F_REF, start, end),
        "initial_phase_ns": float(error[after][0]) * 1e9,
        "vctrl_final_v": float(np.interp(end, t, data["v(vctrl)"])),
    }, {"offset": float(np.mean(error[judged])), "charge": float(np.mean(settled_charges)),
        "charge_spread": float(np.std(settled_charges)), "errors": error[after],
        "times": pair_ref[after]}


def count_errors(data, vcore, first):
    """Divider cycles from first on whose oscillator count differs from the ratio set for them."""
    t = data["time"]
    div_edges = edges_of(data, "v(xtop.div_out)", vcore)
    vco_edges = measure.crossings(t, data["v(xtop.vco_p)"] - data["v(xtop.vco_n)"], 0.0)
    div_edges = div_edges[div_edges >= first - 1e-12]
    if len(div_edges) < TRANSISTOR_CYCLES + 1:
        raise RuntimeError(f"{len(div_edges)} divider edges in the transistor run")

    # p is read 8 ns into each cycle, after the logic has moved it
    counts, errors = [], 0
    for start, end in zip(div_edges[:-1], div_edges[1:]):
        count = int(np.sum((vco_edges > start) & (vco_edges <= end)))
        levels = [np.interp(start + 8e-9, t, data[f"v(xtop.p{i})"]) > vcore / 2 for i in range(4)]
        ratio = 16 + sum(level << i for i, level in enumerate(levels))
        counts.append((count, ratio))
        errors += count != ratio
    return errors, counts


def transistor_figures(data, vdd, vcore, settled, first_ref):
    """Count, net pump charge and error of each cycle after the 200 ps step, and power."""
    t = data["time"]
    ref_edges = edges_of(data, "v(xtop.ref_out)", vcore)
    dtc_edges = edges_of(data, "v(xtop.clk_dtc)", vcore)
    ref_edges = ref_edges[ref_edges >= first_ref - T_REF / 4]
    dtc_edges = dtc_edges[dtc_edges >= first_ref - T_REF / 2]
    pair_ref, pair_dtc = measure.pfd_pairs(ref_edges, dtc_edges)
    if len(pair_ref) < TRANSISTOR_CYCLES + 1:
        raise RuntimeError(f"{len(pair_ref)} paired edges in the transistor run")
    pair_ref, pair_dtc = pair_ref[:TRANSISTOR_CYCLES + 1], pair_dtc[:TRANSISTOR_CYCLES + 1]

    # each cycle's charge against the settled one must follow the error from the settled offset
    error = pair_dtc - pair_ref - settled["offset"]
    boundaries = np.minimum(pair_ref, pair_dtc) - CHARGE_LEAD
    charges = measure.cycle_charges(t, data["v(xtop.vctrl)"], data["v(xtop.xlpf.zero)"],
                                    boundaries, FILTER_C2, FILTER_C1)
    excess = charges - settled["charge"]
    wrong = measure.correction_errors(error[:-1], charges, settled["charge"])

    errors, counts = count_errors(data, vcore, pair_dtc[0] - T_REF)
    log("cycle, error ps, excess charge fC, count/ratio: " + "; ".join(
        f"{k} {error[k] * 1e12:.1f} {excess[k] * 1e15:.2f} {counts[k][0]}/{counts[k][1]}"
        if k < len(counts) else f"{k} {error[k] * 1e12:.1f} {excess[k] * 1e15:.2f}"
        for k in range(TRANSISTOR_CYCLES)))

    end = t[-1]
    power = measure.average_power_mw(t, [(vdd, data["i(vavdd)"]), (vcore, data["i(vvcore)"])],
                                     end - 4 * T_REF, end)
    return {"count_errors": errors, "cycles_counted": len(counts),
            "correction_errors": wrong, "corrections_judged": TRANSISTOR_CYCLES,
            "step_error_first_ps": float(error[0]) * 1e12,
            "step_error_last_ps": float(error[TRANSISTOR_CYCLES]) * 1e12,
            "step_error_ratio": float(abs(error[TRANSISTOR_CYCLES]) / abs(error[0])),
            "power_mw": power}, error


def pump_scale(kvco):
    """Pump scale code that brings the loop gain nearest the plan's.

    The four scales span 2:1, so a band whose gain leaves the loop more than twice off the
    plan's gain at the nearest scale would close at a bandwidth the filter was not sized for,
    and the bench stops there rather than run the loop in that state."""
    if not kvco > 0:
        raise RuntimeError(f"the tuning curve's gain at the channel, {kvco / 1e6:.0f} MHz/V, is not positive")
    ratios = [scale * 100e-6 * kvco / NOMINAL_LOOP_GAIN for scale in PUMP_SCALES]
    code = min(range(4), key=lambda code: abs(np.log(ratios[code])))
    if not 1 / LOOP_GAIN_SPREAD <= ratios[code] <= LOOP_GAIN_SPREAD:
        raise RuntimeError(f"kvco {kvco / 1e6:.0f} MHz/V leaves the loop gain {ratios[code]:.2f} times "
                           f"the plan's at the nearest pump scale, outside 1/{LOOP_GAIN_SPREAD:g} to "
                           f"{LOOP_GAIN_SPREAD:g}")
    return code


def settling_time_constant(scale, kvco, filter_values):
    """Slowest closed-loop time constant over the pump currents the loop may have.

    The pumps characterised at typ and slow run 7 to 16% above their nominal scale, and the
    slowest pole moves toward the filter zero as the gain rises, so the larger of the nominal
    and 20% higher current sets the run."""
    return max(measure.slowest_time_constant(PUMP_SCALES[scale] * 100e-6 * factor, kvco, RATIO,
                                             filter_values["r_ohm"], filter_values["c1_f"],
                                             filter_values["c2_f"])
               for factor in PUMP_SPREAD)


def choose(workdir, vdd):
    """Band, tuning curve, pump scale and dtc gain at this corner, written to choice.json."""
    centre = vdd - 0.25 - 0.42
    band, f_centre = choose_band(workdir / "tune", centre)
    vctrl_points, frequencies, segment = tuning_curve(workdir / "tune", band, centre, f_centre)
    (v0, v1) = vctrl_points[segment:segment + 2]
    (f0, f1) = frequencies[segment:segment + 2]
    kvco = (f1 - f0) / (v1 - v0)
    vctrl = float(v0 + (F_TARGET - f0) / kvco)
    try:
        scale = pump_scale(kvco)
    except RuntimeError as error:
        raise RuntimeError(f"band {band} at {vctrl:.3f} V: {error}") from None

    # the filter at this corner, because res and cap at slow raise R C1 by a fifth
    filter_values = characterise.characterise_lpf(workdir / "lpf", centre)
    tau = settling_time_constant(scale, kvco, filter_values)
    log(f"band {band}, vctrl {vctrl:.3f} V, kvco {kvco / 1e6:.0f} MHz/V, pump scale {scale}, "
        f"slowest closed-loop time constant {tau * 1e9:.0f} ns")

    # dtc gain over the code range in use
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = (pool.submit(dtc_delay, workdir / f"dtc{code}", code) for code in (16, 176))
        low, high = low.result(), high.result()
    lsb = (high - low) / 160
    gain = int(round(T_VCO / lsb * 16))
    if not 1024 <= gain <= 4095:
        raise RuntimeError(f"dtc gain {gain / 16:.1f} codes a period lies outside the logic's range")
    choice = {"band": band, "vctrl": vctrl, "kvco": float(kvco), "scale": scale, "tau": float(tau),
              "gain": gain, "lsb": float(lsb), "filter": filter_values, "curve_vctrl": [float(v) for v in vctrl_points],
              "curve_hz": [float(f) for f in frequencies]}
    (workdir / "choice.json").write_text(json.dumps(choice, indent=1) + "\n")
    return choice


def settle(workdir, vcore, choice):
    """Settling run from the 1 ns step, with its figures and the settled state."""
    curve = (choice["curve_vctrl"], choice["curve_hz"])
    band, gain, scale = choice["band"], choice["gain"], choice["scale"]
    bias_hints = block_hints(workdir / "hint", "", band, choice["vctrl"], ("xbias",), ".ic")

    # its own first dtc edge and the loaded reference buffer's delay, from a probe with the pfd
    # held in reset
    compile_logic(workdir / "probe", band, gain, scale, 128, pfd_release=1.0)
    probe_values = settling_values(choice["vctrl"], PROBE_REF, 40e-9, curve)
    try:
        probe = run_deck("loop_settling.sp", probe_values, "settling", workdir / "probe",
                         hints=bias_hints)
    except spice.SimulationError as failure:
        # at slow the bias core's hints, taken on ideal loads, mislead the operating point
        log(f"settling probe without the bias hints, because with them: {failure}")
        bias_hints = ""
        probe = run_deck("loop_settling.sp", probe_values, "settling", workdir / "probe",
                         hints=bias_hints)
    buffer_delay, first_dtc = probe_edges(spice.read_raw(probe.outputs[0]), "", vcore)
    step_at = first_dtc[0] - SETTLING_STEP

    # the judged window starts six time constants past the step, because a window that ends
    # there still holds the filter zero's tail (7.9 ppm at typ)
    # the ten-cycle run starts from the state at the pause, where the judged window begins
    pause = step_at + SETTLING_TIME_CONSTANTS * choice["tau"]
    settling_stop = pause + (WINDOW_CYCLES + 1) * T_REF
    compile_logic(workdir, band, gain, scale, 128, pfd_release=step_at - PFD_LEAD)
    (workdir / "paused.raw").unlink(missing_ok=True)
    result = run_deck("loop_settling.sp",
                      settling_values(choice["vctrl"], step_at - buffer_delay, settling_stop, curve,
                                      pause),
                      "settling", workdir, hints=bias_hints, pauses=1)
    seconds, points = step_cost(result.text)
    log(f"settling run: {points} steps in {seconds:.0f} s, "
        f"{settling_stop * 1e6:.2f} us, step at {step_at * 1e9:.2f} ns")
    return {"step_at": step_at, "stop": settling_stop, "pause": pause, "seconds": seconds,
            "points": points}


def wait_for_pause(workdir, settling, name="paused.raw"):
    """Vectors the settling run wrote at a pause, once it has written them."""
    path = Path(workdir) / name
    while not path.is_file():
        if settling.done():
            settling.result()
            raise RuntimeError("the settling run ended without writing its state at the pause")
        time.sleep(PAUSE_POLL)
    return spice.read_raw(path)


def paused_state(workdir, data, vcore):
    """State of the settling run at a pause: the codes at the last dtc edge before it, the
    filter nodes there, and the mean phase offset of the cycles before it, which places the
    ten-cycle run's reference."""
    states = read_states(Path(workdir) / "ctrl_state.txt", until=data["time"][-1])
    last = states[-1]
    ref_edges = edges_of(data, "v(ref_out)", vcore)
    dtc_edges = edges_of(data, "v(clk_dtc)", vcore)
    pair_ref, pair_dtc = measure.pfd_pairs(ref_edges, dtc_edges)
    if len(pair_ref) < OFFSET_CYCLES:
        raise RuntimeError(f"{len(pair_ref)} paired edges before the settling run's pause")
    error = (pair_dtc - pair_ref)[-OFFSET_CYCLES:]
    start = {"residue": int(last[1]), "gain": int(last[2]), "trim": int(last[3]),
             "vctrl": float(np.interp(last[0], data["time"], data["v(vctrl)"])),
             "zero": float(np.interp(last[0], data["time"], data["v(xlpf.zero)"])),
             "offset": float(np.mean(error)), "offset_spread": float(np.std(error)),
             "freq_error_ppm": measure.freq_error_ppm(pair_dtc[-OFFSET_CYCLES:], F_REF),
             "time": float(last[0])}
    log(f"state at the pause ({start['time'] * 1e9:.1f} ns): residue {start['residue']}, "
        f"gain {start['gain']}, trim {start['trim']}, vctrl {start['vctrl']:.4f} V, "
        f"zero {start['zero']:.4f} V, offset {start['offset'] * 1e12:.1f} ps "
        f"(sd {start['offset_spread'] * 1e12:.1f} ps) and frequency error "
        f"{start['freq_error_ppm']:.2f} ppm over the last {OFFSET_CYCLES} cycles")
    return start


def settled_figures(workdir, source, vcore, choice, run):
    """Settling figures and the state at the last dtc edge, from a settling run's folder."""
    data = spice.read_raw(source / "settling.raw")
    figures, settled = settling_figures(workdir, data, vcore, choice["kvco"], run["step_at"])
    states = read_states(source / "ctrl_state.txt")
    last = states[-1]
    settled.update({
        "residue": int(last[1]), "gain": int(last[2]), "trim": int(last[3]),
        "vctrl": float(np.interp(last[0], data["time"], data["v(vctrl)"])),
        "zero": float(np.interp(last[0], data["time"], data["v(xlpf.zero)"]))})
    log(f"settled state: residue {settled['residue']}, gain {settled['gain']}, "
        f"trim {settled['trim']}, vctrl {settled['vctrl']:.4f} V, zero {settled['zero']:.4f} V")
    figures.update({
        "settled_gain_codes": settled["gain"] / 16,
        "settled_trim": settled["trim"],
        "settled_charge_fc": settled["charge"] * 1e15,
        "settled_charge_spread_fc": settled["charge_spread"] * 1e15,
        "settling_stop_us": run["stop"] * 1e6,
        "settling_steps": run["points"],
        "settling_ms_per_step": run["seconds"] / run["points"] * 1e3,
        "settling_minutes": run["seconds"] / 60,
    })
    return figures, settled


def probe_spacing(edges):
    """Last two clk_dtc periods of the transistor probe, which must agree before the run.

    The run places its reference from the probe's last edges, so a divider that does not yet
    repeat its period there leaves the run with no settled edge to start from, and it stops."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise RuntimeError(f"{edges.size} clk_dtc edges in the transistor probe")
    spacing = np.diff(edges[-3:])
    if np.any(spacing <= 0) or abs(spacing[1] - spacing[0]) > PROBE_SPREAD * T_REF:
        raise RuntimeError(f"the transistor probe's last clk_dtc periods, "
                           f"{np.round(spacing * 1e9, 3)} ns, differ by more than "
                           f"{PROBE_SPREAD:.0%} of a reference period")
    return spacing


def state_logic(choice, state):
    """Settings of the compiled logic for a run from a state of the settling run."""
    return {"band": choice["band"], "gain": state["gain"], "scale": choice["scale"],
            "trim": state["trim"], "residue": state["residue"]}


def ten_cycle(workdir, vcore, choice, settled):
    """Ten reference cycles on transistors alone, from a state in lock 200 ps off."""
    band, scale = choice["band"], choice["scale"]
    began = time.time()

    # every code line is held at its preset level in the operating point, because d_cosim
    # sends nothing for its first 2 ns and the kit inverters would otherwise start the ring,
    # divider and pump at their highest codes; their bias then settled over far longer than the
    # run. The .ic lines fight the inverters in the operating point alone, so the lines still
    # pulse to their highest codes for those 2 ns. The revised ring takes no hint, because
    # with its own it stopped 4.7 ns in at typ
    levels = preset_levels(workdir / "levels", band, settled["gain"], scale, settled["trim"],
                           settled["residue"])
    log("preset levels: " + ", ".join(f"{name} {value}" for name, value in levels.items()))

    # the whole loop's operating point is solved once, under the typical models and then at
    # the corner, because at slow the corner's own search failed with every set of hints tried.
    # Every node of it guides the probe and the run, whose operating points then take seconds.
    # The blocks' .ic lines stay out of those two, because with them the typ probe stopped
    # 8.6 ns in with a time step too small in the bias core
    lines = level_lines(levels, vcore)
    hints = operating_state(workdir / "state", settled["vctrl"], settled["zero"], levels, lines,
                            state_logic(choice, settled))
    hints += "\n" + lines

    # the divider's own settled edge, from a probe with the pfd held
    compile_logic(workdir / "tprobe", band, settled["gain"], scale, settled["trim"],
                  settled["residue"], pfd_release=1.0)
    probe = run_transistors(transistor_deck(settled["vctrl"], PROBE_REF, PROBE_CYCLES * T_REF,
                                            hints, settled["zero"]), "transistors",
                            workdir / "tprobe")
    probe_seconds, probe_points = step_cost(probe.text)
    buffer_delay, probe_dtc = probe_edges(spice.read_raw(probe.outputs[0]), "xtop.", vcore)
    log(f"transistor probe: clk_dtc edges {np.round(probe_dtc * 1e9, 3)} ns, "
        f"{probe_points} steps in {probe_seconds:.0f} s")
    spacing = probe_spacing(probe_dtc)

    target = probe_dtc[-2] - settled["offset"] - TRANSISTOR_STEP
    stop = target + (TRANSISTOR_CYCLES + 0.5) * T_REF
    # the run keeps to its own folder, so that its state file leaves the settled one in place
    compile_logic(workdir / "ten_cycle", band, settled["gain"], scale, settled["trim"],
                  settled["residue"], pfd_release=target - PFD_LEAD)
    result = run_transistors(transistor_deck(settled["vctrl"], target - buffer_delay, stop, hints,
                                             settled["zero"]), "transistors", workdir / "ten_cycle")
    seconds, points = step_cost(result.text)
    return {"raw": result.outputs[0], "target": target, "spacing": spacing, "seconds": seconds,
            "points": points, "probe_points": probe_points, "minutes": (time.time() - began) / 60}


def ten_cycle_figures(workdir, run, vdd, vcore, settled):
    """Figures of the ten-cycle run, each cycle's error and charge taken against the settled
    offset and charge of the settling run's judged window."""
    figures, step_errors = transistor_figures(spice.read_raw(run["raw"]), vdd, vcore, settled,
                                              run["target"])
    np.savetxt(Path(workdir) / "ten_cycle.csv", step_errors, delimiter=",",
               header="dtc_minus_ref_from_settled_s")
    figures.update({
        "transistor_period_error_pct": float((run["spacing"][-1] - T_REF) / T_REF * 100),
        "transistor_steps": run["points"],
        "transistor_ms_per_step": run["seconds"] / run["points"] * 1e3,
        "transistor_probe_steps": run["probe_points"],
        "ten_cycle_minutes": run["minutes"],
    })
    return figures


def choice_figures(choice):
    return {"band": choice["band"], "vctrl_preset_v": choice["vctrl"],
            "kvco_mhz_per_v": choice["kvco"] / 1e6, "pump_scale": choice["scale"],
            "time_constant_ns": choice["tau"] * 1e9, "dtc_lsb_ps": choice["lsb"] * 1e12,
            "dtc_gain_codes": choice["gain"] / 16,
            **({"filter_r_kohm": choice["filter"]["r_ohm"] / 1e3,
                "filter_c1_pf": choice["filter"]["c1_f"] * 1e12} if "filter" in choice else {})}


def raise_priority(step=LOOP_PRIORITY):
    """The loop is the sign-off's longest run, so its simulations take the cores first."""
    try:
        os.nice(-step)
    except PermissionError:
        log("priority not raised, because the system refused it")


def cpu_seconds():
    """CPU time of the bench and of every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_with_cpu(collect):
    """Figures of collect() with the corner's CPU time, which is printed also when it stops."""
    try:
        figures = collect()
    except BaseException:
        measure.print_figures({"cpu_s": cpu_seconds()})
        raise
    figures["cpu_s"] = cpu_seconds()
    measure.print_figures(figures)


def loop_figures():
    raise_priority()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcore = float(os.environ["SIGNOFF_VCORE"])
    began = time.time()

    choice = choose(workdir, vdd)

    # the ten-cycle run starts from the settling run's state where the judged window begins and
    # shares the time the settling run spends on the window. Its operating point swaps
    # SIGNOFF_HEADER for a while, which is safe only because the settling deck has been written
    # by then
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, workdir, vcore, choice)
        start = paused_state(workdir, wait_for_pause(workdir, settling), vcore)
        transistors = ten_cycle(workdir, vcore, choice, start)
        run = settling.result()
    (workdir / "settling.json").write_text(json.dumps(run, indent=1) + "\n")
    figures, settled = settled_figures(workdir, workdir, vcore, choice, run)
    figures.update(ten_cycle_figures(workdir, transistors, vdd, vcore, settled))
    figures.update({"ten_cycle_start_ns": start["time"] * 1e9,
                    "ten_cycle_start_offset_ps": start["offset"] * 1e12,
                    "ten_cycle_start_offset_shift_ps": (start["offset"] - settled["offset"]) * 1e12,
                    "ten_cycle_start_freq_error_ppm": start["freq_error_ppm"]})
    figures.update(choice_figures(choice))
    figures["loop_minutes"] = (time.time() - began) / 60
    return figures


def ten_cycle_figures_from(source, workdir):
    """Ten-cycle run alone from an earlier loop folder's settled state, for design work."""
    source, workdir = Path(source).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner = corner_environment(source)
    os.environ.update(corner)
    vdd, vcore = float(corner["SIGNOFF_VDD"]), float(corner["SIGNOFF_VCORE"])
    if (source / "choice.json").is_file():
        choice = json.loads((source / "choice.json").read_text())
        run = json.loads((source / "settling.json").read_text())
    else:
        # a folder from before choice.json: the log gives the band and scale, and the dtc's
        # preset gain, which the ten-cycle run does not use, is measured again for its figures
        choice, run = measure.parse_loop_log((source / "command.log").read_text())
        low, high = dtc_delay(workdir / "dtc", 16), dtc_delay(workdir / "dtc", 176)
        choice.update({"lsb": (high - low) / 160, "gain": int(round(T_VCO / (high - low) * 160 * 16))})
    figures, settled = settled_figures(workdir, source, vcore, choice, run)
    figures.update(ten_cycle_figures(workdir, ten_cycle(workdir, vcore, choice, settled), vdd,
                                     vcore, settled))
    figures.update(choice_figures(choice))
    return figures


def corner_environment(source):
    """SIGNOFF_* variables of a loop folder, from its header.spice and cells.spice."""
    header = source / "header.spice"
    netlist = source / "cells.spice"
    for path in (header, netlist, source / "settling.raw", source / "ctrl_state.txt"):
        if not path.is_file():
            raise RuntimeError(f"{source} holds no {path.name}")
    text = header.read_text()
    found = {}
    for key, pattern in (("SIGNOFF_VDD", r"^\.param\s+vdd\s*=\s*(\S+)"),
                         ("SIGNOFF_VCORE", r"^\.param\s+vcore\s*=\s*(\S+)"),
                         ("SIGNOFF_TEMP", r"^\.temp\s+(\S+)"),
                         ("SIGNOFF_CORNER", r"^\*\s*(\w+)\s*$")):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise RuntimeError(f"{header} sets no {key[8:].lower()}")
        found[key] = match.group(1)
    found.update({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                  "SIGNOFF_SEED": "1"})
    return found


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--ten-cycle":
        print_with_cpu(lambda: ten_cycle_figures_from(sys.argv[2], sys.argv[3]))
    elif len(sys.argv) == 1:
        print_with_cpu(loop_figures)
    else:
        sys.exit("usage: loop.py [--ten-cycle FROM WORKDIR]")
