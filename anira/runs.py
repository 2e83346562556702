import csv
import hashlib
import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE = re.compile(r"^(tt|slow|fast)_sample_(\d+)$")
CORNERS = ("tt", "slow", "fast")


class RunError(RuntimeError):
    pass


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {value} is not finite")
    return value


# REPORT AND TABLES

def report(run):
    path = Path(run) / "report.json"
    if not path.exists():
        raise RunError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is not JSON ({error})") from None
    for key in ("name", "verdict", "figures", "inputs"):
        if key not in data:
            raise RunError(f"{path} has no {key}")
    return data


def whole_run(run):
    """The report of a whole sign-off run; a partial, failed or unfinished one can't stand behind a datasheet."""
    data = report(run)
    if data["verdict"] not in ("PASS", "OPEN"):
        raise RunError(f"{run} ended SIGNOFF {data['verdict']}, not PASS or OPEN")
    if data.get("not_run"):
        raise RunError(f"{run} left out {', '.join(map(str, data['not_run']))}")
    return data


def values(run):
    """Every row's values from spec/values.csv, as {row: [(where, value), ...]} in file order."""
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise RunError(f"{path} is missing")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the columns row, where, value and unit")
        for number, record in enumerate(reader, start=2):
            if None in record.values() or not record["row"] or not record["where"]:
                raise RunError(f"{path}:{number}: incomplete line")
            value = finite(record["value"], f"{path}:{number}")
            rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise RunError(f"{path} holds no values")
    return rows


def core_netlist(run):
    """signoff keeps a drawn block's netlist under its own name, and a schematic's under NAME.schematic."""
    folder = Path(run) / "netlists"
    if (folder / "bg_core.spice").exists():
        return "extracted"
    if (folder / "bg_core.schematic.spice").exists():
        return "schematic"
    raise RunError(f"{folder} holds no netlist of bg_core")


# PRINTED FIGURES

def printed(log):
    """The 'name = number' lines of one bench log, as signoff reads them."""
    path = Path(log)
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := PRINTED.match(line.strip()):
            found[match[1]] = finite(match[2], f"{path}: {match[1]}")
    return found


def bench_log(folder):
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise RunError(f"{folder} holds no run.log or command.log")


def figures(run, bench, name, samples=False):
    """One printed figure of every run of a bench, keyed by its folder (tt_code_0, slow_sample_3)."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    found = {}
    for point in sorted(path for path in folder.iterdir() if path.is_dir()):
        if bool(re.search(r"_sample_\d+$", point.name)) != samples:
            continue
        logged = printed(bench_log(point))
        if name not in logged:
            raise RunError(f"{point} printed no {name}")
        found[point.name] = logged[name]
    if not found:
        raise RunError(f"{folder} has no {'sample' if samples else 'corner'} runs")
    return found


def trim_samples(run):
    """Per mismatch sample of the trim bench: corner, sample, reset error and trimmed error in mV, code."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    found = []
    for point in folder.iterdir():
        if not (match := SAMPLE.match(point.name)):
            continue
        logged = printed(bench_log(point))
        missing = [name for name in ("reset_error_mv", "error_mv", "code") if name not in logged]
        if missing:
            raise RunError(f"{point} printed no {', '.join(missing)}")
        found.append((match[1], int(match[2]), logged["reset_error_mv"], logged["error_mv"], int(logged["code"])))
    if not found:
        raise RunError(f"{folder} has no mismatch samples")
    return sorted(found, key=lambda item: (CORNERS.index(item[0]), item[1]))


# COMMIT OF A RUN

def commit_matches(run, commit):
    """Checks every input that report.json hashed against the same file at a commit; untracked files are skipped."""
    inputs = report(run)["inputs"]
    try:
        full = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--verify", f"{commit}^{{commit}}"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except subprocess.CalledProcessError:
        raise RunError(f"{commit} is no commit of this repository") from None
    tracked = set(subprocess.run(["git", "-C", str(ROOT), "ls-tree", "-r", "--name-only", full],
                                 capture_output=True, text=True, check=True).stdout.split())
    compared = 0
    for name, digest in inputs.items():
        path = (ROOT / name).resolve().relative_to(ROOT).as_posix()
        if path not in tracked:
            continue
        blob = subprocess.run(["git", "-C", str(ROOT), "show", f"{full}:{path}"],
                              capture_output=True, check=True).stdout
        if hashlib.sha256(blob).hexdigest() != digest:
            raise RunError(f"{path} at {commit} is not the file that {run} ran")
        compared += 1
    if not compared:
        raise RunError(f"no input of {run} is tracked at {commit}")
    return full[:7]


# DATASHEET BLOCKS

def list_table(header, rows, widths=None):
    """An RST list-table, as lines."""
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(map(str, widths))}")
    text.append("")
    for row in [header] + rows:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {item}".rstrip() for item in row[1:])
    return text


def replace(text, key, lines):
    """The text with the lines between its '.. BEGIN GENERATED KEY' and '.. END GENERATED KEY' comments replaced."""
    begin, end = f".. BEGIN GENERATED {key}", f".. END GENERATED {key}"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RunError(f"the datasheet must hold the markers '{begin}' and '{end}' once each, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail
