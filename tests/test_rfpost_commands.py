"""rfpost commands: `name = value` lines from a run folder; a missing, empty or garbled input exits
non-zero with a message that names the file."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from rfpost import det, noise, p1db, sp

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KNOWN = os.path.join(HERE, "cases", "known_gain_50_2000.s2p")
GAIN_2G44_DB = 20.6978115071   # the hand formula's answer for that case (test_rfpost.py)
K_B = 1.380649e-23


def figures_of(stdout):
    """The `name = value` lines as a dict; every line must have that form."""
    out = {}
    for line in stdout.strip().splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"not a 'name = value' line: {line!r}"
        out[name] = float(value)
    return out


def run_command(module, argv, capsys):
    code = module.command(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


# sp

def test_sp_command_prints_its_figures(tmp_path, capsys):
    shutil.copy(KNOWN, tmp_path / "lna.s2p")
    code, out, err = run_command(sp, [str(tmp_path)], capsys)
    assert code == 0, err
    values = figures_of(out)
    assert list(values) == ["z0_port1_ohm", "z0_port2_ohm", "gain_db", "s11_max_db", "k_min"]
    assert values["z0_port1_ohm"] == 50 and values["z0_port2_ohm"] == 2000
    assert values["gain_db"] == pytest.approx(GAIN_2G44_DB, abs=1e-6)


def test_sp_command_as_a_module_reads_signoff_dir(tmp_path):
    # As signoff calls it: from the project root, the run folder in $SIGNOFF_DIR, no argument.
    shutil.copy(KNOWN, tmp_path / "lna.s2p")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "rfpost.sp"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures_of(done.stdout)["gain_db"] == pytest.approx(GAIN_2G44_DB, abs=1e-6)


def test_sp_command_garbled_exits_nonzero_as_a_module(tmp_path):
    write(tmp_path / "lna.s2p", "[Version] 2.0\n# HZ S RI R 50\ngarbage\n")
    done = subprocess.run([sys.executable, "-m", "rfpost.sp", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert str(tmp_path / "lna.s2p") in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("content", [None, "", "! only a comment\n", "# HZ S RI R 50\n1e9 0.1 0.2 x\n"])
def test_sp_command_missing_empty_garbled(tmp_path, capsys, content):
    if content is not None:
        write(tmp_path / "lna.s2p", content)
    code, out, err = run_command(sp, [str(tmp_path)], capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "lna.s2p") in err


def test_sp_command_refuses_version1(tmp_path, capsys):
    shutil.copy(os.path.join(HERE, "cases", "v1_labelled_50_true_2000.s2p"), tmp_path / "lna.s2p")
    code, out, err = run_command(sp, [str(tmp_path)], capsys)
    assert code != 0 and out == ""
    assert "no per-port reference" in err and "lna.s2p" in err


def test_command_without_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_command(sp, [], capsys)
    assert code != 0 and "SIGNOFF_DIR" in err


# noise

def _noise_text(nf_db, f_hz=None):
    f_hz = np.linspace(2.40e9, 2.48e9, 9) if f_hz is None else f_hz
    vn = np.sqrt(4 * K_B * 290.0 * 50.0 * (10 ** (np.asarray(nf_db) / 10) - 1))
    return "".join(f" {f:.10e}\t{v:.10e}\n" for f, v in zip(f_hz, vn))


def test_noise_command_prints_its_figures(tmp_path, capsys):
    nf_db = np.array([2.1, 2.0, 2.0, 2.0, 2.2, 2.0, 2.0, 2.0, 2.3])
    write(tmp_path / "noise.txt", _noise_text(nf_db))
    code, out, err = run_command(noise, [str(tmp_path)], capsys)
    assert code == 0, err
    values = figures_of(out)
    assert values["nf_max_db"] == pytest.approx(2.3, abs=1e-6)
    assert values["nf_at_2g44_db"] == pytest.approx(2.2, abs=1e-6)


@pytest.mark.parametrize("content", [
    None, "", "frequency inoise_spectrum\n2.4e9 1e-9\n", "2.40e9 1e-9 0\n2.48e9 1e-9 0\n",
    "2.40e9 1e-9\n2.44e9 nan\n2.48e9 1e-9\n", "2.48e9 1e-9\n2.44e9 1e-9\n2.40e9 1e-9\n",
    "2.40e9 1e-9\n2.48e9\n",
])
def test_noise_command_missing_empty_garbled(tmp_path, capsys, content):
    if content is not None:
        write(tmp_path / "noise.txt", content)
    code, out, err = run_command(noise, [str(tmp_path)], capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "noise.txt") in err


def test_noise_command_band_not_covered(tmp_path, capsys):
    write(tmp_path / "noise.txt", _noise_text([2.0] * 5, np.linspace(2.40e9, 2.46e9, 5)))
    code, out, err = run_command(noise, [str(tmp_path)], capsys)
    assert code != 0 and out == "" and "noise.txt" in err and "not in the data" in err


# det

def _det_text(rows):
    return "state,pin_dbm,v_dcout_v\n" + "".join(f"{r}\n" for r in rows)


def _square_law_rows(direction="up"):
    sign = 1 if direction == "up" else -1
    return [f"SIGNAL,{p},{0.21 + sign * 2.0 * 10 ** (p / 10):.12g}" for p in (-40, -35, -30, -25)]


def test_det_command_prints_its_figures(tmp_path, capsys):
    rows = _square_law_rows()
    write(tmp_path / "det.csv", _det_text([rows[3], "ZERO,,0.21", rows[0], "BIAS,,0.55", rows[2], rows[1]]))
    code, out, err = run_command(det, [str(tmp_path), "--direction", "up"], capsys)
    assert code == 0, err
    values = figures_of(out)
    assert list(values) == ["fit_err_db", "slope_db_per_db", "v_bias_v", "v_zero_v", "zeroed_m40_mv"]
    assert values["fit_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["slope_db_per_db"] == pytest.approx(1.0, abs=1e-6)
    assert values["v_bias_v"] == 0.55 and values["v_zero_v"] == 0.21
    assert values["zeroed_m40_mv"] == pytest.approx(0.2, rel=1e-6)


def test_det_command_wrong_direction_fails(tmp_path, capsys):
    write(tmp_path / "det.csv", _det_text(["BIAS,,0.55", "ZERO,,0.21"] + _square_law_rows("down")))
    code, out, err = run_command(det, [str(tmp_path), "--direction", "up"], capsys)
    assert code != 0 and out == "" and "det.csv" in err and "not positive" in err


def test_det_command_needs_a_direction(tmp_path):
    write(tmp_path / "det.csv", _det_text(["BIAS,,0.55", "ZERO,,0.21"] + _square_law_rows()))
    with pytest.raises(SystemExit) as stop:
        det.command([str(tmp_path)])
    assert stop.value.code != 0


GOOD = ["BIAS,,0.55", "ZERO,,0.21"]


@pytest.mark.parametrize("content", [
    None,
    "",
    "state,pin,v\n" + "\n".join(GOOD + _square_law_rows()) + "\n",                       # wrong header
    _det_text(GOOD + _square_law_rows()[:3]),                                            # -25 dBm missing
    _det_text(GOOD + _square_law_rows() + ["SIGNAL,-20,0.5"]),                           # an extra power
    _det_text(GOOD + ["ZERO,,0.22"] + _square_law_rows()),                               # two ZERO rows
    _det_text(["ZERO,,0.21"] + _square_law_rows()),                                      # no BIAS
    _det_text(GOOD + _square_law_rows()[:3] + ["SIGNAL,-25,0.2x"]),                      # not a number
    _det_text(GOOD + _square_law_rows()[:3] + ["SIGNAL,-25"]),                           # short row
    _det_text(["BIAS,-30,0.55", "ZERO,,0.21"] + _square_law_rows()),                     # BIAS with a tone
    _det_text(GOOD + _square_law_rows()[:3] + ["SIGNAL,-25,inf"]),                       # not finite
    _det_text(GOOD + _square_law_rows()[:3] + ["TONE,-25,0.3"]),                         # unknown state
])
def test_det_command_missing_empty_garbled(tmp_path, capsys, content):
    if content is not None:
        write(tmp_path / "det.csv", content)
    code, out, err = run_command(det, [str(tmp_path), "--direction", "up"], capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "det.csv") in err


# p1db

def _p1db_text(pin_dbm, gain_db):
    a_avail = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (np.asarray(pin_dbm) / 10))
    a_out = a_avail * 10 ** (np.asarray(gain_db) / 20)
    return "pin_dbm,a_avail_v,a_out_v\n" + "".join(f"{p:g},{i:.12e},{o:.12e}\n" for p, i, o in zip(pin_dbm, a_avail, a_out))


def test_p1db_command_prints_its_figures(tmp_path, capsys):
    write(tmp_path / "p1db.csv", _p1db_text([-17, -30, -19, -21], [15.0, 17.0, 16.5, 16.9]))
    code, out, err = run_command(p1db, [str(tmp_path)], capsys)
    assert code == 0, err
    values = figures_of(out)
    assert values["ip1db_dbm"] == pytest.approx(-19 + 2 / 3, abs=1e-6)
    assert values["g0_db"] == pytest.approx(17.0, abs=1e-6)


def test_p1db_command_no_crossing_prints_no_ip1db(tmp_path, capsys):
    write(tmp_path / "p1db.csv", _p1db_text([-30, -20, -10], [17.0, 16.8, 16.2]))
    code, out, err = run_command(p1db, [str(tmp_path)], capsys)
    assert code != 0
    assert "ip1db_dbm" not in out and "p1db.csv" in err and "no 1 dB point" in err


@pytest.mark.parametrize("content", [
    None, "", "pin,ain,aout\n-30,0.01,0.07\n-10,0.1,0.5\n",
    "pin_dbm,a_in_v,a_out_v\n-30,0.01,0.07\n-10,0.1,0.5\n", "pin_dbm,a_avail_v,a_out_v\n-30,0.01,0.07\n",
    "pin_dbm,a_avail_v,a_out_v\n-30,0.01,0.07\n-10,0.1,x\n", "pin_dbm,a_avail_v,a_out_v\n-30,0.01,0.07\n-10,0.1,-0.5\n",
    "pin_dbm,a_avail_v,a_out_v\n-30,0.01,0.07\n-30,0.01,0.06\n", "pin_dbm,a_avail_v,a_out_v\n-30,0.01\n-10,0.1,0.5\n",
])
def test_p1db_command_missing_empty_garbled(tmp_path, capsys, content):
    if content is not None:
        write(tmp_path / "p1db.csv", content)
    code, out, err = run_command(p1db, [str(tmp_path)], capsys)
    assert code != 0 and out == ""
    assert str(tmp_path / "p1db.csv") in err
