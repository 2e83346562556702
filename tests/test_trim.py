import math
import sys
import types

import pytest

from anira.trim import Calibration, TrimError, predict_code, trim

VMAGIC = 1.0520
STEP = 2.62e-3
D = 0.42
CAL = Calibration(vmagic=VMAGIC, step=STEP, d=D)


# TEST CHIPS

class Chip:
    def __init__(self, curve):
        self.curve = curve
        self.code = None
        self.writes = []

    def write(self, code):
        assert type(code) is int
        self.writes.append(code)
        self.code = code

    def read(self):
        return self.curve(self.code)


class ScriptedChip(Chip):
    def __init__(self, readings):
        super().__init__(None)
        self.pending = list(readings)

    def read(self):
        return self.pending.pop(0)


def fixed_step(v0, step):
    return Chip(lambda code: v0 + (code - 32) * step)


def tracking_step(v0):
    step = STEP * (1 + (v0 - VMAGIC) / D)
    return fixed_step(v0, step)


def v0_for_code(code):
    # Reset reading whose tracking-step prediction lands exactly on code
    steps = code - 32
    return VMAGIC - steps * STEP / (1 + steps * STEP / D)


def run(chip):
    return trim(chip.read, chip.write, CAL)


# PREDICTION AND TRANSFER CURVES

def test_fixed_step_without_correction():
    chip = fixed_step(1.0450, STEP)
    result = run(chip)
    assert chip.writes == [32, 35]
    assert result.code == 35
    assert result.readings == pytest.approx([1.0450, 1.05286], abs=1e-9)
    assert result.error == pytest.approx(0.86e-3, abs=1e-9)


@pytest.mark.parametrize("v0, code, error", [
    (1.0100, 50, 0.444e-3),
    (1.0900, 19, 0.858e-3),
])
def test_tracking_step(v0, code, error):
    chip = tracking_step(v0)
    result = run(chip)
    assert chip.writes == [32, code]
    assert result.code == code
    assert result.error == pytest.approx(error, abs=2e-6)


def test_half_step_rounds_up():
    # Binary-exact values put (vmagic - V0) / s at exactly 2.5, where round() would give 34
    cal = Calibration(vmagic=1.0, step=0.015625, d=0.0390625)
    assert predict_code(0.98046875, cal) == 35


def test_negative_offset_uses_floor():
    # (vmagic - V0) / s is -13.3 here, which truncation would turn into code 20
    assert predict_code(1.0900, CAL) == 19


def test_readings_as_strings():
    values = {32: "1.0450", 35: "1.05286"}
    chip = Chip(lambda code: values[code])
    result = run(chip)
    assert result.readings == [1.0450, 1.05286]
    assert all(type(value) is float for value in result.readings)


# ENDS OF THE TRIM RANGE

@pytest.mark.parametrize("code", [0, 1, 62, 63])
def test_codes_at_the_ends_are_reachable(code):
    chip = tracking_step(v0_for_code(code))
    result = run(chip)
    assert chip.writes == [32, code]
    assert result.code == code
    assert abs(result.error) < 1e-9


@pytest.mark.parametrize("code, end", [(-1, 0), (64, 63)])
def test_targets_beyond_the_ends_fail(code, end):
    # The prediction is clamped to the end, whose reading is a whole step off
    chip = tracking_step(v0_for_code(code))
    with pytest.raises(TrimError, match=rf"reading V1 = .* at code {end} is .* and code {code} is outside 0 to 63"):
        run(chip)
    assert chip.writes == [32, end]


@pytest.mark.parametrize("code, end", [(63.6, 63), (-0.6, 0)])
def test_clamped_prediction_trims_at_the_end(code, end):
    # The nearest code lies just past the end, and the end itself is within half a step plus the margin
    chip = tracking_step(v0_for_code(code))
    result = run(chip)
    assert chip.writes == [32, end]
    assert result.code == end
    step = CAL.step_at(result.readings[0])
    assert result.error == pytest.approx((end - code) * step, abs=1e-9)


def test_far_beyond_the_end_fails():
    chip = tracking_step(0.90)
    with pytest.raises(TrimError, match=r"reading V1 = .* at code 63 is -\d+\.\d+ mV .* code 64 is outside 0 to 63"):
        run(chip)
    assert chip.writes == [32, 63]


def test_correction_beyond_the_end_fails():
    # Code 0 is predicted, but the real steps are 3 % short, so V1 sits 3.1 mV high
    v0 = v0_for_code(0)
    step = CAL.step_at(v0) * 0.97
    chip = fixed_step(v0, step)
    with pytest.raises(TrimError, match=r"reading V1 = .* at code 0 is \+3\.\d+ mV .* code -1 is outside 0 to 63"):
        run(chip)
    assert chip.writes == [32, 0]


# REACH OF A 3.5 MV STEP
# V0 spreads by about 19 mV sigma, so the trim must reach 85 mV on either side of vmagic.

REACH_CAL = Calibration(vmagic=VMAGIC, step=3.5e-3, d=D)


def tracking_reach(v0):
    return fixed_step(v0, REACH_CAL.step_at(v0))


@pytest.mark.parametrize("offset, code", [(-85e-3, 62), (85e-3, 12)])
def test_reach_of_85_mv(offset, code):
    chip = tracking_reach(VMAGIC + offset)
    result = trim(chip.read, chip.write, REACH_CAL)
    assert result.code == code
    assert abs(result.error) <= REACH_CAL.step_at(VMAGIC + offset) / 2


@pytest.mark.parametrize("offset, end", [(-100e-3, 63), (160e-3, 0)])
def test_beyond_the_reach_fails(offset, end):
    chip = tracking_reach(VMAGIC + offset)
    with pytest.raises(TrimError, match=rf"reading V1 = .* at code {end} is "):
        trim(chip.read, chip.write, REACH_CAL)
    assert chip.writes == [32, end]


# ONE-STEP CORRECTION

def test_correction_down_reads_back():
    chip = fixed_step(1.0300, STEP)
    result = run(chip)
    assert chip.writes == [32, 41, 40]
    assert result.code == 40
    assert result.readings == pytest.approx([1.0300, 1.05358, 1.05096], abs=1e-9)
    assert result.error == pytest.approx(-1.04e-3, abs=1e-9)


def test_correction_up_reads_back():
    chip = fixed_step(1.0300, 2.3e-3)
    result = run(chip)
    assert chip.writes == [32, 41, 42]
    assert result.code == 42
    assert result.readings == pytest.approx([1.0300, 1.0507, 1.0530], abs=1e-9)
    assert result.error == pytest.approx(1.0e-3, abs=1e-9)


def test_correction_that_does_not_move_fails():
    chip = ScriptedChip([1.0300, 1.0500, 1.0500])
    with pytest.raises(TrimError, match=r"reading V2 = 1\.05000 V at code 42 is -2\.000 mV"):
        run(chip)
    assert chip.writes == [32, 41, 42]


# GARBLED READINGS

@pytest.mark.parametrize("readings, message", [
    (["abc"], r"reading V0 = 'abc' is not a number"),
    ([None], r"reading V0 = None is not a number"),
    ([1.0450, float("nan")], r"reading V1 = nan is not finite"),
    ([1.0450, "inf"], r"reading V1 = inf is not finite"),
    ([1.5], r"reading V0 = 1\.50000 V is outside 0\.8 to 1\.4 V"),
    ([0.7], r"reading V0 = 0\.70000 V is outside"),
    ([1.0300, 1.05358, 0.0], r"reading V2 = 0\.00000 V is outside"),
])
def test_garbled_readings_fail(readings, message):
    chip = ScriptedChip(readings)
    with pytest.raises(TrimError, match=message):
        run(chip)


@pytest.mark.parametrize("miss", [+1, -1])
def test_second_reading_far_from_prediction_fails(miss):
    step = CAL.step_at(1.0450)
    expected = 1.0450 + 3 * step
    chip = ScriptedChip([1.0450, expected + miss * 2 * step])
    with pytest.raises(TrimError, match=r"reading V1 = .* at code 35 misses its prediction .* by 2\.00 steps"):
        run(chip)


def test_second_reading_just_inside_prediction_passes_the_check():
    step = CAL.step_at(1.0450)
    expected = 1.0450 + 3 * step
    chip = ScriptedChip([1.0450, expected + 1.4 * step, expected + 0.4 * step])
    result = run(chip)
    assert chip.writes == [32, 35, 34]
    assert result.code == 34


# CALIBRATION

def test_from_magic(monkeypatch):
    magic = types.ModuleType("anira.magic")
    magic.VMAGIC, magic.STEP, magic.D = VMAGIC, STEP, D
    monkeypatch.setitem(sys.modules, "anira.magic", magic)
    assert Calibration.from_magic() == CAL


def test_from_magic_missing(monkeypatch):
    monkeypatch.setitem(sys.modules, "anira.magic", None)
    with pytest.raises(ImportError, match=r"anira/magic\.py is missing, run make magic"):
        Calibration.from_magic()


def test_from_magic_incomplete(monkeypatch):
    magic = types.ModuleType("anira.magic")
    magic.VMAGIC = VMAGIC
    monkeypatch.setitem(sys.modules, "anira.magic", magic)
    with pytest.raises(ImportError, match=r"does not define STEP, D"):
        Calibration.from_magic()


@pytest.mark.parametrize("values, message", [
    ((math.nan, STEP, D), r"vmagic = nan is not finite"),
    ((VMAGIC, 0.0, D), r"step = 0\.0 V must be positive"),
    ((VMAGIC, -STEP, D), r"step = .* must be positive"),
    ((VMAGIC, STEP, 0.0), r"d must not be zero"),
    ((2.0, STEP, D), r"vmagic = 2\.0 V is outside"),
])
def test_bad_calibration(values, message):
    with pytest.raises(ValueError, match=message):
        Calibration(*values)
