#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anira import area, runs  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.rst"
WHERE = re.compile(r"^(tt|slow|fast)(?:[ _,](.*))?$")


@dataclass
class Line:
    parameter: str
    conditions: str
    unit: str
    source: tuple  # ("row", NAME) from values.csv, or ("log", BENCH, FIGURE) from the bench logs
    worst: str = "high"  # which way is worse at tt: high, low or far (from zero)
    code: int = None  # typical at tt at this code, in place of the worst
    only: dict = None  # keep the points with these settings, as {"code": "0"}
    samples: bool = False
    digits: int = 1
    scale: float = 1.0
    model: bool = False  # the figure compares the Verilog-A model with the transistors


# CHARACTERISTICS
LINES = [
    Line("VREF at the reset code (32) less Vmagic", "27 C, 3.3 V, the corner's process", "mV",
         ("row", "function_corners"), worst="far", digits=2),
    Line("VREF at code 0", "the corner's VDDA and temperature", "V", ("row", "startup_level"), worst="low",
         only={"code": "0"}, digits=3),
    Line("VREF at code 63", "the corner's VDDA and temperature", "V", ("row", "startup_level"), worst="low",
         only={"code": "63"}, digits=3),
    Line("Trimmed VREF less Vmagic", "27 C, 3.3 V, the corner's process", "mV", ("row", "trim_error"),
         worst="far", digits=2),
    Line("Trimmed VREF less Vmagic, mismatch", "as above, 20 samples at each corner", "mV",
         ("row", "trim_error_mismatch"), samples=True, digits=2),
    Line("Drift after trim, box method", "-40 to 125 C at the corner's VDDA", "ppm/C", ("row", "drift")),
    Line("Drift after trim, mismatch", "tt, 20 samples", "ppm/C", ("row", "drift_mismatch"), samples=True),
    Line("Trimmed VREF span over temperature", "-40 to 125 C at the corner's VDDA", "mV",
         ("log", "drift", "vref_span_mv"), digits=2),
    Line("PSRR at DC", "codes 0 and 63", "dB", ("row", "psrr_dc"), worst="low"),
    Line("PSRR at DC, fast process at low VDDA", "ff, bcs passives, 125 C, 2.7 V, codes 0 and 63", "dB",
         ("row", "psrr_crossing"), worst="low"),
    Line("PSRR at DC, fast process at low VDDA, mismatch", "as above, 20 samples", "dB",
         ("row", "psrr_crossing_mismatch"), samples=True, worst="low"),
    Line("VREF peak deviation under supply ripple", "100 mV square, 20 MHz, 1 ns edges, through 10 ohm", "mV",
         ("row", "ripple"), digits=2),
    Line("Supply current", "tt only", "uA", ("row", "supply_current")),
    Line("Supply current in power-down", "tt only, PD high or VDDD absent", "nA", ("row", "pd_current"), digits=2),
    Line("VREF in power-down", "PD high or VDDD absent, codes 0 and 63", "mV", ("row", "pd_vref"), digits=3),
    Line("Wake from power-down to 0.1 %", "PD of 1 us, 100 us and any length, PD held through the VDDA ramp, "
         "and VDDD arriving late, codes 0 and 63", "us", ("row", "wake")),
    Line("Least PSRR, 10 kHz to 5 MHz", "codes 0 and 63", "dB", ("row", "psrr_midband"), worst="low"),
    Line("Least PSRR, 10 kHz to 5 MHz, fast process at low VDDA", "ff, bcs passives, 125 C, 2.7 V, codes 0 and 63",
         "dB", ("row", "psrr_midband_crossing"), worst="low"),
    Line("Output noise, 10 Hz to 100 kHz", "estimated from .noise, code 32", "uV rms", ("row", "noise")),
    Line("Source resistance of VREF", "at DC, codes 0, 32 and 63, typical at 32", "kohm",
         ("log", "recovery", "zout_kohm"), code=32),
    Line("VREF dip when an emptied 10 pF array is connected", "codes 0, 32 and 63, typical at 32", "mV",
         ("log", "recovery", "dip_mv"), code=32, digits=0),
    Line("Recovery to 0.1 % after that dip", "codes 0, 32 and 63, typical at 32", "us", ("row", "recovery"),
         code=32),
    Line("VREF less the selected tap, 9.9 us after a trim write",
         "writes of 32, 0, 63, 32, 25, 42 and 20 through the trim register", "uV",
         ("row", "trim_write"), scale=1e3),
    Line("Start-up to 0.1 %", "10 us VDDA ramp, codes 0 and 63", "us", ("row", "startup_settle")),
    Line("Recovery to 0.1 % after a brown-out", "VDDA at 1.5 V for 20 us, codes 0 and 63", "us", ("row", "brownout")),
    Line("Loop phase margin", "10 pF on VREF, codes 0 and 63", "deg", ("row", "phase_margin"), worst="low"),
    Line("Loop crossover", "10 pF on VREF, codes 0 and 63", "kHz", ("row", "loop_crossover"), worst="low", digits=0),
    Line("Loop gain at 10 mHz", "10 pF on VREF, codes 0 and 63", "dB", ("row", "loop_dc_gain"), worst="low", digits=0),
    Line("Loop gain margin", "10 pF on VREF, codes 0 and 63", "dB", ("row", "loop_gain_margin"), worst="low"),
    Line("Phase margin change with vpb held to VDDA", "10 pF on VREF, codes 0 and 63", "deg",
         ("row", "loop_bias_independence")),
    Line("Amplifier input offset, sigma", "tt, 30 samples", "mV", ("row", "amp_offset"), digits=3),
    Line("Amplifier input offset, sigma", "tt, 100 samples", "mV", ("row", "amp_offset_yield"), digits=3),
    Line("Largest npn13G2 collector-emitter voltage", "three start-up runs, codes 0 and 63", "V",
         ("row", "vce_max"), digits=3),
    Line("Verilog-A model less the transistors", "trimmed VREF, -40 to 125 C", "mV", ("row", "model_agreement"),
         worst="far", digits=2, model=True),
]

# rows of the trim register and the model, listed with their status until they are met
OPEN_ROWS = ["model_agreement", "logic_bench", "logic_reset", "flow_routed", "flow_setup_slow", "flow_setup_fast",
             "flow_hold_slow", "flow_hold_fast"]


def point(where):
    """Corner and settings of a point, from values.csv ('tt code=0 vdd=2.7') or a run folder ('tt_code_0')."""
    match = WHERE.match(where.strip())
    if not match:
        raise runs.RunError(f"{where!r} names no corner")
    rest = (match[2] or "").replace("_", " ")
    settings = dict(re.findall(r"(code|vdd|sample)[ =](\S+)", rest))
    return match[1], settings


def collect(line, run, table):
    """The points of one line, as [(where, value)], samples or corners as the line asks."""
    if line.source[0] == "row":
        if line.source[1] not in table:
            return []
        found = table[line.source[1]]
    else:
        found = list(runs.figures(run, line.source[1], line.source[2], samples=line.samples).items())
    kept = [(where, value * line.scale) for where, value in found if ("sample" in point(where)[1]) == line.samples
            and all(point(where)[1].get(key) == value for key, value in (line.only or {}).items())]
    if line.source[0] == "log" and line.only is None:
        kept = [(where, value) for where, value in kept if "vdd" not in point(where)[1]]
    return kept


def worst_of(values, direction):
    if direction == "high":
        return max(values)
    if direction == "low":
        return min(values)
    if direction == "far":
        return max(values, key=abs)
    raise ValueError(f"no worst direction {direction!r}")


def summary(line, points):
    """Least, typical and greatest. Typical is the mean of samples, else tt at the line's code, else the worst at tt.
    A single point is typical alone."""
    if not points:
        return None
    values = [value for _, value in points]
    if line.samples:
        return min(values), statistics.fmean(values), max(values)
    typical = [(where, value) for where, value in points if point(where)[0] == "tt"]
    if line.code is not None:
        typical = [(where, value) for where, value in typical if point(where)[1].get("code") == str(line.code)]
    typ = worst_of([value for _, value in typical], line.worst) if typical else None
    if len(values) < 2:
        return None, typ, None
    return min(values), typ, max(values)


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


# GENERATED SECTIONS

def characteristics(run, table, netlist):
    rows = []
    for line in LINES:
        found = summary(line, collect(line, run, table))
        figure = line.source[1] if line.source[0] == "row" else f"{line.source[1]}.{line.source[2]}"
        if found is None:
            rows.append([line.parameter, line.conditions, "", "", "", line.unit, f"{figure}, not in this run"])
            continue
        least, typ, most = found
        rows.append([line.parameter, line.conditions, cell(least, line.digits), cell(typ, line.digits),
                     cell(most, line.digits), line.unit,
                     f"{figure}, model against the {netlist}" if line.model else f"{figure}, {netlist}"])
    return runs.list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Figure, netlist"], rows,
                      [24, 24, 7, 7, 7, 7, 24])


def pin_table(run, table):
    """The pins, with the figures of VREF and VDDA taken from the same lines as the characteristics."""
    needed = ("VREF at code 0", "VREF at code 63", "Source resistance of VREF", "Recovery to 0.1 % after that dip",
              "Supply current in power-down", "Wake from power-down to 0.1 %",
              "Supply current")
    found = {line.parameter: summary(line, collect(line, run, table)) for line in LINES if line.parameter in needed}

    def take(name, index):
        value = (found.get(name) or (None, None, None))[index]
        if value is None:
            raise runs.RunError(f"{run} has no {name.lower()} for the pin table")
        return value

    low, high = take("VREF at code 0", 0), take("VREF at code 63", 2)
    least, typical, most = (take("Source resistance of VREF", index) for index in range(3))
    recovery = take("Recovery to 0.1 % after that dip", 2)
    current = take("Supply current", 1)
    pd_current = take("Supply current in power-down", 1)
    wake = take("Wake from power-down to 0.1 %", 2)
    rows = [["VDDA", "supply", "2.7 to 3.6 V", f"analog supply, {current:.1f} uA at tt"],
            ["VSSA", "ground", "0 V", "analog ground and substrate"],
            ["VDDD", "supply", "1.08 to 1.32 V", "supply of the trim inputs, which may come up after VDDA"],
            ["TRIM[5:0]", "input", "VDDD logic", "static trim code, read as code 32 while VDDD is absent"],
            ["PD", "input", "VDDD logic", f"power-down, active high, read as high while VDDD is absent. "
             f"{pd_current:.1f} nA from VDDA at tt in power-down, back within 0.1 % at most {wake:.1f} us after PD falls"],
            ["VREF", "output", f"{low:.2f} to {high:.2f} V over the codes, the magic voltage trimmed",
             f"unbuffered tap for 10 pF and no DC load. Source resistance {least:.0f} to {most:.0f} kohm "
             f"({typical:.0f} kohm at code 32 and tt). Back within 0.1 % at most {recovery:.1f} us after an "
             "emptied 10 pF array is connected"]]
    return runs.list_table(["Pin", "Direction", "Range", "Notes"], rows, [14, 12, 22, 52])


def trim_table(run):
    samples = runs.trim_samples(run)
    rows = []
    for corner in runs.CORNERS + ("all",):
        mine = [item for item in samples if corner in ("all", item[0])]
        if not mine:
            raise runs.RunError(f"{run}: the trim bench has no samples at {corner}")
        reset = [item[2] for item in mine]
        error = [item[3] for item in mine]
        codes = [item[4] for item in mine]
        rows.append([corner, str(len(mine)), f"{statistics.fmean(reset):.1f}",
                     f"{statistics.stdev(reset):.1f}" if len(reset) > 1 else "",
                     f"{min(reset):.1f} to {max(reset):.1f}", f"{min(error):.2f} to {max(error):.2f}",
                     f"{max(map(abs, error)):.2f}", f"{min(codes)} to {max(codes)}"])
    return runs.list_table(["Corner", "Samples", "Before, mean (mV)", "Before, sigma (mV)", "Before, range (mV)",
                       "After, range (mV)", "After, largest (mV)", "Codes"], rows)


def open_table(data):
    items = {item["name"]: item for item in data["checks"].get("spec", {}).get("items", [])}
    rows = []
    for name in OPEN_ROWS:
        item = items.get(name)
        if item is None:
            rows.append([name, "not in this run", ""])
        elif item["status"] == "pass":
            rows.append([name, "met", item["text"]])
        else:
            rows.append([name, "open" if item.get("pending") else item["status"], item.get("pending") or item["text"]])
    return runs.list_table(["Row", "Status", "Figure or reason"], rows, [20, 10, 70])


def area_table(core_run):
    data = runs.report(core_run)
    drawn = data["figures"].get("bg_core.area_um2")
    if drawn is None:
        raise runs.RunError(f"{core_run}/report.json has no bg_core.area_um2")
    drawn = runs.finite(drawn, "bg_core.area_um2")
    extracted = Path(core_run) / "netlists" / "bg_core.spice"
    if not extracted.exists():
        raise runs.RunError(f"{extracted} is missing")
    packing = drawn / area.netlist_area_um2(extracted.read_text())
    counts = area.instances((ROOT / "spice" / "anira.spice").read_text(), "anira")
    others = sum(count * area.netlist_area_um2((ROOT / "spice" / f"{cell}.spice").read_text())
                 for cell, count in counts.items() if cell != "bg_core")
    rows = [["bg_core", f"{drawn:,.0f}", "drawn, from LVS"],
            ["other blocks", f"{others:,.0f}", f"device area, times {packing:.2f}"],
            ["whole macro", f"about {round(drawn + packing * others, -3):,.0f}", "estimate"]]
    return runs.list_table(["Part", "Area (um2)", "Source"], rows, [30, 20, 50]), drawn, packing, others


def main():
    parser = argparse.ArgumentParser(description="the datasheet's generated tables, from sign-off runs")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "anira"))
    parser.add_argument("core", nargs="?", default=str(ROOT / "build" / "signoff" / "anira_core"))
    parser.add_argument("--commit", default="HEAD", help="the commit that both runs ran; their inputs must match")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    arguments = parser.parse_args()
    run, core = Path(arguments.run).resolve(), Path(arguments.core).resolve()

    try:
        commit = runs.commit_matches(run, arguments.commit)
        runs.commit_matches(core, arguments.commit)
        data, core_data = runs.whole_run(run), runs.whole_run(core)
        netlist = f"{runs.core_netlist(run)} core"
        path = Path(arguments.datasheet)
        if not path.exists():
            raise runs.RunError(f"{path} is missing")
        text = path.read_text()
        source = (f"Generated by ``scripts/datasheet.py`` from ``signoff run signoff/{data['name']}.toml`` "
                  f"(SIGNOFF {data['verdict']}) and ``signoff run signoff/{core_data['name']}.toml`` "
                  f"(SIGNOFF {core_data['verdict']}) on commit {commit}.")
        table = runs.values(run)
        text = runs.replace(text, "PINS", [source, ""] + pin_table(run, table))
        text = runs.replace(text, "CHARACTERISTICS", [source, ""] + characteristics(run, table, netlist))
        text = runs.replace(text, "TRIM", [source, ""] + trim_table(run))
        text = runs.replace(text, "OPEN", [source, ""] + open_table(data))
        lines, drawn, packing, others = area_table(core)
        text = runs.replace(text, "AREA", [source, ""] + lines)
    except (runs.RunError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    path.write_text(text)
    print(f"wrote {path} from the runs on {commit}")
    print(f"core {drawn:.0f} um2 drawn, other blocks {others:.0f} um2 of devices, packing {packing:.3f}")


if __name__ == "__main__":
    main()
