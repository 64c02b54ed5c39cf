"""rfpost.screen: the gain screen's fits, worst errors and limits in both gain steps, the recorded law, and the
refusal of missing or garbled runs and laws."""

import os
import tomllib

import numpy as np
import pytest

from rfpost import screen
from rfpost.errors import InputError

# readings of 10 and 100 mV (10 and 20 dB), gain = 3 dB + reading in dB, errors that cancel at each reading
KNOWN_RUNS = [
    ("tt", 1, 13.2, 10.0),
    ("tt", 2, 12.8, 10.0),
    ("ss", 1, 23.3, 100.0),
    ("ss", 2, 22.7, 100.0),
]

# the same readings in bypass, gain = -12 dB + reading in dB, worst error 0.4 dB at ss sample 1
KNOWN_BYPASS_RUNS = [
    ("tt", 1, -2.1, 10.0),
    ("tt", 2, -1.9, 10.0),
    ("ss", 1, 8.4, 100.0),
    ("ss", 2, 7.6, 100.0),
]


def test_known_answer():
    figures, residual = screen.screen_figures(KNOWN_RUNS)
    assert figures["slope_db_per_db"] == pytest.approx(1.0, abs=1e-12)
    assert figures["intercept_db"] == pytest.approx(3.0, abs=1e-12)
    assert figures["err_max_db"] == pytest.approx(0.3, abs=1e-12)
    assert np.allclose(residual, [0.2, -0.2, 0.3, -0.3])
    # 14.3 dB and 19.7 dB predicted: 11.3 and 16.7 dB of reading
    assert figures["limit_low_mv"] == pytest.approx(10 ** 1.13, rel=1e-12)
    assert figures["limit_high_mv"] == pytest.approx(10 ** 1.67, rel=1e-12)


def test_bypass_known_answer():
    figures, residual = screen.screen_figures(KNOWN_BYPASS_RUNS, screen.STEPS["bypass"]["limits_db"])
    assert figures["intercept_db"] == pytest.approx(-12.0, abs=1e-12)
    assert figures["err_max_db"] == pytest.approx(0.4, abs=1e-12)
    assert (figures["worst_corner"], figures["worst_sample"]) == ("ss", 1)
    assert np.allclose(residual, [-0.1, 0.1, 0.4, -0.4])
    # -5.6 dB and 3.6 dB predicted: 6.4 and 15.6 dB of reading
    assert figures["limit_low_mv"] == pytest.approx(10 ** 0.64, rel=1e-12)
    assert figures["limit_high_mv"] == pytest.approx(10 ** 1.56, rel=1e-12)


def test_worst_error_per_corner_kind():
    corners = [{"name": "tt_27C_1v20", "process": "tt"},
               {"name": "tt_27C_1v20_res_bcs", "process": "tt", "res": "bcs"},
               {"name": "tt_27C_1v20_cap_wcs", "process": "tt", "cap": "wcs"}]
    runs = [("tt_27C_1v20", 1, 0, 1), ("tt_27C_1v20_res_bcs", 1, 0, 1), ("tt_27C_1v20_res_bcs", 2, 0, 1),
            ("tt_27C_1v20_cap_wcs", 1, 0, 1)]
    errors = screen.kind_errors_db(corners, runs, np.array([0.1, -0.5, 0.2, -0.3]))
    assert errors == {"process": pytest.approx(0.1), "resistor": pytest.approx(0.5), "capacitor": pytest.approx(0.3)}


def test_square_law_reading_in_db():
    # a reading four times larger is 6.02 dB, one 6.02 dB step of gain for a square law
    assert screen.reading_db([4.0])[0] - screen.reading_db([1.0])[0] == pytest.approx(6.0206, abs=1e-4)


def test_both_orders():
    runs = [("tt", 1, 13.3, 10.0), ("tt", 2, 12.7, 10.0), ("ff", 1, 23.6, 100.0), ("ff", 2, 22.6, 100.0),
            ("ss", 1, 18.0, 31.6227766)]
    forward, _ = screen.screen_figures(runs)
    backward, _ = screen.screen_figures(runs[::-1])
    for name in ("slope_db_per_db", "intercept_db", "err_max_db", "limit_low_mv", "limit_high_mv"):
        assert forward[name] == pytest.approx(backward[name], rel=1e-9)
    assert (forward["worst_corner"], forward["worst_sample"]) == ("ff", 1)
    assert (backward["worst_corner"], backward["worst_sample"]) == ("ff", 1)


def test_worst_error_either_sign():
    assert screen.worst_error(np.array([0.3, -0.4, 0.1])) == (1, pytest.approx(0.4))
    assert screen.worst_error(np.array([-0.3, 0.4, 0.1])) == (1, pytest.approx(0.4))


def test_no_pass_band_refused():
    with pytest.raises(ValueError):
        screen.screen_limits_mv(1.0, 3.0, 3.0)
    with pytest.raises(ValueError):
        screen.screen_limits_mv(1.0, -12.0, 5.0, screen.STEPS["bypass"]["limits_db"])


def test_free_fit_known_slope():
    slope, intercept, residual = screen.free_fit([10.0, 100.0, 1000.0], [16.0, 16.5, 17.0])
    assert slope == pytest.approx(0.05, abs=1e-12)
    assert intercept == pytest.approx(15.5, abs=1e-12)
    assert np.allclose(residual, 0, atol=1e-12)


def test_law_fit_ignores_the_free_slope():
    # gains that barely follow the reading: the law's line keeps 1 dB per dB and takes the misfit as error
    intercept, residual = screen.law_fit([10.0, 100.0, 1000.0], [16.0, 16.5, 17.0])
    assert intercept == pytest.approx(-3.5, abs=1e-12)
    assert np.allclose(residual, [9.5, 0.0, -9.5])


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def figure_lines(gain_db, zeroed_mv, gain_bypass_db, zeroed_bypass_mv):
    return (f"gain_db = {gain_db}\nzeroed_mv = {zeroed_mv}\n"
            f"gain_bypass_db = {gain_bypass_db}\nzeroed_bypass_mv = {zeroed_bypass_mv}\n")


def run_log(*figures):
    return "vzero = 2.5e-01 from= 2.69e-06 to= 2.7e-06\n" + figure_lines(*figures)


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


CELLS = "* The cells\n* lna_core, extracted by the project\n.subckt lna_core a b\n.ends\n* lna_mux\n.subckt lna_mux a b\n.ends\n"
CONFIG = """name = "screen_case"
[[corner]]
name = "tt_27C_1v20"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss_27C_1v20"
process = "ss"
vdd = 1.2
temp = 27
"""
CORNER_NAMES = {"tt": "tt_27C_1v20", "ss": "ss_27C_1v20"}
BOTH_STEPS = [(CORNER_NAMES[c], s, g, z, bg, bz)
              for (c, s, g, z), (_, _, bg, bz) in zip(KNOWN_RUNS, KNOWN_BYPASS_RUNS)]
LAW = """# made by hand
[high_gain]
intercept_db = 3.0
slope_db_per_db = 1.0
guard_db = 0.3
limit_low_mv = 13.4896288
limit_high_mv = 46.7735141

[bypass]
intercept_db = -12.0
slope_db_per_db = 1.0
guard_db = 0.4
limit_low_mv = 4.36515832
limit_high_mv = 36.3078055
"""


def run_folder(out_dir, corner, sample):
    return os.path.join(out_dir, corner, "spec", "screen", f"{corner}_sample_{sample}")


def make_runs(out_dir, runs):
    for corner, sample, *figures in runs:
        folder = run_folder(out_dir, corner, sample)
        write(os.path.join(folder, "run.sp"), "title\n.end\n")
        write(os.path.join(folder, "run.log"), run_log(*figures))
        write(os.path.join(folder, "screen_figures.txt"), figure_lines(*figures))
        write(os.path.join(folder, "cells.spice"), CELLS)


def record(tmp_path, runs, samples=2):
    config = tmp_path / "screen.toml"
    config.write_text(CONFIG)
    make_runs(str(tmp_path / "out"), runs)
    return screen.command(["record", str(config), str(tmp_path / "out"), str(tmp_path / "screen.md"),
                           str(tmp_path / "law.toml"), "--samples", str(samples)])


def test_record_command(tmp_path, capsys):
    code = record(tmp_path, BOTH_STEPS)
    figures = printed(capsys.readouterr().out)
    assert code == 0
    assert figures["runs"] == 4
    assert figures["err_max_db"] == pytest.approx(0.3)
    assert figures["bypass_err_max_db"] == pytest.approx(0.4)
    assert figures["bypass_intercept_db"] == pytest.approx(-12.0)
    text = (tmp_path / "screen.md").read_text()
    assert "lna_core are the finger-merged extracted netlists" in text
    assert "| high gain | lower | 14.30 | 13.49 |" in text
    assert "| bypass | upper | 3.60 | 36.31 |" in text
    assert "| bypass | 0.400 | none | none |" in text

    law_text = (tmp_path / "law.toml").read_text()
    assert law_text.startswith("# Generated by `make screen`")
    law = tomllib.loads(law_text)
    assert law["high_gain"]["intercept_db"] == pytest.approx(3.0, abs=1e-9)
    assert law["bypass"]["guard_db"] == pytest.approx(0.4, abs=1e-9)
    assert law["bypass"]["slope_db_per_db"] == 1.0


def test_record_then_law_gives_the_residual(tmp_path, capsys):
    assert record(tmp_path, BOTH_STEPS) == 0
    capsys.readouterr()
    _, high_residual = screen.screen_figures(KNOWN_RUNS)
    _, bypass_residual = screen.screen_figures(KNOWN_BYPASS_RUNS, screen.STEPS["bypass"]["limits_db"])

    # ss sample 1, the third run
    folder = run_folder(str(tmp_path / "out"), "ss_27C_1v20", 1)
    assert screen.command(["law", str(tmp_path / "law.toml"), folder]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["law_err_db"] == pytest.approx(abs(high_residual[2]), abs=1e-6)
    assert figures["law_err_bypass_db"] == pytest.approx(abs(bypass_residual[2]), abs=1e-6)


def test_law_known_answer(tmp_path, capsys):
    (tmp_path / "law.toml").write_text(LAW)
    write(str(tmp_path / "run" / "screen_figures.txt"), figure_lines(13.2, 10.0, -2.25, 10.0))
    assert screen.command(["law", str(tmp_path / "law.toml"), str(tmp_path / "run")]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["predicted_gain_db", "law_err_db", "predicted_gain_bypass_db", "law_err_bypass_db",
                             "in_limits", "in_limits_bypass"]
    # 10 mV is 10 dB of reading: 13 dB predicted at high gain, -2 dB in bypass
    assert figures["predicted_gain_db"] == pytest.approx(13.0, abs=1e-9)
    assert figures["law_err_db"] == pytest.approx(0.2, abs=1e-9)
    assert figures["in_limits"] == 0
    assert figures["predicted_gain_bypass_db"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["law_err_bypass_db"] == pytest.approx(0.25, abs=1e-9)
    assert figures["in_limits_bypass"] == 1


def test_law_run_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "law.toml").write_text(LAW)
    write(str(tmp_path / "run" / "screen_figures.txt"), figure_lines(17.0, 20.0, -1.0, 10.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert screen.command(["law", str(tmp_path / "law.toml")]) == 0
    assert "in_limits = 1" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("guard_db = 0.4\n", ""),
    ("[bypass]\n", "[bypass_step]\n"),
    ("intercept_db = 3.0", "intercept_db = nan"),
    ("limit_high_mv = 46.7735141", 'limit_high_mv = "46.8"'),
    ("limit_low_mv = 4.36515832", "limit_low_mv = 40.0"),
])
def test_damaged_law_fails(tmp_path, capsys, old, new):
    assert old in LAW
    (tmp_path / "law.toml").write_text(LAW.replace(old, new))
    write(str(tmp_path / "run" / "screen_figures.txt"), figure_lines(17.0, 20.0, -1.0, 10.0))
    assert screen.command(["law", str(tmp_path / "law.toml"), str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "law.toml" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("text", [
    figure_lines(17.0, 20.0, -1.0, 10.0) + "gain_bypass_db = -1.0\n",
    figure_lines(17.0, 20.0, -1.0, 10.0).replace("zeroed_bypass_mv = 10.0\n", ""),
    figure_lines(17.0, 20.0, -1.0, 0.0),
    "",
])
def test_damaged_figures_file_fails(tmp_path, capsys, text):
    (tmp_path / "law.toml").write_text(LAW)
    write(str(tmp_path / "run" / "screen_figures.txt"), text)
    assert screen.command(["law", str(tmp_path / "law.toml"), str(tmp_path / "run")]) == 1
    assert "screen_figures.txt" in capsys.readouterr().err


def test_law_without_run_folder_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "law.toml").write_text(LAW)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert screen.command(["law", str(tmp_path / "law.toml")]) == 1
    assert screen.command(["law", str(tmp_path / "law.toml"), str(tmp_path / "run")]) == 1


def test_missing_sample_fails(tmp_path, capsys):
    code = record(tmp_path, [BOTH_STEPS[0], BOTH_STEPS[2], BOTH_STEPS[3]])
    assert code == 1
    assert "tt_27C_1v20" in capsys.readouterr().err
    assert not (tmp_path / "screen.md").exists()
    assert not (tmp_path / "law.toml").exists()


def test_bypass_without_pass_band_fails(tmp_path, capsys):
    # bypass errors of 5.3 dB leave nothing of -6 to 4 dB
    runs = [run[:4] + (run[4] + 5 * (-1) ** k, run[5]) for k, run in enumerate(BOTH_STEPS)]
    assert record(tmp_path, runs) == 1
    assert "no pass band" in capsys.readouterr().err
    assert not (tmp_path / "law.toml").exists()


VALID_LOG = figure_lines(17.5, 30, -1.5, 28)


def test_valid_run_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(VALID_LOG)
    assert screen.read_run(str(path)) == {"gain_db": 17.5, "zeroed_mv": 30.0,
                                          "gain_bypass_db": -1.5, "zeroed_bypass_mv": 28.0}


@pytest.mark.parametrize("text", [
    VALID_LOG.replace("zeroed_mv = 30\n", ""),
    VALID_LOG.replace("zeroed_mv = 30", "zeroed_mv = abc"),
    VALID_LOG.replace("zeroed_mv = 30", "zeroed_mv = nan"),
    VALID_LOG.replace("zeroed_mv = 30", "zeroed_mv = 30\nzeroed_mv = 31"),
    VALID_LOG.replace("zeroed_mv = 30", "zeroed_mv = -3.1"),
    VALID_LOG.replace("gain_bypass_db = -1.5\n", ""),
    VALID_LOG.replace("zeroed_bypass_mv = 28", "zeroed_bypass_mv = 0"),
    VALID_LOG.replace("zeroed_bypass_mv = 28", "zeroed_bypass_mv = inf"),
    "",
])
def test_garbled_run_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(InputError):
        screen.read_run(str(path))


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(InputError):
        screen.read_run(str(tmp_path / "run.log"))


def test_corner_off_the_tester_conditions_fails(tmp_path):
    config = tmp_path / "screen.toml"
    config.write_text(CONFIG.replace("temp = 27\n[[corner]]", "temp = 85\n[[corner]]"))
    with pytest.raises(InputError):
        screen.read_corners(str(config))
