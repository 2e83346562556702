#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anira.ngspice import PROCESS, ROOT, Reference, kit_setup, q1_cells  # noqa: E402
from anira.trim import RESET_CODE, Calibration, TrimError, trim  # noqa: E402

BUILD = ROOT / "build" / "reach"
OFFSETS = (-0.086, 0.086)  # V0 less vmagic, a millivolt past the reach that the design must have
TOLERANCE = 1e-3  # the found V0 lies this close to its offset or beyond it
SEARCHES = 6  # area updates allowed per part
SLOPE = 0.203  # V0 falls by about this times ln(area), from the typical sweep's Q1 areas
WORKERS = int(os.environ.get("REACH_JOBS", "4"))


def reset_reading(corner, area):
    folder = BUILD / corner / f"q1_{area:.5f}"
    reference = Reference(BUILD / corner / "header.spice", q1_cells(folder, area), folder)
    reference.write(RESET_CODE)
    return reference, reference.read()


def part(corner, offset, calibration):
    """A part of this corner whose Q1 area puts V0 at vmagic + offset, and its trim."""
    target = calibration.vmagic + offset
    aim = target + math.copysign(TOLERANCE / 2, offset)
    area = 1.0
    for _ in range(SEARCHES):
        reference, v0 = reset_reading(corner, area)
        miss = v0 - target
        if abs(miss) <= TOLERANCE and miss * offset >= 0:
            break
        area *= math.exp((v0 - aim) / SLOPE)
    else:
        return corner, offset, area, v0, f"V0 = {v0:.5f} V is not near {target:.5f} V after {SEARCHES} areas"
    try:
        result = trim(reference.read, reference.write, calibration)
    except TrimError as error:
        return corner, offset, area, v0, f"trim failed: {error}"
    return corner, offset, area, v0, f"code {result.code}, {result.error * 1e3:+.3f} mV"


def main():
    calibration = Calibration.from_magic()
    for corner in PROCESS:
        kit_setup(BUILD / corner, corner=corner)
    cases = [(corner, offset) for corner in PROCESS for offset in OFFSETS]
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda case: part(*case, calibration), cases))

    print(f"vmagic {calibration.vmagic:.6f} V, step {calibration.step * 1e3:.4f} mV, D {calibration.d:.4f} V")
    print("corner  V0 - vmagic  Q1 area  trim")
    failed = 0
    for corner, offset, area, v0, outcome in rows:
        print(f"{corner:6s}  {(v0 - calibration.vmagic) * 1e3:+8.2f} mV  {area:7.4f}  {outcome}")
        failed += not outcome.startswith("code")
    if failed:
        sys.exit(f"{failed} of {len(rows)} parts did not trim")


if __name__ == "__main__":
    main()
