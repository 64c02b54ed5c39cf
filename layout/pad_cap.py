import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.rules import report  # noqa: E402

# The kit's bondpad at its defaults (80 um octagon, TopMetal2 down to Metal3) over tied substrate, drawn only
# to extract its capacitance to vss for benches/rf_pad.spice: the kit's bondpad SPICE model is empty.
LAYERS = {"Metal1": (8, 0), "TopMetal2": (134, 0)}
PIN_NUMBER = {"Metal1": 8, "TopMetal2": 134}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pad_cap")


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    bbox = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(db.DTrans(x - bbox.left, y - bbox.bottom))))
    return cell.dbbox().moved(x - bbox.left, y - bbox.bottom)


def label(name, metal, box):
    number = PIN_NUMBER[metal]
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


pad = place("bondpad", {}, 0, 0)
label("pad", "TopMetal2", db.DBox(pad.center().x - 5, pad.center().y - 5, pad.center().x + 5, pad.center().y + 5))

# substrate tie beside the pad
tie = place("ptap1", {"w": "4u", "l": "1u"}, pad.right + 3, pad.center().y)
label("vss", "Metal1", db.DBox(tie.left + 0.5, tie.bottom + 0.2, tie.right - 0.5, tie.top - 0.2))

layout.write(out)
report(layout, top)
