import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402


class MeasurementError(RuntimeError):
    pass


PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
ECHOED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def fill_deck(text, values):
    """Deck body with the given .param values set, its title line dropped."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasurementError("the deck has no title line")
    pending = dict(values)
    body = []
    for line in lines[1:]:
        match = PARAM_LINE.match(line)
        if match:
            def replace(assignment):
                name = assignment.group(1)
                if name not in pending:
                    return assignment.group(0)
                value = pending.pop(name)
                if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                    raise MeasurementError(f"parameter {name} is not a number: {value!r}")
                if not math.isfinite(value):
                    raise MeasurementError(f"parameter {name} is {value}")
                return f"{name}={value:.9g}"
            line = ".param " + ASSIGNMENT.sub(replace, match.group(1))
        body.append(line)
    if pending:
        raise MeasurementError("the deck has no .param for " + ", ".join(sorted(pending)))
    return "\n".join(body) + "\n"


def echoed(text, name):
    """The number that a log prints as 'name = number', exactly once."""
    found = []
    for line in text.splitlines():
        match = ECHOED.match(line)
        if match and match.group(1) == name:
            found.append(match.group(2))
    if not found:
        raise MeasurementError(f"the log prints no {name}")
    if len(found) > 1:
        raise MeasurementError(f"the log prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value


def rising_edges(t, v, level=0.0):
    return measure.crossings(t, v, level, rising=True)


def window_frequency(edges, start, stop, least=3):
    """Frequency of the edges inside [start, stop], from a line through their times."""
    inside = edges[(edges > start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} edges between {start:.4g} and {stop:.4g} s, "
                               f"at least {least} needed")
    index = np.arange(inside.size, dtype=float)
    period = np.polyfit(index, inside, 1)[0]
    if not period > 0:
        raise MeasurementError("edge times do not advance")
    return 1.0 / period


def peak_to_peak(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    return float(np.max(v[inside]) - np.min(v[inside]))


def edge_delay(t, start_wave, start_level, end_wave, end_level, after=0.0):
    """Time from the first rising edge of start_wave after 'after' to the next rising edge of end_wave."""
    starts = measure.crossings(t, start_wave, start_level)
    starts = starts[starts > after]
    if starts.size == 0:
        raise MeasurementError("no rising edge at the input")
    ends = measure.crossings(t, end_wave, end_level)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise MeasurementError("no rising edge at the output after the input edge")
    return float(ends[0] - starts[0])


def pulse_width(t, v, level, after=0.0):
    """Width of the first high pulse that rises after 'after'."""
    rises = measure.crossings(t, v, level, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasurementError("no pulse")
    falls = measure.crossings(t, v, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError("the pulse never ends")
    return float(falls[0] - rises[0])


def charge(t, current, start, stop):
    """Integral of current over [start, stop], trapezoidal on the simulator's own points."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"[{start:.4g}, {stop:.4g}] lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def pump_currents(zero, slope, reset_width):
    """Up and dn currents of the tri-state PFD model that give the measured zero and slope.

    The model's net charge is up (reset_width + skew) - dn reset_width for a late dtc edge and
    up reset_width - dn (reset_width - skew) for an early one, so its slope is up on the late
    side and dn on the early side. The side that holds the zero takes the slope measured there,
    and the other current places the zero.
    """
    if not reset_width > 0:
        raise MeasurementError("the reset width must be positive")
    if not slope > 0:
        raise MeasurementError("the net charge does not rise with the skew")
    if not abs(zero) < reset_width:
        raise MeasurementError(f"a zero-charge skew of {zero * 1e12:.0f} ps lies beyond the "
                               f"reset width of {reset_width * 1e12:.0f} ps")
    if zero <= 0:
        return slope * (1 - zero / reset_width), slope
    return slope, slope * (1 + zero / reset_width)


def scale_between(lowest, highest, scale, last):
    """Pump currents of an inner scale code, linear in the code between code 0 and code last."""
    lowest = np.asarray(lowest, dtype=float)
    highest = np.asarray(highest, dtype=float)
    if lowest.ndim != 1 or lowest.size == 0 or lowest.shape != highest.shape:
        raise MeasurementError("both end scales need the same vctrl points")
    if not (np.all(np.isfinite(lowest)) and np.all(np.isfinite(highest))):
        raise MeasurementError("an end scale holds a current that is not finite")
    if not (np.all(lowest > 0) and np.all(highest > lowest)):
        raise MeasurementError("the highest scale must drive more current than the lowest at "
                               "every vctrl point")
    if not 0 < scale < last:
        raise MeasurementError(f"scale {scale} does not lie between 0 and {last}")
    return [float(value) for value in lowest + (highest - lowest) * scale / last]


def _run_charges(measure, centre, width):
    skews = np.array([centre - width, centre, centre + width])
    reply = measure(centre, width)
    if reply is None:
        raise MeasurementError("a pump run returned no charges")
    charges = np.asarray(reply, dtype=float)
    if charges.shape != skews.shape:
        raise MeasurementError(f"{charges.size} charges for {skews.size} skews")
    if not np.all(np.isfinite(charges)):
        raise MeasurementError("the charge sweep holds a value that is not finite")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("the net charge does not rise with the skew")
    return skews, charges


def pump_zero_search(measure, reset_width, reach=80e-12, bracket=30e-12, limit=500e-12, tries=3):
    """Zero-charge skew of the pump and its slopes, from as few runs as it takes.

    measure(centre, width) runs one sweep and returns the net charge a cycle at centre - width,
    centre and centre + width (skew is the dtc edge minus the reference edge). The first run
    takes zero and the reach, which give the slope on either side of zero skew. While a run
    does not bracket a sign change, the zero is extrapolated from its two skews nearest the zero
    and the next run is centred there with the bracket as its width, up to tries more runs and
    never beyond the limit. The zero and the slope there come from the run that brackets it.
    """
    if not 0 < bracket < reach < limit:
        raise MeasurementError("the search needs 0 < bracket < reach < limit")
    skews, charges = _run_charges(measure, 0.0, reach)
    slope_early = (charges[1] - charges[0]) / reach
    slope_late = (charges[2] - charges[1]) / reach

    runs = 1
    while not (charges[0] <= 0 < charges[-1]):
        if runs > tries:
            raise MeasurementError(f"no zero-charge skew found in {runs} runs, the last from "
                                   f"{skews[0] * 1e12:.0f} to {skews[-1] * 1e12:.0f} ps")
        near = slice(0, 2) if charges[0] > 0 else slice(1, 3)
        slope = (charges[near][1] - charges[near][0]) / (skews[near][1] - skews[near][0])
        estimate = skews[near][0] - charges[near][0] / slope
        if abs(estimate) + bracket > limit:
            if abs(skews[0] if charges[0] > 0 else skews[-1]) >= limit:
                raise MeasurementError(f"the zero-charge skew lies beyond "
                                       f"{limit * 1e12:.0f} ps, outside the lock window")
            estimate = np.sign(estimate) * (limit - bracket)
        skews, charges = _run_charges(measure, float(estimate), bracket)
        runs += 1

    above = int(np.argmax(charges > 0))
    low, high = above - 1, above
    zero = float(skews[low] - charges[low] * (skews[high] - skews[low])
                 / (charges[high] - charges[low]))
    slope_zero = float((charges[high] - charges[low]) / (skews[high] - skews[low]))

    # the up current bends near the pump ceiling, so a run clear of the kink at zero skew
    # takes its zero and slope from the parabola through its three skews
    if skews[0] >= 0 or skews[-1] <= 0:
        fitted = np.polyfit((skews - skews[1]) * 1e12, charges, 2)
        roots = np.roots(fitted)
        roots = roots[np.isreal(roots)].real / 1e12 + skews[1]
        inside = roots[(roots >= skews[low]) & (roots <= skews[high])]
        if inside.size == 1:
            zero = float(inside[0])
            slope_zero = float(np.polyval(np.polyder(fitted), (zero - skews[1]) * 1e12) * 1e12)
    up, dn = pump_currents(zero, slope_zero, reset_width)
    return {"up_a": float(up), "dn_a": float(dn), "zero_skew_s": zero, "slope_zero_a": slope_zero,
            "slope_early_a": float(slope_early), "slope_late_a": float(slope_late), "runs": runs}


def central_slope(value_low, value_high, delta):
    """Derivative from values at -delta and +delta."""
    if not delta > 0:
        raise MeasurementError("delta must be positive")
    return (value_high - value_low) / (2 * delta)


def launching_edge(edge, stages):
    """Walk an output edge back through a chain of stages to the input edge that launched it.

    stages holds, from the output side to the input, the transition times of each stage. Each
    stage's delay must be shorter than the time between its input's transitions, so the latest
    transition before the current one is its cause.
    """
    current = edge
    for number, times in enumerate(stages):
        times = np.asarray(times, dtype=float)
        before = times[times < current]
        if before.size == 0:
            raise MeasurementError(f"stage {number} has no transition before {current:.6g} s")
        current = float(before[-1])
    return current


def filter_values(frequency, admittance):
    """R, C1 and C2 of a series R-C1 branch beside C2, fitted to its admittance.

    Y/s = C2 + C1 / (1 + s R C1) gives Y/s = A + s D - s B Y/s with A = C1 + C2, B = R C1 and
    D = B C2, which is linear in A, B and D.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 3 or frequency.size != admittance.size:
        raise MeasurementError("at least three frequencies and one admittance each are needed")
    s = 2j * np.pi * frequency
    reduced = admittance / s
    matrix = np.column_stack([np.ones_like(s), s, -s * reduced])
    weights = 1 / np.abs(reduced)
    rows = np.concatenate([(matrix * weights[:, None]).real, (matrix * weights[:, None]).imag])
    target = np.concatenate([(reduced * weights).real, (reduced * weights).imag])

    # columns differ by twenty decades, so each is scaled to unit length first
    scale = np.linalg.norm(rows, axis=0)
    if not np.all(scale > 0):
        raise MeasurementError("the admittance is degenerate")
    solution, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    total, product_d, tau = solution / scale
    if not (total > 0 and tau > 0 and product_d > 0):
        raise MeasurementError("the admittance does not fit a series R-C beside a C")
    c2 = product_d / tau
    c1 = total - c2
    if not c1 > 0:
        raise MeasurementError("the fit gives no series capacitor")
    r = tau / c1
    model = s * (c2 + c1 / (1 + s * r * c1))
    error = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "fit_error": error}


def read_complex_raw(path):
    """Vectors of a binary ngspice raw file of complex data (an ac run), by lower-case name."""
    try:
        return spice.read_raw(path, complex_data=True)
    except spice.RawFileError as error:
        raise MeasurementError(str(error)) from None


def ring_reading(t, edges, wave, start, stop, full_swing):
    """Frequency, swing and mode of a ring over [start, stop].

    The mode is 'stopped' with fewer than two rising edges of the differential output, 'small'
    below full_swing peak to peak on the ring node, and 'full' otherwise.
    """
    swing = peak_to_peak(t, wave, start, stop)
    if not math.isfinite(swing):
        raise MeasurementError(f"the ring node is not finite between {start:.4g} and {stop:.4g} s")
    count = np.count_nonzero((edges > start) & (edges <= stop))
    if count < 2:
        return {"freq_hz": None, "swing_v": swing, "mode": "stopped"}
    frequency = window_frequency(edges, start, stop, least=2)
    return {"freq_hz": frequency, "swing_v": swing, "mode": "full" if swing >= full_swing else "small"}


def full_swing_stretch(modes):
    """Indices of the longest run of neighbouring 'full' points, the lowest such run on a tie."""
    best, current = [], []
    for index, mode in enumerate(modes):
        if mode not in ("full", "small", "stopped"):
            raise MeasurementError(f"unknown ring mode {mode!r}")
        if mode == "full":
            current.append(index)
            if len(current) > len(best):
                best = list(current)
        else:
            current = []
    return best
