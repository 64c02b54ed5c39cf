import math

import pytest

from rfpost import noise, noise_split
from rfpost.errors import InputError

CELLS = """\
.subckt lna_core g src tank rfout vg vcas vdd vss
X9 src vg x vss sg13_lv_nmos w=0.8u l=0.13u m=104
X0 tank vcas x vss sg13_lv_nmos w=0.8u l=0.13u m=208
X260 tank vdd vss rppd l=2.45u w=4u b=0
.ends lna_core
.subckt lna_bias iref vg vbmon vcas vbdet det_en vdd vss
X7 vg vbmon vss rppd l=48u w=0.5u b=0
X6 vdd vcas vss rppd l=20u w=0.5u b=0
.ends lna_bias
"""
HALF = math.sqrt(0.5) * 1e-9   # half a unit of noise power


def vectors(m1, m2, rt, riso, lg, gain=3.0):
    total = math.sqrt(m1**2 + m2**2 + rt**2 + riso**2 + lg**2)
    return {
        "inoise_spectrum": total / gain,
        "onoise_spectrum": total,
        "onoise_n.xdut.xcore.x9.nsg13_lv_nmos": m1,
        "onoise_n.xdut.xcore.x9.nsg13_lv_nmos_idid": m1,
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos": m2,
        "onoise_n.xdut.xcore.x260.nr1": rt,
        "onoise_n.xdut.xbias.x7.nr1": riso,
        "onoise_r.xdut.xlg.r1": lg,
    }


def blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return noise_split.read_instances(str(path))


def test_shares_add_to_the_noise_figure_and_follow_the_powers(tmp_path):
    v = vectors(m1=2e-9, m2=HALF, rt=1e-9, riso=HALF, lg=2e-9)
    shares, nf_db = noise_split.split(v, blocks(tmp_path))
    assert nf_db == pytest.approx(float(noise.noise_figure_db(v["inoise_spectrum"])))
    assert sum(s for s, _ in shares.values()) == pytest.approx(nf_db)
    # M1 and Lg carry 4 of 10 units of power each, Rt 1, M2 and Riso half a unit: a factor of 2 in a density would show
    assert shares["M1"][1] == pytest.approx(0.4)
    assert shares["Lg loss"][1] == pytest.approx(0.4)
    assert shares["tank Rt"][1] == pytest.approx(0.1)
    assert shares["M2 cascode"][1] == pytest.approx(0.05)
    assert shares["Riso"][1] == pytest.approx(0.05)


def test_gate_net_tells_m1_from_the_cascode_both_ways(tmp_path):
    v = vectors(m1=HALF, m2=2e-9, rt=1e-9, riso=HALF, lg=2e-9)
    shares, _ = noise_split.split(v, blocks(tmp_path))
    assert shares["M2 cascode"][1] == pytest.approx(0.4)
    assert shares["M1"][1] == pytest.approx(0.05)


def test_contributors_that_miss_the_total_are_refused(tmp_path):
    v = vectors(m1=2e-9, m2=0.5e-9, rt=1e-9, riso=0.5e-9, lg=2e-9)
    v["onoise_spectrum"] *= 2
    with pytest.raises(ValueError, match="add to"):
        noise_split.split(v, blocks(tmp_path))


def test_garbled_or_missing_split_file_fails(tmp_path):
    path = tmp_path / "split.txt"
    path.write_text("inoise_spectrum = 1e-9\nonoise_spectrum = oops\n")
    with pytest.raises(InputError, match="not a number"):
        noise_split.read_vectors(str(path))
    path.write_text("onoise_spectrum = 1e-9\n")
    with pytest.raises(InputError, match="no inoise_spectrum"):
        noise_split.read_vectors(str(path))
    with pytest.raises(InputError, match="missing"):
        noise_split.read_vectors(str(tmp_path / "absent.txt"))
