"""Series inductance of a drawn wire run, for the inductors' values in lna_afe."""

import math

# metal thickness (um), the kit's technology LEF
THICKNESS_UM = {"Metal1": 0.40, "Metal2": 0.45, "Metal3": 0.45, "Metal4": 0.45, "Metal5": 0.45,
                "TopMetal1": 2.0, "TopMetal2": 3.0}


def bar_nh(length_um, width_um, thickness_um):
    """Self inductance of a straight bar of rectangular section, in nH.

    L = 2 l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l)) nH with l in cm (Grover, "Inductance
    Calculations", chapter 3, the straight bar), which is 2e-4 l (...) nH with l in um.
    """
    for name, value in (("length", length_um), ("width", width_um), ("thickness", thickness_um)):
        if not value > 0:
            raise ValueError(f"a run's {name} must be positive, got {value}")
    section = width_um + thickness_um
    return 2e-4 * length_um * (math.log(2 * length_um / section) + 0.5 + section / (3 * length_um))


def box_nh(layer, x1, y1, x2, y2):
    """A drawn box as a run whose current flows along its longer side, its corners in either order."""
    if layer not in THICKNESS_UM:
        raise ValueError(f"no thickness for layer {layer}")
    dx, dy = abs(x2 - x1), abs(y2 - y1)
    return bar_nh(max(dx, dy), min(dx, dy), THICKNESS_UM[layer])


def runs_nh(runs):
    """Runs in series: (layer, x1, y1, x2, y2) each, their mutual coupling left out."""
    return sum(box_nh(*run) for run in runs)
