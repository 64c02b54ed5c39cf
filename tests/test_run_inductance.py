import pytest

from layout.run_inductance import bar_nh, box_nh, runs_nh


def test_bar_known_answer():
    # 1 mm of 10 um by 1 um: 2e-4 * 1000 * (ln(2000 / 11) + 0.5 + 11 / 3000) = 1.1414 nH
    assert bar_nh(1000.0, 10.0, 1.0) == pytest.approx(1.1414, abs=1e-4)


def test_box_corners_in_either_order():
    forward = box_nh("TopMetal1", 0.0, 0.0, 100.0, 5.0)
    assert box_nh("TopMetal1", 100.0, 5.0, 0.0, 0.0) == pytest.approx(forward)
    assert box_nh("TopMetal1", 0.0, 5.0, 100.0, 0.0) == pytest.approx(forward)
    assert forward == pytest.approx(bar_nh(100.0, 5.0, 2.0))


def test_width_and_length_by_name_in_either_order():
    assert bar_nh(width_um=5.0, length_um=100.0, thickness_um=2.0) == bar_nh(100.0, 5.0, 2.0)


def test_runs_add_in_series():
    runs = [("Metal5", 0.0, 0.0, 50.0, 3.0), ("TopMetal1", 0.0, 0.0, 4.0, 30.0)]
    assert runs_nh(runs) == pytest.approx(box_nh(*runs[0]) + box_nh(*runs[1]))


@pytest.mark.parametrize("length, width", [(0.0, 5.0), (-10.0, 5.0), (100.0, 0.0), (100.0, -1.0)])
def test_zero_or_negative_size_fails(length, width):
    with pytest.raises(ValueError):
        bar_nh(length, width, 2.0)


def test_zero_box_and_unknown_layer_fail():
    with pytest.raises(ValueError):
        box_nh("Metal5", 0.0, 0.0, 0.0, 10.0)
    with pytest.raises(ValueError):
        box_nh("Metal9", 0.0, 0.0, 10.0, 1.0)
