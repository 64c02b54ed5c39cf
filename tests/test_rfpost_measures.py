"""rfpost: noise figure, detector law fit, P1dB and IIP3 on signals with known answers."""

import numpy as np
import pytest

from rfpost import det, iip3, noise, p1db

K_B = 1.380649e-23
T0_K = 290.0


# noise figure

def test_nf_of_noise_equal_to_the_source_is_3_0103_db():
    vn = np.sqrt(4 * K_B * T0_K * 50.0)          # added noise equal to the 50 ohm source's own at 290 K
    assert noise.noise_figure_db(vn) == pytest.approx(10 * np.log10(2.0), abs=1e-9)
    assert noise.noise_figure_db(vn) == pytest.approx(3.0103, abs=5e-5)


def test_nf_known_4_db_and_zero():
    vn_4db = np.sqrt(4 * K_B * T0_K * 50.0 * (10 ** 0.4 - 1))
    assert noise.noise_figure_db(vn_4db) == pytest.approx(4.0, abs=1e-9)
    assert noise.noise_figure_db(0.0) == 0.0


F_NOISE_HZ = np.array([2.38e9, 2.40e9, 2.44e9, 2.48e9, 2.50e9])


def _vn_for_nf_db(nf_db):
    return np.sqrt(4 * K_B * T0_K * 50.0 * (10 ** (np.asarray(nf_db) / 10) - 1))


@pytest.mark.parametrize("nf_db, worst", [
    ([5.0, 2.9, 2.0, 2.5, 6.0], 2.9),    # worst on the band's first point; worse ones outside ignored
    ([5.0, 2.5, 2.0, 2.9, 6.0], 2.9),    # worst on the band's last point
])
def test_nf_max_worst_first_and_last(nf_db, worst):
    values = noise.noise_figures(F_NOISE_HZ, _vn_for_nf_db(nf_db))
    assert values["nf_max_db"] == pytest.approx(worst, abs=1e-9)
    assert values["nf_at_2g44_db"] == pytest.approx(2.0, abs=1e-9)


def test_nf_band_not_covered_is_an_error():
    with pytest.raises(ValueError, match="not in the data"):
        noise.noise_figures(np.array([2.40e9, 2.44e9, 2.47e9]), _vn_for_nf_db([2.0, 2.0, 2.0]))


# detector law

PIN_DBM = np.array([-40.0, -35.0, -30.0, -25.0])
V_ZERO = 0.21


def _signal_v(law_offsets_db, direction="up", k_v_per_mw=2.0):
    """dcout for a square law zeroed = k*P (P in mW) times 10^(d/10), signed in the stated direction."""
    zeroed = k_v_per_mw * 10 ** ((PIN_DBM + np.asarray(law_offsets_db)) / 10)
    return V_ZERO + det.DIRECTION_SIGN[direction] * zeroed


def test_det_pure_square_law_fits_exactly():
    values = det.detector_figures(PIN_DBM, _signal_v([0, 0, 0, 0]), V_ZERO, 0.55, "up")
    assert values["fit_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["slope_db_per_db"] == pytest.approx(1.0, abs=1e-12)
    assert values["zeroed_m40_mv"] == pytest.approx(2.0 * 1e-4 * 1e3, rel=1e-9)   # 2 V/mW at 0.1 uW
    assert values["v_bias_v"] == 0.55 and values["v_zero_v"] == V_ZERO


def test_det_known_fit_error():
    # Offsets (+a, -a, -a, +a) are orthogonal to a constant and to pin: the line stays y = pin + c and
    # every residual is +-a, so fit_err_db = a.
    a = 0.5
    values = det.detector_figures(PIN_DBM, _signal_v([a, -a, -a, a]), V_ZERO, 0.55, "up")
    assert values["fit_err_db"] == pytest.approx(a, abs=1e-9)
    assert values["slope_db_per_db"] == pytest.approx(1.0, abs=1e-9)


# Offsets 0.3*(1,-1,-1,1) + 0.1*(-1,3,-3,1) = (0.2, 0, -0.6, 0.4): unequal residuals, the worst 0.6 at -30 dBm.
UNEQUAL_DB = [0.2, 0.0, -0.6, 0.4]


@pytest.mark.parametrize("order", [[2, 0, 1, 3], [0, 1, 3, 2]])   # the worst row first, then last
def test_det_fit_error_worst_first_and_last(order):
    v = _signal_v(UNEQUAL_DB)
    values = det.detector_figures(PIN_DBM[order], v[order], V_ZERO, 0.55, "up")
    assert values["fit_err_db"] == pytest.approx(0.6, abs=1e-9)
    assert values["zeroed_m40_mv"] == pytest.approx(2.0 * 10 ** ((-40 + 0.2) / 10) * 1e3, rel=1e-9)


def test_fit_error_picks_the_largest_magnitude_in_both_orders():
    assert det.fit_error_db(np.array([-0.9, 0.2, 0.5])) == 0.9
    assert det.fit_error_db(np.array([0.5, 0.2, -0.9])) == 0.9


def test_det_direction_down():
    values = det.detector_figures(PIN_DBM, _signal_v([0, 0, 0, 0], "down"), V_ZERO, 0.55, "down")
    assert values["fit_err_db"] == pytest.approx(0.0, abs=1e-9)
    assert values["zeroed_m40_mv"] == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("made, stated", [("down", "up"), ("up", "down")])
def test_det_change_of_the_wrong_sign_fails(made, stated):
    with pytest.raises(ValueError, match="not positive"):
        det.detector_figures(PIN_DBM, _signal_v([0, 0, 0, 0], made), V_ZERO, 0.55, stated)


def test_det_one_reading_of_the_wrong_sign_fails():
    v = _signal_v([0, 0, 0, 0])
    v[0] = V_ZERO - 1e-4                     # -40 dBm reads below ZERO
    with pytest.raises(ValueError, match="-40 dBm"):
        det.detector_figures(PIN_DBM, v, V_ZERO, 0.55, "up")


# P1dB

def test_p1db_piecewise_linear_exact():
    # gain 17 dB flat to -20 dBm, then falling 0.5 dB per dB: 16 dB at -18 dBm exactly.
    pin = np.arange(-30.0, -9.0, 2.0)
    gain = np.where(pin <= -20, 17.0, 17.0 - 0.5 * (pin + 20))
    ip1db, g0 = p1db.input_1db_point_dbm(pin, gain)
    assert g0 == 17.0
    assert ip1db == pytest.approx(-18.0, abs=1e-12)


def test_p1db_between_rows():
    # crossing between -19 dBm (16.5 dB) and -17 dBm (15.0 dB): 16 dB at -19 + 2*(0.5/1.5)
    pin = np.array([-30.0, -21.0, -19.0, -17.0])
    gain = np.array([17.0, 16.9, 16.5, 15.0])
    assert p1db.input_1db_point_dbm(pin, gain)[0] == pytest.approx(-19 + 2 / 3, abs=1e-12)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_p1db_rows_in_any_order(order):
    pin = np.array([-30.0, -21.0, -19.0, -17.0])
    gain = np.array([17.0, 16.9, 16.5, 15.0])
    ip1db, g0 = p1db.input_1db_point_dbm(pin[order], gain[order])
    assert g0 == 17.0 and ip1db == pytest.approx(-19 + 2 / 3, abs=1e-12)


def test_p1db_cubic_compression_known_point():
    # y = a1*x + a3*x^3, a3 < 0: the fundamental's gain is a1 + (3/4)*a3*A^2. With g0 the gain at the
    # lowest amplitude A0, it is 1 dB down where a1 + (3/4)*a3*A^2 = (a1 + (3/4)*a3*A0^2) * 10^(-1/20).
    # A is the amplitude at a matched 50 ohm pin: P = A^2/(2*50).
    a1, a3 = 7.0, -7.0 * 40.0
    amp = lambda p_dbm: np.sqrt(2 * 50.0 * 1e-3 * 10 ** (p_dbm / 10))
    pin = np.arange(-40.0, -9.99, 0.05)
    g0_lin = a1 + 0.75 * a3 * amp(pin[0]) ** 2
    a_1db = np.sqrt((a1 - g0_lin * 10 ** (-1 / 20)) / (0.75 * abs(a3)))
    expected_dbm = 10 * np.log10(a_1db ** 2 / (2 * 50.0) / 1e-3)       # about -14.4 dBm
    a_in = amp(pin)
    ip1db, g0 = p1db.input_1db_point_dbm(pin, p1db.tone_gain_db(a_in, a1 * a_in + 0.75 * a3 * a_in ** 3))
    assert g0 == pytest.approx(20 * np.log10(g0_lin), abs=1e-9)
    assert ip1db == pytest.approx(expected_dbm, abs=1e-3)               # linear between 0.05 dB rows


def test_p1db_no_crossing_is_an_error():
    with pytest.raises(ValueError, match="no 1 dB point"):
        p1db.input_1db_point_dbm(np.array([-30.0, -20.0, -10.0]), np.array([17.0, 16.8, 16.2]))


def test_tone_gain_is_20_log10_of_the_amplitude_ratio():
    assert p1db.tone_gain_db(0.01, 0.1) == pytest.approx(20.0, abs=1e-12)


# IIP3

def test_iip3_of_a_cubic_two_tone():
    # Two tones of amplitude A each into y = a1*x + a3*x^3: IM3 amplitude (3/4)|a3|A^3, fundamental a1*A
    # (small-signal), so the intercept amplitude is sqrt((4/3)|a1/a3|); powers into 50 ohm.
    a1, a3, r = 7.0, -280.0, 50.0
    dbm = lambda amp: 10 * np.log10(amp ** 2 / (2 * r) / 1e-3)
    a = 1e-3
    expected = dbm(np.sqrt(4 / 3 * abs(a1 / a3)))
    assert iip3.iip3_dbm(dbm(a), dbm(a1 * a), dbm(0.75 * abs(a3) * a ** 3)) == pytest.approx(expected, abs=1e-9)


def test_iip3_half_the_gap_and_the_order_of_its_arguments():
    assert iip3.iip3_dbm(-30.0, -13.0, -73.0) == pytest.approx(0.0, abs=1e-12)
    assert iip3.iip3_dbm(-30.0, -73.0, -13.0) == pytest.approx(-60.0, abs=1e-12)
