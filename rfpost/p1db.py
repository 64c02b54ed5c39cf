"""p1db bench: input 1 dB compression point at 2.44 GHz from a power sweep.

    python -m rfpost.p1db [RUN_DIR]     reads RUN_DIR/p1db.csv: pin_dbm,a_avail_v,a_out_v (any row order)

pin_dbm is the source's available power; a_avail_v the amplitude it would put on a matched load,
sqrt(2*R*P), and a_out_v the fundamental's amplitude at rfout. Compression is referred to the available
power, as the datasheet's input power is, so gain_db = 20*log10(a_out/a_avail); g0_db is the gain at the lowest power; ip1db_dbm is the input power
where the gain first falls to g0_db - 1, linear between the two rows that bracket it. No crossing in the
sweep is an error, and ip1db_dbm is then not printed. Prints ip1db_dbm and g0_db.
"""

import os
import sys

import numpy as np

from rfpost.cli import print_figures, run, run_dir_from
from rfpost.errors import InputError
from rfpost.tables import parse_number, read_csv_rows

FILE_NAME = "p1db.csv"
HEADER = ("pin_dbm", "a_avail_v", "a_out_v")
COMPRESSION_DB = 1.0


def tone_gain_db(a_avail_v, a_out_v):
    """Gain of the fundamental over the available amplitude: 20*log10(a_out/a_avail)."""
    return 20 * np.log10(np.asarray(a_out_v) / np.asarray(a_avail_v))


def input_1db_point_dbm(pin_dbm, gain_db, compression_db=COMPRESSION_DB):
    """Input power where the gain has first fallen compression_db below the gain at the lowest power.

    Rows are sorted by power; between the two rows that bracket the crossing, pin is linear in gain.
    Returns (ip1db_dbm, g0_db); ValueError when the sweep holds no such crossing.
    """
    order = np.argsort(pin_dbm)
    pin_dbm = np.asarray(pin_dbm, dtype=float)[order]
    gain_db = np.asarray(gain_db, dtype=float)[order]
    g0_db = float(gain_db[0])
    target_db = g0_db - compression_db
    below = np.nonzero(gain_db <= target_db)[0]
    if below.size == 0:
        raise ValueError(
            f"gain never falls {compression_db:g} dB below g0 = {g0_db:.4g} dB up to {pin_dbm[-1]:g} dBm "
            f"(least {gain_db.min():.4g} dB): no 1 dB point in the sweep"
        )
    k = int(below[0])
    p_a, p_b, g_a, g_b = pin_dbm[k - 1], pin_dbm[k], gain_db[k - 1], gain_db[k]
    return float(p_a + (target_db - g_a) * (p_b - p_a) / (g_b - g_a)), g0_db


def read_p1db_csv(path):
    """pin_dbm, a_avail_v, a_out_v arrays; distinct powers, positive amplitudes, at least 2 rows."""
    rows = []
    for line_no, row in read_csv_rows(path, HEADER):
        values = [parse_number(path, row[name], f"line {line_no} {name}") for name in HEADER]
        if values[1] <= 0 or values[2] <= 0:
            raise InputError(path, f"line {line_no}: an amplitude is not positive")
        rows.append(values)
    data = np.array(rows)
    if len(data) < 2:
        raise InputError(path, f"{len(data)} row(s); a sweep needs 2 or more")
    if len(np.unique(data[:, 0])) != len(data):
        raise InputError(path, "an input power appears on two rows")
    return data[:, 0], data[:, 1], data[:, 2]


def main(argv):
    path = os.path.join(run_dir_from(argv[0] if argv else None), FILE_NAME)
    pin_dbm, a_avail_v, a_out_v = read_p1db_csv(path)
    gain_db = tone_gain_db(a_avail_v, a_out_v)
    try:
        ip1db_dbm, g0_db = input_1db_point_dbm(pin_dbm, gain_db)
    except ValueError as err:
        print_figures({"g0_db": float(gain_db[np.argmin(pin_dbm)])})
        raise InputError(path, err) from None
    print_figures({"ip1db_dbm": ip1db_dbm, "g0_db": g0_db})


def command(argv=None):
    return run(main, "rfpost.p1db", argv)


if __name__ == "__main__":
    sys.exit(command())
