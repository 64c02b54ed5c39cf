"""rfpost.screen: the gain screen's fit, worst error and limits, and its refusal of missing or garbled runs."""

import os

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


def test_known_answer():
    figures, residual = screen.screen_figures(KNOWN_RUNS)
    assert figures["slope_db_per_db"] == pytest.approx(1.0, abs=1e-12)
    assert figures["intercept_db"] == pytest.approx(3.0, abs=1e-12)
    assert figures["err_max_db"] == pytest.approx(0.3, abs=1e-12)
    assert np.allclose(residual, [0.2, -0.2, 0.3, -0.3])
    # 14.3 dB and 19.7 dB predicted: 11.3 and 16.7 dB of reading
    assert figures["limit_low_mv"] == pytest.approx(10 ** 1.13, rel=1e-12)
    assert figures["limit_high_mv"] == pytest.approx(10 ** 1.67, rel=1e-12)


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


def run_log(gain_db, zeroed_mv):
    return f"vzero = 2.5e-01 from= 2.69e-06 to= 2.7e-06\ngain_db = {gain_db}\nzeroed_mv = {zeroed_mv}\n"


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


def make_runs(out_dir, runs):
    for corner, sample, gain_db, zeroed_mv in runs:
        folder = os.path.join(out_dir, corner, "spec", "screen", f"{corner}_sample_{sample}")
        write(os.path.join(folder, "run.sp"), "title\n.end\n")
        write(os.path.join(folder, "run.log"), run_log(gain_db, zeroed_mv))
        write(os.path.join(folder, "cells.spice"), CELLS)


def test_record_command(tmp_path, capsys):
    config = tmp_path / "screen.toml"
    config.write_text(CONFIG)
    runs = [(c.replace("tt", "tt_27C_1v20").replace("ss", "ss_27C_1v20"), s, g, z) for c, s, g, z in KNOWN_RUNS]
    make_runs(str(tmp_path / "out"), runs)
    record = tmp_path / "screen.md"
    code = screen.command(["record", str(config), str(tmp_path / "out"), str(record), "--samples", "2"])
    out = capsys.readouterr().out
    assert code == 0
    assert "err_max_db = 0.3" in out
    assert "runs = 4" in out
    text = record.read_text()
    assert "lna_core are the finger-merged extracted netlists" in text
    assert "| lower | 14.30 | 13.49 |" in text


def test_missing_sample_fails(tmp_path, capsys):
    config = tmp_path / "screen.toml"
    config.write_text(CONFIG)
    make_runs(str(tmp_path / "out"), [("tt_27C_1v20", 1, 13.0, 10.0), ("ss_27C_1v20", 1, 23.0, 100.0),
                                      ("ss_27C_1v20", 2, 23.0, 100.0)])
    code = screen.command(["record", str(config), str(tmp_path / "out"), str(tmp_path / "x.md"), "--samples", "2"])
    assert code == 1
    assert "tt_27C_1v20" in capsys.readouterr().err
    assert not (tmp_path / "x.md").exists()


@pytest.mark.parametrize("text", [
    "gain_db = 17.5\n",
    "gain_db = 17.5\nzeroed_mv = abc\n",
    "gain_db = 17.5\nzeroed_mv = nan\n",
    "gain_db = 17.5\nzeroed_mv = 30\nzeroed_mv = 31\n",
    "gain_db = 17.5\nzeroed_mv = -3.1\n",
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
