#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anira.logic import LogicBenchError, bench_figures  # noqa: E402

SOURCES = [ROOT / "rtl" / "anira_trim.sv", ROOT / "benches" / "anira_trim_tb.sv"]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"{command[0]} exited with {done.returncode}; see {log}\n{text[-2000:]}")
    return text


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve() / "logic"
    work.mkdir(parents=True, exist_ok=True)

    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "anira_trim_tb.vvp", *map(str, SOURCES)], work, work / "compile.log")
    text = run(["vvp", "-n", "anira_trim_tb.vvp"], work, work / "simulation.log")
    try:
        values = bench_figures(text)
    except LogicBenchError as error:
        fail(f"{error}; see {work / 'simulation.log'}")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
