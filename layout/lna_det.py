import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.primitives import Drawing  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = devices(os.path.join(ROOT, "design", "lna_det.spice"), "lna_det")

# column a: follower and its sink at the bottom, the matched row above them, Cd and Cg above the row
MF_X, MF_Y = 0.6, 2.0
MS_GAP = 0.62         # active to active between Mf and Ms
ROW_X, ROW_Y = 0.6, 12.0
ROW_PITCH = 1.5       # one unit finger a cell, separate actives
ROW_TIE_GAP = 1.2     # row active to the centre of its tie strip
CD_GAP = 2.4          # row active top to Cd's MIM
CAP_GAP = 2.2         # MIM to MIM

# columns b, c and d right of column a: Rb with the vbdet bus, RL and Rf, then the filter caps
COLUMN_GAP = 0.8
RB_RISE = 4.0         # Rb's body starts this far above the row's top, beside Cg
RES_GAP = 1.82        # one rhigh body end to the next, keeps their implant frames 0.6 apart
RES_HEAD = 0.28       # an rhigh's contact head sits this far outside its body

# routing columns (M3) and rails
VSS_X = 0.3
RAIL_Y = 0.45
TIE_H = 0.5
VIA2_PAD = 0.3        # Metal2 and Metal3 round a Via2, as wide as the lines
VSS_TOP_Y = 2.6       # Cg's top plate comes down to the vss column this far above its MIM

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_det")
draw = Drawing(layout, top)


def mos(name, x, y, width=None, fingers=None):
    """A transistor of the schematic at (x, y); stripes and gates as x centres, active as a box."""
    params = SIZES[name]["params"]
    fingers = fingers or int(params.get("ng", "1"))
    width = width or um(params["w"])
    cell, trans = draw.place("nmos", {"w": f"{width:.4g}u", "l": params["l"], "ng": str(fingers)}, x, y)
    stripes = sorted({round(b.center().x, 3) for b in draw.shapes(cell, trans, "Metal1")})
    gates = sorted({round(b.center().x, 3) for b in draw.shapes(cell, trans, "GatPoly")})
    active = max(draw.shapes(cell, trans, "Activ"), key=lambda b: b.area())
    return {"stripes": stripes, "gates": gates, "active": active, "gate_w": um(params["l"])}


def resistor(name, x, y):
    params = SIZES[name]["params"]
    cell, trans = draw.place(SIZES[name]["model"], {"w": params["w"], "l": params["l"], "b": params["b"]}, x, y)
    ends = sorted(draw.shapes(cell, trans, "Metal1"), key=lambda b: b.bottom)
    low, high = ends[0], ends[-1]
    body = db.DBox(x, y, x + um(params["w"]), y + um(params["l"]))
    # the PCell draws these too, but Magic's extraction needs them in the top cell
    draw.box("EXTBlock", body.left - 0.2, body.bottom, body.right + 0.2, body.top)
    if SIZES[name]["model"] == "rhigh":
        draw.box("nSD", body.left - 0.18, body.bottom, body.right + 0.18, body.top)
    return {"low": low, "high": high, "body": body}


def cmim(name, x, y):
    params = SIZES[name]["params"]
    draw.place("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    return db.DBox(x, y, x + um(params["w"]), y + um(params["l"]))


def gate_contact(x, y):
    draw.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    draw.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    draw.box("Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def gate_strap(device, y_pad):
    """Poly bar over the upper gate ends with a contact on every finger; returns the Metal1 bar's y centre."""
    half = device["gate_w"] / 2
    draw.box("GatPoly", device["gates"][0] - half, device["active"].top + 0.1, device["gates"][-1] + half, y_pad + 0.22)
    for gate in device["gates"]:
        gate_contact(gate, y_pad)
    draw.box("Metal1", device["gates"][0] - 0.13, y_pad - 0.13, device["gates"][-1] + 0.13, y_pad + 0.13)
    return y_pad


# follower Mf and its sink Ms, then Md's source switch
mf = mos("xmf", MF_X, MF_Y)
ms_x = mf["active"].right + MS_GAP
ms = mos("xms", ms_x, MF_Y)
msw = mos("xmsw", ms["active"].right + MS_GAP, MF_Y)
vdd_y = MF_Y + 0.47
vdet_y = MF_Y + 1.15
for k, x in enumerate(mf["stripes"]):
    draw.via("Via1", x, vdet_y if k % 2 == 0 else vdd_y)
draw.via("Via1", ms["stripes"][1], vdet_y)
for x in (ms["stripes"][0], ms["stripes"][-1]):
    draw.box("Metal1", x - 0.08, RAIL_Y, x + 0.08, MF_Y)
mf_gate_y = gate_strap(mf, mf["active"].top + 0.4)
ms_gate_y = gate_strap(ms, ms["active"].top + 0.36)
msw_gate_y = gate_strap(msw, ms_gate_y)
draw.box("Metal1", ms["gates"][-1], ms_gate_y - 0.13, msw["gates"][0], ms_gate_y + 0.13)
for x in (msw["stripes"][0], msw["stripes"][-1]):
    draw.box("Metal1", x - 0.08, RAIL_Y, x + 0.08, MF_Y)

# substrate tie strip under the follower
tie_left, tie_right = MF_X - 0.2, msw["active"].right + 0.2
draw.place("ptap1", {"w": f"{tie_right - tie_left:.3f}u", "l": f"{TIE_H:.3f}u"}, tie_left, RAIL_Y - TIE_H / 2)
for x in (tie_left + 0.5, (tie_left + tie_right) / 2, tie_right - 0.5):
    draw.via("Via1", x, RAIL_Y)

# matched row: each half holds half of Md's and Mbd's units, mirrored about the centre, a dummy at each end
md_fingers = int(SIZES["xmd"]["params"].get("ng", "1"))
mbd_fingers = int(SIZES["xmbd"]["params"].get("ng", "1"))
unit = um(SIZES["xmbd"]["params"]["w"]) / mbd_fingers
assert abs(um(SIZES["xmd"]["params"]["w"]) / md_fingers - unit) < 1e-6, "Md and Mbd need one unit width"
assert md_fingers % 2 == 0 and mbd_fingers % md_fingers == 0, "the row wants even Md units and a whole ratio"
group = ["mbd"] * (mbd_fingers // md_fingers // 2) + ["md"] + ["mbd"] * (mbd_fingers // md_fingers // 2)
half = group * (md_fingers // 2)
roles = ["dummy"] + half + half[::-1] + ["dummy"]
row = []
for i, role in enumerate(roles):
    cell = mos("xmd" if role == "md" else "xmbd", ROW_X + i * ROW_PITCH, ROW_Y, width=unit, fingers=1)
    cell["role"] = role
    row.append(cell)
row_top = max(c["active"].top for c in row)
row_vss_y = ROW_Y + 0.2
row_dd_y = ROW_Y + 0.75
row_ds_y = ROW_Y + 1.3
row_top_pad = row_top + 0.4
row_low_pad = ROW_Y - 0.4
for cell in row:
    source, drain = cell["stripes"]
    gate = cell["gates"][0]
    if cell["role"] == "md":
        draw.via("Via1", source, row_ds_y)
        draw.box("GatPoly", gate - 0.15, cell["active"].top, gate + 0.15, row_top_pad + 0.15)
        gate_contact(gate, row_top_pad)
        draw.via("Via1", drain, row_dd_y)
        continue
    draw.via("Via1", source, row_vss_y)
    draw.box("GatPoly", gate - 0.15, row_low_pad - 0.15, gate + 0.15, ROW_Y)
    gate_contact(gate, row_low_pad)
    if cell["role"] == "mbd":
        draw.box("Metal1", gate - 0.13, row_low_pad - 0.13, drain + 0.08, row_low_pad + 0.13)
        draw.box("Metal1", drain - 0.08, row_low_pad, drain + 0.08, ROW_Y)
        draw.via("Via1", (gate + drain) / 2 + 0.05, row_low_pad)
    else:
        # dummies: every terminal on vss, their sources reach the tie strip below
        draw.via("Via1", drain, row_vss_y)
        draw.box("Metal1", source - 0.08, row_low_pad - 0.13, gate + 0.13, row_low_pad + 0.13)
        draw.box("Metal1", source - 0.08, ROW_Y - ROW_TIE_GAP, source + 0.08, ROW_Y)
md_gates = [c["gates"][0] for c in row if c["role"] == "md"]
md_drains = [c["stripes"][1] for c in row if c["role"] == "md"]
md_sources = [c["stripes"][0] for c in row if c["role"] == "md"]
mbd_gates = [c["gates"][0] for c in row if c["role"] == "mbd"]
draw.box("Metal1", md_gates[0] - 0.13, row_top_pad - 0.13, md_gates[-1] + 0.13, row_top_pad + 0.13)
row_right = row[-1]["active"].right
draw.place("ptap1", {"w": f"{row_right - ROW_X + 0.4:.3f}u", "l": f"{TIE_H:.3f}u"},
           ROW_X - 0.2, ROW_Y - ROW_TIE_GAP - TIE_H / 2)
draw.hline("Metal2", VSS_X - 0.15, row_right, row_vss_y)

# ds: Md's sources down an M3 column to its switch under the row
ds_x = msw["stripes"][1]
ds_low_y = MF_Y + 1.8
draw.hline("Metal2", min(md_sources[0], ds_x) - 0.15, max(md_sources[-1], ds_x) + 0.15, row_ds_y)
draw.via("Via1", ds_x, ds_low_y)
draw.via("Via2", ds_x, ds_low_y, pad=VIA2_PAD)
draw.box("Metal2", ds_x - 0.15, ds_low_y - 0.25, ds_x + 0.15, ds_low_y + 0.25)   # the pad's area over 0.144 um2
draw.via("Via2", ds_x, row_ds_y, pad=VIA2_PAD)
draw.vline("Metal3", ds_x, ds_low_y, row_ds_y)

# Cd with the tank port on its top plate, Cg beside it; their bottom plates are gd
cd = cmim("xcd", ROW_X + 0.3, row_top + CD_GAP)
draw.label("in", "TopMetal1", cd.left + 0.6, cd.bottom + 0.6, cd.right - 0.6, cd.top - 0.6)
cg = cmim("xcg", cd.right + CAP_GAP, cd.bottom)
draw.box("Metal5", cd.right, cd.bottom, cg.left, cd.top)

# gd: the bottom plates down to the Md gates
gd_x = (md_gates[0] + md_gates[-1]) / 2
gd_stack = draw.via_stack("Metal5", gd_x, row_top_pad + 0.5)
draw.box("Metal1", gd_x - 0.35, row_top_pad, gd_x + 0.35, gd_stack.bottom + 0.05)
draw.box("Metal5", gd_stack.left, gd_stack.bottom, gd_stack.right, cg.bottom)

# Cg's top plate to vss: over Cd to the left edge, then down the vss column
vss_top_y = cg.top - VSS_TOP_Y
vss_stack = draw.via_stack("TopMetal1", VSS_X + 1.2, vss_top_y)
draw.box("TopMetal1", vss_stack.left, vss_top_y - 0.9, cg.left + 1.0, vss_top_y + 0.9)

# columns right of column a
column_x = max(msw["active"].right, row_right, cg.right + 0.6) + COLUMN_GAP
vbdet_x = column_x + 0.3
rb_x = column_x + 0.7
df_x = column_x + 1.7
res_x = column_x + 2.2
stack_x = column_x + 4.1
cap_x = column_x + 5.9

# Rb from gd down to vbdet, its top beside Cg
rb = resistor("xrb", rb_x, row_top + RB_RISE)
rb_top = rb["high"].center()
top_stack = draw.via_stack("Metal5", vbdet_x, rb_top.y)
draw.box("Metal1", top_stack.right - 0.1, rb["high"].bottom, rb["high"].right, rb["high"].top)
draw.box("Metal5", cg.right, rb_top.y - 0.6, top_stack.right, rb_top.y + 0.6)

# vbdet: Rb's low end and the bias units on one M3 column
rb_low = rb["low"].center()
low_stack = draw.via_stack("Metal3", vbdet_x, rb_low.y)
draw.box("Metal1", low_stack.right - 0.1, rb["low"].bottom, rb["low"].right, rb["low"].top)
draw.hline("Metal2", mbd_gates[0], vbdet_x + 0.15, row_low_pad)
draw.via("Via2", vbdet_x, row_low_pad, pad=VIA2_PAD)
draw.vline("Metal3", vbdet_x, row_low_pad - 0.15, rb_low.y)
draw.label("vbdet", "Metal2", low_stack.left + 0.05, low_stack.bottom + 0.05, low_stack.right - 0.05,
           low_stack.top - 0.05)

# RL's two bars from vdd up to dd, Rf from dd up to df
rl1 = resistor("xrl1", res_x, vdd_y + RES_HEAD)
rl2 = resistor("xrl2", res_x, rl1["body"].top + RES_GAP)
rf = resistor("xrf", res_x, rl2["body"].top + RES_GAP)
draw.box("Metal1", rl1["high"].left, rl1["high"].bottom, rl1["high"].right, rl2["low"].top)
draw.box("Metal1", rl2["high"].left, rl2["high"].bottom, rl2["high"].right, rf["low"].top)

# filter caps beside their nodes, bottom plates on one vss strip
dd_y = (rl2["high"].top + rf["low"].bottom) / 2
df_y = rf["high"].center().y
cdd_size = um(SIZES["xcdd"]["params"]["l"])
cf_size = um(SIZES["xcf"]["params"]["l"])
cf = cmim("xcf", cap_x, df_y - cf_size / 2)
cdd = cmim("xcdd", cap_x, min(dd_y - cdd_size / 2, cf.bottom - CAP_GAP - cdd_size))
strip_x = max(cdd.right, cf.right) + 0.6
draw.box("Metal5", strip_x - 0.1, RAIL_Y - 0.3, strip_x + 1.0, cf.top + 0.6)
draw.box("Metal5", cdd.right, cdd.bottom, strip_x, cdd.top)

# dd: Cdd's top plate, the RL and Rf ends, and the Md drains
dd_stack = draw.via_stack("TopMetal1", stack_x, dd_y)
draw.box("Metal1", rl2["high"].left, dd_y - 0.25, dd_stack.left + 1.0, dd_y + 0.25)
draw.box("TopMetal1", dd_stack.right - 0.5, dd_y - 0.82, cdd.left + 1.0, dd_y + 0.82)
draw.box("TopMetal1", cdd.left + 0.2, dd_y - 0.82, cdd.left + 1.0, cdd.center().y + 0.82)
draw.vline("Metal3", stack_x, row_dd_y - 0.15, dd_y)
draw.via("Via2", stack_x, row_dd_y, pad=VIA2_PAD)
draw.hline("Metal2", md_drains[0] - 0.15, stack_x + 0.15, row_dd_y)

# df: Rf's top, Cf's top plate and the Mf gates
df_stack = draw.via_stack("TopMetal1", stack_x, df_y)
draw.box("Metal1", rf["high"].left, rf["high"].bottom, df_stack.left + 1.0, rf["high"].top)
draw.box("TopMetal1", df_stack.right - 0.5, df_y - 0.82, cf.left + 1.0, df_y + 0.82)
draw.via_stack("Metal3", df_x, df_y)
draw.box("Metal1", df_x, rf["high"].bottom, rf["high"].left + 0.1, rf["high"].top)
draw.vline("Metal3", df_x, mf_gate_y, df_y)
draw.via("Via2", df_x, mf_gate_y, pad=VIA2_PAD)
mf_via_x = mf["gates"][-1] + 0.1
draw.via("Via1", mf_via_x, mf_gate_y)
draw.hline("Metal2", mf_via_x - 0.15, df_x + 0.15, mf_gate_y)

# vdd and vdet buses out to the left edge
draw.hline("Metal2", 0.0, rl1["low"].center().x + 0.15, vdd_y)
draw.via("Via1", rl1["low"].center().x, vdd_y)
draw.hline("Metal2", 0.0, ms["stripes"][1] + 0.15, vdet_y)
draw.label("vdd", "Metal2", 0.0, vdd_y - 0.15, 0.5, vdd_y + 0.15)
draw.label("vdet", "Metal2", 0.0, vdet_y - 0.15, 0.5, vdet_y + 0.15)

# det_en: Ms's gate out to the left edge
ms_via_x = ms["gates"][0]
draw.via("Via1", ms_via_x, ms_gate_y)
draw.hline("Metal2", 0.0, ms_via_x + 0.15, ms_gate_y)
draw.label("det_en", "Metal2", 0.0, ms_gate_y - 0.15, 0.5, ms_gate_y + 0.15)

# vss: bottom rail, the row's bus, Cg's top plate and the caps' strip
draw.hline("Metal2", VSS_X - 0.15, strip_x + 0.6, RAIL_Y, width=0.6)
draw.vline("Metal3", VSS_X, RAIL_Y, vss_top_y)
draw.hline("Metal3", VSS_X - 0.15, vss_stack.center().x, vss_top_y)
draw.via("Via2", VSS_X, RAIL_Y, pad=VIA2_PAD)
draw.via("Via2", VSS_X, row_vss_y, pad=VIA2_PAD)
draw.via_stack("Metal5", strip_x + 0.45, RAIL_Y)
draw.label("vss", "Metal2", VSS_X - 0.15, RAIL_Y - 0.3, VSS_X + 0.5, RAIL_Y + 0.3)

layout.write(out)
report(layout, top)
