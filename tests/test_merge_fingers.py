import pytest

from layout.merge_fingers import NetlistError, merge, number

FOUR_FINGERS = """* extracted
.subckt tmos d g s vss
X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.13u
X1 s g d vss sg13_lv_nmos ad=0.2p as=0.1p pd=2u ps=1u w=0.8u l=0.13u
X2 d g s vss sg13_lv_nmos ad=0.1p as=0.2p
+ pd=1u ps=2u w=0.8u l=0.13u
X3 s g d vss sg13_lv_nmos ad=0.3p as=0.5p pd=3u ps=5u w=0.8u l=0.13u
C0 d vss 1.5f
C1 g s 0.25f
.ends tmos
"""


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            params = dict(word.split("=", 1) for word in words[6:])
            found.append((words[1:5], {key: number(value, "test") for key, value in params.items()}))
    return found


def test_alike_fingers_become_one_device_with_their_count_as_m():
    merged = devices(merge(FOUR_FINGERS))
    assert len(merged) == 2
    (nodes, alike), (other_nodes, edge) = merged
    assert nodes == other_nodes == ["d", "g", "s", "vss"]
    # X1, written with drain and source swapped, is X0's finger and joins it
    assert alike["m"] == 3
    assert (alike["w"], alike["ad"], alike["as"], alike["pd"], alike["ps"]) == pytest.approx(
        (0.8e-6, 0.1e-12, 0.2e-12, 1e-6, 2e-6))
    # X3, swapped, keeps its own junctions, with ad and as exchanged
    assert edge["m"] == 1
    assert (edge["ad"], edge["as"], edge["pd"], edge["ps"]) == pytest.approx((0.5e-12, 0.3e-12, 5e-6, 3e-6))


def test_every_capacitor_is_kept():
    merged = merge(FOUR_FINGERS)
    assert "C0 d vss 1.5f" in merged and "C1 g s 0.25f" in merged


def test_other_nets_model_or_length_stay_apart():
    text = FOUR_FINGERS.replace("X2 d g s vss sg13_lv_nmos", "X2 d g2 s vss sg13_lv_nmos")
    assert sorted(p["m"] for _, p in devices(merge(text))) == [1, 1, 2]
    text = FOUR_FINGERS.replace("X2 d g s vss sg13_lv_nmos", "X2 d g s vss sg13_lv_pmos")
    assert sorted(p["m"] for _, p in devices(merge(text))) == [1, 1, 2]
    text = FOUR_FINGERS.replace("X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.13u",
                                "X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.3u")
    assert sorted(p["m"] for _, p in devices(merge(text))) == [1, 1, 2]


def test_a_given_m_adds_up():
    text = FOUR_FINGERS.replace("pd=1u ps=2u w=0.8u l=0.13u\nX1", "pd=1u ps=2u w=0.8u l=0.13u m=4\nX1")
    assert sorted(p["m"] for _, p in devices(merge(text))) == [1, 6]


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace("w=0.8u l=0.13u\nX1", "l=0.13u\nX1"))
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace("w=0.8u l=0.13u\nX1", "w=0.8u l=zz\nX1"))
    with pytest.raises(NetlistError):
        merge(".subckt empty a b\nC0 a b 1f\n.ends empty\n")


def test_device_outside_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace(".ends tmos\n", ""))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    from layout.merge_fingers import main
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err
