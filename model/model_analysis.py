import math

import numpy as np

# no fractional tone of the 200 kHz channel raster lies below 400 kHz at the oscillator
SPUR_FLOOR_HZ = 200e3

# frequency windows as long as the loop bench's, because the fractional residue moves shorter
# windows by several ppm in lock
WINDOW_CYCLES = 64


def _samples(values, name, least=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def spur_dbc(phase_s, f_ref_hz, f_vco_hz):
    """Largest tone of the oscillator's excess phase (s, one sample a reference cycle), in dBc.

    The record is detrended and Hann-windowed; tones below SPUR_FLOOR_HZ are left out. Returns
    the level and the tone's frequency."""
    phase = _samples(phase_s, "phase record", 64)
    if f_ref_hz <= 0 or f_vco_hz <= 0:
        raise ValueError("frequencies must be positive")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(phase.size)
    spectrum = np.abs(np.fft.rfft(phase * window)) * 2.0 / window.sum()
    frequency = np.fft.rfftfreq(phase.size, 1.0 / f_ref_hz)
    usable = frequency >= SPUR_FLOOR_HZ
    if not np.any(usable):
        raise ValueError("the record is too short to resolve the spur floor")
    worst = np.argmax(np.where(usable, spectrum, -1.0))
    amplitude = spectrum[worst]
    if amplitude <= 0:
        return -300.0, float(frequency[worst])
    return 20.0 * math.log10(math.pi * f_vco_hz * amplitude), float(frequency[worst])


def tuning(params_records, band, vctrl):
    """Frequency and slope of a band's tuning curve at vctrl, as the model interpolates it."""
    v = np.asarray(params_records[f"band{band}_vctrl_v"])
    f = np.asarray(params_records[f"band{band}_freq_hz"])
    if v.size == 0:
        return 0.0, 0.0
    if vctrl <= v[0]:
        return float(f[0]), 0.0
    if vctrl >= v[-1]:
        return float(f[-1]), 0.0
    segment = min(int(np.searchsorted(v, vctrl, side="right")) - 1, v.size - 2)
    slope = (f[segment + 1] - f[segment]) / (v[segment + 1] - v[segment])
    return float(f[segment] + slope * (vctrl - v[segment])), float(slope)


def pump_current(params_records, scale, vctrl):
    """Mean of the up and dn currents of a scale at vctrl."""
    v = params_records["pump_vctrl_v"]
    up = np.interp(vctrl, v, params_records[f"pump_up{scale}_a"])
    dn = np.interp(vctrl, v, params_records[f"pump_dn{scale}_a"])
    return 0.5 * float(up + dn)


def open_loop(frequency_hz, i_cp, kvco_hz_per_v, ratio, r, c1, c2, delay_s=0.0):
    """Loop gain of the charge-pump PLL at frequency_hz (array), with an optional sampling delay."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series = c1 * c2 / (c1 + c2) if c2 > 0 else 0.0
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series))
    return i_cp * kvco_hz_per_v * impedance / (ratio * s) * np.exp(-s * delay_s)


def closed_loop(i_cp, kvco_hz_per_v, ratio, r, c1, c2, delay_s=0.0):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the reference-to-output response."""
    if min(i_cp, kvco_hz_per_v, ratio, r, c1) <= 0 or c2 < 0:
        raise ValueError("loop parameters must be positive")
    grid = np.logspace(3, 9, 6001)
    gain = open_loop(grid, i_cp, kvco_hz_per_v, ratio, r, c1, c2, delay_s)
    magnitude = np.abs(gain / (1 + gain))
    peaking = 20 * math.log10(max(1.0, float(magnitude.max())))
    below = np.flatnonzero(magnitude < 1 / math.sqrt(2))
    below = below[below > np.argmax(magnitude)]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB within 1 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        value = open_loop(middle, i_cp, kvco_hz_per_v, ratio, r, c1, c2, delay_s)
        if abs(value / (1 + value)) >= 1 / math.sqrt(2):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high), peaking


def slowest_time_constant(i_cp, kvco_hz_per_v, ratio, r, c1, c2):
    """Time constant (s) of the slowest closed-loop pole, with no sampling delay."""
    if min(i_cp, kvco_hz_per_v, ratio, r, c1) <= 0 or c2 < 0:
        raise ValueError("loop parameters must be positive")
    series = c1 * c2 / (c1 + c2)
    total = c1 + c2
    poles = np.roots([ratio * total * r * series, ratio * total, i_cp * kvco_hz_per_v * r * c1,
                      i_cp * kvco_hz_per_v])
    if np.any(poles.real >= 0):
        raise ValueError("the closed loop is unstable")
    return float(1.0 / np.min(-poles.real))


def relock_time(phase_s, f_ref_hz, limit_ppm=5.0, window=WINDOW_CYCLES):
    """Time from the first sample to the end of the first window of cycles after which every
    window's mean frequency lies within limit_ppm; None when the record never settles."""
    phase = _samples(phase_s, "relock record", window + 1)
    period = 1.0 / f_ref_hz
    error = np.abs(phase[window:] - phase[:-window]) / (window * period) * 1e6
    bad = np.flatnonzero(error > limit_ppm)
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first >= error.size:
        return None
    return (first + window) * period


def settle_index(values, tolerance, tail):
    """Index after which values stay within tolerance of the mean of their last tail samples."""
    values = _samples(values, "trajectory", tail + 1)
    final = values[-tail:].mean()
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def peak_to_peak(values):
    values = _samples(values, "record")
    return float(values.max() - values.min())
