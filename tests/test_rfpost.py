"""rfpost: Touchstone reading (design review, finding R1), the sp bench's gain, S11 and K, and the worst over a band.

Known answers come from tests/cases/ (written by tests/cases/make_cases.py from a circuit whose voltage
gain is known by hand) and from a published S-matrix in tests/fixtures/.
"""

import importlib.util
import os
import tomllib

import numpy as np
import pytest
import skrf

from rfpost import figures, sp
from rfpost.errors import InputError
from rfpost.touchstone import read_two_port

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
FIXTURES = os.path.join(HERE, "fixtures")
KNOWN = os.path.join(CASES, "known_gain_50_2000.s2p")
KNOWN_ORDER12 = os.path.join(CASES, "known_gain_50_2000_order12.s2p")
V1_R1 = os.path.join(CASES, "v1_labelled_50_true_2000.s2p")
PORTS = (50.0, 2000.0)

# The hand formula's answer at 2.44 GHz, typed in: -Y21/(Y22 + 1/2000) of the circuit in make_cases.py.
GAIN_2G44_DB = 20.6978115071


def load_make_cases():
    spec = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)
    return str(path)


def known_text():
    with open(KNOWN) as fh:
        return fh.read()


# the gain definition

def test_gain_db_of_a_matched_thru_is_the_impedance_ratio():
    # S11 = 0, S21 = 1 at 50/2000 ohm: V2/V1 = sqrt(2000/50), 20*log10 = 16.0206 dB
    assert figures.gain_db(0.0, 1.0, 50.0, 2000.0) == pytest.approx(10 * np.log10(40.0), abs=1e-9)


def test_gain_db_divides_by_one_plus_s11():
    # S11 = -0.5 halves V1 for the same incident wave: +6.0206 dB
    assert figures.gain_db(-0.5, 1.0, 50.0, 50.0) == pytest.approx(20 * np.log10(2.0), abs=1e-9)


def test_gain_known_answer_at_2g44():
    ntwk = read_two_port(KNOWN, PORTS)
    mc = load_make_cases()
    by_hand_db = 20 * np.log10(abs(mc.voltage_gain_by_hand([2.44e9])[0]))
    assert by_hand_db == pytest.approx(GAIN_2G44_DB, abs=1e-9)
    assert sp.sp_figures(ntwk)["gain_db"] == pytest.approx(GAIN_2G44_DB, abs=1e-6)


def test_gain_known_answer_with_data_order_12_21():
    # The same network written S11 S12 S21 S22: the reader must follow [Two-Port Data Order].
    ntwk = read_two_port(KNOWN_ORDER12, PORTS)
    assert sp.sp_figures(ntwk)["gain_db"] == pytest.approx(GAIN_2G44_DB, abs=1e-6)


def test_case_gives_another_gain_with_s21_s12_or_ports_swapped():
    # The known-answer case is far from symmetric: each swap moves the gain by many dB.
    ntwk = read_two_port(KNOWN, PORTS)
    i = figures.index_at(ntwk.f, 2.44e9)
    s = ntwk.s[i]
    right = figures.gain_db(s[0, 0], s[1, 0], 50.0, 2000.0)
    s21_s12_swapped = figures.gain_db(s[0, 0], s[0, 1], 50.0, 2000.0)
    ports_swapped = figures.gain_db(s[1, 1], s[0, 1], 2000.0, 50.0)
    assert abs(right - s21_s12_swapped) > 10
    assert abs(right - ports_swapped) > 10


def test_sp_figures_z0_as_stated():
    values = sp.sp_figures(read_two_port(KNOWN, PORTS))
    assert values["z0_port1_ohm"] == 50.0
    assert values["z0_port2_ohm"] == 2000.0


# design review R1: one R for all ports is refused

def test_version1_labelled_50_with_true_port2_2k_is_refused():
    with pytest.raises(InputError, match="no per-port reference"):
        read_two_port(V1_R1, PORTS)


def test_version1_read_as_50_50_would_be_16_db_low():
    # What R1 warns of: the same numbers read at one R = 50 ohm lose 10*log10(2000/50) dB of gain.
    ntwk = read_two_port(V1_R1)            # no expected impedances: read as the file says, 50/50
    assert np.allclose(ntwk.z0[0].real, [50.0, 50.0])
    i = figures.index_at(ntwk.f, 2.44e9)
    wrong_db = figures.gain_db(ntwk.s[i, 0, 0], ntwk.s[i, 1, 0], 50.0, 50.0)
    assert GAIN_2G44_DB - wrong_db == pytest.approx(10 * np.log10(2000 / 50), abs=1e-6)


def test_version2_without_reference_is_refused(tmp_path):
    path = write(tmp_path / "a.s2p", known_text().replace("[Reference] 50 2000\n", ""))
    with pytest.raises(InputError, match="no per-port reference"):
        read_two_port(path, PORTS)


@pytest.mark.parametrize("stated", ["50 50", "2000 50", "50 200", "75 2000"])
def test_other_references_are_refused(tmp_path, stated):
    path = write(tmp_path / "a.s2p", known_text().replace("[Reference] 50 2000", f"[Reference] {stated}"))
    with pytest.raises(InputError, match="expected 50/2000 ohm"):
        read_two_port(path, PORTS)


# garbled Touchstone files are refused, the file named

def test_touchstone_refuses_missing_data_line(tmp_path):
    # One data line dropped, [End] kept: only the frequency count shows it.
    lines = known_text().splitlines()
    del lines[lines.index("[Network Data]") + 6]          # the 2.46 GHz line
    path = write(tmp_path / "a.s2p", "\n".join(lines) + "\n")
    with pytest.raises(InputError, match=r"\[Number of Frequencies\] is 9 but 8"):
        read_two_port(path, PORTS)


GARBLES = {
    "truncated": lambda t: t[: t.index("[End]") - 40],
    "token": lambda t: t.replace("2.4400000000e+09 ", "2.4400000000e+09 x", 1),
    "short_line": lambda t: _drop_last_value(t, "5.0000000000e+09"),
    "nan": lambda t: _replace_first_value(t, "2.4200000000e+09", "nan"),
    "decreasing": lambda t: t.replace("2.4600000000e+09", "2.4300000000e+09", 1),
    "no_option_line": lambda t: t.replace("# HZ S RI R 50\n", ""),
    "three_ports": lambda t: t.replace("[Number of Ports] 2", "[Number of Ports] 3"),
    "one_reference": lambda t: t.replace("[Reference] 50 2000", "[Reference] 50"),
    "reference_text": lambda t: t.replace("[Reference] 50 2000", "[Reference] 50 two"),
    "y_parameters": lambda t: t.replace("# HZ S RI", "# HZ Y RI"),
    "version": lambda t: t.replace("[Version] 2.0", "[Version] 3.1"),
}


def _replace_first_value(text, freq, value):
    lines = text.splitlines()
    k = next(n for n, line in enumerate(lines) if line.startswith(freq))
    tokens = lines[k].split()
    tokens[1] = value
    lines[k] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def _drop_last_value(text, freq):
    lines = text.splitlines()
    k = next(n for n, line in enumerate(lines) if line.startswith(freq))
    lines[k] = " ".join(lines[k].split()[:-1])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_touchstone_refuses_garbled(tmp_path, garble):
    path = write(tmp_path / "a.s2p", GARBLES[garble](known_text()))
    with pytest.raises(InputError) as err:
        read_two_port(path, PORTS)
    assert str(err.value).startswith(path)


def test_touchstone_refuses_missing_and_empty(tmp_path):
    with pytest.raises(InputError, match="missing"):
        read_two_port(tmp_path / "none.s2p", PORTS)
    with pytest.raises(InputError, match="empty"):
        read_two_port(write(tmp_path / "e.s2p", "\n  \n"), PORTS)
    with pytest.raises(InputError, match="not text"):
        read_two_port(write(tmp_path / "b.s2p", "\x00\x01 binary"), PORTS)


# a frequency or band the figure needs must be in the data

def test_frequency_not_in_data_is_an_error():
    f_hz = np.array([2.40e9, 2.43e9, 2.45e9, 2.48e9])
    with pytest.raises(ValueError, match="not in the data"):
        figures.index_at(f_hz, 2.44e9)


def test_band_edge_not_in_data_is_an_error():
    f_hz = np.array([2.41e9, 2.44e9, 2.48e9])
    with pytest.raises(ValueError, match="not in the data"):
        figures.max_over_band(f_hz, np.zeros(3), 2.40e9, 2.48e9)


def test_band_with_fewer_than_two_points_is_an_error():
    f_hz = np.array([1.0e9, 2.44e9, 3.0e9])
    with pytest.raises(ValueError, match="needs 2 or more"):
        figures.max_over_band(f_hz, np.zeros(3), 2.44e9, 2.44e9)


# worst over a band, the worst first and last

F_BAND_HZ = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])


@pytest.mark.parametrize("y, worst", [
    ([0.0, -10.0, -14.0, -12.0, -1.0], -10.0),   # worst on the band's first point, worse ones outside ignored
    ([0.0, -12.0, -14.0, -10.0, -1.0], -10.0),   # worst on the band's last point
])
def test_max_over_band_worst_first_and_last(y, worst):
    assert figures.max_over_band(F_BAND_HZ, np.array(y), 2.40e9, 2.48e9) == worst


@pytest.mark.parametrize("y, worst", [
    ([0.5, 1.2, 1.5, 1.4, 0.1], 1.2),
    ([0.5, 1.4, 1.5, 1.2, 0.1], 1.2),
])
def test_min_over_band_worst_first_and_last(y, worst):
    assert figures.min_over_band(F_BAND_HZ, np.array(y), 2.40e9, 2.48e9) == worst


def _known_network_with_s11_at(f_worst_hz):
    """The known case as an in-memory network, with S11 raised to 0.5 (-6.02 dB) at one frequency."""
    ntwk = read_two_port(KNOWN, PORTS)
    s = ntwk.s.copy()
    s[figures.index_at(ntwk.f, f_worst_hz), 0, 0] = 0.5
    return skrf.Network(f=ntwk.f, s=s, z0=ntwk.z0[0], f_unit="Hz")


def _network_with_k_least_at(f_worst_hz):
    """S11 = 0.1, S22 = 0.2, S21 = 2 everywhere; S12 = 0.05 (K = 4.78) but 0.1 (K = 2.46) at 2.44 GHz and
    0.2 (K = 1.37, the least in the band) at f_worst_hz; 0.4 (K = 0.97) at 20 GHz, outside it and ignored.
    K = (1 - |S11|^2 - |S22|^2 + |S11*S22 - S12*S21|^2) / (2*|S12*S21|)."""
    f_hz = np.array([0.1e9, 1e9, 2.40e9, 2.44e9, 2.48e9, 10e9, 20e9])
    s12 = np.full(len(f_hz), 0.05)
    s12[3] = 0.1
    s12[-1] = 0.4
    s12[figures.index_at(f_hz, f_worst_hz)] = 0.2
    s = np.zeros((len(f_hz), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0], s[:, 0, 1] = 0.1, 0.2, 2.0, s12
    return skrf.Network(f=f_hz, s=s, z0=[50.0, 2000.0], f_unit="Hz")


@pytest.mark.parametrize("f_worst_hz", [2.40e9, 2.48e9])
def test_sp_s11_max_picks_the_worst_at_either_band_edge(f_worst_hz):
    values = sp.sp_figures(_known_network_with_s11_at(f_worst_hz))
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("f_worst_hz", [0.1e9, 10e9])
def test_sp_k_min_picks_the_worst_at_either_band_edge(f_worst_hz):
    k_least = (1 - 0.01 - 0.04 + abs(0.02 - 0.4) ** 2) / (2 * 0.2 * 2.0)
    assert sp.sp_figures(_network_with_k_least_at(f_worst_hz))["k_min"] == pytest.approx(k_least, rel=1e-12)


# Rollett K against a published example

def test_rollett_k_matches_published_example():
    with open(os.path.join(FIXTURES, "pozar_fet_stability.toml"), "rb") as fh:
        fx = tomllib.load(fh)
    polar = lambda mag_deg: mag_deg[0] * np.exp(1j * np.deg2rad(mag_deg[1]))
    s = np.array([[[polar(fx["s11"]), polar(fx["s12"])], [polar(fx["s21"]), polar(fx["s22"])]]])
    ntwk = skrf.Network(f=[1.0], s=s, z0=fx["z0_ohm"], f_unit="GHz")   # K and Delta do not depend on f
    delta = s[0, 0, 0] * s[0, 1, 1] - s[0, 0, 1] * s[0, 1, 0]
    assert abs(delta) == pytest.approx(fx["abs_delta"], abs=5e-4)
    assert figures.rollett_k(ntwk)[0] == pytest.approx(fx["k"], abs=5e-4)


def test_rollett_k_does_not_depend_on_real_references():
    ntwk = read_two_port(KNOWN, PORTS)
    k_50_2000 = figures.rollett_k(ntwk)
    renormalised = ntwk.copy()
    renormalised.renormalize([50.0, 50.0])
    assert np.allclose(figures.rollett_k(renormalised), k_50_2000, rtol=1e-9)


def ideal_network(s11, s21, s12, s22, n_points=991):
    f_hz = np.linspace(0.1e9, 10e9, n_points)
    s = np.zeros((n_points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(f_hz, unit="hz"), s=s, z0=np.array(PORTS))


def test_unilateral_matched_network_is_judged_stable_and_finite():
    ntwk = ideal_network(0.0, 2.0, 0.0, 0.3)
    values = sp.sp_figures(ntwk)
    assert all(np.isfinite(v) for v in values.values())
    assert values["k_min"] == figures.K_UNBOUNDED
    assert values["s11_max_db"] == figures.DB_FLOOR
    assert values["gain_db"] == pytest.approx(20 * np.log10(2.0 * np.sqrt(2000 / 50)), abs=1e-9)


def test_unilateral_network_with_gain_at_port2_above_one_is_unstable():
    ntwk = ideal_network(0.2, 2.0, 0.0, 1.5)
    assert sp.sp_figures(ntwk)["k_min"] == -figures.K_UNBOUNDED


def test_unilateral_network_with_both_reflections_above_one_is_unstable():
    # the numerator of K is (1 - |S11|^2)(1 - |S22|^2) > 0 here, yet the two-port is not stable
    ntwk = ideal_network(1.2, 2.0, 0.0, 1.5)
    assert sp.sp_figures(ntwk)["k_min"] == -figures.K_UNBOUNDED


def test_k_of_a_bilateral_network_is_unchanged_by_the_unilateral_case():
    ntwk = ideal_network(0.3, 2.0, 0.05, 0.4)
    assert figures.rollett_k(ntwk) == pytest.approx(np.asarray(ntwk.stability, dtype=float), rel=1e-12)


def test_zero_gain_prints_the_floor_and_fails_a_gain_row():
    ntwk = ideal_network(0.1, 0.0, 0.0, 0.1)
    assert sp.sp_figures(ntwk)["gain_db"] == figures.DB_FLOOR
