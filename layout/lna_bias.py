import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.floorplan import FINGER_L_UM, FINGER_W_UM, M1_ROW_Y0_UM  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

SIZES = devices(os.path.join(ROOT, "design", "lna_bias.spice"), "lna_bias")

ROW_X0 = 0.5         # M3 row's active from the left edge, half an active space plus margin to lna_core
DUMMIES = 2          # shorted fingers each side of M3, so its two fingers see M1's neighbours
GATE_GAP = 0.22      # active edge to a gate strap, poly to active 0.07 and contact to active 0.14
STRAP_H = 0.30       # gate strap height, a contact with 0.07 of poly around it
RAIL_Y = 8.45        # vss rail over the tie below M3's row
CAP_X, CAP_Y = 13.1, 2.6     # Cbm's MIM corner, its Metal5 plate reaching 0.6 further
RESISTOR_X = 5.2     # Rcas, then Rbd 1.4 to its right, between the mirror and the switch
SWITCH_X = 8.0       # detector bias switch, inverter and pull-down
SWITCH_Y = 31.5      # nMOS row of that group, pMOS row 2.5 above it
RISO_Y = 0.9         # Riso along the bottom, so vg leaves 9 um below the row

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "NWell": (31, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
}
PORT_DATATYPES = {"Metal1": 8, "Metal2": 10}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_bias")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(cell, trans, name):
    """Merged shapes of one layer of a placed PCell, in the top cell's um, left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
    return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


def mos(name, x, y, fingers=None):
    """A transistor of the schematic at (x, y); fingers > ng draws M3 inside its dummies."""
    params = SIZES[name]["params"]
    ng = int(params["ng"])
    finger_w = um(params["w"]) / ng
    fingers = fingers or ng
    kind = "pmos" if "pmos" in SIZES[name]["model"] else "nmos"
    cell, trans = place(kind, {"w": f"{finger_w * fingers:.3f}u", "l": params["l"], "ng": str(fingers)}, x, y)
    return {"stripes": shapes(cell, trans, "Metal1"), "gates": shapes(cell, trans, "GatPoly"),
            "active": shapes(cell, trans, "Activ")[0]}


def resistor(name, x, y, rotation=0):
    params = SIZES[name]["params"]
    model = SIZES[name]["model"]
    cell, trans = place(model, {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y, rotation)
    body = shapes(cell, trans, "PolyRes")[0]

    # magic drops these from the resistors it writes back, so the top cell carries them too
    box("EXTBlock", body.left, body.bottom, body.right, body.top)
    if model == "rhigh":
        box("nSD", body.left, body.bottom, body.right, body.top)
    return shapes(cell, trans, "Metal1")


def gate_strap(gates, active, above, contact_x):
    """Join GATES with poly beyond the active's top (above) or bottom, and contact it at contact_x."""
    if above:
        y1 = active.top + GATE_GAP
    else:
        y1 = active.bottom - GATE_GAP - STRAP_H
    y2 = y1 + STRAP_H
    for gate in gates:
        box("GatPoly", gate.left, gate.center().y, gate.right, y2 if above else y1)
    box("GatPoly", min(gates[0].left, contact_x - 0.15), y1, max(gates[-1].right, contact_x + 0.15), y2)
    box("Cont", contact_x - 0.08, y1 + 0.07, contact_x + 0.08, y1 + 0.23)
    box("Metal1", contact_x - 0.15, y1, contact_x + 0.15, y2)
    return y1, y2


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(top_layer, x, y):
    place("via_stack", {"b_layer": "Metal1", "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 1, "vt1_rows": 1}, x, y)


def center(shape):
    return shape.center().x, shape.center().y


def port(name, metal, x1, y1, x2, y2):
    number = PORT_DATATYPES[metal]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# mirror row in line with M1
m3_ng = int(SIZES["xm3"]["params"]["ng"])
assert abs(um(SIZES["xm3"]["params"]["w"]) / m3_ng - FINGER_W_UM) < 1e-6
assert abs(um(SIZES["xm3"]["params"]["l"]) - FINGER_L_UM) < 1e-6
m3 = mos("xm3", ROW_X0, M1_ROW_Y0_UM, fingers=m3_ng + 2 * DUMMIES)
row = m3["active"]
sources = m3["stripes"][:DUMMIES + 1] + m3["stripes"][DUMMIES + m3_ng:]
drains = m3["stripes"][DUMMIES + 1:DUMMIES + m3_ng:2]
mirror_gates = m3["gates"][DUMMIES:DUMMIES + m3_ng]
assert len(drains) == 1, "M3's drain is routed as one stripe"
drain_x = center(drains[0])[0]

# tie and vss rail under the row
place("ptap1", {"w": f"{row.width() + 0.35:.2f}u", "l": "0.5u"}, row.left, RAIL_Y - 0.05)
box("Metal1", 0.3, RAIL_Y, CAP_X - 0.8, RAIL_Y + 0.4)
for stripe in sources:
    box("Metal1", stripe.left, RAIL_Y, stripe.right, stripe.bottom)

# dummy gates to vss below the row
for side in (m3["gates"][:DUMMIES], m3["gates"][DUMMIES + m3_ng:]):
    between = [s for s in sources if side[0].right < s.center().x < side[-1].left][0]
    gate_strap(side, row, False, between.center().x)

# mirror gates above the row, on the vbmon bar
bar_y1, bar_y2 = gate_strap(mirror_gates, row, True, drain_x)
box("Metal1", 0.3, bar_y1, row.right - 0.05, bar_y2)

# cascode replica M4 over M3, its first source above M3's drain
m4 = mos("xm4", drain_x - 0.15, row.top + 1.4)
m4_sources, m4_drains = m4["stripes"][0::2], m4["stripes"][1::2]
via1(drain_x, center(drains[0])[1])
box("Metal2", drain_x - 0.15, center(drains[0])[1], drain_x + 0.15, center(m4["active"])[1])
box("Metal2", drain_x - 0.15, center(m4["active"])[1] - 0.15, m4_sources[-1].right, center(m4["active"])[1] + 0.15)
for stripe in m4_sources:
    via1(center(stripe)[0], center(m4["active"])[1])
for stripe in m4_drains:
    box("Metal1", stripe.left, bar_y1, stripe.right, stripe.bottom)
cas_y1, cas_y2 = gate_strap(m4["gates"], m4["active"], True, center(m4["active"])[0])
box("Metal1", m4["gates"][0].left, cas_y1, m4["gates"][-1].right, cas_y2)

# Rin from iref down to the vbmon bar
rin = resistor("xrin", 0.5, m4["active"].top + 1.6)
box("Metal1", 0.3, bar_y1, 0.62, rin[0].top)
box("Metal1", 0.3, rin[0].bottom, rin[0].right, rin[0].top)

# Cbm, its top plate on vbmon and its plate below on vss
place("cmim", {"w": SIZES["xcbm"]["params"]["w"], "l": SIZES["xcbm"]["params"]["l"]}, CAP_X, CAP_Y)
cap_side = um(SIZES["xcbm"]["params"]["w"])
plate_x1 = CAP_X - 0.6
vbmon_y = (bar_y1 + bar_y2) / 2
via1(row.right - 0.2, vbmon_y)
box("Metal2", row.right - 0.35, vbmon_y - 0.15, plate_x1 - 0.9, vbmon_y + 0.15)
stack("TopMetal1", plate_x1 - 1.0, vbmon_y)
box("TopMetal1", plate_x1 - 1.8, vbmon_y - 0.82, CAP_X + 0.5, vbmon_y + 0.82)

# vss taps on Cbm's plate, which also carries the switch group's tie to the rail
for tab_y in (RAIL_Y + 0.2, SWITCH_Y - 0.9):
    stack("Metal5", plate_x1 - 0.55, tab_y)
    box("Metal5", plate_x1 - 0.9, tab_y - 0.35, plate_x1 + 0.1, tab_y + 0.35)
    box("Metal1", plate_x1 - 1.0, tab_y - 0.2, plate_x1 - 0.2, tab_y + 0.2)

# Riso along the bottom, from the cap's top plate to vg at the left edge
riso = resistor("xriso", 1.0, RISO_Y, rotation=270)
vg_end, riso_end = riso[0], riso[-1]
riso_x, riso_y = CAP_X + cap_side - 0.8, CAP_Y - 1.3
stack("TopMetal1", riso_x, riso_y)
box("TopMetal1", riso_x - 0.82, riso_y - 0.82, riso_x + 0.82, CAP_Y + 0.3)
box("Metal1", riso_x, riso_y - 0.3, riso_end.right, riso_y + 0.3)
box("Metal1", riso_end.left, riso_end.bottom, riso_end.right, riso_y + 0.3)

# Rcas from vdd down to M4's gate
rcas = resistor("xrcas", RESISTOR_X, cas_y2 + 1.0)
box("Metal1", m4["gates"][-1].right, cas_y1, rcas[0].right, cas_y2)
box("Metal1", rcas[0].left, cas_y1, rcas[0].right, rcas[0].top)

# detector bias switch with its inverter and pull-down
mpd = mos("xmpd", SWITCH_X, SWITCH_Y)
mi2 = mos("xmi2", SWITCH_X + 2.0, SWITCH_Y)
mbs = mos("xmbs", SWITCH_X, SWITCH_Y + 2.5)
mi1 = mos("xmi1", SWITCH_X + 2.0, SWITCH_Y + 2.5)
box("NWell", SWITCH_X - 0.4, SWITCH_Y + 2.1, SWITCH_X + 3.4, SWITCH_Y + 6.1)
place("ntap1", {"w": "1u", "l": "1u"}, SWITCH_X + 1.0, SWITCH_Y + 4.8)
place("ptap1", {"w": "3u", "l": "0.5u"}, SWITCH_X, SWITCH_Y - 1.1)
box("Metal1", SWITCH_X, SWITCH_Y - 1.05, plate_x1 - 0.2, SWITCH_Y - 0.65)
for stripe in (mpd["stripes"][1], mi2["stripes"][0]):
    box("Metal1", stripe.left, SWITCH_Y - 1.05, stripe.right, stripe.bottom)

# stacked gates joined in poly
for lower, upper in ((mi2, mi1), (mpd, mbs)):
    gate = lower["gates"][0]
    box("GatPoly", gate.left, gate.top - 0.05, gate.right, upper["gates"][0].bottom + 0.05)

# det_en contact
enable_y = mi2["active"].top + 0.8
box("GatPoly", SWITCH_X + 1.55, enable_y - 0.15, mi2["gates"][0].right, enable_y + 0.15)
box("Cont", SWITCH_X + 1.67, enable_y - 0.08, SWITCH_X + 1.83, enable_y + 0.08)
box("Metal1", SWITCH_X + 1.55, enable_y - 0.2, SWITCH_X + 1.95, enable_y + 0.2)

# denb to the switch and pull-down gates
denb_y = enable_y + 0.6
box("Metal1", mi2["stripes"][1].left, mi2["stripes"][1].top, mi2["stripes"][1].right, mi1["stripes"][1].bottom)
box("GatPoly", mpd["gates"][0].left, denb_y - 0.15, SWITCH_X + 0.85, denb_y + 0.15)
box("Cont", SWITCH_X + 0.62, denb_y - 0.08, SWITCH_X + 0.78, denb_y + 0.08)
box("Metal1", SWITCH_X + 0.57, denb_y - 0.15, mi2["stripes"][1].right, denb_y + 0.15)

# vdd bar over the pMOS row, to Rcas and the well tie
vdd_y = mbs["active"].top + 0.5
box("Metal1", rcas[-1].left, vdd_y, mi1["stripes"][0].right + 0.2, vdd_y + 0.3)
box("Metal1", rcas[-1].left, rcas[-1].bottom, rcas[-1].right, vdd_y + 0.3)
box("Metal1", mbs["stripes"][1].left, mbs["stripes"][1].top, mbs["stripes"][1].right, vdd_y)
box("Metal1", mi1["stripes"][0].left, mi1["stripes"][0].top, mi1["stripes"][0].right, vdd_y)
box("Metal1", SWITCH_X + 1.2, vdd_y, SWITCH_X + 1.8, SWITCH_Y + 4.9)

# Rbd from the switch down to vbdet and the pull-down
rbd = resistor("xrbd", RESISTOR_X + 1.4, M1_ROW_Y0_UM + 2.5)
switch_x, switch_y = center(mbs["stripes"][0])
via1(switch_x, switch_y)
via1(*center(rbd[-1]))
box("Metal2", center(rbd[-1])[0] - 0.15, switch_y - 0.15, switch_x, switch_y + 0.15)
box("Metal2", center(rbd[-1])[0] - 0.15, switch_y - 0.15, center(rbd[-1])[0] + 0.15, center(rbd[-1])[1])
pull_x, pull_y = center(mpd["stripes"][0])
via1(pull_x, pull_y)
via1(*center(rbd[0]))
box("Metal2", pull_x - 0.15, center(rbd[0])[1] - 0.15, pull_x + 0.15, pull_y)
box("Metal2", center(rbd[0])[0], center(rbd[0])[1] - 0.15, pull_x + 0.15, center(rbd[0])[1] + 0.15)

# ports
port("iref", "Metal1", rin[-1].left, rin[-1].bottom, rin[-1].right, rin[-1].top)
port("vg", "Metal1", vg_end.left, vg_end.bottom, vg_end.right, vg_end.top)
port("vbmon", "Metal1", 0.3, bar_y1, 0.62, bar_y2)
port("vcas", "Metal1", rcas[0].left, rcas[0].bottom, rcas[0].right, rcas[0].top)
port("vbdet", "Metal2", pull_x - 0.15, center(rbd[0])[1] - 0.15, pull_x + 0.15, center(rbd[0])[1] + 0.15)
port("det_en", "Metal1", SWITCH_X + 1.55, enable_y - 0.2, SWITCH_X + 1.95, enable_y + 0.2)
port("vdd", "Metal1", rcas[-1].left, vdd_y, rcas[-1].right, vdd_y + 0.3)
port("vss", "Metal1", 0.3, RAIL_Y, 0.7, RAIL_Y + 0.4)

layout.write(out)  # noqa: F821
report(layout, top)
