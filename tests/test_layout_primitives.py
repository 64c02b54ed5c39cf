import klayout.db as db
import pytest

from layout.primitives import LAYERS, Drawing

LIBRARY = "primitives_test"


class Marker(db.PCellDeclarationHelper):
    """A Metal1 box from (1, 0) to (1 + length, 0.5), off the cell's origin so that a rotation shows."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length", default=2.0)

    def display_text_impl(self):
        return f"marker({self.length})"

    def produce_impl(self):
        self.cell.shapes(self.layout.layer(*LAYERS["Metal1"])).insert(db.DBox(1, 0, 1 + self.length, 0.5))


@pytest.fixture(scope="module")
def library():
    # the kit's SG13_dev library is loaded by KLayout's start-up macros only, so a PCell is registered here
    test_library = db.Library()
    test_library.description = "PCells for the layout primitives' tests"
    test_library.layout().register_pcell("marker", Marker())
    test_library.register(LIBRARY)
    return LIBRARY


def drawing(grid=None, library=LIBRARY):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    return layout, top, Drawing(layout, top, grid=grid, library=library)


def boxes(layout, cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    return sorted(polygon.bbox().to_dtype(layout.dbu) for polygon in region.each())


def filled_layers(layout, cell):
    return sorted((layout.get_info(index).layer, layout.get_info(index).datatype)
                  for index in layout.layer_indexes() if not cell.bbox_per_layer(index).empty())


def test_box_lands_on_its_layer_with_its_size():
    layout, top, draw = drawing()
    draw.box("Metal2", 3.5, 2.4, 1.0, 2.0)
    assert filled_layers(layout, top) == [LAYERS["Metal2"]]
    assert boxes(layout, top, *LAYERS["Metal2"]) == [db.DBox(1.0, 2.0, 3.5, 2.4)]


def test_box_on_a_grid_snaps_its_corner_and_its_size():
    layout, top, draw = drawing(grid=0.005)
    draw.box("Metal1", 0.1012, 0.0, 0.3034, 0.2)
    assert boxes(layout, top, *LAYERS["Metal1"]) == [db.DBox(0.1, 0.0, 0.3, 0.2)]


def test_via_has_its_cut_and_both_pads():
    layout, top, draw = drawing()
    draw.via("Via2", 1.0, 1.0, pad=0.4)
    assert boxes(layout, top, *LAYERS["Via2"]) == [db.DBox(0.905, 0.905, 1.095, 1.095)]
    for metal in ("Metal2", "Metal3"):
        assert boxes(layout, top, *LAYERS[metal]) == [db.DBox(0.8, 0.8, 1.2, 1.2)]


def test_label_makes_a_pin_shape_and_a_text():
    layout, top, draw = drawing()
    draw.label("vdd", "TopMetal1", 0.0, 2.0, 1.0, 4.0)
    assert filled_layers(layout, top) == [(126, 2), (126, 25)]
    assert boxes(layout, top, 126, 2) == [db.DBox(0.0, 2.0, 1.0, 4.0)]
    texts = [shape.dtext for shape in top.shapes(layout.find_layer(126, 25)).each()]
    assert [(text.string, text.x, text.y) for text in texts] == [("vdd", 0.5, 3.0)]


def test_pcell_placed_with_rotation_lands_at_its_origin(library):
    layout, top, draw = drawing(library=library)
    cell, trans = draw.place("marker", {"length": 2.0}, 10.0, 20.0, rotation=90)
    assert trans.disp == db.DVector(10.0, 20.0)
    assert top.child_instances() == 1
    assert boxes(layout, top, *LAYERS["Metal1"]) == [db.DBox(9.5, 21.0, 10.0, 23.0)]
    assert draw.shapes(cell, trans, "Metal1") == [db.DBox(9.5, 21.0, 10.0, 23.0)]


def test_pcell_anchored_by_its_corner(library):
    layout, top, draw = drawing(library=library)
    draw.place("marker", {"length": 2.0}, 10.0, 20.0, rotation=90, anchor="cell")
    assert boxes(layout, top, *LAYERS["Metal1"]) == [db.DBox(10.0, 20.0, 10.5, 22.0)]
