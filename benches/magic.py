#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anira.measure import magic_point, straight_slope  # noqa: E402
from anira.ngspice import Reference, SimulationError  # noqa: E402
from anira.trim import RESET_CODE, Calibration  # noqa: E402

FIRST, LAST = 24, 40  # the codes of make magic's sweep
TEMPS = (-40, 125, 5)
SUPPLY = 3.3
SEARCHES = 4

# The magic voltage is defined by the typical sweep, so another corner's figure would mean nothing
corner = os.environ.get("SIGNOFF_CORNER")
if corner != "tt":
    sys.exit(f"the magic voltage is defined at the typical corner, not at {corner!r}")

reference = Reference.from_signoff()
calibration = Calibration.from_magic()
swept = {}


def slope(code):
    if code not in swept:
        reference.write(code)
        swept[code] = reference.sweep_temperature(*TEMPS, supply=SUPPLY)
    return straight_slope(*swept[code])


# FLAT CODE
# Two neighbouring codes, moved along the secant of their slopes until the slope changes sign between them
low = RESET_CODE
try:
    for _ in range(SEARCHES):
        below, above = slope(low), slope(low + 1)
        if below < 0 <= above:
            break
        if above <= below:
            sys.exit(f"the slope falls from code {low} to {low + 1}: {below * 1e6:.3f} to {above * 1e6:.3f} uV/C")
        tried = low
        low = min(max(math.floor(low - below / (above - below)), FIRST), LAST - 1)
    else:
        sys.exit(f"no sign change of the slope between neighbouring codes {FIRST} to {LAST} "
                 f"after {SEARCHES} pairs, the last codes {tried} and {tried + 1}")
    flat, vmagic = magic_point([low, low + 1], swept[low][0], [swept[low][1], swept[low + 1][1]])
except SimulationError as error:
    sys.exit(f"temperature sweep failed: {error}")
except ValueError as error:
    sys.exit(f"no magic voltage: {error}")

print(f"calibration_error_mv = {(calibration.vmagic - vmagic) * 1e3:.4f}")
print(f"vmagic_v = {vmagic:.6f}")
print(f"flat_code = {flat:.3f}")
print(f"sweeps = {len(swept)}")
