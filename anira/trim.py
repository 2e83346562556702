import importlib
import math
from dataclasses import dataclass

RESET_CODE = 32
CODE_MIN = 0
CODE_MAX = 63
READING_MIN = 0.8  # volts, anything outside is a broken reading
READING_MAX = 1.4
PREDICTION_STEPS = 1.5  # allowed miss of the first trimmed reading, in steps
READ_MARGIN = 0.5e-3  # volts of meter and settling error allowed on the last reading


class TrimError(Exception):
    pass


@dataclass
class Calibration:
    vmagic: float
    step: float
    d: float

    def __post_init__(self):
        for name in ("vmagic", "step", "d"):
            value = float(getattr(self, name))
            if not math.isfinite(value):
                raise ValueError(f"calibration {name} = {value} is not finite")
            setattr(self, name, value)
        if not READING_MIN <= self.vmagic <= READING_MAX:
            raise ValueError(f"calibration vmagic = {self.vmagic} V is outside {READING_MIN} to {READING_MAX} V")
        if self.step <= 0:
            raise ValueError(f"calibration step = {self.step} V must be positive")
        if self.d == 0:
            raise ValueError("calibration d must not be zero")

    @classmethod
    def from_magic(cls):
        try:
            magic = importlib.import_module("anira.magic")
        except ModuleNotFoundError as error:
            if error.name != "anira.magic":
                raise
            raise ImportError("anira/magic.py is missing, run make magic to generate it") from error
        missing = [name for name in ("VMAGIC", "STEP", "D") if not hasattr(magic, name)]
        if missing:
            raise ImportError(f"anira/magic.py does not define {', '.join(missing)}, rerun make magic")
        return cls(vmagic=magic.VMAGIC, step=magic.STEP, d=magic.D)

    def step_at(self, v0):
        step = self.step * (1 + (v0 - self.vmagic) / self.d)
        if not step > 0:
            raise TrimError(f"step {step:.4g} V predicted at V0 = {v0:.5f} V is not positive")
        return step


@dataclass
class TrimResult:
    code: int
    readings: list
    error: float


def check_reading(label, value):
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"reading {label} = {value!r} is not a number") from None
    if not math.isfinite(volts):
        raise TrimError(f"reading {label} = {volts} is not finite")
    if not READING_MIN <= volts <= READING_MAX:
        raise TrimError(f"reading {label} = {volts:.5f} V is outside {READING_MIN} to {READING_MAX} V")
    return volts


def predict_code(v0, cal):
    """The nearest code on the scaled step, clamped to the range; the read-back judges a clamped one."""
    v0 = check_reading("V0", v0)
    step = cal.step_at(v0)
    code = RESET_CODE + math.floor((cal.vmagic - v0) / step + 0.5)
    return min(max(code, CODE_MIN), CODE_MAX)


def trim(read, write, cal):
    readings = []

    def measure(label):
        volts = check_reading(label, read())
        readings.append(volts)
        return volts

    # RESET CODE
    write(RESET_CODE)
    v0 = measure("V0")

    # PREDICTED CODE
    step = cal.step_at(v0)
    code = predict_code(v0, cal)
    write(code)
    v1 = measure("V1")
    expected = v0 + (code - RESET_CODE) * step
    if abs(v1 - expected) > PREDICTION_STEPS * step:
        raise TrimError(f"reading V1 = {v1:.5f} V at code {code} misses its prediction {expected:.5f} V "
                        f"by {abs(v1 - expected) / step:.2f} steps, more than {PREDICTION_STEPS}")

    # ONE-STEP CORRECTION
    # At either end of the range there is no code to move to, so the last reading alone decides.
    final = v1
    beyond = ""
    if abs(v1 - cal.vmagic) > step / 2:
        wanted = code + (1 if v1 < cal.vmagic else -1)
        if CODE_MIN <= wanted <= CODE_MAX:
            code = wanted
            write(code)
            final = measure("V2")
        else:
            beyond = f", and code {wanted} is outside {CODE_MIN} to {CODE_MAX}"

    # FINAL CHECK
    label = f"V{len(readings) - 1}"
    error = final - cal.vmagic
    if abs(error) > step / 2 + READ_MARGIN:
        raise TrimError(f"reading {label} = {final:.5f} V at code {code} is {error * 1e3:+.3f} mV from vmagic, "
                        f"more than {(step / 2 + READ_MARGIN) * 1e3:.3f} mV{beyond}")
    return TrimResult(code=code, readings=readings, error=error)
