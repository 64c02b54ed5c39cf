"""Two of the kit's rules measured on a drawing: latch-up tie distance (LU.b) and space beside wide lines.

These are figures for the datasheet. The kit's DRC deck in signoff judges the rules themselves.
"""

import numpy as np

try:
    import klayout.db as kdb
except ImportError:  # inside the KLayout application
    import pya as kdb

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_MAX_UM = 20.0
SAMPLE_STEP_UM = 0.25

# layer, line wider than (um), run above (um), least space of the rule (um)
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH_UM = 20.0  # a space wider than this (or than 4x the rule) is reported as none found


class MissingLayer(ValueError):
    pass


def layer_region(layout, cell, name, required=True):
    """Merged, flattened shapes of a named layer. A required layer that the layout lacks raises."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        if required:
            raise MissingLayer(f"layer {name} {LAYERS[name]} is not in the layout")
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _sample_points(region, dbu, step_um):
    points = []
    step = max(1, int(round(step_um / dbu)))
    for polygon in region.each():
        box = polygon.bbox()
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        for x in range(box.left + step // 2, box.right, step):
            for y in range(box.bottom + step // 2, box.top, step):
                if polygon.inside(kdb.Point(x, y)):
                    points.append((x, y))
    return np.array(points, dtype=float)


def _segments(region):
    segments = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.array(segments, dtype=float)


def _distance_to_segments(points, segments):
    """Least distance from each point (N x 2) to any segment (M x 4)."""
    best = np.full(len(points), np.inf)
    for chunk in np.array_split(segments, max(1, len(segments) // 256)):
        ax, ay, bx, by = (chunk[:, i][None, :] for i in range(4))
        px, py = points[:, 0][:, None], points[:, 1][:, None]
        dx, dy = bx - ax, by - ay
        length2 = np.maximum(dx * dx + dy * dy, 1e-12)
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        distance = np.hypot(px - (ax + t * dx), py - (ay + t * dy))
        best = np.minimum(best, distance.min(axis=1))
    return best


def lu_b_um(layout, cell, step_um=SAMPLE_STEP_UM):
    """Farthest distance (um) from N+ active outside NWell to a substrate tie (p+ active outside NWell).

    N+ area is sampled on a grid of step_um and at its corners, so the figure may read low by up to
    step_um/sqrt(2). A drawing with no N+ area outside NWell gives 0; one with N+ area but no tie raises.
    """
    active = layer_region(layout, cell, "Activ")
    psd = layer_region(layout, cell, "pSD")
    nwell = layer_region(layout, cell, "NWell", required=False)
    nplus = (active - nwell) - psd
    ties = (active & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise ValueError("N+ active outside NWell but no substrate tie in the drawing")
    points = _sample_points(nplus, layout.dbu, step_um)
    # N+ and tie areas are disjoint (pSD is taken out of the one and makes the other), so every sample
    # lies outside the ties and its distance to their outline is its distance to a tie
    distance = _distance_to_segments(points, _segments(ties))
    return float(distance.max() * layout.dbu)


def wide_line_space_um(layout, cell, layer, width_um, run_um, search_um=SEARCH_UM):
    """Least space (um) beside the parts of LAYER wider than width_um, facing other metal over a run above run_um.

    None when the layer has no such wide part, or none with metal within search_um of it.
    """
    dbu = layout.dbu
    metal = layer_region(layout, cell, layer, required=False)
    if metal.is_empty():
        return None
    half = int(round(width_um / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(
        metal.edges(), int(round(search_um / dbu)), False, kdb.Metrics.Projection, None,
        int(round(run_um / dbu)) + 1, None)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return None
    return min(distances) * dbu


def figures(layout, cell):
    """{name: value} of the rule figures: lu_b_um and one wide-line space a rule (None: no such line)."""
    values = {"lu_b_um": lu_b_um(layout, cell)}
    for layer, width_um, run_um, _space_um in WIDE_RULES:
        key = f"{layer.lower()}_space_w{width_um:g}_r{run_um:g}_um"
        values[key] = wide_line_space_um(layout, cell, layer, width_um, run_um)
    return values


def report(layout, cell):
    """Print the rule figures of CELL, a line each, beside the kit's limit."""
    values = figures(layout, cell)
    print(f"{cell.name} lu_b_um = {values['lu_b_um']:.2f}   (LU.b: at most {LU_B_MAX_UM:g})")
    for (layer, width_um, run_um, space_um), key in zip(WIDE_RULES, list(values)[1:]):
        value = values[key]
        shown = "none" if value is None else f"{value:.3f}"
        print(f"{cell.name} {key} = {shown}   ({layer} beside lines wider than {width_um:g} um over a run "
              f"above {run_um:g} um: at least {space_um:g})")
    return values
