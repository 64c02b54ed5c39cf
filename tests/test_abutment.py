import os

import klayout.db as db
import pytest

from layout.abutment import edge_problems, read
from layout.floorplan import EDGE_PINS
from layout.primitives import LAYERS, PIN_DATATYPE, TEXT_DATATYPE

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_GDS = os.path.join(ROOT, "build", "layout", "lna_core.gds")
BIAS_GDS = os.path.join(ROOT, "build", "layout", "lna_bias.gds")


def built():
    # a missing layout fails the test: these run after the layouts are built
    for path in (CORE_GDS, BIAS_GDS):
        assert os.path.isfile(path), f"{path} is missing: build the layouts first"
    return read(CORE_GDS), read(BIAS_GDS)


@pytest.mark.parametrize("net", sorted(EDGE_PINS))
def test_built_cells_share_the_net_across_the_edge(net):
    core, bias = built()
    problems = edge_problems(core, bias, {net: EDGE_PINS[net]})
    assert not problems, "\n".join(problems)


def cell(boxes):
    """A layout of Metal2 boxes (x1, y1, x2, y2, label or None) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    number, datatype = LAYERS["Metal2"]
    for x1, y1, x2, y2, name in boxes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
        if name:
            top.shapes(layout.layer(number, PIN_DATATYPE)).insert(db.DBox(x1, y1, x2, y2))
            top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(
                db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))
    return layout, top


PIN = {"a": ("Metal2", 1.0, 2.0)}
CORE = [(0.0, 0.0, 10.0, 0.5, None), (6.0, 1.0, 10.0, 2.0, "a")]


def test_shapes_meeting_at_the_edge_pass():
    assert edge_problems(cell(CORE), cell([(0.0, 1.0, 3.0, 2.0, "a")]), PIN) == []


def test_wider_shape_than_the_pin_passes():
    assert edge_problems(cell(CORE), cell([(0.0, 0.9, 3.0, 2.5, "a")]), PIN) == []


def test_gap_at_the_edge_is_found():
    problems = edge_problems(cell(CORE), cell([(0.02, 1.0, 3.0, 2.0, "a")]), PIN)
    assert len(problems) == 1 and "lna_bias's Metal2 does not reach the edge" in problems[0]


def test_short_part_of_the_pin_is_found():
    problems = edge_problems(cell(CORE), cell([(0.0, 1.0, 3.0, 1.6, "a")]), PIN)
    assert problems and "does not reach the edge over y 1 to 2 um" in problems[0]


def test_missing_label_is_found():
    problems = edge_problems(cell(CORE), cell([(0.0, 1.0, 3.0, 2.0, "b")]), PIN)
    assert "a: no Metal2 shape under a label a in lna_bias" in problems


def test_other_net_beside_the_pin_passes():
    bias = cell([(0.0, 1.0, 3.0, 2.0, "a"), (0.0, 0.0, 3.0, 0.5, "b")])
    assert edge_problems(cell(CORE), bias, PIN) == []


def test_other_net_touching_across_the_edge_is_found():
    core = cell(CORE + [(8.0, 2.2, 10.0, 2.6, None)])
    problems = edge_problems(core, cell([(0.0, 1.0, 3.0, 2.5, "a")]), PIN)
    assert len(problems) == 1 and "another Metal2 shape of lna_core touches it" in problems[0]
    core = cell([CORE[0], (6.0, 1.0, 10.0, 2.4, "a")])
    problems = edge_problems(core, cell([(0.0, 1.0, 3.0, 2.0, "a"), (0.0, 2.1, 2.0, 2.3, "b")]), PIN)
    assert len(problems) == 1 and "another Metal2 shape of lna_bias touches it" in problems[0]
