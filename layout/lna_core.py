import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.floorplan import FINGER_L_UM, FINGER_W_UM, M1_ROW_Y0_UM  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = devices(os.path.join(ROOT, "design", "lna_core.spice"), "lna_core")

M2_ROWS = 2          # M2 as two rows of M1's length, stacked above M1
ENDCAP = 0.18        # the PCell's gate poly beyond active
BAR = 0.30           # poly bar: a 0.16 contact with 0.07 of poly around it
BAR_GAP = 0.5        # between the gate bars of M1 and M2
BUS = 2.2            # src and tank buses, Metal2 and Metal3 in parallel
BUS_GAP = 0.4        # bus to the nearest gate bar
RIGHT_GAP = 1.6      # room for the vcas strap right of the rows; lna_bias abuts here
TIE_GAP = 1.0        # substrate tie row below the src bus
CAP_GAP = 1.5        # between MIM plates where nothing passes
ROW_GAP = 4.0        # between MIM rows where TopVia1 tabs pass: TopMetal1 needs 1.64 of space
CHANNEL = 2.2        # TopMetal1 riser that takes tank up between Cb and Cdv
RISER_SPACE = 1.3    # riser to Cb's plate: TopMetal1 keeps 1.64 from Cb's top plate
VSS_STRAPS = 3       # Metal4 straps from the tie row to Cdv's bottom plate
PLATE_MARGIN = 0.6   # the cmim PCell's Metal5 beyond its MIM

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "prBoundary": (189, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
PIN_NUMBER = {"Metal1": 8, "Metal2": 10, "Metal5": 67, "TopMetal1": 126}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via_array(name, x1, y1, x2, y2):
    """Vias of one layer filling a box, the box already shrunk by the enclosures.

    Arrays of Via1 to Via4 larger than 3 x 3 need 0.29 of space, not 0.22, so every array takes 0.29.
    """
    size, space = (0.42, 0.42) if name == "TopVia1" else (0.19, 0.29)
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper):
    """Metal pads from LOWER to UPPER over one box, with via arrays between them."""
    names = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for name in names:
        box(name, x1, y1, x2, y2)
    for name in names[:-1]:
        margin = 0.42 if VIAS[name] == "TopVia1" else 0.1
        via_array(VIAS[name], x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def place(pcell, params, x, y):
    """One kit PCell with its bounding box's lower left at (x, y); returns the cell and its offset."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    bbox = cell.dbbox()
    trans = db.DTrans(x - bbox.left, y - bbox.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(trans)))
    return cell, trans


def shapes(cell, trans, name):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not iterator.at_end():
        found.append(iterator.shape().dbbox().transformed(iterator.dtrans()).transformed(trans))
        iterator.next()
    return found


def cap(name, x, y):
    """A cap_cmim of the schematic; returns its Metal5 plate and TopMetal1 plate."""
    params = SIZES[name]["params"]
    cell, trans = place("cmim", {"w": params["w"], "l": params["l"]}, x, y)
    return shapes(cell, trans, "Metal5")[0], shapes(cell, trans, "TopMetal1")[0]


def label(name, metal, x1, y1, x2, y2):
    number = PIN_NUMBER[metal]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def gate_bar(gates, y):
    """Poly bar across the ends of every gate, contacted above each one, with its Metal1 bus."""
    box("GatPoly", gates[0].left - 0.1, y, gates[-1].right + 0.1, y + BAR)
    box("Metal1", gates[0].left - 0.1, y, gates[-1].right + 0.1, y + BAR)
    for gate in gates:
        x = gate.center().x
        box("Cont", x - 0.08, y + BAR / 2 - 0.08, x + 0.08, y + BAR / 2 + 0.08)


def stripe_via(stripe):
    """Via1 pair on a source or drain stripe, its Metal1 widened to enclose them."""
    x = stripe.center().x
    box("Metal1", x - 0.105, stripe.bottom, x + 0.105, stripe.top)
    for y in (stripe.bottom + 0.08, stripe.top - 0.27):
        box("Via1", x - 0.095, y, x + 0.095, y + 0.19)


# transistor rows
m1 = SIZES["xm1"]["params"]
m2 = SIZES["xm2"]["params"]
fingers = int(m1["ng"])
finger_w = um(m1["w"]) / fingers
m2_fingers = int(m2["ng"]) // M2_ROWS
assert abs(finger_w - FINGER_W_UM) < 1e-6 and abs(um(m1["l"]) - FINGER_L_UM) < 1e-6
assert m2_fingers == fingers and abs(um(m2["w"]) / int(m2["ng"]) - finger_w) < 1e-6

probe = layout.create_cell("nmos", "SG13_dev", {"w": m1["w"], "l": m1["l"], "ng": m1["ng"]})
row_length = probe.dbbox().width()
layout.delete_cell(probe.cell_index())

# the widest MIM row sets the cell's width
caps = {name: um(SIZES[name]["params"]["w"]) + 2 * PLATE_MARGIN for name in ("xcb", "xcex", "xct", "xcc", "xcdv", "xcdc")}
resistor_w = um(SIZES["xrt"]["params"]["w"]) + 0.4
width = max(caps["xcc"] + CAP_GAP + resistor_w + CAP_GAP + caps["xct"] + CAP_GAP + caps["xcdc"],
            caps["xcb"] + RISER_SPACE + CHANNEL + 0.4 + row_length + RIGHT_GAP)
x0 = width - RIGHT_GAP - row_length

y0 = M1_ROW_Y0_UM
row_y = [y0]
for _ in range(M2_ROWS):
    row_y.append(row_y[-1] + finger_w + 2 * ENDCAP + BAR + (BAR + BAR_GAP if len(row_y) == 1 else 0))
rows = []
for index, y in enumerate(row_y):
    params = m1 if index == 0 else {"w": f"{finger_w * fingers:.3f}u", "l": m2["l"], "ng": str(fingers)}
    cell, trans = place("nmos", {"w": params["w"], "l": params["l"], "ng": params["ng"]}, x0, y - ENDCAP)
    stripes = sorted((b for b in shapes(cell, trans, "Metal1") if b.height() > finger_w - 1e-3),
                     key=lambda b: b.left)
    gates = sorted(shapes(cell, trans, "GatPoly"), key=lambda b: b.left)
    rows.append((stripes, gates))

# gate bars: vg below and above M1, vcas below, between and above the M2 rows
vg_low = y0 - ENDCAP - BAR
vg_high = y0 + finger_w + ENDCAP
gate_bar(rows[0][1], vg_low)
gate_bar(rows[0][1], vg_high)
vcas_bars = [row_y[1] - ENDCAP - BAR]
for y in row_y[1:]:
    vcas_bars.append(y + finger_w + ENDCAP)
for bar_y in vcas_bars:
    gate_bar(rows[1][1], bar_y)

# x, src and tank columns on Metal2
src_top = vg_low - BUS_GAP
src_bottom = src_top - BUS
tank_bottom = vcas_bars[-1] + BAR + BUS_GAP
tank_top = tank_bottom + BUS
for stripes, _ in rows:
    for stripe in stripes:
        stripe_via(stripe)
for i, stripe in enumerate(rows[0][0]):
    x = stripe.center().x
    if i % 2:
        box("Metal2", x - 0.105, stripe.bottom, x + 0.105, rows[-1][0][i].top)
    else:
        box("Metal2", x - 0.105, src_bottom, x + 0.105, stripe.top)
        box("Metal2", x - 0.105, rows[1][0][i].bottom, x + 0.105, tank_top)

# x strap between M1 and M2, where only the x columns pass
x_strap = (rows[0][0][0].top + rows[1][0][0].bottom) / 2
box("Metal2", rows[0][0][1].left, x_strap - 0.33, rows[0][0][-2].right, x_strap + 0.33)

# src and tank buses
left_end = rows[0][0][0].left
right_end = rows[0][0][-1].right
channel_x = x0 - CHANNEL - 0.4
for bottom, start in ((src_bottom, left_end), (tank_bottom, channel_x)):
    box("Metal2", start, bottom, right_end, bottom + BUS)
    box("Metal3", start, bottom, right_end, bottom + BUS)
    via_array("Via2", start + 0.1, bottom + 0.1, right_end - 0.1, bottom + BUS - 0.1)

# substrate ties along the row
tie_y = src_bottom - TIE_GAP - 0.6
place("ptap1", {"w": f"{right_end - left_end:.2f}u", "l": "0.6u"}, left_end, tie_y)

# vg strap at the left end of M1's bars
strap_x = left_end - 0.8
box("Metal1", strap_x, vg_low, strap_x + 0.4, vg_high + BAR)
box("Metal1", strap_x, vg_low, rows[0][1][0].left, vg_low + BAR)
box("Metal1", strap_x, vg_high, rows[0][1][0].left, vg_high + BAR)

# vcas strap at the right end of M2's bars
vcas_x = right_end + 0.4
box("Metal1", vcas_x, vcas_bars[0], vcas_x + 0.8, vcas_bars[-1] + BAR)
for bar_y in vcas_bars:
    box("Metal1", rows[1][1][-1].right, bar_y, vcas_x, bar_y + BAR)
stack(vcas_x, vcas_bars[0], vcas_x + 0.8, vcas_bars[-1] + BAR, "Metal1", "Metal4")
label("vcas", "Metal1", vcas_x, vcas_bars[0], width, vcas_bars[0] + BAR)
box("Metal1", vcas_x, vcas_bars[0], width, vcas_bars[0] + BAR)

# Cex beside M1, its bottom plate on src and at the lower edge
cb_w = caps["xcb"]
cex_m5, cex_tm1 = cap("xcex", cb_w - caps["xcex"], 0.0)
stack(cex_m5.right - 8.0, src_bottom, cex_m5.right - 1.0, src_top, "Metal3", "Metal5")
box("Metal2", cex_m5.right - 8.0, src_bottom, left_end, src_top)
box("Metal3", cex_m5.right - 8.0, src_bottom, left_end, src_top)
label("src", "Metal5", cex_m5.left + 2.0, 0.0, cex_m5.right - 2.0, 1.0)

# vg from M1's strap to Cex's top plate
vg_x = cex_m5.right + 0.7
box("Metal1", vg_x, y0, strap_x + 0.4, y0 + 0.6)
stack(vg_x, vg_low, vg_x + 2.0, vg_low + 2.0, "Metal1", "TopMetal1")
box("TopMetal1", cex_tm1.right - 2.0, vg_low, vg_x + 2.0, vg_low + 2.0)

# tank riser between Cb and Cdv
riser_x = channel_x
stack(riser_x, tank_bottom, riser_x + CHANNEL, tank_top, "Metal3", "TopMetal1")

# Cb and Cdv
row_b = cex_m5.top + ROW_GAP
cb_m5, cb_tm1 = cap("xcb", 0.0, row_b)
cdv_m5, cdv_tm1 = cap("xcdv", width - caps["xcdv"], row_b)
assert cb_tm1.right + 1.64 <= riser_x and riser_x + CHANNEL + 1.64 <= cdv_tm1.left

# vg from Cex's top plate up to Cb's bottom plate
box("Metal5", cex_m5.left + 1.0, cex_m5.top + 0.6, cex_m5.right - 3.0, row_b)
box("TopMetal1", cex_m5.left + 1.0, cex_tm1.top, cex_m5.right - 3.0, cex_m5.top + 1.8)
via_array("TopVia1", cex_m5.left + 1.42, cex_m5.top + 0.7, cex_m5.right - 3.42, cex_m5.top + 1.38)
label("vg", "Metal5", 0.0, row_b + 2.0, 1.0, row_b + 12.0)
box("TopMetal1", 0.0, cb_tm1.top - 12.0, cb_tm1.left, cb_tm1.top - 2.0)
label("g", "TopMetal1", 0.0, cb_tm1.top - 12.0, cb_tm1.left, cb_tm1.top - 2.0)

# vss: tie row to Cdv's bottom plate
for k in range(VSS_STRAPS):
    x = cdv_m5.left + 4.0 + k * (right_end - cdv_m5.left - 8.0) / max(1, VSS_STRAPS - 1)
    stack(x, tie_y - 0.3, x + 1.2, tie_y + 0.9, "Metal1", "Metal4")
    box("Metal4", x, tie_y - 0.3, x + 1.2, row_b + 2.0)
    stack(x, row_b + 0.8, x + 1.2, row_b + 2.0, "Metal4", "Metal5")
label("vss", "Metal5", width - 1.0, row_b + 2.0, width, row_b + 12.0)

# row C: Cc, Rt, Ct, Cdc
row_c = cb_m5.top + ROW_GAP
cc_m5, cc_tm1 = cap("xcc", 0.0, row_c)
rt_x = cc_m5.right + CAP_GAP
ct_m5, ct_tm1 = cap("xct", rt_x + resistor_w + CAP_GAP, row_c)
cdc_m5, cdc_tm1 = cap("xcdc", width - caps["xcdc"], row_c)
assert ct_tm1.left + 1.64 <= riser_x and riser_x + CHANNEL <= ct_tm1.right - 1.64
height = cc_m5.top
label("rfout", "Metal5", 0.0, row_c + 2.0, 1.0, row_c + 12.0)

# tank riser up to Ct's top plate
box("TopMetal1", riser_x, tank_bottom, riser_x + CHANNEL, height)
label("tank", "TopMetal1", riser_x, height - 1.0, riser_x + CHANNEL, height)

# vdd: Cdv's top plate to Ct's bottom plate
tab_left = max(ct_m5.left, cdv_m5.left) + 1.0
box("Metal5", tab_left, cdv_m5.top + 0.6, ct_m5.right - 1.0, row_c)
box("TopMetal1", tab_left, cdv_tm1.top, ct_m5.right - 1.0, cdv_m5.top + 2.3)
via_array("TopVia1", tab_left + 0.42, cdv_m5.top + 0.7, ct_m5.right - 1.42, cdv_m5.top + 1.88)
box("TopMetal1", cdv_tm1.right, cdv_tm1.bottom + 2.0, width, cdv_tm1.bottom + 12.0)
label("vdd", "TopMetal1", cdv_tm1.right, cdv_tm1.bottom + 2.0, width, cdv_tm1.bottom + 12.0)

# vss: Cdv's bottom plate to Cdc's
box("Metal5", width - 3.0, cdv_m5.top, width, cdc_m5.bottom)

# vcas up the right side, under Cdv, to Cdc's top plate
riser_vcas = vcas_x
box("Metal4", riser_vcas, vcas_bars[0], riser_vcas + 0.8, cdv_m5.top + 2.2)
tab_x = width - 12.0
box("Metal4", tab_x, cdv_m5.top + 1.0, riser_vcas + 0.8, cdv_m5.top + 2.2)
stack(tab_x, cdv_m5.top + 0.6, tab_x + 2.0, cdv_m5.top + 3.2, "Metal4", "Metal5")
box("TopMetal1", tab_x, cdv_tm1.top + 1.7, tab_x + 2.0, cdc_tm1.bottom)
via_array("TopVia1", tab_x + 0.42, cdv_tm1.top + 2.12, tab_x + 1.58, cdv_m5.top + 3.1)

# Rt between Cc and Ct: vdd below, tank above
rt = SIZES["xrt"]["params"]
rt_cell, rt_trans = place("rppd", {"w": rt["w"], "l": rt["l"], "b": rt["b"]}, rt_x, row_c + 2.0)
rt_body = rt_cell.dbbox().transformed(rt_trans)
box("EXTBlock", rt_body.left, rt_body.bottom, rt_body.right, rt_body.top)
rt_ends = sorted(shapes(rt_cell, rt_trans, "Metal1"), key=lambda b: b.bottom)
low, high = rt_ends[0], rt_ends[-1]
stack(low.left, low.bottom - 1.0, low.right, low.top, "Metal1", "Metal5")
box("Metal5", low.left, low.bottom - 1.0, ct_m5.left + 1.0, low.top)
stack(high.left, high.bottom, high.right, high.top + 1.6, "Metal1", "TopMetal1")
box("TopMetal1", cc_tm1.right - 1.0, high.bottom, ct_tm1.left + 1.0, high.top + 1.6)

box("prBoundary", 0.0, 0.0, width, height)
layout.write(out)  # noqa: F821 (set by klayout -rd out=...)
report(layout, top)
