import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)
MOS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
NPN_CELL_UM2 = 6.7 * 7.11  # the kit's fixed npn13G2 cell, as placed in the drawn core


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def device_area_um2(line):
    """Area of one kit device: gate, source and drain for MOS, the body of rppd, rhigh and cap_cmim, the npn13G2 cell."""
    words = line.split()
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    model = [word for word in words[1:] if "=" not in word][-1].lower()

    def size(key):
        if key not in settings:
            raise ValueError(f"{words[0]}: {model} has no {key}")
        return spice_number(settings[key])

    if model in MOS:
        return size("w") * size("l") * 1e12 + (size("as") + size("ad")) * 1e12
    if model in ("rppd", "rhigh", "cap_cmim"):
        return size("w") * size("l") * 1e12
    if model == "npn13g2":
        return NPN_CELL_UM2
    raise ValueError(f"{words[0]}: no area rule for {model}")


def netlist_area_um2(text):
    """Summed device area of every subcircuit's kit devices; wire capacitors count nothing."""
    total, devices = 0.0, 0
    for line in statements(text):
        if line[0] in "Xx":
            total += device_area_um2(line)
            devices += 1
        elif line[0] in "MmQqDd":
            raise ValueError(f"{line.split()[0]}: a bare device has no area rule, use the kit's subcircuit")
    if not devices:
        raise ValueError("the netlist holds no device")
    return total


def instances(text, subckt):
    """How many times each subcircuit is placed in one subcircuit's body."""
    body, inside = [], False
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and line[0] in "Xx":
            body.append([word for word in words[1:] if "=" not in word][-1])
    if not body:
        raise ValueError(f"no instance in subckt {subckt}")
    counts = {}
    for name in body:
        counts[name] = counts.get(name, 0) + 1
    return counts
