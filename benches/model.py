#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anira import model  # noqa: E402
from anira.ngspice import Reference, SimulationError  # noqa: E402
from anira.trim import Calibration, TrimError, trim  # noqa: E402

reference = Reference.from_signoff()
folder = Path(os.environ["SIGNOFF_DIR"])
supply = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
digital = float(os.environ["SIGNOFF_VDDD"])

# FIT AT THIS CORNER
try:
    params, figures = model.characterise(reference, folder, supply, temp)
except (SimulationError, model.FitError) as error:
    sys.exit(f"model fit failed: {error}")

# TRANSISTORS, TRIMMED AS PRODUCTION TRIMS THEM
try:
    result = trim(reference.read, reference.write, Calibration.from_magic())
    temps, volts = reference.sweep_temperature(-40, 125, 5, supply)
except (TrimError, SimulationError) as error:
    sys.exit(f"transistor run failed: {error}")

# MODEL AT THE SAME CODE
try:
    osdi = model.compile_model(folder)
    model_temps, rows = model.sweep_model(osdi, [(params, result.code)], supply, digital, folder, "model")
    if list(model_temps) != [float(value) for value in temps]:
        raise model.FitError("the model sweep's temperatures differ from the transistors'")
    error_mv = model.worst_difference(volts, rows[0]) * 1e3

    # supply transfer at both ends of the code, and code 32 between them, into the harness's 10 pF
    freqs, responses = model.model_supply(osdi, params, supply, digital, folder, codes=model.SUPPLY_CODES)
    supply_error = {}
    for code, response in zip(model.SUPPLY_CODES, responses):
        scale, columns = model.read_columns(folder / f"supply_{code}.txt", 2)
        if not np.allclose(scale, freqs):
            raise model.FitError(f"the model's supply run has other frequencies than the transistors' at code {code}")
        supply_error[code] = model.worst_db(freqs, response, columns[:, 0] + 1j * columns[:, 1])
except (SimulationError, model.FitError) as error:
    sys.exit(f"model run failed: {error}")

(folder / "fit.model").write_text(model.model_card("anira_fit", params) + "\n")
print(f"error_mv = {error_mv:.4f}")
print(f"psrr_error_db = {max(supply_error[0], supply_error[63]):.3f}")
print(f"psrr_error32_db = {supply_error[32]:.3f}")
print(f"code = {result.code}")
print(f"nf = {params['NF']:.5f}")
print(f"r1_kohm = {params['R1'] / 1e3:.4f}")
for name, value in figures.items():
    print(f"{name} = {value:.4g}")
