import math
import re

import numpy as np


def _vector(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < least:
        raise ValueError(f"{name} has {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _ascending(array, name):
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} must be in ascending order")


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, interpolated linearly."""
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    _ascending(t, "t")

    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _line_fit(times):
    index = np.arange(times.size, dtype=float)
    centre = index.mean()
    period = np.dot(index - centre, times - times.mean()) / np.dot(index - centre, index - centre)
    start = times.mean() - period * centre
    return period, start


def freq_error_ppm(edge_times, f_target):
    """Magnitude of the fitted edge frequency's error against f_target, in ppm."""
    edges = _vector(edge_times, "edge_times", 3)
    _ascending(edges, "edge_times")
    if not f_target > 0:
        raise ValueError("f_target must be positive")
    period, _ = _line_fit(edges)
    if not period > 0:
        raise ValueError("edge times do not advance")
    return abs(1.0 / (period * f_target) - 1.0) * 1e6


def pair_edges(ref_edges, div_edges):
    """Div minus ref time of the div edge nearest each ref edge, in seconds."""
    ref = _vector(ref_edges, "ref_edges", 2)
    div = _vector(div_edges, "div_edges", 1)
    _ascending(ref, "ref_edges")
    _ascending(div, "div_edges")
    half = 0.5 * np.median(np.diff(ref))
    if not half > 0:
        raise ValueError("ref edges do not advance")

    position = np.searchsorted(div, ref)
    before = np.clip(position - 1, 0, div.size - 1)
    after = np.clip(position, 0, div.size - 1)
    nearest = np.where(np.abs(div[before] - ref) <= np.abs(div[after] - ref), before, after)
    differences = div[nearest] - ref

    lost = np.flatnonzero(np.abs(differences) >= half)
    if lost.size:
        raise ValueError(f"{lost.size} ref edges have no div edge within half a period "
                         f"(first at {ref[lost[0]]:.6e} s)")
    inside = np.count_nonzero((div > ref[0] - half) & (div < ref[-1] + half))
    if inside != ref.size:
        raise ValueError(f"{inside - ref.size} div edges are left without a ref edge")
    return differences


def phase_error_ps(differences):
    """RMS of the edge differences about their mean, in ps."""
    values = _vector(differences, "differences", 2)
    return float(np.std(values)) * 1e12


def average_power_mw(t, currents_and_voltages, t0, t1):
    """Average power delivered by (voltage, current) supply pairs over [t0, t1], in mW."""
    t = _vector(t, "t", 2)
    _ascending(t, "t")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0}, {t1}] is not inside [{t[0]}, {t[-1]}]")
    pairs = list(currents_and_voltages)
    if not pairs:
        raise ValueError("no supplies given")

    # ngspice reads a delivering supply's current as negative (into its positive terminal)
    power = np.zeros(t.size)
    for number, (voltage, current) in enumerate(pairs):
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        current = np.broadcast_to(np.asarray(current, dtype=float), t.shape)
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise ValueError(f"supply {number} holds NaN or infinite values")
        power -= voltage * current

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    average = energy / (t1 - t0)

    # a negative total means a current came in with the opposite sign
    if average < 0:
        raise ValueError("supplies absorb power on average, check the current sign")
    return average * 1e3


def spur_dbc(vco_edges, f_offset):
    """Phase-modulation spur at f_offset from a carrier given by its rising edges, in dBc."""
    edges = _vector(vco_edges, "vco_edges", 3)
    _ascending(edges, "vco_edges")
    if not f_offset > 0:
        raise ValueError("f_offset must be positive")

    periods = math.floor((edges[-1] - edges[0]) * f_offset + 1e-9)
    if periods < 1:
        raise ValueError("edges span less than one offset period")
    duration = periods / f_offset
    count = np.count_nonzero(edges - edges[0] <= duration)
    period, start = _line_fit(edges[:count])
    if not f_offset < 0.5 / period:
        raise ValueError("f_offset lies above half the carrier frequency")
    phase = 2 * np.pi * (edges - start - period * np.arange(edges.size)) / period
    times = edges - edges[0]

    # the phase at the window end is interpolated because the window closes between edges
    if count < edges.size:
        end_phase = np.interp(duration, times[count - 1:count + 1], phase[count - 1:count + 1])
        times = np.append(times[:count], duration)
        phase = np.append(phase[:count], end_phase)

    kernel = phase * np.exp(-2j * np.pi * f_offset * times)
    integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(times))
    beta = 2 * abs(integral) / times[-1]
    return 20 * math.log10(beta / 2) if beta > 0 else -math.inf


def band_summary(f_low, f_high):
    """Lowest and highest frequency and least adjacent-band overlap of a band table."""
    low = _vector(f_low, "f_low", 2)
    high = _vector(f_high, "f_high", 2)
    if low.size != high.size:
        raise ValueError(f"f_low has {low.size} bands and f_high has {high.size}")
    if np.any(high <= low):
        raise ValueError(f"band {int(np.argmax(high <= low))} ends below its start")
    return {"fmin": float(low[0]), "fmax": float(high[-1]),
            "overlap": float(np.min(high[:-1] - low[1:]))}


def dtc_nonlinearity(codes, delays, code_span):
    """Range, LSB, end-point INL peak and fundamental of the LS deviation over 0..code_span."""
    codes = _vector(codes, "codes", 3)
    delays = _vector(delays, "delays", 3)
    if codes.size != delays.size:
        raise ValueError(f"{codes.size} codes and {delays.size} delays")
    order = np.argsort(codes)
    codes, delays = codes[order], delays[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("repeated codes")

    delay_range = delays[-1] - delays[0]
    lsb = delay_range / (codes[-1] - codes[0])
    endpoint = delays[0] + lsb * (codes - codes[0])
    inl_peak = float(np.max(np.abs(delays - endpoint)))

    # both ends of the span must be measured because the span is one period of the residue
    used = (codes >= 0) & (codes <= code_span)
    if not (np.any(codes == 0) and np.any(codes == code_span)) or np.count_nonzero(used) < 3:
        raise ValueError(f"codes 0 and {code_span} and one between must be measured")
    span_codes, span_delays = codes[used], delays[used]
    slope, intercept = np.polyfit(span_codes, span_delays, 1)
    deviation = span_delays - (intercept + slope * span_codes)
    kernel = deviation * np.exp(-2j * np.pi * span_codes / code_span)
    integral = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(span_codes))
    fundamental = 2 * abs(integral) / code_span

    return {"range": float(delay_range), "lsb": float(lsb),
            "inl_peak": inl_peak, "fundamental": float(fundamental)}


def print_figures(figures):
    """Print each figure as a name = value line."""
    lines = []
    for name, value in figures.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", str(name)):
            raise ValueError(f"bad figure name {name!r}")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"figure {name} is not a number: {value!r}")
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
            continue
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value}, so its check cannot run")
        lines.append(f"{name} = {float(value)!r}")
    print("\n".join(lines), flush=True)


def fm_spur_dbc(t, v, gain, f_offset, t0, t1):
    """Spur at f_offset from a control voltage v driving an oscillator of gain Hz/V."""
    t = _vector(t, "t", 2)
    v = _vector(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    _ascending(t, "t")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("the window lies outside the record")
    periods = int(np.floor((t1 - t0) * f_offset))
    if periods < 1:
        raise ValueError("the window is shorter than one period of the offset")
    grid = np.linspace(t1 - periods / f_offset, t1, 64 * periods, endpoint=False)
    samples = np.interp(grid, t, v)
    amplitude = 2 * abs(np.mean(samples * np.exp(-2j * np.pi * f_offset * grid)))
    beta = abs(gain) * amplitude / f_offset
    if beta <= 0:
        raise ValueError("no component at the offset")
    return float(20 * np.log10(beta / 2))


def pfd_pairs(ref_edges, dtc_edges):
    """Reference and DTC edges as a tri-state PFD pairs them, returned as two arrays.

    An edge that arrives while its own flip-flop is already set is lost, as in the PFD, and an
    edge left without a partner at the end of the record is dropped."""
    ref = _vector(ref_edges, "ref_edges", 1)
    dtc = _vector(dtc_edges, "dtc_edges", 1)
    _ascending(ref, "ref_edges")
    _ascending(dtc, "dtc_edges")

    events = sorted([(time, 0) for time in ref] + [(time, 1) for time in dtc])
    held = [None, None]
    pairs = []
    for time, side in events:
        if held[side] is None:
            held[side] = time
        if held[0] is not None and held[1] is not None:
            pairs.append((held[0], held[1]))
            held = [None, None]
    if not pairs:
        raise ValueError("no reference edge is paired with a DTC edge")
    paired = np.array(pairs)
    return paired[:, 0], paired[:, 1]


def cycle_charges(t, vctrl, vzero, starts, c_vctrl, c_zero):
    """Net charge into the filter between successive start times, from its two node voltages."""
    t = _vector(t, "t", 2)
    vctrl = _vector(vctrl, "vctrl", 2)
    vzero = _vector(vzero, "vzero", 2)
    starts = _vector(starts, "starts", 2)
    if not (t.size == vctrl.size == vzero.size):
        raise ValueError("t, vctrl and vzero differ in length")
    _ascending(t, "t")
    _ascending(starts, "starts")
    if not (t[0] <= starts[0] and starts[-1] <= t[-1]):
        raise ValueError("the cycle boundaries lie outside the record")
    if not (c_vctrl > 0 and c_zero > 0):
        raise ValueError("filter capacitances must be positive")
    charge = c_vctrl * np.interp(starts, t, vctrl) + c_zero * np.interp(starts, t, vzero)
    return np.diff(charge)


def slowest_time_constant(i_cp, kvco_hz_per_v, ratio, r, c1, c2):
    """Time constant of the slowest closed-loop pole of a type-II pump loop with an R-C1 || C2 filter."""
    for name, value in (("i_cp", i_cp), ("kvco_hz_per_v", kvco_hz_per_v), ("ratio", ratio),
                        ("r", r), ("c1", c1), ("c2", c2)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive, not {value}")
    gain = i_cp * kvco_hz_per_v
    total = c1 + c2
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / total
    poles = np.roots([ratio * total * tau_pole, ratio * total, gain * tau_zero, gain])
    return float(1 / np.min(np.abs(poles.real)))


def correction_errors(errors, charges, settled_charge):
    """Cycles whose net pump charge, against the settled one, does not oppose the phase error.

    errors are DTC minus reference times from the settled offset, so a late DTC edge (positive)
    needs charge into the filter."""
    errors = _vector(errors, "errors", 1)
    charges = _vector(charges, "charges", 1)
    if errors.size != charges.size:
        raise ValueError(f"{errors.size} errors and {charges.size} charges")
    if not math.isfinite(settled_charge):
        raise ValueError("the settled charge is not finite")
    return int(np.sum(np.sign(charges - settled_charge) != np.sign(errors)))


CHOICE_LINE = re.compile(r"^loop: band (\d+), vctrl ([0-9.]+) V, kvco ([0-9.]+) MHz/V, pump scale (\d), "
                         r"slowest closed-loop time constant ([0-9.]+) ns$", re.MULTILINE)
SETTLING_LINE = re.compile(r"^loop: settling run: (\d+) steps in ([0-9.]+) s, ([0-9.]+) us, "
                           r"step at ([0-9.]+) ns$", re.MULTILINE)


def parse_loop_log(text):
    """Band, pump scale and settling run of a loop bench's log, in SI units."""
    choices = CHOICE_LINE.findall(text)
    runs = SETTLING_LINE.findall(text)
    if len(choices) != 1 or len(runs) != 1:
        raise ValueError(f"the log holds {len(choices)} choice and {len(runs)} settling lines, "
                         "one of each needed")
    band, vctrl, kvco, scale, tau = choices[0]
    points, seconds, stop, step_at = runs[0]
    if int(band) > 15 or float(kvco) <= 0 or float(tau) <= 0 or int(points) < 1:
        raise ValueError("the log's choice or settling line holds an impossible value")
    choice = {"band": int(band), "vctrl": float(vctrl), "kvco": float(kvco) * 1e6,
              "scale": int(scale), "tau": float(tau) * 1e-9}
    run = {"points": int(points), "seconds": float(seconds), "stop": float(stop) * 1e-6,
           "step_at": float(step_at) * 1e-9}
    return choice, run
