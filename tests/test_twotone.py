"""rfpost.twotone: IIP3 and IM3's slope from two-tone records with known answers."""

import math

import numpy as np
import pytest

from rfpost import twotone
from rfpost.errors import InputError

F1, F2 = twotone.F1_HZ, twotone.F2_HZ
STEP = 2e-12


def emf_of(pin_dbm):
    return 2 * math.sqrt(2 * twotone.RS_OHM * 1e-3 * 10 ** (pin_dbm / 10))


def through_cubic(pin_dbm, a1, a3, stop=230e-9, f1=F1, f2=F2, start=0.0):
    """Two tones whose pin amplitude is half the EMF through y = a1*x + a3*x^3, on an uneven time grid."""
    rng = np.random.default_rng(3)
    time = np.cumsum(np.full(int((stop - start) / STEP), STEP) * rng.uniform(0.5, 1.0, int((stop - start) / STEP)))
    time = start + time[time <= stop - start]
    emf = emf_of(pin_dbm)
    src = emf * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time + 0.7))
    x = src / 2
    return time, src, a1 * x + a3 * x ** 3


def closed_form_dbm(a1, a3):
    """A cubic's IIP3, available from 50 ohm with the pin at half the EMF: A^2 = 4/3*|a1/a3|."""
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * twotone.RS_OHM) / 1e-3)


@pytest.mark.parametrize("a3", [-4.0, 2.5])
def test_cubic_known_intercept_and_slope(a3):
    low = twotone.level_figures(*through_cubic(-30, 7.0, 7.0 * a3))
    high = twotone.level_figures(*through_cubic(-25, 7.0, 7.0 * a3))
    assert low["pin_dbm"] == pytest.approx(-30, abs=1e-3)
    assert low["iip3_dbm"] == pytest.approx(closed_form_dbm(7.0, 7.0 * a3), abs=0.01)
    assert twotone.slope_db_per_db(low, high) == pytest.approx(3.0, abs=0.01)


def test_products_in_both_orders():
    assert twotone.products_hz(F1, F2) == pytest.approx((2.42e9, 2.48e9))
    assert twotone.products_hz(F2, F1) == pytest.approx((2.42e9, 2.48e9))
    forward = twotone.level_figures(*through_cubic(-30, 7.0, -28.0), f1_hz=F1, f2_hz=F2)
    reverse = twotone.level_figures(*through_cubic(-30, 7.0, -28.0), f1_hz=F2, f2_hz=F1)
    assert reverse["iip3_dbm"] == pytest.approx(forward["iip3_dbm"], abs=1e-9)


def test_larger_product_sets_the_intercept():
    time, src, out = through_cubic(-30, 7.0, -28.0)
    tilted = out + 1e-4 * np.sin(2 * np.pi * 2.48e9 * time)
    plain = twotone.level_figures(time, src, out)
    worse = twotone.level_figures(time, src, tilted)
    assert worse["im3_high_dbv"] > worse["im3_low_dbv"]
    assert worse["im3_dbv"] == worse["im3_high_dbv"]
    assert worse["iip3_dbm"] < plain["iip3_dbm"]


def test_window_edges_between_samples():
    # a record that starts and stops off any multiple of the step still gives the closed form
    time, src, out = through_cubic(-30, 7.0, -28.0, stop=201.37e-9, start=0.61e-9)
    assert twotone.level_figures(time, src, out)["iip3_dbm"] == pytest.approx(closed_form_dbm(7.0, -28.0), abs=0.01)


def test_run_shorter_than_the_beat_fails():
    with pytest.raises(ValueError, match="shorter than"):
        twotone.level_figures(*through_cubic(-30, 7.0, -28.0, stop=80e-9))


def test_unequal_tones_fail():
    time, src, out = through_cubic(-30, 7.0, -28.0)
    with pytest.raises(ValueError, match="not equal"):
        twotone.level_figures(time, src + 0.01 * src.max() * np.sin(2 * np.pi * F1 * time), out)


def test_command_prints_figures_and_needs_two_levels(tmp_path, capsys):
    for pin in (-30, -25):
        time, src, out = through_cubic(pin, 7.0, -28.0)
        np.savetxt(tmp_path / f"twotone{pin}.txt", np.column_stack([time, src, src / 2, out]),
                   header="time v(src) v(rfin) v(rfout)", comments="")
    assert twotone.main([str(tmp_path)]) is None
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(closed_form_dbm(7.0, -28.0), abs=0.01)
    assert float(figures["im3_slope_db_per_db"]) == pytest.approx(3.0, abs=0.01)
    (tmp_path / "twotone-25.txt").unlink()
    with pytest.raises(InputError, match="2 levels"):
        twotone.main([str(tmp_path)])
