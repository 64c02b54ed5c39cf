"""Boxes, vias, kit PCells and pin labels drawn into a block's top cell, in um."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Substrate": (40, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0), "TopMetal2": (134, 0),
    "prBoundary": (189, 0),
}

# a pin is a shape and a text on its metal's layer number, with these datatypes
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
              "Via4": ("Metal4", "Metal5")}
CUT = 0.19
LIBRARY = "SG13_dev"


class Drawing:
    """Draws into TOP of LAYOUT. With a grid, every box has its lower left corner and its size snapped to it."""

    def __init__(self, layout, top, grid=None, library=LIBRARY):
        self.layout = layout
        self.top = top
        self.grid = grid
        self.library = library

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        grid = self.grid
        if grid:
            # the size is snapped, not the far edge, so that boxes of one size stay alike wherever they land
            left, bottom = round(x1 / grid) * grid, round(y1 / grid) * grid
            x2, y2 = left + round((x2 - x1) / grid) * grid, bottom + round((y2 - y1) / grid) * grid
            x1, y1 = left, bottom
        self.top.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def hline(self, name, x1, x2, y, width=0.3):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vline(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, name, x, y, pad=0.29):
        """One cut of Via1 to Via4 centred on (x, y), with a square pad of side PAD on the metal below and above."""
        self.box(name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        for metal in VIA_METALS[name]:
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def place(self, pcell, params, x, y, rotation=0, anchor=None):
        """A kit PCell turned by ROTATION degrees; returns the cell and its transformation.

        Its origin lands on (x, y). With anchor "cell" the lower left corner of its bounding box lands there
        instead, and with a layer name the lower left corner of that layer's shapes.
        """
        cell = self.layout.create_cell(pcell, self.library, params)
        if anchor:
            if anchor == "cell":
                frame = cell.dbbox()
            else:
                frame = db.Region(cell.begin_shapes_rec(self.layer(anchor))).bbox().to_dtype(self.layout.dbu)
            frame = frame.transformed(db.DCplxTrans(1, rotation, False, 0, 0))
            x, y = x - frame.left, y - frame.bottom
        trans = db.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def via_stack(self, top_layer, x, y, bottom_layer="Metal1"):
        """The kit's via_stack from BOTTOM_LAYER to TOP_LAYER, 2 x 2 cuts, its origin on (x, y); returns its frame."""
        cell, trans = self.place("via_stack", {"b_layer": bottom_layer, "t_layer": top_layer, "vn_columns": 2,
                                               "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}, x, y)
        return cell.dbbox().transformed(trans)

    def x_line(self, spans, y):
        """One contact on each x column of a row at height Y, a Metal1 pad and a Via1 on each, joined on Metal2."""
        for left, right in spans:
            middle = (left + right) / 2
            self.box("Cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
            self.box("Metal1", middle - 0.11, y - 0.23, middle + 0.11, y + 0.21)
            self.box("Via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
        self.box("Metal2", spans[0][0] - 0.15, y - 0.11, spans[-1][1] + 0.15, y + 0.11)

    def shapes(self, cell, trans, name):
        """Merged shapes of one layer of a placed cell as boxes in the top cell, left to right, then bottom to top."""
        region = db.Region(cell.begin_shapes_rec(self.layer(name))).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.each()]
        return sorted(found, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))

    def label(self, text, metal, x1, y1, x2, y2):
        """A pin: its box on METAL's pin layer and TEXT at the box's centre on the metal's text layer."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, PIN_DATATYPE)).insert(db.DBox(x1, y1, x2, y2))
        self.top.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(
            db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
