import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.floorplan import (EDGE_PINS, FINGER_L_UM, FINGER_W_UM, M1_ROW_Y0_UM, ROW_PERIOD,  # noqa: E402
                              X_LINE_UM)
from layout.primitives import LAYERS, Drawing  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

SIZES = devices(os.path.join(ROOT, "design", "lna_bias.spice"), "lna_bias")

# mirror row, drawn as lna_core's row: src G1 x G2 tank G2 x G1 src
ROW_X0 = 1.2         # M3 row's active, inside the mirror's tie ring
DUMMIES = 10         # shorted fingers each side, so that M3's gates sit 5 um inside the active as M1's do
LOD_UM = 5.0
ENDCAP = 0.18
BAR = 0.30
BAR_SPACE = 0.18
BAR_OVERHANG = 0.1   # a bar past its end gates, round the gate's wider contact
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07
GATE_TO_CONTACT = 0.11
SD_EXTENSION = 0.23
VBMON_BAR_BOTTOM = -0.86  # Metal1 on M3's gate bar, 0.24 clear of the ring
BUS_Y = 2.55         # vbmon's Metal2 bus over the row, 0.22 clear of the vcr via's pad
RAIL_Y = 8.45        # vss rail on the ring's lower side, under M3's row
RING_X = 0.3         # left side of every tie ring
TIE_W = 0.5          # tie ring strip
PULL_GAP = 0.5       # the row's active to the vbmon pull-down's
RESISTOR_CLEAR = 0.95        # a resistor's body end to a ring's active, its EXTBlock 0.31 from the ring's pSD
GATE_GAP = 0.22      # active edge to a gate strap, poly to active 0.07 and contact to active 0.14
STRAP_H = 0.30       # gate strap height, a contact with 0.07 of poly around it
PAD_W = 0.32         # gate pad, 0.3 high and over Metal1's least area
VIA2_PAD = 0.4       # Metal2 and Metal3 round a Via2, each over the 0.144 um2 least area alone
CUT_PITCH = 0.42     # two Via1 or Via2 cuts side by side
TM1_SPACE = 1.64

# vg shunt, two rows of half its fingers facing a tie strip
SHUNT_X = 2.1
SHUNT_Y = 2.12       # lower row's active, its gate strap over Riso
SHUNT_TIE_GAP = 0.43  # a row's active to the tie strip's
VG_STACK_X = 0.82    # vg's TopMetal1 stack at the left edge

# passives
CAP_Y = 2.6          # Cbm's MIM corner, its Metal5 plate reaching 0.6 further
RISO_Y = 0.9         # Riso along the bottom, from the vg stack to Cbm's top plate
CHANNEL_X = 0.6      # vcas down the left edge on Metal3
BYP_X, BYP_N_X = 0.45, 1.1  # byp and byp_n up the left edge on Metal3

# logic, pMOS row over the vdd tap and nMOS row under the vss strip
LOGIC_OVER_CAP = 0.8  # Cbm's plate to the logic's ring
NTAP_GAP = 1.3       # ring's lower edge to the n-well tap, the tap's buried layer 0.5 from the ring
PROW_GAP = 2.7       # ring's lower edge to the pMOS row
TRACK_GAP = 0.35     # tallest pMOS to the first track
TRACK_PITCH = 0.6
NROW_GAP = 0.55      # last track to the nMOS row
COLUMN_X0 = 2.5      # clear of byp and byp_n on the left edge
COLUMN_GAP = 0.79    # active to active between columns
BRIDGE_H = 0.2
RBD_GAP = 1.3        # last column's active to Rbd's body, clear of the n-well

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_bias")
draw = Drawing(layout, top)


def mos(name, x, y):
    """A transistor of the schematic, its active's lower left at (x, y)."""
    params = SIZES[name]["params"]
    kind = "pmos" if "pmos" in SIZES[name]["model"] else "nmos"
    cell, trans = draw.place(kind, {"w": params["w"], "l": params["l"], "ng": params["ng"]}, x, y)
    return {"stripes": draw.shapes(cell, trans, "Metal1"), "gates": draw.shapes(cell, trans, "GatPoly"),
            "active": draw.shapes(cell, trans, "Activ")[0]}


def finger_um(name):
    return um(SIZES[name]["params"]["w"]) / int(SIZES[name]["params"]["ng"])


def resistor(name, x, y, rotation=0):
    params = SIZES[name]["params"]
    model = SIZES[name]["model"]
    cell, trans = draw.place(model, {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y, rotation)
    body = draw.shapes(cell, trans, "PolyRes")[0]

    # magic drops these from the resistors it writes back, so the top cell carries them too
    draw.box("EXTBlock", body.left, body.bottom, body.right, body.top)
    if model == "rhigh":
        draw.box("nSD", body.left, body.bottom, body.right, body.top)
    return draw.shapes(cell, trans, "Metal1")


def tie_ring(x1, y1, x2, y2):
    """A contacted p+ ring on the substrate, its outer edge on (x1, y1, x2, y2)."""
    sides = [(x1, y1, x2, y1 + TIE_W), (x1, y2 - TIE_W, x2, y2),
             (x1, y1, x1 + TIE_W, y2), (x2 - TIE_W, y1, x2, y2)]
    for side in sides:
        tie_strip(*side, contacts=False)

    # contacts stop short of the corners, where the two sides' rows would crowd
    for horizontal, (a1, b1, a2, b2) in zip((True, True, False, False), sides):
        start, end = (a1, a2) if horizontal else (b1 + TIE_W, b2 - TIE_W)
        contact_row(start, end, (b1 + b2) / 2 if horizontal else (a1 + a2) / 2, horizontal)


def tie_strip(x1, y1, x2, y2, contacts=True):
    draw.box("Activ", x1, y1, x2, y2)
    draw.box("Substrate", x1, y1, x2, y2)
    draw.box("Metal1", x1, y1, x2, y2)
    draw.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if contacts:
        contact_row(x1, x2, (y1 + y2) / 2, True)


def contact_row(start, end, middle, horizontal):
    count = int((end - start - 0.3) / 0.36)
    first = (start + end) / 2 - (count - 1) * 0.18
    for k in range(count):
        along = first + k * 0.36
        x, y = (along, middle) if horizontal else (middle, along)
        contact(x, y)


def contact(x, y):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    draw.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)


def gate_strap(gates, active, above, contact_x):
    """Join GATES with poly beyond the active's top (above) or bottom, and contact it at contact_x."""
    if above:
        y1 = active.top + GATE_GAP
    else:
        y1 = active.bottom - GATE_GAP - STRAP_H
    y2 = y1 + STRAP_H
    for gate in gates:
        draw.box("GatPoly", gate.left, gate.center().y, gate.right, y2 if above else y1)
    draw.box("GatPoly", min(gates[0].left, contact_x - 0.15), y1, max(gates[-1].right, contact_x + 0.15), y2)
    draw.box("Cont", contact_x - 0.08, y1 + 0.07, contact_x + 0.08, y1 + 0.23)
    draw.box("Metal1", contact_x - PAD_W / 2, y1, contact_x + PAD_W / 2, y2)
    return y1, y2


def gate_pad(gate, pad_x, y):
    """Contact a gate at (pad_x, y) through a poly stub across the gap."""
    draw.box("GatPoly", min(gate.left, pad_x - 0.16), y - 0.15, max(gate.right, pad_x + 0.16), y + 0.15)
    draw.box("Cont", pad_x - 0.08, y - 0.08, pad_x + 0.08, y + 0.08)
    draw.box("Metal1", pad_x - PAD_W / 2, y - 0.15, pad_x + PAD_W / 2, y + 0.15)


def double_via(name, x, y, pad=0.29):
    """Two cuts side by side centred on (x, y), one pad over both on each metal."""
    for along in (x - CUT_PITCH / 2, x + CUT_PITCH / 2):
        draw.via(name, along, y, pad)
    for metal in ("Metal1", "Metal2") if name == "Via1" else ("Metal2", "Metal3"):
        draw.box(metal, x - CUT_PITCH / 2 - pad / 2, y - pad / 2, x + CUT_PITCH / 2 + pad / 2, y + pad / 2)


def center(shape):
    return shape.center().x, shape.center().y


def cuts(name, x1, y1, x2, y2):
    """Cuts of one layer that lie in a box, from every cell placed."""
    window = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    found = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged() & window
    return found.count()


# mirror row: dummies, then one period of lna_core's row, then dummies
y0 = M1_ROW_Y0_UM
m3, m4 = SIZES["xm3"]["params"], SIZES["xm4"]["params"]
assert int(m3["ng"]) == 2 and int(m4["ng"]) == 2, "M3 and M4 are one period of lna_core's row"
w3, w4 = finger_um("xm3"), finger_um("xm4")
assert abs(w3 - FINGER_W_UM) < 1e-6 and abs(um(m3["l"]) - FINGER_L_UM) < 1e-6
assert abs(w4 - 2 * FINGER_W_UM) < 1e-6 and m4["l"] == m3["l"]
gate_l = um(m3["l"])
kinds = ["vss"] + ["dummy", "vss"] * DUMMIES + [*ROW_PERIOD, "vss"] + \
    ["dummy", "vss"] * DUMMIES
x_of = {}
cursor = ROW_X0 + CONTACT_ENCLOSURE
for kind in kinds:
    size = gate_l if kind in ("g1", "g2", "dummy") else CONTACT
    x_of.setdefault(kind, []).append((cursor, cursor + size))
    cursor += size + GATE_TO_CONTACT
row_left, row_right = ROW_X0, cursor - GATE_TO_CONTACT + CONTACT_ENCLOSURE
g1, g2 = x_of["g1"], x_of["g2"]
assert g1[0][0] - row_left >= LOD_UM and row_right - g1[1][1] >= LOD_UM

# active: M3's height along the row, M4's over the G2 pair and 0.23 beyond it
draw.box("Activ", row_left, y0, row_right, y0 + w3)
draw.box("Activ", g2[0][0] - SD_EXTENSION, y0, g2[1][1] + SD_EXTENSION, y0 + w4)

# gates: G1 down to the vbmon bar, G2 and the dummies up to their own bars
low_bar = (y0 - ENDCAP - BAR_SPACE - BAR, y0 - ENDCAP - BAR_SPACE)
high_bar = (y0 + w4 + ENDCAP, y0 + w4 + ENDCAP + BAR)
for left, right in g1:
    draw.box("GatPoly", left, low_bar[0], right, y0 + w3 + ENDCAP)
    contact((left + right) / 2, sum(low_bar) / 2)
draw.box("GatPoly", g1[0][0] - BAR_OVERHANG, low_bar[0], g1[1][1] + BAR_OVERHANG, low_bar[1])
for left, right in g2 + x_of["dummy"]:
    draw.box("GatPoly", left, y0 - ENDCAP, right, high_bar[1])
    contact((left + right) / 2, sum(high_bar) / 2)
draw.box("GatPoly", g2[0][0] - BAR_OVERHANG, high_bar[0], g2[1][1] + BAR_OVERHANG, high_bar[1])
left_dummies, right_dummies = x_of["dummy"][:DUMMIES], x_of["dummy"][DUMMIES:]
for side in (left_dummies, right_dummies):
    draw.box("GatPoly", side[0][0] - BAR_OVERHANG, high_bar[0], side[-1][1] + BAR_OVERHANG, high_bar[1])

# contact columns: vss ones up to the dummies' bars, tank with one Via1 up to the vbmon bus
for kind, height in (("vss", w3), ("tank", w4)):
    for left, right in x_of[kind]:
        middle = (left + right) / 2
        count = int((height - 2 * CONTACT_ENCLOSURE - CONTACT) // 0.34) + 1
        pitch = (height - 2 * CONTACT_ENCLOSURE - CONTACT) / max(1, count - 1)
        for k in range(count):
            contact(middle, y0 + CONTACT_ENCLOSURE + CONTACT / 2 + k * pitch)
        top_y = high_bar[1] if kind == "vss" else y0 + height - 0.02
        draw.box("Metal1", middle - 0.105, y0 + 0.02, middle + 0.105, top_y)
vss_columns = x_of["vss"]
tank_x = sum(x_of["tank"][0]) / 2
bus_y = y0 + BUS_Y
draw.box("Via1", tank_x - 0.095, y0 + w4 - 0.27, tank_x + 0.095, y0 + w4 - 0.08)
draw.box("Metal2", tank_x - 0.105, y0 + w4 - 0.32, tank_x + 0.105, bus_y + 0.15)

# m3d: one contact on each x column, joined on Metal2
draw.x_line(x_of["x"], y0 + X_LINE_UM)

# dummies' bars to the ring on Metal1, each side reaching its src column
draw.box("Metal1", RING_X, high_bar[0], vss_columns[DUMMIES][1] + 0.035, high_bar[1])
right_src = vss_columns[DUMMIES + 1]
vcr_x = g2[1][1] + 0.25
draw.box("Metal1", g2[0][0] - BAR_OVERHANG, high_bar[0], vcr_x + 0.145, high_bar[1])
vcr_y = sum(high_bar) / 2
draw.via("Via1", vcr_x, vcr_y)
draw.via("Via2", vcr_x, vcr_y, pad=VIA2_PAD)
assert right_src[0] - 0.035 - (vcr_x + 0.145) >= 0.18

# vbmon: M3's gate bar, a riser at the row's left end and the bus over the row
vbmon_bar = (y0 + VBMON_BAR_BOTTOM, low_bar[1])
riser_x = row_left + 0.2
draw.box("Metal1", row_left, vbmon_bar[0], g1[1][1] + BAR_OVERHANG, vbmon_bar[1])
draw.via("Via1", riser_x, sum(vbmon_bar) / 2)
draw.box("Metal2", riser_x - 0.15, sum(vbmon_bar) / 2, riser_x + 0.15, bus_y)

# vbmon pull-down beside the row, its gate contacted below
mpv = mos("xmpv", row_right + PULL_GAP, y0)
mpv_drain, mpv_source = mpv["stripes"]
mpv_gate = mpv["gates"][0]
draw.via("Via1", center(mpv_drain)[0], center(mpv_drain)[1])
draw.box("Metal2", center(mpv_drain)[0] - 0.15, center(mpv_drain)[1], center(mpv_drain)[0] + 0.15, bus_y + 0.15)
draw.box("Metal2", riser_x - 0.15, bus_y - 0.15, center(mpv_drain)[0] + 0.15, bus_y + 0.15)
enb_pull = (center(mpv_gate)[0], y0 - 0.55)
draw.box("GatPoly", mpv_gate.left, enb_pull[1], mpv_gate.right, mpv_gate.bottom + 0.05)
gate_pad(mpv_gate, *enb_pull)
draw.via_stack("Metal4", *enb_pull)

# Rin over the row's left end, from ir down to the bus
ir_x = COLUMN_X0 + 0.66
rin_w = um(SIZES["xrin"]["params"]["w"])
rin_y = bus_y + 1.0
rin = resistor("xrin", ir_x - rin_w / 2, rin_y)
vbmon_head, ir_head = rin[0], rin[-1]
double_via("Via1", ir_x, center(vbmon_head)[1])
draw.box("Metal2", ir_x - 0.15, bus_y, ir_x + 0.15, center(vbmon_head)[1])
double_via("Via1", ir_x, center(ir_head)[1])

# vbmon up to Cbm's top plate, its stack clear of vg's TopMetal1 below
vbmon_stack = (row_right - 1.0, EDGE_PINS["vg"][2] + TM1_SPACE + 0.82 + 0.1)
assert abs(vbmon_stack[0] - vcr_x) > 0.75
draw.box("Metal2", vbmon_stack[0] - 0.15, bus_y, vbmon_stack[0] + 0.15, vbmon_stack[1])
draw.via_stack("TopMetal1", *vbmon_stack, bottom_layer="Metal2")

# tie ring round the mirror, the rail its lower side
mirror_right = mpv["active"].right + 0.4 + TIE_W
mirror_top = rin_y + um(SIZES["xrin"]["params"]["l"]) + RESISTOR_CLEAR + TIE_W
tie_ring(RING_X, RAIL_Y - 0.05, mirror_right, mirror_top)
draw.box("Metal1", mpv_source.left, mpv_source.center().y - 0.15, mirror_right - TIE_W, mpv_source.center().y + 0.15)
draw.box("Metal1", right_src[0] - 0.035, high_bar[0], mirror_right - TIE_W, high_bar[1])

# vbmon bleed over the bus, a diode from the tank riser to the ring
mbl = mos("xmbl", tank_x - 0.15, rin_y)
mbl_drain, mbl_source = mbl["stripes"]
mbl_gate = mbl["gates"][0]
assert abs(center(mbl_drain)[0] - tank_x) < 1e-6
mbl_pad = (mbl_gate.left + PAD_W / 2, mbl["active"].top + GATE_GAP + 0.15)
draw.box("GatPoly", mbl_gate.left, mbl_gate.top - 0.05, mbl_pad[0] + 0.16, mbl_pad[1] + 0.15)
contact(*mbl_pad)
draw.box("Metal1", mbl_drain.left, mbl_drain.bottom, mbl_drain.right, mbl_pad[1] + 0.15)
draw.box("Metal1", mbl_drain.left, mbl_pad[1] - 0.15, mbl_pad[0] + PAD_W / 2, mbl_pad[1] + 0.15)
draw.via("Via1", *center(mbl_drain))
draw.box("Metal2", tank_x - 0.15, bus_y, tank_x + 0.15, center(mbl_drain)[1])
draw.box("Metal1", mbl_source.left, mbl_source.bottom, mbl_source.right, mirror_top - TIE_W)

# vg shunt under the mirror, two rows of half its fingers facing a tie strip
shunt = SIZES["xmsh"]["params"]
half = {"w": f"{um(shunt['w']) / 2:.3f}u", "l": shunt["l"], "ng": str(int(shunt["ng"]) // 2)}
rows = []
for y in (SHUNT_Y, SHUNT_Y + um(half["w"]) / int(half["ng"]) + 2 * SHUNT_TIE_GAP + TIE_W):
    cell, trans = draw.place("nmos", half, SHUNT_X, y)
    rows.append({"stripes": draw.shapes(cell, trans, "Metal1"), "gates": draw.shapes(cell, trans, "GatPoly"),
                 "active": draw.shapes(cell, trans, "Activ")[0]})
lower, upper = rows
tie_y = lower["active"].top + SHUNT_TIE_GAP
shunt_right = lower["active"].right
vss_riser_x = SHUNT_X - 0.5
tie_strip(vss_riser_x - 0.15, tie_y, shunt_right, tie_y + TIE_W)
draw.box("Metal1", vss_riser_x - 0.15, tie_y, vss_riser_x + 0.15, RAIL_Y)
enb_x = max(shunt_right + 0.6, mirror_right + 0.6)
for row, above in ((lower, False), (upper, True)):
    stripes = row["stripes"]
    strap = gate_strap(row["gates"], row["active"], above, enb_x - 0.1)
    draw.box("Metal1", enb_x - 0.26, strap[0], enb_x + 0.15, strap[1])
    for stripe in stripes[0::2]:
        draw.box("Metal1", stripe.left, min(stripe.bottom, tie_y), stripe.right, max(stripe.top, tie_y + TIE_W))
    row_y = center(row["active"])[1]
    for stripe in stripes[1::2]:
        draw.via("Via1", center(stripe)[0], row_y)
    draw.box("Metal2", vss_riser_x - 0.15, row_y - 0.15, center(stripes[-1])[0] + 0.15, row_y + 0.15)
draw.box("Metal1", enb_x - 0.15, SHUNT_Y - GATE_GAP - STRAP_H, enb_x + 0.15, upper["active"].top + GATE_GAP + STRAP_H)
shunt_middle = tie_y + TIE_W / 2
draw.via_stack("Metal4", enb_x, shunt_middle)

# vg: the shunt's drains and Riso's end to a stack at the left edge, TopMetal1 up to the edge pin
vg_layer, _, vg_y2 = EDGE_PINS["vg"]
draw.box("Metal2", vss_riser_x - 0.15, center(lower["active"])[1], vss_riser_x + 0.15, center(upper["active"])[1])
draw.box("Metal2", VG_STACK_X, shunt_middle - 0.15, vss_riser_x, shunt_middle + 0.15)
draw.via_stack("TopMetal1", VG_STACK_X, shunt_middle)
draw.box(vg_layer, 0.0, shunt_middle - 0.82, 2.1, vg_y2)
riso = resistor("xriso", 1.0, RISO_Y, rotation=270)
vg_end, riso_end = riso[0], riso[-1]
draw.box("Metal1", VG_STACK_X - 0.15, vg_end.bottom, VG_STACK_X + 0.15, shunt_middle)
draw.box("Metal1", vg_end.left, vg_end.bottom, VG_STACK_X + 0.15, vg_end.top)

# Cbm right of the mirror and the shunt, past enb's riser and the vss stack
stack_x = enb_x + 1.0
plate_x1 = stack_x + 0.55
cap_x = plate_x1 + 0.6
cbm = SIZES["xcbm"]["params"]
cap, cap_trans = draw.place("cmim", {"w": cbm["w"], "l": cbm["l"]}, cap_x, CAP_Y)
top_plate = draw.shapes(cap, cap_trans, "TopMetal1")[0]
cap_w, cap_l = um(cbm["w"]), um(cbm["l"])
plate_top = CAP_Y + cap_l + 0.6
right_x = cap_x + cap_w + 0.6
draw.box("TopMetal1", vbmon_stack[0] - 0.82, vbmon_stack[1] - 0.82, top_plate.left + 0.5, vbmon_stack[1] + 0.82)

# enb to the pull-down's gate and the shunt's on Metal4
draw.box("Metal4", enb_pull[0] - 0.15, enb_pull[1] - 0.15, enb_x + 0.15, enb_pull[1] + 0.15)

# vss tap on Cbm's plate from the mirror's rail
draw.box("Metal1", mirror_right, RAIL_Y, plate_x1 - 0.2, RAIL_Y + 0.4)
draw.via_stack("Metal5", stack_x, RAIL_Y + 0.2)
draw.box("Metal5", stack_x - 0.35, RAIL_Y - 0.15, plate_x1 + 0.1, RAIL_Y + 0.55)

# Riso's far end up to Cbm's top plate
riso_x, riso_y = top_plate.right - 0.82, CAP_Y - 1.3
draw.via_stack("TopMetal1", riso_x, riso_y)
draw.box("TopMetal1", riso_x - 0.82, riso_y - 0.82, riso_x + 0.82, top_plate.bottom + 0.5)
draw.box("Metal1", riso_x, riso_y - 0.3, riso_end.right, riso_y + 0.3)
draw.box("Metal1", riso_end.left, riso_end.bottom, riso_end.right, riso_y + 0.3)

# Rcr, Rcas and Rch between the two rings
res_y = mirror_top + RESISTOR_CLEAR
res_length = max(um(SIZES[name]["params"]["l"]) for name in ("xrcas", "xrcr", "xrch"))
ring_bottom_y = max(plate_top + LOGIC_OVER_CAP, res_y + res_length + RESISTOR_CLEAR)

# logic columns, pMOS below and nMOS above, gates joined across the gap
column_names = [("xmen", None), ("xmch", None), ("xmi5", "xmi6"), ("xma1", "xma3"), ("xma2", "xma4"),
                ("xmn2", "xmn4"), ("xmn1", "xmn3"), ("xmi3", "xmi4"), ("xmi1", "xmi2"), ("xmbs", "xmpd")]
prow_y = ring_bottom_y + PROW_GAP
y1, y2, y3, y4 = (prow_y + max(finger_um(p) for p, _ in column_names) + TRACK_GAP + k * TRACK_PITCH
                  for k in range(4))
nrow_y = y4 + NROW_GAP
columns = []
x = COLUMN_X0
for p_name, n_name in column_names:
    p = mos(p_name, x, prow_y)
    n = mos(n_name, x, nrow_y) if n_name else None
    if n:
        p_gate, n_gate = p["gates"][0], n["gates"][0]
        draw.box("GatPoly", p_gate.left, p_gate.top - 0.05, p_gate.right, n_gate.bottom + 0.05)
    columns.append({"x": x, "p": p, "n": n})
    x = p["active"].right + COLUMN_GAP
men, clamp, inv_byp, nand_en, nand_byp, nor_byp, nor_enb, inv_en, inv_det, det_switch = columns
assert abs(center(men["p"]["stripes"][1])[0] - ir_x) < 1e-6
logic_right = det_switch["p"]["active"].right
nand1_y = max(nand_en["n"]["active"].top, nand_byp["n"]["active"].top) + 0.18 + BRIDGE_H / 2
ring_top_y = max(max(c["n"]["active"].top for c in columns[2:]), nand1_y + BRIDGE_H / 2) + 0.4 + TIE_W
top_y = ring_top_y + 0.8


def left(column, row):
    return column[row]["stripes"][0]


def right(column, row):
    return column[row]["stripes"][-1]


def link(column, stripe=-1):
    """Join the pMOS and nMOS stripes of one side of a column across the gap."""
    low, high = column["p"]["stripes"][stripe], column["n"]["stripes"][stripe]
    draw.box("Metal1", low.left, low.top, low.right, high.bottom)
    return center(low)[0]


def pad(column, y, side="left"):
    gate = column["p"]["gates"][0]
    pad_x = column["x"] + (0.16 if side == "left" else 0.66)
    gate_pad(gate, pad_x, y)
    return pad_x


def to_rail(stripe, y):
    draw.box("Metal1", stripe.left, min(stripe.bottom, y), stripe.right, max(stripe.top, y))


def bridge(stripe_a, stripe_b, y):
    draw.box("Metal1", stripe_a.left, y - BRIDGE_H / 2, stripe_b.right, y + BRIDGE_H / 2)


# n-well, its tap, and the tie ring round the logic
nwell_x1, nwell_x2 = COLUMN_X0 - 0.31, logic_right + 0.31
draw.box("NWell", nwell_x1, ring_bottom_y + TIE_W + 0.4, nwell_x2, max(c["p"]["active"].top for c in columns) + 0.4)
ntap_x1, ntap_x2 = COLUMN_X0 + 0.1, logic_right - 0.1
draw.place("ntap1", {"w": f"{ntap_x2 - ntap_x1:.2f}u", "l": "0.6u"}, ntap_x1, ring_bottom_y + NTAP_GAP)
vdd_y = ring_bottom_y + NTAP_GAP + 0.3
rbd_x = logic_right + RBD_GAP + 0.61 + 0.31
rbd_length = um(SIZES["xrbd"]["params"]["l"])
logic_ring_right = rbd_x + rbd_length + 0.61 + 0.5 + TIE_W
tie_ring(RING_X, ring_bottom_y, logic_ring_right, ring_top_y)
vss_y = ring_top_y - TIE_W

# supplies to the outer stripes
for column in (clamp, inv_byp, nand_en, inv_en, inv_det, det_switch):
    to_rail(left(column, "p"), vdd_y)
to_rail(right(nand_byp, "p"), vdd_y)
to_rail(right(nor_enb, "p"), vdd_y)
for column in (inv_byp, nor_enb, inv_en, inv_det, det_switch):
    to_rail(left(column, "n"), vss_y)
to_rail(right(nand_byp, "n"), vss_y)
to_rail(right(nor_byp, "n"), vss_y)

# Xmen, iref on its outer stripes and ir down to Rin
men_stripes = men["p"]["stripes"]
iref_x = men_stripes[0].left - 0.3
iref_y = prow_y - 0.45
draw.box("Metal1", iref_x - CUT_PITCH / 2 - 0.145, iref_y - 0.15, men_stripes[-1].right, iref_y + 0.15)
for stripe in (men_stripes[0], men_stripes[-1]):
    to_rail(stripe, iref_y)
men_y = center(men["p"]["active"])[1]
for along in (men_y - CUT_PITCH / 2, men_y + CUT_PITCH / 2):
    draw.via("Via1", ir_x, along)
draw.box("Metal1", ir_x - 0.145, men_y - CUT_PITCH / 2 - 0.145, ir_x + 0.145, men_y + CUT_PITCH / 2 + 0.145)
draw.vline("Metal2", ir_x, center(ir_head)[1], men_y + CUT_PITCH / 2 + 0.145)
men_gates = men["p"]["gates"]
for gate in men_gates:
    draw.box("GatPoly", gate.left, gate.top - 0.05, gate.right, y4)
gate_pad(men_gates[0], ir_x, y4)
draw.box("GatPoly", men_gates[0].left, y4 - 0.15, men_gates[-1].right, y4 + 0.15)
double_via("Via1", iref_x - CUT_PITCH / 2, iref_y)
double_via("Via2", iref_x - CUT_PITCH / 2, iref_y, pad=VIA2_PAD)
draw.vline("Metal3", iref_x, iref_y, top_y)

# byp inverter, byp out to the left edge
byp_x = link(inv_byp)
draw.via("Via1", byp_x, y1)
draw.hline("Metal2", 0.0, byp_x + 0.15, y1)

# nand giving byp_n
bypn_x = link(nand_en)
bridge(right(nand_en, "p"), left(nand_byp, "p"), center(nand_en["p"]["active"])[1])
to_rail(left(nand_en, "n"), nand1_y)
to_rail(left(nand_byp, "n"), nand1_y)
bridge(left(nand_en, "n"), left(nand_byp, "n"), nand1_y)
draw.via("Via1", bypn_x, y2)
byp_gate_x = pad(inv_byp, y2)
draw.via("Via1", byp_gate_x, y2)
draw.hline("Metal2", 0.0, bypn_x + 0.15, y2)

# byp_n clamp, ch down to Rch under the ring
clamp_gate = clamp["p"]["gates"][0]
draw.box("GatPoly", clamp_gate.left, clamp_gate.top - 0.05, clamp_gate.right, y2)
clamp_gate_x = pad(clamp, y2)
draw.via("Via1", clamp_gate_x, y2)
ch_x, ch_y = center(right(clamp, "p"))
draw.via("Via1", ch_x, ch_y)

# nor giving casf
casf_x = link(nor_byp, 0)
bridge(right(nor_byp, "p"), left(nor_enb, "p"), center(nor_byp["p"]["active"])[1])
casf_n = right(nor_enb, "n")
draw.box("Metal1", casf_n.left, y2 - 0.15, casf_n.right, casf_n.bottom)
draw.via("Via1", casf_x, y2)
draw.via("Via1", center(casf_n)[0], y2)
casf_drop_x = nor_byp["x"] + 1.2
draw.hline("Metal2", casf_x - 0.15, center(casf_n)[0] + 0.15, y2)
draw.via("Via2", casf_drop_x, y2, pad=VIA2_PAD)

# bypass to both gate pairs and up to the top edge
bypass_x1 = pad(nand_byp, y1)
bypass_x2 = pad(nor_byp, y1, "right")
for pad_x in (bypass_x1, bypass_x2):
    draw.via("Via1", pad_x, y1)
draw.hline("Metal2", bypass_x1 - 0.15, bypass_x2 + 0.15, y1)
bypass_x = nand_byp["x"] + 1.2
draw.via("Via2", bypass_x, y1, pad=VIA2_PAD)
draw.vline("Metal3", bypass_x, y1, top_y)

# en inverter, enb to Xmen, the nor, the pull-down and the shunt
enb_out_x = link(inv_en)
en_x1 = pad(nand_en, y3)
en_x2 = pad(inv_en, y3)
for pad_x in (en_x1, en_x2):
    draw.via("Via1", pad_x, y3)
draw.hline("Metal2", en_x1 - 0.15, en_x2 + 0.15, y3)
en_x = nor_enb["x"] + 1.2
draw.via("Via2", en_x, y3, pad=VIA2_PAD)
draw.vline("Metal3", en_x, y3, top_y)
enb_gate_x = pad(nor_enb, y4)
for via_x in (ir_x, enb_gate_x, enb_out_x):
    draw.via("Via1", via_x, y4)
draw.hline("Metal2", ir_x - 0.15, enb_out_x + 0.15, y4)
enb_drop_x = nand_en["x"] + 1.2
draw.via("Via2", enb_drop_x, y4, pad=VIA2_PAD)
draw.via("Via3", enb_drop_x, y4, pad=VIA2_PAD)
draw.hline("Metal4", enb_drop_x - 0.2, enb_x + 0.15, y4)
draw.vline("Metal4", enb_x, shunt_middle, y4 + 0.15)

# detector bias inverter, then the switch and the pull-down on denb
denb_x = link(inv_det)
det_en_x = pad(inv_det, y3)
draw.via("Via1", det_en_x, y3)
draw.via("Via2", det_en_x, y3, pad=VIA2_PAD)
draw.vline("Metal3", det_en_x, y3, top_y)
denb_gate_x = pad(det_switch, y2)
draw.box("Metal1", denb_x - 0.08, y2 - 0.15, denb_gate_x, y2 + 0.15)

# Rbd beside the logic, from the switch to vbdet
rbd_w = um(SIZES["xrbd"]["params"]["w"])
rbd = resistor("xrbd", rbd_x, center(det_switch["p"]["active"])[1] + rbd_w / 2, rotation=270)
nbs, vbdet_end = rbd[0], rbd[-1]
switch = right(det_switch, "p")
draw.box("Metal1", switch.left, center(nbs)[1] - 0.15, nbs.right, center(nbs)[1] + 0.15)
vbdet_x = center(vbdet_end)[0]
pull = right(det_switch, "n")
vbdet_y = center(pull)[1]
draw.via("Via1", center(pull)[0], vbdet_y)
draw.via("Via1", vbdet_x, center(vbdet_end)[1])
draw.hline("Metal2", center(pull)[0] - 0.15, vbdet_x + 0.15, vbdet_y)
draw.vline("Metal2", vbdet_x, center(vbdet_end)[1], top_y)

# Rcas under the casf drop, Rcr over vcr's riser, Rch under the clamp
rcas_w = um(SIZES["xrcas"]["params"]["w"])
rcas = resistor("xrcas", casf_drop_x - rcas_w / 2, res_y)
rcr = resistor("xrcr", vcr_x - rcas_w / 2, res_y)
vcas_end, casf_end = rcas[0], rcas[-1]
vcr_end, rcr_vdd = rcr[0], rcr[-1]
draw.via_stack("Metal3", casf_drop_x, center(casf_end)[1])
draw.vline("Metal3", casf_drop_x, center(casf_end)[1], y2)
draw.via_stack("Metal3", vcr_x, center(vcr_end)[1])
draw.vline("Metal3", vcr_x, vcr_y, center(vcr_end)[1])
rch_w = um(SIZES["xrch"]["params"]["w"])
rch = resistor("xrch", ch_x - rch_w / 2, res_y)
rch_vcas, rch_ch = rch[0], rch[-1]
assert rch_vcas.left - 0.65 > ir_x, "Rch clear of ir's Metal2"
draw.via("Via1", ch_x, center(rch_ch)[1])
draw.vline("Metal2", ch_x, center(rch_ch)[1], ch_y)

# vcas from Rcas and Rch on Metal4, down the left edge on Metal3
vcas_layer, vcas_y1, vcas_y2 = EDGE_PINS["vcas"]
vcas_y = center(vcas_end)[1]
draw.via_stack("Metal4", casf_drop_x, vcas_y)
draw.hline("Metal4", CHANNEL_X, casf_drop_x, vcas_y)
assert abs(center(rch_vcas)[1] - vcas_y) < 1e-6
draw.via_stack("Metal4", ch_x, vcas_y)
draw.via_stack("Metal4", CHANNEL_X, vcas_y, bottom_layer="Metal3")
draw.box(vcas_layer, CHANNEL_X - 0.15, vcas_y1, CHANNEL_X + 0.15, vcas_y)
draw.box(vcas_layer, 0.0, vcas_y1, CHANNEL_X + 0.15, vcas_y2)

# byp and byp_n down the left edge on Metal3
for net, track_x, track_y in (("byp", BYP_X, y1), ("byp_n", BYP_N_X, y2)):
    layer, edge_y1, edge_y2 = EDGE_PINS[net]
    edge_y = (edge_y1 + edge_y2) / 2
    draw.box(layer, 0.0, edge_y1, track_x + VIA2_PAD / 2, edge_y2)
    for y in (edge_y, track_y):
        draw.via("Via2", track_x, y, pad=VIA2_PAD)
    draw.vline("Metal3", track_x, edge_y, track_y)

# vss from the logic's ring to Cbm's plate, vdd to the right edge
vss_stack_x = (logic_ring_right + right_x) / 2
assert vss_stack_x - 0.8 > logic_ring_right, "room for the vss stack right of the logic's ring"
draw.via_stack("Metal5", vss_stack_x, ring_bottom_y + TIE_W / 2)
draw.box("Metal5", vss_stack_x - 0.5, plate_top - 0.6, vss_stack_x + 0.5, ring_bottom_y + TIE_W / 2 + 0.35)
draw.box("Metal1", logic_ring_right, ring_bottom_y, vss_stack_x + 0.3, ring_bottom_y + TIE_W)
vdd_x = center(right(det_switch, "p"))[0]
draw.via("Via1", vdd_x, vdd_y)
draw.box("Metal1", vdd_x - 1.5, vdd_y - 0.145, vdd_x + 0.145, vdd_y + 0.145)
draw.hline("Metal2", vdd_x - 0.15, right_x, vdd_y)

# supplies across the left edge: vss on Metal5 to Cbm's plate, vdd on TopMetal1 down to Rcr's head
vss_layer, vss_y1, vss_y2 = EDGE_PINS["vss"]
draw.box(vss_layer, 0.0, vss_y1, plate_x1 + 1.0, vss_y2)
vdd_layer, vdd_y1, vdd_y2 = EDGE_PINS["vdd"]
vdd_head = center(rcr_vdd)
assert vdd_head[1] - 0.31 >= vss_y2 + 0.6, "vdd's stack clears the vss band on Metal5"
draw.via_stack("TopMetal1", *vdd_head)
draw.via("Via1", vdd_head[0], vdd_y)
draw.vline("Metal2", vdd_head[0], vdd_head[1], vdd_y)
draw.box(vdd_layer, 0.0, vdd_y1, top_plate.left - TM1_SPACE - 0.1, vdd_y2)
draw.box(vdd_layer, vdd_head[0] - 0.82, vdd_y1, vdd_head[0] + 0.82, vdd_head[1] + 0.82)

# vbmon to the right edge on Cbm's top plate
vbmon_pin_y = CAP_Y + cap_l / 2
draw.box("TopMetal1", top_plate.right - 1.0, vbmon_pin_y - 1.0, right_x, vbmon_pin_y + 1.0)

# ports
for net, (layer, edge_y1, edge_y2) in EDGE_PINS.items():
    draw.label(net, layer, 0.0, edge_y1, 0.3, edge_y2)
for name, pin_x in (("iref", iref_x), ("bypass", bypass_x), ("en", en_x), ("det_en", det_en_x)):
    draw.label(name, "Metal3", pin_x - 0.15, top_y - 0.3, pin_x + 0.15, top_y)
draw.label("vbdet", "Metal2", vbdet_x - 0.15, top_y - 0.3, vbdet_x + 0.15, top_y)
draw.label("vbmon", "TopMetal1", right_x - 0.5, vbmon_pin_y - 1.0, right_x, vbmon_pin_y + 1.0)
draw.label("vdd", "Metal2", right_x - 0.3, vdd_y - 0.15, right_x, vdd_y + 0.15)
draw.label("vss", "Metal5", right_x - 0.5, vbmon_pin_y + 4.0, right_x, vbmon_pin_y + 6.0)

layout.write(out)  # noqa: F821
report(layout, top)

# dc paths: iref's 100 uA through Xmen, Rin, M4 and M3, against the kit's current limits at 105 C
IREF_MA = 0.1
CUT_LIMIT_MA = {"Via1": 0.4, "Via2": 0.4}
METAL_LIMIT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0}


def dc_cuts(name, layer, box, current_ma):
    count = cuts(layer, *box)
    limit_ma = count * CUT_LIMIT_MA[layer]
    assert count and current_ma <= limit_ma / 2, f"{name}: {count} cuts for {current_ma} mA"
    print(f"lna_bias {name} = {count} cut{'s' if count > 1 else ''}, {current_ma:g} mA, limit {limit_ma:g} mA")


def dc_contacts(name, boxes, current_ma):
    count = sum(cuts("Cont", *box) for box in boxes)
    assert count, f"{name}: no contacts"
    print(f"lna_bias {name} = {count} contact{'s' if count > 1 else ''}, {current_ma / count:.3g} mA each, "
          "limit not in the kit's LEF")


def dc_metal(name, layer, width_um, current_ma):
    limit_ma = width_um * METAL_LIMIT_MA_PER_UM[layer]
    assert current_ma <= limit_ma / 2, f"{name}: {width_um} um for {current_ma} mA"
    print(f"lna_bias {name} = {width_um:g} um, {current_ma:g} mA, limit {limit_ma:.3g} mA")


def around(x, y, half_w, half_h):
    return x - half_w, y - half_h, x + half_w, y + half_h


def stripe_box(stripe):
    return stripe.left, stripe.bottom, stripe.right, stripe.top


iref_cuts = around(iref_x - CUT_PITCH / 2, iref_y, 0.4, 0.2)
dc_cuts("dc_iref_via2", "Via2", iref_cuts, IREF_MA)
dc_cuts("dc_iref_via1", "Via1", iref_cuts, IREF_MA)
dc_metal("dc_iref_metal1", "Metal1", 0.3, IREF_MA)
dc_contacts("dc_iref_cont", [stripe_box(men_stripes[0]), stripe_box(men_stripes[-1])], IREF_MA)
dc_contacts("dc_ir_cont", [stripe_box(men_stripes[1])], IREF_MA)
dc_cuts("dc_ir_via1", "Via1", around(ir_x, men_y, 0.2, 0.4), IREF_MA)
dc_metal("dc_ir_metal2", "Metal2", 0.3, IREF_MA)
dc_cuts("dc_rin_via1", "Via1", around(ir_x, center(ir_head)[1], 0.4, 0.2), IREF_MA)
dc_contacts("dc_rin_cont", [stripe_box(ir_head)], IREF_MA)
dc_contacts("dc_rin_vbmon_cont", [stripe_box(vbmon_head)], IREF_MA)
dc_cuts("dc_rin_vbmon_via1", "Via1", around(ir_x, center(vbmon_head)[1], 0.4, 0.2), IREF_MA)
dc_metal("dc_vbmon_metal2", "Metal2", 0.21, IREF_MA)
dc_cuts("dc_m4_drain_via1", "Via1", around(tank_x, y0 + w4 - 0.175, 0.15, 0.15), IREF_MA)
dc_metal("dc_m4_drain_metal1", "Metal1", 0.21, IREF_MA)
dc_contacts("dc_m4_drain_cont", [(tank_x - 0.1, y0, tank_x + 0.1, y0 + w4)], IREF_MA)
dc_contacts("dc_m3_source_cont", [(left - 0.02, y0, right + 0.02, y0 + w3) for left, right in
                                  (vss_columns[DUMMIES], right_src)], IREF_MA)
dc_metal("dc_m3_source_metal1", "Metal1", 0.21, IREF_MA / 2)
dc_metal("dc_m3_source_bar_metal1", "Metal1", BAR, IREF_MA / 2)
