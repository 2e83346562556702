#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/crossings/anira_crossings.toml"
BUILD = ROOT / "build" / "crossings"
WORKERS = int(os.environ.get("CROSSINGS_JOBS", "4"))

# the shortest bench of each block: core, amplifier and bias (psrr, loop, brownout), start-up,
# trim path (trim_write), and the trimmed core over temperature (drift)
CODED = ["psrr", "loop", "startup", "ripple", "brownout"]
PLAIN = ["trim_write", "drift"]

CASES = [
    ("ss cold at 3.6 V", "slow", ["vdd=3.6"]),
    ("ff hot at 2.7 V", "fast", ["vdd=2.7"]),
    ("ss with bcs passives at 2.7 V", "ss_bcs", []),
    ("ss with bcs passives at 3.6 V", "ss_bcs", ["vdd=3.6"]),
    ("ff with wcs passives at 3.6 V", "ff_wcs", []),
    ("ff with wcs passives at 2.7 V", "ff_wcs", ["vdd=2.7"]),
]
LATE = [("VDDD late, tt", "tt", []), ("VDDD late, slow", "slow", []), ("VDDD late, fast", "fast", []),
        ("VDDD late, ss cold at 3.6 V", "slow", ["vdd=3.6"])]


def command(corner, at, benches, coded, out):
    words = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "--out", str(out), "-j", "1"]
    for value in at + (["code=0,63"] if coded else []):
        words += ["--at", value]
    return words


def run(job):
    title, words, log = job
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        done = subprocess.run(words, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    return title, words, log, done.returncode


def main():
    wanted = set(sys.argv[1:]) or set(CODED + PLAIN + ["vddd_late"])
    jobs = []
    for index, (title, corner, at) in enumerate(CASES):
        for group, benches in (("coded", CODED), ("plain", PLAIN)):
            for bench in benches:
                if bench not in wanted:
                    continue
                out = BUILD / f"case{index}_{bench}"
                jobs.append((title, command(corner, at, [bench], group == "coded", out), out.with_suffix(".log")))
    for index, (title, corner, at) in enumerate(LATE if "vddd_late" in wanted else []):
        out = BUILD / f"late{index}"
        jobs.append((title, command(corner, at, ["vddd_late"], True, out), out.with_suffix(".log")))

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))

    failed = 0
    for title, words, log, code in results:
        print(f"== {title}: {' '.join(words[2:])}")
        lines = log.read_text(errors="replace").splitlines()
        shown = [line for line in lines if line.startswith(("row ", "vddd_late ")) or "error" in line.lower()]
        print("\n".join(shown or lines[-5:]))
        if code != 0:
            print(f"exit {code}, see {log}")
            failed += 1
    if failed:
        sys.exit(f"{failed} of {len(results)} runs did not finish")


if __name__ == "__main__":
    main()
