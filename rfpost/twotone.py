"""twotone bench: IIP3 of the transistors from two equal tones at 2.44 and 2.46 GHz.

    python -m rfpost.twotone [RUN_DIR]   reads RUN_DIR/twotone-LEVEL.txt for each level (ngspice wrdata:
                                         time, v(src), v(rfin), v(rfout), ...), LEVEL the set power per tone
"""

import glob
import math
import os
import re
import sys

import numpy as np

from rfpost import iip3
from rfpost.cli import print_figures, read_text, run, run_dir_from
from rfpost.errors import InputError

RS_OHM = 50.0
F1_HZ, F2_HZ = 2.44e9, 2.46e9
BEAT_PERIODS = 2                 # the correlation window, in periods of f2 - f1
SAMPLES_PER_PERIOD = 64          # of the highest product, on the resampled grid
MAX_STEP_S = 4e-12               # a coarser record leaves linear interpolation 0.3 % off at 2.48 GHz
EQUAL_TONES_TOL_DB = 0.01
SLOPE_LEVELS_MIN_DB = 2.0        # the slope needs levels at least this far apart


def products_hz(f1_hz=F1_HZ, f2_hz=F2_HZ):
    """The two third-order products, the lower (2*f1 - f2) first."""
    low, high = min(f1_hz, f2_hz), max(f1_hz, f2_hz)
    return 2 * low - high, 2 * high - low


def correlate(time_s, wave, frequencies_hz, stop_s, width_s):
    """Complex amplitudes (2/T)*integral of wave*exp(-j*w*t) over [stop - width, stop] at each frequency.

    The waveform is resampled on a uniform grid by linear interpolation, so the window's edges fall
    between the simulator's samples and need not hit one. The window must hold a whole number of periods
    of every frequency.
    """
    time_s = np.asarray(time_s, dtype=float)
    start_s = stop_s - width_s
    if start_s < time_s[0] or stop_s > time_s[-1] + 1e-15:
        raise ValueError(f"the window {start_s * 1e9:.4g} to {stop_s * 1e9:.4g} ns is not inside the record "
                         f"({time_s[0] * 1e9:.4g} to {time_s[-1] * 1e9:.4g} ns)")
    for f_hz in frequencies_hz:
        periods = f_hz * width_s
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"the window holds {periods:.6g} periods of {f_hz:.6g} Hz, not a whole number")
    count = int(round(width_s * max(frequencies_hz) * SAMPLES_PER_PERIOD))
    grid = start_s + (np.arange(count) + 0.5) * width_s / count
    samples = np.interp(grid, time_s, np.asarray(wave, dtype=float))
    return [complex(2 * np.mean(samples * np.exp(-2j * np.pi * f_hz * grid))) for f_hz in frequencies_hz]


def level_figures(time_s, v_src, v_out, f1_hz=F1_HZ, f2_hz=F2_HZ, beat_periods=BEAT_PERIODS):
    """Available power per tone, the tones and products at the output (dBV), and IIP3 (dBm).

    The window is the last beat_periods periods of f2 - f1. Each product is held against the nearer tone
    (IIP3 = Pin + (Pfund - Pim3)/2), and iip3_dbm is the worse of the two.
    """
    time_s = np.asarray(time_s, dtype=float)
    if len(time_s) < 2 or np.any(np.diff(time_s) <= 0):
        raise ValueError("time does not rise on every row")
    if np.max(np.diff(time_s)) > MAX_STEP_S:
        raise ValueError(f"a time step of {np.max(np.diff(time_s)) * 1e12:.3g} ps, more than "
                         f"{MAX_STEP_S * 1e12:.3g} ps")
    width_s = beat_periods / abs(f2_hz - f1_hz)
    if time_s[-1] - time_s[0] < width_s:
        raise ValueError(f"the record is {(time_s[-1] - time_s[0]) * 1e9:.4g} ns long, shorter than "
                         f"{beat_periods} beat period(s) of {width_s * 1e9:.4g} ns")
    im_low_hz, im_high_hz = products_hz(f1_hz, f2_hz)
    low_hz, high_hz = min(f1_hz, f2_hz), max(f1_hz, f2_hz)
    frequencies = [low_hz, high_hz, im_low_hz, im_high_hz]
    src = correlate(time_s, v_src, frequencies[:2], time_s[-1], width_s)
    out = correlate(time_s, v_out, frequencies, time_s[-1], width_s)
    a_src = [abs(value) for value in src]
    if min(a_src) <= 0 or abs(20 * math.log10(a_src[1] / a_src[0])) > EQUAL_TONES_TOL_DB:
        raise ValueError(f"the source's tones are not equal: {a_src[0]:.6g} V and {a_src[1]:.6g} V")
    if min(abs(value) for value in out) <= 0:
        raise ValueError("a tone or a product is absent from the output")
    pin_dbm = 10 * math.log10((a_src[0] / 2) ** 2 / (2 * RS_OHM) / 1e-3)
    fund_low, fund_high, im_low, im_high = (20 * math.log10(abs(value)) for value in out)
    lower = iip3.iip3_dbm(pin_dbm, fund_low, im_low)
    upper = iip3.iip3_dbm(pin_dbm, fund_high, im_high)
    return {"pin_dbm": pin_dbm, "fund_dbv": (fund_low + fund_high) / 2, "im3_dbv": max(im_low, im_high),
            "im3_low_dbv": im_low, "im3_high_dbv": im_high,
            "iip3_dbm": min(lower, upper), "iip3_mean_dbm": (lower + upper) / 2}


def slope_db_per_db(low, high):
    """IM3's rise (the larger product) over the input's rise between two levels."""
    step_db = high["pin_dbm"] - low["pin_dbm"]
    if abs(step_db) < SLOPE_LEVELS_MIN_DB:
        raise ValueError(f"levels {low['pin_dbm']:.4g} and {high['pin_dbm']:.4g} dBm are too close for a slope")
    return (high["im3_dbv"] - low["im3_dbv"]) / step_db


def read_waves(path, wanted=("v(src)", "v(rfout)")):
    """time and the wanted columns from wrdata with a names line and one shared time column."""
    text = read_text(path).splitlines()
    names = text[0].split()
    for name in wanted:
        if name not in names:
            raise InputError(path, f"no column {name} in the names line '{text[0].strip()}'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise InputError(path, f"unparsed line: {err}") from None
    if data.shape[1] != len(names) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise InputError(path, f"expected {len(names)} finite columns and more than 10 rows")
    return (data[:, 0],) + tuple(data[:, names.index(name)] for name in wanted)


def read_levels(folder):
    """(set level in dBm, path) of every twotone-LEVEL.txt, lowest level first."""
    found = []
    for path in glob.glob(os.path.join(folder, "twotone*.txt")):
        match = re.fullmatch(r"twotone(-?[0-9.]+)\.txt", os.path.basename(path))
        if match:
            found.append((float(match.group(1)), path))
    if len(found) < 2:
        raise InputError(folder, f"{len(found)} twotone-LEVEL.txt record(s); the slope needs 2 levels")
    return sorted(found)


def figures_of(folder):
    """The bench's figures from the records in folder."""
    levels = []
    for _, path in read_levels(folder):
        try:
            levels.append(level_figures(*read_waves(path)))
        except ValueError as err:
            raise InputError(path, err) from None
    try:
        slope = slope_db_per_db(levels[0], levels[1])
    except ValueError as err:
        raise InputError(folder, err) from None
    lowest = levels[0]
    figures = {"iip3_dbm": lowest["iip3_dbm"], "iip3_mean_dbm": lowest["iip3_mean_dbm"],
               "im3_slope_db_per_db": slope}
    for number, level in enumerate(levels, start=1):
        figures[f"pin_{number}_dbm"] = level["pin_dbm"]
        figures[f"fund_{number}_dbv"] = level["fund_dbv"]
        figures[f"im3_{number}_dbv"] = level["im3_dbv"]
        figures[f"iip3_{number}_dbm"] = level["iip3_dbm"]
    return figures


def main(argv):
    print_figures(figures_of(run_dir_from(argv[0] if argv else None)))


def command(argv=None):
    return run(main, "rfpost.twotone", argv)


if __name__ == "__main__":
    sys.exit(command())
