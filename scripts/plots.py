#!/usr/bin/env python3
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from anira import runs  # noqa: E402
from anira.curves import lowest_point, read_columns, span_below, value_at  # noqa: E402
from anira.magic import VMAGIC  # noqa: E402
from anira.measure import settle_time  # noqa: E402
from anira.ngspice import CELLS, ROOT, SimulationError, kit_setup, read_sweep, simulate, top_subckt  # noqa: E402

try:
    import matplotlib
except ImportError:
    sys.exit("plots: matplotlib is not installed; install it with pip to draw the plots")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONDITIONS = {"tt": (27, 3.3, 1.2), "slow": (-40, 2.7, 1.08), "fast": (125, 3.6, 1.32)}
COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
DPI = 80
SIZE = (6.4, 3.6)
TEMPS = [-40 + 5 * index for index in range(34)]
MIDBAND_DB = 30


# NETLIST

def blocks(folder, run):
    """The run's extracted core when it has one, and the other blocks' schematics; returns the path and a label."""
    extracted = Path(run) / "netlists" / "bg_core.spice"
    parts, label = [], "schematic core"
    for cell in CELLS:
        if cell == "bg_core" and extracted.exists():
            parts.append(extracted.read_text())
            label = "extracted core"
        else:
            parts.append((ROOT / "spice" / f"{cell}.spice").read_text())
    path = Path(folder) / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path, label


def deck(title, header, netlist, code, body):
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', top_subckt(), f".param code={code}",
                      f'.include "{ROOT / "benches" / "macro.spice"}"', body, ".end", ""])


# SIMULATIONS

def psrr(corner, code, run, folder):
    temp, supply, digital = CONDITIONS[corner]
    folder = Path(folder) / f"psrr_{corner}"
    header = kit_setup(folder, temp, supply, digital, corner)
    netlist, _ = blocks(folder, run)
    body = "\n".join([f'.include "{ROOT / "benches" / "nodeset.spice"}"',
                      "Vsupply supply 0 dc {vdd} ac 1", "Rsupply supply VDDA 10",
                      ".control", "save v(VREF)", "ac dec 10 1 100meg", "let rejection = -db(v(VREF))",
                      "wrdata psrr.txt rejection", ".endc"])
    simulate(deck("anira supply rejection against frequency", header, netlist, code, body), folder, "psrr")
    data = read_columns(folder / "psrr.txt", 2)
    return data[:, 0], data[:, 1]


def startup(corner, code, run, folder):
    temp, supply, digital = CONDITIONS[corner]
    folder = Path(folder) / f"startup_{corner}"
    header = kit_setup(folder, temp, supply, digital, corner)
    netlist, _ = blocks(folder, run)
    # same step ceiling as the sign-off start-up bench, which stalls near VDDA = 0.85 V without it
    body = "\n".join(["Vsupply supply 0 pwl(0 0 10u {vdd})", "Rsupply supply VDDA 10",
                      ".ic v(VDDA)=0 v(xdut.vg)=0 v(xdut.cs)=0",
                      ".control", "save v(VDDA) v(VREF)", "tran 0.1u 80u 0 20n uic",
                      "linearize", "wrdata startup.txt v(VDDA) v(VREF)", ".endc"])
    simulate(deck("anira start-up from a 10 us ramp", header, netlist, code, body), folder, "startup")
    data = read_columns(folder / "startup.txt", 4)
    return data[:, 0], data[:, 1], data[:, 3]


# PLOTS

def caption(axes, subject, source):
    axes.set_title(f"{subject}\n{source}", fontsize=7, loc="left")


def plot_temperature(run, name, path):
    drift = dict(runs.values(run)["drift"])
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in runs.CORNERS:
        sweeps = sorted((Path(run) / "spec" / "drift" / corner).glob("sweep_code*.txt"))
        if len(sweeps) != 1:
            raise runs.RunError(f"{run}: drift at {corner} has {len(sweeps)} sweeps, expected 1")
        temps, volts = read_sweep(sweeps[0], TEMPS)
        code = sweeps[0].stem.removeprefix("sweep_code")
        axes.plot(temps, (np.array(volts) - VMAGIC) * 1e3, color=COLOURS[corner],
                  label=f"{corner}, code {code}, {drift[corner]:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF - Vmagic (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    caption(axes, "Trimmed VREF at each corner's supply", f"scripts/plots.py from the drift bench of the {name}")
    save(figure, path)


def plot_trim(run, name, path):
    samples = runs.trim_samples(run)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in runs.CORNERS:
        mine = [(reset, error) for where, _, reset, error, _ in samples if where == corner]
        axes.scatter(*zip(*mine), s=12, color=COLOURS[corner], label=f"{corner}, {len(mine)} samples")
    axes.axhspan(-3, 3, color="0.9", zorder=0, label="the limit after trim")
    axes.set_xlabel("VREF at code 32 - Vmagic (mV)")
    axes.set_ylabel("trimmed VREF - Vmagic (mV)")
    axes.set_ylim(-4, 5.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center", ncol=4)
    caption(axes, "Error before and after trim at 27 C and 3.3 V, mismatch samples",
            f"scripts/plots.py from the trim bench of the {name}")
    save(figure, path)


def plot_psrr(curves, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (code, frequency, rejection) in curves.items():
        temp, supply, _ = CONDITIONS[corner]
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=f"{corner}, {supply} V, {temp} C, code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    caption(axes, "PSRR from VDDA through 10 ohm, 10 pF on VREF, trimmed code", source)
    save(figure, path)


def plot_startup(waves, source, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (code, time, supply, vref) in waves.items():
        axes.plot(time * 1e6, supply, color=COLOURS[corner], linewidth=0.8, linestyle="--")
        axes.plot(time * 1e6, vref, color=COLOURS[corner], label=f"{corner}, code {code}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VDDA (dashed) and VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    caption(axes, "Start-up from a 10 us VDDA ramp through 10 ohm, 10 pF on VREF, trimmed code", source)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run of signoff/anira.toml")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "anira"))
    parser.add_argument("--commit", default="HEAD", help="the commit that the run ran; its inputs must match")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    arguments = parser.parse_args()
    run = Path(arguments.run).resolve()

    try:
        runs.whole_run(run)
        commit = runs.commit_matches(run, arguments.commit)
        # the own runs take spice/, the bench includes and Vmagic from the working tree, not from the run
        changed = subprocess.run(["git", "-C", str(ROOT), "diff", "--quiet", arguments.commit, "--", "spice",
                                  "benches/macro.spice", "benches/nodeset.spice", "anira/magic.py"])
        if changed.returncode != 0:
            raise runs.RunError(f"the netlists or anira/magic.py in the working tree differ from {commit}")
        codes = {corner: int(code) for corner, code in runs.figures(run, "trim", "code").items()}
        if set(codes) != set(runs.CORNERS):
            raise runs.RunError(f"{run}: the trim bench ran {sorted(codes)}, not tt, slow and fast")
        name = f"sign-off run on {commit}"
        label = blocks(ROOT / "build" / "plots", run)[1]
        plot_temperature(run, f"{name}, {label}", ROOT / "doc" / "vref_temperature.png")
        plot_trim(run, f"{name}, {label}", ROOT / "doc" / "trim_error.png")

        folder = ROOT / "build" / "plots"
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            rejection = {corner: pool.submit(psrr, corner, codes[corner], run, folder) for corner in runs.CORNERS}
            rise = {corner: pool.submit(startup, corner, codes[corner], run, folder) for corner in runs.CORNERS}
            curves = {corner: (codes[corner], *job.result()) for corner, job in rejection.items()}
            waves = {corner: (codes[corner], *job.result()) for corner, job in rise.items()}
    except (runs.RunError, SimulationError, ValueError) as error:
        sys.exit(f"plots: {error}")

    own = f"scripts/plots.py on the netlists of {commit}, with the {label} and trim bench codes of its sign-off run"
    plot_psrr(curves, own, ROOT / "doc" / "psrr.png")
    plot_startup(waves, own, ROOT / "doc" / "startup.png")

    # FIGURES FOR THE DATASHEET
    try:
        rows = []
        for corner, (code, frequency, rejection) in curves.items():
            least, where = lowest_point(frequency, rejection)
            # the band under the project's mid-band row, which a met corner does not have
            band = "none"
            if least < MIDBAND_DB:
                low, high = span_below(frequency, rejection, MIDBAND_DB)
                band = f"{low / 1e3:.0f} kHz to {high / 1e6:.1f} MHz"
            rows.append([corner, str(code), f"{value_at(frequency, rejection, 1):.1f} dB",
                         f"{least:.1f} dB at {where / 1e3:.0f} kHz", band,
                         f"{value_at(frequency, rejection, 20e6):.1f} dB"])
        settled = []
        for corner, (code, time, supply, vref) in waves.items():
            settled.append(f"{settle_time(time, vref, vref[-1], 1e-3) * 1e6:.1f} us at {corner}")
        source = (f"Generated by ``scripts/plots.py`` on the netlists of commit {commit}, with the {label} and the "
                  "trimmed codes of its sign-off run.")
        path = Path(arguments.datasheet)
        text = runs.replace(path.read_text(), "PSRR", [source, ""] + runs.list_table(
            ["Corner", "Code", "At 1 Hz", "Least", f"Below {MIDBAND_DB} dB", "At 20 MHz"], rows))
        text = runs.replace(text, "STARTUP", [f"{source} VREF stays within 0.1 % of its value at 80 us from "
                                              f"{', '.join(settled[:-1])} and {settled[-1]}."])
        path.write_text(text)
    except (runs.RunError, ValueError) as error:
        sys.exit(f"plots: {error}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
