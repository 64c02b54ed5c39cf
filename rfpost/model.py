"""model bench: the real-number model's parameters from block simulations, and its figures from Icarus.

    python -m rfpost.model load RUN_DIR      reads det_y.txt; prints c_det_f, the detector's load on the tank
    python -m rfpost.model params RUN_DIR    reads det_y.txt, det_law.txt, core_op.txt, core_ac.txt,
                                             core_noise.txt, core_tone.txt, core_twotone.txt, bypass_ac.txt,
                                             bypass_noise.txt, bypass_twotone.txt, afe/lna.s2p and
                                             afe_bypass/lna.s2p; prints the parameters and writes
                                             lna_model.params and lna_model_params.svh
    python -m rfpost.model tones RUN_DIR     reads lna_model.params, tones_params.txt, the model's records
                                             (tones_two.csv, tones_one.csv, tones_bypass_two.csv,
                                             tones_bypass_one.csv), afe/sp_figures.txt,
                                             afe_bypass/sp_figures.txt and twotone/twotone-LEVEL.txt; prints
                                             iip3_dbm, gain_err_db and their bypass and transistor peers
    python -m rfpost.model records DIR PNG   reads DIR/params.txt, DIR/two_*.csv and DIR/one_*.csv; prints
                                             the records page in Markdown and draws the tones and IM3
                                             against the input level in PNG
"""

import glob
import math
import os
import sys

import numpy as np

from rfpost import figures, iip3, noise, sp, twotone
from rfpost.cli import print_figures, read_text, run, run_dir_from
from rfpost.errors import InputError
from rfpost.tables import parse_number, read_number_columns
from rfpost.touchstone import read_two_port

RS_OHM = 50.0                # the RF pin's source; the model's rfin is half its EMF
F_SPOT_HZ = 2.44e9           # gain row, detector tone, spot NF
F1_HZ, F2_HZ = 2.44e9, 2.46e9  # iip3 row
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))
NO_TONE_V = 1e-3             # a tank amplitude below this is the detector's no-tone reading
CLOSED_FORM_TOL_DB = 0.1     # IM3's intercept against the cubic's closed form, in the model
EQUAL_TONES_TOL_DB = 0.01

# figure printed by the bench: model parameter
PARAMETERS = {
    "peak_gain_db": "GAIN_DB",
    "f0_hz": "F0_HZ",
    "q_loaded": "Q_LOADED",
    "tank_over_out": "TANK_OVER_OUT",
    "pin_over_matched": "PIN_OVER_MATCHED",
    "a3_per_v2": "A3_PER_V2",
    "nf_db": "NF_DB",
    "bypass_gain_db": "GAIN_BYPASS_DB",
    "bypass_f0_hz": "F0_BYPASS_HZ",
    "bypass_q_loaded": "Q_BYPASS",
    "bypass_tank_over_out": "TANK_OVER_OUT_BYPASS",
    "bypass_pin_over_matched": "PIN_OVER_MATCHED_BYPASS",
    "bypass_a3_per_v2": "A3_BYPASS_PER_V2",
    "bypass_nf_db": "NF_BYPASS_DB",
    "det_offset_v": "DET_OFFSET_V",
    "det_k_per_v2": "DET_K_PER_V2",
    "vbmon_v": "VBMON_V",
}


# bandpass

def bandpass_fit(f_hz, gain):
    """Peak gain (dB), f0 and loaded Q of a measured voltage gain.

    f0 and the peak come from a parabola through the three points around the largest |gain| (in dB);
    Q = f0/(f_hi - f_lo), the -3 dB edges taken linearly in dB between the points that bracket them.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    gain_db = figures.magnitude_db(np.asarray(gain))
    i = int(np.argmax(gain_db))
    if i == 0 or i == len(f_hz) - 1:
        raise ValueError(f"the gain peaks at the sweep's edge ({f_hz[i]:.6g} Hz): no resonance inside it")
    y0, y1, y2 = gain_db[i - 1:i + 2]
    step = (f_hz[i + 1] - f_hz[i - 1]) / 2
    shift = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    f0_hz = f_hz[i] + shift * step
    peak_db = y1 - 0.25 * (y0 - y2) * shift
    edge_db = peak_db + HALF_POWER_DB

    def crossing(indices):
        previous = i
        for k in indices:
            if gain_db[k] <= edge_db:
                return f_hz[previous] + (edge_db - gain_db[previous]) * (f_hz[k] - f_hz[previous]) / (gain_db[k] - gain_db[previous])
            previous = k
        raise ValueError(f"the gain does not fall 3 dB below its peak of {peak_db:.4g} dB inside the sweep")

    f_lo_hz = crossing(range(i - 1, -1, -1))
    f_hi_hz = crossing(range(i + 1, len(f_hz)))
    return float(peak_db), float(f0_hz), float(f0_hz / (f_hi_hz - f_lo_hz))


# compression

def cubic_coefficient(a_in_v, a_out_v):
    """a3 (1/V^2, with a1 = 1) from the fundamental's gain in a single-tone sweep.

    For y = a1*x + a3*x^3 the fundamental's gain is G(A) = a1*(1 + 3/4*(a3/a1)*A^2) (Razavi, "RF
    Microelectronics", 2nd ed., section 2.2.1). G is fitted as g0 + g1*A^2 + g2*A^4, the A^4 term taking
    up the fifth order; a3 = 4/3*g1/g0. Returns (a3, g0).
    """
    a_in_v = np.asarray(a_in_v, dtype=float)
    a_out_v = np.asarray(a_out_v, dtype=float)
    if len(a_in_v) < 4:
        raise ValueError(f"{len(a_in_v)} level(s); the fit needs 4 or more")
    if len(np.unique(a_in_v)) != len(a_in_v):
        raise ValueError("two levels have the same input amplitude")
    g2, g1, g0 = np.polyfit(a_in_v ** 2, a_out_v / a_in_v, 2)
    return float(4 / 3 * g1 / g0), float(g0)


def cubic_from_two_tones(a1_pin_v, a2_pin_v, ratio_lower, ratio_upper):
    """|a3| (1/V^2, with a1 = 1) from IM3 over its nearer tone at the output, two tones at the pin.

    For y = a1*(x + a3*x^3) each product over its nearer tone is 3/4*|a3|*A1*A2 (Razavi, "RF
    Microelectronics", 2nd ed., the section on intermodulation). The geometric mean of the two ratios takes out the
    bandpass's tilt across the pair, as the model's own mean of its two products does.
    """
    if min(a1_pin_v, a2_pin_v, ratio_lower, ratio_upper) <= 0:
        raise ValueError("a tone or a product is absent")
    return 4 / 3 * math.sqrt(ratio_lower * ratio_upper) / (a1_pin_v * a2_pin_v)


def two_tone_cubic(time_s, pin_v, out_v, f1_hz=F1_HZ, f2_hz=F2_HZ):
    """|a3| from a two-tone record of the pin and the output, over its last two beat periods."""
    width_s = twotone.BEAT_PERIODS / abs(f2_hz - f1_hz)
    if time_s[-1] - time_s[0] < width_s:
        raise ValueError(f"the record is shorter than {twotone.BEAT_PERIODS} beat periods")
    lower_hz, upper_hz = twotone.products_hz(f1_hz, f2_hz)
    a1, a2 = (abs(a) for a in twotone.correlate(time_s, pin_v, (f1_hz, f2_hz), time_s[-1], width_s))
    fund1, fund2, im_lower, im_upper = (abs(a) for a in twotone.correlate(
        time_s, out_v, (f1_hz, f2_hz, lower_hz, upper_hz), time_s[-1], width_s))
    return cubic_from_two_tones(a1, a2, im_lower / fund1, im_upper / fund2)


def iip3_closed_form_dbm(a3_per_v2, pin_over_matched=1.0, rs_ohm=RS_OHM):
    """IIP3 of a cubic, per tone available from rs: A_IP3^2 = 4/(3*|a3|) at the pin, whose amplitude is
    |1 + S11| times half the EMF, P = (EMF/2)^2/(2*Rs)."""
    return 10 * math.log10(4 / (3 * abs(a3_per_v2)) / pin_over_matched ** 2 / (2 * rs_ohm) / 1e-3)


def pin_dbm_of(amplitude_v, rs_ohm=RS_OHM):
    """Available power of a tone whose source has an EMF of twice amplitude_v."""
    return 10 * math.log10(amplitude_v ** 2 / (2 * rs_ohm) / 1e-3)


# detector

def detector_law(a_tank_v, vdet_v):
    """Offset and k of vdet = offset + k*A^2, and the worst distance of a level from that law in dB.

    The offset is the reading with no tone. k is fitted in dB with the slope held at 1 (the geometric
    mean of (vdet - offset)/A^2), so every level weighs alike, as in the detector row.
    """
    a_tank_v = np.asarray(a_tank_v, dtype=float)
    vdet_v = np.asarray(vdet_v, dtype=float)
    quiet = a_tank_v < NO_TONE_V
    if np.count_nonzero(quiet) != 1:
        raise ValueError(f"{np.count_nonzero(quiet)} levels without a tone; the law needs exactly 1")
    if np.count_nonzero(~quiet) < 2:
        raise ValueError("fewer than 2 levels with a tone")
    offset_v = float(vdet_v[quiet][0])
    change_v = vdet_v[~quiet] - offset_v
    if np.any(change_v == 0) or not (np.all(change_v < 0) or np.all(change_v > 0)):
        raise ValueError(f"vdet does not move one way with the tone: changes {change_v.tolist()} V")
    ratio = change_v / a_tank_v[~quiet] ** 2
    k = float(np.sign(ratio[0]) * np.exp(np.mean(np.log(np.abs(ratio)))))
    law_err_db = float(np.max(np.abs(10 * np.log10(ratio / k))))
    return offset_v, k, law_err_db


def input_capacitance_f(f_hz, admittance):
    """C = Im(Y)/(2*pi*f)."""
    return float(np.imag(admittance) / (2 * np.pi * f_hz))


# tones in a record

def tone_amplitude(t_s, y, f_hz):
    """Amplitude of the tone at f_hz: (2/N)*|sum y*exp(-j*2*pi*f*t)| over evenly spaced samples.

    The record must hold a whole number of periods of f_hz, so that no other tone leaks into it.
    """
    t_s = np.asarray(t_s, dtype=float)
    step = np.diff(t_s)
    if len(t_s) < 2 or np.any(np.abs(step - step.mean()) > 1e-6 * step.mean()) or step.mean() <= 0:
        raise ValueError("samples are not evenly spaced in time")
    periods = f_hz * len(t_s) * step.mean()
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the record holds {periods:.6g} periods of {f_hz:.6g} Hz, not a whole number")
    return float(2 / len(t_s) * np.abs(np.sum(np.asarray(y) * np.exp(-2j * np.pi * f_hz * t_s))))


def two_tone_figures(t_s, rfin_v, rfout_v, f1_hz=F1_HZ, f2_hz=F2_HZ):
    """IIP3 (dBm per tone, available) from the record of two equal tones.

    The products at 2*f1 - f2 and 2*f2 - f1 are each held against the nearer tone; iip3_dbm is the worse
    of the two. Across the pair a bandpass tilts them in opposite directions, so their mean is the
    intercept of the nonlinearity alone.
    """
    a1_in, a2_in = tone_amplitude(t_s, rfin_v, f1_hz), tone_amplitude(t_s, rfin_v, f2_hz)
    if abs(20 * math.log10(a2_in / a1_in)) > EQUAL_TONES_TOL_DB:
        raise ValueError(f"the tones at the pin are not equal: {a1_in:.6g} V and {a2_in:.6g} V")
    pin_dbm = pin_dbm_of(a1_in)
    out = {f: tone_amplitude(t_s, rfout_v, f) for f in (f1_hz, f2_hz, 2 * f1_hz - f2_hz, 2 * f2_hz - f1_hz)}
    if min(out.values()) <= 0:
        raise ValueError("a tone or a product is absent from rfout")
    db = {f: 20 * math.log10(a) for f, a in out.items()}
    lower = iip3.iip3_dbm(pin_dbm, db[f1_hz], db[2 * f1_hz - f2_hz])
    upper = iip3.iip3_dbm(pin_dbm, db[f2_hz], db[2 * f2_hz - f1_hz])
    return {"pin_dbm": pin_dbm, "iip3_dbm": min(lower, upper), "iip3_mean_dbm": (lower + upper) / 2,
            "fund_dbv": db[f1_hz], "im3_dbv": max(db[2 * f1_hz - f2_hz], db[2 * f2_hz - f1_hz])}


def tone_gain_db(t_s, rfin_v, rfout_v, f_hz=F_SPOT_HZ):
    """20*log10 of the tone's amplitude at rfout over its amplitude at rfin."""
    return 20 * math.log10(tone_amplitude(t_s, rfout_v, f_hz) / tone_amplitude(t_s, rfin_v, f_hz))


def pin_over_matched(path):
    """|1 + S11| at 2.44 GHz of an sp bench's Touchstone file: the pin's voltage over half the EMF."""
    ntwk = read_two_port(path, sp.Z0_PORTS_OHM)
    try:
        i = figures.index_at(ntwk.f, F_SPOT_HZ)
    except ValueError as err:
        raise InputError(path, err) from None
    return float(abs(1 + ntwk.s[i, 0, 0]))


# files

def read_figure_file(path, names):
    """The named values of a file of `name = value` lines; every line must have that form."""
    values = {}
    for line_no, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, sep, text = line.partition("=")
        if not sep or not name.strip():
            raise InputError(path, f"line {line_no} is not 'name = value': '{line.strip()}'")
        values[name.strip()] = parse_number(path, text.strip(), f"line {line_no}")
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(path, f"no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_groups(path, names):
    """Rows of a file of `name = value` lines written a group at a time in the order of names ('*' lines
    are comments), as an (n_rows, len(names)) array."""
    rows, row = [], []
    for line_no, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, sep, text = line.partition("=")
        expected = names[len(row)]
        if not sep or name.strip() != expected:
            raise InputError(path, f"line {line_no}: expected '{expected} = value', got '{line.strip()}'")
        row.append(parse_number(path, text.strip(), f"line {line_no}"))
        if len(row) == len(names):
            rows.append(row)
            row = []
    if row:
        raise InputError(path, f"the last group stops after {', '.join(names[:len(row)])}")
    if not rows:
        raise InputError(path, "no data rows")
    return np.array(rows)


def read_record(path):
    """t_s, rfin_v, rfout_v of a tone record."""
    header = ("t_s", "rfin_v", "rfout_v")
    text = read_text(path).splitlines()
    if not text or [c.strip() for c in text[0].split(",")] != list(header):
        raise InputError(path, f"header is not '{','.join(header)}'")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as err:
        raise InputError(path, f"not a table of numbers: {err}") from None
    if data.shape[1] != 3 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise InputError(path, "needs 2 or more rows of 3 finite numbers")
    return data[:, 0], data[:, 1], data[:, 2]


def admittances(run_dir):
    """Y of lna_det's input at 2.44 GHz in mission mode and in test mode (det_y.txt)."""
    path = os.path.join(run_dir, "det_y.txt")
    data = read_number_columns(path, 5)
    if len(data) != 1:
        raise InputError(path, f"{len(data)} rows, expected 1 (2.44 GHz)")
    f_hz, y_off_re, y_off_im, y_on_re, y_on_im = data[0]
    if abs(f_hz - F_SPOT_HZ) > figures.F_RTOL * F_SPOT_HZ:
        raise InputError(path, f"frequency {f_hz:.6g} Hz, expected {F_SPOT_HZ:.6g} Hz")
    c_off = input_capacitance_f(f_hz, complex(y_off_re, y_off_im))
    c_on = input_capacitance_f(f_hz, complex(y_on_re, y_on_im))
    if c_off <= 0 or c_on <= 0:
        raise InputError(path, f"the input is not capacitive: {c_off:.4g} F and {c_on:.4g} F")
    return c_off, c_on


def path_parameters(run_dir, prefix):
    """Peak gain, f0, Q, tank over rfout and NF of a path from PREFIX_ac.txt and PREFIX_noise.txt."""
    path = os.path.join(run_dir, f"{prefix}_ac.txt")
    ac = read_number_columns(path, 5)
    f_hz = ac[:, 0]
    gain = ac[:, 1] + 1j * ac[:, 2]
    tank = ac[:, 3] + 1j * ac[:, 4]
    if np.any(np.diff(f_hz) <= 0):
        raise InputError(path, "frequencies are not increasing")
    try:
        peak_db, f0_hz, q_loaded = bandpass_fit(f_hz, gain)
        i = figures.index_at(f_hz, F_SPOT_HZ)
    except ValueError as err:
        raise InputError(path, err) from None

    path = os.path.join(run_dir, f"{prefix}_noise.txt")
    data = read_number_columns(path, 2)
    try:
        nf = noise.noise_figures(data[:, 0], data[:, 1])
    except ValueError as err:
        raise InputError(path, err) from None
    return peak_db, f0_hz, q_loaded, float(abs(tank[i] / gain[i])), nf


def two_tone_a3(run_dir, name):
    """|a3| from a two-tone record NAME (time, v(rfin), v(rfout))."""
    path = os.path.join(run_dir, name)
    try:
        return two_tone_cubic(*twotone.read_waves(path, ("v(rfin)", "v(rfout)")))
    except ValueError as err:
        raise InputError(path, err) from None


def block_parameters(run_dir):
    """The model's parameters and the bench's other block figures, from the block simulations' files."""
    c_off, c_on = admittances(run_dir)

    path = os.path.join(run_dir, "det_law.txt")
    law = read_groups(path, ("a_tank_v", "vdet_v", "vdet_early_v"))
    try:
        offset_v, k, law_err_db = detector_law(law[:, 0], law[:, 1])
    except ValueError as err:
        raise InputError(path, err) from None
    if k >= 0:
        raise InputError(path, f"vdet rises with the tone (k = {k:.4g} /V^2); it must fall")

    vbmon_v = read_figure_file(os.path.join(run_dir, "core_op.txt"), ["vbmon_v"])["vbmon_v"]

    peak_db, f0_hz, q_loaded, tank_over_out, nf = path_parameters(run_dir, "core")
    bypass_db, bypass_f0_hz, bypass_q, bypass_tank_over_out, bypass_nf = path_parameters(run_dir, "bypass")

    # The single-tone sweep's magnitude misses the AM-PM, which IM3 sees, so a3's size comes from the
    # two-tone run and only its sign from the sweep. The bypass path's switches compress.
    path = os.path.join(run_dir, "core_tone.txt")
    tone = read_groups(path, ("pin_dbm", "a_in_v", "a_out_v"))
    if np.any(tone[:, 1:] <= 0):
        raise InputError(path, "an amplitude is not positive")
    try:
        a3_tone, g0 = cubic_coefficient(tone[:, 1], tone[:, 2])
    except ValueError as err:
        raise InputError(path, err) from None
    a3 = math.copysign(two_tone_a3(run_dir, "core_twotone.txt"), a3_tone)
    bypass_a3 = -two_tone_a3(run_dir, "bypass_twotone.txt")

    pin = pin_over_matched(os.path.join(run_dir, "afe", sp.FILE_NAME))
    bypass_pin = pin_over_matched(os.path.join(run_dir, "afe_bypass", sp.FILE_NAME))

    return {
        "c_det_ff": c_off * 1e15,
        "c_det_on_ff": c_on * 1e15,
        "peak_gain_db": peak_db,
        "f0_hz": f0_hz,
        "q_loaded": q_loaded,
        "tank_over_out": tank_over_out,
        "pin_over_matched": pin,
        "core_tone_gain_db": 20 * math.log10(g0),
        "a3_tone_per_v2": a3_tone,
        "a3_per_v2": a3,
        "iip3_closed_dbm": iip3_closed_form_dbm(a3, pin),
        "nf_db": nf["nf_at_2g44_db"],
        "nf_max_db": nf["nf_max_db"],
        "bypass_gain_db": bypass_db,
        "bypass_f0_hz": bypass_f0_hz,
        "bypass_q_loaded": bypass_q,
        "bypass_tank_over_out": bypass_tank_over_out,
        "bypass_pin_over_matched": bypass_pin,
        "bypass_a3_per_v2": bypass_a3,
        "bypass_iip3_closed_dbm": iip3_closed_form_dbm(bypass_a3, bypass_pin),
        "bypass_nf_db": bypass_nf["nf_at_2g44_db"],
        "det_offset_v": offset_v,
        "det_k_per_v2": k,
        "det_law_err_db": law_err_db,
        "det_settle_uv": float(np.max(np.abs(law[:, 1] - law[:, 2])) * 1e6),
        "vbmon_v": vbmon_v,
    }


# commands

def load(run_dir):
    c_off, _ = admittances(run_dir)
    print_figures({"c_det_f": c_off})


def params(run_dir):
    values = block_parameters(run_dir)
    with open(os.path.join(run_dir, "lna_model.params"), "w") as handle:
        for figure, parameter in PARAMETERS.items():
            handle.write(f"{parameter} = {values[figure]:.9g}\n")
    with open(os.path.join(run_dir, "lna_model_params.svh"), "w") as handle:
        for figure, parameter in PARAMETERS.items():
            handle.write(f".{parameter}({values[figure]:.9g}),\n")
    print_figures(values)


def model_tones(run_dir, two_name, one_name, a3_per_v2, pin):
    """The model's IIP3 (dBm) from its two-tone record, held against its cubic's closed form, and its
    one-tone gain over the pin (dB)."""
    path = os.path.join(run_dir, two_name)
    try:
        two = two_tone_figures(*read_record(path))
    except ValueError as err:
        raise InputError(path, err) from None
    closed_dbm = iip3_closed_form_dbm(a3_per_v2, pin)
    if abs(two["iip3_mean_dbm"] - closed_dbm) > CLOSED_FORM_TOL_DB:
        raise InputError(path, f"IIP3 from IM3 at {two['pin_dbm']:.4g} dBm is {two['iip3_mean_dbm']:.4g} dBm "
                               f"(mean of the two products), the cubic's closed form {closed_dbm:.4g} dBm")
    path = os.path.join(run_dir, one_name)
    try:
        gain_db = tone_gain_db(*read_record(path)) - 20 * math.log10(pin)
    except ValueError as err:
        raise InputError(path, err) from None
    return two, gain_db


def tones(run_dir):
    names = list(PARAMETERS.values())
    wanted = read_figure_file(os.path.join(run_dir, "lna_model.params"), names)
    path = os.path.join(run_dir, "tones_params.txt")
    used = read_figure_file(path, names)
    for name in names:
        if not math.isclose(used[name], wanted[name], rel_tol=1e-6, abs_tol=1e-12):
            raise InputError(path, f"the model ran with {name} = {used[name]:.9g}, not {wanted[name]:.9g}")

    two, model_gain_db = model_tones(run_dir, "tones_two.csv", "tones_one.csv", used["A3_PER_V2"],
                                     used["PIN_OVER_MATCHED"])
    bypass_two, bypass_gain_db = model_tones(run_dir, "tones_bypass_two.csv", "tones_bypass_one.csv",
                                             used["A3_BYPASS_PER_V2"], used["PIN_OVER_MATCHED_BYPASS"])

    afe_gain_db = read_figure_file(os.path.join(run_dir, "afe", "sp_figures.txt"), ["gain_db"])["gain_db"]
    afe_bypass_db = read_figure_file(os.path.join(run_dir, "afe_bypass", "sp_figures.txt"), ["gain_db"])["gain_db"]
    transistors = twotone.figures_of(os.path.join(run_dir, "twotone"))
    print_figures({
        "tone_pin_dbm": two["pin_dbm"],
        "iip3_dbm": two["iip3_dbm"],
        "iip3_mean_dbm": two["iip3_mean_dbm"],
        "iip3_transistors_dbm": transistors["iip3_dbm"],
        "im3_slope_db_per_db": transistors["im3_slope_db_per_db"],
        "iip3_diff_db": two["iip3_dbm"] - transistors["iip3_dbm"],
        "iip3_err_db": abs(two["iip3_dbm"] - transistors["iip3_dbm"]),
        "model_gain_db": model_gain_db,
        "afe_gain_db": afe_gain_db,
        "gain_err_db": abs(model_gain_db - afe_gain_db),
        "bypass_tone_pin_dbm": bypass_two["pin_dbm"],
        "bypass_iip3_dbm": bypass_two["iip3_dbm"],
        "model_gain_bypass_db": bypass_gain_db,
        "afe_gain_bypass_db": afe_bypass_db,
        "gain_bypass_err_db": abs(bypass_gain_db - afe_bypass_db),
    })


def plot_records(rows, closed_dbm, png_path):
    """Output tone and IM3 against the input level, with their 1:1 and 3:1 lines through the intercept."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pin = np.array([r[0] for r in rows])
    fund, im3 = np.array([r[1] for r in rows]), np.array([r[2] for r in rows])
    # lines fitted at the lowest level, where the cubic alone acts
    line_pin = np.linspace(pin[0], closed_dbm + 5, 50)
    fig, ax = plt.subplots(figsize=(5.0, 3.2))
    ax.plot(pin, fund, "o", label="tone at 2.44 GHz")
    ax.plot(pin, im3, "s", label="IM3 at 2.42 or 2.48 GHz")
    ax.plot(line_pin, fund[0] + (line_pin - pin[0]), "C0--", lw=0.8)
    ax.plot(line_pin, im3[0] + 3 * (line_pin - pin[0]), "C1--", lw=0.8)
    ax.axvline(closed_dbm, color="0.5", lw=0.8)
    ax.set_xlabel("input per tone, available (dBm)")
    ax.set_ylabel("at rfout (dBV)")
    ax.set_ylim(min(im3.min(), fund.min()) - 10, fund.max() + 20)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path, dpi=100)
    plt.close(fig)


def records(folder, png_path):
    """The model's tones over a power sweep as a Markdown page, with the parameters it ran with."""
    two_paths = sorted(glob.glob(os.path.join(folder, "two_*.csv")))
    if not two_paths:
        raise InputError(folder, "no two_*.csv records")
    used = read_figure_file(os.path.join(folder, "params.txt"), list(PARAMETERS.values()))
    rows = []
    for two_path in two_paths:
        one_path = os.path.join(folder, "one_" + os.path.basename(two_path)[len("two_"):])
        try:
            two = two_tone_figures(*read_record(two_path))
        except ValueError as err:
            raise InputError(two_path, err) from None
        try:
            gain_db = tone_gain_db(*read_record(one_path)) - 20 * math.log10(used["PIN_OVER_MATCHED"])
        except ValueError as err:
            raise InputError(one_path, err) from None
        rows.append((two["pin_dbm"], two["fund_dbv"], two["im3_dbv"], two["iip3_dbm"], gain_db))
    rows.sort()

    print("# Model records: tones over a power sweep")
    print()
    print("Generated by `make model-records`, which runs `model/lna_model.sv` in Icarus through "
          "`tb/lna_model_tones.sv` at each level and tabulates the records with `python -m rfpost.model records`. "
          "Edit neither the table nor the figures by hand.")
    print()
    print("The model runs at its default parameters, which are those of the `model` bench at tt_27C_1v20, "
          "without noise. Two equal tones at 2.44 and 2.46 GHz give the IM3 products at 2.42 and 2.48 GHz "
          "(the larger is listed), and one tone at 2.44 GHz gives the gain. Input levels are per tone, "
          "available from 50 ohm.")
    print()
    print("| parameter | value |")
    print("|---|---|")
    for name, value in used.items():
        print(f"| {name} | {value:.6g} |")
    print()
    closed_dbm = iip3_closed_form_dbm(used["A3_PER_V2"], used["PIN_OVER_MATCHED"])
    plot_records(rows, closed_dbm, png_path)
    print(f"The cubic's closed form gives an IIP3 of {closed_dbm:.2f} dBm (the grey line in the plot).")
    print()
    print(f"![tones and IM3]({os.path.basename(png_path)})")
    print()
    print("| input per tone (dBm) | tone at rfout (dBV) | IM3 at rfout (dBV) | IIP3 from this level (dBm) "
          "| one-tone gain (dB) | compression (dB) |")
    print("|---|---|---|---|---|---|")
    for pin_dbm, fund_dbv, im3_dbv, iip3_dbm, gain_db in rows:
        print(f"| {pin_dbm:.1f} | {fund_dbv:.2f} | {im3_dbv:.2f} | {iip3_dbm:.2f} | {gain_db:.3f} "
              f"| {rows[0][4] - gain_db:.3f} |")


COMMANDS = {"load": load, "params": params, "tones": tones}


def main(argv):
    if not argv or argv[0] not in list(COMMANDS) + ["records"]:
        raise InputError("(command line)", f"first argument must be one of {', '.join(list(COMMANDS) + ['records'])}")
    if argv[0] == "records":
        if len(argv) != 3 or not os.path.isdir(argv[1]):
            raise InputError("(command line)", "records needs an existing folder and a PNG path")
        records(argv[1], argv[2])
        return
    COMMANDS[argv[0]](run_dir_from(argv[1] if len(argv) > 1 else None))


def command(argv=None):
    return run(main, "rfpost.model", argv)


if __name__ == "__main__":
    sys.exit(command())
