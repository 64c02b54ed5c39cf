"""The shared nets where lna_bias abuts lna_core, checked on the two built layouts."""

import klayout.db as db

from layout.primitives import LAYERS, TEXT_DATATYPE

EDGE_BAND_UM = 0.01  # how far each side's metal must reach past the edge line


def read(path):
    layout = db.Layout()
    layout.read(path)
    return layout, layout.top_cell()


def labelled(layout, cell, net, layer, shift=0):
    """Merged shapes of LAYER under a label NET, and the rest of that layer, in dbu, moved right by SHIFT."""
    number, datatype = LAYERS[layer]
    index = layout.find_layer(number, datatype)
    shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    marks = db.Region()
    text_index = layout.find_layer(number, TEXT_DATATYPE)
    if text_index is not None:
        found = cell.begin_shapes_rec(text_index)
        while not found.at_end():
            shape = found.shape()
            if shape.is_text() and shape.text_string == net:
                point = found.trans() * shape.text.trans.disp
                marks.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            found.next()
    mine = shapes.interacting(marks)
    move = db.Trans(shift, 0)
    return mine.transformed(move), (shapes - mine).transformed(move)


def edge_problems(core, bias, pins):
    """What is wrong with PINS ({net: (layer, y1, y2)} in um) when BIAS sits on CORE's lower right corner.

    CORE and BIAS are (layout, top cell). Each net's labelled shape must cover the edge on both sides over
    y1 to y2, and no other shape of its layer on the far side may touch it.
    """
    core_layout, core_cell = core
    bias_layout, bias_cell = bias
    dbu = core_layout.dbu
    assert abs(bias_layout.dbu - dbu) < 1e-12, "the two layouts have different database units"
    edge = core_cell.bbox().width()
    band = round(EDGE_BAND_UM / dbu)
    problems = []
    for net, (layer, y1_um, y2_um) in pins.items():
        y1, y2 = round(y1_um / dbu), round(y2_um / dbu)
        core_net, core_other = labelled(core_layout, core_cell, net, layer)
        bias_net, bias_other = labelled(bias_layout, bias_cell, net, layer, shift=edge)
        for side, shapes, window in (("lna_core", core_net, db.Box(edge - band, y1, edge, y2)),
                                     ("lna_bias", bias_net, db.Box(edge, y1, edge + band, y2))):
            if shapes.is_empty():
                problems.append(f"{net}: no {layer} shape under a label {net} in {side}")
            elif not (db.Region(window) - shapes).is_empty():
                problems.append(f"{net}: {side}'s {layer} does not reach the edge over y {y1_um:g} to {y2_um:g} um")
        for side, other, shapes in (("lna_bias", bias_other, core_net), ("lna_core", core_other, bias_net)):
            short = other.interacting(shapes)
            if not short.is_empty():
                where = short.bbox()
                problems.append(f"{net}: another {layer} shape of {side} touches it near "
                                f"({where.center().x * dbu:.2f}, {where.center().y * dbu:.2f}) um")
    return problems
