"""step and wake benches: how long the tone gain takes to settle after a control edge.

    python -m rfpost.settle [RUN_DIR]   reads RUN_DIR/settle.txt (ngspice wrdata: time, v(rfin), v(rfout))
                                        and RUN_DIR/settle.edges (one line: edges_ns = T1 T2 ...)

The run after each edge, up to the next edge or the end, is cut into whole windows of WINDOW_PERIODS
periods of the 2.44 GHz tone. In each window the fundamental's amplitude at rfin and at rfout comes from a
correlation over the waveform resampled on a uniform grid (the window's edges interpolated, not snapped to
samples), and the tone gain is 20*log10(a_out/a_in). The final gain is the last window's. The settling time
is the end of the last window whose gain is more than TOLERANCE_DB from the final gain, less the edge; 0
when the first window is already within it. Prints settle_N_us for each edge N (from 1), final_N_db and
settle_us, the worse of them. A run with fewer than MIN_WINDOWS windows after an edge is an error.
"""

import os
import re
import sys

import numpy as np

from rfpost.cli import print_figures, read_text, run, run_dir_from
from rfpost.errors import InputError

F0_HZ = 2.44e9
WINDOW_PERIODS = 8
SAMPLES_PER_PERIOD = 32
TOLERANCE_DB = 0.5
MIN_WINDOWS = 4


def tone_amplitude(time, wave, t1, t2, f0=F0_HZ):
    """Amplitude of the f0 component of wave over [t1, t2], which holds whole periods."""
    periods = round((t2 - t1) * f0)
    if periods < 1 or abs((t2 - t1) * f0 - periods) > 1e-6:
        raise ValueError(f"window {t1:g} to {t2:g} s does not hold whole periods of {f0:g} Hz")
    grid = t1 + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * f0)
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * f0 * grid
    return 2 * np.hypot(np.mean(samples * np.cos(phase)), np.mean(samples * np.sin(phase)))


def window_gains_db(time, v_in, v_out, start, stop, f0=F0_HZ, periods=WINDOW_PERIODS):
    """Window end times and tone gains over [start, stop], whole windows from start."""
    width = periods / f0
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < MIN_WINDOWS:
        raise ValueError(f"{count} whole windows from {start * 1e9:g} to {stop * 1e9:g} ns; at least {MIN_WINDOWS} needed")
    ends, gains = [], []
    for k in range(count):
        t1 = start + k * width
        t2 = t1 + width
        ends.append(t2)
        gains.append(20 * np.log10(tone_amplitude(time, v_out, t1, t2, f0) / tone_amplitude(time, v_in, t1, t2, f0)))
    return np.array(ends), np.array(gains)


def settling_time(ends, gains, edge, tolerance_db=TOLERANCE_DB):
    """Time after edge at which the gain is last outside tolerance of the final window's gain; 0 if never."""
    final = gains[-1]
    outside = np.nonzero(np.abs(gains - final) > tolerance_db)[0]
    if outside.size == 0:
        return 0.0, float(final)
    return float(ends[outside[-1]] - edge), float(final)


def read_edges(path):
    """Edge times in seconds from a line `edges_ns = T1 T2 ...`, rising order."""
    text = read_text(path)
    match = re.fullmatch(r"\s*edges_ns\s*=\s*([0-9.eE+\- ]+?)\s*", text)
    if not match:
        raise InputError(path, "expected one line `edges_ns = T1 T2 ...`")
    try:
        edges = [float(word) * 1e-9 for word in match.group(1).split()]
    except ValueError:
        raise InputError(path, "an edge time is not a number") from None
    if not edges or any(b <= a for a, b in zip(edges, edges[1:])):
        raise InputError(path, "edges must be given in rising order")
    return edges


def read_waves(path):
    """time, v_in, v_out from wrdata with a names line and one shared time column."""
    read_text(path)
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as err:
        raise InputError(path, f"unparsed line: {err}") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise InputError(path, "expected three columns (time, v(rfin), v(rfout)) and more than 10 rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(path, "time does not rise on every row")
    return data[:, 0], data[:, 1], data[:, 2]


def main(argv):
    folder = run_dir_from(argv[0] if argv else None)
    time, v_in, v_out = read_waves(os.path.join(folder, "settle.txt"))
    edges = read_edges(os.path.join(folder, "settle.edges"))
    stops = edges[1:] + [time[-1]]
    figures, worst = {}, 0.0
    for number, (edge, stop) in enumerate(zip(edges, stops), start=1):
        if edge <= time[0] or edge >= time[-1]:
            raise InputError(folder, f"edge {edge * 1e9:g} ns is outside the run")
        try:
            ends, gains = window_gains_db(time, v_in, v_out, edge, stop)
        except ValueError as err:
            raise InputError(folder, err) from None
        settle, final = settling_time(ends, gains, edge)
        figures[f"settle_{number}_us"] = settle * 1e6
        figures[f"final_{number}_db"] = final
        worst = max(worst, settle)
    figures["settle_us"] = worst * 1e6
    print_figures(figures)


def command(argv=None):
    return run(main, "rfpost.settle", argv)


if __name__ == "__main__":
    sys.exit(command())
