import json
import math
import resource
import subprocess
import sys
from pathlib import Path

from model_analysis import peak_to_peak

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BANDS = 16
CODES = 256
SCALES = 4
FULL_SCALE = 1 << 24


class ParameterError(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    return float(value)


def _list(value, where, least=1, length=None):
    if not isinstance(value, list):
        raise ParameterError(f"{where} is not a list")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where} has {len(value)} values, {length} expected")
    if len(value) < least:
        raise ParameterError(f"{where} has {len(value)} values, at least {least} expected")
    return [_number(item, f"{where}[{index}]") for index, item in enumerate(value)]


def _section(params, name):
    if name not in params:
        raise ParameterError(f"no {name} section")
    if not isinstance(params[name], dict):
        raise ParameterError(f"{name} is not a section")
    return params[name]


def _field(section, key, where):
    if key not in section:
        raise ParameterError(f"{where} has no {key}")
    return section[key]


def _ascending(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{where} does not ascend")


def load_params(path):
    """Read and check one corner's parameter file, returning the flat records of the model."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(params, dict):
        raise ParameterError(f"{path} does not hold an object")
    return check_params(params)


def check_params(params):
    records = {}
    for key in ("avdd_v", "vcore_v", "temp_c", "f_ref_hz"):
        records[key] = [_number(_field(params, key, "parameters"), key)]
    if records["f_ref_hz"][0] <= 0:
        raise ParameterError("f_ref_hz must be positive")

    vco = _section(params, "vco")
    for key in ("window_low_v", "window_high_v", "precharge_v", "push_avdd_hz_per_v",
                "push_vcore_hz_per_v"):
        records[key] = [_number(_field(vco, key, "vco"), f"vco.{key}")]
    bands = _field(vco, "bands", "vco")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParameterError(f"vco.bands must list {BANDS} bands")
    counts = []
    for index, entry in enumerate(bands):
        where = f"vco.bands[{index}]"
        if not isinstance(entry, dict) or entry.get("band") != index:
            raise ParameterError(f"{where} is not band {index}")
        # a curve is kept to its full-swing points, and a band without two of them is loaded
        # with none, which the model runs as a stopped ring
        usable = entry.get("usable", True)
        if not isinstance(usable, bool):
            raise ParameterError(f"{where}.usable is not true or false")
        least, most = (2, None) if usable else (0, 0)
        vctrl = _list(_field(entry, "vctrl_v", where), f"{where}.vctrl_v", least=least, length=most)
        freq = _list(_field(entry, "freq_hz", where), f"{where}.freq_hz", least=0,
                     length=len(vctrl))
        _number(_field(entry, "swing_min_v", where), f"{where}.swing_min_v")
        _ascending(vctrl, f"{where}.vctrl_v")
        if freq and min(freq) <= 0:
            raise ParameterError(f"{where}.freq_hz holds a frequency at or below zero")
        records[f"band{index}_vctrl_v"] = vctrl
        records[f"band{index}_freq_hz"] = freq
        counts.append(len(vctrl))

    divider = _section(params, "divider")
    records["divider_latency_s"] = [_number(_field(divider, "latency_s", "divider"), "divider.latency_s")]
    records["divider_push_s_per_v"] = [_number(_field(divider, "push_vcore_s_per_v", "divider"),
                                               "divider.push_vcore_s_per_v")]

    dtc = _section(params, "dtc")
    records["dtc_delay_s"] = _list(_field(dtc, "delay_s", "dtc"), "dtc.delay_s", length=CODES)
    records["dtc_push_s_per_v"] = [_number(_field(dtc, "push_vcore_s_per_v", "dtc"), "dtc.push_vcore_s_per_v")]

    ref = _section(params, "ref_buffer")
    records["ref_delay_s"] = [_number(_field(ref, "delay_s", "ref_buffer"), "ref_buffer.delay_s")]
    records["ref_push_s_per_v"] = [_number(_field(ref, "push_vcore_s_per_v", "ref_buffer"),
                                           "ref_buffer.push_vcore_s_per_v")]

    pfd = _section(params, "pfd")
    for key, name in (("reset_width_s", "reset_width_s"), ("sampler_offset_s", "sampler_offset_s"),
                      ("trim_step_s", "trim_step_s"), ("trim_zero_code", "trim_zero_code")):
        records[name] = [_number(_field(pfd, key, "pfd"), f"pfd.{key}")]
    if records["reset_width_s"][0] <= 0 or records["trim_step_s"][0] <= 0:
        raise ParameterError("pfd.reset_width_s and pfd.trim_step_s must be positive")

    cp = _section(params, "cp")
    vctrl = _list(_field(cp, "vctrl_v", "cp"), "cp.vctrl_v", least=2)
    _ascending(vctrl, "cp.vctrl_v")
    records["pump_vctrl_v"] = vctrl
    for direction in ("up", "dn"):
        table = _field(cp, f"{direction}_a", "cp")
        if not isinstance(table, list) or len(table) != SCALES:
            raise ParameterError(f"cp.{direction}_a must hold {SCALES} scales")
        for scale, row in enumerate(table):
            records[f"pump_{direction}{scale}_a"] = _list(row, f"cp.{direction}_a[{scale}]",
                                                          length=len(vctrl))
    records["leak_standby_a"] = [_number(_field(cp, "leak_standby_a", "cp"), "cp.leak_standby_a")]

    lpf = _section(params, "lpf")
    for key in ("r_ohm", "c1_f", "c2_f"):
        value = _number(_field(lpf, key, "lpf"), f"lpf.{key}")
        if value <= 0:
            raise ParameterError(f"lpf.{key} must be positive")
        records[f"filter_{key}"] = [value]

    records["band_points"] = counts
    records["pump_points"] = [len(vctrl)]
    return records


def write_records(records, path):
    """The flat file that lindrel_model_pkg::load reads."""
    lines = [f"band_points {BANDS} " + " ".join(str(count) for count in records["band_points"]),
             f"pump_points 1 {records['pump_points'][0]}"]
    for name, values in records.items():
        if name in ("band_points", "pump_points"):
            continue
        lines.append(f"{name} {len(values)} " + " ".join(f"{value:.12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def sources():
    names = ["lindrel_model_pkg.sv"] + sorted(path.name for path in MODEL.glob("model_*.sv")
                                              if path.name != "model_bench.sv")
    names += ["lindrel_model.sv", "model_bench.sv"]
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    return [str(MODEL / name) for name in names] + rtl


def build(workdir):
    """Compile the model and its bench with Verilator into workdir, returning the binary."""
    workdir = Path(workdir)
    binary = workdir / "obj" / "model_bench"
    # one unsplit source compiles in about a quarter less CPU than the per-class files, and runs
    # the same
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--timescale", "1fs/1fs", "--top-module", "model_bench", "-o", "model_bench",
               "-Mdir", str(workdir / "obj"), "-j", "1", "--output-split", "0"] + sources()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "verilator.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed (log {log})")
    return binary


def channel_code(f_vco_hz, f_ref_hz):
    ratio = f_vco_hz / f_ref_hz
    n_int = int(math.floor(ratio))
    frac = int(round((ratio - n_int) * FULL_SCALE))
    if frac == FULL_SCALE:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def run(binary, workdir, name, params_file, mode, **arguments):
    """Run one mode of the bench and return its output lines, after checking that it finished."""
    workdir = Path(workdir)
    out = workdir / f"{name}.out"
    out.unlink(missing_ok=True)
    # every register starts at ones, so that the falling edge of rst_n reaches the asynchronous
    # resets of the clk_dtc domain, which sees no clock edge during reset
    command = [str(binary), "+verilator+rand+reset+1", f"+params={params_file}", f"+mode={mode}",
               f"+out={out}"]
    command += [f"+{key}={value}" for key, value in arguments.items()]
    log = workdir / f"{name}.log"
    before = child_seconds()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=workdir, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    used = child_seconds() - before
    if result.returncode != 0:
        raise ModelError(f"model run {name} returned {result.returncode} (log {log})")
    if not out.is_file():
        raise ModelError(f"model run {name} wrote no {out}")
    lines = out.read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise ModelError(f"model run {name} stopped before its end (log {log})")
    return lines, used


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def _pairs(tokens, where):
    if len(tokens) % 2:
        raise ModelError(f"unpaired fields in {where}")
    try:
        return {key: float(value) for key, value in zip(tokens[::2], tokens[1::2])}
    except ValueError:
        raise ModelError(f"unreadable value in {where}") from None


def _values(tokens, where):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise ModelError(f"unreadable value in {where}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where} is empty or not finite")
    return values


def parse(lines):
    """Records of a bench output: a list of dicts, one for each channel line or a single one."""
    blocks = [{}]
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        key, rest = tokens[0], tokens[1:]
        where = f"output line {number}"
        block = blocks[-1]
        if key == "channel":
            if block:
                block = {}
                blocks.append(block)
            block["n_int"], block["frac"] = int(rest[0]), int(rest[1])
            block.update(_pairs(rest[2:], where))
        elif key in ("state", "before", "after"):
            block[key] = _pairs(rest, where)
        elif key in ("phase", "step", "settled"):
            block[key] = _values(rest, where)
        elif key == "coldstart":
            try:
                block[key] = [tuple(int(part) for part in token.split(":")) for token in rest]
            except ValueError:
                raise ModelError(f"unreadable sample in {where}") from None
        elif key == "ripple":
            block["rail"] = rest[0]
            block.update(_pairs(["amplitude"] + rest[1:], where))
        elif key in ("vctrl_mean", "sim_us", "droop_v", "start_us", "record_us"):
            block[key] = _values(rest, where)[0]
        elif key == "done":
            continue
        else:
            raise ModelError(f"unknown record {key!r} in {where}")
    return blocks


def control_word(lms=True, offset=True, band=None, scale=None):
    word = int(lms) | int(offset) << 1
    if band is not None:
        word |= 1 << 2 | (int(band) & 15) << 4
    if scale is not None:
        word |= 1 << 8 | (int(scale) & 3) << 12
    return word


class Model:
    """The compiled model with one corner's parameters, in its own working folder."""

    def __init__(self, params, workdir, binary=None):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.records = check_params(params) if isinstance(params, dict) else load_params(params)
        self.f_ref = self.records["f_ref_hz"][0]
        self.params_file = self.workdir / "params.txt"
        write_records(self.records, self.params_file)
        before = child_seconds()
        self.binary = Path(binary).resolve() if binary else build(self.workdir)
        self.build_cpu_s = child_seconds() - before
        self.cpu_s = 0.0
        self.cpu_by_mode = {}

    def _run(self, name, mode, **arguments):
        lines, used = run(self.binary, self.workdir, name, self.params_file, mode, **arguments)
        self.cpu_s += used
        self.cpu_by_mode[mode] = self.cpu_by_mode.get(mode, 0.0) + used
        return parse(lines), used

    def code(self, f_vco_hz):
        return channel_code(f_vco_hz, self.f_ref)

    def sweep(self, channels_hz, cycles, name="sweep"):
        listing = self.workdir / f"{name}.channels"
        listing.write_text("".join("%d %d\n" % self.code(f) for f in channels_hz))
        blocks, used = self._run(name, "sweep", channels=listing, cycles=cycles)
        if len(blocks) != len(channels_hz) or any("phase" not in block for block in blocks):
            raise ModelError(f"sweep gave {len(blocks)} channels of {len(channels_hz)}")
        for block, f_vco in zip(blocks, channels_hz):
            block["f_vco_hz"] = f_vco
        return blocks, used

    def ripple(self, f_vco_hz, rail, amplitude_v, cycles, ripple_hz=100e3):
        n_int, frac = self.code(f_vco_hz)
        blocks, _ = self._run(f"ripple_{rail}", "ripple", n_int=n_int, frac=frac, rail=rail,
                              amplitude=amplitude_v, cycles=cycles, ripple_hz=ripple_hz)
        return blocks[0]

    def relock(self, f_vco_hz, standby_s, cycles):
        n_int, frac = self.code(f_vco_hz)
        blocks, _ = self._run("relock", "relock", n_int=n_int, frac=frac, standby_s=standby_s,
                              cycles=cycles)
        return blocks[0]

    def coldstart(self, f_vco_hz, cycles):
        n_int, frac = self.code(f_vco_hz)
        blocks, _ = self._run("coldstart", "coldstart", n_int=n_int, frac=frac, cycles=cycles)
        return blocks[0]

    def step(self, f_vco_hz, step_s, cycles, band=None, scale=None, name="step"):
        n_int, frac = self.code(f_vco_hz)
        blocks, _ = self._run(name, "step", n_int=n_int, frac=frac, step_s=step_s,
                              cycles=cycles, control=control_word(band=band, scale=scale))
        return blocks[0]


def ripple_jitter(model, f_vco_hz, amplitude_v, ripple_hz, periods=3):
    """Peak-to-peak phase (s) that a sine of amplitude_v on each rail adds at the oscillator,
    against a run without it, after the first ripple period."""
    import numpy as np
    period_cycles = int(round(model.f_ref / ripple_hz))
    cycles = periods * period_cycles
    clean = np.asarray(model.ripple(f_vco_hz, "none", amplitude_v, cycles, ripple_hz)["phase"])
    result = {}
    for rail in ("avdd", "vcore"):
        disturbed = model.ripple(f_vco_hz, rail, amplitude_v, cycles, ripple_hz)["phase"]
        result[rail] = peak_to_peak((np.asarray(disturbed) - clean)[period_cycles:])
    return result


def step_response(params, channel_hz, band, scale, step_s, cycles, workdir, binary=None):
    """Phase error at the PFD (DTC edge minus reference edge, s) in each reference cycle after a
    phase step of step_s, with the loop starting settled.

    params is one corner's parameter file (the JSON that model/characterise.py writes) or its
    dict, channel_hz the oscillator frequency, band and scale the codes of the transistor run,
    which the model holds through the control register's overrides. The DTC gain and the
    sampler trim are not preset: LMS and the offset loop calibrate them in the model before the
    step, because neither moves the loop's response. The reference edges move earlier by step_s
    right after a PFD comparison, so a positive step starts the DTC edge late by step_s. cycles
    counts the comparisons returned, the first being the first comparison after the step. The
    settled error (the mean of the 64 comparisons before the step, which follows the pump
    mismatch and the sampler, not the response) is subtracted, so the first value is close to
    step_s and the last ones close to zero. The model is built in workdir unless binary names
    one already built there. Returns a NumPy array of cycles values."""
    import numpy as np
    model = Model(params, workdir, binary)
    block = model.step(channel_hz, step_s, cycles, band=band, scale=scale)
    errors = np.asarray(block["step"]) - np.mean(block["settled"])
    if errors.size != cycles:
        raise ModelError(f"step response holds {errors.size} of {cycles} cycles")
    state = block.get("state", {})
    if state.get("band") != band or state.get("scale") != scale:
        raise ModelError(f"the logic ran band {state.get('band')} scale {state.get('scale')}, "
                         f"not the requested {band} and {scale}")
    return errors
