import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.floorplan import (EDGE_PINS, FINGER_L_UM, FINGER_W_UM, M1_ROW_Y0_UM, ROW_PERIOD,  # noqa: E402
                              X_LINE_UM)
from layout.primitives import Drawing  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.run_inductance import runs_nh  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = devices(os.path.join(ROOT, "design", "lna_core.spice"), "lna_core")

ENDCAP = 0.18        # gate poly beyond active
BAR = 0.30           # poly bar: a 0.16 contact with 0.07 of poly around it
BAR_SPACE = 0.18     # G2's end to the vg bar
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
GATE_TO_CONTACT = 0.11
SD_EXTENSION = 0.23  # active beyond a gate, on x's side only as far as M2 needs
VG_METAL_BOTTOM = -1.0   # vg's Metal1 below the bar
VCAS_METAL_TOP = 1.0     # vcas's Metal1 above M2
RING_BOTTOM, RING_TOP = -2.5, 2.1   # the row's guard ring, from M1's active edge and M2's
SRC_BUS = (-9.0, -3.0)   # below the ring: Metal2 to Metal4, 6 um for the whole of M1's current on each layer
TANK_BUS = (2.6, 8.6)    # above the ring: Metal2 and Metal3, so that Metal4 straps pass over it
SRC_TAP = 6.0        # src's drop from the bus to the bottom edge, under the middle of the row
STRIPE_METAL = 0.30  # Metal1 on the src and tank stripes
STACK_GAP = 0.5      # row end to a vg feed stack
RING_CLEAR = 0.4     # feed stack to the ring
EDGE_GAP = 0.4       # the ring to the right edge; lna_bias abuts there
MARGIN = 1.4         # plates to the cell's left, top and bottom edges
RIGHT_MARGIN = 1.0
CAP_GAP = 1.5        # between MIM plates where nothing passes
ROW_GAP = 4.0        # between MIM rows where TopVia1 tabs pass: TopMetal1 needs 1.64 of space
STRIP_S1_X = 1.78    # Cb's plate to S1's active: a ring, then S1's gate bar
STRIP_S1_RIGHT = 1.32  # S1's active to Cblk's plate: b's via towers and Cblk's ring
STRIP_S2_X = 2.2     # Cblk's plate to S2's active: the ring, the well's edge, S2's gate bar
RING = 0.6           # ptap guard ring
RING_GAP = 0.3       # plate to ring
CHANNEL = 2.2        # TopMetal1 riser that takes tank up beside Cdv
TM1_SPACE = 1.64
TM1_WIDTH = 1.64
VSS_STRAPS = 3       # Metal4 straps from the row's ring to Cdv's bottom plate
PLATE_MARGIN = 0.6   # the cmim PCell's Metal5 beyond its MIM
TM1_OVER_MIM = 0.04  # its TopMetal1 plate beyond the MIM
STACK = 2.1          # a via stack that holds 2 x 2 TopVia1
GRID = 0.005
BAND_GAP = 1.3       # the resistors' top row to the Cg1 and Cnw plates: room for gs1's TopVia1 below Cg1

# DC current limits at 105 C per cut and per um of width, from the kit's current density rules; every DC
# path is drawn for at most half of them
DC_MA = 5.5
CUT_LIMIT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
WIDTH_LIMIT_MA = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
draw = Drawing(layout, top, grid=GRID)


def via_array(name, x1, y1, x2, y2):
    """Vias of one layer filling a box, the box already shrunk by the enclosures; returns the number of cuts.

    Arrays of Via1 to Via4 larger than 3 x 3 need 0.29 of space, not 0.22, so every array takes 0.29.
    """
    size, space = (0.42, 0.42) if name == "TopVia1" else (0.19, 0.29)
    # a box sized for n cuts can come out a hair short in floating point, so the count is rounded with a margin
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            draw.box(name, x, y, x + size, y + size)
    return columns * rows


def stack(x1, y1, x2, y2, lower, upper):
    """Metal pads from LOWER to UPPER over one box, with via arrays between them; returns the cuts by via layer."""
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for name in names:
        draw.box(name, x1, y1, x2, y2)
    cuts = {}
    for name in names[:-1]:
        margin = 0.42 if VIAS[name] == "TopVia1" else 0.1
        cuts[VIAS[name]] = via_array(VIAS[name], x1 + margin, y1 + margin, x2 - margin, y2 - margin)
    return cuts


def cap(name, x, y):
    """A cap_cmim of the schematic; returns its Metal5 plate and TopMetal1 plate."""
    params = SIZES[name]["params"]
    cell, trans = draw.place("cmim", {"w": params["w"], "l": params["l"]}, x, y, anchor="cell")
    return draw.shapes(cell, trans, "Metal5")[0], draw.shapes(cell, trans, "TopMetal1")[0]


def mos(name, x, y, rotation=0):
    """A transistor of the schematic, turned by ROTATION, its active's lower left at (x, y).

    Returns its source and drain stripes and its gates in finger order, and its active.
    """
    params = SIZES[name]["params"]
    kind = "pmos" if "pmos" in SIZES[name]["model"] else "nmos"
    cell, trans = draw.place(kind, {"w": params["w"], "l": params["l"], "ng": params["ng"]}, x, y, rotation,
                             anchor="Activ")
    along = (lambda b: b.center().y) if rotation % 180 else (lambda b: b.center().x)
    finger = um(params["w"]) / int(params["ng"])
    stripes = [s for s in draw.shapes(cell, trans, "Metal1") if max(s.width(), s.height()) > finger - 0.01]
    return {"stripes": sorted(stripes, key=along), "gates": sorted(draw.shapes(cell, trans, "GatPoly"), key=along),
            "active": draw.shapes(cell, trans, "Activ")[0]}


def resistor(name, x, y, rotation=0):
    """A resistor of the schematic; returns its two Metal1 heads, left to right or bottom to top."""
    params = SIZES[name]["params"]
    model = SIZES[name]["model"]
    cell, trans = draw.place(model, {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y, rotation,
                             anchor="cell")
    body = draw.shapes(cell, trans, "PolyRes")[0]

    # Magic writes these resistors back without EXTBlock (and rhigh without nSD), so the top cell carries them
    draw.box("EXTBlock", body.left, body.bottom, body.right, body.top)
    if model == "rhigh":
        draw.box("nSD", body.left, body.bottom, body.right, body.top)
    heads = draw.shapes(cell, trans, "Metal1")
    return sorted(heads, key=lambda b: (b.center().x, b.center().y) if rotation % 180 else (b.center().y, b.center().x))


def contact(x, y):
    draw.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def edge_pin(net, x, reach):
    """A net shared with lna_bias, from x across the right edge over its EDGE_PINS span, which must meet REACH."""
    layer, y1, y2 = EDGE_PINS[net]
    assert reach[0] < y2 and y1 < reach[1], f"{net}: the edge span {y1} to {y2} misses its wire"
    draw.box(layer, x, y1, width, y2)
    draw.label(net, layer, width - 1.0, y1, width, y2)


def vertical_gate_bar(gates, x):
    """Poly bar at x beside the ends of horizontal gates, contacted at each one; returns its x span."""
    draw.box("GatPoly", x, gates[0].bottom - 0.1, x + BAR, gates[-1].top + 0.1)
    draw.box("Metal1", x, gates[0].bottom - 0.1, x + BAR, gates[-1].top + 0.1)
    for gate in gates:
        contact(x + BAR / 2, gate.center().y)
    return x, x + BAR


def stripe_bars_vertical(stripes, first_x, second_x, y1, y2):
    """Metal2 bars along a turned switch: even stripes to the bar at first_x, odd ones to second_x."""
    for index, stripe in enumerate(stripes):
        x, y = (first_x, second_x)[index % 2], stripe.center().y
        draw.box("Metal1", stripe.left, y - 0.105, stripe.right, y + 0.105)
        draw.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for x in (first_x, second_x):
        draw.box("Metal2", x - 0.2, y1, x + 0.2, y2)


def tower_positions(y1, y2, pitch=2.6):
    """Lower edges of 1.3 um via towers along a bar from y1 to y2."""
    count = max(1, int((y2 - y1 - 1.3) // pitch) + 1)
    return [y1 + k * (y2 - y1 - 1.3) / max(1, count - 1) for k in range(count)]


def tie_bar(x1, y1, x2, y2, skip=0.0):
    """Straight contacted ptap stripe; contacts along its length, none within SKIP of its ends."""
    draw.box("Activ", x1, y1, x2, y2)
    draw.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    along_x = x2 - x1 >= y2 - y1
    if along_x:
        draw.box("Metal1", x1 + 0.07, y1 + 0.12, x2 - 0.07, y2 - 0.12)
        start, stop, middle = x1 + skip + 0.25, x2 - skip - 0.25, (y1 + y2) / 2
    else:
        draw.box("Metal1", x1 + 0.12, y1 + 0.07, x2 - 0.12, y2 - 0.07)
        start, stop, middle = y1 + skip + 0.25, y2 - skip - 0.25, (x1 + x2) / 2
    count = int((stop - start) // 0.5) + 1
    for k in range(count):
        c = start + k * (stop - start) / max(1, count - 1)
        x, y = (c, middle) if along_x else (middle, c)
        contact(x, y)


def ring(x1, y1, x2, y2, left=True):
    """Contacted ptap ring whose outer edge is the box; its Metal1 is vss. Without its left side it abuts
    a neighbour's ring there."""
    start = x1 if left else x1 + RING
    tie_bar(start, y1, x2, y1 + RING)
    tie_bar(start, y2 - RING, x2, y2)
    if left:
        tie_bar(x1, y1, x1 + RING, y2, skip=RING)
    tie_bar(x2 - RING, y1, x2, y2, skip=RING)


def plate_ring(plate):
    """The guard ring round a MIM's Metal5 plate; returns its outer box."""
    outer = (plate.left - RING_GAP - RING, plate.bottom - RING_GAP - RING, plate.right + RING_GAP + RING,
             plate.top + RING_GAP + RING)
    ring(*outer)
    return outer


# cell width from the middle row: Cb, S1's strip, Cblk, S2's strip, the tank riser, Cdv
side = {name: um(SIZES[name]["params"]["w"]) + 2 * PLATE_MARGIN
        for name in ("xcb", "xcex", "xct", "xcc", "xcdv", "xcdc", "xcblk", "xcg1", "xcnw")}
s1_finger = um(SIZES["xs1"]["params"]["w"]) / int(SIZES["xs1"]["params"]["ng"])
s2_finger = um(SIZES["xs2"]["params"]["w"]) / int(SIZES["xs2"]["params"]["ng"])
cblk_x = MARGIN + side["xcb"] + STRIP_S1_X + s1_finger + STRIP_S1_RIGHT
riser_x = cblk_x + side["xcblk"] + STRIP_S2_X + s2_finger + 0.2
cdv_x = riser_x + CHANNEL + TM1_SPACE - PLATE_MARGIN + TM1_OVER_MIM
width = cdv_x + side["xcdv"] + RIGHT_MARGIN

# M1 and M2 in one row sharing x: src G1 x G2 tank G2 x G1 src, so every x is one diffusion between a
# gate of each. M2 takes one finger for each of M1's, twice as wide.
m1, m2 = SIZES["xm1"]["params"], SIZES["xm2"]["params"]
fingers = int(m1["ng"])
w1 = um(m1["w"]) / fingers
w2 = round(um(m2["w"]) / fingers / GRID) * GRID
assert abs(w1 - FINGER_W_UM) < 1e-6 and abs(um(m1["l"]) - FINGER_L_UM) < 1e-6 and w2 > w1
assert abs(w2 * fingers / um(m2["w"]) - 1) < 0.005
gate_l = um(m1["l"])
kinds = ["src"] + [*ROW_PERIOD, "src"] * (fingers // 2)
if fingers % 2:
    kinds += ["g1", "x", "g2", "tank"]
columns = []
cursor = 0.0
for kind in kinds:
    size = gate_l if kind[0] == "g" else CONTACT
    columns.append((kind, cursor, cursor + size))
    cursor += size + GATE_TO_CONTACT
row_length = columns[-1][2] + 2 * CONTACT_ENCLOSURE

# the row right aligned, its vg feed stacks and its guard ring beside it
y0 = M1_ROW_Y0_UM
band = (width - EDGE_GAP - RING - RING_CLEAR - 2 * STACK_GAP - 2 * STACK - row_length - RING_CLEAR - RING,
        y0 + SRC_BUS[0], width - EDGE_GAP, y0 + w2 + TANK_BUS[1])
row_left = band[0] + RING + RING_CLEAR + STACK + STACK_GAP
row_right = row_left + row_length
x_of = {}
for kind, left, right in columns:
    x_of.setdefault(kind, []).append((row_left + CONTACT_ENCLOSURE + left, row_left + CONTACT_ENCLOSURE + right))
ring_box = (band[0], y0 + RING_BOTTOM, band[2], y0 + w2 + RING_TOP)
ring(*ring_box, left=False)

# active: M1's height along the row, M2's height over each pair of G2 and 0.23 beyond it
draw.box("Activ", row_left, y0, row_right, y0 + w1)
g2_x = x_of["g2"]
for first, second in zip(g2_x[0::2], g2_x[1::2] + [None]):
    draw.box("Activ", first[0] - SD_EXTENSION, y0, second[1] + SD_EXTENSION if second else row_right, y0 + w2)

# gates: G1 down to the vg bar, G2 up to the vcas bar
vg_bar = (y0 - ENDCAP - BAR_SPACE - BAR, y0 - ENDCAP - BAR_SPACE)
vcas_bar = (y0 + w2 + ENDCAP, y0 + w2 + ENDCAP + BAR)
for left, right in x_of["g1"]:
    draw.box("GatPoly", left, vg_bar[0], right, y0 + w1 + ENDCAP)
    contact((left + right) / 2, (vg_bar[0] + vg_bar[1]) / 2)
for left, right in x_of["g2"]:
    draw.box("GatPoly", left, y0 - ENDCAP, right, vcas_bar[1])
    contact((left + right) / 2, (vcas_bar[0] + vcas_bar[1]) / 2)
draw.box("GatPoly", row_left, vg_bar[0], row_right, vg_bar[1])
draw.box("GatPoly", row_left, vcas_bar[0], row_right, vcas_bar[1])

# src and tank stripes, each with one Via1 to its Metal2 column; x with one contact to the x line
src_bus = (y0 + SRC_BUS[0], y0 + SRC_BUS[1])
tank_bus = (y0 + w2 + TANK_BUS[0], y0 + w2 + TANK_BUS[1])
contacts = {}
columns_m2 = {}
for kind, height, via_y, column in (("src", w1, y0 + 0.175, (src_bus[1], y0 + 0.32)),
                                    ("tank", w2, y0 + w2 - 0.175, (y0 + w2 - 0.32, tank_bus[0]))):
    for left, right in x_of[kind]:
        middle = (left + right) / 2
        count = int((height - 2 * CONTACT_ENCLOSURE - CONTACT) // 0.34) + 1
        pitch = (height - 2 * CONTACT_ENCLOSURE - CONTACT) / max(1, count - 1)
        for k in range(count):
            contact(middle, y0 + CONTACT_ENCLOSURE + CONTACT / 2 + k * pitch)
        contacts[kind] = contacts.get(kind, 0) + count
        draw.box("Metal1", middle - STRIPE_METAL / 2, y0 + 0.02, middle + STRIPE_METAL / 2, y0 + height - 0.02)
        draw.box("Via1", middle - 0.095, via_y - 0.095, middle + 0.095, via_y + 0.095)
        draw.box("Metal2", middle - 0.105, column[0], middle + 0.105, column[1])
        columns_m2.setdefault(kind, ("Metal2", middle - 0.105, column[0], middle + 0.105, column[1]))
draw.x_line(x_of["x"], y0 + X_LINE_UM)

# vg: Metal1 on the bar, a Metal3 strap over it tied at every tank column, TopMetal1 over both tied down
# every other period and joined to Cex's top plate, and a stack of 2 x 2 TopVia1 at each end
vg_metal = (y0 + VG_METAL_BOTTOM, vg_bar[1])
feed_left = (row_left - STACK_GAP - STACK, row_left - STACK_GAP)
feed_right = (row_right + STACK_GAP, row_right + STACK_GAP + STACK)
draw.box("Metal1", feed_left[0], vg_metal[0], feed_right[1], vg_metal[1])
draw.box("Metal3", feed_left[0], vg_metal[0], feed_right[1], vg_metal[1] - 0.09)
for index, (left, right) in enumerate(x_of["tank"]):
    middle = (left + right) / 2
    stack(middle - 0.2, vg_metal[0] + 0.15, middle + 0.2, vg_metal[1] - 0.09, "Metal1", "Metal3")
    if index % 2 == 0:
        stack(middle - 0.4, y0 - 1.3, middle + 0.4, y0 - 0.5, "Metal3", "Metal5")
        draw.box("TopVia1", middle - 0.21, y0 - 1.11, middle + 0.21, y0 - 0.69)
feed_y = (vg_metal[0], vg_metal[0] + STACK)
for x1, x2 in (feed_left, feed_right):
    stack(x1, feed_y[0], x2, feed_y[1], "Metal1", "TopMetal1")
vg_strap = (ring_box[1], y0 - 0.2)

# vcas: Metal1 on the bar and a Metal3 strap tied at every src column, out at the right end
vcas_metal = (vcas_bar[0] + 0.06, y0 + w2 + VCAS_METAL_TOP)
draw.box("Metal1", row_left, vcas_metal[0], feed_right[1], vcas_metal[1])
draw.box("Metal3", row_left, vcas_metal[0], feed_right[1], vcas_metal[1])
for left, right in x_of["src"]:
    middle = (left + right) / 2
    stack(middle - 0.145, vcas_metal[0] + 0.15, middle + 0.145, vcas_metal[1] - 0.1, "Metal1", "Metal3")
vcas_x = feed_right[0]
stack(vcas_x, vcas_metal[0], vcas_x + 0.8, vcas_metal[1], "Metal3", "Metal4")
edge_pin("vcas", vcas_x, vcas_metal)

# src and tank buses
bus_cuts = {}
for kind, y1, y2, layers, start in (("src", *src_bus, ("Metal2", "Metal3", "Metal4"), feed_left[0]),
                                    ("tank", *tank_bus, ("Metal2", "Metal3"), min(row_left, riser_x))):
    for name in layers:
        draw.box(name, start, y1, row_right, y2)
    for name in layers[:-1]:
        bus_cuts[kind, VIAS[name]] = via_array(VIAS[name], start + 0.1, y1 + 0.1, row_right - 0.1, y2 - 0.1)
band_top = tank_bus[1]

# src: a short wide drop from the bus to the bottom edge under the middle of the row
tap_x = ((row_left + row_right - SRC_TAP) / 2, (row_left + row_right + SRC_TAP) / 2)
tap_cuts = stack(tap_x[0], 0.0, tap_x[1], src_bus[1], "Metal4", "Metal5")
draw.label("src", "Metal5", tap_x[0], 0.0, tap_x[1], 1.0)

# Cex left of the row, sharing its ring; its bottom plate on src, its top plate on vg
cex_m5, cex_tm1 = cap("xcex", band[0] + RING - RING - RING_GAP - side["xcex"], MARGIN)
cex_ring = plate_ring(cex_m5)
for name in ("Metal2", "Metal3", "Metal4"):
    draw.box(name, cex_m5.right - 8.0, src_bus[0], feed_left[0], src_bus[1])
stack(cex_m5.right - 8.0, src_bus[0], cex_m5.right - 1.0, src_bus[1], "Metal4", "Metal5")
draw.box("TopMetal1", cex_tm1.right - 2.0, vg_strap[0], feed_right[1], vg_strap[1])
edge_pin("vg", feed_right[0], feed_y)
assert abs(cex_ring[2] - RING - band[0]) < 1e-6 and cex_ring[0] >= 0.0

# middle row: Cb, S1's strip, the column (bypass resistors, Cg1 and Cnw, Cblk), S2's strip, the tank riser, Cdv
row_b = max(cex_m5.top, band_top) + ROW_GAP
cb_m5, cb_tm1 = cap("xcb", MARGIN, row_b)
cdv_m5, cdv_tm1 = cap("xcdv", cdv_x, row_b)
inside_left, inside_right = cblk_x, cblk_x + side["xcblk"]

# vg from Cex's top plate up to Cb's bottom plate
draw.box("Metal5", cex_m5.left + 1.0, cex_m5.top + 0.6, cex_m5.right - 3.0, row_b)
draw.box("TopMetal1", cex_m5.left + 1.0, cex_tm1.top, cex_m5.right - 3.0, cex_m5.top + 1.8)
via_array("TopVia1", cex_m5.left + 1.42, cex_m5.top + 0.7, cex_m5.right - 3.42, cex_m5.top + 1.38)
assert cb_m5.left < cex_m5.left + 1.0 and cex_m5.right - 3.0 < cb_m5.right
g_tab = ("TopMetal1", 0.0, cb_tm1.top - 12.0, cb_tm1.left, cb_tm1.top - 2.0)
draw.box(*g_tab)
draw.label("g", "TopMetal1", 0.0, cb_tm1.top - 12.0, 1.0, cb_tm1.top - 2.0)

# vss: the row's ring up to Cdv's bottom plate, between the tank columns
src_x = [(left + right) / 2 for left, right in x_of["src"]]
for k in range(VSS_STRAPS):
    aim = cdv_m5.left + 4.0 + k * (row_right - cdv_m5.left - 8.0) / max(1, VSS_STRAPS - 1)
    x = min(src_x, key=lambda s: abs(s - aim)) - 0.6
    stack(x, ring_box[3] - RING + 0.05, x + 1.2, ring_box[3] - 0.05, "Metal1", "Metal4")
    draw.box("Metal4", x, ring_box[3] - RING + 0.05, x + 1.2, row_b + 2.0)
    stack(x, row_b + 0.8, x + 1.2, row_b + 2.0, "Metal4", "Metal5")
edge_pin("vss", cdv_m5.right, (cdv_m5.bottom, cdv_m5.top))

# tank riser beside S2, from the tank bus up to Ct
riser_cuts = stack(riser_x, tank_bus[0], riser_x + CHANNEL, tank_bus[1], "Metal3", "TopMetal1")

# gap lines under the middle row: byp and byp_n on Metal2, vdd on Metal3
vdd_y = row_b - 2.6

# resistors at the foot of the column, from the bottom: the g stack, Rser and Rbl; Rbb; Rbc; Rnw at the
# right; Rg1 and Rg2
x = inside_left
g_stack = (x, row_b + 0.9, x + STACK, row_b + 0.9 + STACK)
stack(*g_stack, "Metal1", "TopMetal1")
draw.box("TopMetal1", cb_tm1.right - 2.0, g_stack[1], g_stack[2], g_stack[3])
rser = resistor("xrser", g_stack[2] + 0.6, g_stack[1] - 0.3)
draw.box("Metal1", g_stack[2] - 0.5, rser[0].bottom, rser[0].right, rser[0].top)
rbl = resistor("xrbl", rser[0].right + 0.6, rser[0].center().y - 0.45, rotation=90)
draw.box("Metal1", rser[0].right - 0.5, rbl[0].bottom, rbl[0].right, rbl[0].top)
rbb = resistor("xrbb", x + 1.0, max(g_stack[3], rser[1].top) + 1.0, rotation=90)
rbc = resistor("xrbc", x + 1.0, rbb[1].top + 0.8, rotation=90)
rnw = resistor("xrnw", inside_right - 0.6 - (rbc[1].right - x - 1.0), rbc[1].top + 0.8, rotation=90)
rg1 = resistor("xrg1", x + 1.0, rnw[1].top + 0.8, rotation=90)
rg2 = resistor("xrg2", rg1[1].right + 1.5, rnw[1].top + 0.8, rotation=90)
assert max(rbl[1].right, rbb[1].right, rbc[1].right, rg2[1].right, rnw[1].right) < inside_right - 0.3
strip_y = max(rg1[1].top, rg2[1].top) + 1.2

# Cg1 and Cnw side by side above the resistors, Cblk over them
band_y = strip_y + BAND_GAP
cblk_m5, cblk_tm1 = cap("xcblk", cblk_x, band_y + max(side["xcg1"], side["xcnw"]) + CAP_GAP)
assert cblk_tm1.right + TM1_SPACE <= riser_x + 1e-6 and riser_x + CHANNEL + TM1_SPACE <= cdv_tm1.left + 1e-6
column = (cblk_m5.left - RING_GAP - RING, row_b - RING_GAP - RING, cblk_m5.right + RING_GAP + RING,
          cblk_m5.top + RING_GAP + RING)
ring(*column)
for head in (rbl[1], rbb[1]):
    draw.box("Metal1", head.left, head.bottom, column[2] - 0.1, head.top)
c_strip = (rbc[0].left - 0.3, rbc[0].right + 0.3)
cg1_m5, cg1_tm1 = cap("xcg1", c_strip[1] + CAP_GAP, band_y)
cnw_m5, cnw_tm1 = cap("xcnw", inside_right - side["xcnw"], band_y)
assert cg1_m5.right + 0.6 <= rnw[0].left - 0.3 and rnw[0].right + 0.3 + 1.0 < cnw_m5.left + 1.0

# Cb's and Cex's rings, joined to the column's and to each other
cb_ring = plate_ring(cb_m5)
tie_bar(cb_ring[2] - RING, column[1], column[0] + RING, column[1] + RING, skip=RING)
tie_bar(cex_ring[0], cex_ring[3] - RING, cex_ring[0] + RING, cb_ring[1] + RING, skip=RING)

# the ring to Cdv's bottom plate, on Metal4 under S2's strip
tie = (column[2] - RING + 0.05, row_b + 0.3, column[2] - 0.05, row_b + 1.5)
stack(*tie, "Metal1", "Metal4")
draw.box("Metal4", tie[0], tie[1], cdv_m5.left + 2.0, tie[3])
stack(cdv_m5.left + 0.8, tie[1], cdv_m5.left + 2.0, tie[3], "Metal4", "Metal5")

# S1 up the strip left of the column: gate bar toward Cb, b toward Cblk's top plate
s1 = mos("xs1", cb_m5.right + STRIP_S1_X, strip_y, rotation=90)
gs1 = vertical_gate_bar(s1["gates"], s1["active"].left - ENDCAP - BAR)
a_x, b_x = s1["active"].left + 0.3, s1["active"].right - 0.3
stripe_bars_vertical(s1["stripes"], a_x, b_x, s1["active"].bottom, s1["active"].top)
b_stack_x = b_x - 0.3
for y in tower_positions(s1["active"].bottom, s1["active"].top):
    stack(b_stack_x, y, b_stack_x + 1.3, y + 1.3, "Metal2", "TopMetal1")
draw.box("TopMetal1", b_stack_x - 0.4, s1["active"].bottom, cblk_tm1.left + 1.0,
         max(s1["active"].top, cblk_tm1.bottom + 2.0))
assert b_stack_x - 0.4 >= cb_tm1.right + TM1_SPACE and b_stack_x + 1.3 + 0.6 <= c_strip[0]
assert cblk_tm1.left + 1.0 + TM1_SPACE <= cg1_tm1.left and s1["active"].top <= cblk_m5.top

# S2 up the strip right of the column, in its own well (nw): c toward Cblk's bottom plate, tank toward
# the riser
s2 = mos("xs2", cblk_m5.right + STRIP_S2_X, strip_y, rotation=90)
gs2 = vertical_gate_bar(s2["gates"], s2["active"].left - ENDCAP - BAR)
c_x, tank_x = s2["active"].left + 0.3, s2["active"].right - 0.3
stripe_bars_vertical(s2["stripes"], c_x, tank_x, s2["active"].bottom, s2["active"].top)
well = (gs2[0] - 0.4, s2["active"].bottom - 2.2, s2["active"].right + 0.4, s2["active"].top + 2.0)
draw.box("NWell", *well)
well_tie = (s2["active"].left + 0.4, well[1] + 0.5)
draw.place("ntap1", {"w": "1u", "l": "1u"}, well_tie[0] - 0.24, well_tie[1] - 0.24, anchor="cell")
draw.place("ntap1", {"w": "1u", "l": "1u"}, well_tie[0] - 0.24, well[3] - 1.5 - 0.24, anchor="cell")
towers = tower_positions(s2["active"].bottom, s2["active"].top)
c_tabs = 0
for y in towers[0::2]:
    stack(c_x - 0.2, y, c_x + 0.2, y + 1.3, "Metal2", "Metal5")
    if cblk_m5.bottom + 1.0 <= y and y + 1.3 <= cblk_m5.top - 1.0:
        draw.box("Metal5", cblk_m5.right - 1.0, y, c_x + 0.2, y + 1.3)
        c_tabs += 1
assert c_tabs >= 2
for y in towers[1::2] or towers:
    stack(tank_x - 0.5, y, tank_x + 0.5, y + 1.3, "Metal2", "TopMetal1")
draw.box("TopMetal1", tank_x - 0.92, s2["active"].bottom, riser_x, s2["active"].top)
assert tank_x - 0.92 >= cblk_tm1.right + TM1_SPACE and c_x + 0.2 + 0.21 <= tank_x - 0.5
assert s2["active"].top + 2.0 <= cdv_m5.top

# g: Rser's lower head; a: its upper head across the ring to S1's a bar, on Metal2
head = rser[1]
a_y = g_stack[3] + 0.5
draw.via("Via1", head.left + 0.3, head.center().y)
draw.box("Metal2", head.left + 0.1, head.center().y - 0.145, head.left + 0.5, a_y + 0.2)
draw.box("Metal2", a_x - 0.2, a_y - 0.2, head.left + 0.5, a_y + 0.2)
draw.box("Metal2", a_x - 0.2, a_y - 0.2, a_x + 0.2, s1["active"].bottom + 0.5)

# b: Rbb's head across the ring to S1's b bar, on Metal2
head = rbb[0]
draw.via("Via1", head.center().x, head.center().y)
draw.box("Metal2", b_x - 0.2, head.center().y - 0.2, head.center().x + 0.15, head.center().y + 0.2)
draw.box("Metal2", b_x - 0.2, head.center().y - 0.2, b_x + 0.2, s1["active"].bottom + 0.5)

# c: Rbc's left head up to Cblk's bottom plate; vdd: its right head and Rnw's to the vdd line, on Metal3
head = rbc[0]
stack(c_strip[0], head.bottom - 0.3, c_strip[1], head.top + 0.3, "Metal1", "Metal5")
draw.box("Metal5", c_strip[0], head.bottom - 0.3, c_strip[1], cblk_m5.bottom + 1.0)
for head in (rbc[1], rnw[1]):
    stack(head.left, head.bottom - 0.1, head.right, head.top + 0.1, "Metal1", "Metal3")
    draw.box("Metal3", head.left, head.bottom - 0.1, well_tie[0] + 0.6, head.top + 0.1)

# nw: Rnw's left head, Cnw's bottom plate and the well's lower tie, on Metal5
head = rnw[0]
stack(head.left - 0.3, head.bottom - 0.3, head.right + 0.3, head.top + 0.3, "Metal1", "Metal5")
draw.box("Metal5", head.left - 0.3, head.bottom - 0.3, head.right + 0.3, band_y + 1.0)
draw.box("Metal5", head.left - 0.3, band_y, cnw_m5.left + 1.0, band_y + 1.0)
nw_tie = (well_tie[0], well_tie[1] + 0.1, well_tie[0] + 0.6, well_tie[1] + 0.9)
stack(*nw_tie, "Metal1", "Metal5")
draw.box("Metal5", cnw_m5.right - 1.0, nw_tie[1], nw_tie[2], nw_tie[3])
draw.box("Metal5", cnw_m5.right - 1.0, nw_tie[1], cnw_m5.right, cnw_m5.bottom + 1.0)
assert nw_tie[3] + 0.6 <= towers[0] and nw_tie[1] >= rnw[1].top + 0.1 + 0.6

# tank: Cnw's top plate across to S2's tank bar
draw.box("TopMetal1", cnw_tm1.right - 1.0, cnw_tm1.bottom + 1.0, tank_x - 0.92 + 1.0, cnw_tm1.top - 1.0)
assert cnw_tm1.top + TM1_SPACE <= cblk_tm1.bottom and s2["active"].bottom <= cnw_tm1.bottom + 1.0
assert cnw_tm1.top - 1.0 <= s2["active"].top

# Rg1 and Rg2 from the gap lines to the gate bars, on Metal3 past the strips' bars
for head, bar, strip in ((rg1[0], gs1, s1), (rg2[1], gs2, s2)):
    stack(head.left, head.bottom - 0.1, head.right, head.top + 0.1, "Metal1", "Metal3")
    draw.box("Metal3", min(head.left, bar[0]), head.bottom - 0.1, max(head.right, bar[1]), head.top + 0.1)
    draw.box("Metal3", bar[0], head.bottom - 0.1, bar[1], strip["gates"][0].center().y + 0.3)
    stack(bar[0], strip["gates"][0].center().y - 0.3, bar[1], strip["gates"][0].center().y + 0.3,
          "Metal1", "Metal3")
for head, net in ((rg1[1], "byp"), (rg2[0], "byp_n")):
    line_y = EDGE_PINS[net][1:]
    draw.via("Via1", head.center().x, head.center().y)
    draw.box("Metal2", head.center().x - 0.2, line_y[0], head.center().x + 0.2, head.center().y)
    edge_pin(net, head.center().x - 0.2, line_y)
assert EDGE_PINS["byp_n"][2] + 0.3 <= column[1] and EDGE_PINS["byp"][1] >= tank_bus[1] + 0.3

# gs1: Cg1's top plate down through a TopVia1 below its corner, on Metal3 to Rg1's head
gs1_pad = (cg1_tm1.left, band_y - 1.86, cg1_tm1.left + TM1_WIDTH, band_y - 0.6)
draw.box("TopMetal1", gs1_pad[0], gs1_pad[1], gs1_pad[2], cg1_tm1.bottom + 1.0)
draw.box("Metal5", *gs1_pad)
via_array("TopVia1", gs1_pad[0] + 0.42, gs1_pad[1] + 0.42, gs1_pad[2] - 0.42, gs1_pad[3] - 0.42)
stack(*gs1_pad, "Metal3", "Metal5")
head = rg1[0]
draw.box("Metal3", head.left, gs1_pad[1], gs1_pad[2], gs1_pad[3])
draw.box("Metal3", head.left, head.bottom - 0.1, head.right + 0.1, gs1_pad[3])
assert gs1_pad[1] >= max(rg1[1].top, rg2[1].top) + 0.1 + 0.3

# vss: Cg1's bottom plate down to the column's ring
vss_drop = (gs1_pad[2] + 0.6, column[1] + 0.05, gs1_pad[2] + 1.6, column[1] + RING - 0.05)
stack(*vss_drop, "Metal1", "Metal5")
draw.box("Metal5", vss_drop[0], vss_drop[1], vss_drop[2], band_y + 1.0)
assert vss_drop[2] + 0.6 <= rg1[1].left - 0.2

# vdd: Cdv's top plate down into the gap, left on Metal3 and up beside the well to Rbc and Rnw
vdd_stack = (cdv_tm1.left + 0.5, row_b - 0.8 - STACK, cdv_tm1.left + 0.5 + STACK, row_b - 0.8)
stack(*vdd_stack, "Metal3", "TopMetal1")
draw.box("TopMetal1", vdd_stack[0], vdd_stack[1], vdd_stack[2], cdv_tm1.bottom + 2.0)
draw.box("Metal3", well_tie[0], vdd_y - 0.3, vdd_stack[0] + 0.6, vdd_y + 0.3)
draw.box("Metal3", well_tie[0], vdd_y - 0.3, well_tie[0] + 0.6, rnw[1].top + 0.1)

# top row: Cc, Rt, Ct, Cdc, right aligned so that the riser lands on Ct
row_c = max(cb_m5.top, cblk_m5.top) + ROW_GAP
resistor_w = um(SIZES["xrt"]["params"]["w"]) + 0.4
cdc_m5, cdc_tm1 = cap("xcdc", width - RIGHT_MARGIN - side["xcdc"], row_c)
ct_m5, ct_tm1 = cap("xct", cdc_m5.left - CAP_GAP - side["xct"], row_c)
rt_x = ct_m5.left - CAP_GAP - resistor_w
cc_m5, cc_tm1 = cap("xcc", rt_x - CAP_GAP - side["xcc"], row_c)
assert ct_tm1.left + TM1_SPACE <= riser_x and riser_x + CHANNEL <= ct_tm1.right - TM1_SPACE
assert cc_m5.left >= MARGIN
height = cc_m5.top + MARGIN
draw.box("Metal5", cc_m5.left + 2.0, cc_m5.top, cc_m5.left + 12.0, height)
draw.label("rfout", "Metal5", cc_m5.left + 2.0, height - 1.0, cc_m5.left + 12.0, height)

# tank riser up to Ct's top plate and the top edge
riser = ("TopMetal1", riser_x, tank_bus[0], riser_x + CHANNEL, height)
draw.box(*riser)
draw.label("tank", "TopMetal1", riser_x, height - 1.0, riser_x + CHANNEL, height)

# vdd: Cdv's top plate to Ct's bottom plate
tab_left = max(ct_m5.left, cdv_m5.left) + 1.0
draw.box("Metal5", tab_left, cdv_m5.top + 0.6, ct_m5.right - 1.0, row_c)
draw.box("TopMetal1", tab_left, cdv_tm1.top, ct_m5.right - 1.0, cdv_m5.top + 2.3)
via_array("TopVia1", tab_left + 0.42, cdv_m5.top + 0.7, ct_m5.right - 1.42, cdv_m5.top + 1.88)
edge_pin("vdd", cdv_tm1.right, (cdv_tm1.bottom, cdv_tm1.top))

# vss: Cdv's bottom plate to Cdc's
draw.box("Metal5", width - RIGHT_MARGIN - 3.0, cdv_m5.top, width - RIGHT_MARGIN, cdc_m5.bottom)

# vcas up the right side, under Cdv, to Cdc's top plate
riser_vcas = vcas_x
draw.box("Metal4", riser_vcas, vcas_metal[0], riser_vcas + 0.8, cdv_m5.top + 2.2)
tab_x = width - RIGHT_MARGIN - 12.0
draw.box("Metal4", tab_x, cdv_m5.top + 1.0, riser_vcas + 0.8, cdv_m5.top + 2.2)
stack(tab_x, cdv_m5.top + 0.6, tab_x + 2.0, cdv_m5.top + 3.2, "Metal4", "Metal5")
draw.box("TopMetal1", tab_x, cdv_tm1.top + 1.7, tab_x + 2.0, cdc_tm1.bottom)
via_array("TopVia1", tab_x + 0.42, cdv_tm1.top + 2.12, tab_x + 1.58, cdv_m5.top + 3.1)

# Rt between Cc and Ct: vdd below, tank above
rt = resistor("xrt", rt_x, row_c + 2.0)
low, high = rt
stack(low.left, low.bottom - 1.0, low.right, low.top, "Metal1", "Metal5")
draw.box("Metal5", low.left, low.bottom - 1.0, ct_m5.left + 1.0, low.top)
stack(high.left, high.bottom, high.right, high.top + 1.6, "Metal1", "TopMetal1")
draw.box("TopMetal1", cc_tm1.right - 1.0, high.bottom, ct_tm1.left + 1.0, high.top + 1.6)

draw.box("prBoundary", 0.0, 0.0, width, height)
layout.write(out)  # noqa: F821 (set by klayout -rd out=...)
report(layout, top)


def dc_line(path, layer, amount, current_ma, limit_ma, each="", suffix=""):
    assert current_ma <= limit_ma / 2 + 1e-9, f"{path} {layer}: {current_ma:.3f} mA over half of {limit_ma:.3f} mA"
    print(f"lna_core dc_{path}_{layer.lower()}{suffix} = {amount}, {current_ma:.3g} mA{each}, limit {limit_ma:.4g} mA")


def dc_row(path, stripes):
    """The row's share of a DC path: contacts, a Metal1 stripe, one Via1 and a Metal2 column a stripe."""
    stripe_ma = DC_MA * 2 / fingers
    count = contacts[path]
    print(f"lna_core dc_{path}_cont = {count} contacts, {stripe_ma * stripes / count:.3f} mA each, "
          f"limit not in the kit's LEF")
    dc_line(path, "Metal1", f"{stripes} x {STRIPE_METAL:.2f} um", stripe_ma, WIDTH_LIMIT_MA["Metal1"] * STRIPE_METAL,
            " each")
    dc_line(path, "Via1", f"{stripes} cuts", stripe_ma, CUT_LIMIT_MA["Via1"], " each")
    dc_line(path, "Metal2", f"{stripes} x 0.21 um", stripe_ma, WIDTH_LIMIT_MA["Metal2"] * 0.21, " each", "_columns")


def dc_width(path, layer, width_um):
    dc_line(path, layer, f"{width_um:.2f} um", DC_MA, WIDTH_LIMIT_MA[layer] * width_um)


def dc_cuts(path, via, cuts):
    dc_line(path, via, f"{cuts} cuts", DC_MA, CUT_LIMIT_MA[via] * cuts)


# DC paths: M2's current from the tank pin down to its drains, M1's from its sources to the src pin
tank_height = tank_bus[1] - tank_bus[0]
src_height = src_bus[1] - src_bus[0]
dc_width("tank", "TopMetal1", CHANNEL)
for via in ("TopVia1", "Via4", "Via3"):
    dc_cuts("tank", via, riser_cuts[via])
dc_width("tank", "Metal3", tank_height)
dc_cuts("tank", "Via2", bus_cuts["tank", "Via2"])
dc_width("tank", "Metal2", tank_height)
dc_row("tank", len(x_of["tank"]))
dc_row("src", len(x_of["src"]))
for layer, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
    dc_width("src", layer, src_height)
    dc_cuts("src", via, bus_cuts["src", via])
dc_width("src", "Metal4", src_height)
dc_cuts("src", "Via4", tap_cuts["Via4"])
dc_width("src", "Metal5", SRC_TAP)

# series runs: the g pin to Cb; the farthest source and drain stripes to the src and tank pins
runs = {
    "g": [g_tab],
    "src": [columns_m2["src"],
            ("Metal2", row_left, src_bus[0], tap_x[0], src_bus[1]),
            ("Metal5", tap_x[0], 0.0, tap_x[1], src_bus[1])],
    "tank": [riser,
             ("Metal2", row_left, tank_bus[0], riser_x, tank_bus[1]),
             ("Metal2", *columns_m2["tank"][1:])],
}
for name, boxes in runs.items():
    print(f"lna_core run_{name}_nh = {runs_nh(boxes):.3f}")
