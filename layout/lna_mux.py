import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.primitives import Drawing  # noqa: E402
from layout.rules import report  # noqa: E402
from layout.spice_sizes import devices, um  # noqa: E402

SIZES = devices(os.path.join(ROOT, "design", "lna_mux.spice"), "lna_mux")

# gate a left of the out column, gate b its mirror image on the right
GATES = {
    "a": {"pass_p": "xmpa", "pass_n": "xmna", "inv_p": "xmia_p", "inv_n": "xmia_n", "side": -1},
    "b": {"pass_p": "xmpb", "pass_n": "xmnb", "inv_p": "xmib_p", "inv_n": "xmib_n", "side": 1},
}

# rows, bottom to top: vss tie, select straps, nMOS, the a, b and out bars, pMOS, strap, vdd tie
TIE_Y = 0.2
TIE_H = 0.5
SEL_Y = 1.0          # nMOS gate strap, its Metal2 0.25 clear of the vss rail
NROW_Y = 1.4         # pSD of the vss tie 0.67 below, over pSD.j's 0.3
ROW_GAP = 1.3        # nMOS to pMOS: the well's edge 0.99 from N+ and two Metal2 bars
OUT_RISE = 0.35      # nMOS top to the out bar
IN_RISE = 0.95       # nMOS top to the a and b bars
STRAP_GAP = 0.22     # active to a gate strap, the contact 0.29 from the active
STRAP_H = 0.3        # a 0.16 contact with 0.07 of poly round it
NTAP_GAP = 0.9       # tallest pMOS to the vdd tie, its buried layer 0.66 clear
NTAP_H = 0.6

# columns
EDGE = 0.5           # cell edge to an inverter's active
COLUMN_GAP = 0.5     # inverter to its pass pair
CENTER_GAP = 0.5     # gate a's pass pair to gate b's
PAD_W = 0.32         # Metal1 round a poly contact, over M1.d's 0.09 um2
WELL_OVER = 0.31     # NW.c round P+ active
PSD_SIDE, PSD_END = 0.18, 0.3    # the pmos PCell's pSD beyond its active, along and across the row
RAIL_W = 0.3
RAIL_VIAS = 4        # each side of the out column
RAIL_CUT = 0.51      # out's centre line to either vss half, Mn.b's 0.21 beside out's Metal2
TIE_OVER = 0.2       # ties beyond the outer actives, so the inverters' sources land on their Metal1
PIN_L = 0.5
GRID = 0.005

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_mux")
draw = Drawing(layout, top, grid=GRID)


def params(name):
    return SIZES[name]["params"]


def width(name):
    """Active width along the row: 0.3 of diffusion ends plus the kit's 0.51 finger pitch."""
    return 0.3 + 0.51 * int(params(name).get("ng", "1"))


def finger(name):
    return um(params(name)["w"]) / int(params(name).get("ng", "1"))


def mos(name, x, y, outward):
    """A transistor of the schematic, its active's lower left at (x, y); stripes and gates listed from the
    out column outward (OUTWARD is -1 for gate a, 1 for gate b)."""
    kind = "pmos" if "pmos" in SIZES[name]["model"] else "nmos"
    cell, trans = draw.place(kind, {"w": params(name)["w"], "l": params(name)["l"],
                                    "ng": params(name).get("ng", "1")}, x, y)
    stripes = sorted(draw.shapes(cell, trans, "Metal1"), key=lambda box: outward * box.center().x)
    gates = sorted(draw.shapes(cell, trans, "GatPoly"), key=lambda box: outward * box.center().x)
    return {"stripes": stripes, "gates": gates, "active": draw.shapes(cell, trans, "Activ")[0]}


def center_x(box):
    return box.center().x


def vertical(x, y1, y2, name="Metal1", line=0.16):
    draw.box(name, x - line / 2, min(y1, y2), x + line / 2, max(y1, y2))


def poly_contact(x, y):
    draw.box("GatPoly", x - 0.15, y - STRAP_H / 2, x + 0.15, y + STRAP_H / 2)
    draw.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    draw.box("Metal1", x - PAD_W / 2, y - STRAP_H / 2, x + PAD_W / 2, y + STRAP_H / 2)


def strap(gates, y, x_reach):
    """Poly strap at Y joining GATES, from the gates' ends and out to x_reach."""
    for gate in gates:
        low, high = (gate.top - 0.05, y) if gate.center().y < y else (y, gate.bottom + 0.05)
        draw.box("GatPoly", gate.left, low, gate.right, high)
    left = min([g.left for g in gates] + [x_reach - 0.15])
    right = max([g.right for g in gates] + [x_reach + 0.15])
    draw.box("GatPoly", left, y - STRAP_H / 2, right, y + STRAP_H / 2)


# frame from the sizes
devices_n = [g[k] for g in GATES.values() for k in ("pass_n", "inv_n")]
devices_p = [g[k] for g in GATES.values() for k in ("pass_p", "inv_p")]
nrow_top = NROW_Y + max(finger(name) for name in devices_n)
prow_y = nrow_top + ROW_GAP
prow_top = prow_y + max(finger(name) for name in devices_p)
out_y = nrow_top + OUT_RISE
in_y = nrow_top + IN_RISE
strap_y = prow_top + STRAP_GAP + STRAP_H / 2
ntap_y = prow_top + NTAP_GAP
vdd_y = ntap_y + NTAP_H / 2
vss_y = TIE_Y + TIE_H / 2
pass_w = max(width(g[k]) for g in GATES.values() for k in ("pass_p", "pass_n"))
inv_w = max(width(g[k]) for g in GATES.values() for k in ("inv_p", "inv_n"))
x_out = EDGE + inv_w + COLUMN_GAP + pass_w + CENTER_GAP / 2
cell_w = 2 * x_out
cell_h = ntap_y + NTAP_H + 0.3


def edge(side):
    return 0.0 if side < 0 else cell_w


def at(side, inner, span):
    """Left edge of a box SPAN wide whose inner edge lies INNER from the out column on SIDE."""
    return x_out - inner - span if side < 0 else x_out + inner


# each gate: pass pair beside the out column, inverter outboard
out_stripes, inverter_actives = [], []
for net, gate in GATES.items():
    side = gate["side"]
    inner = CENTER_GAP / 2
    inv_inner = inner + pass_w + COLUMN_GAP
    pass_p = mos(gate["pass_p"], at(side, inner, width(gate["pass_p"])), prow_y, side)
    pass_n = mos(gate["pass_n"], at(side, inner, width(gate["pass_n"])), NROW_Y, side)
    inv_p = mos(gate["inv_p"], at(side, inv_inner, width(gate["inv_p"])), prow_y, side)
    inv_n = mos(gate["inv_n"], at(side, inv_inner, width(gate["inv_n"])), NROW_Y, side)
    inverter_actives.append(inv_p["active"])

    # pass stripes from the out column outward: input, out, input, ...; the pair's stripes line up
    in_stripes = []
    for index in range(max(len(pass_p["stripes"]), len(pass_n["stripes"]))):
        upper = pass_p["stripes"][index] if index < len(pass_p["stripes"]) else None
        lower = pass_n["stripes"][index] if index < len(pass_n["stripes"]) else None
        bar_y = in_y if index % 2 == 0 else out_y
        x = center_x(upper or lower)
        if upper and lower:
            assert abs(center_x(upper) - center_x(lower)) < 1e-6, "pass stripes out of line"
            vertical(x, lower.top, upper.bottom)
        elif upper:
            vertical(x, bar_y - 0.145, upper.bottom)
        else:
            vertical(x, lower.top, bar_y + 0.145)
        draw.via("Via1", x, bar_y)
        (in_stripes if index % 2 == 0 else out_stripes).append(x)

    # input bar out to the cell's edge
    draw.hline("Metal2", edge(side), in_stripes[0] - side * 0.15, in_y)
    draw.label(net, "Metal2", edge(side) - side * PIN_L, in_y - 0.15, edge(side), in_y + 0.15)

    # inverter: gate through the row gap, drains joined up to the pMOS strap, sources to the ties
    vertical(center_x(inv_n["gates"][0]), inv_n["gates"][0].top - 0.05, inv_p["gates"][0].bottom + 0.05,
             "GatPoly", inv_n["gates"][0].width())
    drain_x = center_x(inv_n["stripes"][0])
    assert abs(center_x(inv_p["stripes"][0]) - drain_x) < 1e-6, "inverter stripes out of line"
    vertical(drain_x, inv_n["stripes"][0].bottom, strap_y)
    vertical(center_x(inv_n["stripes"][-1]), vss_y, inv_n["stripes"][-1].bottom)
    vertical(center_x(inv_p["stripes"][-1]), inv_p["stripes"][-1].top, vdd_y)

    # inverted select on the pMOS gate strap, contacted on the inverter's drain line
    strap(pass_p["gates"], strap_y, drain_x)
    poly_contact(drain_x, strap_y)

    # select on the nMOS strap, which also takes the inverter's gate, and out to the edge
    sel_x = x_out + side * (inv_inner + inner + width(gate["pass_n"])) / 2
    strap(pass_n["gates"] + inv_n["gates"], SEL_Y, sel_x)
    poly_contact(sel_x, SEL_Y)
    draw.via("Via1", sel_x, SEL_Y)
    draw.hline("Metal2", edge(side), sel_x - side * 0.145, SEL_Y)
    draw.label(f"sel_{net}", "Metal2", edge(side) - side * PIN_L, SEL_Y - 0.15, edge(side), SEL_Y + 0.15)

# out: one bar over both pairs, down the centre to the bottom edge
draw.hline("Metal2", min(out_stripes) - 0.15, max(out_stripes) + 0.15, out_y)
draw.vline("Metal2", x_out, 0.0, out_y + 0.15)
draw.label("out", "Metal2", x_out - 0.15, 0.0, x_out + 0.15, PIN_L)

# n-well over the pMOS row and its vdd tie, vss tie along the bottom
p_left = min(active.left for active in inverter_actives)
p_right = max(active.right for active in inverter_actives)
tie_left, tie_right = p_left - TIE_OVER, p_right + TIE_OVER
draw.box("NWell", p_left - WELL_OVER, prow_y - WELL_OVER, p_right + WELL_OVER, ntap_y + NTAP_H + 0.24)
draw.place("ntap1", {"w": f"{tie_right - tie_left:.3f}u", "l": f"{NTAP_H:.2f}u"}, tie_left, ntap_y)
draw.place("ptap1", {"w": f"{tie_right - tie_left:.3f}u", "l": f"{TIE_H:.2f}u"}, tie_left, TIE_Y)

# the PCells' own pSD leaves 0.14 between neighbours, under pSD.b's 0.31, so one box spans the row
draw.box("pSD", p_left - PSD_SIDE, prow_y - PSD_END, p_right + PSD_SIDE,
         prow_y + min(finger(name) for name in devices_p) + PSD_END)

# rails on Metal2; vss is split where out leaves, its halves joined through the tie
draw.hline("Metal2", 0.0, cell_w, vdd_y, RAIL_W)
draw.hline("Metal2", 0.0, x_out - RAIL_CUT, vss_y, RAIL_W)
draw.hline("Metal2", x_out + RAIL_CUT, cell_w, vss_y, RAIL_W)

# rail vias clear of the inverters' source lines, which join the ties' Metal1 from the side
first, last = p_left + 0.7, x_out - RAIL_CUT - 0.3
for k in range(RAIL_VIAS):
    reach = first + k * (last - first) / (RAIL_VIAS - 1)
    for x in (reach, cell_w - reach):
        draw.via("Via1", x, vdd_y)
        draw.via("Via1", x, vss_y)
draw.label("vdd", "Metal2", 0.0, vdd_y - RAIL_W / 2, PIN_L, vdd_y + RAIL_W / 2)
draw.label("vss", "Metal2", 0.0, vss_y - RAIL_W / 2, PIN_L, vss_y + RAIL_W / 2)

draw.box("prBoundary", 0.0, 0.0, cell_w, cell_h)

layout.write(out)  # noqa: F821
report(layout, top)
