"""rfpost.settle: the tone gain's settling after a control edge, on waveforms with known answers."""

import numpy as np
import pytest

from rfpost import settle
from rfpost.errors import InputError

F0 = settle.F0_HZ
STEP = 1 / (F0 * 40)


def _run(gain_of_time, stop, edges_ns, folder):
    """settle.txt and settle.edges for a 1 V tone at rfin and gain_of_time(t) at rfout."""
    time = np.arange(0, stop, STEP)
    v_in = np.sin(2 * np.pi * F0 * time)
    v_out = gain_of_time(time) * np.sin(2 * np.pi * F0 * time + 0.3)
    np.savetxt(folder / "settle.txt", np.column_stack([time, v_in, v_out]), header="time v(rfin) v(rfout)",
               comments="")
    (folder / "settle.edges").write_text("edges_ns = " + " ".join(str(e) for e in edges_ns) + "\n")


def test_steady_tone_gain_and_no_settling():
    time = np.arange(0, 20e-9, STEP)
    ends, gains = settle.window_gains_db(time, np.sin(2 * np.pi * F0 * time), 3 * np.sin(2 * np.pi * F0 * time),
                                         1e-9, 20e-9)
    assert gains == pytest.approx(20 * np.log10(3), abs=1e-3)
    assert settle.settling_time(ends, gains, 1e-9) == (0.0, pytest.approx(20 * np.log10(3), abs=1e-3))


def test_exponential_step_known_answer(tmp_path, capsys):
    # gain 10 -> 1 at 50 ns with tau = 20 ns: within 0.5 dB of 1 once 9*exp(-t/tau) <= 10**(0.5/20) - 1
    tau, edge = 20e-9, 50e-9
    expected = tau * np.log(9 / (10 ** (0.5 / 20) - 1))
    _run(lambda t: np.where(t < edge, 10.0, 1 + 9 * np.exp(-(t - edge) / tau)), 400e-9, [50], tmp_path)
    assert settle.main([str(tmp_path)]) is None
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    window = settle.WINDOW_PERIODS / F0
    assert float(figures["settle_1_us"]) * 1e-6 == pytest.approx(expected, abs=window)
    assert float(figures["final_1_db"]) == pytest.approx(0.0, abs=0.01)
    assert figures["settle_us"] == figures["settle_1_us"]


def test_worse_of_two_edges(tmp_path, capsys):
    def gain(t):
        down = np.where(t < 50e-9, 10.0, 1 + 9 * np.exp(-(t - 50e-9) / 5e-9))
        return np.where(t < 300e-9, down, 10 - 9 * np.exp(-(t - 300e-9) / 30e-9))
    _run(gain, 600e-9, [50, 300], tmp_path)
    settle.main([str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settle_2_us"]) > float(figures["settle_1_us"])
    assert figures["settle_us"] == figures["settle_2_us"]


def test_run_too_short_after_an_edge_fails(tmp_path):
    _run(lambda t: np.ones_like(t), 60e-9, [50], tmp_path)
    with pytest.raises(InputError, match="whole windows"):
        settle.main([str(tmp_path)])


def test_edge_outside_the_run_and_edges_out_of_order_fail(tmp_path):
    _run(lambda t: np.ones_like(t), 100e-9, [150], tmp_path)
    with pytest.raises(InputError, match="outside the run"):
        settle.main([str(tmp_path)])
    (tmp_path / "settle.edges").write_text("edges_ns = 60 40\n")
    with pytest.raises(InputError, match="rising order"):
        settle.main([str(tmp_path)])


def test_garbled_waveform_fails(tmp_path):
    _run(lambda t: np.ones_like(t), 100e-9, [50], tmp_path)
    (tmp_path / "settle.txt").write_text("time v(rfin) v(rfout)\n0 1\n")
    with pytest.raises(InputError):
        settle.main([str(tmp_path)])
