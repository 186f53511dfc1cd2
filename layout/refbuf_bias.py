# ---------------------------------------------------------------------------
# refbuf_bias.py -- layout of the beta-multiplier bias
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import dbu, um  # noqa: E402

CELL = "refbuf_bias"
PORTS = ["VDDA", "VSSA", "ON", "ON_B", "PB", "OK"]

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
NWELL = (64, 20)
TAP   = (65, 44)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
DIFF  = (65, 20)
LABEL = (70, 5)

# Conductor stack: (cut, size, lower pad, upper pad) from each layer upwards
STACK = [LI, MET1, MET2, MET3, MET4]
CUTS = [(MCON, 0.17, 0.33, 0.29),
        (VIA1, 0.15, 0.32, 0.32),
        (VIA2, 0.20, 0.37, 0.40),
        (VIA3, 0.20, 0.40, 0.40)]

# ---------------------------------------------------------------------------
# Devices: name, generator, finger width, length, fingers, drain, gate, source
# ---------------------------------------------------------------------------
# Every row cell has its gate contacts on the side away from the S/D channel.
# Fingers keep the schematic's widths, because the kit's models are binned on
# finger width and narrower fingers moved I_B by 5 to 18%.
NMOS = [
    # core array, K units around the unit, dummies at the ends
    ("dn0",  "nfet_01v8_lvt", 8,    1,    1, "VSSA",  "VSSA", "VSSA"),
    ("n2a",  "nfet_01v8_lvt", 8,    1,    1, "PB",    "ng",   "rb_hi"),
    ("n2b",  "nfet_01v8_lvt", 8,    1,    1, "PB",    "ng",   "rb_hi"),
    ("n1",   "nfet_01v8_lvt", 8,    1,    1, "ng",    "ng",   "VSSA"),
    ("n2c",  "nfet_01v8_lvt", 8,    1,    1, "PB",    "ng",   "rb_hi"),
    ("n2d",  "nfet_01v8_lvt", 8,    1,    1, "PB",    "ng",   "rb_hi"),
    ("dn1",  "nfet_01v8_lvt", 8,    1,    1, "VSSA",  "VSSA", "VSSA"),
    # sleep switch under RB
    ("nen",  "nfet_01v8",     10,   0.15, 1, "rb_lo", "ON",   "VSSA"),
    # start-up and sleep
    ("su2",  "nfet_01v8_lvt", 4,    0.5,  1, "su",    "ng",   "VSSA"),
    ("su3",  "nfet_01v8",     1,    0.5,  1, "PB",    "su",   "VSSA"),
    ("su4",  "nfet_01v8",     0.42, 0.15, 1, "su",    "ON_B", "VSSA"),
    ("pd2",  "nfet_01v8",     1,    0.15, 1, "ng",    "ON_B", "VSSA"),
    # supply and bias good
    ("ok1a", "nfet_01v8_lvt", 4,    1,    1, "okd",   "tap",  "oks"),
    ("ok1b", "nfet_01v8_lvt", 4,    1,    1, "okd",   "tap",  "oks"),
    ("ok2a", "nfet_01v8_lvt", 4,    1,    1, "oks",   "okm",  "VSSA"),
    ("ok2b", "nfet_01v8_lvt", 4,    1,    1, "oks",   "okm",  "VSSA"),
    ("ok2c", "nfet_01v8_lvt", 4,    1,    1, "oks",   "okm",  "VSSA"),
    ("ok6a", "nfet_01v8_lvt", 2,    1,    1, "okm",   "okm",  "VSSA"),
    ("ok6b", "nfet_01v8_lvt", 2,    1,    1, "okm",   "okm",  "VSSA"),
    ("okn",  "nfet_01v8",     0.5,  0.15, 1, "OK",    "okd",  "VSSA"),
]

PMOS = [
    # mirror pair between dummies
    ("dp0",  "pfet_01v8",     16,   0.5,  1, "VDDA",  "VDDA", "VDDA"),
    ("p1",   "pfet_01v8",     16,   0.5,  1, "ng",    "PB",   "VDDA"),
    ("p2",   "pfet_01v8",     16,   0.5,  1, "PB",    "PB",   "VDDA"),
    ("dp1",  "pfet_01v8",     16,   0.5,  1, "VDDA",  "VDDA", "VDDA"),
    # start-up pull-up, sleep and divider switch
    ("su1",  "pfet_01v8",     0.42, 20,   1, "su",    "ON_B", "VDDA"),
    ("pd1",  "pfet_01v8",     1,    0.15, 1, "PB",    "ON",   "VDDA"),
    ("dsw",  "pfet_01v8",     2,    0.15, 1, "dtop",  "ON_B", "VDDA"),
    # supply and bias good
    ("ok5a", "pfet_01v8",     4,    0.5,  1, "okm",   "PB",   "VDDA"),
    ("ok5b", "pfet_01v8",     4,    0.5,  1, "okm",   "PB",   "VDDA"),
    ("ok3a", "pfet_01v8",     4,    0.5,  1, "okd",   "PB",   "VDDA"),
    ("ok3b", "pfet_01v8",     4,    0.5,  1, "okd",   "PB",   "VDDA"),
    ("ok4",  "pfet_01v8_lvt", 0.42, 20,   1, "okd",   "VSSA", "VDDA"),
    ("okp",  "pfet_01v8",     1,    0.15, 1, "OK",    "okd",  "VDDA"),
]

# RB unit, and the OK divider as 29 equal segments (17 over the tap, 12 under)
RB_UNIT = ("res_high_po_1p41", {"l": 27.25, "nx": 1, "guard": 1, "viagl": 100})
DIVIDER = ("res_high_po_0p35", {"l": 41.7, "nx": 29, "guard": 1, "viagl": 100, "viagr": 100})
DIVIDER_TAP = 17
MIM = ("cap_mim_m3_1", {"w": 5, "l": 5})

# Tracks of each channel, from the row outwards
TRACKS = {
    "gate_n": ["ng", "VSSA", "ON", "ON_B", "su", "okm", "okd", "tap"],
    "sd_n":   ["VSSA", "rb_hi", "PB", "ng", "rb_lo", "su", "oks", "okd", "okm", "OK"],
    "sd_p":   ["okd", "VDDA", "PB", "ng", "su", "dtop", "okm", "OK"],
    "gate_p": ["PB", "VDDA", "ON", "ON_B", "okd", "VSSA"],
}

# ---------------------------------------------------------------------------
# Geometry, in um
# ---------------------------------------------------------------------------
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STRAP_WIDTH = 0.4
SPINE_PITCH = 1.0
CELL_GAP    = 0.8
ROW_CLEAR   = 1.0


class Drawing(devices.Shapes):
    def via(self, x, y, lower, upper):
        """Cuts and pads from conductor lower up to conductor upper."""
        low, high = STACK.index(lower), STACK.index(upper)
        for level in range(low, high):
            cut, size, pad_low, pad_high = CUTS[level]
            self.square(cut, x, y, size)
            self.square(STACK[level], x, y, pad_low)
            self.square(STACK[level + 1], x, y, pad_high)

    def place(self, child, x, y):
        """Places child with its bounding box's lower left corner at (x, y)."""
        box = child.bbox()
        shift = db.Vector(dbu(x) - box.left, dbu(y) - box.bottom)
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(shift)))
        return shift

    def boxes(self, child, shift, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((shape.bbox().moved(shift) for shape in child.shapes(index).each()),
                      key=lambda box: (box.left, box.bottom))


def mos_params(w, l, nf, gate_top):
    return {"w": w, "l": l, "nf": nf, "guard": 0,
            "topc": 1 if gate_top else 0, "botc": 0 if gate_top else 1}


# ---------------------------------------------------------------------------
# Rows of transistors
# ---------------------------------------------------------------------------
def draw_row(drawing, cells, row, y, gate_top, connections):
    """Places a row from x = 0 and collects its terminal strips.
    Returns the row's right edge and top."""
    x, top = 0.0, y
    sd_channel, gate_channel = ("sd_p", "gate_p") if gate_top else ("sd_n", "gate_n")
    for name, _, _, _, fingers, drain, gate, source in row:
        cell = cells[name]
        shift = drawing.place(cell, x, y)
        diff = db.Box()
        for box in drawing.boxes(cell, shift, DIFF):
            diff += box
        strips, bars = [], []
        for box in drawing.boxes(cell, shift, MET1):
            middle = (box.bottom + box.top) // 2
            if diff.bottom <= middle <= diff.top:
                strips.append(box)
            else:
                bars.append(box)

        if len(strips) != fingers + 1 or not bars:
            raise ValueError(f"{name}: {len(strips)} source and drain strips, {len(bars)} gate contacts")

        # source and drain strips alternate from the left
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            end = strip.bottom if gate_top else strip.top
            connections.append((sd_channel, net, um(strip.center().x), um(end),
                                um(strip.left), um(strip.right)))

        # gate contacts joined into one bar
        bar = db.Box()
        for box in bars:
            bar += box
        drawing.rect(MET1, um(bar.left), um(bar.bottom), um(bar.right), um(bar.top))
        end = bar.top if gate_top else bar.bottom
        centre = um(bar.center().x)
        connections.append((gate_channel, gate, centre, um(end), centre - 0.13, centre + 0.13))

        x += um(cell.bbox().width()) + CELL_GAP
        top = max(top, y + um(cell.bbox().height()))
    return x - CELL_GAP, top


def track_y(channels, channel, net):
    return channels[channel][TRACKS[channel].index(net)]


def draw_stubs(drawing, channels, connections, reach):
    """Met1 from each terminal to its net's track, with the via onto it."""
    for channel, net, x, end, left, right in connections:
        if net not in TRACKS[channel]:
            raise ValueError(f"net {net} has no track in channel {channel}")
        y = track_y(channels, channel, net)
        drawing.rect(MET1, left, end, right, y)
        drawing.via(x, y, MET1, MET2)
        reach.setdefault((channel, net), []).append(x)


def riser(drawing, x, y, track):
    """From met1 at (x, y) to the met2 track at height track, on met3 where
    the track is not next to it."""
    if abs(track - y) < 1.0:
        drawing.via(x, y, MET1, MET2)
        drawing.rect(MET2, x - 0.16, min(y, track), x + 0.16, max(y, track))
        return
    drawing.via(x, y, MET1, MET3)
    drawing.rect(MET3, x - STRAP_WIDTH / 2, min(y, track), x + STRAP_WIDTH / 2, max(y, track))
    drawing.via(x, track, MET2, MET3)


def tap_strip(drawing, x0, x1, y, implant):
    drawing.rect(TAP, x0, y - 0.145, x1, y + 0.145)
    drawing.rect(implant, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
    drawing.rect(LI, x0, y - 0.145, x1, y + 0.145)
    count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
    for index in range(count):
        drawing.square(LICON, x0 + 0.205 + index * 0.34, y, 0.17)


def build(gds_path):
    layout = db.Layout()
    layout.dbu = 0.001

    # Generated devices
    specs = []
    for row, gate_top in ((NMOS, False), (PMOS, True)):
        for name, generator, w, l, nf, _, _, _ in row:
            specs.append((name, generator, mos_params(w, l, nf, gate_top)))
    specs += [("rb", *RB_UNIT), ("divider", *DIVIDER), ("cok", *MIM)]
    cells = devices.generate(layout, specs, os.path.join("build", "magic", CELL))

    top = layout.create_cell(CELL)
    drawing = Drawing(layout, top)
    connections = []
    reach = {}

    # Vertical plan, from the bottom
    channels = {}
    count = len(TRACKS["gate_n"])
    channels["gate_n"] = [TRACK_PITCH * (count - k) for k in range(count)]
    ptap_y = channels["gate_n"][0] + ROW_CLEAR
    n_right, n_top = draw_row(drawing, cells, NMOS, ptap_y + 0.7, False, connections)
    base = n_top + ROW_CLEAR
    channels["sd_n"] = [base + TRACK_PITCH * k for k in range(len(TRACKS["sd_n"]))]
    base = channels["sd_n"][-1] + ROW_CLEAR
    count = len(TRACKS["sd_p"])
    channels["sd_p"] = [base + TRACK_PITCH * (count - 1 - k) for k in range(count)]
    p_bottom = channels["sd_p"][0] + ROW_CLEAR + 1.4
    p_right, p_top = draw_row(drawing, cells, PMOS, p_bottom, True, connections)
    ntap_ys = [p_bottom - 0.7, p_top + 0.7]
    ntap_y = ntap_ys[1]
    base = ntap_y + ROW_CLEAR
    channels["gate_p"] = [base + TRACK_PITCH * k for k in range(len(TRACKS["gate_p"]))]
    draw_stubs(drawing, channels, connections, reach)

    # Spine of straps on the left for nets in more than one channel
    nets = {}
    for channel, net in reach:
        nets.setdefault(net, []).append(channel)
    spine = sorted(net for net, used in nets.items() if len(used) > 1)
    spine_x = {net: -1.5 - SPINE_PITCH * k for k, net in enumerate(spine)}
    strap_ends = {net: [] for net in spine}
    for (channel, net), xs in reach.items():
        if net in spine_x:
            xs.append(spine_x[net])
            strap_ends[net].append(track_y(channels, channel, net))
            drawing.via(spine_x[net], track_y(channels, channel, net), MET2, MET3)

    # Substrate and well taps, tied at the spine; the PMOS row is taller than
    # the latch-up rule's 15 um, so the well is tapped on both sides
    right = max(n_right, p_right)
    tap_strip(drawing, spine_x["VSSA"] - 0.4, n_right, ptap_y, PSDM)
    for y in ntap_ys:
        tap_strip(drawing, spine_x["VDDA"] - 0.4, p_right, y, NSDM)
    drawing.rect(NWELL, spine_x["VDDA"] - 0.8, ntap_ys[0] - 0.6, p_right + 0.3, ntap_ys[1] + 0.6)
    for net, y in [("VSSA", ptap_y)] + [("VDDA", y) for y in ntap_ys]:
        drawing.via(spine_x[net], y, LI, MET3)
        strap_ends[net].append(y)

    # RB, its terminals strapped to the S/D channel of the NMOS row
    mid_y = (channels["sd_n"][0] + channels["sd_p"][0]) / 2
    rb = cells["rb"]
    rb_x = right + 2.0
    shift = drawing.place(rb, rb_x, mid_y - um(rb.bbox().height()) / 2)
    pads = [box for box in drawing.boxes(rb, shift, MET1) if box.width() > dbu(0.5)]
    ring = [box for box in drawing.boxes(rb, shift, MET1) if box.width() < dbu(0.5)][0]
    pads.sort(key=lambda box: box.bottom)
    for net, pad, offset in (("rb_lo", pads[0], 0.4), ("rb_hi", pads[1], -0.4)):
        x = um(pad.center().x) + offset
        riser(drawing, x, um(pad.center().y), track_y(channels, "sd_n", net))
        reach[("sd_n", net)].append(x)
    x = um(ring.center().x)
    drawing.via(x, track_y(channels, "sd_n", "VSSA"), MET1, MET2)
    reach[("sd_n", "VSSA")].append(x)

    # OK divider, segments joined end to end in alternate rows of jumpers
    divider = cells["divider"]
    shift = drawing.place(divider, um(rb.bbox().width()) + rb_x + 2.0,
                          mid_y - um(divider.bbox().height()) / 2)
    metal = drawing.boxes(divider, shift, MET1)
    rings = sorted((box for box in metal if box.height() > dbu(10)), key=lambda box: box.left)
    ends = [box for box in metal if box.height() <= dbu(10)]
    middle = (rings[0].bottom + rings[0].top) // 2
    upper = sorted((box for box in ends if box.bottom > middle), key=lambda box: box.left)
    lower = sorted((box for box in ends if box.top < middle), key=lambda box: box.left)
    for index in range(len(upper) - 1):
        if index % 2 == 0:
            a, b = lower[index], lower[index + 1]
            drawing.rect(MET1, um(a.left), um(a.bottom), um(b.right), um(a.bottom) + 0.4)
        else:
            a, b = upper[index], upper[index + 1]
            drawing.rect(MET1, um(a.left), um(a.top) - 0.4, um(b.right), um(a.top))
    last = lower[-1]
    drawing.rect(MET1, um(last.left), um(last.bottom), um(rings[1].right), um(last.bottom) + 0.4)
    x = um(rings[0].center().x)
    drawing.via(x, track_y(channels, "sd_n", "VSSA"), MET1, MET2)
    reach[("sd_n", "VSSA")].append(x)

    first = upper[0]
    tap = lower[DIVIDER_TAP - 1]
    for channel, net, x, y in (("sd_p", "dtop", um(first.center().x), um(first.top) - 0.5),
                               ("gate_n", "tap", um(tap.right) + 0.29, um(tap.bottom) + 0.2)):
        riser(drawing, x, y, track_y(channels, channel, net))
        reach[(channel, net)].append(x)

    # OK ramp capacitor, top plate to okd, bottom plate to VDDA
    cok = cells["cok"]
    cok_x = um(divider.bbox().width()) + um(shift.x) + um(divider.bbox().left) + 2.5
    y_okd = track_y(channels, "sd_p", "okd")
    y_vdda = track_y(channels, "sd_p", "VDDA")
    shift = drawing.place(cok, cok_x, (y_okd + y_vdda) / 2 - um(cok.bbox().height()) / 2)
    plate = drawing.boxes(cok, shift, MET3)[0]
    top_plate = max(drawing.boxes(cok, shift, MET4), key=lambda box: box.area())
    x = um(plate.right) - 0.6
    drawing.via(x, y_vdda, MET2, MET3)
    reach[("sd_p", "VDDA")].append(x)
    # The okd landing stays 1.34 um clear of the plate (capm.11) and its met3
    # is grown to the minimum area.
    x = um(plate.left) - 1.8
    drawing.rect(MET4, x - 0.2, y_okd - 0.2, um(top_plate.left) + 0.5, y_okd + 0.2)
    drawing.via(x, y_okd, MET2, MET4)
    drawing.square(MET3, x, y_okd, 0.6)
    reach[("sd_p", "okd")].append(x)

    # Tracks and straps
    for (channel, net), xs in reach.items():
        y = track_y(channels, channel, net)
        drawing.rect(MET2, min(xs) - 0.2, y - TRACK_WIDTH / 2, max(xs) + 0.2, y + TRACK_WIDTH / 2)
    for net, ys in strap_ends.items():
        x = spine_x[net]
        drawing.rect(MET3, x - STRAP_WIDTH / 2, min(ys) - 0.2, x + STRAP_WIDTH / 2, max(ys) + 0.2)

    # Port labels on the spine
    for net in PORTS:
        ys = strap_ends[net]
        text = db.Text(net, db.Trans(db.Vector(dbu(spine_x[net]), dbu((min(ys) + max(ys)) / 2))))
        top.shapes(drawing.layer(LABEL)).insert(text)

    devices.write(layout, top, gds_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds"))
