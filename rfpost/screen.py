"""Gain screen: the zeroed dcout reading against the gain row's figure over the screen configuration's runs.

    python -m rfpost.screen corners CONFIG                   the configuration's corner names
    python -m rfpost.screen record CONFIG OUT_DIR RECORD     reads OUT_DIR/CORNER/spec/screen/CORNER_sample_N/run.log,
                                                             writes RECORD and prints the fit and the limits
"""

import argparse
import glob
import os
import re
import sys
import tomllib

import numpy as np

from rfpost.cli import print_figures, read_text, run
from rfpost.errors import InputError
from rfpost.tables import parse_number

BENCH = "screen"
SAMPLES = 20
GAIN_LIMITS_DB = (14.0, 20.0)       # gain row
TESTER = {"temp": 27, "vdd": 1.2}   # the tester's conditions, which the screen is specified at
FIGURES = ("gain_db", "zeroed_mv")
LAW_SLOPE = 1.0                     # dB of gain per dB of zeroed reading, the detector's square law


def read_corners(path):
    """The [[corner]] tables of a configuration, each held to the tester's temperature and supply."""
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise InputError(path, f"not TOML: {err}") from None
    corners = config.get("corner", [])
    if not corners:
        raise InputError(path, "no [[corner]] tables")
    for corner in corners:
        if "name" not in corner or "process" not in corner:
            raise InputError(path, f"a corner without name or process: {corner}")
        for key, value in TESTER.items():
            if corner.get(key) != value:
                raise InputError(path, f"corner {corner['name']} has {key} = {corner.get(key)}, the tester's is {value}")
    return corners


def read_run(path):
    """gain_db and zeroed_mv as the deck printed them, each exactly once; the reading must be positive."""
    text = read_text(path)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise InputError(path, f"{len(found)} lines '{name} = ...', expected one")
        values[name] = parse_number(path, found[0], name)
    if values["zeroed_mv"] <= 0:
        raise InputError(path, f"zeroed_mv = {values['zeroed_mv']:g}: dcout did not fall with the tone")
    return values["gain_db"], values["zeroed_mv"]


def read_cells(path):
    """The blocks of a run's cells.spice, split into those extracted by the project and the rest."""
    text = read_text(path)
    blocks = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    extracted = re.findall(r"^\*\s*(\S+), extracted\b", text, flags=re.MULTILINE)
    if not blocks:
        raise InputError(path, "no .subckt")
    return tuple(b for b in blocks if b in extracted), tuple(b for b in blocks if b not in extracted)


def run_folders(out_dir, corner, samples):
    """The sample folders of one corner, exactly 1 to samples."""
    bench_dir = os.path.join(out_dir, corner, "spec", BENCH)
    found = sorted(glob.glob(os.path.join(bench_dir, f"{corner}_sample_*")))
    expected = [os.path.join(bench_dir, f"{corner}_sample_{n}") for n in range(1, samples + 1)]
    if sorted(expected) != found:
        raise InputError(bench_dir, f"{len(found)} sample folders, expected {corner}_sample_1 to _{samples}")
    return expected


def gather(out_dir, corners, samples):
    """Every run as (corner, sample, gain_db, zeroed_mv), the netlists' kinds, and the runs' times."""
    runs, netlists, seconds, starts, ends = [], set(), [], [], []
    for corner in corners:
        for sample, folder in enumerate(run_folders(out_dir, corner, samples), start=1):
            log, deck = os.path.join(folder, "run.log"), os.path.join(folder, "run.sp")
            gain_db, zeroed_mv = read_run(log)
            runs.append((corner, sample, gain_db, zeroed_mv))
            netlists.add(read_cells(os.path.join(folder, "cells.spice")))
            if not os.path.isfile(deck):
                raise InputError(deck, "file is missing")
            starts.append(os.path.getmtime(deck))
            ends.append(os.path.getmtime(log))
            seconds.append(ends[-1] - starts[-1])
    if len(netlists) != 1:
        raise InputError(out_dir, f"the runs simulated different netlists: {sorted(netlists)}")
    times = {"run_s_sum": float(np.sum(seconds)), "run_s_max": float(np.max(seconds)),
             "wall_s": float(np.max(ends) - np.min(starts))}
    return runs, netlists.pop(), times


def reading_db(zeroed_mv):
    """10*log10 of the zeroed reading in mV: a square law moves it 1 dB per dB of gain."""
    return 10 * np.log10(np.asarray(zeroed_mv, dtype=float))


def law_fit(zeroed_mv, gain_db, slope=LAW_SLOPE):
    """gain_db = slope*reading_db + intercept with the law's slope, the intercept by least squares;
    returns the intercept and gain - line."""
    x, y = reading_db(zeroed_mv), np.asarray(gain_db, dtype=float)
    if len(x) < 3:
        raise ValueError(f"{len(x)} runs: nothing to fit")
    intercept = float(np.mean(y - slope * x))
    return intercept, y - (slope * x + intercept)


def free_fit(zeroed_mv, gain_db):
    """Least-squares line gain_db = slope*reading_db + intercept; returns slope, intercept, gain - line."""
    x, y = reading_db(zeroed_mv), np.asarray(gain_db, dtype=float)
    if len(x) < 3 or np.ptp(x) <= 0:
        raise ValueError(f"{len(x)} runs spanning {np.ptp(x) if len(x) else 0:g} dB of reading: nothing to fit")
    (slope, intercept), *_ = np.linalg.lstsq(np.column_stack([x, np.ones_like(x)]), y, rcond=None)
    return float(slope), float(intercept), y - (slope * x + intercept)


def worst_error(residual_db):
    """Index and value of the largest |gain - predicted gain|."""
    i = int(np.argmax(np.abs(residual_db)))
    return i, float(abs(residual_db[i]))


def screen_limits_mv(slope, intercept, guard_db):
    """Zeroed readings whose predicted gain is 14 dB + guard and 20 dB - guard."""
    low_db, high_db = GAIN_LIMITS_DB[0] + guard_db, GAIN_LIMITS_DB[1] - guard_db
    if low_db >= high_db:
        raise ValueError(f"a guard band of {guard_db:g} dB leaves no pass band")
    return tuple(float(10 ** ((g - intercept) / slope / 10)) for g in (low_db, high_db))


def screen_figures(runs):
    """The law's fit, its worst error, the limits and the free fit from (corner, sample, gain_db, zeroed_mv) runs."""
    gain_db = np.array([r[2] for r in runs])
    zeroed_mv = np.array([r[3] for r in runs])
    intercept, residual = law_fit(zeroed_mv, gain_db)
    i, err_db = worst_error(residual)
    low_mv, high_mv = screen_limits_mv(LAW_SLOPE, intercept, err_db)
    free_slope, _, free_residual = free_fit(zeroed_mv, gain_db)
    return {
        "runs": len(runs),
        "slope_db_per_db": LAW_SLOPE,
        "intercept_db": intercept,
        "err_max_db": err_db,
        "err_rms_db": float(np.sqrt(np.mean(residual ** 2))),
        "worst_corner": runs[i][0],
        "worst_sample": runs[i][1],
        "limit_low_mv": low_mv,
        "limit_high_mv": high_mv,
        "free_slope_db_per_db": free_slope,
        "free_err_max_db": worst_error(free_residual)[1],
    }, residual


def process_only_error_db(corners, runs):
    """Worst error of the law's fit over the corners whose passives are typical."""
    names = {c["name"] for c in corners if c.get("res", "typ") == "typ" and c.get("cap", "typ") == "typ"}
    chosen = [r for r in runs if r[0] in names]
    _, residual = law_fit([r[3] for r in chosen], [r[2] for r in chosen])
    return worst_error(residual)[1]


def record_text(config_path, config_name, corners, runs, residual, figures, netlists, times):
    """doc/screen.md: the runs, the fit, the spread and the limits."""
    extracted, schematic = netlists
    process_err_db = process_only_error_db(corners, runs)
    g = figures["err_max_db"]
    lines = [
        "# Gain screen",
        "",
        f"Generated by `make screen` (`rfpost/screen.py`) from the runs of bench `{BENCH}` in the configuration",
        f"`{config_name}` ({config_path}); rerun it to renew this page.",
        "",
        "The tester reads dcout at 27 °C and 1.2 V, with no tone (ZERO) and with a −30 dBm tone at 2.44 GHz",
        "(SIGNAL), each at the end of the datasheet's dwell. The zeroed reading is V(ZERO) − V(SIGNAL). Every",
        "run prints it together with the gain row's figure (V(rfout)/V(rfin) at the matched pin into",
        "150 fF || 2 kOhm at 2.44 GHz, from an .ac of the same circuit), so that both come from one mismatch",
        "draw. " + (f"{', '.join(extracted)} are the finger-merged extracted netlists; " if extracted else "")
        + f"{', '.join(schematic)} are schematics.",
        "",
        "## Runs",
        "",
        f"{len(runs)} runs: {len(corners)} corners, {figures['runs'] // len(corners)} fixed-seed mismatch samples each.",
        "",
        "| corner | process | res | cap | gain (dB) | zeroed reading (mV) | worst error (dB) | outside the limits |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        name = corner["name"]
        index = [k for k, r in enumerate(runs) if r[0] == name]
        gains = [runs[k][2] for k in index]
        readings = [runs[k][3] for k in index]
        outside = sum(1 for r in readings if not figures["limit_low_mv"] <= r <= figures["limit_high_mv"])
        lines.append(
            f"| {name} | {corner['process']} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} "
            f"| {min(gains):.2f} to {max(gains):.2f} | {min(readings):.2f} to {max(readings):.2f} "
            f"| {max(abs(residual[k]) for k in index):.3f} | {outside} of {len(index)} |"
        )
    lines += [
        "",
        "## Fit and limits",
        "",
        "The predicted gain follows the detector's square law, gain = a + b·10·log10(reading / 1 mV) with",
        f"b = {figures['slope_db_per_db']:g} dB of gain per dB of reading, and a = {figures['intercept_db']:.3f} dB by least squares over every run.",
        f"The worst error of the predicted gain is {g:.3f} dB ({figures['worst_corner']}, sample {figures['worst_sample']}),",
        f"{figures['err_rms_db']:.3f} dB rms. The limits take that error as guard band.",
        "",
        f"Over the process corners alone (passives typical), the same law's worst error is "
        f"{process_err_db:.3f} dB. The detector's law is a ratio of rhigh resistors (its load over the bias",
        "resistor in lna_bias) times the weak-inversion curvature, so the resistor corner moves the reading",
        "mainly through the gain. What is left of it comes from the bias units' current density, which",
        "follows rhigh's absolute value.",
        "",
        "Mismatch in these runs is pessimistic. The merged netlists give each group of m fingers one draw",
        "of w and l, which overstates the gain's sigma by about 20 % against a per-finger netlist, and the",
        "guard band above carries that margin.",
        "",
        f"A free least-squares line through the same runs has a slope of {figures['free_slope_db_per_db']:.3f} dB per dB and a worst",
        f"error of {figures['free_err_max_db']:.3f} dB. It is not used for the limits. Its slope describes how mismatch and the",
        "corners move the gain and the detector's law together within the simulated spread, while the limits",
        "at 14 and 20 dB lie outside that spread, where a die whose gain alone has changed moves its reading by",
        "the square law.",
        "",
        "| limit | predicted gain (dB) | zeroed reading (mV) |",
        "|---|---|---|",
        f"| lower | {GAIN_LIMITS_DB[0] + g:.2f} | {figures['limit_low_mv']:.2f} |",
        f"| upper | {GAIN_LIMITS_DB[1] - g:.2f} | {figures['limit_high_mv']:.2f} |",
        "",
        "A die passes when its zeroed reading lies within these limits.",
        "",
        "## Run time",
        "",
        f"The runs took {times['run_s_sum'] / 60:.0f} min of simulation in all (longest {times['run_s_max']:.0f} s),",
        f"and {times['wall_s'] / 60:.0f} min from the first deck to the last log.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="rfpost.screen", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    corners_cmd = sub.add_parser("corners")
    corners_cmd.add_argument("config")
    record_cmd = sub.add_parser("record")
    record_cmd.add_argument("config")
    record_cmd.add_argument("out_dir")
    record_cmd.add_argument("record")
    record_cmd.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv)

    corners = read_corners(args.config)
    if args.command == "corners":
        print("\n".join(c["name"] for c in corners))
        return

    runs, netlists, times = gather(args.out_dir, [c["name"] for c in corners], args.samples)
    try:
        figures, residual = screen_figures(runs)
    except ValueError as err:
        raise InputError(args.out_dir, err) from None
    config_name = tomllib.loads(read_text(args.config)).get("name", os.path.splitext(os.path.basename(args.config))[0])
    text = record_text(args.config, config_name, corners, runs, residual, figures, netlists, times)
    with open(args.record, "w") as fh:
        fh.write(text)
    print_figures({k: v for k, v in figures.items() if not isinstance(v, str)} | times)


def command(argv=None):
    return run(main, "rfpost.screen", argv)


if __name__ == "__main__":
    sys.exit(command())
