"""sp bench: gain at 2.44 GHz, worst S11 over 2.40 to 2.48 GHz and least K over 0.1 to 10 GHz.

    python -m rfpost.sp [RUN_DIR]      reads RUN_DIR/lna.s2p (Touchstone 2.0, [Reference] 50 2000)

Prints z0_port1_ohm, z0_port2_ohm (as the file states them), gain_db, s11_max_db, k_min.
"""

import os
import sys

import numpy as np

from rfpost import figures
from rfpost.cli import print_figures, run, run_dir_from
from rfpost.errors import InputError
from rfpost.touchstone import read_two_port

FILE_NAME = "lna.s2p"
Z0_PORTS_OHM = (50.0, 2000.0)       # port 1: the 50 ohm source at rfin; port 2: the mixer's 2 kOhm at rfout
F_GAIN_HZ = 2.44e9                  # gain row
BAND_S11_HZ = (2.40e9, 2.48e9)      # s11 row
BAND_K_HZ = (0.1e9, 10e9)           # k row


def sp_figures(ntwk):
    """The sp bench's figures from a two-port whose ports are at their stated references."""
    f_hz = ntwk.f
    z0_ohm = ntwk.z0[0].real
    s11 = ntwk.s[:, 0, 0]
    s21 = ntwk.s[:, 1, 0]   # scikit-rf: s[f, i, j] = S_(i+1)(j+1); S21 is output port 2 over input port 1
    i = figures.index_at(f_hz, F_GAIN_HZ)
    return {
        "z0_port1_ohm": float(z0_ohm[0]),
        "z0_port2_ohm": float(z0_ohm[1]),
        "gain_db": float(figures.gain_db(s11[i], s21[i], z0_ohm[0], z0_ohm[1])),
        "s11_max_db": figures.max_over_band(f_hz, figures.reflection_db(s11), *BAND_S11_HZ),
        "k_min": figures.min_over_band(f_hz, figures.rollett_k(ntwk), *BAND_K_HZ),
    }


def main(argv):
    run_dir = run_dir_from(argv[0] if argv else None)
    path = os.path.join(run_dir, FILE_NAME)
    ntwk = read_two_port(path, Z0_PORTS_OHM)
    try:
        values = sp_figures(ntwk)
    except ValueError as err:
        raise InputError(path, err) from None
    if not all(np.isfinite(v) for v in values.values()):
        raise InputError(path, f"a figure is not finite: {values}")
    print_figures(values)


def command(argv=None):
    return run(main, "rfpost.sp", argv)


if __name__ == "__main__":
    sys.exit(command())
