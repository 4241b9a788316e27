#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chop_load.py   layout of the chopped common-mode load
# ------------------------------------------------------------------------------

import itertools
import os
import pathlib
import sys

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds/chop_load.gds"
PNG = ROOT / "layout/chop_load.png"

# ==============================================================================
# Devices
# ==============================================================================

# W and L as in circuits/chop_load.sp, um; every piece is one PCell of ng/pieces
# fingers, and the gate bar of a piece lies above (up) or below (down) it
DEVICES = {
    # name    kind    drain  gate     source  w     l     ng  pieces  row        gate
    "XMB0": ("nmos", "VB",  "VB",    "VSS",  16,   2,    8,  1,      "bias",    "up"),
    "XMB1": ("nmos", "PG",  "VB",    "VSS",  34,   2,    17, 1,      "bias",    "up"),
    "XMT1": ("nmos", "T1",  "VB",    "VSS",  80,   2,    20, 2,      "tail",    "up"),
    "XMT2": ("nmos", "T2",  "VB",    "VSS",  80,   2,    20, 2,      "tail",    "up"),
    "XMA1": ("nmos", "MA",  "SENSE", "T1",   80,   4,    8,  2,      "pair",    "up"),
    "XMA2": ("nmos", "CMO", "VCM",   "T2",   80,   4,    8,  2,      "pair",    "down"),
    "XML1": ("pmos", "MA",  "MA",    "VDD",  324,  4,    18, 2,      "mirror",  "up"),
    "XML2": ("pmos", "CMO", "MA",    "VDD",  324,  4,    18, 2,      "mirror",  "up"),
    "XMS1": ("pmos", "D1",  "PG",    "VDD",  200,  1,    20, 2,      "source",  "up"),
    "XMS2": ("pmos", "D2",  "PG",    "VDD",  200,  1,    20, 2,      "source",  "up"),
    "XMC1": ("pmos", "D1",  "CMG",   "VDD",  120,  1,    12, 2,      "source",  "down"),
    "XMC2": ("pmos", "D2",  "CMG",   "VDD",  120,  1,    12, 2,      "source",  "down"),
    "XMP0": ("pmos", "PG",  "PG",    "VDD",  10,   1,    1,  1,      "source",  "up"),
    "XMW1": ("pmos", "OP",  "CHN",   "D1",   128,  0.13, 16, 1,      "chopper", "up"),
    "XMW2": ("pmos", "ON",  "CHP",   "D1",   128,  0.13, 16, 1,      "chopper", "down"),
    "XMW3": ("pmos", "ON",  "CHN",   "D2",   128,  0.13, 16, 1,      "chopper", "up"),
    "XMW4": ("pmos", "OP",  "CHP",   "D2",   128,  0.13, 16, 1,      "chopper", "down"),
}

# letters name the row's devices in table order, t is a well tap, | a well break
ROWS = {
    # row        order          Metal2 slots over the diffusion, bottom up
    "bias":    ("AB",          ["VSS", "PG"]),
    "tail":    ("ABBA",        ["T1", "VSS", "T2"]),
    "pair":    ("ABBA",        ["MA", "T1", "T2", "CMO"]),
    "mirror":  ("ABBA",        ["VDD", "CMO"]),
    "source":  ("ABCDDCBAE",   ["VDD", "D1", "D2"]),
    "chopper": ("tABt|tCDt",   ["D1 D2", "ON", "OP"]),
}

RESISTORS = [
    # name    left   right    w    l
    ("XRD",  "T1",  "T2",    0.5, 115),
    ("XRS1", "OP",  "SENSE", 0.5, 100),
    ("XRS2", "ON",  "SENSE", 0.5, 100),
]

# XCG1 to XCG4, 2 by 2, top plates on CMG and bottom plates on VDD
CAP_SIDE = 52

FLOOR = ["bias", "ptap", "tail", "ptap", "pair", "ptap", "resistors",
         "ntap", "mirror", "ntap", "source", "split", "chopper", "caps"]

# Metal3 columns, um
RISERS = [
    # net     x       width
    ("VSS",   -61.0,  1.6),
    ("VB",    -59.2,  0.5),
    ("PG",    -58.2,  0.5),
    ("MA",    -57.2,  0.5),
    ("CMG",   -56.2,  0.5),
    ("T1",    -29.5,  0.6),
    ("D1",    -16.0,  1.2),
    ("D1",     -8.0,  1.2),
    ("OP",     -0.9,  1.0),
    ("ON",      0.9,  1.0),
    ("D2",      8.0,  1.2),
    ("D2",     16.0,  1.2),
    ("T2",     29.5,  0.6),
    ("SENSE",  51.5,  0.5),
    ("CMO",    58.6,  0.5),
    ("VDD",    61.0,  2.0),
]

PORTS = ["OP", "ON", "CHP", "CHN", "VCM", "VB", "CMO", "CMG", "VDD", "VSS"]

# ==============================================================================
# Rules and layers
# ==============================================================================

GAP = 1.0           # diffusion gap between pieces
WELL_GAP = 3.4      # diffusion gap across a well break
BAR = 0.48          # gate bar centre beyond the diffusion
REACH = 0.7         # gate bar Metal2 beyond the diffusion
TAP_SPACE = 0.8     # tap diffusion to the next gate bar
WELL_EDGE = 1.0     # NWell beyond the diffusion
SPLIT = 2.6         # between rows in different wells
CUT = 0.19          # Via1 and Via2
CUT_PITCH = 0.48    # arrays over 3 by 3 need 0.29 um of space
PTAP_SPAN = (-62.5, 50.0)
NTAP_SPAN = (-82.0, 82.0)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("chop_load")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer[name]).insert(box)
    return box


def cuts(name, x1, y1, x2, y2, size=CUT, pitch=CUT_PITCH):
    """Fills the box with square cuts that lie wholly inside it."""
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError(f"no {name} fits in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
    columns, rows = int((x2 - x1 - size) / pitch + 1e-6) + 1, int((y2 - y1 - size) / pitch + 1e-6) + 1
    left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
    bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
    for i, j in itertools.product(range(columns), range(rows)):
        rect(name, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", params)
    return variants[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def boxes(cell, name):
    found, shapes = set(), cell.begin_shapes_rec(layer[name])
    while not shapes.at_end():
        found.add(shapes.shape().dbox.transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def um(value):
    return f"{value:g}u"


# ==============================================================================
# Wiring records
# ==============================================================================

# Metal2 tracks (net, y1, y2) -> [x1, x2], Metal1 taps that risers reach, and
# Metal3 ends of risers that stop on a via stack
tracks, taps, reach = {}, [], {}


def track(net, y1, y2, *xs):
    key = (net, snap(y1), snap(y2))
    span = tracks.setdefault(key, [min(xs), max(xs)])
    span[:] = [min(span[0], *xs), max(span[1], *xs)]


def gate_bar(fingers, y, net, length):
    """Poly bar across the fingers at y, with a contact and a Via1 on each finger."""
    rect("GatPoly", fingers[0] - length / 2 - 0.1, y - 0.32, fingers[-1] + length / 2 + 0.1, y + 0.32)
    rect("Metal1", fingers[0] - 0.15, y - 0.15, fingers[-1] + 0.15, y + 0.15)
    for x in fingers:
        rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    track(net, y - 0.2, y + 0.2, fingers[0] - 0.25, fingers[-1] + 0.25)


# ==============================================================================
# Rows
# ==============================================================================

def members(row):
    return [name for name, entry in DEVICES.items() if entry[8] == row]


def piece_cell(name):
    kind, _, _, _, w, l, ng, pieces, _, _ = DEVICES[name]
    return pcell(kind, w=um(w / pieces), l=um(l), ng=str(ng // pieces))


def draw_piece(name, x, y0, wf, slot):
    kind, drain, gate, source, w, l, ng, pieces, row, side = DEVICES[name]
    cell = piece_cell(name)
    place(cell, x, y0)
    strips = sorted({round(box.center().x + x, 4) for box in boxes(cell, "Metal1")})
    fingers = sorted({round(box.center().x + x, 4) for box in boxes(cell, "GatPoly")})
    bar = y0 + wf + BAR if side == "up" else y0 - BAR
    for k, sx in enumerate(strips):
        net = drain if k % 2 else source
        rect("Metal1", sx - 0.13, y0, sx + 0.13, y0 + wf)
        if net == gate and side == "up":
            rect("Metal1", sx - 0.13, y0 + wf, sx + 0.13, bar)
            rect("Metal1", sx, bar - 0.15, fingers[0], bar + 0.15)
        elif net in slot:
            y1, y2 = slot[net]
            cuts("Via1", sx - CUT / 2, y1 + 0.06, sx + CUT / 2, y2 - 0.06)
            track(net, y1, y2, sx - 0.2, sx + 0.2)
        else:
            raise ValueError(f"{name}: row {row} has no slot for {net}")
    gate_bar(fingers, bar, gate, l)


def well_tap(x, y0, wf, net, slot):
    place(pcell("ntap1", w=um(1), l=um(wf)), x, y0)
    y1, y2 = slot[net]
    cuts("Via1", x + 0.13, y1 + 0.06, x + 0.87, y2 - 0.06)
    track(net, y1, y2, x, x + 1)


def mos_row(row, y0):
    """Draws a row with its diffusion from y0 up: (finger width, [(left, right) of each well])."""
    order, slots = ROWS[row]
    names = dict(zip("ABCDEFGH", members(row)))
    widths = {DEVICES[name][4] / DEVICES[name][6] for name in names.values()}
    if len(widths) != 1:
        raise ValueError(f"row {row} mixes finger widths {sorted(widths)}")
    for letter, name in names.items():
        if order.count(letter) != DEVICES[name][7]:
            raise ValueError(f"row {row} draws {order.count(letter)} pieces of {name}")
    wf = widths.pop()

    # Metal2 slots over the diffusion
    pitch = (wf - 0.6) / len(slots)
    slot = {net: (y0 + 0.45 + i * pitch, y0 + 0.15 + (i + 1) * pitch)
            for i, nets in enumerate(slots) for net in nets.split()}

    # pieces and taps, centred on x = 0
    size = {letter: max(box.right for box in boxes(piece_cell(name), "Activ")) for letter, name in names.items()}
    size["t"] = 1.0
    parts = order.split("|")
    x = -(sum(sum(size[token] + GAP for token in part) - GAP for part in parts) + WELL_GAP * (len(parts) - 1)) / 2
    wells = []
    for part in parts:
        body = DEVICES[names[part.strip("t")[0]]][3]
        left = x
        for token in part:
            if token == "t":
                well_tap(x, y0, wf, body, slot)
            else:
                draw_piece(names[token], x, y0, wf, slot)
            x += size[token] + GAP
        wells.append((left, x - GAP))
        x += WELL_GAP - GAP
    return wf, wells


def strip_tap(kind, span, y, net):
    x1, x2 = span
    place(pcell(kind, w=um(x2 - x1), l=um(1)), x1, y)
    taps.append((net, x1 + 0.08, y + 0.03, x2 - 0.08, y + 0.97))


def resistor(name, left, right, w, l, y):
    cell = pcell("rppd", w=um(w), l=um(l), b="0")
    turn = db.DTrans(1, False, l / 2, y)
    top.insert(db.DCellInstArray(cell.cell_index(), turn))
    pads = sorted((box.transformed(turn) for box in boxes(cell, "Metal1")), key=lambda box: box.left)
    for net, pad in zip((left, right), pads):
        x, y = pad.center().x, pad.center().y
        rect("Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        track(net, y - 0.2, y + 0.2, x - 0.25, x + 0.25)


def caps(y):
    """2 by 2 cap_cmim with bottom plates abutted on Metal5 and top plates joined on TopMetal1."""
    cell = pcell("cmim", w=um(CAP_SIDE), l=um(CAP_SIDE))
    pitch = CAP_SIDE + 1.2
    for i, j in itertools.product((0, 1), (0, 1)):
        place(cell, (i - 1) * pitch + 0.6, y + j * pitch)
    rect("TopMetal1", 0.77 - pitch, y + 0.17, pitch - 0.77, y + pitch + CAP_SIDE - 0.17)

    # CMG on TopMetal1 and VDD on Metal5, each taken down to its riser below the plates
    stack = y - 3.0
    cmg = next(x for net, x, _ in RISERS if net == "CMG")
    vdd = next(x for net, x, _ in RISERS if net == "VDD")
    place(pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=3, vn_rows=3), cmg, stack)
    rect("TopMetal1", cmg - 0.82, stack - 0.82, 5.2 - pitch, stack + 0.82)
    rect("TopMetal1", 2.2 - pitch, stack - 0.82, 5.2 - pitch, y + 1.0)
    place(pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=3, vn_rows=3), vdd, stack)
    rect("Metal5", pitch - 3.2, stack - 0.715, vdd + 0.865, stack + 0.715)
    rect("Metal5", pitch - 3.2, stack - 0.715, pitch - 0.2, y)
    reach["CMG"] = reach["VDD"] = (stack - 0.715, stack + 0.715)


# ==============================================================================
# Floor plan
# ==============================================================================

y, vdd_wells, vdd_span = 0.0, [], []
for item in FLOOR:
    if item in ROWS:
        y0 = y + REACH
        wf, wells = mos_row(item, y0)
        if "t" in ROWS[item][0]:
            for left, right in wells:
                rect("NWell", left - 0.6, y0 - WELL_EDGE, right + 0.6, y0 + wf + WELL_EDGE)
        elif DEVICES[members(item)[0]][0] == "pmos":
            vdd_wells += wells
            vdd_span.append(y0 + wf + WELL_EDGE)
        y = y0 + wf + REACH
    elif item in ("ptap", "ntap"):
        y += TAP_SPACE
        strip_tap(item + "1", PTAP_SPAN if item == "ptap" else NTAP_SPAN, y, "VSS" if item == "ptap" else "VDD")
        if item == "ntap":
            vdd_span.append(y - WELL_EDGE)
        y += 1 + TAP_SPACE
    elif item == "resistors":
        y += 1.0
        for entry in RESISTORS:
            resistor(*entry, y)
            y += 2.5
        y += 0.5
    elif item == "split":
        y += SPLIT
    elif item == "caps":
        caps(y + 4.5)

left = min([NTAP_SPAN[0]] + [left for left, _ in vdd_wells]) - WELL_EDGE
right = max([NTAP_SPAN[1]] + [right for _, right in vdd_wells]) + WELL_EDGE
rect("NWell", left, min(vdd_span), right, max(vdd_span))

# ==============================================================================
# Risers
# ==============================================================================

columns, metal2, metal3 = {}, [], []
for net, x, width in RISERS:
    x1, x2 = x - width / 2, x + width / 2
    spans = [reach[net]] if net in reach else []
    for (other, y1, y2), span in tracks.items():
        if other == net:
            span[:] = [min(span[0], x1), max(span[1], x2)]
            cuts("Via2", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
            spans.append((y1, y2))
    for other, tx1, y1, tx2, y2 in taps:
        if other == net and tx1 <= x1 and x2 <= tx2:
            cuts("Via1", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
            cuts("Via2", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
            metal2.append((net, rect("Metal2", x1, y1, x2, y2)))
            spans.append((y1, y2))
    if len(spans) < 2:
        raise ValueError(f"the {net} riser at x = {x:g} joins nothing")
    bottom, high = min(low for low, _ in spans), max(high for _, high in spans)
    columns.setdefault(net, (x, (bottom + high) / 2))
    metal3.append((net, rect("Metal3", x1, bottom, x2, high)))

metal2 += [(net, rect("Metal2", x1, y1, x2, y2)) for (net, y1, y2), (x1, x2) in tracks.items()]


def overlapping(shapes, space):
    for (net1, box1), (net2, box2) in itertools.combinations(shapes, 2):
        if net1 != net2 and box1.enlarged(space, space).overlaps(box2):
            raise ValueError(f"{net1} and {net2} come within {space:g} um near {box1.center()}")


overlapping(metal2, 0.25)
overlapping(metal3, 0.25)

# ==============================================================================
# Ports and output
# ==============================================================================

# labels on the port's riser, or on its Metal2 where it has none
for port in PORTS:
    if port in columns:
        top.shapes(layout.layer(30, 25)).insert(db.DText(port, db.DTrans(*columns[port])))
    else:
        box = next(box for net, box in metal2 if net == port)
        top.shapes(layout.layer(10, 25)).insert(db.DText(port, db.DTrans(box.center().x, box.center().y)))

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))
print(f"{GDS.relative_to(ROOT)}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

import klayout.lay as lay  # noqa: E402

view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(str(PNG), 800, round(800 * top.dbbox().height() / top.dbbox().width()))
