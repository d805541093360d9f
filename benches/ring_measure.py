import math

import numpy as np

import measure


def loop_gain(data, mode):
    """Frequencies and loop gain of the broken ring, returned over driven, from an ac raw file."""
    drive_p, drive_n = data["v(ring_drive_p)"], data["v(ring_drive_n)"]
    return_p, return_n = data["v(ring_return_p)"], data["v(ring_return_n)"]
    if mode == "dm":
        gain = (return_p - return_n) / (drive_p - drive_n)
    elif mode == "cm":
        gain = (return_p + return_n) / (drive_p + drive_n)
    else:
        raise ValueError(f"unknown mode {mode!r}")
    return np.real(data["frequency"]), gain


def zero_phase_crossings(frequency, gain):
    """Frequency and gain magnitude wherever the loop phase passes a multiple of 360 degrees.

    The phase is unwrapped along the sweep, and both are interpolated linearly in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise ValueError("frequency and gain must be sweeps of the same length, two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ValueError("frequency must be positive and ascending")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("the loop gain holds zero, NaN or infinite values")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    turns = np.floor(phase / 360.0)
    found = []
    for index in np.flatnonzero(turns[1:] != turns[:-1]):
        low, high = phase[index], phase[index + 1]
        for turn in range(int(min(turns[index], turns[index + 1])) + 1,
                          int(max(turns[index], turns[index + 1])) + 1):
            fraction = (360.0 * turn - low) / (high - low)
            log_f = math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index])
            log_g = (math.log(abs(gain[index]))
                     + fraction * math.log(abs(gain[index + 1]) / abs(gain[index])))
            found.append((math.exp(log_f), math.exp(log_g)))
    return found


def ring_mode(crossings):
    """The highest-frequency crossing with gain above one, or None."""
    growing = [crossing for crossing in crossings if crossing[1] > 1.0]
    return max(growing) if growing else None


def low_loop_gain(crossings, mode):
    """Largest gain at a crossing below the ring mode, zero when there is none."""
    below = [gain for frequency, gain in crossings if frequency < mode[0]]
    return max(below, default=0.0)


def cm_loop_gain(crossings):
    """Largest gain at any crossing, zero when there is none."""
    return max((gain for _, gain in crossings), default=0.0)


def latch_ratio(z_dm, z_cm):
    """Cross over self conductance of a symmetric cell, from its impedances to a current at one
    output with the other output's current opposed (z_dm) or equal (z_cm).

    With the fine-tune resistor off, the cross term is the latch's gm and the self term is the
    conductance of the loads and the devices' outputs."""
    g_dm = 1.0 / np.real(z_dm)
    g_cm = 1.0 / np.real(z_cm)
    if not (np.isfinite(g_dm) and np.isfinite(g_cm)) or g_cm + g_dm <= 0:
        raise ValueError(f"cell impedances {z_dm}, {z_cm} give no self conductance")
    return float((g_cm - g_dm) / (g_cm + g_dm))


def least_slope(v, i):
    """Least dI/dV of a swept curve."""
    v = measure._vector(v, "v", 2)
    i = measure._vector(i, "i", 2)
    return float(np.min(np.diff(i) / np.diff(v)))


def edge_times(t, v):
    """Times where a differential waveform crosses zero, either way."""
    rising = measure.crossings(t, v, 0.0, rising=True)
    falling = measure.crossings(t, v, 0.0, rising=False)
    return np.sort(np.concatenate([rising, falling]))


def fundamentals(t, drive, returned, start, stop):
    """Frequency and the complex fundamentals of two waveforms over whole half periods of the
    drive inside start to stop."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    edges = edge_times(t[inside], np.asarray(drive)[inside])
    if edges.size < 3:
        return None
    half = edges.size - 1
    span = edges[-1] - edges[0]
    frequency = half / (2.0 * span)
    grid = np.linspace(edges[0], edges[-1], 40 * half + 1)
    weight = np.exp(-2j * math.pi * frequency * grid)
    values = []
    for wave in (drive, returned):
        sampled = np.interp(grid, t, np.asarray(wave, dtype=float))
        values.append(np.trapezoid(sampled * weight, grid) * 2.0 / span)
    return frequency, values[0], values[1]


def growth_figures(levels, ratios, share=0.8):
    """Full-swing amplitude and the least ratio from the smallest level up to share of it.

    The full-swing amplitude is where the ratio last falls through one as the level rises,
    taken linearly between levels; without such a fall every level counts."""
    levels = measure._vector(levels, "levels", 2)
    ratios = measure._vector(ratios, "ratios", 2)
    if levels.size != ratios.size or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must ascend, one ratio each")
    full = None
    for index in range(levels.size - 1, 0, -1):
        if ratios[index - 1] >= 1.0 > ratios[index]:
            fraction = (ratios[index - 1] - 1.0) / (ratios[index - 1] - ratios[index])
            full = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
            break
    if full is None:
        return None, float(ratios.min())
    limit = share * full
    kept = list(ratios[levels <= limit])
    if limit > levels[0]:
        kept.append(float(np.interp(limit, levels, ratios)))
    return float(full), float(min(kept))


def window_frequency(edges, start, stop):
    """Mean frequency over the whole half periods inside start to stop, or None."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        return None
    return (inside.size - 1) / (2.0 * (inside[-1] - inside[0]))


def settle_time(edges, step, end, read=3e-9, window=1e-9, tolerance=1e-3):
    """Time after step until the frequency in windows of window stays within tolerance of its value
    over the last read before end, and whether the run settled at all.

    A run whose last two read windows differ by more than the tolerance, or whose last window
    before the read is still outside it, has not settled, and gives the whole segment."""
    final = window_frequency(edges, end - read, end)
    before = window_frequency(edges, end - 2 * read, end - read)
    if final is None or before is None:
        return None, False
    if abs(before / final - 1.0) > tolerance:
        return end - step, False
    last = step
    start = step
    while start + window <= end - read + 1e-15:
        value = window_frequency(edges, start, start + window)
        if value is None or abs(value / final - 1.0) > tolerance:
            last = start + window
        start += window
    if last > start - window:
        return end - step, False
    return last - step, True


def spread_pct(frequencies):
    values = measure._vector(frequencies, "frequencies", 1)
    return float((values.max() - values.min()) / values.mean() * 100.0)
