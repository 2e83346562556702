#!/usr/bin/env python3
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [ROOT / "build" / "signoff" / "anira", ROOT / "build" / "signoff" / "anira_core"]


def specs(config):
    """Every [[spec]] of a configuration and the files it includes, by name."""
    found, path = {}, ROOT / "signoff" / f"{config}.toml"
    while path:
        data = tomllib.loads(path.read_text())
        for spec in data.get("spec", []):
            found[spec["name"]] = spec
        path = ROOT / data["include"] if "include" in data else None
    return found


def typical(spec, values):
    """The worst value at tt, in the row's own direction."""
    if not values:
        return None
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return min(values) if "min" in spec else max(values)


def table(run):
    """The rows of one sign-off run, from its folder under build/signoff."""
    config = json.loads((run / "report.json").read_text())["name"]
    folder = run / "spec"
    rows = {}
    with open(folder / "values.csv") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append(record)
    by_about = {spec.get("about", name): (name, spec) for name, spec in specs(config).items()}
    # signoff names a block's netlist after the extraction, and after the schematic otherwise
    core = "extracted" if (run / "netlists" / "bg_core.spice").exists() else "schematic"
    lines = []
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        about, limit, worst, unit, where, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        name, spec = by_about[about]
        records = rows.get(name, [])
        tt = typical(spec, [float(record["value"]) for record in records if record["where"].split()[0] == "tt"])
        # the logic and flow commands simulate no netlist of the macro
        if not records:
            source = ""
        elif all(record["netlist"] == "configured" for record in records):
            source = "routed gates" if name.startswith("flow") else "RTL"
        elif name == "model_agreement":
            source = f"model against {core}"
        else:
            source = core
        lines.append(f"| {about} | {limit} {unit} | {'' if tt is None else f'{tt:.4g}'} | {worst} | {where} "
                     f"| {source} | {status.replace(' on the schematic', '')} |")
    return lines


def main():
    runs = [Path(folder) for folder in sys.argv[1:]] or RUNS
    print("| Figure | Limit | Typical | Worst | Where | Core | Status |")
    print("|---|---|---|---|---|---|---|")
    for run in runs:
        print("\n".join(table(run)))


if __name__ == "__main__":
    main()
