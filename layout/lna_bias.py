import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.floorplan import FINGER_L_UM, FINGER_W_UM, M1_ROW_Y0_UM  # noqa: E402
from layout.primitives import Drawing  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

SIZES = devices(os.path.join(ROOT, "design", "lna_bias.spice"), "lna_bias")

# mirror, in line with M1's row in lna_core
ROW_X0 = 1.2         # M3 row's active, inside the mirror's tie ring
DUMMIES = 2          # shorted fingers each side of M3, so its two fingers see M1's neighbours
GATE_GAP = 0.22      # active edge to a gate strap, poly to active 0.07 and contact to active 0.14
STRAP_H = 0.30       # gate strap height, a contact with 0.07 of poly around it
RAIL_Y = 8.45        # vss rail on the ring's lower side, under M3's row
VBMON_X = 1.04       # vbmon bar from M3's gates up to Rin, 0.24 inside the ring's wide Metal1
RIN_X = 1.4          # Rin's implant and EXTBlock frames 0.31 clear of the ring's pSD
PULL_GAP = 0.68      # M4's active to the vbmon pull-down
RING_X = 0.3         # left side of both tie rings
TIE_W = 0.5          # tie ring strip
RESISTOR_CLEAR = 0.95        # a resistor's body end to a ring's active, its EXTBlock 0.31 from the ring's pSD

# passives
CAP_X, CAP_Y = 13.1, 2.6     # Cbm's MIM corner, its Metal5 plate reaching 0.6 further
RISO_Y = 0.9         # Riso along the bottom, so vg leaves at the lower left
RCR_GAP = 1.64       # Rcas to Rcr, body to body

# logic, pMOS row over the vdd tap and nMOS row under the vss strip
LOGIC_OVER_CAP = 0.8  # Cbm's plate to the logic's ring
NTAP_GAP = 1.3       # ring's lower edge to the n-well tap, the tap's buried layer 0.5 from the ring
PROW_GAP = 2.7       # ring's lower edge to the pMOS row
TRACK_GAP = 0.35     # tallest pMOS to the first track
TRACK_PITCH = 0.6
NROW_GAP = 0.55      # last track to the nMOS row
COLUMN_X0 = 1.5
COLUMN_GAP = 0.79    # active to active between columns
PAD_W = 0.32         # gate pad, 0.3 high and over Metal1's least area
BRIDGE_H = 0.2
RBD_GAP = 1.3        # last column's active to Rbd's body, clear of the n-well
VIA2_PAD = 0.4       # Metal2 and Metal3 round a Via2, each over the 0.144 um2 least area alone

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_bias")
draw = Drawing(layout, top)


def mos(name, x, y, fingers=None):
    """A transistor of the schematic, its active's lower left at (x, y); fingers > ng draws M3 inside its dummies."""
    params = SIZES[name]["params"]
    ng = int(params["ng"])
    finger_w = um(params["w"]) / ng
    fingers = fingers or ng
    kind = "pmos" if "pmos" in SIZES[name]["model"] else "nmos"
    cell, trans = draw.place(kind, {"w": f"{finger_w * fingers:.3f}u", "l": params["l"], "ng": str(fingers)}, x, y)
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
        draw.box("Activ", *side)
        draw.box("Substrate", *side)
        draw.box("Metal1", *side)
        draw.box("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)

    # contacts stop short of the corners, where the two sides' rows would crowd
    for horizontal, (a1, b1, a2, b2) in zip((True, True, False, False), sides):
        start, end = (a1, a2) if horizontal else (b1 + TIE_W, b2 - TIE_W)
        middle = (b1 + b2) / 2 if horizontal else (a1 + a2) / 2
        count = int((end - start - 0.3) / 0.36)
        first = (start + end) / 2 - (count - 1) * 0.18
        for k in range(count):
            along = first + k * 0.36
            x, y = (along, middle) if horizontal else (middle, along)
            draw.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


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


def center(shape):
    return shape.center().x, shape.center().y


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
for stripe in sources:
    draw.box("Metal1", stripe.left, RAIL_Y, stripe.right, stripe.bottom)

# dummy gates to vss below the row
for side in (m3["gates"][:DUMMIES], m3["gates"][DUMMIES + m3_ng:]):
    between = [s for s in sources if side[0].right < s.center().x < side[-1].left][0]
    gate_strap(side, row, False, between.center().x)

# mirror gates above the row, on the vbmon bar
bar_y1, bar_y2 = gate_strap(mirror_gates, row, True, drain_x)
vbmon_y = (bar_y1 + bar_y2) / 2

# cascode replica M4 over M3, its first source above M3's drain
m4 = mos("xm4", drain_x - 0.15, row.top + 1.4)
m4_y = center(m4["active"])[1]
m4_sources, m4_drains = m4["stripes"][0::2], m4["stripes"][1::2]
draw.via("Via1", drain_x, center(drains[0])[1])
draw.box("Metal2", drain_x - 0.15, center(drains[0])[1], drain_x + 0.15, m4_y)
draw.box("Metal2", drain_x - 0.15, m4_y - 0.15, m4_sources[-1].right, m4_y + 0.15)
for stripe in m4_sources:
    draw.via("Via1", center(stripe)[0], m4_y)
for stripe in m4_drains:
    draw.box("Metal1", stripe.left, bar_y1, stripe.right, stripe.bottom)
vcr_y1, vcr_y2 = gate_strap(m4["gates"], m4["active"], True, center(m4["active"])[0])
vcr_x = m4["active"].right + 0.38
draw.box("Metal1", m4["gates"][0].left, vcr_y1, vcr_x + 0.15, vcr_y2)
draw.via("Via1", vcr_x, (vcr_y1 + vcr_y2) / 2)

# vbmon pull-down beside M4, its gate contacted below
mpv = mos("xmpv", m4["active"].right + PULL_GAP, M1_ROW_Y0_UM)
mpv_source, mpv_drain = mpv["stripes"]
assert mpv["active"].top + 0.18 <= bar_y1, "the pull-down's source clears the vbmon bar"
draw.box("Metal1", mpv_source.left, RAIL_Y, mpv_source.right, mpv_source.bottom)
draw.box("Metal1", VBMON_X, bar_y1, mpv["active"].right, bar_y2)
draw.box("Metal1", mpv_drain.left, mpv_drain.top, mpv_drain.right, bar_y1)
enb_pull_x = mpv["active"].left + 0.66
enb_pull_y = mpv["active"].bottom - GATE_GAP - STRAP_H / 2
gate_pad(mpv["gates"][0], enb_pull_x, enb_pull_y)
draw.box("GatPoly", mpv["gates"][0].left, enb_pull_y, mpv["gates"][0].right, mpv["gates"][0].bottom + 0.05)

# Rin from Xmen's drain down to the vbmon bar
rin_y = m4["active"].top + 1.6
rin = resistor("xrin", RIN_X, rin_y)
draw.box("Metal1", VBMON_X, bar_y1, VBMON_X + 0.32, rin[0].top)
draw.box("Metal1", VBMON_X, rin[0].bottom, rin[0].right, rin[0].top)

# tie ring round the mirror, the rail its lower side
mirror_right = mpv["active"].right + 0.4 + TIE_W
mirror_top = rin_y + um(SIZES["xrin"]["params"]["l"]) + RESISTOR_CLEAR + TIE_W
tie_ring(RING_X, RAIL_Y - 0.05, mirror_right, mirror_top)

# Cbm, its top plate on vbmon and its plate below on vss
cbm = SIZES["xcbm"]["params"]
cap, cap_trans = draw.place("cmim", {"w": cbm["w"], "l": cbm["l"]}, CAP_X, CAP_Y)
top_plate = draw.shapes(cap, cap_trans, "TopMetal1")[0]
cap_w, cap_l = um(cbm["w"]), um(cbm["l"])
plate_x1 = CAP_X - 0.6
plate_top = CAP_Y + cap_l + 0.6
right_x = CAP_X + cap_w + 0.6
draw.via("Via1", center(mpv_drain)[0], vbmon_y)
draw.box("Metal2", center(mpv_drain)[0] - 0.15, vbmon_y - 0.15, plate_x1 - 0.9, vbmon_y + 0.15)
draw.via_stack("TopMetal1", plate_x1 - 1.0, vbmon_y)
draw.box("TopMetal1", plate_x1 - 1.8, vbmon_y - 0.82, top_plate.left + 0.5, vbmon_y + 0.82)

# vss tap on Cbm's plate from the mirror's rail
draw.box("Metal1", mirror_right, RAIL_Y, plate_x1 - 0.2, RAIL_Y + 0.4)
draw.via_stack("Metal5", plate_x1 - 0.55, RAIL_Y + 0.2)
draw.box("Metal5", plate_x1 - 0.9, RAIL_Y - 0.15, plate_x1 + 0.1, RAIL_Y + 0.55)
draw.box("Metal1", plate_x1 - 1.0, RAIL_Y, plate_x1 - 0.2, RAIL_Y + 0.4)

# Riso along the bottom, from the cap's top plate to vg at the left edge
riso = resistor("xriso", 1.0, RISO_Y, rotation=270)
vg_end, riso_end = riso[0], riso[-1]
riso_x, riso_y = top_plate.right - 0.82, CAP_Y - 1.3
draw.via_stack("TopMetal1", riso_x, riso_y)
draw.box("TopMetal1", riso_x - 0.82, riso_y - 0.82, riso_x + 0.82, top_plate.bottom + 0.5)
draw.box("Metal1", riso_x, riso_y - 0.3, riso_end.right, riso_y + 0.3)
draw.box("Metal1", riso_end.left, riso_end.bottom, riso_end.right, riso_y + 0.3)
draw.box("Metal1", 0.0, vg_end.bottom, vg_end.right, vg_end.top)

# logic rows over Cbm and over Rcas and Rcr, tracks between the rows
res_y = mirror_top + RESISTOR_CLEAR
res_length = max(um(SIZES[name]["params"]["l"]) for name in ("xrcas", "xrcr"))
ring_bottom_y = max(plate_top + LOGIC_OVER_CAP, res_y + res_length + RESISTOR_CLEAR)
column_names = [("xmen", None), ("xmi5", "xmi6"), ("xma1", "xma3"), ("xma2", "xma4"), ("xmn2", "xmn4"),
                ("xmn1", "xmn3"), ("xmi3", "xmi4"), ("xmi1", "xmi2"), ("xmbs", "xmpd")]
prow_y = ring_bottom_y + PROW_GAP
y1, y2, y3, y4 = (prow_y + max(finger_um(p) for p, _ in column_names) + TRACK_GAP + k * TRACK_PITCH
                  for k in range(4))
nrow_y = y4 + NROW_GAP

# logic columns, pMOS below and nMOS above, gates joined across the gap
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
men, inv_byp, nand_en, nand_byp, nor_byp, nor_enb, inv_en, inv_det, det_switch = columns
logic_right = det_switch["p"]["active"].right
nand1_y = max(nand_en["n"]["active"].top, nand_byp["n"]["active"].top) + 0.18 + BRIDGE_H / 2
ring_top_y = max(max(c["n"]["active"].top for c in columns[1:]), nand1_y + BRIDGE_H / 2) + 0.4 + TIE_W
top_y = ring_top_y + 0.2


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
for column in (inv_byp, nand_en, inv_en, inv_det, det_switch):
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
draw.box("Metal1", iref_x - PAD_W / 2, iref_y - 0.15, men_stripes[-1].right, iref_y + 0.15)
for stripe in (men_stripes[0], men_stripes[-1]):
    to_rail(stripe, iref_y)
ir_x = center(men_stripes[1])[0]
ir_head = rin[-1]
draw.box("Metal1", min(ir_head.left, ir_x - 0.15), ir_head.bottom, max(ir_head.right, ir_x + 0.15), ir_head.top)
draw.via("Via1", ir_x, center(men["p"]["active"])[1])
draw.via("Via1", ir_x, center(ir_head)[1])
draw.vline("Metal2", ir_x, center(ir_head)[1], center(men["p"]["active"])[1])
men_gates = men["p"]["gates"]
for gate in men_gates:
    draw.box("GatPoly", gate.left, gate.top - 0.05, gate.right, y4)
gate_pad(men_gates[0], ir_x, y4)
draw.box("GatPoly", men_gates[0].left, y4 - 0.15, men_gates[-1].right, y4 + 0.15)
draw.via("Via1", iref_x, iref_y)
draw.via("Via2", iref_x, iref_y, pad=VIA2_PAD)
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

# en inverter, enb to Xmen, the nor and the vbmon pull-down
enb_x = link(inv_en)
en_x1 = pad(nand_en, y3)
en_x2 = pad(inv_en, y3)
for pad_x in (en_x1, en_x2):
    draw.via("Via1", pad_x, y3)
draw.hline("Metal2", en_x1 - 0.15, en_x2 + 0.15, y3)
en_x = nor_enb["x"] + 1.2
draw.via("Via2", en_x, y3, pad=VIA2_PAD)
draw.vline("Metal3", en_x, y3, top_y)
enb_gate_x = pad(nor_enb, y4)
for via_x in (ir_x, enb_gate_x, enb_x):
    draw.via("Via1", via_x, y4)
draw.hline("Metal2", ir_x - 0.15, enb_x + 0.15, y4)
enb_drop_x = nand_en["x"] + 1.2
draw.via("Via2", enb_drop_x, y4, pad=VIA2_PAD)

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

# Rcas and Rcr between the two rings, under the casf drop
rcas_w = um(SIZES["xrcas"]["params"]["w"])
rcas = resistor("xrcas", casf_drop_x - rcas_w / 2, res_y)
rcr = resistor("xrcr", casf_drop_x + rcas_w / 2 + RCR_GAP, res_y)
vcas_end, casf_end = rcas[0], rcas[-1]
vcr_end, rcr_vdd = rcr[0], rcr[-1]
draw.via_stack("Metal3", casf_drop_x, center(casf_end)[1])
draw.vline("Metal3", casf_drop_x, center(casf_end)[1], y2)
draw.box("Metal1", 0.0, vcas_end.bottom, vcas_end.right, vcas_end.top)
rcr_x = center(vcr_end)[0]
draw.via("Via1", rcr_x, center(vcr_end)[1])
draw.box("Metal2", vcr_x - 0.15, vcr_y1, vcr_x + 0.15, center(vcr_end)[1] + 0.15)
draw.hline("Metal2", vcr_x - 0.15, rcr_x + 0.15, center(vcr_end)[1])
draw.via("Via1", rcr_x, center(rcr_vdd)[1])
draw.via("Via1", rcr_x, vdd_y)
draw.vline("Metal2", rcr_x, center(rcr_vdd)[1], vdd_y)

# enb down the left column to the pull-down's gate
draw.via("Via1", enb_pull_x, enb_pull_y)
draw.via("Via2", enb_pull_x, enb_pull_y, pad=VIA2_PAD)
jog_y = enb_pull_y + 0.6
draw.vline("Metal3", enb_pull_x, enb_pull_y, jog_y)
draw.hline("Metal3", min(enb_pull_x, enb_drop_x) - 0.15, max(enb_pull_x, enb_drop_x) + 0.15, jog_y)
draw.vline("Metal3", enb_drop_x, jog_y, y4)

# vss from the logic's ring to Cbm's plate, vdd to the right edge
stack_x = (logic_ring_right + right_x) / 2
assert stack_x - 0.8 > logic_ring_right, "room for the vss stack right of the logic's ring"
draw.via_stack("Metal5", stack_x, ring_bottom_y + TIE_W / 2)
draw.box("Metal5", stack_x - 0.5, plate_top - 0.6, stack_x + 0.5, ring_bottom_y + TIE_W / 2 + 0.35)
draw.box("Metal1", logic_ring_right, ring_bottom_y, stack_x + 0.3, ring_bottom_y + TIE_W)
vdd_x = center(right(det_switch, "p"))[0]
draw.via("Via1", vdd_x, vdd_y)
draw.hline("Metal2", vdd_x - 0.15, right_x, vdd_y)

# vbmon to the right edge on Cbm's top plate
vbmon_pin_y = CAP_Y + cap_l / 2
draw.box("TopMetal1", top_plate.right - 1.0, vbmon_pin_y - 1.0, right_x, vbmon_pin_y + 1.0)

# ports
draw.label("vg", "Metal1", 0.0, vg_end.bottom, 0.3, vg_end.top)
draw.label("vcas", "Metal1", 0.0, vcas_end.bottom, 0.3, vcas_end.top)
draw.label("byp", "Metal2", 0.0, y1 - 0.15, 0.3, y1 + 0.15)
draw.label("byp_n", "Metal2", 0.0, y2 - 0.15, 0.3, y2 + 0.15)
for name, pin_x in (("iref", iref_x), ("bypass", bypass_x), ("en", en_x), ("det_en", det_en_x)):
    draw.label(name, "Metal3", pin_x - 0.15, top_y - 0.3, pin_x + 0.15, top_y)
draw.label("vbdet", "Metal2", vbdet_x - 0.15, top_y - 0.3, vbdet_x + 0.15, top_y)
draw.label("vbmon", "TopMetal1", right_x - 0.5, vbmon_pin_y - 1.0, right_x, vbmon_pin_y + 1.0)
draw.label("vdd", "Metal2", right_x - 0.3, vdd_y - 0.15, right_x, vdd_y + 0.15)
draw.label("vss", "Metal5", right_x - 0.5, vbmon_pin_y + 4.0, right_x, vbmon_pin_y + 6.0)

layout.write(out)  # noqa: F821
report(layout, top)
