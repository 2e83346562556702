import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "anira.spice"
CELLS = ["bg_core", "bg_amp", "bg_bias", "bg_startup", "bg_vddd_detect", "bg_level_shifter", "bg_decoder",
         "bg_trim_switches"]

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open|"
                     r"undefined parameter|too (few|many) parameters|no such vector|measure.*failed", re.I | re.M)


NODESET = (ROOT / "benches" / "nodeset.spice").read_text()


class SimulationError(RuntimeError):
    pass


def top_subckt():
    text = TOP.read_text()
    found = re.search(r"^\.subckt anira\b.*?^\.ends anira\b", text, re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"{TOP} holds no subckt anira")
    return found[0]


def harness(code):
    """The testbench around the macro: supply through 10 ohm, trim pins and PD through 1 kohm, 10 pF on VREF."""
    lines = [f".param code={code}",
             ".func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}",
             "Vsupply supply 0 {vdd}",
             "Rsupply supply VDDA 10",
             "Vdigital VDDD 0 {vddd}"]
    for bit in range(6):
        lines += [f"Vtrim{bit} drive{bit} 0 dc {{vddd*bit({bit})}} pwl(0 0 1n {{vddd*bit({bit})}})",
                  f"Rtrim{bit} drive{bit} TRIM{bit} 1k"]
    lines += ["Vpd drive_pd 0 0",
              "Rpd drive_pd PD 1k",
              "Xdut VDDA 0 VDDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PD VREF anira",
              "Cload VREF 0 10p",
              NODESET]
    return "\n".join(lines)


def simulate(deck, folder, name):
    """Runs one deck in batch mode and returns every 'name = number' it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if failed := FAILURE.search(text):
        raise SimulationError(f"{path}: {failed[0].strip()} (see {log})")
    values = {}
    for key, word in VALUE.findall(text):
        try:
            values[key.lower()] = float(word)
        except ValueError:
            continue
    return values


def number(values, key, where):
    if key not in values:
        raise SimulationError(f"{where} printed no {key}")
    if not math.isfinite(values[key]):
        raise SimulationError(f"{where} printed {key} = {values[key]}")
    return values[key]


# process, passives and diodes of the sign-off corners
PROCESS = {"tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"),
           "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"),
           "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff")}


def kit_setup(folder, temp=27, supply=3.3, digital=1.2, corner="tt"):
    """A header and start-up file for runs outside signoff, as signoff writes them, at a corner's process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    if corner not in PROCESS:
        raise SimulationError(f"no corner {corner!r}; the corners are {', '.join(PROCESS)}")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    models = kit / "models"
    mos, res, cap, hbt, dio = PROCESS[corner]
    header = [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerMOShv.lib {mos}",
              f".lib {models}/cornerRES.lib {res}", f".lib {models}/cornerCAP.lib {cap}",
              f".lib {models}/cornerHBT.lib {hbt}", f".lib {models}/cornerDIO.lib {dio}",
              ".option seed=1 method=gear reltol=1e-4 rshunt=1e12", f".temp {temp}", f".param vdd={supply}", f".param vddd={digital}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder / "header.spice"


def q1_cells(folder, area):
    """The eight blocks, with Q1's emitter area scaled as a mismatch sample would scale it."""
    plain = "XQ1 va va vssa vssa npn13G2 selft=0"
    return cells(folder, {plain: f"{plain} Nx={area:g}"})


def cells(folder, replace=None):
    """The eight blocks as one netlist, as signoff hands them to a command bench."""
    text = "\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS)
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"'{old}' is not in the blocks")
        text = text.replace(old, new)
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


class Reference:
    """The macro on the cells that signoff hands a command bench, read at DC operating points."""

    def __init__(self, header, netlist, folder):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.code, self.runs = None, 0

    @classmethod
    def from_signoff(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])

    def deck(self, code, temp, supply, analysis):
        return "\n".join([
            "anira reading",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            top_subckt(),
            f".temp {temp}",
            ".option itl2=500",
            f".param vdd={supply}",
            harness(code),
            ".control",
            "set numdgt=10",
            analysis,
            ".endc",
            ".end", ""])

    def write(self, code):
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise SimulationError(f"code {code!r} is not 0 to 63")
        self.code = code

    def read(self, temp=27, supply=3.3):
        if self.code is None:
            raise SimulationError("read before any code was written")
        self.runs += 1
        name = f"read{self.runs:02d}_code{self.code}"
        values = simulate(self.deck(self.code, temp, supply, "op\nlet vref = v(VREF)\nprint vref"), self.folder, name)
        return number(values, "vref", name)

    def sweep_temperature(self, start, stop, step, supply):
        """VREF against temperature, swept from hot to cold: upward from -40 C the npn13G2 can lose convergence."""
        if self.code is None:
            raise SimulationError("sweep before any code was written")
        count = int(round((stop - start) / step)) + 1
        temps = [start + index * step for index in range(count)]
        name = f"sweep_code{self.code}"
        table = self.folder / f"{name}.txt"
        table.unlink(missing_ok=True)
        analysis = f"dc temp {stop:g} {start:g} {-step:g}\nwrdata {table.name} v(VREF)"
        simulate(self.deck(self.code, 27, supply, analysis), self.folder, name)
        return read_sweep(table, temps)


def read_sweep(table, temps):
    """Temperatures and VREF, coldest first, from the two columns that wrdata wrote; they must match the asked points."""
    if not Path(table).exists():
        raise SimulationError(f"{table} was not written")
    found = []
    for line in Path(table).read_text().split("\n"):
        if not line.strip():
            continue
        try:
            temp, volt = map(float, line.split())
        except ValueError:
            raise SimulationError(f"{table}: unreadable line {line!r}") from None
        found.append((temp, volt))
    found.sort()
    if len(found) != len(temps) or any(abs(temp - asked) > 1e-6 for (temp, _), asked in zip(found, temps)):
        raise SimulationError(f"{table}: {len(found)} sweep points do not match the {len(temps)} asked")
    volts = [volt for _, volt in found]
    if not all(map(math.isfinite, volts)):
        raise SimulationError(f"{table}: a swept VREF is not finite")
    return [temp for temp, _ in found], volts
