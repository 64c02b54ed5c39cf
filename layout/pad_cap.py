import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.primitives import Drawing  # noqa: E402
from layout.rules import report  # noqa: E402

# The kit's bondpad at its defaults (80 um octagon, TopMetal2 down to Metal3) over tied substrate, drawn only
# to extract its capacitance to vss for benches/rf_pad.spice: the kit's bondpad SPICE model is empty.
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pad_cap")
draw = Drawing(layout, top)

cell, trans = draw.place("bondpad", {}, 0, 0, anchor="cell")
pad = cell.dbbox().transformed(trans)
middle = pad.center()
draw.label("pad", "TopMetal2", middle.x - 5, middle.y - 5, middle.x + 5, middle.y + 5)

# substrate tie beside the pad
cell, trans = draw.place("ptap1", {"w": "4u", "l": "1u"}, pad.right + 3, middle.y, anchor="cell")
tie = cell.dbbox().transformed(trans)
draw.label("vss", "Metal1", tie.left + 0.5, tie.bottom + 0.2, tie.right - 0.5, tie.top - 0.2)

layout.write(out)
report(layout, top)
