"""The datasheet's typical curves from the bench output of a signoff run.

    python -m rfpost.curves SPEC_DIR OUT_DIR    SPEC_DIR is build/signoff/prairie_lna/spec of the last run

Writes OUT_DIR/curve_sparams.png (gain by the gain row's definition and S11 against frequency),
curve_nf.png, curve_detector.png (zeroed reading against input), curve_corners.png (gain and NF over
the corners) and curve_modes.png (high gain beside bypass, and the tone gain after bypass's edges and
after wake-up at typical). A missing bench folder or file fails.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rfpost import det, figures, noise, settle, sp  # noqa: E402
from rfpost.cli import run  # noqa: E402
from rfpost.errors import InputError  # noqa: E402
from rfpost.tables import read_csv_rows, read_number_columns  # noqa: E402
from rfpost.touchstone import read_two_port  # noqa: E402

CORNERS = ("tt_27C_1v20", "ss_85C_1v08", "ss_m40C_1v08", "ff_m40C_1v32", "ff_85C_1v08")
VALUES_HEADER = ("row", "where", "value", "unit", "netlist")
SIZE_IN = (5.0, 3.2)


def corner_file(spec_dir, bench, corner, name):
    path = os.path.join(spec_dir, bench, corner, name)
    if not os.path.isfile(path):
        raise InputError(path, "file is missing: run `make` (the signoff run) first")
    return path


def save(fig, out_dir, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out_dir, name), dpi=100)
    plt.close(fig)


def gain_and_s11(spec_dir, bench, corner):
    """Frequency (GHz), the gain row's voltage gain and S11 (dB) from 1 to 4 GHz of an sp-type bench."""
    ntwk = read_two_port(corner_file(spec_dir, bench, corner, sp.FILE_NAME), sp.Z0_PORTS_OHM)
    keep = (ntwk.f >= 1e9) & (ntwk.f <= 4e9)
    z0_ohm = ntwk.z0[0].real
    s11, s21 = ntwk.s[keep, 0, 0], ntwk.s[keep, 1, 0]
    return ntwk.f[keep] / 1e9, figures.gain_db(s11, s21, z0_ohm[0], z0_ohm[1]), figures.reflection_db(s11)


def sparams(spec_dir, out_dir):
    fig, (ax_gain, ax_s11) = plt.subplots(1, 2, figsize=(2 * SIZE_IN[0], SIZE_IN[1]))
    for corner in CORNERS:
        f_ghz, gain_db, s11_db = gain_and_s11(spec_dir, "sp", corner)
        ax_gain.plot(f_ghz, gain_db, label=corner)
        ax_s11.plot(f_ghz, s11_db, label=corner)
    for ax, label in ((ax_gain, "voltage gain (dB)"), (ax_s11, "S11 (dB)")):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(label)
        ax.grid(True, alpha=0.4)
    ax_s11.legend(fontsize=7)
    save(fig, out_dir, "curve_sparams.png")


def noise_figure(spec_dir, out_dir):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        data = read_number_columns(corner_file(spec_dir, "noise", corner, noise.FILE_NAME), 2)
        ax.plot(data[:, 0] / 1e9, noise.noise_figure_db(data[:, 1]), marker="o", ms=3, label=corner)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("noise figure (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=7)
    save(fig, out_dir, "curve_nf.png")


def detector(spec_dir, out_dir):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner in CORNERS:
        _, v_zero, pin_dbm, v_signal = det.read_det_csv(corner_file(spec_dir, "det", corner, det.FILE_NAME))
        zeroed_mv = 1e3 * det.zeroed_reading_v(v_signal, v_zero, "down")
        ax.semilogy(pin_dbm, zeroed_mv, marker="o", ms=3, label=corner)
    ax.set_xlabel("input at 2.44 GHz (dBm)")
    ax.set_ylabel("zeroed reading (mV)")
    ax.grid(True, which="both", alpha=0.4)
    ax.legend(fontsize=7)
    save(fig, out_dir, "curve_detector.png")


def corners(spec_dir, out_dir):
    rows = read_csv_rows(os.path.join(spec_dir, "values.csv"), VALUES_HEADER)
    value = {(r["row"], r["where"]): float(r["value"]) for _, r in rows}
    fig, (ax_gain, ax_nf) = plt.subplots(1, 2, figsize=(2 * SIZE_IN[0], SIZE_IN[1]))
    x = np.arange(len(CORNERS))
    for row, ax, marker in (("gain", ax_gain, "o"), ("chain", ax_gain, "s"), ("nf", ax_nf, "o")):
        missing = [c for c in CORNERS if (row, c) not in value]
        if missing:
            raise InputError(os.path.join(spec_dir, "values.csv"), f"row {row} has no value at {', '.join(missing)}")
        label = {"gain": "sp, gain row", "chain": "chain transient", "nf": "noise"}[row]
        ax.plot(x, [value[(row, c)] for c in CORNERS], marker=marker, linestyle="none", label=label)
    ax_gain.axhspan(14, 20, color="0.92")
    ax_gain.set_ylabel("gain at 2.44 GHz (dB)")
    ax_nf.set_ylabel("worst NF, 2.40 to 2.48 GHz (dB)")
    for ax in (ax_gain, ax_nf):
        ax.set_xticks(x, [c.replace("_", " ") for c in CORNERS], fontsize=7, rotation=20)
        ax.grid(True, alpha=0.4)
    ax_gain.legend(fontsize=7)
    save(fig, out_dir, "curve_corners.png")


def modes(spec_dir, out_dir):
    fig, (ax_gain, ax_s11, ax_time) = plt.subplots(1, 3, figsize=(3 * SIZE_IN[0], SIZE_IN[1]))
    for bench, style, name in (("sp", "-", "high gain"), ("sp_bypass", "--", "bypass")):
        for k, corner in enumerate(CORNERS):
            f_ghz, gain_db, s11_db = gain_and_s11(spec_dir, bench, corner)
            label = corner if bench == "sp" else None
            ax_gain.plot(f_ghz, gain_db, style, color=f"C{k}", label=label)
            ax_s11.plot(f_ghz, s11_db, style, color=f"C{k}")
    for bench, name in (("step", "bypass at 50 ns, high gain at 700 ns"), ("wake", "en and iref at 50 ns")):
        folder = os.path.dirname(corner_file(spec_dir, bench, CORNERS[0], "settle.txt"))
        time, v_in, v_out = settle.read_waves(os.path.join(folder, "settle.txt"))
        ends, gains = settle.window_gains_db(time, v_in, v_out, time[0] + 1e-9, time[-1])
        ax_time.plot(ends * 1e9, gains, label=name)
    for ax, label in ((ax_gain, "voltage gain (dB)"), (ax_s11, "S11 (dB)")):
        ax.axvspan(2.40, 2.48, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(label)
        ax.grid(True, alpha=0.4)
    ax_gain.plot([], [], "-", color="0.3", label="high gain")
    ax_gain.plot([], [], "--", color="0.3", label="bypass")
    ax_gain.legend(fontsize=6)
    ax_time.set_xlabel("time (ns)")
    ax_time.set_ylabel(f"tone gain at 2.44 GHz, {CORNERS[0]} (dB)")
    ax_time.grid(True, alpha=0.4)
    ax_time.legend(fontsize=7)
    save(fig, out_dir, "curve_modes.png")


def main(argv):
    if len(argv) != 2:
        raise InputError("(arguments)", "usage: python -m rfpost.curves SPEC_DIR OUT_DIR")
    spec_dir, out_dir = argv
    if not os.path.isdir(spec_dir):
        raise InputError(spec_dir, "run folder does not exist: run `make` (the signoff run) first")
    os.makedirs(out_dir, exist_ok=True)
    sparams(spec_dir, out_dir)
    noise_figure(spec_dir, out_dir)
    detector(spec_dir, out_dir)
    corners(spec_dir, out_dir)
    modes(spec_dir, out_dir)


def command(argv=None):
    return run(main, "rfpost.curves", argv)


if __name__ == "__main__":
    sys.exit(command())
