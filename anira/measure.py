import math

import numpy as np


# INPUT CHECKS

def _vector(name, values, dtype=float):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value {array[bad[0]]} at index {bad[0]}")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} = {number} is not finite")
    return number


def _pair(x_name, x, y_name, y, y_dtype=float):
    x = _vector(x_name, x)
    y = _vector(y_name, y, y_dtype)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} values but {y_name} has {y.size}")
    return x, y


def _record(t, v):
    t, v = _pair("t", t, "v", v)
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not in increasing order")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


# TEMPERATURE DRIFT

def box_drift_ppm(temps_c, volts):
    temps, volts = _pair("temps_c", temps_c, "volts", volts)
    if np.unique(temps).size < 2:
        raise ValueError("box drift needs at least 2 distinct temperatures")
    nominal = volts.mean()
    if nominal <= 0:
        raise ValueError(f"mean of volts is {nominal:g} V, not positive")
    span = temps.max() - temps.min()
    return float((volts.max() - volts.min()) / (nominal * span) * 1e6)


# MAGIC VOLTAGE

def straight_slope(temps_c, volts):
    temps, volts = _pair("temps_c", temps_c, "volts", volts)
    if np.unique(temps).size < 2:
        raise ValueError("a slope needs at least 2 distinct temperatures")
    return float(np.polyfit(temps, volts, 1)[0])


def magic_point(codes, temps_c, sweeps, room_c=27.0):
    """The code whose straight-line slope is zero, and VREF at room temperature on it, both linear between codes."""
    codes = _vector("codes", codes)
    temps = _vector("temps_c", temps_c)
    room_c = _scalar("room_c", room_c)
    if sweeps is None or len(sweeps) != codes.size:
        raise ValueError(f"{codes.size} codes need as many sweeps")
    if codes.size < 2:
        raise ValueError("the flat code needs at least 2 codes")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes are not strictly increasing")
    if temps.size < 2 or np.any(np.diff(temps) <= 0):
        raise ValueError("temps_c is not strictly increasing")
    if not temps[0] <= room_c <= temps[-1]:
        raise ValueError(f"room_c = {room_c:g} C is outside the sweep, {temps[0]:g} to {temps[-1]:g} C")

    slopes = np.array([straight_slope(temps, volts) for volts in sweeps])
    rooms = np.array([np.interp(room_c, temps, _vector("volts", volts)) for volts in sweeps])
    if np.any(np.diff(slopes) <= 0):
        raise ValueError(f"the slope does not rise with the code: {slopes}")
    if not slopes[0] < 0 <= slopes[-1]:
        raise ValueError(f"the slope does not change sign from code {codes[0]:g} to {codes[-1]:g}: {slopes}")

    upper = int(np.flatnonzero(slopes >= 0)[0])
    fraction = -slopes[upper - 1] / (slopes[upper] - slopes[upper - 1])
    flat = codes[upper - 1] + fraction * (codes[upper] - codes[upper - 1])
    vmagic = rooms[upper - 1] + fraction * (rooms[upper] - rooms[upper - 1])
    return float(flat), float(vmagic)


# TRANSIENT FIGURES

def settle_time(t, v, final, tolerance, start=0.0):
    t, v = _record(t, v)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    start = _scalar("start", start)
    if final == 0:
        raise ValueError("final is zero, so the band final * (1 +/- tolerance) is empty")
    if tolerance <= 0:
        raise ValueError(f"tolerance = {tolerance:g} must be positive")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start = {start:g} s is outside the record, {t[0]:g} to {t[-1]:g} s")

    band = abs(final) * tolerance
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise ValueError(f"v never settles within {tolerance:g} of {final:g}, the last sample is {v[-1]:g}")
    if not outside.any():
        return 0.0

    # Interpolate to the band edge after the last sample outside it
    last = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(band, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    settled = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(settled - start, 0.0))


def peak_deviation(t, v, start):
    t, v = _record(t, v)
    start = _scalar("start", start)
    before = t < start
    if not before.any():
        raise ValueError(f"no samples before start = {start:g} s to take the reference level from")
    if before.all():
        raise ValueError(f"no samples at or after start = {start:g} s")
    reference = v[before].mean()
    return float(np.max(np.abs(v[~before] - reference)))


# LOOP GAIN

def _unity_crossing(freq, gain):
    freq, gain = _pair("freq", freq, "gain", gain, complex)
    if freq.size < 2:
        raise ValueError("freq needs at least 2 points")
    if np.any(freq <= 0):
        raise ValueError("freq must be positive")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq is not strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError(f"gain is zero at index {np.flatnonzero(magnitude == 0)[0]}")
    if magnitude[0] < 1:
        raise ValueError(f"|gain| = {magnitude[0]:.4g} at the first frequency {freq[0]:g} Hz is below 1")

    # A loop gain of the wrong sign would still give a margin, only a meaningless one
    if gain[0].real <= 0:
        raise ValueError(f"gain at the first frequency {freq[0]:g} Hz has phase "
                         f"{np.degrees(np.angle(gain[0])):.1f} deg, not near positive real")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ValueError(f"|gain| never reaches 1 up to {freq[-1]:g} Hz")
    k = below[0]
    phase = np.unwrap(np.angle(gain[:k + 1]))
    if k == 0:
        return float(freq[0]), float(phase[0])

    # Log-log magnitude and log-frequency phase between the two points around the crossing
    log_magnitude = np.log(magnitude[k - 1:k + 1])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    log_freq = np.log(freq[k - 1:k + 1])
    crossing = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    angle = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return crossing, float(angle)


def phase_margin(freq, gain):
    _, angle = _unity_crossing(freq, gain)
    return 180.0 + math.degrees(angle)


def unity_gain_frequency(freq, gain):
    crossing, _ = _unity_crossing(freq, gain)
    return crossing
