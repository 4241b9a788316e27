#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ota.py   layout of the two-stage Miller OTA
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.modules["pya"] = db
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits/ota.sp"
GDS = ROOT / "build/gds/ota.gds"
PICTURE = ROOT / "layout/ota.png"

# ==============================================================================
# Devices
# ==============================================================================

# W and L in um for the whole schematic device; each piece takes W/pieces and ng/pieces
DEVICES = [
    # instance  kind    w      l     ng   pieces  row
    ("XRKR",   "rppd",   1,    125,   1,   1,  "resistors"),
    ("XRCR",   "rppd",   1,    60,    1,   1,  "resistors"),
    ("XMT",    "nmos",   42,   1.0,  21,   1,  "bias"),
    ("XMB",    "nmos",   4,    1.0,   2,   1,  "bias"),
    ("XMCS",   "nmos",   2,    1.0,   1,   1,  "bias"),
    ("XM15",   "nmos",   8,    1.0,   4,   1,  "bias"),
    ("XMKR",   "nmos",   2,    0.5,   1,   1,  "bias"),
    ("XMCR",   "nmos",   5,    0.5,   1,   1,  "bias"),
    ("XMPS",   "nmos",   2,    1.0,   1,   1,  "bias"),
    ("XMD",    "nmos",   40,   0.3,   8,   4,  "pair"),
    ("XM1",    "nmos",   200,  0.3,  40,   4,  "pair"),
    ("XM2",    "nmos",   200,  0.3,  40,   4,  "pair"),
    ("XMW1",   "nmos",   4,    0.3,   1,   1,  "first"),
    ("XMU1",   "nmos",   0.4,  1.0,   1,   1,  "first"),
    ("XM3",    "nmos",   60,   0.5,  12,   4,  "first"),
    ("XM4",    "nmos",   60,   0.5,  12,   4,  "first"),
    ("XMU2",   "nmos",   0.4,  1.0,   1,   1,  "first"),
    ("XMW2",   "nmos",   4,    0.3,   1,   1,  "first"),
    ("XM5",    "pmos",   190,  3.0,  38,   2,  "load"),
    ("XM6",    "pmos",   190,  3.0,  38,   2,  "load"),
    ("XM13",   "pmos",   40,   1.0,   8,   1,  "pmos_bias"),
    ("XMCP",   "pmos",   24,   1.0,   6,   1,  "pmos_bias"),
    ("XMCQ",   "pmos",   24,   1.0,   6,   1,  "pmos_bias"),
    ("XMX1",   "pmos",   0.3,  0.4,   1,   1,  "pmos_bias"),
    ("XM5C",   "pmos",   80,   1.0,  16,   4,  "pmos_bias"),
    ("XM6C",   "pmos",   80,   1.0,  16,   4,  "pmos_bias"),
    ("XMX2",   "pmos",   0.3,  0.4,   1,   1,  "pmos_bias"),
    ("XMCK",   "pmos",   24,   1.0,   6,   1,  "pmos_bias"),
    ("XMPB",   "pmos",   30,   3.0,   6,   1,  "pmos_bias"),
    ("XM14",   "pmos",   40,   1.0,   8,   1,  "pmos_bias"),
    ("XM7",    "pmos",   900,  0.3, 180,   4,  "output"),
    ("XM8",    "pmos",   900,  0.3, 180,   4,  "output"),
    ("XM9",    "nmos",   84,   1.0,  42,   2,  "sink"),
    ("XM10",   "nmos",   84,   1.0,  42,   2,  "sink"),
    ("XM11",   "nmos",   6,    0.5,   2,   1,  "output_sink"),
    ("XM9C",   "nmos",   80,   0.5,  16,   2,  "output_sink"),
    ("XM10C",  "nmos",   80,   0.5,  16,   2,  "output_sink"),
    ("XM12",   "nmos",   6,    0.5,   2,   1,  "output_sink"),
    ("XRZ1",   "rppd",   2,    2.5,   1,   1,  "miller"),
    ("XRS1",   "rppd",   0.5,  152,   1,   1,  "miller"),
    ("XRS2",   "rppd",   0.5,  152,   1,   1,  "miller"),
    ("XRZ2",   "rppd",   2,    2.5,   1,   1,  "miller"),
    ("XCC1",   "cmim",   52,   52,    1,   1,  "caps"),
    ("XCS1",   "cmim",   8,    8,     1,   1,  "caps"),
    ("XCS2",   "cmim",   8,    8,     1,   1,  "caps"),
    ("XCC2",   "cmim",   52,   52,    1,   1,  "caps"),
]

# rows from the bottom, pieces from left to right; the right half is drawn mirrored
ROWS = [
    ("resistors",   "XRKR XRCR"),
    ("bias",        "XMT XMB XMCS XM15 XMKR XMCR XMPS"),
    ("pair",        "XMD XM1 XM2 XM2 XM1 XMD"),
    ("pair",        "XMD XM2 XM1 XM1 XM2 XMD"),
    ("first",       "XMW1 XMU1 XM3 XM4 XM3 XM4 XM4 XM3 XM4 XM3 XMU2 XMW2"),
    ("load",        "XM5 XM6 XM6 XM5"),
    ("pmos_bias",   "XM13 XMCP XMCQ XMX1 XM5C XM6C XM5C XM6C XM6C XM5C XM6C XM5C XMX2 XMCK XMPB XM14"),
    ("output",      "XM7 XM8 XM7 XM8 XM8 XM7 XM8 XM7"),
    ("sink",        "XM9 XM10 XM10 XM9"),
    ("output_sink", "XM11 XM9C XM10C XM10C XM9C XM12"),
    ("miller",      "XRZ1 XRS1 XRS2 XRZ2"),
    ("caps",        "XCC1 XCS1 XCS2 XCC2"),
]

# input pair dummies
DUMMY_NETS = {"d": "VSS", "g": "VSS", "s": "VSS"}

# differential halves
# The left half's spines sit at the left edge and the right half's at the mirror
# position on the right, so OUTP and OUTN see mirror-image wiring.
LEFT_HALF = ["INP", "OUTP", "D1", "S1", "K1", "Z1"]
RIGHT_HALF = ["INN", "OUTN", "D2", "S2", "K2", "Z2"]
# SENSE and CMG run up the centre line through the middle gaps of their rows, which
# must hold an even number of pieces. From an edge spine their long trunks cost the
# output common-mode loop about 5 degrees of phase margin.
CENTRED = ["SENSE", "CMG"]
WIDE = {"VDD": 1.5, "VSS": 1.5, "OUTP": 0.6, "OUTN": 0.6}

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "pSD": (14, 0),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
          "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "m3_pin": (30, 2), "m3_label": (30, 25)}

WIRE = 0.30          # rails, stubs and trunks
SPACE = 0.50         # between any two wires of one layer
VIA = 0.19
PAD = 0.29           # via landing on Metal1 and Metal3
PAD2 = 0.39          # via landing on Metal2, large enough for its minimum area
RAIL_A = -0.60       # source rail below the devices
RAIL_B = -1.20       # drain rail below the devices
TAP = -3.00          # bottom of the row's tap strip
GATE_STUB = 0.80     # gate stub beside the last strip
GAP = 1.20           # between pieces
ROW_GAP = 2.00       # from a channel to the next row's tap


def snap(value):
    return round(value / 0.005) * 0.005


# ==============================================================================
# Schematic nets
# ==============================================================================

def schematic_nets():
    nets = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            model = next(word for word in words if word.startswith(("sg13_", "rppd", "cap_cmim")))
            terminals = words[1:words.index(model)]
            keys = ["d", "g", "s"] if model.startswith("sg13_") else ["a", "b"]
            nets[words[0]] = dict(zip(keys, terminals))
    return nets


# ==============================================================================
# Drawing
# ==============================================================================

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota")
        self.cells = {}
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square("m1", x, y, PAD)
        self.square("via1", x, y, VIA)
        self.square("m2", x, y, PAD2)

    def via2(self, x, y):
        self.square("m2", x, y, PAD2)
        self.square("via2", x, y, VIA)
        self.square("m3", x, y, PAD)

    def shapes(self, cell, layer):
        found = set()
        for shape in cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])).each():
            box = shape.shape().dbbox().transformed(shape.dtrans())
            found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        return sorted(found)


# ==============================================================================
# Pieces
# ==============================================================================

class Piece:
    """One placed device piece: its footprint and the stubs it needs."""

    def __init__(self, drawing, instance, kind, w, l, ng, nets):
        self.drawing, self.instance, self.kind, self.nets = drawing, instance, kind, nets
        self.w, self.l = w, l
        if kind in ("nmos", "pmos"):
            self.cell = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
            self.finger = w / ng
            self.strips = [box for box in drawing.shapes(self.cell, "m1") if box[3] - box[1] > self.finger - 0.01]
            self.gates = drawing.shapes(self.cell, "poly")
            box = self.cell.dbbox()
            self.left, self.right = box.left, max(box.right, self.centre(-1) + GATE_STUB + PAD)
            self.height = self.finger + 0.7
        elif kind == "rppd":
            self.cell = drawing.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
            self.left, self.right = -l - 0.61, 0.61
            self.height = w + 0.2
        else:
            self.cell = drawing.pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
            self.left, self.right = -0.6, w + 0.6
            self.height = w + 6.0
        self.width = self.right - self.left

    def centre(self, index):
        strip = self.strips[index]
        return (strip[0] + strip[2]) / 2

    def draw(self, x, y, mirrored):
        """Places the piece with its footprint starting at x; returns [(net, x, y)] of its stubs."""
        origin = x - self.left
        if mirrored and self.kind in ("nmos", "pmos"):
            origin = x + (self.right - self.cell.dbbox().right) - self.left
        if self.kind in ("nmos", "pmos"):
            return self.draw_mos(origin, y, mirrored)
        if self.kind == "rppd":
            return self.draw_resistor(origin, y, mirrored)
        return self.draw_cap(origin, y, mirrored)

    def draw_mos(self, x, y, mirrored):
        d, top = self.drawing, y + self.finger
        d.place(self.cell, x, y)
        centres = [x + self.centre(index) for index in range(len(self.strips))]
        stubs = []

        # source and drain rails
        for index, cx in enumerate(centres):
            rail = RAIL_A if index % 2 == 0 else RAIL_B
            d.box("m1", cx - 0.08, y + rail - PAD / 2, cx + 0.08, y + 0.2)
            d.via1(cx, y + rail)
        for parity, rail, net in ((0, RAIL_A, self.nets["s"]), (1, RAIL_B, self.nets["d"])):
            row = centres[parity::2]
            d.box("m2", row[0] - PAD / 2, y + rail - WIRE / 2, row[-1] + PAD / 2, y + rail + WIRE / 2)
            cx = row[-1] if mirrored else row[0]
            d.via2(cx, y + rail)
            stubs.append((net, cx, y + rail))

        # gate bar above the fingers
        # The kit's MOS PCell draws bare poly fingers, so the bar and its contacts are drawn here.
        gates = [(x + box[0], x + box[2]) for box in self.gates]
        d.box("poly", gates[0][0], top + 0.10, gates[-1][1], top + 0.62)
        for left, right in gates:
            d.square("cont", (left + right) / 2, top + 0.41, 0.16)
        gx = centres[0] - GATE_STUB if mirrored else centres[-1] + GATE_STUB
        d.box("m1", min(gates[0][0], gx - PAD / 2), top + 0.26, max(gates[-1][1], gx + PAD / 2), top + 0.56)
        d.via1(gx, top + 0.41)
        d.via2(gx, top + 0.41)
        stubs.append((self.nets["g"], gx, top + 0.41))
        if self.kind == "pmos":
            box = self.cell.dbbox()
            d.box("pSD", x + box.left + 0.13, top, x + box.right - 0.13, top + 0.75)
        return stubs

    def draw_resistor(self, x, y, mirrored):
        d = self.drawing
        d.place(self.cell, x, y, rotation=1)
        right = (x + 0.28, self.nets["a"] if mirrored else self.nets["b"])
        left = (x - self.l - 0.28, self.nets["b"] if mirrored else self.nets["a"])
        stubs = []
        for hx, net in (left, right):
            d.via1(hx, y + self.w / 2)
            d.via2(hx, y + self.w / 2)
            stubs.append((net, hx, y + self.w / 2))
        return stubs

    def draw_cap(self, x, y, mirrored):
        d, w = self.drawing, self.w
        d.place(self.cell, x, y)
        bottom_x, top_x = (x + 0.75 * w, x + 0.25 * w) if mirrored else (x + 0.25 * w, x + 0.75 * w)

        # bottom plate through a Metal5 tab
        d.box("m5", bottom_x - 0.6, y + w + 0.3, bottom_x + 0.6, y + w + 2.2)
        d.place(d.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), bottom_x, y + w + 1.6)

        # top plate through a TopMetal1 tab and a Metal5 island
        d.box("tm1", top_x - 0.82, y + w - 1.0, top_x + 0.82, y + w + 4.6)
        d.square("topvia1", top_x, y + w + 3.7, 0.42)
        d.square("m5", top_x, y + w + 3.7, 1.2)
        d.place(d.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), top_x, y + w + 3.7)
        return [(self.nets["b"], bottom_x, y + w + 1.6), (self.nets["a"], top_x, y + w + 3.7)]


# ==============================================================================
# Placement and wiring
# ==============================================================================

def half_widths(pieces):
    """Reach of a row to either side of the centre line, which passes through its middle gap or piece."""
    half = len(pieces) // 2
    left = sum(piece.width + GAP for piece in pieces[:half])
    left += pieces[half].width / 2 if len(pieces) % 2 else -GAP / 2
    return left, sum(piece.width for piece in pieces) + GAP * (len(pieces) - 1) - left


def build():
    drawing = Drawing()
    nets = schematic_nets()
    table = {row[0]: row for row in DEVICES}
    ports = re.search(r"(?m)^\.subckt\s+ota\s+(.*)$", SCHEMATIC.read_text()).group(1).split()

    # pieces of every row
    rows = []
    for name, pattern in ROWS:
        pieces = []
        for instance in pattern.split():
            _, kind, w, l, ng, count, row = table[instance]
            if row != name:
                raise SystemExit(f"{instance} is placed in row {name}, but the table gives {row}")
            pieces.append(Piece(drawing, instance, kind, w / count, l, ng // count, nets.get(instance, DUMMY_NETS)))
        rows.append((name, pieces))
    unplaced = sorted(set(nets) - set(table))
    if unplaced:
        raise SystemExit(f"schematic devices missing from the table: {' '.join(unplaced)}")
    for instance, kind, w, l, ng, count, row in DEVICES:
        placed = sum(piece.instance == instance for _, pieces in rows for piece in pieces)
        if placed != count:
            raise SystemExit(f"{instance}: {placed} pieces placed, {count} in the table")

    # spines: ports and nets that reach more than one row
    reach = {}
    for index, (_, pieces) in enumerate(rows):
        for piece in pieces:
            for net in piece.nets.values():
                reach.setdefault(net, set()).add(index)
    spined = [net for net in reach if net in ports or len(reach[net]) > 1]
    left_nets = [net for net in spined if net not in RIGHT_HALF + LEFT_HALF + CENTRED]
    left_nets += [net for net in LEFT_HALF if net in spined]
    right_nets = [net for net in RIGHT_HALF if net in spined]
    spine_x, x = {}, 1.0
    for net in left_nets:
        width = WIDE.get(net, WIRE)
        spine_x[net] = x + width / 2
        x += width + SPACE + 0.3
    reaches = [half_widths(pieces) for _, pieces in rows]
    centre = x + 3.0 + max(max(reach) for reach in reaches)
    for net in CENTRED:
        spine_x[net] = centre
    for net in right_nets:
        spine_x[net] = 2 * centre - spine_x[LEFT_HALF[RIGHT_HALF.index(net)]]

    # rows from the bottom up
    y, trunks, pmos_span = 5.0, {}, []
    for (name, pieces), (left_reach, right_reach) in zip(rows, reaches):
        kinds = [piece.kind for piece in pieces if piece.kind in ("nmos", "pmos")]
        kind, mos = (kinds or ["passive"])[0], bool(kinds)
        y += 3.5 if mos else 1.0
        stubs, x = [], centre - left_reach
        for piece in pieces:
            mirrored = x + piece.width / 2 > centre + 0.01
            stubs += piece.draw(x, y, mirrored)
            x += piece.width + GAP
        if mos:
            left, right = centre - left_reach, centre + right_reach
            length = right - left + 3.0
            tap = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=f"{length:g}u")
            drawing.place(tap, left - 2.0 + length, y + TAP, rotation=1)
            drawing.box("m2", left - 1.8, y + TAP + 0.5 - WIRE / 2, right + 0.8, y + TAP + 0.5 + WIRE / 2)
            for tx in [left - 1.2 + 3.0 * step for step in range(int((length - 2.0) / 3.0) + 1)]:
                drawing.via1(tx, y + TAP + 0.5)
            drawing.via2(left - 1.2, y + TAP + 0.5)
            stubs.append(("VSS" if kind == "nmos" else "VDD", left - 1.2, y + TAP + 0.5))
            if kind == "pmos":
                pmos_span.append((left - 3.0, y + TAP - 1.0, right + 3.0, y + max(p.height for p in pieces) + 0.5))

        # channel above the row, one track a net
        track, channel = {}, y + max(piece.height for piece in pieces) + 1.5
        for net in sorted({net for net, _, _ in stubs}, key=lambda net: (net not in WIDE, net)):
            width = WIDE.get(net, WIRE)
            track[net] = channel + width / 2
            channel += width + SPACE + 0.3
        for net, sx, sy in stubs:
            ty = track[net]
            drawing.box("m3", sx - WIRE / 2, sy - PAD / 2, sx + WIRE / 2, ty + PAD / 2)
            drawing.via2(sx, ty)
        for net, ty in track.items():
            xs = [sx for n, sx, _ in stubs if n == net] + ([spine_x[net]] if net in spine_x else [])
            width = WIDE.get(net, WIRE)
            drawing.box("m2", min(xs) - PAD / 2, ty - width / 2, max(xs) + PAD / 2, ty + width / 2)
            if net in spine_x:
                drawing.via2(spine_x[net], ty)
                trunks.setdefault(net, []).append(ty)
        y = channel + ROW_GAP

    # one well over the PMOS rows
    drawing.box("nwell", min(s[0] for s in pmos_span), min(s[1] for s in pmos_span),
                max(s[2] for s in pmos_span), max(s[3] for s in pmos_span))

    # spines and port labels
    for net, sx in spine_x.items():
        width, ys = WIDE.get(net, WIRE), trunks[net]
        bottom, top = min(ys) - 0.5, max(ys) + 0.5
        drawing.box("m3", sx - width / 2, bottom, sx + width / 2, top)
        if net in ports:
            drawing.box("m3_pin", sx - width / 2, bottom, sx + width / 2, top)
            text = db.DText(net, db.DTrans(sx, (min(ys) + max(ys)) / 2))
            drawing.top.shapes(drawing.layer["m3_label"]).insert(text)
    missing = [port for port in ports if port not in spine_x]
    if missing:
        raise SystemExit(f"ports without a wire: {' '.join(missing)}")
    return drawing


# ==============================================================================
# Picture
# ==============================================================================

def picture(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(str(png), 800, int(800 * box.height() / box.width()))


if __name__ == "__main__":
    drawing = build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    picture(GDS, PICTURE)
    print(f"{GDS.relative_to(ROOT)}: {drawing.top.dbbox().width():.1f} x {drawing.top.dbbox().height():.1f} um")
