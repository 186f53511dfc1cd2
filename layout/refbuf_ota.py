# ---------------------------------------------------------------------------
# refbuf_ota.py -- layout of the two-stage amplifier
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import dbu, um  # noqa: E402

CELL = "refbuf_ota"

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
DIFF  = (65, 20)
MET1  = (68, 20)
MET2  = (69, 20)
MET3  = (70, 20)
MET4  = (71, 20)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut, size, lower pad, upper pad, from each conductor upwards
STACK = [MET1, MET2, MET3, MET4]
# The met3 pads are 0.5 um so that a stack through met3 meets its area rule
CUTS = [((68, 44), 0.15, 0.32, 0.32),
        ((69, 44), 0.20, 0.37, 0.50),
        ((70, 44), 0.20, 0.50, 0.40)]

WIRE  = 0.4   # met2 bus, met3 riser and met4 line width
PITCH = 0.8   # met3 risers and met4 lines

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Every finger keeps the schematic's unit width, because the kit's models are
# binned on finger width. The switches are drawn in fingers of the same total
# width; only their on-resistance sees the bin.
CORE_RING = {"guard": 1, "viagl": 100, "viagr": 100}
NROW_RING = {"guard": 1, "viagb": 100}
PROW_RING = {"guard": 1, "viagt": 100}
SPECS = [
    ("load",   "pfet_01v8",        dict(w=16, l=0.5, nf=36, **CORE_RING)),
    ("pair",   "pfet_01v8_lvt",    dict(w=14, l=2, nf=10, **CORE_RING)),
    ("mirror", "nfet_01v8_lvt",    dict(w=8, l=1, nf=42, **CORE_RING)),
    ("rsn",    "nfet_01v8",        dict(w=0.42, l=0.15, nf=1, **NROW_RING)),
    ("oun",    "nfet_01v8_lvt",    dict(w=8, l=0.15, nf=8, **NROW_RING)),
    ("pdo",    "nfet_01v8",        dict(w=1, l=0.15, nf=1, **NROW_RING)),
    ("ccn",    "nfet_01v8_lvt",    dict(w=10, l=0.15, nf=6, **NROW_RING)),
    ("stn",    "nfet_01v8_lvt",    dict(w=0.42, l=0.15, nf=1, **NROW_RING)),
    ("sin",    "nfet_01v8_lvt",    dict(w=2, l=0.15, nf=1, **NROW_RING)),
    ("g5n",    "nfet_01v8_lvt",    dict(w=4, l=0.15, nf=1, **NROW_RING)),
    ("g5o",    "nfet_01v8",        dict(w=0.42, l=0.15, nf=1, **NROW_RING)),
    ("g6n",    "nfet_01v8_lvt",    dict(w=0.42, l=0.15, nf=1, **NROW_RING)),
    ("rsp",    "pfet_01v8_lvt",    dict(w=0.42, l=0.35, nf=1, **PROW_RING)),
    ("oup",    "pfet_01v8_lvt",    dict(w=10, l=0.35, nf=4, **PROW_RING)),
    ("ccp",    "pfet_01v8_lvt",    dict(w=10, l=0.35, nf=2, **PROW_RING)),
    ("stp",    "pfet_01v8_lvt",    dict(w=0.42, l=0.35, nf=1, **PROW_RING)),
    ("sip",    "pfet_01v8_lvt",    dict(w=2, l=0.35, nf=1, **PROW_RING)),
    ("g5p",    "pfet_01v8_lvt",    dict(w=4, l=0.35, nf=1, **PROW_RING)),
    ("g6p",    "pfet_01v8",        dict(w=0.42, l=0.35, nf=1, **PROW_RING)),
    ("g6o",    "pfet_01v8",        dict(w=0.42, l=0.15, nf=1, **PROW_RING)),
    ("rc",     "res_high_po_1p41", dict(l=23, nx=1, guard=1, viagl=100)),
    ("rpb",    "res_high_po_0p35", dict(l=10, nx=10, guard=1, viagb=100)),
    ("cp",     "pfet_01v8",        dict(w=10, l=4, nf=3, **CORE_RING)),
    ("cc",     "cap_mim_m3_1",     dict(w=25, l=25)),
    ("cs",     "cap_mim_m3_1",     dict(w=14, l=14)),
]

# Source and drain strips of the arrays, from the left. The tail and M6
# units are fingers, in pairs around a drain, the tail pair in the middle,
# with a dummy at each end shorted on VDDA. The range 1 units (M6x) take
# the eight places outside M6 on each side, mirrored about the tail pair,
# so tail, M6 and M6x keep one centroid.
LOAD_STRIPS = (["VDDA"] + ["VDDA" if k % 2 == 0 else ("tail" if k == 17 else "v2") for k in range(35)]
               + ["VDDA"])
LOAD_DUMMIES = (0, 35)
M6X_FINGERS  = [range(1, 9), range(27, 35)]
M6_FINGERS   = [range(9, 17), range(19, 27)]
TAIL_FINGERS = range(17, 19)

# The mirror is common-centroid across the M5 array: its top units and its
# bottom units both run M3 M4 M4 M3, with M5 split evenly between them.
# The range 1 units (M5x) sit between M3 and M5, eight a side mirrored
# about the centre, so M3, M4, M5 and M5x keep one centroid. A TRIMA strip
# inside the continuous diffusion would need an M3 unit on each side, so
# M3's drains are placed at the two ends. The end dummies are shorted on
# TRIMA, gate included, so that LVS drops them.
M5_PAIRS = ["VSSA", "v2"] * 4
MIRROR_STRIPS = (["TRIMA", "TRIMA", "m3a"] + M5_PAIRS * 2 + ["VSSA", "m4a", "TRIMB", "m4c"]
                 + M5_PAIRS * 2 + ["VSSA", "m3c", "TRIMA", "TRIMA"])
M5X_FINGERS   = [range(3, 11), range(31, 39)]
M5_FINGERS    = [range(11, 19), range(23, 31)]
TRIMA_FINGERS = [range(0, 3), range(19, 23), range(39, 42)]

# Input pair, common centroid A A B B B B A A between dummies, which are
# shorted on the tail so that LVS drops them
PAIR_STRIPS = ["tail", "tail", "TRIMB", "tail", "TRIMA", "tail", "TRIMA", "tail", "TRIMB", "tail", "tail"]

# Switch columns: n device, p device, net of the even strips, of the odd
# strips, n gate, p gate. The gate riser of a lone device crosses the empty
# place in the other row when its line is on that side (g5o, g6o).
COLUMNS = [
    ("rsn", "rsp", "TRIMB", "v2",   "RST",   "RST_B"),
    ("oun", "oup", "v2",    "VOUT", "CAL_B", "CAL"),
    ("pdo", None,  "VOUT",  "VSSA", "ON_B",  None),
    ("ccn", "ccp", "v2",    "nrc",  "CAL_B", "CAL"),
    ("stn", "stp", "VO",    "v2",   "CAL_B", "CAL"),
    ("sin", "sip", "VO",    "v2",   "RST",   "RST_B"),
    ("g5n", "g5p", "TRIMB", "g5x",  "RNG",   "RNG_B"),
    ("g5o", None,  "g5x",   "VSSA", "RNG_B", None),
    ("g6n", "g6p", "PB",    "g6x",  "RNG",   "RNG_B"),
    (None,  "g6o", "g6x",   "VDDA", None,    "RNG"),
]

# ---------------------------------------------------------------------------
# Floor plan, in um
# ---------------------------------------------------------------------------
MIRROR_Y = 0.0
PAIR_Y   = 15.6
LOAD_Y   = 34.8
TRUNK_X  = {"VDDA": -27.3, "VSSA": -28.3}
PORT_X   = -29.8
V2_X     = 13.7
INN_X    = 12.9

NROW_BOTTOM = -6.2
PROW_TOP    = 27.2
SWITCH_X    = 29.8
COLUMN_GAP  = 1.6
CHANNEL     = {"TRIMB": 7.4, "v2": 8.2, "nrc": 9.0, "VOUT": 9.8, "VO": 10.6,
               "g5x": 11.4, "g6x": 12.2, "PB": 13.0}
GATE_LINES  = {"CAL_B": -7.4, "RST": -8.2, "ON_B": -9.0, "RNG": -9.8,
               "CAL": 28.6, "RST_B": 29.4, "RNG_B": 30.2}
RAIL_Y      = {"VSSA": -11.2, "VDDA": 47.0}
RC_X        = 76.5
RPB_X       = 20.8
RPB_BODY_X  = 26.3
PBT_Y       = 45.2
CP_X        = 31.2
# The bypass's p gate drops to CAL_B in the free met3 track between the ccn
# and stn columns, so PBP_X moves with them
PBP_X       = 49.0
PBP_Y       = 34.5
PBN_X       = 73.1
PBN_Y       = 33.0
CAP_X       = 80.5


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
class Drawing(devices.Shapes):
    def via(self, x, y, lower, upper):
        x, y = round(x * 200) / 200, round(y * 200) / 200
        for level in range(STACK.index(lower), STACK.index(upper)):
            cut, size, pad_low, pad_high = CUTS[level]
            self.square(cut, x, y, size)
            self.square(STACK[level], x, y, pad_low)
            self.square(STACK[level + 1], x, y, pad_high)

    def hline(self, spec, x0, x1, y, width=WIRE):
        self.rect(spec, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vline(self, spec, x, y0, y1, width=WIRE):
        self.rect(spec, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def label(self, spec, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[spec])).insert(
            db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))


class Device:
    """A placed generator cell and its met1 terminals, in um."""

    def __init__(self, drawing, cell, x=None, y=None, left=None, bottom=None, top=None):
        layout = drawing.layout
        box = cell.bbox()
        dx = dbu(x) - box.center().x if left is None else dbu(left) - box.left
        metal = [shape.bbox() for shape in cell.shapes(layout.layer(*MET1)).each()] or [box]
        ring = min(b.bottom for b in metal), max(b.top for b in metal)
        if bottom is not None:
            dy = dbu(bottom) - ring[0]
        elif top is not None:
            dy = dbu(top) - ring[1]
        else:
            dy = dbu(y) - box.center().y
        shift = db.Vector(dx, dy)
        drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
        self.box = [um(v) for v in (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)]
        self.ring_bottom, self.ring_top = um(ring[0] + dy), um(ring[1] + dy)

        metal = [[um(b.left + dx), um(b.bottom + dy), um(b.right + dx), um(b.top + dy)] for b in metal]
        diffs = [shape.bbox() for shape in cell.shapes(layout.layer(*DIFF)).each()]
        self.strips, self.top_pads, self.bottom_pads = [], [], []
        if diffs:
            left = um(min(b.left for b in diffs) + dx)
            right = um(max(b.right for b in diffs) + dx)
            low = um(min(b.bottom for b in diffs) + dy)
            high = um(max(b.top for b in diffs) + dy)
            for b in metal:
                cx, cy = (b[0] + b[2]) / 2, (b[1] + b[3]) / 2
                if not (left <= cx <= right and b[0] >= left - 0.01 and b[2] <= right + 0.01):
                    continue
                if low <= cy <= high:
                    self.strips.append(b)
                elif cy > high:
                    self.top_pads.append(b)
                else:
                    self.bottom_pads.append(b)
            self.strips.sort()
            self.diff = (left, low, right, high)
        self.metal = metal

    def strip_x(self, index):
        strip = self.strips[index]
        return (strip[0] + strip[2]) / 2

    def finger_x(self, index):
        return (self.strip_x(index) + self.strip_x(index + 1)) / 2

    def pads(self, side, fingers):
        pads = self.top_pads if side == "top" else self.bottom_pads
        xs = [self.finger_x(k) for k in fingers]
        return [p for p in pads if any(abs((p[0] + p[2]) / 2 - x) < 0.05 for x in xs)]


def strap(drawing, device, side, fingers):
    """Met1 over the gate contacts of fingers on one side, grown outwards to
    hold vias. Returns the strap's centre line."""
    pads = device.pads(side, fingers)
    if not pads:
        raise ValueError(f"no {side} gate contacts on fingers {fingers}")
    left, right = min(p[0] for p in pads), max(p[2] for p in pads)
    if side == "top":
        bottom = min(p[1] for p in pads)
        drawing.rect(MET1, left, bottom, right, bottom + 0.32)
        return left, right, bottom + 0.16
    top = max(p[3] for p in pads)
    drawing.rect(MET1, left, top - 0.32, right, top)
    return left, right, top - 0.16


def bus(drawing, device, strips, net, y, reach=(), width=WIRE):
    """Met2 bus at height y over the strips of net, with a via on each.
    Returns the bus extent."""
    xs = [device.strip_x(k) for k, name in enumerate(strips) if name == net]
    for x in xs:
        drawing.via(x, y, MET1, MET2)
    xs += list(reach)
    drawing.hline(MET2, min(xs), max(xs), y, width)
    return min(xs), max(xs)


def tie_dummy(drawing, device, finger):
    """Met1 from a dummy's top gate contact onto both its strips."""
    pad = device.pads("top", [finger])[0]
    left, right = device.strips[finger], device.strips[finger + 1]
    drawing.rect(MET1, left[0], left[3] - 0.3, right[2], left[3])
    drawing.rect(MET1, pad[0], left[3] - 0.3, pad[2], pad[3])


def channel_riser(drawing, device, side, fingers, net):
    """Strap over the gate contacts of fingers and a met3 riser from its
    middle to the net's channel line. Returns the riser's x."""
    left, right, y = strap(drawing, device, side, fingers)
    x = round((left + right) * 100) / 200
    drawing.via(x, y, MET1, MET3)
    drawing.vline(MET3, x, y, CHANNEL[net])
    drawing.via(x, CHANNEL[net], MET3, MET4)
    return x


def ring_tap(drawing, device, y, side):
    """Via from a ring side's met1 onto met2 at height y."""
    sides = [b for b in device.metal if b[3] - b[1] > 2 and b[2] - b[0] < 0.3]
    strip = min(sides) if side == "left" else max(sides)
    x = (strip[0] + strip[2]) / 2
    drawing.via(x, y, MET1, MET2)
    return x


# ---------------------------------------------------------------------------
# Core: load, pair, mirror
# ---------------------------------------------------------------------------
def draw_core(drawing, cells):
    """Returns the x of the core's risers to each channel line and the
    filter's ends (draw_filter)."""
    load = Device(drawing, cells["load"], x=0, y=LOAD_Y)
    pair = Device(drawing, cells["pair"], x=0, y=PAIR_Y)
    mirror = Device(drawing, cells["mirror"], x=0, y=MIRROR_Y)

    # TRIMB riser on the mirror's TRIMB strip, TRIMA riser on the middle gate strap
    trimb_x = mirror.strip_x(MIRROR_STRIPS.index("TRIMB"))
    trima_x = mirror.finger_x(TRIMA_FINGERS[1][0])

    # Load: tail and M6 drains, sources and ring to VDDA
    y_tail, y_v2, y_vdda = LOAD_Y + 3.0, LOAD_Y, LOAD_Y - 5.0
    bus(drawing, load, LOAD_STRIPS, "tail", y_tail)
    bus(drawing, load, LOAD_STRIPS, "v2", y_v2, reach=(-V2_X - 0.2, V2_X + 0.2))
    bus(drawing, load, LOAD_STRIPS, "VDDA", y_vdda, reach=(TRUNK_X["VDDA"] - 0.2,))
    for side in ("left", "right"):
        ring_tap(drawing, load, y_vdda, side)
    for finger in LOAD_DUMMIES:
        tie_dummy(drawing, load, finger)

    # M6 gates to PB on either side of the tail's, which leave upwards on pbt
    pieces = [strap(drawing, load, "top", fingers) for fingers in M6_FINGERS]
    for left, right, y in pieces:
        for x in (left + 0.3, right - 0.3):
            drawing.via(x, y, MET1, MET2)
    drawing.hline(MET2, PORT_X, pieces[1][1] - 0.3, y)
    drawing.label(MET2, "PB", PORT_X, y)
    left, right, y = strap(drawing, load, "top", TAIL_FINGERS)
    x_pbt = (left + right) / 2
    drawing.rect(MET1, x_pbt - 0.15, y, x_pbt + 0.15, PBT_Y)
    drawing.via(x_pbt, PBT_Y, MET1, MET2)
    ends = draw_filter(drawing, cells, pieces[1][1] - 0.3, y, x_pbt)
    for x in (-V2_X, V2_X):
        drawing.via(x, y_v2, MET2, MET3)
    drawing.via(0.0, y_tail, MET2, MET3)
    drawing.via(TRUNK_X["VDDA"], y_vdda, MET2, MET3)

    # M6x gates below, down to g6x
    taps = {"TRIMB": [trimb_x], "v2": [V2_X]}
    taps["g6x"] = [channel_riser(drawing, load, "bottom", fingers, "g6x") for fingers in M6X_FINGERS]

    # Pair: tail, drains, ring to VDDA; dummies shorted on the tail
    y_tail_p, y_trima, y_trimb, y_vdda_p = PAIR_Y + 4.0, PAIR_Y + 1.5, PAIR_Y - 1.0, PAIR_Y - 4.0
    bus(drawing, pair, PAIR_STRIPS, "tail", y_tail_p)
    bus(drawing, pair, PAIR_STRIPS, "TRIMA", y_trima, reach=(trima_x - 0.2,))
    bus(drawing, pair, PAIR_STRIPS, "TRIMB", y_trimb)
    xs = [ring_tap(drawing, pair, y_vdda_p, side) for side in ("left", "right")]
    drawing.hline(MET2, TRUNK_X["VDDA"] - 0.2, xs[1], y_vdda_p)
    drawing.via(TRUNK_X["VDDA"], y_vdda_p, MET2, MET3)
    drawing.vline(MET3, TRUNK_X["VDDA"], y_vdda_p, RAIL_Y["VDDA"])
    drawing.via(TRUNK_X["VDDA"], RAIL_Y["VDDA"], MET3, MET4)
    drawing.via(0.0, y_tail_p, MET2, MET3)
    drawing.vline(MET3, 0.0, y_tail_p, y_tail)
    for finger in (0, 9):
        tie_dummy(drawing, pair, finger)

    # Pair gates: INN on top, INP below in two pieces
    left, right, y_inn = strap(drawing, pair, "top", range(3, 7))
    drawing.via(right - 0.3, y_inn, MET1, MET2)
    drawing.hline(MET2, right - 0.3, INN_X, y_inn)
    drawing.label(MET2, "INN", INN_X, y_inn)
    xs = []
    for fingers in (range(1, 3), range(7, 9)):
        left, right, y_inp = strap(drawing, pair, "bottom", fingers)
        x = (left + right) / 2
        drawing.via(x, y_inp, MET1, MET2)
        xs.append(x)
    drawing.hline(MET2, PORT_X, max(xs), y_inp)
    drawing.label(MET2, "INP", PORT_X, y_inp)

    # Mirror and M5: drains, sources and ring to VSSA
    y_trim, y_trimb_n = MIRROR_Y + 2.6, MIRROR_Y + 1.6
    y_v2_n, y_vssa = MIRROR_Y + 0.6, MIRROR_Y - 1.4
    bus(drawing, mirror, MIRROR_STRIPS, "TRIMA", y_trim)
    bus(drawing, mirror, MIRROR_STRIPS, "TRIMB", y_trimb_n)
    bus(drawing, mirror, MIRROR_STRIPS, "v2", y_v2_n, reach=(-V2_X - 0.2, V2_X + 0.2))
    bus(drawing, mirror, MIRROR_STRIPS, "VSSA", y_vssa, reach=(TRUNK_X["VSSA"] - 0.2,))
    for side in ("left", "right"):
        ring_tap(drawing, mirror, y_vssa, side)
    drawing.via(TRUNK_X["VSSA"], y_vssa, MET2, MET3)
    drawing.vline(MET3, TRUNK_X["VSSA"], y_vssa, RAIL_Y["VSSA"])
    drawing.via(TRUNK_X["VSSA"], RAIL_Y["VSSA"], MET3, MET4)
    for x in (-V2_X, V2_X):
        drawing.via(x, y_v2_n, MET2, MET3)
        drawing.vline(MET3, x, y_v2_n, y_v2)
    drawing.via(V2_X, CHANNEL["v2"], MET3, MET4)

    # Mirror gates: TRIMA on top in three pieces, TRIMB below in two
    xs = []
    for fingers in TRIMA_FINGERS:
        left, right, y_top = strap(drawing, mirror, "top", fingers)
        xs.append((left + right) / 2)
        drawing.via(xs[-1], y_top, MET1, MET2)
    drawing.hline(MET2, min(xs), max(xs), y_top)
    drawing.via(trima_x, y_top, MET1, MET3)
    drawing.via(trima_x, y_trim, MET2, MET3)
    xs = []
    for fingers in M5_FINGERS:
        left, right, y_bottom = strap(drawing, mirror, "bottom", fingers)
        for x in (left + 0.3, right - 0.3):
            drawing.via(x, y_bottom, MET1, MET2)
            xs.append(x)
    drawing.hline(MET2, min(xs), max(xs), y_bottom)
    drawing.via(trimb_x, y_bottom, MET2, MET3)
    drawing.via(trimb_x, y_trimb_n, MET2, MET3)

    # M5x gates below, beside M5's, up to g5x
    taps["g5x"] = [channel_riser(drawing, mirror, "bottom", fingers, "g5x") for fingers in M5X_FINGERS]

    # TRIMA and TRIMB risers from the pair's drains
    drawing.via(trima_x, y_trima, MET2, MET3)
    drawing.vline(MET3, trima_x, y_trima, y_trim)
    drawing.via(trimb_x, y_trimb, MET2, MET3)
    drawing.vline(MET3, trimb_x, y_trimb, y_bottom)
    drawing.via(trimb_x, CHANNEL["TRIMB"], MET3, MET4)
    drawing.label(MET3, "TRIMA", trima_x, (y_trima + y_trim) / 2)
    drawing.label(MET3, "TRIMB", trimb_x, (y_trimb + y_bottom) / 2)
    return taps, ends


# ---------------------------------------------------------------------------
# Tail bias filter beside the load
# ---------------------------------------------------------------------------
def draw_filter(drawing, cells, x_pb, y_pb, x_pbt):
    """RPB with its top ends on the PB line at y_pb, which runs on from x_pb,
    and its gate capacitor on the pbt line at PBT_Y, which starts at x_pbt.
    Returns the PB end of RPB, the end of the pbt line and the x of the
    capacitor's right ring side."""
    cell = cells["rpb"]
    metal = [shape.bbox() for shape in cell.shapes(drawing.layout.layer(*MET1)).each()]
    top_end = max((b for b in metal if b.width() < dbu(0.5)), key=lambda b: b.top)
    rpb = Device(drawing, cell, left=RPB_X, y=y_pb - um(top_end.center().y - cell.bbox().center().y))
    ends = [b for b in rpb.metal if b[2] - b[0] < 0.5]
    middle = (rpb.box[1] + rpb.box[3]) / 2
    upper = sorted(b for b in ends if b[1] > middle)
    lower = sorted(b for b in ends if b[3] < middle)

    # Segments in series, joined at alternate ends
    for index in range(len(upper) - 1):
        if index % 2 == 0:
            a, b = lower[index], lower[index + 1]
            drawing.rect(MET1, a[0], a[1], b[2], a[1] + 0.4)
        else:
            a, b = upper[index], upper[index + 1]
            drawing.rect(MET1, a[0], a[3] - 0.4, b[2], a[3])

    # PB on the first segment, pbt up from the last
    x_first = (upper[0][0] + upper[0][2]) / 2
    x_last = (upper[-1][0] + upper[-1][2]) / 2
    drawing.via(x_first, y_pb, MET1, MET2)
    drawing.hline(MET2, x_pb, x_first, y_pb)
    drawing.via(x_last, y_pb, MET1, MET2)
    drawing.vline(MET2, x_last, y_pb, PBT_Y)

    # Guard ring to VSSA
    guard = [b for b in rpb.metal if b[2] - b[0] > 0.5][0]
    y_guard = (guard[1] + guard[3]) / 2
    drawing.via(RPB_BODY_X, y_guard, MET1, MET3)
    drawing.vline(MET3, RPB_BODY_X, y_guard, RAIL_Y["VSSA"])
    drawing.via(RPB_BODY_X, RAIL_Y["VSSA"], MET3, MET4)

    # Gate capacitor hung from pbt, channel and ring to VDDA
    cell = cells["cp"]
    metal = [shape.bbox() for shape in cell.shapes(drawing.layout.layer(*MET1)).each()]
    top_pad = max((b for b in metal if b.width() > dbu(1)), key=lambda b: b.top)
    cp = Device(drawing, cell, left=CP_X, y=PBT_Y - um(top_pad.bottom - cell.bbox().center().y) - 0.16)
    left, right, y = strap(drawing, cp, "top", range(len(cp.strips) - 1))
    drawing.via(left + 0.3, y, MET1, MET2)
    drawing.hline(MET2, x_pbt, left + 0.3, PBT_Y)
    y_vdda = (cp.diff[1] + cp.diff[3]) / 2
    x_ring = [ring_tap(drawing, cp, y_vdda, side) for side in ("left", "right")]
    bus(drawing, cp, ["VDDA"] * len(cp.strips), "VDDA", y_vdda, reach=x_ring)
    drawing.via(x_ring[1], y_vdda, MET2, MET3)
    drawing.vline(MET3, x_ring[1], y_vdda, RAIL_Y["VDDA"])
    drawing.via(x_ring[1], RAIL_Y["VDDA"], MET3, MET4)
    return x_first, y_pb, left + 0.3, x_ring[1]


# ---------------------------------------------------------------------------
# Filter bypass, right of the gate capacitor
# ---------------------------------------------------------------------------
def draw_bypass(drawing, cells, ends, reach):
    """The CAL switch across RPB, drawn from the stn and stp cells. PB runs
    on met4 from RPB's first end and the pbt line runs on past the gate
    capacitor."""
    x_pb, y_pb, x_pbt, x_cp_ring = ends
    placed = {}
    for name, gate, x, y in (("stp", "CAL_B", PBP_X, PBP_Y), ("stn", "CAL", PBN_X, PBN_Y)):
        device = Device(drawing, cells[name], x=x, y=y)
        y_sd, _ = sd_buses(drawing, device, "PB", "pbt", x - PITCH, x + PITCH, True)
        drawing.via(x - PITCH, y_sd, MET2, MET3)
        drawing.vline(MET3, x - PITCH, y_sd, y_pb)
        drawing.via(x - PITCH, y_pb, MET3, MET4)
        drawing.via(x + PITCH, y_sd, MET2, MET3)
        drawing.vline(MET3, x + PITCH, y_sd, PBT_Y)
        drawing.via(x + PITCH, PBT_Y, MET2, MET3)
        gate_riser(drawing, device, x, GATE_LINES[gate])
        reach[gate].append(x)
        placed[name] = device

    # PB and pbt lines, PB also down to the channel for the g6 switch
    drawing.via(x_pb, y_pb, MET2, MET4)
    drawing.hline(MET4, x_pb, PBN_X - PITCH, y_pb)
    drawing.hline(MET2, x_pbt, PBN_X + PITCH, PBT_Y)
    drawing.vline(MET3, x_pb, y_pb, CHANNEL["PB"])
    drawing.via(x_pb, CHANNEL["PB"], MET3, MET4)
    reach.setdefault("PB", []).append(x_pb)

    # p ring onto the capacitor's ring, n ring down to the VSSA rail
    ring = max(placed["stp"].metal, key=lambda b: b[3])
    drawing.rect(MET1, x_cp_ring - 0.16, ring[1], ring[2], ring[3])
    ring = min(placed["stn"].metal, key=lambda b: b[1])
    x_vssa, y_ring = PBN_X + PITCH, (ring[1] + ring[3]) / 2
    drawing.rect(MET1, ring[0], ring[1], x_vssa + 0.16, ring[3])
    drawing.via(x_vssa, y_ring, MET1, MET3)
    drawing.vline(MET3, x_vssa, y_ring, RAIL_Y["VSSA"])
    drawing.via(x_vssa, RAIL_Y["VSSA"], MET3, MET4)


# ---------------------------------------------------------------------------
# Switches: n row under p row, a column each, joined in the channel
# ---------------------------------------------------------------------------
def sd_buses(drawing, device, even, odd, xa, xb, upward):
    """Buses for the two strip nets, ending on risers at xa and xb.
    Returns the bus heights."""
    names = [even if k % 2 == 0 else odd for k in range(len(device.strips))]
    low, high = device.diff[1], device.diff[3]
    middle = (low + high) / 2
    if high - low < 0.9:
        # too short for two buses: one height, vias pushed apart
        for index, x_riser in ((0, xa), (1, xb)):
            x = device.strip_x(index) + (-0.05 if index == 0 else 0.05)
            drawing.via(x, middle, MET1, MET2)
            drawing.hline(MET2, x, x_riser, middle, 0.32)
        return middle, middle

    # short devices keep their buses clear of the gate vias
    offset, width = (0.25, 0.32) if high - low < 1.5 else (0.35, WIRE)
    ya, yb = (middle + offset, middle - offset) if upward else (middle - offset, middle + offset)
    bus(drawing, device, names, even, ya, reach=(xa,), width=width)
    bus(drawing, device, names, odd, yb, reach=(xb,), width=width)
    return ya, yb


def gate_riser(drawing, device, x, line_y):
    """Joins the gate contacts on both sides and runs met3 to a gate line."""
    fingers = range(len(device.strips) - 1)
    ys = []
    for side in ("top", "bottom"):
        if device.pads(side, fingers):
            left, right, y = strap(drawing, device, side, fingers)
            drawing.rect(MET1, min(left, x - 0.16), y - 0.16, max(right, x + 0.16), y + 0.16)
            drawing.via(x, y, MET1, MET3)
            ys.append(y)
    drawing.vline(MET3, x, min(ys + [line_y]), max(ys + [line_y]))
    drawing.via(x, line_y, MET3, MET4)


def draw_switches(drawing, cells):
    x = SWITCH_X
    reach = {}
    rails = {"VSSA": [], "VDDA": []}
    for n_name, p_name, even, odd, n_gate, p_gate in COLUMNS:
        width = max(um(cells[name].bbox().width()) for name in (n_name, p_name) if name)
        centre = x + width / 2
        xa, xb = centre - PITCH, centre + PITCH
        ends = {}
        for name, gate, supply in ((n_name, n_gate, "VSSA"), (p_name, p_gate, "VDDA")):
            if name is None:
                continue
            if supply == "VSSA":
                device = Device(drawing, cells[name], x=centre, bottom=NROW_BOTTOM)
                rails[supply].append((device.box[0], device.box[2], device.ring_bottom))
            else:
                device = Device(drawing, cells[name], x=centre, top=PROW_TOP)
                rails[supply].append((device.box[0], device.box[2], device.ring_top))
            ya, yb = sd_buses(drawing, device, even, odd, xa, xb, supply == "VSSA")
            for net, xr, y in ((even, xa, ya), (odd, xb, yb)):
                drawing.via(xr, y, MET2, MET3)
                ends.setdefault((net, xr), []).append(y)
            gate_riser(drawing, device, centre, GATE_LINES[gate])
            reach.setdefault(gate, []).append(centre)

        # risers to a rail, or to the channel and across to the p device
        for (net, xr), ys in ends.items():
            if net in RAIL_Y:
                drawing.vline(MET3, xr, ys[0], RAIL_Y[net])
                drawing.via(xr, RAIL_Y[net], MET3, MET4)
                continue
            drawing.vline(MET3, xr, min(ys + [CHANNEL[net]]), max(ys + [CHANNEL[net]]))
            drawing.via(xr, CHANNEL[net], MET3, MET4)
            reach.setdefault(net, []).append(xr)
        x += width + COLUMN_GAP

    # ring rails of each row, to the supply lines
    for net, pieces in rails.items():
        y = pieces[0][2] + (0.115 if net == "VSSA" else -0.115)
        left, right = min(p[0] for p in pieces), max(p[1] for p in pieces)
        drawing.rect(MET1, left, y - 0.115, right, y + 0.115)
        x_riser = SWITCH_X - 0.8
        drawing.rect(MET1, x_riser - 0.2, y - 0.115, left, y + 0.115)
        drawing.via(x_riser, y, MET1, MET3)
        drawing.vline(MET3, x_riser, y, RAIL_Y[net])
        drawing.via(x_riser, RAIL_Y[net], MET3, MET4)
    return reach


# ---------------------------------------------------------------------------
# Compensation and the latch tap capacitor
# ---------------------------------------------------------------------------
def draw_passives(drawing, cells, reach):
    # Rc standing on the nrc line, ncc at its top end
    metal = [shape.bbox() for shape in cells["rc"].shapes(drawing.layout.layer(*MET1)).each()]
    low_end = min((b for b in metal if b.width() > dbu(0.5)), key=lambda b: b.bottom)
    rc = Device(drawing, cells["rc"], x=RC_X, y=CHANNEL["nrc"] - um(low_end.center().y))
    high_end = max((b for b in rc.metal if b[2] - b[0] > 0.5), key=lambda b: b[1])
    guard = [b for b in rc.metal if b[2] - b[0] < 0.5][0]
    y_ncc = (high_end[1] + high_end[3]) / 2
    drawing.via(RC_X, CHANNEL["nrc"], MET1, MET4)
    reach.setdefault("nrc", []).append(RC_X)
    drawing.via(RC_X, y_ncc, MET1, MET4)

    # Rc guard ring to VSSA
    x_guard = (guard[0] + guard[2]) / 2
    drawing.via(x_guard, guard[1] + 0.5, MET1, MET3)
    drawing.vline(MET3, x_guard, guard[1] + 0.5, RAIL_Y["VSSA"])
    drawing.via(x_guard, RAIL_Y["VSSA"], MET3, MET4)

    # Bottom plates are reached from met2 under their own contact strips,
    # because met3 that enters beside the top plate breaks capm.11.

    # Cs in the channel: VO on its top plate, v2 onto its bottom plate
    cs = Device(drawing, cells["cs"], left=CAP_X, y=(CHANNEL["v2"] + CHANNEL["VO"]) / 2)
    reach.setdefault("VO", []).append(cs.box[0] + 1.5)
    x_v2 = CAP_X - 1.5
    drawing.via(x_v2, CHANNEL["v2"], MET2, MET4)
    drawing.hline(MET2, x_v2, cs.box[2] - 0.25, CHANNEL["v2"])
    drawing.via(cs.box[2] - 0.25, CHANNEL["v2"], MET2, MET3)
    reach.setdefault("v2", []).append(x_v2)

    # Cc above: ncc on its top plate, TRIMB onto its bottom plate
    cc_height = um(cells["cc"].bbox().height())
    cc = Device(drawing, cells["cc"], left=CAP_X, y=CHANNEL["VO"] + 9.0 + cc_height / 2)
    drawing.hline(MET4, RC_X, cc.box[0] + 1.5, y_ncc)
    x_trimb = RC_X + 1.3
    y_plate = cc.box[1] + 1.0
    drawing.via(x_trimb, CHANNEL["TRIMB"], MET3, MET4)
    drawing.vline(MET3, x_trimb, CHANNEL["TRIMB"], y_plate)
    drawing.via(x_trimb, y_plate, MET2, MET3)
    drawing.hline(MET2, x_trimb, cc.box[2] - 0.25, y_plate)
    drawing.via(cc.box[2] - 0.25, y_plate, MET2, MET3)
    reach.setdefault("TRIMB", []).append(x_trimb)
    return max(cc.box[2], cs.box[2])


# ---------------------------------------------------------------------------
# Top level
# ---------------------------------------------------------------------------
def build(gds_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = devices.generate(layout, SPECS, os.path.join("build", "magic", CELL))
    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)

    taps, ends = draw_core(drawing, cells)
    reach = draw_switches(drawing, cells)
    draw_bypass(drawing, cells, ends, reach)
    right = draw_passives(drawing, cells, reach)

    # Channel lines, with the core's ends
    for net, xs in taps.items():
        reach[net] += xs
    for net, y in CHANNEL.items():
        drawing.hline(MET4, min(reach[net]), max(reach[net]), y)
    drawing.label(MET4, "VOUT", max(reach["VOUT"]), CHANNEL["VOUT"])
    drawing.label(MET4, "VO", min(reach["VO"]), CHANNEL["VO"])

    # Gate lines and supply rails
    for net, y in GATE_LINES.items():
        drawing.hline(MET4, SWITCH_X - 1.5, max(reach[net]), y)
        drawing.label(MET4, net, SWITCH_X - 1.5, y)
    for net, y in RAIL_Y.items():
        drawing.hline(MET4, PORT_X, right, y, width=1.0)
        drawing.label(MET4, net, PORT_X, y)

    # ON has no device in this block; its port is a labelled pad
    drawing.rect(MET4, PORT_X - 0.5, RAIL_Y["VSSA"] + 1.5, PORT_X + 0.5, RAIL_Y["VSSA"] + 2.5)
    drawing.label(MET4, "ON", PORT_X, RAIL_Y["VSSA"] + 2.0)

    devices.write(layout, top, gds_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds"))
