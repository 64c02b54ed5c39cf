"""Gain screen: the zeroed dcout reading against the gain in both gain steps over the screen configuration's runs.

    python -m rfpost.screen corners CONFIG                      the configuration's corner names
    python -m rfpost.screen record CONFIG OUT_DIR RECORD LAW    reads OUT_DIR/CORNER/spec/screen/CORNER_sample_N/run.log,
                                                                writes RECORD and LAW, prints the fits and the limits
    python -m rfpost.screen law LAW [RUN_DIR]                   one run's screen_figures.txt against the recorded law
"""

import argparse
import glob
import os
import re
import sys
import tomllib

import numpy as np

from rfpost.cli import print_figures, read_text, run, run_dir_from
from rfpost.errors import InputError
from rfpost.tables import parse_number

BENCH = "screen"
SAMPLES = 20
TESTER = {"temp": 27, "vdd": 1.2}   # the tester's conditions, which the screen is specified at
LAW_SLOPE = 1.0                     # dB of gain per dB of zeroed reading, the detector's square law
FIGURES_FILE = "screen_figures.txt"

# gain steps: their figures, their row's limits, and the names they print under
STEPS = {
    "high_gain": {"gain": "gain_db", "reading": "zeroed_mv", "limits_db": (14.0, 20.0),
                  "prefix": "", "suffix": "", "title": "high gain"},
    "bypass": {"gain": "gain_bypass_db", "reading": "zeroed_bypass_mv", "limits_db": (-6.0, 4.0),
               "prefix": "bypass_", "suffix": "_bypass", "title": "bypass"},
}
GAIN_LIMITS_DB = STEPS["high_gain"]["limits_db"]
FIGURES = ("gain_db", "zeroed_mv", "gain_bypass_db", "zeroed_bypass_mv")
LAW_KEYS = ("intercept_db", "slope_db_per_db", "guard_db", "limit_low_mv", "limit_high_mv")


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
    """The four figures as the deck printed them, each exactly once; both zeroed readings must be positive."""
    text = read_text(path)
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise InputError(path, f"{len(found)} lines '{name} = ...', expected one")
        values[name] = parse_number(path, found[0], name)
    for step in STEPS.values():
        reading = step["reading"]
        if values[reading] <= 0:
            raise InputError(path, f"{reading} = {values[reading]:g}: dcout did not fall with the tone")
    return values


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
    """Every run as (corner, sample, figures), the netlists' kinds, and the runs' times."""
    runs, netlists, seconds, starts, ends = [], set(), [], [], []
    for corner in corners:
        for sample, folder in enumerate(run_folders(out_dir, corner, samples), start=1):
            log, deck = os.path.join(folder, "run.log"), os.path.join(folder, "run.sp")
            runs.append((corner, sample, read_run(log)))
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


def step_runs(runs, step):
    """One gain step's runs as (corner, sample, gain_db, zeroed_mv)."""
    gain, reading = STEPS[step]["gain"], STEPS[step]["reading"]
    return [(corner, sample, values[gain], values[reading]) for corner, sample, values in runs]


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


def screen_limits_mv(slope, intercept, guard_db, limits_db=GAIN_LIMITS_DB):
    """Zeroed readings whose predicted gain is the lower limit + guard and the upper limit - guard."""
    low_db, high_db = limits_db[0] + guard_db, limits_db[1] - guard_db
    if low_db >= high_db:
        raise ValueError(f"a guard band of {guard_db:g} dB leaves no pass band in {limits_db[0]:g} to {limits_db[1]:g} dB")
    return tuple(float(10 ** ((g - intercept) / slope / 10)) for g in (low_db, high_db))


def screen_figures(runs, limits_db=GAIN_LIMITS_DB):
    """The law's fit, its worst error, the limits and the free fit from one step's
    (corner, sample, gain_db, zeroed_mv) runs."""
    gain_db = np.array([r[2] for r in runs])
    zeroed_mv = np.array([r[3] for r in runs])
    intercept, residual = law_fit(zeroed_mv, gain_db)
    i, err_db = worst_error(residual)
    low_mv, high_mv = screen_limits_mv(LAW_SLOPE, intercept, err_db, limits_db)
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


def passives_typical(corner):
    return corner.get("res", "typ") == "typ" and corner.get("cap", "typ") == "typ"


def process_only_error_db(corners, runs):
    """Worst error of the law refitted over the corners whose passives are typical."""
    names = {c["name"] for c in corners if passives_typical(c)}
    chosen = [r for r in runs if r[0] in names]
    _, residual = law_fit([r[3] for r in chosen], [r[2] for r in chosen])
    return worst_error(residual)[1]


def corner_kinds(corners):
    """Corner names by kind: process (passives typical), resistor and capacitor corners."""
    return {
        "process": {c["name"] for c in corners if passives_typical(c)},
        "resistor": {c["name"] for c in corners if "_res_" in c["name"]},
        "capacitor": {c["name"] for c in corners if "_cap_" in c["name"]},
    }


def kind_errors_db(corners, runs, residual):
    """Worst error of the fit over every run, taken over each kind of corner; None for a kind without runs."""
    errors = {}
    for kind, names in corner_kinds(corners).items():
        chosen = [abs(residual[k]) for k, r in enumerate(runs) if r[0] in names]
        errors[kind] = max(chosen) if chosen else None
    return errors


def fit_steps(runs):
    """Each gain step's figures and residual, fitted on its own against its row's limits."""
    fits = {}
    for step, about in STEPS.items():
        chosen = step_runs(runs, step)
        fits[step] = (chosen, *screen_figures(chosen, about["limits_db"]))
    return fits


def law_text(fits):
    """The recorded law: each step's intercept, slope, guard band and limits, to 9 significant digits."""
    lines = [
        "# Generated by `make screen` (rfpost/screen.py record) together with doc/screen.md.",
        "# Do not edit this file. Rerun the screen to renew it.",
    ]
    for step, (_, figures, _) in fits.items():
        values = {
            "intercept_db": figures["intercept_db"],
            "slope_db_per_db": figures["slope_db_per_db"],
            "guard_db": figures["err_max_db"],
            "limit_low_mv": figures["limit_low_mv"],
            "limit_high_mv": figures["limit_high_mv"],
        }
        lines += ["", f"[{step}]"] + [f"{key} = {toml_float(values[key])}" for key in LAW_KEYS]
    return "\n".join(lines) + "\n"


def toml_float(value):
    text = f"{float(value):.9g}"
    return text if any(c in text for c in ".e") else text + ".0"


def read_law(path):
    """Both steps' tables of a recorded law, every key a finite number, the limits positive and in order."""
    try:
        law = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise InputError(path, f"not TOML: {err}") from None
    steps = {}
    for step in STEPS:
        table = law.get(step)
        if not isinstance(table, dict):
            raise InputError(path, f"no [{step}] table")
        values = {}
        for key in LAW_KEYS:
            value = table.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise InputError(path, f"[{step}] {key} is missing or not a number")
            if not np.isfinite(value):
                raise InputError(path, f"[{step}] {key} = {value} is not finite")
            values[key] = float(value)
        if values["slope_db_per_db"] == 0:
            raise InputError(path, f"[{step}] slope_db_per_db is 0")
        if not 0 < values["limit_low_mv"] < values["limit_high_mv"]:
            raise InputError(path, f"[{step}] limits {values['limit_low_mv']:g} to {values['limit_high_mv']:g} mV "
                                   "are not positive and in order")
        steps[step] = values
    return steps


def law_figures(law, values):
    """One run's figures against the recorded law: each step's predicted gain and its error, then whether
    each zeroed reading lies within its step's limits."""
    errors, limits = {}, {}
    for step, about in STEPS.items():
        suffix, line = about["suffix"], law[step]
        reading = values[about["reading"]]
        predicted_db = line["intercept_db"] + line["slope_db_per_db"] * float(reading_db([reading])[0])
        errors[f"predicted_gain{suffix}_db"] = predicted_db
        errors[f"law_err{suffix}_db"] = abs(predicted_db - values[about["gain"]])
        limits[f"in_limits{suffix}"] = int(line["limit_low_mv"] <= reading <= line["limit_high_mv"])
    return errors | limits


def runs_table(corners, runs, residual, figures, with_passives):
    """Per corner: gain and reading ranges, worst error and the count outside the step's limits."""
    if with_passives:
        lines = ["| corner | process | res | cap | gain (dB) | zeroed reading (mV) | worst error (dB) | outside the limits |",
                 "|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| corner | gain (dB) | zeroed reading (mV) | worst error (dB) | outside the limits |",
                 "|---|---|---|---|---|"]
    for corner in corners:
        name = corner["name"]
        index = [k for k, r in enumerate(runs) if r[0] == name]
        gains = [runs[k][2] for k in index]
        readings = [runs[k][3] for k in index]
        outside = sum(1 for r in readings if not figures["limit_low_mv"] <= r <= figures["limit_high_mv"])
        passives = f"| {corner['process']} | {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} " if with_passives else ""
        lines.append(
            f"| {name} {passives}"
            f"| {min(gains):.2f} to {max(gains):.2f} | {min(readings):.2f} to {max(readings):.2f} "
            f"| {max(abs(residual[k]) for k in index):.3f} | {outside} of {len(index)} |"
        )
    return lines


def record_text(config_path, config_name, law_path, corners, fits, netlists, times):
    """doc/screen.md: the runs, the fits, the spread and the limits of both gain steps."""
    extracted, schematic = netlists
    high_runs, high, high_residual = fits["high_gain"]
    bypass_runs, bypass, bypass_residual = fits["bypass"]
    process_err = {step: process_only_error_db(corners, chosen) for step, (chosen, _, _) in fits.items()}
    kind_err = {step: kind_errors_db(corners, chosen, residual) for step, (chosen, _, residual) in fits.items()}
    lines = [
        "# Gain screen",
        "",
        f"Generated by `make screen` (`rfpost/screen.py`) from the runs of bench `{BENCH}` in the configuration",
        f"`{config_name}` ({config_path}); rerun it to renew this page and the recorded law.",
        "",
        "The tester reads dcout at 27 °C and 1.2 V, with no tone (ZERO) and with a −30 dBm tone at 2.44 GHz",
        "(SIGNAL), each at the end of the datasheet's dwell. The zeroed reading is V(ZERO) − V(SIGNAL). Every",
        "run prints it together with the gain row's figure (V(rfout)/V(rfin) at the matched pin into",
        "150 fF || 2 kOhm at 2.44 GHz, from an .ac of the same circuit), so that both come from one mismatch",
        "draw. " + (f"{', '.join(extracted)} are the finger-merged extracted netlists; " if extracted else "")
        + f"{', '.join(schematic)} are schematics.",
        "",
        "The bypass step is screened the same way from the same run. The bypass reading V(ZERO) − V(SIGNAL_BYPASS)",
        "uses the same ZERO reading and a −11 dBm tone with bypass high, which puts the tank at about the",
        "amplitude that −30 dBm gives at high gain and keeps the reading inside the detector's window. Its",
        "gain is the gain row's definition with bypass high. Each step has its own fit and limits.",
        "",
        "## Runs",
        "",
        f"{high['runs']} runs: {len(corners)} corners, {high['runs'] // len(corners)} fixed-seed mismatch samples each.",
        "",
        "### High gain",
        "",
        *runs_table(corners, high_runs, high_residual, high, with_passives=True),
        "",
        "### Bypass",
        "",
        *runs_table(corners, bypass_runs, bypass_residual, bypass, with_passives=False),
        "",
        "## Fit and limits",
        "",
        "The predicted gain follows the detector's square law, gain = a + b·10·log10(reading / 1 mV) with",
        f"b = {high['slope_db_per_db']:g} dB of gain per dB of reading in both steps. The intercept a is fitted by least",
        "squares over every run of each step on its own, and the limits take that step's worst error of the",
        "predicted gain as guard band.",
        "",
        "| step | a (dB) | worst error (dB) | worst run | rms error (dB) | worst error, process corners alone (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for step, (_, figures, _) in fits.items():
        lines.append(
            f"| {STEPS[step]['title']} | {figures['intercept_db']:.3f} | {figures['err_max_db']:.3f} "
            f"| {figures['worst_corner']}, sample {figures['worst_sample']} | {figures['err_rms_db']:.3f} "
            f"| {process_err[step]:.3f} |"
        )
    lines += [
        "",
        "The process corners alone have their passives typical, and the law is refitted over them for the last",
        "column. The detector's law is a ratio of rhigh resistors (its load over the bias resistor in",
        "lna_bias) times the weak-inversion curvature, so the resistor corner moves the reading mainly through",
        "the gain. What is left of it comes from the bias units' current density, which follows rhigh's",
        "absolute value. The fit over every run has these worst errors on each kind of corner:",
        "",
        "### Worst error per corner kind",
        "",
        "| step | process corners (dB) | resistor corners (dB) | capacitor corners (dB) |",
        "|---|---|---|---|",
    ]
    for step, errors in kind_err.items():
        cells = " | ".join("none" if errors[kind] is None else f"{errors[kind]:.3f}"
                           for kind in ("process", "resistor", "capacitor"))
        lines.append(f"| {STEPS[step]['title']} | {cells} |")
    lines += [
        "",
        "The merged netlists give each group of m fingers one draw of w and l, so mismatch in these runs can",
        "only be overstated. On this revision the gain's sigma at typical over 60 samples is 0.087 dB merged",
        "and 0.091 dB per finger (the sp bench on both netlists), equal within the samples' spread.",
        "",
        f"A free least-squares line through the same runs has a slope of {high['free_slope_db_per_db']:.3f} dB per dB at high gain",
        f"(worst error {high['free_err_max_db']:.3f} dB) and {bypass['free_slope_db_per_db']:.3f} dB per dB in bypass "
        f"(worst error {bypass['free_err_max_db']:.3f} dB).",
        "It is not used for the limits. Its slope describes how mismatch and the corners move the gain and the",
        "detector's law together within the simulated spread, while the limits (14 and 20 dB at high gain,",
        "−6 and 4 dB in bypass) lie outside that spread, where a die whose gain alone has changed moves its",
        "reading by the square law.",
        "",
        "| step | limit | predicted gain (dB) | zeroed reading (mV) |",
        "|---|---|---|---|",
    ]
    for step, (_, figures, _) in fits.items():
        (low_db, high_db), guard = STEPS[step]["limits_db"], figures["err_max_db"]
        title = STEPS[step]["title"]
        lines += [
            f"| {title} | lower | {low_db + guard:.2f} | {figures['limit_low_mv']:.2f} |",
            f"| {title} | upper | {high_db - guard:.2f} | {figures['limit_high_mv']:.2f} |",
        ]
    lines += [
        "",
        "A die passes when the zeroed reading of each step lies within that step's limits. The law and the",
        f"limits are recorded to 9 significant digits in `{law_path}`, which `rfpost.screen law` reads to check",
        "one run's figures against them.",
        "",
        "## Run time",
        "",
        f"The runs took {times['run_s_sum'] / 60:.0f} min of simulation in all (longest {times['run_s_max']:.0f} s),",
        f"and {times['wall_s'] / 60:.0f} min from the first deck to the last log.",
        "",
    ]
    return "\n".join(lines)


def record(args):
    corners = read_corners(args.config)
    runs, netlists, times = gather(args.out_dir, [c["name"] for c in corners], args.samples)
    config_name = tomllib.loads(read_text(args.config)).get("name", os.path.splitext(os.path.basename(args.config))[0])
    try:
        fits = fit_steps(runs)
        text = record_text(args.config, config_name, args.law, corners, fits, netlists, times)
    except ValueError as err:
        raise InputError(args.out_dir, err) from None
    with open(args.record, "w", encoding="utf-8") as fh:
        fh.write(text)
    with open(args.law, "w", encoding="ascii") as fh:
        fh.write(law_text(fits))

    printed = {"runs": fits["high_gain"][1]["runs"]}
    for step, (_, figures, _) in fits.items():
        prefix = STEPS[step]["prefix"]
        printed |= {prefix + k: v for k, v in figures.items() if k != "runs" and not isinstance(v, str)}
    print_figures(printed | times)


def main(argv):
    parser = argparse.ArgumentParser(prog="rfpost.screen", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True)
    corners_cmd = sub.add_parser("corners")
    corners_cmd.add_argument("config")
    record_cmd = sub.add_parser("record")
    record_cmd.add_argument("config")
    record_cmd.add_argument("out_dir")
    record_cmd.add_argument("record")
    record_cmd.add_argument("law")
    record_cmd.add_argument("--samples", type=int, default=SAMPLES)
    law_cmd = sub.add_parser("law")
    law_cmd.add_argument("law")
    law_cmd.add_argument("run_dir", nargs="?")
    args = parser.parse_args(argv)

    if args.command == "corners":
        print("\n".join(c["name"] for c in read_corners(args.config)))
    elif args.command == "record":
        record(args)
    else:
        folder = run_dir_from(args.run_dir)
        law = read_law(args.law)
        print_figures(law_figures(law, read_run(os.path.join(folder, FIGURES_FILE))))


def command(argv=None):
    return run(main, "rfpost.screen", argv)


if __name__ == "__main__":
    sys.exit(command())
