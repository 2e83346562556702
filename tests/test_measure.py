import math

import numpy as np
import pytest

from anira.measure import (box_drift_ppm, magic_point, peak_deviation, phase_margin, settle_time, straight_slope,
                           unity_gain_frequency)

TEMPS = np.linspace(-40.0, 125.0, 67)  # 2.5 C steps, centre 42.5 C on the grid


# BOX DRIFT

def test_box_drift_parabola():
    volts = 1.2 - 5e-7 * (TEMPS - 42.5) ** 2
    # Sum of k^2 over -33..33 times 2.5^2 / 67 gives the mean square offset 2337.5
    nominal = 1.2 - 5e-7 * 2337.5
    expected = 5e-7 * 82.5 ** 2 / (nominal * 165.0) * 1e6
    assert expected == pytest.approx(17.2043, abs=1e-4)
    assert box_drift_ppm(TEMPS, volts) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slope", [24e-6, -24e-6])
@pytest.mark.parametrize("order", [1, -1])
def test_box_drift_linear_both_signs_and_orders(slope, order):
    volts = 1.2 + slope * (TEMPS - 42.5)
    assert box_drift_ppm(TEMPS[::order], volts[::order]) == pytest.approx(20.0, rel=1e-9)


def test_box_drift_unsorted():
    order = np.random.default_rng(7).permutation(TEMPS.size)
    volts = 1.2 + 24e-6 * (TEMPS - 42.5)
    assert box_drift_ppm(TEMPS[order], volts[order]) == pytest.approx(20.0, rel=1e-9)


def test_box_drift_two_points():
    assert box_drift_ppm([-40, 125], [1.2, 1.2033]) == pytest.approx(0.0033 / (1.20165 * 165) * 1e6)


@pytest.mark.parametrize("temps, volts, message", [
    (None, [1.2, 1.2], r"temps_c is missing"),
    ([27, 85], None, r"volts is missing"),
    ([], [], r"temps_c is empty"),
    ([27, 85], [1.2], r"temps_c has 2 values but volts has 1"),
    ([27, 85], [1.2, math.nan], r"volts has a non-finite value nan at index 1"),
    ([27, math.inf], [1.2, 1.2], r"temps_c has a non-finite value inf"),
    ([27, 85], ["1.2", "abc"], r"volts is not numeric"),
    ([27, 27, 27], [1.2, 1.21, 1.22], r"at least 2 distinct temperatures"),
    ([27], [1.2], r"at least 2 distinct temperatures"),
    ([[27, 85]], [[1.2, 1.2]], r"one-dimensional"),
    ([27, 85], [0.0, 0.0], r"not positive"),
])
def test_box_drift_bad_input(temps, volts, message):
    with pytest.raises(ValueError, match=message):
        box_drift_ppm(temps, volts)


# MAGIC VOLTAGE

GRID = np.arange(-40.0, 126.0, 5.0)  # the sweep's 5 C steps


def family(codes, flat=32.4, room=1.0433, step=3.5e-3, per_code=11.7e-6, curvature=0.0):
    """VREF rising by step a code, with a slope that rises by per_code a code and is zero at flat."""
    return [room + step * (code - flat) + per_code * (code - flat) * (GRID - 27) + curvature * (GRID - 42.5) ** 2
            for code in codes]


def test_straight_slope_of_a_line():
    assert straight_slope(GRID, 1.04 - 3e-6 * GRID) == pytest.approx(-3e-6, rel=1e-9)


def test_magic_point_between_two_codes():
    flat, vmagic = magic_point([32, 33], GRID, family([32, 33]))
    assert flat == pytest.approx(32.4, abs=1e-9)
    assert vmagic == pytest.approx(1.0433, abs=1e-9)


@pytest.mark.parametrize("flat", [24.3, 31.65, 32.48, 39.9])
def test_magic_point_over_the_whole_range(flat):
    codes = list(range(24, 41))
    found, vmagic = magic_point(codes, GRID, family(codes, flat=flat))
    assert found == pytest.approx(flat, abs=1e-9)
    assert vmagic == pytest.approx(1.0433, abs=1e-9)


def test_magic_point_is_the_interpolated_sweep():
    # The curvature is symmetric about the sweep's centre, so it leaves the slopes and only lifts room values
    codes = list(range(24, 41))
    sweeps = family(codes, curvature=-4e-7)
    slopes = [np.polyfit(GRID, volts, 1)[0] for volts in sweeps]
    room = [np.interp(27, GRID, volts) for volts in sweeps]
    expected = np.interp(np.interp(0, slopes, codes), codes, room)
    flat, vmagic = magic_point(codes, GRID, sweeps)
    assert flat == pytest.approx(32.4, abs=1e-9)
    assert vmagic == pytest.approx(expected, abs=1e-12)
    # 27 C lies 0.4 of the way from 25 to 30 C, where the parabola's offsets are 17.5 and 12.5 squared
    assert vmagic == pytest.approx(1.0433 - 4e-7 * (0.6 * 17.5 ** 2 + 0.4 * 12.5 ** 2), abs=1e-12)


def test_magic_point_picks_the_sign_change():
    # A quarter code to either side must move the answer by a quarter step
    low, _ = magic_point([31, 32, 33, 34], GRID, family([31, 32, 33, 34], flat=32.15))
    high, _ = magic_point([31, 32, 33, 34], GRID, family([31, 32, 33, 34], flat=32.65))
    assert (low, high) == (pytest.approx(32.15, abs=1e-9), pytest.approx(32.65, abs=1e-9))


@pytest.mark.parametrize("codes, temps, sweeps, message", [
    ([32, 33], GRID, family([34, 35]), r"does not change sign"),
    ([32, 33], GRID, family([30, 31]), r"does not change sign"),
    ([33, 32], GRID, family([33, 32]), r"codes are not strictly increasing"),
    ([32, 33], GRID, family([32, 33], per_code=-11.7e-6), r"does not rise with the code"),
    ([32, 33], GRID, family([32]), r"2 codes need as many sweeps"),
    ([32, 33], GRID, None, r"2 codes need as many sweeps"),
    ([32], GRID, family([32]), r"at least 2 codes"),
    ([32, 33], GRID[::-1], family([32, 33]), r"temps_c is not strictly increasing"),
    ([32, 33], GRID + 80, family([32, 33]), r"room_c = 27 C is outside the sweep"),
    ([32, 33], GRID, [family([32])[0], family([33])[0][:-1]], r"temps_c has 34 values but volts has 33"),
    ([32, 33], GRID, [family([32])[0], np.where(GRID == 80, np.nan, family([33])[0])], r"volts has a non-finite"),
    ([32, 33], GRID, [family([32])[0], ["x"] * GRID.size], r"volts is not numeric"),
])
def test_magic_point_bad_input(codes, temps, sweeps, message):
    with pytest.raises(ValueError, match=message):
        magic_point(codes, temps, sweeps)


# SETTLING

TIME = np.arange(20001) * 1e-9
TAU = 1e-6
RAMP = 2e-6


def rising():
    return np.where(TIME < RAMP, 0.0, 1.2 * (1 - np.exp(-(TIME - RAMP) / TAU)))


def test_settle_exponential_from_start():
    assert settle_time(TIME, rising(), 1.2, 1e-3, start=RAMP) == pytest.approx(TAU * math.log(1000), abs=1e-9)


def test_settle_exponential_from_zero():
    assert settle_time(TIME, rising(), 1.2, 1e-3) == pytest.approx(RAMP + TAU * math.log(1000), abs=1e-9)


def test_settle_from_above():
    v = np.where(TIME < RAMP, 1.8, 1.2 * (1 + 0.5 * np.exp(-(TIME - RAMP) / TAU)))
    assert settle_time(TIME, v, 1.2, 1e-3, start=RAMP) == pytest.approx(TAU * math.log(500), abs=1e-9)


def test_settle_after_a_late_glitch():
    v = np.full(TIME.size, 1.2)
    v[5000:6001] = 1.25
    assert settle_time(TIME, v, 1.2, 1e-3) == pytest.approx(6e-6, abs=2e-9)


def test_settle_already_settled():
    v = np.full(TIME.size, 1.2)
    v[:100] = 0.0
    assert settle_time(TIME, v, 1.2, 1e-3, start=1e-6) == 0.0


def test_settle_negative_final():
    v = -rising()
    assert settle_time(TIME, v, -1.2, 1e-3, start=RAMP) == pytest.approx(TAU * math.log(1000), abs=1e-9)


@pytest.mark.parametrize("v, final, tolerance, start, message", [
    (lambda: rising() * 0.99, 1.2, 1e-3, 0.0, r"never settles"),
    (lambda: np.append(rising()[:-1], 1.0), 1.2, 1e-3, 0.0, r"never settles .* last sample is 1"),
    (rising, 0.0, 1e-3, 0.0, r"final is zero"),
    (rising, 1.2, 0.0, 0.0, r"tolerance = 0 must be positive"),
    (rising, 1.2, -1e-3, 0.0, r"tolerance = -0\.001 must be positive"),
    (rising, math.nan, 1e-3, 0.0, r"final = nan is not finite"),
    (rising, "abc", 1e-3, 0.0, r"final = 'abc' is not a number"),
    (rising, 1.2, None, 0.0, r"tolerance is missing"),
    (rising, 1.2, 1e-3, 25e-6, r"start = 2\.5e-05 s is outside the record"),
    (rising, 1.2, 1e-3, -1e-6, r"start = -1e-06 s is outside the record"),
    (lambda: rising()[:-1], 1.2, 1e-3, 0.0, r"t has 20001 values but v has 20000"),
    (lambda: np.append(rising()[:-1], math.nan), 1.2, 1e-3, 0.0, r"v has a non-finite value"),
])
def test_settle_bad_input(v, final, tolerance, start, message):
    with pytest.raises(ValueError, match=message):
        settle_time(TIME, v(), final, tolerance, start=start)


def test_settle_time_out_of_order():
    with pytest.raises(ValueError, match=r"t is not in increasing order"):
        settle_time(TIME[::-1], rising(), 1.2, 1e-3)


# PEAK DEVIATION

SAMPLE = np.arange(10001)
STEP_TIME = SAMPLE * 1e-9
START = 1999.5e-9  # between samples, so exactly 2000 lie before it


def ripple(positive, negative):
    wave = np.sin(2 * np.pi * 1e6 * (STEP_TIME - 2e-6))
    after = 1.2 + np.where(wave > 0, positive * wave, negative * wave)
    return np.where(SAMPLE < 2000, 1.2, after)


def test_peak_of_a_sine():
    assert peak_deviation(STEP_TIME, ripple(5e-3, 5e-3), START) == pytest.approx(5e-3, rel=1e-9)


@pytest.mark.parametrize("positive, negative", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_peak_picks_the_larger_side(positive, negative):
    assert peak_deviation(STEP_TIME, ripple(positive, negative), START) == pytest.approx(7e-3, rel=1e-9)


def test_peak_reference_is_the_mean_before_start():
    v = ripple(5e-3, 5e-3)
    v[:2000] += np.where(SAMPLE[:2000] % 2 == 0, 1e-3, -1e-3)
    assert peak_deviation(STEP_TIME, v, START) == pytest.approx(5e-3, rel=1e-9)


def test_peak_of_a_level_shift():
    v = np.where(SAMPLE < 2000, 1.2, 1.19)
    assert peak_deviation(STEP_TIME, v, START) == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("t, v, start, message", [
    (STEP_TIME, ripple(5e-3, 5e-3), 0.0, r"no samples before start"),
    (STEP_TIME, ripple(5e-3, 5e-3), -1e-6, r"no samples before start"),
    (STEP_TIME, ripple(5e-3, 5e-3), 20e-6, r"no samples at or after start"),
    (STEP_TIME, ripple(5e-3, 5e-3), math.nan, r"start = nan is not finite"),
    (STEP_TIME, ripple(5e-3, 5e-3)[:-1], START, r"t has 10001 values but v has 10000"),
    (None, ripple(5e-3, 5e-3), START, r"t is missing"),
    ([], [], START, r"t is empty"),
    ([0.0, 1.0, "x"], [1.2, 1.2, 1.2], 0.5, r"t is not numeric"),
    ([0.0, 2.0, 1.0], [1.2, 1.2, 1.2], 0.5, r"t is not in increasing order"),
    ([1.0, 1.0], [1.2, 1.2], 0.5, r"t spans no time"),
])
def test_peak_bad_input(t, v, start, message):
    with pytest.raises(ValueError, match=message):
        peak_deviation(t, v, start)


# PHASE MARGIN

FREQ = np.logspace(0, 8, 401)  # 50 points a decade
S = 1j * FREQ


def test_one_pole():
    gain = 1000 / (1 + S / 300)
    crossing = 300 * math.sqrt(1000 ** 2 - 1)
    expected = 180 - math.degrees(math.atan(crossing / 300))
    assert expected == pytest.approx(90.0573, abs=1e-4)
    assert phase_margin(FREQ, gain) == pytest.approx(expected, abs=0.02)
    assert unity_gain_frequency(FREQ, gain) == pytest.approx(crossing, rel=2e-3)


def test_two_poles():
    # The second pole is placed so that it adds exactly 30 deg at a 300 kHz crossing
    p1 = 100.0
    crossing = 3e5
    p2 = crossing / math.tan(math.radians(30))
    dc = abs((1 + 1j * crossing / p1) * (1 + 1j * crossing / p2))
    gain = dc / ((1 + S / p1) * (1 + S / p2))
    expected = 180 - math.degrees(math.atan(crossing / p1)) - 30
    assert expected == pytest.approx(60.019, abs=1e-3)
    assert phase_margin(FREQ, gain) == pytest.approx(expected, abs=0.05)
    assert unity_gain_frequency(FREQ, gain) == pytest.approx(crossing, rel=1e-3)


def test_three_poles_unstable():
    # |T| = 1 where 1 + (f/p)^2 = 16, after the phase has passed -180 deg
    pole = 1e4
    gain = 64 / (1 + S / pole) ** 3
    expected = 180 - 3 * math.degrees(math.atan(math.sqrt(15)))
    assert expected == pytest.approx(-46.57, abs=0.01)
    assert phase_margin(FREQ, gain) == pytest.approx(expected, abs=0.05)
    assert unity_gain_frequency(FREQ, gain) == pytest.approx(pole * math.sqrt(15), rel=1e-3)


def test_first_crossing_is_taken():
    decade = np.linspace(0, 6, 61)
    log_magnitude = np.where(decade <= 2, 1 - decade,
                             np.where(decade <= 3, -1 + 2 * (decade - 2), 1 - (decade - 3)))
    phase = np.where(decade <= 2, -90.0, -170.0)
    gain = 10 ** log_magnitude * np.exp(1j * np.radians(phase))
    assert phase_margin(10 ** decade, gain) == pytest.approx(90.0, abs=1e-9)
    assert unity_gain_frequency(10 ** decade, gain) == pytest.approx(10.0, rel=1e-9)


def test_crossing_on_the_first_point():
    gain = np.array([1.0, 0.5, 0.25]) * np.exp(-1j * np.radians([30, 60, 90]))
    assert phase_margin([1.0, 10.0, 100.0], gain) == pytest.approx(150.0, abs=1e-9)


@pytest.mark.parametrize("freq, gain, message", [
    (FREQ, -1000 / (1 + S / 300), r"not near positive real"),
    (FREQ, 0.5 / (1 + S / 300), r"\|gain\| = 0\.5 at the first frequency 1 Hz is below 1"),
    (FREQ, 1e9 / (1 + S / 300), r"\|gain\| never reaches 1 up to 1e\+08 Hz"),
    (FREQ[:-1], 1000 / (1 + S / 300), r"freq has 400 values but gain has 401"),
    (FREQ, np.where(FREQ > 1e3, np.nan, 1000 / (1 + S / 300)), r"gain has a non-finite value"),
    (FREQ[::-1], 1000 / (1 + S / 300), r"freq is not strictly increasing"),
    (np.r_[0.0, FREQ[1:]], 1000 / (1 + S / 300), r"freq must be positive"),
    ([1.0], [1000.0], r"freq needs at least 2 points"),
    (FREQ, None, r"gain is missing"),
    (FREQ, ["abc"] * FREQ.size, r"gain is not numeric"),
    ([1.0, 10.0, 100.0], [10.0, 0.0, 0.1], r"gain is zero at index 1"),
])
def test_phase_margin_bad_input(freq, gain, message):
    with pytest.raises(ValueError, match=message):
        phase_margin(freq, gain)
    with pytest.raises(ValueError, match=message):
        unity_gain_frequency(freq, gain)
