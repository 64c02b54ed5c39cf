import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = devices(os.path.join(ROOT, "design", "lna_det.spice"), "lna_det")

# column a: follower, matched pair and Cd, from the bottom up
MF_X, MF_Y = 0.6, 2.0
MS_GAP = 0.62         # active to active between Mf and Ms
ROW_X, ROW_Y = 0.6, 21.0
ROW_PITCH = 1.5       # one unit finger a cell, separate actives
ROW_TIE_GAP = 1.2     # row active to the centre of its tie strip
CD_GAP = 2.4          # row active top to Cd's MIM

# columns b, c and d: Rb, then RL under Rf, then the two filter caps on one vss plate
RB_X, RB_Y = 8.4, 1.6
RES_X = 9.9
RES_GAP = 1.82        # RL's body end to Rf's, keeps their implant frames 0.6 apart
RES_HEAD = 0.28       # an rhigh's contact head sits this far outside its body
CAP_X, CAP_Y = 13.6, 0.6
CAP_GAP = 2.2

# routing columns (M3) and rails
VSS_X = 0.3
VBDET_X = 8.0
DF_X = 9.4
STACK_X = 11.8        # Cdd and Cf top plates come down here, 0.85 from the wide vss plate
RAIL_Y = 0.45
TIE_H = 0.5
DET_EN_Y = 14.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopMetal1": (126, 0),
}
PIN_NUMBER = {"Metal2": 10, "TopMetal1": 126}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_det")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell, cell.dbbox().moved(x, y)


def shapes_of(cell, name, x, y):
    index = layout.find_layer(*LAYERS[name])
    return sorted((s.dbbox().moved(x, y) for s in cell.shapes(index).each()), key=lambda b: (b.left, b.bottom))


def mos(name, x, y, width=None, fingers=None):
    """A transistor of the schematic at (x, y); stripes and gates as x centres, active as a box."""
    params = SIZES[name]["params"]
    fingers = fingers or int(params.get("ng", "1"))
    width = width or um(params["w"])
    cell, _ = place("nmos", {"w": f"{width:.4g}u", "l": params["l"], "ng": str(fingers)}, x, y)
    stripes = sorted({round(b.center().x, 3) for b in shapes_of(cell, "Metal1", x, y)})
    gates = sorted({round(b.center().x, 3) for b in shapes_of(cell, "GatPoly", x, y)})
    active = max(shapes_of(cell, "Activ", x, y), key=lambda b: b.area())
    return {"stripes": stripes, "gates": gates, "active": active, "gate_w": um(params["l"])}


def resistor(name, x, y):
    params = SIZES[name]["params"]
    cell, _ = place(SIZES[name]["model"], {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y)
    ends = sorted(shapes_of(cell, "Metal1", x, y), key=lambda b: b.bottom)
    low, high = ends[0], ends[-1]
    body = db.DBox(x, y, x + um(params["w"]), y + um(params["l"]))
    # the PCell draws these too, but Magic's extraction needs them in the top cell
    box("EXTBlock", body.left - 0.2, body.bottom, body.right + 0.2, body.top)
    if SIZES[name]["model"] == "rhigh":
        box("nSD", body.left - 0.18, body.bottom, body.right + 0.18, body.top)
    return {"low": low, "high": high, "body": body}


def cmim(name, x, y):
    params = SIZES[name]["params"]
    place("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    return db.DBox(x, y, x + um(params["w"]), y + um(params["l"]))


def stack(top_layer, x, y):
    _, frame = place("via_stack", {"b_layer": "Metal1", "t_layer": top_layer, "vn_columns": 2,
                                      "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}, x, y)
    return frame


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def gate_strap(device, y_pad):
    """Poly bar over the upper gate ends with a contact on every finger; returns the Metal1 bar's y centre."""
    half = device["gate_w"] / 2
    box("GatPoly", device["gates"][0] - half, device["active"].top + 0.1, device["gates"][-1] + half, y_pad + 0.22)
    for gate in device["gates"]:
        gate_contact(gate, y_pad)
    box("Metal1", device["gates"][0] - 0.13, y_pad - 0.13, device["gates"][-1] + 0.13, y_pad + 0.13)
    return y_pad


def hline(name, x1, x2, y, width=0.3):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, metal, x1, y1, x2, y2):
    number = PIN_NUMBER[metal]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# follower Mf and its sink Ms
mf = mos("xmf", MF_X, MF_Y)
ms_x = mf["active"].right + MS_GAP
ms = mos("xms", ms_x, MF_Y)
vdd_y = MF_Y + 0.47
vdet_y = MF_Y + 1.15
for k, x in enumerate(mf["stripes"]):
    via1(x, vdet_y if k % 2 == 0 else vdd_y)
via1(ms["stripes"][1], vdet_y)
for x in (ms["stripes"][0], ms["stripes"][-1]):
    box("Metal1", x - 0.08, RAIL_Y, x + 0.08, MF_Y)
mf_gate_y = gate_strap(mf, mf["active"].top + 0.4)
ms_gate_y = gate_strap(ms, ms["active"].top + 0.36)

# substrate tie strip under column a
tie_left, tie_right = MF_X - 0.2, ms["active"].right + 0.2
place("ptap1", {"w": f"{tie_right - tie_left:.3f}u", "l": f"{TIE_H:.3f}u"}, tie_left, RAIL_Y - TIE_H / 2)
for x in (tie_left + 0.5, (tie_left + tie_right) / 2, tie_right - 0.5):
    via1(x, RAIL_Y)

# matched row: Md's fingers on either side of Mbd, a dummy at each end, one finger a cell
md_fingers = int(SIZES["xmd"]["params"].get("ng", "1"))
mbd_fingers = int(SIZES["xmbd"]["params"].get("ng", "1"))
md_finger = um(SIZES["xmd"]["params"]["w"]) / md_fingers
unit = um(SIZES["xmbd"]["params"]["w"]) / mbd_fingers
half = md_fingers // 2
roles = ["dummy"] + ["md"] * half + ["mbd"] * mbd_fingers + ["md"] * (md_fingers - half) + ["dummy"]
row = []
for i, role in enumerate(roles):
    name = "xmd" if role == "md" else "xmbd"
    width = md_finger if role == "md" else unit
    cell = mos(name, ROW_X + i * ROW_PITCH, ROW_Y, width=width, fingers=1)
    cell["role"] = role
    row.append(cell)
row_top = max(c["active"].top for c in row)
row_vss_y = ROW_Y + 0.2
row_dd_y = ROW_Y + 0.75
row_top_pad = row_top + 0.4
row_low_pad = ROW_Y - 0.4
for cell in row:
    source, drain = cell["stripes"]
    gate = cell["gates"][0]
    via1(source, row_vss_y)
    if cell["role"] == "md":
        box("GatPoly", gate - 0.15, cell["active"].top, gate + 0.15, row_top_pad + 0.15)
        gate_contact(gate, row_top_pad)
        via1(drain, row_dd_y)
        continue
    box("GatPoly", gate - 0.15, row_low_pad - 0.15, gate + 0.15, ROW_Y)
    gate_contact(gate, row_low_pad)
    if cell["role"] == "mbd":
        box("Metal1", gate - 0.13, row_low_pad - 0.13, drain + 0.08, row_low_pad + 0.13)
        box("Metal1", drain - 0.08, row_low_pad, drain + 0.08, ROW_Y)
        via1((gate + drain) / 2 + 0.05, row_low_pad)
    else:
        # dummies: every terminal on vss, their sources reach the tie strip below
        via1(drain, row_vss_y)
        box("Metal1", source - 0.08, row_low_pad - 0.13, gate + 0.13, row_low_pad + 0.13)
        box("Metal1", source - 0.08, ROW_Y - ROW_TIE_GAP, source + 0.08, ROW_Y)
md_gates = [c["gates"][0] for c in row if c["role"] == "md"]
md_drains = [c["stripes"][1] for c in row if c["role"] == "md"]
box("Metal1", md_gates[0] - 0.13, row_top_pad - 0.13, md_gates[-1] + 0.13, row_top_pad + 0.13)
row_right = row[-1]["active"].right
place("ptap1", {"w": f"{row_right - ROW_X + 0.4:.3f}u", "l": f"{TIE_H:.3f}u"},
      ROW_X - 0.2, ROW_Y - ROW_TIE_GAP - TIE_H / 2)
hline("Metal2", VSS_X - 0.15, row_right, row_vss_y)

# Cd, with the tank port on its top plate
cd = cmim("xcd", ROW_X + 0.3, row_top + CD_GAP)
label("in", "TopMetal1", cd.left + 0.6, cd.bottom + 0.6, cd.right - 0.6, cd.top - 0.6)

# gd: Cd's bottom plate down to the Md gates, and across to Rb
gd_x = (md_gates[0] + md_gates[-1]) / 2
gd_stack = stack("Metal5", gd_x, row_top_pad + 0.5)
box("Metal1", gd_x - 0.35, row_top_pad, gd_x + 0.35, gd_stack.bottom + 0.05)
box("Metal5", gd_stack.left, gd_stack.bottom, gd_stack.right, cd.bottom - 0.5)

# Rb from gd down to vbdet
rb = resistor("xrb", RB_X, RB_Y)
rb_top = rb["high"].center()
top_stack = stack("Metal5", VBDET_X, rb_top.y)
box("Metal1", top_stack.right - 0.1, rb["high"].bottom, rb["high"].right, rb["high"].top)
box("Metal5", cd.right, cd.top, top_stack.right, top_stack.top)

# vbdet: Rb's low end, Ms gate and the bias diode on one M3 column
rb_low = rb["low"].center()
low_stack = stack("Metal3", VBDET_X, rb_low.y)
box("Metal1", low_stack.right - 0.1, rb["low"].bottom, rb["low"].right, rb["low"].top)
ms_stack = stack("Metal3", VBDET_X, ms_gate_y)
box("Metal1", ms["gates"][0], ms_gate_y - 0.13, ms_stack.left + 0.1, ms_gate_y + 0.13)
mbd_gates = [c["gates"][0] for c in row if c["role"] == "mbd"]
hline("Metal2", mbd_gates[0], VBDET_X + 0.15, row_low_pad)
via2(VBDET_X, row_low_pad)
vline("Metal3", VBDET_X, rb_low.y, row_low_pad + 0.15)
label("vbdet", "Metal2", low_stack.left + 0.05, low_stack.bottom + 0.05, low_stack.right - 0.05, low_stack.top - 0.05)

# RL from vdd up to dd, Rf from dd up to df
rl = resistor("xrl", RES_X, vdd_y + RES_HEAD)
rf = resistor("xrf", RES_X, rl["body"].top + RES_GAP)
box("Metal1", rl["high"].left, rl["high"].bottom, rl["high"].right, rf["low"].top)

# filter caps on one vss plate
cdd = cmim("xcdd", CAP_X, CAP_Y)
cf = cmim("xcf", CAP_X, cdd.top + CAP_GAP)
box("Metal5", cdd.left - 0.6, cdd.top, cdd.right + 0.6, cf.bottom)

# dd: Cdd's top plate, RL and Rf, and the Md drains
dd_y = (rl["high"].top + rf["low"].bottom) / 2
dd_stack = stack("TopMetal1", STACK_X, dd_y)
box("Metal1", rl["high"].left, dd_y - 0.25, dd_stack.left + 1.0, dd_y + 0.25)
box("TopMetal1", dd_stack.right - 0.5, dd_y - 0.82, cdd.left + 1.0, dd_y + 0.82)
vline("Metal3", STACK_X, dd_y, row_dd_y + 0.15)
via2(STACK_X, row_dd_y)
hline("Metal2", md_drains[0] - 0.15, STACK_X + 0.15, row_dd_y)

# df: Rf's top, Cf's top plate and the Mf gates
df_y = rf["high"].center().y
df_stack = stack("TopMetal1", STACK_X, df_y)
box("Metal1", rf["high"].left, rf["high"].bottom, df_stack.left + 1.0, rf["high"].top)
box("TopMetal1", df_stack.right - 0.5, df_y - 0.82, cf.left + 1.0, df_y + 0.82)
stack("Metal3", DF_X, df_y)
box("Metal1", DF_X, rf["high"].bottom, rf["high"].left + 0.1, rf["high"].top)
vline("Metal3", DF_X, mf_gate_y, df_y)
via2(DF_X, mf_gate_y)
mf_via_x = mf["gates"][-1] + 0.1
via1(mf_via_x, mf_gate_y)
hline("Metal2", mf_via_x - 0.15, DF_X + 0.15, mf_gate_y)

# vdd and vdet buses out to the left edge
hline("Metal2", 0.0, rl["low"].center().x + 0.15, vdd_y)
via1(rl["low"].center().x, vdd_y)
hline("Metal2", 0.0, ms["stripes"][1] + 0.15, vdet_y)
label("vdd", "Metal2", 0.0, vdd_y - 0.15, 0.5, vdd_y + 0.15)
label("vdet", "Metal2", 0.0, vdet_y - 0.15, 0.5, vdet_y + 0.15)

# vss: bottom rail, the row's bus and the caps' plate
hline("Metal2", VSS_X - 0.15, STACK_X + 0.6, RAIL_Y, width=0.6)
vline("Metal3", VSS_X, RAIL_Y, row_vss_y)
via2(VSS_X, RAIL_Y)
via2(VSS_X, row_vss_y)
plate_stack = stack("Metal5", STACK_X + 0.6, RAIL_Y)
box("Metal5", plate_stack.left, plate_stack.bottom, cdd.left, plate_stack.top)
label("vss", "Metal2", VSS_X - 0.15, RAIL_Y - 0.3, VSS_X + 0.5, RAIL_Y + 0.3)

# det_en has no device here
hline("Metal2", 0.0, 1.0, DET_EN_Y)
label("det_en", "Metal2", 0.0, DET_EN_Y - 0.15, 1.0, DET_EN_Y + 0.15)

layout.write(out)
report(layout, top)
