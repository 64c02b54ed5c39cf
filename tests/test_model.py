"""rfpost.model: the model's parameter fits and its two-tone figures, on signals with known answers."""

import math
import os
import shutil

import numpy as np
import pytest

from rfpost import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
S2P = os.path.join(CASES, "known_gain_50_2000.s2p")

TS_S = 25e-12
N_RECORD = 2000


def bandpass(f_hz, peak, f0_hz, q):
    s = 2j * np.pi * f_hz
    w0 = 2 * np.pi * f0_hz
    return peak * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def record(amplitudes_by_f_hz):
    t_s = np.arange(N_RECORD) * TS_S
    y = sum(a * np.sin(2 * np.pi * f * t_s + 0.3) for f, a in amplitudes_by_f_hz.items())
    return t_s, y


# bandpass

F_HZ = np.linspace(1e9, 4e9, 301)


def test_bandpass_known_answer():
    peak_db, f0_hz, q = model.bandpass_fit(F_HZ, bandpass(F_HZ, 7.5, 2.443e9, 3.9))
    assert peak_db == pytest.approx(20 * math.log10(7.5), abs=0.01)
    assert f0_hz == pytest.approx(2.443e9, abs=2e6)
    assert q == pytest.approx(3.9, rel=0.01)


def test_bandpass_peak_at_the_edge_is_refused():
    with pytest.raises(ValueError, match="edge"):
        model.bandpass_fit(F_HZ, bandpass(F_HZ, 7.5, 5e9, 3.9))


def test_bandpass_without_half_power_edges_is_refused():
    with pytest.raises(ValueError, match="3 dB"):
        model.bandpass_fit(F_HZ, bandpass(F_HZ, 7.5, 2.44e9, 0.3))


# compression

A_IN_V = np.array([2.8e-3, 4.4e-3, 6.3e-3, 8.9e-3, 12.5e-3, 17.7e-3, 24.9e-3, 35.2e-3, 49.7e-3])


@pytest.mark.parametrize("a3", [-3.6, 3.6])
def test_cubic_coefficient_known_answer_and_sign(a3):
    a_out = 7.5 * (A_IN_V + 0.75 * a3 * A_IN_V ** 3)
    found, g0 = model.cubic_coefficient(A_IN_V, a_out)
    assert found == pytest.approx(a3, rel=1e-6)
    assert g0 == pytest.approx(7.5, rel=1e-9)


def test_cubic_coefficient_with_a_fifth_order_term():
    a_out = 7.5 * (A_IN_V + 0.75 * -3.6 * A_IN_V ** 3 + 0.625 * 40.0 * A_IN_V ** 5)
    assert model.cubic_coefficient(A_IN_V, a_out)[0] == pytest.approx(-3.6, rel=1e-6)


def test_cubic_coefficient_needs_four_levels():
    with pytest.raises(ValueError, match="4 or more"):
        model.cubic_coefficient(A_IN_V[:3], 7.5 * A_IN_V[:3])


def test_iip3_closed_form_known_answer():
    # a3 = -4/3: A_IP3 = 1 V at the pin, 1 V^2/(2*50 ohm) = 10 mW
    assert model.iip3_closed_form_dbm(-4 / 3) == pytest.approx(10.0, abs=1e-9)
    assert model.iip3_closed_form_dbm(-4 / 3 * 10) == pytest.approx(0.0, abs=1e-9)
    # a pin 2 times half the EMF reaches the intercept at a quarter of the power
    assert model.iip3_closed_form_dbm(-4 / 3, 2.0) == pytest.approx(10.0 - 20 * math.log10(2), abs=1e-9)


def two_tone_wave(a_pin, a3, stop=230e-9, step=2e-12):
    time = np.arange(0, stop, step)
    x = a_pin * (np.sin(2 * np.pi * model.F1_HZ * time) + np.sin(2 * np.pi * model.F2_HZ * time + 0.4))
    return time, x, 7.5 * (x + a3 * x ** 3)


@pytest.mark.parametrize("a3", [-3.6, 3.6])
def test_cubic_from_two_tones_known_answer(a3):
    assert model.two_tone_cubic(*two_tone_wave(0.01, a3)) == pytest.approx(abs(a3), rel=1e-3)


def test_cubic_from_two_tones_refuses_a_short_record():
    time, x, y = two_tone_wave(0.01, -3.6, stop=60e-9)
    with pytest.raises(ValueError, match="shorter"):
        model.two_tone_cubic(time, x, y)


def test_pin_over_matched_known_answer():
    row = next(line for line in open(S2P) if line.startswith("2.4400000000e+09")).split()
    assert model.pin_over_matched(S2P) == pytest.approx(abs(1 + complex(float(row[1]), float(row[2]))), rel=1e-9)


# two tones

def test_two_tones_through_a_cubic_meet_the_closed_form():
    a_pin = math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    t_s, x = record({model.F1_HZ: a_pin, model.F2_HZ: a_pin})
    a3 = -3.6
    values = model.two_tone_figures(t_s, x, 7.5 * (x + a3 * x ** 3))
    assert values["pin_dbm"] == pytest.approx(-30.0, abs=1e-9)
    assert values["iip3_dbm"] == pytest.approx(model.iip3_closed_form_dbm(a3), abs=0.01)
    assert values["iip3_mean_dbm"] == pytest.approx(values["iip3_dbm"], abs=1e-6)


@pytest.mark.parametrize("lower, upper, worst_db", [
    (1e-3, 1e-4, 0.0 + 60 / 2),      # the product below the tones is the larger: (0 dB - (-60 dB))/2
    (1e-4, 1e-3, 0.0 + 60 / 2),      # the product above
])
def test_two_tones_worst_product_in_both_orders(lower, upper, worst_db):
    a_pin = math.sqrt(2 * 50 * 1e-3)        # 0 dBm per tone
    t_s, x = record({model.F1_HZ: a_pin, model.F2_HZ: a_pin})
    _, y = record({model.F1_HZ: 1.0, model.F2_HZ: 1.0, 2 * model.F1_HZ - model.F2_HZ: lower,
                   2 * model.F2_HZ - model.F1_HZ: upper})
    values = model.two_tone_figures(t_s, x, y)
    assert values["iip3_dbm"] == pytest.approx(worst_db, abs=1e-6)
    assert values["iip3_mean_dbm"] == pytest.approx((30 + 40) / 2, abs=1e-6)


def test_two_tones_unequal_at_the_pin_are_refused():
    t_s, x = record({model.F1_HZ: 0.01, model.F2_HZ: 0.02})
    with pytest.raises(ValueError, match="not equal"):
        model.two_tone_figures(t_s, x, x)


def test_tone_gain_known_answer():
    t_s, x = record({model.F_SPOT_HZ: 0.01})
    assert model.tone_gain_db(t_s, x, 7.5 * x) == pytest.approx(20 * math.log10(7.5), abs=1e-9)


def test_tone_amplitude_refuses_a_broken_period_and_uneven_samples():
    t_s, y = record({model.F_SPOT_HZ: 1.0})
    with pytest.raises(ValueError, match="whole number"):
        model.tone_amplitude(t_s[:-7], y[:-7], model.F_SPOT_HZ)
    t_s[5] += TS_S / 3
    with pytest.raises(ValueError, match="evenly"):
        model.tone_amplitude(t_s, y, model.F_SPOT_HZ)


# detector law

A_TANK_V = np.array([0.0, 0.023, 0.041, 0.073, 0.129])


def test_detector_law_known_answer_and_sign():
    offset_v, k, err_db = model.detector_law(A_TANK_V, 0.25 - 6.0 * A_TANK_V ** 2)
    assert (offset_v, k, err_db) == pytest.approx((0.25, -6.0, 0.0), abs=1e-12)
    assert model.detector_law(A_TANK_V, 0.25 + 6.0 * A_TANK_V ** 2)[1] == pytest.approx(6.0, rel=1e-12)


def test_detector_law_error_known_answer():
    # +a, -a, +a, -a dB about the law: the fitted k stays, every level is a dB off it
    a_db = 0.5
    change = -6.0 * A_TANK_V[1:] ** 2 * 10 ** (np.array([a_db, -a_db, a_db, -a_db]) / 10)
    _, k, err_db = model.detector_law(A_TANK_V, np.concatenate([[0.25], 0.25 + change]))
    assert k == pytest.approx(-6.0, rel=1e-12)
    assert err_db == pytest.approx(a_db, abs=1e-9)


@pytest.mark.parametrize("a_tank, vdet, message", [
    (A_TANK_V[1:], 0.25 - 6.0 * A_TANK_V[1:] ** 2, "exactly 1"),
    (np.array([0.0, 0.0, 0.05, 0.1]), np.array([0.25, 0.25, 0.24, 0.20]), "exactly 1"),
    (A_TANK_V, np.array([0.25, 0.251, 0.24, 0.22, 0.16]), "one way"),
])
def test_detector_law_refuses_a_broken_sweep(a_tank, vdet, message):
    with pytest.raises(ValueError, match=message):
        model.detector_law(a_tank, vdet)


# the params command on a folder of block results

def write_blocks(folder, k=-6.0):
    f_hz = F_HZ
    gain = bandpass(f_hz, 7.5, 2.443e9, 3.9)
    tank = 1.08 * gain
    np.savetxt(folder / "core_ac.txt", np.column_stack([f_hz, gain.real, gain.imag, tank.real, tank.imag]))
    vn = np.sqrt(4 * 1.380649e-23 * 290 * 50 * (10 ** 0.2 - 1))          # NF 2 dB
    f_noise = np.linspace(2.40e9, 2.48e9, 9)
    np.savetxt(folder / "core_noise.txt", np.column_stack([f_noise, np.full(9, vn)]))
    (folder / "core_op.txt").write_text("vbmon_v = 7.63e-01\n")
    lines = ["* single-tone sweep"]
    for a in A_IN_V:
        lines += [f"pin_dbm = {model.pin_dbm_of(a):.6f}", f"a_in_v = {a:.12e}",
                  f"a_out_v = {7.5 * (a + 0.75 * -3.6 * a ** 3):.12e}"]
    (folder / "core_tone.txt").write_text("\n".join(lines) + "\n")
    lines = ["* detector levels"]
    for a in A_TANK_V:
        vdet = 0.25 + k * a ** 2
        lines += [f"a_tank_v = {a:.12e}", f"vdet_v = {vdet:.12e}", f"vdet_early_v = {vdet:.12e}"]
    (folder / "det_law.txt").write_text("\n".join(lines) + "\n")
    w = 2 * np.pi * 2.44e9
    (folder / "det_y.txt").write_text(f"2.44e9 1e-6 {w * 6.5e-15:.9e} 1e-6 {w * 8.1e-15:.9e}\n")

    # a3 = -3.6 from two tones too; bypass at 0.8, f0 2.5 GHz, Q 1.6, a3 -0.2, NF 9 dB
    write_wave(folder / "core_twotone.txt", *two_tone_wave(0.01, -3.6, stop=110e-9))
    gain = bandpass(f_hz, 0.8, 2.5e9, 1.6)
    np.savetxt(folder / "bypass_ac.txt", np.column_stack([f_hz, gain.real, gain.imag, gain.real, gain.imag]))
    vn = np.sqrt(4 * 1.380649e-23 * 290 * 50 * (10 ** 0.9 - 1))
    np.savetxt(folder / "bypass_noise.txt", np.column_stack([f_noise, np.full(9, vn)]))
    write_wave(folder / "bypass_twotone.txt", *two_tone_wave(0.03, -0.2, stop=110e-9))
    for mode in ("afe", "afe_bypass"):
        (folder / mode).mkdir(exist_ok=True)
        shutil.copy(S2P, folder / mode / "lna.s2p")


def write_wave(path, time, x, y):
    np.savetxt(path, np.column_stack([time, x, y]), header="time v(rfin) v(rfout)", comments="")


def figures_of(text):
    values = {}
    for line in text.strip().splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, line
        values[name] = float(value)
    return values


def test_params_command_known_answers(tmp_path, capsys):
    write_blocks(tmp_path)
    assert model.command(["params", str(tmp_path)]) == 0
    values = figures_of(capsys.readouterr().out)
    assert values["a3_per_v2"] == pytest.approx(-3.6, rel=1e-3)
    assert values["a3_tone_per_v2"] == pytest.approx(-3.6, rel=1e-6)
    assert values["bypass_a3_per_v2"] == pytest.approx(-0.2, rel=1e-3)
    assert values["bypass_gain_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert values["bypass_nf_db"] == pytest.approx(9.0, abs=1e-9)
    assert values["pin_over_matched"] == pytest.approx(model.pin_over_matched(S2P), rel=1e-6)
    assert values["det_k_per_v2"] == pytest.approx(-6.0, rel=1e-9)
    assert values["c_det_ff"] == pytest.approx(6.5, rel=1e-6)
    assert values["nf_db"] == pytest.approx(2.0, abs=1e-9)
    assert values["q_loaded"] == pytest.approx(3.9, rel=0.01)
    assert "A3_BYPASS_PER_V2 = -0.2" in (tmp_path / "lna_model.params").read_text()
    assert ".DET_K_PER_V2(-6)," in (tmp_path / "lna_model_params.svh").read_text()


def test_params_command_refuses_a_rising_detector(tmp_path, capsys):
    write_blocks(tmp_path, k=6.0)
    assert model.command(["params", str(tmp_path)]) == 1
    assert "det_law.txt" in capsys.readouterr().err


@pytest.mark.parametrize("name, damage", [
    ("core_tone.txt", None),
    ("core_twotone.txt", None),
    ("bypass_twotone.txt", "time v(rfin) v(rfout)\n0 0 0\n"),
    ("bypass_ac.txt", None),
    ("lna.s2p", None),
    ("core_tone.txt", "pin_dbm = -40\na_out_v = 1e-2\n"),
    ("det_law.txt", "a_tank_v = 0\nvdet_v = 0.25\nvdet_early_v = nan\n"),
    ("core_ac.txt", "1e9 0.1 0.2 0.3\n"),
    ("det_y.txt", ""),
])
def test_params_command_missing_or_garbled_input_fails(tmp_path, capsys, name, damage):
    write_blocks(tmp_path)
    path = tmp_path / "afe" / name if name.endswith(".s2p") else tmp_path / name
    if damage is None:
        os.remove(path)
    else:
        path.write_text(damage)
    assert model.command(["params", str(tmp_path)]) == 1
    assert name in capsys.readouterr().err


# the tones command

def write_tones(folder, a3=-3.6, gain=7.5, bypass_a3=-0.2, bypass_gain=0.8):
    """The model's records at its parameters, the transistors' sp figures and a two-tone run of theirs
    (a3 = -0.5 at a matched pin, 14.3 dBm)."""
    shutil.copy(folder / "lna_model.params", folder / "tones_params.txt")
    pin = model.pin_over_matched(S2P)
    for prefix, level_dbm, cubic, tone_gain in (("tones", -30, a3, gain), ("tones_bypass", -20, bypass_a3, bypass_gain)):
        a_emf_half = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
        for name, tones in (("two", (model.F1_HZ, model.F2_HZ)), ("one", (model.F1_HZ,))):
            t_s, x = record({f: a_emf_half for f in tones})
            v = pin * x
            y = tone_gain * (v + cubic * v ** 3)
            np.savetxt(folder / f"{prefix}_{name}.csv", np.column_stack([t_s, x, y]), delimiter=",",
                       header="t_s,rfin_v,rfout_v", comments="")
    (folder / "afe" / "sp_figures.txt").write_text("gain_db = 17.0\n")
    (folder / "afe_bypass" / "sp_figures.txt").write_text("gain_db = -1.0\n")
    (folder / "twotone").mkdir()
    for level_dbm in (-30, -25):
        time, x, y = two_tone_wave(math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10)), -0.5)
        np.savetxt(folder / "twotone" / f"twotone{level_dbm}.txt", np.column_stack([time, 2 * x, y]),
                   header="time v(src) v(rfout)", comments="")


def test_tones_command_known_answers(tmp_path, capsys):
    write_blocks(tmp_path)
    assert model.command(["params", str(tmp_path)]) == 0
    write_tones(tmp_path)
    capsys.readouterr()
    assert model.command(["tones", str(tmp_path)]) == 0
    values = figures_of(capsys.readouterr().out)
    pin = model.pin_over_matched(S2P)
    assert values["iip3_dbm"] == pytest.approx(model.iip3_closed_form_dbm(-3.6, pin), abs=0.01)
    assert values["model_gain_db"] == pytest.approx(20 * math.log10(7.5), abs=0.01)
    assert values["gain_err_db"] == pytest.approx(20 * math.log10(7.5) - 17.0, abs=0.01)
    assert values["iip3_transistors_dbm"] == pytest.approx(model.iip3_closed_form_dbm(-0.5), abs=0.01)
    assert values["iip3_err_db"] == pytest.approx(abs(values["iip3_dbm"] - values["iip3_transistors_dbm"]),
                                                  abs=1e-6)
    assert values["bypass_iip3_dbm"] == pytest.approx(model.iip3_closed_form_dbm(-0.2, pin), abs=0.01)
    assert values["gain_bypass_err_db"] == pytest.approx(abs(20 * math.log10(0.8) + 1.0), abs=0.01)


def test_tones_command_refuses_a_model_off_its_closed_form(tmp_path, capsys):
    write_blocks(tmp_path)
    model.command(["params", str(tmp_path)])
    write_tones(tmp_path, a3=-7.2)
    assert model.command(["tones", str(tmp_path)]) == 1
    assert "closed form" in capsys.readouterr().err


def test_tones_command_refuses_a_model_run_with_other_parameters(tmp_path, capsys):
    write_blocks(tmp_path)
    model.command(["params", str(tmp_path)])
    write_tones(tmp_path)
    text = (tmp_path / "tones_params.txt").read_text().replace("GAIN_DB = ", "GAIN_DB = 1")
    (tmp_path / "tones_params.txt").write_text(text)
    assert model.command(["tones", str(tmp_path)]) == 1
    assert "tones_params.txt" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["afe/sp_figures.txt", "afe_bypass/sp_figures.txt", "twotone/twotone-25.txt",
                                  "tones_bypass_two.csv"])
def test_tones_command_missing_transistor_or_bypass_run_fails(tmp_path, capsys, name):
    write_blocks(tmp_path)
    model.command(["params", str(tmp_path)])
    write_tones(tmp_path)
    os.remove(tmp_path / name)
    capsys.readouterr()
    assert model.command(["tones", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert os.path.basename(name) in err or "2 levels" in err
