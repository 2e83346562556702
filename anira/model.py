import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TNOM = 27.0
T0 = TNOM + 273.15
I0 = 1e-6               # amps, the reference current of the VBE fit
EMITTER_RATIO = 8       # the design's Q2 units per Q1, stated in model/anira.va as well
SUPPLY_ORDER = 7         # poles of the supply response, the order that model/anira.va realises
SUPPLY_SCALE = 1e6       # Hz, the frequency that s is scaled by in the supply fit
SUPPLY_ITERATIONS = 40

MODEL = Path(__file__).resolve().parent.parent / "model" / "anira.va"


class FitError(ValueError):
    pass


# INPUT CHECKS

def _array(name, values, ndim):
    if values is None:
        raise FitError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not numeric ({error})") from None
    if array.ndim != ndim:
        raise FitError(f"{name} must have {ndim} dimension(s), got shape {array.shape}")
    if array.size == 0:
        raise FitError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} has a non-finite value")
    return array


def _grid(temps_c, currents, volts):
    temps = _array("temps_c", temps_c, 1)
    currents = _array("currents", currents, 1)
    volts = _array("volts", volts, 2)
    if volts.shape != (temps.size, currents.size):
        raise FitError(f"volts has shape {volts.shape}, not {temps.size} temperatures by {currents.size} currents")
    if np.any(currents <= 0):
        raise FitError("currents must be positive")
    if np.unique(temps).size < 3:
        raise FitError("the fit needs at least 3 distinct temperatures")
    return temps, currents, volts


def thermal_voltage(temps_c):
    return BOLTZMANN * (np.asarray(temps_c, dtype=float) + 273.15) / CHARGE


# DIODE
# VBE(T, I) = VG0 (1 - T/T0) + VBE0 T/T0 - XTI VT ln(T/T0) + KT2 VT (T - T0)
#             + NF (1 + TNF (T - T0)) VT ln(I/I0) + RS I
# Every term is linear in its parameter, so one least-squares solve fits them all.

VBE_NAMES = ("vg0", "vbe0", "xti", "kt2", "nf", "tnf", "rs")


def _vbe_columns(temps_c, currents):
    kelvin = np.asarray(temps_c, dtype=float) + 273.15
    vt = BOLTZMANN * kelvin / CHARGE
    delta = kelvin - T0
    log_current = np.log(np.asarray(currents, dtype=float) / I0)
    ones = np.ones_like(kelvin * log_current)
    return [(1 - kelvin / T0) * ones, kelvin / T0 * ones, -vt * np.log(kelvin / T0) * ones,
            vt * delta * ones, vt * log_current, vt * delta * log_current, np.asarray(currents) * ones]


def fit_vbe(temps_c, currents, volts):
    """Diode voltage against temperature (rows) and forced current (columns)."""
    temps, currents, volts = _grid(temps_c, currents, volts)
    if currents.size < 3:
        raise FitError("the VBE fit needs at least 3 currents")
    grid_t, grid_i = np.meshgrid(temps, currents, indexing="ij")
    matrix = np.column_stack([column.ravel() for column in _vbe_columns(grid_t, grid_i)])
    solution, *_ = np.linalg.lstsq(matrix, volts.ravel(), rcond=None)
    nf = solution[4]
    if not 0.9 < nf < 1.2:
        raise FitError(f"fitted NF = {nf:.4f} is not near 1; the diode data are wrong")
    params = dict(zip(VBE_NAMES, solution))
    params["tnf"] = solution[5] / nf
    residual = volts.ravel() - matrix @ solution
    return params, float(np.abs(residual).max())


def vbe(params, temps_c, currents):
    temps_c, currents = np.broadcast_arrays(np.asarray(temps_c, dtype=float), np.asarray(currents, dtype=float))
    if np.any(currents <= 0):
        raise FitError("currents must be positive")
    columns = _vbe_columns(temps_c, currents)
    weights = [params["vg0"], params["vbe0"], params["xti"], params["kt2"], params["nf"],
               params["nf"] * params["tnf"], params["rs"]]
    return sum(weight * column for weight, column in zip(weights, columns))


def fit_r1(temps_c, currents, volts, diode, ratio=EMITTER_RATIO):
    """R1 at each temperature from V(vb) with the current forced into R1 and Q2.

    V(vb) = R1 I + VBE(I / N). Differences between currents drop VBE's level, which holds the
    emitter area, so only the slope NF VT ln I and RS / N of the Q2 array are taken from the diode fit.
    """
    temps, currents, volts = _grid(temps_c, currents, volts)
    if currents.size < 2:
        raise FitError("R1 needs at least 2 currents")
    values = []
    for row, temp in enumerate(temps):
        vt = float(thermal_voltage(temp))
        nf = diode["nf"] * (1 + diode["tnf"] * (temp - TNOM))
        level = volts[row] - nf * vt * np.log(currents / I0)
        slope, _ = np.polyfit(currents, level, 1)
        values.append(slope - diode["rs"] / ratio)
    values = np.array(values)
    if np.any(values <= 0):
        raise FitError("a fitted R1 is not positive")
    return values


# RESISTORS AND SMOOTH TEMPERATURE TERMS

def fit_tc(temps_c, values):
    """R(T) = R0 (1 + TC1 (T - TNOM) + TC2 (T - TNOM)^2)."""
    temps = _array("temps_c", temps_c, 1)
    values = _array("values", values, 1)
    if temps.size != values.size:
        raise FitError(f"temps_c has {temps.size} values but values has {values.size}")
    if np.unique(temps).size < 3:
        raise FitError("a TC fit needs at least 3 distinct temperatures")
    if np.any(values <= 0):
        raise FitError("a resistance must be positive")
    delta = temps - TNOM
    c2, c1, c0 = np.polyfit(delta, values, 2)
    return float(c0), float(c1 / c0), float(c2 / c0)


def resistance(r0, tc1, tc2, temps_c):
    delta = np.asarray(temps_c, dtype=float) - TNOM
    return r0 * (1 + tc1 * delta + tc2 * delta ** 2)


def fit_base_share(temps_c, base, diode_current):
    """KB(T) = KB0 (T/T0)^XKB, the base current of bg_bias's copy over the Q2 branch's current."""
    temps = _array("temps_c", temps_c, 1)
    base = _array("base", base, 1)
    diode_current = _array("diode_current", diode_current, 1)
    if not temps.size == base.size == diode_current.size:
        raise FitError("temps_c, base and diode_current differ in length")
    share = base / diode_current
    if np.any(share <= 0) or np.any(share >= 0.1):
        raise FitError("the base current share is outside 0 to 0.1")
    slope, level = np.polyfit(np.log((temps + 273.15) / T0), np.log(share), 1)
    return float(math.exp(level)), float(slope)


def fit_offset(temps_c, offsets):
    """Vos(T) = VOS0 + VOS1 dT + VOS2 dT^2 + VOS3 dT^3, dT = T - TNOM, at one supply."""
    temps = _array("temps_c", temps_c, 1)
    offsets = _array("offsets", offsets, 1)
    if temps.size != offsets.size:
        raise FitError(f"temps_c has {temps.size} values but offsets has {offsets.size}")
    if np.unique(temps).size < 5:
        raise FitError("the offset fit needs at least 5 distinct temperatures")
    solution = np.polyfit(temps - TNOM, offsets, 3)[::-1]
    return dict(zip(("vos0", "vos1", "vos2", "vos3"), map(float, solution)))


# SMALL SIGNAL

def _responses(freqs, responses):
    freqs = _array("freqs", freqs, 1)
    if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise FitError("freqs must be positive and increasing")
    if responses is None or len(responses) == 0:
        raise FitError("the responses are missing")
    found = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != freqs.shape or not np.all(np.isfinite(response)):
            raise FitError("each response must be finite and as long as freqs")
        if np.any(response == 0):
            raise FitError("a response is zero at some frequency")
        found.append(response)
    return freqs, found


def powers(freqs, order):
    """Columns 1, s, s^2 ... with s = j f / SUPPLY_SCALE."""
    scaled = 1j * np.asarray(freqs, dtype=float) / SUPPLY_SCALE
    return np.column_stack([scaled ** index for index in range(order + 1)])


def rational(freqs, numerator, denominator):
    numerator, denominator = np.asarray(numerator, dtype=float), np.asarray(denominator, dtype=float)
    if numerator.size != denominator.size:
        raise FitError("numerator and denominator differ in order")
    columns = powers(freqs, numerator.size - 1)
    return (columns @ numerator) / (columns @ denominator)


def fit_rational(freqs, responses, order=SUPPLY_ORDER, iterations=SUPPLY_ITERATIONS):
    """N_k(s) / D(s) for each response k, on one denominator with D(0) = 1.

    Each N_k(0) is the response's value at the first frequency, taken as DC, so the DC transfer is
    kept exactly. Sanathanan-Koerner iterations solve for the rest, each a linear least-squares
    problem weighted by 1 / |H_k D|, so the fit is in relative error across the band.
    """
    freqs, responses = _responses(freqs, responses)
    if not isinstance(order, int) or order < 1 or freqs.size < 2 * order * (len(responses) + 1):
        raise FitError(f"order {order!r} does not suit {freqs.size} frequencies")
    levels = []
    for response in responses:
        if abs(response[0].imag) > 0.05 * abs(response[0]):
            raise FitError("a response is not flat at the first frequency")
        levels.append(response[0].real)
    columns = powers(freqs, order)
    count = len(responses)
    denominator_values = np.ones(freqs.size, dtype=complex)
    for _ in range(iterations):
        blocks, targets = [], []
        for index, (response, level) in enumerate(zip(responses, levels)):
            weight = 1 / np.abs(response * denominator_values)
            block = np.zeros((freqs.size, order + count * order), dtype=complex)
            block[:, :order] = -response[:, None] * columns[:, 1:] * weight[:, None]
            block[:, order + index * order:order + (index + 1) * order] = columns[:, 1:] * weight[:, None]
            blocks.append(block)
            targets.append((response - level) * weight)
        matrix, target = np.vstack(blocks), np.concatenate(targets)
        matrix, target = np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag])
        scale = np.linalg.norm(matrix, axis=0)
        if np.any(scale == 0):
            raise FitError("the supply fit has a column without data")
        solution = np.linalg.lstsq(matrix / scale, target, rcond=None)[0] / scale
        denominator = np.concatenate([[1.0], solution[:order]])
        denominator_values = columns @ denominator
    numerators = [np.concatenate([[level], solution[order + index * order:order + (index + 1) * order]])
                  for index, level in enumerate(levels)]
    poles = np.roots(denominator[::-1])
    if np.any(poles.real >= 0):
        raise FitError("the fitted supply response has a pole in the right half plane")
    return numerators, denominator


def worst_db(freqs, first, second, top=20e6):
    """Worst magnitude difference in dB between two responses, from the first frequency to top."""
    freqs, (first, second) = _responses(freqs, [first, second])
    band = freqs <= top * (1 + 1e-9)
    if band.sum() < 2:
        raise FitError(f"fewer than 2 frequencies up to {top:g} Hz")
    return float(np.abs(20 * np.log10(np.abs(first[band]) / np.abs(second[band]))).max())


def fit_source_resistance(codes, ohms):
    """ROUT(k) = ROUT0 + ROUT1 x + ROUT2 x^2, x = k / 63, through the measured codes."""
    codes = _array("codes", codes, 1)
    ohms = _array("ohms", ohms, 1)
    if codes.size != ohms.size or np.unique(codes).size < 3:
        raise FitError("the source resistance needs 3 distinct codes, each with a value")
    if np.any(ohms <= 0):
        raise FitError("a source resistance must be positive")
    c2, c1, c0 = np.polyfit(codes / 63, ohms, 2)
    return float(c0), float(c1), float(c2)


# SPREAD

def area_sigma(v0_sigma, per_area, from_offset):
    """Sigma of Q1's relative area that, with the offset's share, gives the measured V0 sigma."""
    for name, value in (("v0_sigma", v0_sigma), ("per_area", per_area), ("from_offset", from_offset)):
        if value is None or not math.isfinite(float(value)):
            raise FitError(f"{name} = {value!r} is not a finite number")
    if v0_sigma < 0 or from_offset < 0:
        raise FitError("a sigma must not be negative")
    if per_area == 0:
        raise FitError("V0 does not move with Q1's area")
    return math.sqrt(max(v0_sigma ** 2 - from_offset ** 2, 0.0)) / abs(per_area)


# COMPARISON

def worst_difference(first, second):
    first = _array("first", first, 1)
    second = _array("second", second, 1)
    if first.size != second.size:
        raise FitError(f"first has {first.size} values but second has {second.size}")
    return float(np.abs(first - second).max())


def read_columns(path, count):
    """The scale and value columns of a wrdata table written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != count + 1:
        raise FitError(f"{path}: {table.shape[1]} columns, not the scale and {count} values")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1:]


# CHARACTERISATION
# The level of VREF is fitted only from Q1, the resistors, the bias copy's base current and the
# amplifier's offset, none of which sees the emitter ratio. The whole reference gives the offset
# and the small-signal figures, never a level or a slope of VREF.

CURRENTS = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 6e-6, 8e-6)
HOT, COLD, STEP = 125, -40, 5
SWEEP = f"dc temp {HOT} {COLD} {-STEP}"
TEMPS = [HOT - STEP * index for index in range((HOT - COLD) // STEP + 1)]
# The fits take every third point of the sweep, which keeps the block deck's 16 cores to a minute.
FIT_STEP = 15
FIT_SWEEP = f"dc temp {HOT} {COLD} {-FIT_STEP}"
FIT_TEMPS = TEMPS[::FIT_STEP // STEP]
SUPPLY_CODES = (0, 32, 63)
TAPS = 64
LOW, HIGH = 0.7, 1.25    # volts on the resistor chain, near VA and VTOP in operation
PROBE = 4e-6             # amps into R1 and Q2 beside the bias copy's bases


def _core(name, vtop, va, vb, taps):
    return f"X{name} {vtop} {va} {vb} " + " ".join(f"{taps}{k}" for k in range(TAPS)) + " 0 bg_core"


def block_deck(header, netlist, supply):
    lines = ["model blocks", f'.include "{header}"', f'.include "{netlist}"', ".option itl2=500",
             f"Vdd vdd 0 {supply}", "",
             "* Q1 ALONE",
             "* E holds VTOP on VA, so R2A carries nothing and the forced current is Q1's own."]
    for index, current in enumerate(CURRENTS):
        lines += [f"Iq{index} 0 qa{index} {current:g}", f"Eq{index} qt{index} 0 qa{index} 0 1",
                  _core(f"q{index}", f"qt{index}", f"qa{index}", f"qb{index}", f"qk{index}_")]
    lines += ["", "* R1 AND Q2", "* E holds VTOP on VB, so the forced current runs through R1 into Q2."]
    for index, current in enumerate(CURRENTS):
        lines += [f"Ir{index} 0 rb{index} {current:g}", f"Er{index} rt{index} 0 rb{index} 0 1",
                  _core(f"r{index}", f"rt{index}", f"ra{index}", f"rb{index}", f"rk{index}_")]
    lines += ["", "* R2A AND ITS TAPS, R2B HELD AT ZERO VOLTS",
              f"Vaa aa 0 {LOW}", f"Vat at 0 {HIGH}", f"Vab ab 0 {HIGH}", _core("ca", "at", "aa", "ab", "ak"),
              "", "* R2A AND R2B TOGETHER, VA LEFT ON Q1",
              f"Vbb bb 0 {LOW}", f"Vbt bt 0 {HIGH}", _core("cb", "bt", "ba", "bb", "bk"),
              "", "* BASE CURRENT OF THE BIAS COPY",
              "* E holds VTOP on VB, so the probe current runs through R1 into Q2 and into the copy's bases.",
              f"Ik 0 kb {PROBE:g}", "Ek kt 0 kb 0 1", _core("k", "kt", "ka", "kb", "kk"),
              "Vkm kb kbb 0", "Xbias vdd 0 kbb ktail kvpb kvpc kvnc 0 vdd bg_bias", ""]
    vectors = ([f"v(qa{index})" for index in range(len(CURRENTS))]
               + [f"v(rb{index})" for index in range(len(CURRENTS))]
               + ["i(Vat)", "i(Vbt)", "v(ba)", "i(Vkm)", "v(kb)"] + [f"v(ak{k})" for k in range(TAPS)])
    lines += [".control", "set numdgt=10", "set wr_singlescale", FIT_SWEEP, "wrdata blocks.txt " + " ".join(vectors),
              ".endc", ".end", ""]
    return "\n".join(lines)


def fit_blocks(table):
    """Diode, resistors and base-current share from the columns of the block deck."""
    temps, columns = table
    count = len(CURRENTS)
    if list(np.round(temps, 6)) != FIT_TEMPS:
        raise FitError("the block sweep's temperatures are not the ones asked")
    q1 = columns[:, :count]
    vb = columns[:, count:2 * count]
    r2a_current, both_current, va_floating, base, vb_base = columns[:, 2 * count:2 * count + 5].T
    taps = columns[:, 2 * count + 5:]
    if taps.shape[1] != TAPS:
        raise FitError(f"{taps.shape[1]} tap columns, not {TAPS}")

    diode, vbe_error = fit_vbe(temps, CURRENTS, q1)
    r1 = fit_r1(temps, CURRENTS, vb, diode)

    # R2A from its own current, the taps as shares of it, R2B from the rest of the second current
    r2a = (HIGH - LOW) / -r2a_current
    share = (taps - LOW) / (HIGH - LOW)
    slope, start = np.polyfit(np.arange(TAPS), share.T, 1)
    tap_error = float(np.abs(share - (start[:, None] + slope[:, None] * np.arange(TAPS))).max())
    r2b = (HIGH - LOW) / (-both_current - (HIGH - va_floating) / r2a)

    params = {"VG0": diode["vg0"], "VBE0": diode["vbe0"], "XTI": diode["xti"], "KT2": diode["kt2"],
              "NF": diode["nf"], "TNF": diode["tnf"], "RS": diode["rs"]}
    for name, values in (("R1", r1), ("RBASE", start * r2a), ("RSTEP", slope * r2a),
                         ("RTOP", (1 - start - 63 * slope) * r2a), ("R2B", r2b)):
        params[name], params[name + "TC1"], params[name + "TC2"] = fit_tc(temps, values)
    params["KB"], params["XKB"] = fit_base_share(temps, base, PROBE - base)
    return params, {"vbe_fit_uv": vbe_error * 1e6, "tap_line_ppm": tap_error * 1e6}


# WHOLE REFERENCE

def offset_deck(reference, supply):
    analysis = "\n".join(["set wr_singlescale", FIT_SWEEP, "let vos = v(xdut.va) - v(xdut.vb)", "wrdata offset.txt vos"])
    return reference.deck(32, 27, supply, analysis)


def supply_deck(reference, code, temp, supply):
    analysis = "\n".join(["set wr_singlescale", "ac dec 10 0.1 100meg", "let ratio = v(VREF) / v(VDDA)",
                          "let re = real(ratio)", "let im = imag(ratio)", f"wrdata supply_{code}.txt re im"])
    deck = reference.deck(code, temp, supply, analysis)
    if "Vsupply supply 0 {vdd}" not in deck:
        raise FitError("the harness no longer has the supply line that the AC run drives")
    return deck.replace("Vsupply supply 0 {vdd}", "Vsupply supply 0 dc {vdd} ac 1")


def output_deck(reference, code, temp, supply):
    analysis = "\n".join(["ac lin 1 1 1", "let rout = real(v(VREF))", "print rout"])
    deck = reference.deck(code, temp, supply, analysis)
    if "Cload VREF 0 10p" not in deck:
        raise FitError("the harness no longer has the load line that the AC run sits beside")
    return deck.replace("Cload VREF 0 10p", "Cload VREF 0 10p\nIprobe 0 VREF dc 0 ac 1")


def fit_supply(freqs, responses, codes=SUPPLY_CODES):
    """The supply response at the pin into 10 pF, as code-0 and code-63 numerators on one denominator.

    The model takes N(s) = N_0(s) + (k / 63) (N_63(s) - N_0(s)) for code k, so its DC transfer is a
    straight line in the code, as the transistors' is.
    """
    codes = list(codes)
    if len(responses) != len(codes):
        raise FitError(f"{len(responses)} supply responses for {len(codes)} codes")
    if 0 not in codes or 63 not in codes:
        raise FitError("the supply fit needs codes 0 and 63")
    ends = [np.asarray(responses[codes.index(code)], dtype=float) for code in (0, 63)]
    for code, columns in zip((0, 63), ends):
        if columns.ndim != 2 or columns.shape[1] != 2:
            raise FitError(f"the supply response at code {code} is not real and imaginary columns")
    (low, high), denominator = fit_rational(freqs, [columns[:, 0] + 1j * columns[:, 1] for columns in ends])
    params = {"PSR0": low[0], "PSR1": high[0] - low[0]}
    for index in range(1, SUPPLY_ORDER + 1):
        params[f"SA{index}"] = low[index]
        params[f"SB{index}"] = high[index] - low[index]
        params[f"SD{index}"] = denominator[index]
    return {key: float(value) for key, value in params.items()}


def supply_numerator(params, code):
    """Numerator and denominator coefficients of the model's supply response at one code."""
    share = code / 63
    numerator = [params["PSR0"] + share * params["PSR1"]]
    numerator += [params[f"SA{index}"] + share * params[f"SB{index}"] for index in range(1, SUPPLY_ORDER + 1)]
    denominator = [1.0] + [params[f"SD{index}"] for index in range(1, SUPPLY_ORDER + 1)]
    return np.array(numerator), np.array(denominator)


# MODEL RUN

def compile_model(folder):
    """OpenVAF into the run folder; the output is checked, since a failed compile can leave an old file."""
    import subprocess
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "anira.osdi"
    target.unlink(missing_ok=True)
    try:
        done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise FitError("openvaf is not on PATH") from None
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise FitError(f"openvaf failed on {MODEL}; see {folder / 'openvaf.log'}")
    return target


def declared_parameters(path=MODEL):
    """Names of the parameters that the Verilog-A module declares, in capitals."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} is missing")
    names = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", path.read_text(), re.M)
    if not names:
        raise FitError(f"{path} declares no parameter")
    return {name.upper() for name in names}


def model_card(name, params, declared=None):
    """A .model line. ngspice ignores a name that the module lacks, so any such key is refused here."""
    declared = declared_parameters() if declared is None else declared
    unknown = sorted(key for key in params if key.upper() not in declared)
    if unknown:
        raise FitError(f"{MODEL.name} declares no parameter {', '.join(unknown)}")
    bad = [key for key, value in params.items() if not math.isfinite(float(value))]
    if bad:
        raise FitError(f"parameter {bad[0]} is not finite")
    return f".model {name} anira " + " ".join(f"{key.lower()}={float(value):.10g}" for key, value in sorted(params.items()))


def model_deck(osdi, parts, supply, digital, analysis):
    """One model instance for each (params, code) in parts, each on its own supply resistor and load."""
    lines = ["anira model", f"Vsupply supply 0 {supply}", f"Vdigital high 0 {digital}"]
    declared = declared_parameters()
    for index, (params, code) in enumerate(parts):
        if not (isinstance(code, int) and 0 <= code <= 63):
            raise FitError(f"code {code!r} is not 0 to 63")
        pins = []
        for bit in range(6):
            level = "high" if code >> bit & 1 else "0"
            lines.append(f"Rtrim{index}_{bit} {level} trim{index}_{bit} 1k")
            pins.append(f"trim{index}_{bit}")
        lines += [model_card(f"part{index}", params, declared),
                  f"Rsupply{index} supply vdda{index} 10",
                  f"N{index} vdda{index} 0 {' '.join(pins)} vref{index} part{index}",
                  f"Cload{index} vref{index} 0 10p"]
    lines += [".control", f"pre_osdi {osdi}", "set numdgt=10", "set wr_singlescale", analysis, ".endc", ".end", ""]
    return "\n".join(lines)


def characterise(reference, folder, supply, temp):
    """Every model parameter at one corner, from the runs it makes itself, with the figures beside them."""
    from anira.ngspice import number, simulate
    folder = Path(folder)

    # BLOCKS
    simulate(block_deck(reference.header, reference.netlist, supply), folder, "blocks")
    params, figures = fit_blocks(read_columns(folder / "blocks.txt", 2 * len(CURRENTS) + 5 + TAPS))
    params = {key.upper(): value for key, value in params.items()}

    # OFFSET AT THE CORNER'S SUPPLY
    simulate(offset_deck(reference, supply), folder, "offset")
    temps, columns = read_columns(folder / "offset.txt", 1)
    if list(temps.round(6)) != FIT_TEMPS:
        raise FitError("the offset sweep's temperatures are not the ones asked")
    params.update({key.upper(): value for key, value in fit_offset(temps, columns[:, 0]).items()})

    # SOURCE RESISTANCE AND SUPPLY RESPONSE
    # The DC supply rejection is the AC run's, about the corner's supply, since the offset's own
    # supply slope is a few microvolts and near the solver's tolerance.
    ohms, responses, freqs = [], [], None
    for code in SUPPLY_CODES:
        values = simulate(output_deck(reference, code, temp, supply), folder, f"output_{code}")
        ohms.append(number(values, "rout", f"output_{code}"))
        figures[f"rout{code}_kohm"] = ohms[-1] / 1e3
        simulate(supply_deck(reference, code, temp, supply), folder, f"supply_{code}")
        scale, columns = read_columns(folder / f"supply_{code}.txt", 2)
        if freqs is not None and not np.allclose(scale, freqs):
            raise FitError(f"the supply run at code {code} has other frequencies")
        freqs = scale
        responses.append(columns)
    params["ROUT0"], params["ROUT1"], params["ROUT2"] = fit_source_resistance(SUPPLY_CODES, ohms)
    params.update(fit_supply(freqs, responses))
    params["VDD0"] = supply
    for code, columns in zip(SUPPLY_CODES, responses):
        figures[f"psrr{code}_dc_db"] = -20 * math.log10(abs(columns[0, 0]))
    return params, figures


def model_supply(osdi, params, supply, digital, folder, codes=(0, 63)):
    """The compiled model's supply transfer V(VREF) / V(VDDA) at each code, into 10 pF, on the AC grid."""
    from anira.ngspice import simulate
    vectors = []
    analysis = ["ac dec 10 0.1 100meg"]
    for index in range(len(codes)):
        analysis += [f"let re{index} = real(v(vref{index}) / v(vdda{index}))",
                     f"let im{index} = imag(v(vref{index}) / v(vdda{index}))"]
        vectors += [f"re{index}", f"im{index}"]
    analysis.append("wrdata model_supply.txt " + " ".join(vectors))
    deck = model_deck(osdi, [(params, code) for code in codes], supply, digital, "\n".join(analysis))
    deck = deck.replace(f"Vsupply supply 0 {supply}\n", f"Vsupply supply 0 dc {supply} ac 1\n", 1)
    simulate(deck, folder, "model_supply")
    freqs, columns = read_columns(Path(folder) / "model_supply.txt", 2 * len(codes))
    return freqs, [columns[:, 2 * index] + 1j * columns[:, 2 * index + 1] for index in range(len(codes))]


def sweep_model(osdi, parts, supply, digital, folder, name):
    """VREF of each (params, code) from -40 to 125 C, coldest first, one row a part."""
    from anira.ngspice import simulate
    analysis = "\n".join([SWEEP, f"wrdata {name}.txt " + " ".join(f"v(vref{index})" for index in range(len(parts)))])
    simulate(model_deck(osdi, parts, supply, digital, analysis), folder, name)
    temps, columns = read_columns(Path(folder) / f"{name}.txt", len(parts))
    order = temps.argsort()
    if list(temps[order].round(6)) != sorted(TEMPS):
        raise FitError("the model sweep's temperatures are not the ones asked")
    return temps[order], columns[order].T
