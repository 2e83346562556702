#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "operating_point"
RECORD = ROOT / "doc" / "operating_point.rst"
COMMAND = "python3 scripts/operating_point.py"

CASES = [
    ("tt, 3.3 V, 27 C", "tt", None),
    ("slow, 2.7 V, -40 C", "slow", None),
    ("fast, 3.6 V, 125 C", "fast", None),
    ("slow at 3.6 V", "slow", "3.6"),
    ("fast at 2.7 V", "fast", "2.7"),
    ("ss with bcs passives, 2.7 V, -40 C", "ss_bcs", None),
    ("ss with bcs passives at 3.6 V", "ss_bcs", "3.6"),
    ("ff with wcs passives, 3.6 V, 125 C", "ff_wcs", None),
    ("ff with wcs passives at 2.7 V", "ff_wcs", "2.7"),
]

# one finger of each input side stands for its side
DEVICES = [
    ("M1a", "xamp.xm1a", "pmos"), ("M2a", "xamp.xm2a", "pmos"),
    ("M7", "xamp.xm7", "pmos"), ("M8", "xamp.xm8", "pmos"),
    ("M7c", "xamp.xm7c", "pmos"), ("M8c", "xamp.xm8c", "pmos"),
    ("M5", "xamp.xm5", "nmos"), ("M6", "xamp.xm6", "nmos"), ("M6b", "xamp.xm6b", "nmos"),
    ("M3", "xamp.xm3", "nmos"), ("M4", "xamp.xm4", "nmos"),
    ("Mout", "xamp.xmout", "pmos"),
    ("Mt", "xbias.xmt", "pmos"), ("Mtc", "xbias.xmtc", "pmos"),
]
VALUES = ["vds", "vdss", "gm", "gds"]


def deck():
    lines = ["Anira amplifier operating point", ".include ../../spice/anira.spice", ".param code=32",
             ".include ../../benches/macro.spice", ".include ../../benches/nodeset.spice", "",
             "Vsupply supply 0 {vdd}", "Rsupply supply VDDA 10", "", ".control", "op"]
    for index, (_, path, kind) in enumerate(DEVICES):
        for value in VALUES:
            lines.append(f"let d{index}_{value} = @n.xdut.{path}.nsg13_hv_{kind}[{value}]")
        lines.append("print " + " ".join(f"d{index}_{value}" for value in VALUES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, vdd, out):
    words = ["signoff", "sim", str((BUILD / "op.toml").relative_to(ROOT)), "op", "--corner", corner,
             "--samples", "0", "-j", "1", "--out", str(out)]
    if vdd:
        words += ["--at", f"vdd={vdd}"]
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    logs = list(out.glob("spec/op/*/run.log"))
    if done.returncode != 0 or len(logs) != 1:
        sys.exit(f"{' '.join(words)} failed:\n{done.stdout}{done.stderr}")
    figures = dict(re.findall(r"^(d\d+_\w+) = (\S+)$", logs[0].read_text(errors="replace"), re.M))
    rows = []
    for index, (name, _, _) in enumerate(DEVICES):
        try:
            vds, vdss, gm, gds = (abs(float(figures[f"d{index}_{value}"])) for value in VALUES)
        except (KeyError, ValueError):
            sys.exit(f"{name} has no operating point in {logs[0]}")
        rows.append((name, vds, vdss, 1e3 * (vds - vdss), 1e6 * gm, gm / gds))
    return rows


def table(rows):
    head = ("Device", "Vds (V)", "Vdsat (V)", "Margin (mV)", "gm (uS)", "gm/gds")
    body = [(name, f"{vds:.3f}", f"{vdss:.3f}", f"{margin:.0f}", f"{gm:.2f}", f"{gain:.0f}")
            for name, vds, vdss, margin, gm, gain in rows]
    widths = [max(len(row[column]) for row in [head, *body]) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return text + [rule]


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "op.sp").write_text(deck())
    (BUILD / "op.toml").write_text('include = "signoff/crossings/anira_crossings.toml"\n\n'
                                   '[[bench]]\nname = "op"\ndeck = "build/operating_point/op.sp"\n')
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if dirty:
        sys.exit("spice/ or benches/ differ from the commit, so the record could not name its netlist")

    results = [(title, run(corner, vdd, BUILD / f"case{index}")) for index, (title, corner, vdd) in enumerate(CASES)]
    worst = min((row[3], row[0], title) for title, rows in results for row in rows)

    text = ["Amplifier operating point", "=========================", "",
            "The amplifier's drain voltages are set by the bias block's diodes (vpb, vpc and vnc) and by",
            "Mout's gate, so its margins move with process, temperature and supply. Every device of the",
            "signal path must keep 100 mV or more between Vds and Vdsat, both taken from the device's own",
            "operating point. One finger a side (M1a and M2a) stands for the input pair, whose gm is eight",
            "times the finger's. The offset budget in the amplifier's netlist takes its gm from the tt case.", "",
            "Each case is an operating point of the whole reference at code 32, with the drawn core's",
            "extraction and the other blocks as schematics, run through ``signoff sim`` on the crossings",
            f"configuration by ``{COMMAND}`` on commit {commit}.", "",
            f"The least margin is {worst[0]:.0f} mV ({worst[1]}, {worst[2]}).", ""]
    for title, rows in results:
        text += [title, "-" * len(title), "", *table(rows), ""]
    RECORD.write_text("\n".join(text))
    print(f"wrote {RECORD.relative_to(ROOT)}; least margin {worst[0]:.0f} mV ({worst[1]}, {worst[2]})")


if __name__ == "__main__":
    main()
