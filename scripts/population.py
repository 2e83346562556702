#!/usr/bin/env python3
import multiprocessing
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from anira import model  # noqa: E402
from anira.measure import box_drift_ppm  # noqa: E402
from anira.ngspice import CELLS, Reference, SimulationError, kit_setup, simulate  # noqa: E402
from anira.trim import Calibration, TrimError, trim  # noqa: E402

PARTS = 1000
WORKERS = 3                   # one corner each
BATCH = 250
SEEDS = range(1, 31)          # mismatch readings of the transistors at code 32, per corner, as the offset row
OFFSET_SIGMA = 0.161e-3       # amplifier offset, sigma of 100 samples at tt on the extracted core
DRIFT_LIMIT = 40              # ppm/C, the specification's drift row
EXTRACTED = ROOT / "build" / "extracted" / "bg_core.spice"
OUT = ROOT / "build" / "population"
DOC = ROOT / "doc" / "population.rst"


class Pending(Exception):
    pass


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "anira.limits.toml").read_text())
    return [(corner["name"], corner["vdd"], corner["temp"], corner["params"]["vddd"]) for corner in limits["corner"]]


def netlist(folder):
    """The extracted core beside the other blocks' schematics."""
    if not EXTRACTED.exists():
        sys.exit(f"{EXTRACTED} is missing; run signoff extract signoff/anira_core.toml bg_core")
    text = [EXTRACTED.read_text()] + [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS if cell != "bg_core"]
    path = folder / "cells.spice"
    path.write_text("\n".join(text))
    return path


def mismatch_header(folder, corner, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    header = kit_setup(folder, corner=corner)
    lines = []
    for line in header.read_text().splitlines():
        if line.startswith(".lib") and not line.split()[-1].startswith("dio"):
            line += "_mismatch"
        if line.startswith(".option seed="):
            line = line.replace("seed=1", f"seed={seed}")
        lines.append(line)
    path = folder / f"header_seed{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def spread(name, cells, params, osdi, folder):
    """Q1 area sigma that gives the model the V0 spread of the transistors' mismatch readings."""
    readings = []
    for seed in SEEDS:
        reference = Reference(mismatch_header(folder, name, seed), cells, folder / f"seed{seed}")
        reference.write(32)
        readings.append(reference.read(27, 3.3))
    sigma = float(np.std(readings, ddof=1))

    # model sensitivities at code 32, 27 C and 3.3 V
    probes = [{**params, "AREA1": 0.9}, {**params, "AREA1": 1.1},
              {**params, "VOS0": params["VOS0"] - OFFSET_SIGMA}, {**params, "VOS0": params["VOS0"] + OFFSET_SIGMA}]
    volts = read_batch(osdi, [(probe, 32) for probe in probes], folder, "sensitivity")
    per_area = (volts[1] - volts[0]) / 0.2
    from_offset = abs(volts[3] - volts[2]) / 2
    area_sigma = model.area_sigma(sigma, per_area, from_offset)
    return readings, sigma, area_sigma, from_offset


def read_batch(osdi, parts, folder, name):
    """VREF at 27 C and 3.3 V, as the tester reads it, for each (params, code)."""
    values = []
    for start in range(0, len(parts), BATCH):
        chunk = parts[start:start + BATCH]
        analysis = "dc temp 27 27 1\nwrdata {0}.txt {1}".format(
            f"{name}_{start}", " ".join(f"v(vref{index})" for index in range(len(chunk))))
        simulate(model.model_deck(osdi, chunk, 3.3, 1.2, analysis), folder, f"{name}_{start}")
        _, columns = model.read_columns(folder / f"{name}_{start}.txt", len(chunk))
        values += list(columns[0])
    return values


def trim_all(osdi, population, calibration, folder):
    """Production trim of every part. Readings are simulated in batches, round by round."""
    readings = {}
    for round_index in range(6):
        results, wanted = {}, {}
        for index, params in enumerate(population):
            state = {}

            def write(code, state=state):
                state["code"] = code

            def read(index=index, state=state):
                key = (index, state["code"])
                if key not in readings:
                    raise Pending(key)
                return readings[key]

            try:
                results[index] = trim(read, write, calibration)
            except Pending as pending:
                wanted[pending.args[0]] = params
            except TrimError as error:
                results[index] = error
        if not wanted:
            return results
        keys = sorted(wanted)
        volts = read_batch(osdi, [(wanted[key], key[1]) for key in keys], folder, f"round{round_index}")
        readings.update(zip(keys, volts))
    raise SimulationError("the trim asked for readings in more than 5 rounds")


def sweep_all(osdi, population, codes, supply, digital, folder):
    drifts = []
    for start in range(0, len(population), BATCH):
        parts = list(zip(population[start:start + BATCH], codes[start:start + BATCH]))
        temps, rows = model.sweep_model(osdi, parts, supply, digital, folder, f"sweep_{start}")
        drifts += [box_drift_ppm(temps, row) for row in rows]
    return np.array(drifts)


def summary(values):
    values = np.asarray(values)
    return {"mean": values.mean(), "sigma": values.std(ddof=1), "min": values.min(),
            "p1": np.percentile(values, 1), "p50": np.percentile(values, 50), "p99": np.percentile(values, 99),
            "max": values.max()}


def run_corner(name, supply, temp, digital, calibration):
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist(folder)
    header = kit_setup(folder, temp=temp, supply=supply, digital=digital, corner=name)
    params, _ = model.characterise(Reference(header, cells, folder), folder, supply, temp)
    osdi = model.compile_model(folder)

    readings, v0_sigma, area_sigma, from_offset = spread(name, cells, params, osdi, folder)
    rng = np.random.default_rng(20261225 + ["tt", "slow", "fast"].index(name))
    areas = np.clip(rng.normal(1, area_sigma, PARTS), 0.3, None)
    offsets = rng.normal(0, OFFSET_SIGMA, PARTS)
    population = [{**params, "AREA1": area, "VOS0": params["VOS0"] + offset} for area, offset in zip(areas, offsets)]

    results = trim_all(osdi, population, calibration, folder)
    passed = [index for index in range(PARTS) if not isinstance(results[index], Exception)]
    failed = {index: str(results[index]) for index in range(PARTS) if isinstance(results[index], Exception)}
    errors = np.array([results[index].error * 1e3 for index in passed])
    codes = [results[index].code for index in passed]
    drifts = sweep_all(osdi, [population[index] for index in passed], codes, supply, digital, folder)
    over = [(passed[rank], areas[passed[rank]], offsets[passed[rank]], codes[rank], drifts[rank])
            for rank in np.flatnonzero(drifts > DRIFT_LIMIT)]
    return {"name": name, "supply": supply, "temp": temp, "readings": readings, "v0_sigma": v0_sigma,
            "area_sigma": area_sigma, "from_offset": from_offset, "passed": len(passed), "failed": failed,
            "errors": summary(errors), "drifts": summary(drifts), "worst_drift": float(drifts.max()),
            "over": over, "codes": (min(codes), max(codes))}


def table(rows, header):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def paragraph(text):
    return textwrap.fill(text, width=100).split("\n") + [""]


def write_doc(records, commit):
    lines = ["Model population", "================", ""]
    lines += paragraph(
        f"The model was fitted at each corner as the model bench fits it, on the extracted core beside the other "
        f"blocks' schematics. Then {PARTS:,} model parts per corner were trimmed by the production trim at 27 C and "
        "3.3 V, and swept from -40 to 125 C at the corner's supply. Every figure below comes from the model. The "
        "trim reads the model's VREF without meter error. The record was written by ``make population`` "
        f"(``scripts/population.py``) on commit {commit}.")
    lines += ["Spread", "------", ""]
    lines += paragraph(
        "Each part draws Q1's relative area and an amplifier offset. The offset sigma is the 0.161 mV that "
        "``signoff sim signoff/anira.toml offset --corner tt --samples 100`` measured on the extracted core on commit "
        "b4bd0f4, the second amplifier beside the first bias copy. The area sigma is set so that the model's V0 "
        f"spread at code 32 equals that of {len(SEEDS)} fixed-seed mismatch readings of the transistors (seeds 1 to "
        f"{len(SEEDS)}, the kit's mismatch sections) at the same corner's process, 27 C and 3.3 V.")
    rows = [(r["name"], f"{r['v0_sigma'] * 1e3:.2f}", f"{r['from_offset'] * 1e3:.2f}", f"{r['area_sigma'] * 100:.2f}")
            for r in records]
    lines += table(rows, ("Corner", "V0 sigma (mV)", "offset share (mV)", "Q1 area sigma (%)")) + [""]
    lines += ["Results", "-------", ""]
    lines += paragraph("The trimmed error is the last reading less the magic voltage. The drift is the box drift of "
                       "the part's own sweep.")
    rows = []
    for r in records:
        for label, key, unit in (("trimmed error", "errors", "mV"), ("drift", "drifts", "ppm/C")):
            s = r[key]
            rows.append((r["name"], f"{label} ({unit})", f"{s['mean']:.3f}", f"{s['sigma']:.3f}", f"{s['min']:.3f}",
                         f"{s['p1']:.3f}", f"{s['p50']:.3f}", f"{s['p99']:.3f}", f"{s['max']:.3f}"))
    lines += table(rows, ("Corner", "Figure", "mean", "sigma", "min", "1 %", "median", "99 %", "max")) + [""]
    rows = [(r["name"], r["supply"], r["temp"], f"{r['passed']:,} of {PARTS:,}", f"{r['codes'][0]} to {r['codes'][1]}",
             len(r["over"])) for r in records]
    lines += table(rows, ("Corner", "VDDA (V)", "temperature (C)", "trimmed", "codes", f"drift over {DRIFT_LIMIT} ppm/C"))
    lines += ["", "Failures", "--------", ""]
    failures = [f"- {r['name']}, part {index}: the trim failed, {reason}"
                for r in records for index, reason in sorted(r["failed"].items())]
    failures += [f"- {r['name']}, part {index}: drift {drift:.2f} ppm/C, over the specification's {DRIFT_LIMIT} "
                 f"ppm/C, at code {code} with Q1's area {area:.3f} and an offset of {offset * 1e3:+.3f} mV"
                 for r in records for index, area, offset, code, drift in r["over"]]
    lines += failures or ["No part failed its trim, and no part drifted more than the specification's 40 ppm/C."]
    DOC.write_text("\n".join(lines) + "\n")


def run_named(corner):
    name, supply, temp, digital = corner
    try:
        record = run_corner(name, supply, temp, digital, Calibration.from_magic())
    except (SimulationError, model.FitError, TrimError) as error:
        return name, f"population failed at {name}: {error}"
    print(f"{name}: V0 sigma {record['v0_sigma'] * 1e3:.2f} mV over {len(SEEDS)} seeds, trimmed {record['passed']} "
          f"of {PARTS}, worst drift {record['worst_drift']:.2f} ppm/C", flush=True)
    return name, record


def main():
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    with multiprocessing.Pool(WORKERS) as pool:
        done = dict(pool.map(run_named, corners()))
    failures = [value for value in done.values() if isinstance(value, str)]
    if failures:
        sys.exit("\n".join(failures))
    write_doc([done[name] for name, *_ in corners()], commit)


if __name__ == "__main__":
    main()
