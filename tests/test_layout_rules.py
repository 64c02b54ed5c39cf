import pytest

import klayout.db as kdb

from layout import rules


def drawing(shapes):
    """A layout with one cell and the given {layer name: [(x1, y1, x2, y2) um boxes]}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(kdb.DBox(*box))
    return layout, cell


def test_lu_b_known_distance():
    # N+ active 10 um long, tie 2 um to its left: the far end is 12 um from the tie's right edge
    layout, cell = drawing({"Activ": [(0, 0, 10, 1), (-3, 0, -2, 1)], "pSD": [(-3.1, -0.1, -1.9, 1.1)]})
    assert rules.lu_b_um(layout, cell) == pytest.approx(12.0, abs=0.01)


def test_lu_b_takes_the_nearest_tie_in_either_order():
    # ties at both ends: the middle of a 30 um strip is 15 um from each; drawn left-first and right-first
    strip = (0, 0, 30, 1)
    left, right = (-2, 0, -1, 1), (31, 0, 32, 1)
    implant = [(-2.1, -0.1, -0.9, 1.1), (30.9, -0.1, 32.1, 1.1)]
    for order in ([left, right], [right, left]):
        layout, cell = drawing({"Activ": [strip] + order, "pSD": implant})
        assert rules.lu_b_um(layout, cell) == pytest.approx(16.0, abs=0.2)


def test_lu_b_ignores_nplus_inside_nwell():
    layout, cell = drawing({"Activ": [(0, 0, 1, 1), (40, 0, 41, 1)], "pSD": [(-0.1, -0.1, 1.1, 1.1)],
                            "NWell": [(39, -1, 42, 2)]})
    assert rules.lu_b_um(layout, cell) == 0.0


def test_lu_b_missing_layer_fails():
    layout, cell = drawing({"Metal1": [(0, 0, 1, 1)]})
    with pytest.raises(rules.MissingLayer):
        rules.lu_b_um(layout, cell)


def test_lu_b_no_tie_fails():
    layout, cell = drawing({"Activ": [(0, 0, 5, 1)], "pSD": [(20, 20, 21, 21)]})
    with pytest.raises(ValueError):
        rules.lu_b_um(layout, cell)


def test_wide_space_known_distance_both_orders():
    # a 2 um wide line and a narrow line 0.5 um beside it, over a 5 um run
    wide, narrow = (0, 0, 5, 2), (0, 2.5, 5, 2.7)
    for boxes in ([wide, narrow], [narrow, wide]):
        layout, cell = drawing({"Metal2": boxes})
        assert rules.wide_line_space_um(layout, cell, "Metal2", 0.39, 1.0) == pytest.approx(0.5)


def test_wide_space_picks_the_least_of_two():
    wide, near, far = (0, 0, 5, 2), (0, 2.3, 5, 2.5), (0, -1.0, 5, -0.8)
    for boxes in ([wide, near, far], [far, near, wide]):
        layout, cell = drawing({"Metal1": boxes})
        assert rules.wide_line_space_um(layout, cell, "Metal1", 0.3, 1.0) == pytest.approx(0.3)


def test_wide_space_ignores_short_runs_and_narrow_lines():
    # facing run 0.5 um (< 1 um), and two narrow lines at 0.2 um
    layout, cell = drawing({"Metal2": [(0, 0, 5, 2), (0, 2.3, 0.5, 2.5), (10, 0, 15, 0.2), (10, 0.4, 15, 0.6)]})
    assert rules.wide_line_space_um(layout, cell, "Metal2", 0.39, 1.0) is None


def test_wide_space_missing_layer_is_none_and_report_needs_active():
    layout, cell = drawing({"Metal1": [(0, 0, 5, 2)]})
    assert rules.wide_line_space_um(layout, cell, "Metal3", 0.39, 1.0) is None
    with pytest.raises(rules.MissingLayer):
        rules.figures(layout, cell)
