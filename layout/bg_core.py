import importlib.util
import os
import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TECH = KIT / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(TECH))
sys.path[:0] = [str(TECH / "python"), str(TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib

source = importlib.util.spec_from_file_location("bg_core_netlist", ROOT / "spice" / "bg_core.py")
netlist = importlib.util.module_from_spec(source)
source.loader.exec_module(netlist)

GDS = ROOT / "build" / "layout" / "bg_core.gds"
PNG = ROOT / "doc" / "bg_core_layout.png"

# RULES AND PITCHES (um)
PITCH = 3.0             # poly gap 1 um clears SalBlock space 0.42 and pSD space 0.31
BAR = (0.13, 0.43)      # rppd contact bar, beyond each end of the body
TRACK = 0.8             # Metal2 0.4 wide and 0.4 apart, above the 0.24 wide-line space
WIRE = 0.4
VIA = 0.19
TIE_WIDTH = 1.0
TIE_GAP = 1.2           # ptap1 Activ to the rppd poly
NPN_PITCH = (6.7, 7.11)
NPN_BASE = -1.14        # base and collector bars, from the emitter centre
NPN_COLLECTOR = 1.13
NPN_STACK = 1.5         # x of the collector-base via stack, clear of the emitter's Metal2


def sizes(text):
    return dict(item.split("=") for item in text.split())


def microns(value):
    return float(value.rstrip("u"))


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bg_core")

METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cut, lower, upper, x, y):
    rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for layer in (lower, upper):
        rect(layer, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def via1(x, y):
    via(VIA1, METAL1, METAL2, x, y)


def via2(x, y):
    via(VIA2, METAL2, METAL3, x, y)


def label(layer, name, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def tie(x, y, width, height):
    cell = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:g}u", "l": f"{height:g}u"})
    place(cell, x, y)


# RESISTOR CHAINS
# Each chain lists its units in series order with its nodes. Every unit turns the chain over, so each
# link lands in the channel where the two neighbours meet.
long_size = sizes(netlist.LONG)
short_size = sizes(netlist.SHORT)
LONG_L = microns(long_size["l"])
SHORT_L = microns(short_size["l"])
for name in ("R1_UNITS", "BASE_UNITS", "TOP_UNITS", "R2B_UNITS", "BASE_TRIMS"):
    assert getattr(netlist, name) % 2 == 0, f"{name} must be even for the mirrored rows"


def spread(counts):
    placed = dict.fromkeys(counts, 0)
    total = sum(counts.values())
    order = []
    for index in range(total):
        name = max(counts, key=lambda key: counts[key] * (index + 0.5) / total - placed[key])
        placed[name] += 1
        order.append(name)
    return order


def mirrored(half):
    return half + half[::-1]


def nodes(start, prefix, count, end):
    return [start, *(f"{prefix}{index}" for index in range(1, count)), end]


# long row, mirrored about R1 at the centre
half = spread({"b": netlist.R2B_UNITS // 2, "low": netlist.BASE_UNITS // 2, "up": netlist.TOP_UNITS // 2})
long_order = ["dummy", *mirrored(half + ["r1"] * (netlist.R1_UNITS // 2)), "dummy"]
# vtop enters the upper R2A units from the left, so their nodes run from vtop down to tap63
long_nodes = {
    "r1": nodes("vb", "r1m", netlist.R1_UNITS, "vq"),
    "low": nodes("va", "ab", netlist.BASE_UNITS, "ab_t0"),
    "up": nodes("tap63", "at", netlist.TOP_UNITS, "vtop")[::-1],
    "b": nodes("vtop", "bb", netlist.R2B_UNITS, "bb_t0"),
}

# short rows, with the R2A and R2B trims at the right of the upper row and the tap run folded back below
tap_units = netlist.TAPS - 1
trim_count = 2 * netlist.BASE_TRIMS
upper_taps = (tap_units - trim_count) // 2
upper_taps -= 1 - upper_taps % 2    # odd, so the run turns down into the channel between the rows
lower_taps = tap_units - upper_taps
trim_order = mirrored(["at", "bt"] * (netlist.BASE_TRIMS // 2))
upper_order = ["dummy", *(["tap"] * upper_taps), *trim_order, "dummy"]
lower_order = ["dummy", *(["tap"] * lower_taps), "dummy"]

taps = [f"tap{index}" for index in range(netlist.TAPS)]
chains = []
for name, node_list in long_nodes.items():
    positions = [(index, "long") for index, kind in enumerate(long_order) if kind == name]
    chains.append((positions, node_list, "bottom"))
for name, node_list in (("at", nodes("ab_t0", "ab_t", netlist.BASE_TRIMS, "tap0")),
                        ("bt", nodes("bb_t0", "bb_t", netlist.BASE_TRIMS, "vb"))):
    positions = [(index, "upper") for index, kind in enumerate(upper_order) if kind == name][::-1]
    chains.append((positions, node_list, "top"))
chains.append(([(index, "upper") for index in range(upper_taps, 0, -1)], taps[:upper_taps + 1], "top"))
chains.append(([(index, "lower") for index in range(1, lower_taps + 1)], taps[upper_taps:], "top"))

# nets at the top and bottom of every unit
terminals = {}
for positions, node_list, side in chains:
    assert len(node_list) == len(positions) + 1
    for (position, row), first, second in zip(positions, node_list, node_list[1:]):
        other = "top" if side == "bottom" else "bottom"
        terminals[(row, position)] = {side: first, other: second}
        side = other

# ROWS AND CHANNELS
# The upper short row sits half a pitch over, so no stub of it shares an x with a stub of its neighbours.
ROWS = {
    "long": {"order": long_order, "length": LONG_L, "size": long_size, "x": 0.0},
    "upper": {"order": upper_order, "length": SHORT_L, "size": short_size, "x": PITCH / 2},
    "lower": {"order": lower_order, "length": SHORT_L, "size": short_size, "x": 0.0},
}
# channels from the top down, each between the row above it and the row below it
CHANNELS = [("top", None, "long"), ("middle", "long", "upper"), ("trims", "upper", "lower"), ("bottom", "lower", None)]


def pin_x(row, position):
    return ROWS[row]["x"] + PITCH * position + 1.0


right_edge = max(pin_x(row, len(ROWS[row]["order"]) - 1) for row in ROWS) + 1.0
JUMPER_X = right_edge + TIE_GAP + TIE_WIDTH + 2.0
VA_EXIT = -5.0
VQ_EXIT = -6.5
exits = {("middle", "va"): VA_EXIT, ("middle", "vq"): VQ_EXIT,
         ("middle", "tap63"): JUMPER_X, ("trims", "tap63"): JUMPER_X}
fixed_tracks = {("middle", "va"): 0, ("middle", "vq"): 1}    # va below vq, as on the transistor array

pins = {name: {} for name, _, _ in CHANNELS}
for name, above, below in CHANNELS:
    for row, side in ((above, "bottom"), (below, "top")):
        if row is None:
            continue
        for position, kind in enumerate(ROWS[row]["order"]):
            if kind != "dummy":
                net = terminals[(row, position)][side]
                pins[name].setdefault(net, []).append((pin_x(row, position), side))

tracks = {}
track_count = {}
for name, _, _ in CHANNELS:
    spans = {}
    for net, net_pins in pins[name].items():
        xs = [x for x, _ in net_pins] + ([exits[(name, net)]] if (name, net) in exits else [])
        spans[net] = (min(xs), max(xs))
    used = {}
    for net in sorted(spans, key=lambda key: ((name, key) not in fixed_tracks, spans[key])):
        low, high = spans[net]
        track = fixed_tracks.get((name, net), 0)
        while any(low < other_high + 1.0 and other_low < high + 1.0 for other_low, other_high in used.get(track, [])):
            track += 1
        used.setdefault(track, []).append((low, high))
        tracks[(name, net)] = (track, low, high)
    track_count[name] = max(used) + 1 if used else 0

# vertical stack, from the bottom channel up
y = 0.0
channel_base = {}
row_base = {}
for name, above, below in reversed(CHANNELS):
    channel_base[name] = y
    y += TRACK * (track_count[name] + 1)
    if above is not None:
        row_base[above] = y + BAR[1]
        y = row_base[above] + ROWS[above]["length"] + BAR[1]


def track_y(channel, track):
    return channel_base[channel] + TRACK * (track + 1)


# RESISTORS
for row, spec_row in ROWS.items():
    size = spec_row["size"]
    cell = layout.create_cell("rppd", "SG13_dev", {"w": size["w"], "l": size["l"]})
    base = row_base[row]
    length = spec_row["length"]
    for position in range(len(spec_row["order"])):
        place(cell, spec_row["x"] + PITCH * position, base)

    # end dummies tied to a substrate strip beside each
    last = len(spec_row["order"]) - 1
    for position, strip_x in ((0, spec_row["x"] - TIE_GAP - TIE_WIDTH),
                              (last, spec_row["x"] + PITCH * last + 2.0 + TIE_GAP)):
        tie(strip_x, base - BAR[1], TIE_WIDTH, length + 2 * BAR[1])
        centre = pin_x(row, position)
        for bar_y in (base - BAR[1], base + length + BAR[0]):
            rect(METAL1, strip_x + TIE_WIDTH / 2, bar_y, centre, bar_y + BAR[1] - BAR[0])

# CHANNEL WIRING
for name, above, below in CHANNELS:
    for net, net_pins in pins[name].items():
        track, low, high = tracks[(name, net)]
        wire_y = track_y(name, track)
        rect(METAL2, low - WIRE / 2, wire_y - WIRE / 2, high + WIRE / 2, wire_y + WIRE / 2)
        for x, side in net_pins:
            if side == "bottom":
                bar = row_base[above] - BAR[0]
                rect(METAL1, x - WIRE / 2, bar, x + WIRE / 2, wire_y - WIRE / 2)
            else:
                bar = row_base[below] + ROWS[below]["length"] + BAR[0]
                rect(METAL1, x - WIRE / 2, bar, x + WIRE / 2, wire_y + WIRE / 2)
            via1(x, wire_y)

# tap63 climbs past the upper short row on Metal3
upper_tap = track_y("middle", tracks[("middle", "tap63")][0])
lower_tap = track_y("trims", tracks[("trims", "tap63")][0])
via2(JUMPER_X, upper_tap)
via2(JUMPER_X, lower_tap)
rect(METAL3, JUMPER_X - WIRE / 2, lower_tap, JUMPER_X + WIRE / 2, upper_tap)

# PORT LABELS
labelled = set()
for (name, net), (track, low, high) in tracks.items():
    if net in {"va", "vb", "vtop", *taps} and net not in labelled:
        label(METAL2, net, (low + high) / 2, track_y(name, track))
        labelled.add(net)

# TRANSISTOR ARRAY
# Q1 sits at the centre with the eight Q2 around it and the dummies on the outer ring. The array is
# placed so that va leaves Q1 on Metal3 at the height of its track in the middle channel.
# The fixed cell is copied because the kit's npn13G2 PCell draws GDS that the DRC deck refuses.
kit = db.Layout()
kit.read(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

va_y = track_y("middle", 0)
centre_y = va_y - NPN_BASE
array_right = VQ_EXIT - 1.5 - TIE_WIDTH - 1.0
array_left = array_right - 5 * NPN_PITCH[0]
column_x = [array_left + NPN_PITCH[0] * (index + 0.5) for index in range(5)]
row_y = [centre_y + NPN_PITCH[1] * (index - 2) for index in range(5)]
array_bottom = row_y[0] - 3.33
array_top = row_y[4] + 3.78

for row_index, cell_y in enumerate(row_y):
    for column, cell_x in enumerate(column_x):
        place(npn, cell_x, cell_y)
        ring = row_index in (0, 4) or column in (0, 4)
        if ring:
            rect(METAL1, cell_x - 0.975, cell_y - 1.26, cell_x + 0.975, cell_y + 1.25)
            continue
        # collector to base, clear of the emitter
        rect(METAL1, cell_x + 0.6, cell_y - 1.26, cell_x + 0.925, cell_y + 1.25)
        stack_y = cell_y + (NPN_BASE if (row_index, column) == (2, 2) else NPN_COLLECTOR)
        rect(METAL1, cell_x + 0.6, stack_y - WIRE / 2, cell_x + NPN_STACK + WIRE / 2, stack_y + WIRE / 2)
        via1(cell_x + NPN_STACK, stack_y)
        via2(cell_x + NPN_STACK, stack_y)

# vq on Metal3, a spine in the first column and a track over each inner row
spine_x = column_x[0] + NPN_STACK
for row_index in (1, 2, 3):
    wire_y = row_y[row_index] + NPN_COLLECTOR
    end = VQ_EXIT if row_index == 2 else column_x[3] + NPN_STACK
    rect(METAL3, spine_x - WIRE / 2, wire_y - WIRE / 2, end + WIRE / 2, wire_y + WIRE / 2)
rect(METAL3, spine_x - WIRE / 2, row_y[1] + NPN_COLLECTOR, spine_x + WIRE / 2, row_y[3] + NPN_COLLECTOR)
vq_track = track_y("middle", 1)
rect(METAL3, VQ_EXIT - WIRE / 2, vq_track, VQ_EXIT + WIRE / 2, row_y[2] + NPN_COLLECTOR)
via2(VQ_EXIT, vq_track)

# va on Metal3 from Q1 straight into its track
rect(METAL3, column_x[2] + NPN_STACK - WIRE / 2, va_y - WIRE / 2, VA_EXIT + WIRE / 2, va_y + WIRE / 2)
via2(VA_EXIT, va_y)

# substrate ring, with every emitter column strapped to it on Metal2
ring_gap = 1.0
outer = (array_left - ring_gap - TIE_WIDTH, array_bottom - ring_gap - TIE_WIDTH,
         array_right + ring_gap + TIE_WIDTH, array_top + ring_gap + TIE_WIDTH)
span = outer[2] - outer[0]
tie(outer[0], outer[1], span, TIE_WIDTH)
tie(outer[0], outer[3] - TIE_WIDTH, span, TIE_WIDTH)
side_height = array_top - array_bottom + 2 * ring_gap - 1.0
for x in (outer[0], outer[2] - TIE_WIDTH):
    tie(x, array_bottom - ring_gap + 0.5, TIE_WIDTH, side_height)
    rect(METAL1, x + 0.1, outer[1] + 0.1, x + TIE_WIDTH - 0.1, outer[3] - 0.1)
for x in column_x:
    rect(METAL2, x - WIRE, outer[1] + 0.1, x + WIRE, outer[3] - 0.1)
    for strip_y in (outer[1] + TIE_WIDTH / 2, outer[3] - TIE_WIDTH / 2):
        for offset in (-0.25, 0.25):
            rect(VIA1, x + offset - VIA / 2, strip_y - VIA / 2, x + offset + VIA / 2, strip_y + VIA / 2)
label(METAL1, "vssa", (outer[0] + outer[2]) / 2, outer[1] + TIE_WIDTH / 2)

# OUTPUT
GDS.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(str(GDS), options)

view = lay.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(str(TECH / "tech" / "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 900, 520)

# the picture names its generator in a PNG text chunk after the header
picture = PNG.read_bytes()
text = b"Comment\0Generated by layout/bg_core.py; edit the script, not this picture"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
PNG.write_bytes(picture[:33] + chunk + picture[33:])

box = top.dbbox()
print(f"bg_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
