import pytest

from layout.merge_fingers import NetlistError, merge, number

FOUR_FINGERS = """* extracted
.subckt tmos d g s vss
X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.13u
X1 s g d vss sg13_lv_nmos ad=0.3p as=0.5p pd=3u ps=5u w=0.8u l=0.13u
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


def test_four_fingers_become_one_device_with_summed_geometry():
    (nodes, params), = devices(merge(FOUR_FINGERS))
    assert nodes == ["d", "g", "s", "vss"]
    assert params["w"] == pytest.approx(3.2e-6)
    assert params["ng"] == 4
    assert params["l"] == pytest.approx(0.13e-6)
    # the swapped fingers give their source-side area (as = 0.5p) to the drain d
    assert params["ad"] == pytest.approx(0.1e-12 * 2 + 0.5e-12 * 2)
    assert params["as"] == pytest.approx(0.2e-12 * 2 + 0.3e-12 * 2)
    assert params["pd"] == pytest.approx(1e-6 * 2 + 5e-6 * 2)
    assert params["ps"] == pytest.approx(2e-6 * 2 + 3e-6 * 2)


def test_every_capacitor_is_kept():
    merged = merge(FOUR_FINGERS)
    assert "C0 d vss 1.5f" in merged and "C1 g s 0.25f" in merged


def test_other_nets_or_length_stay_apart_in_either_order():
    text = FOUR_FINGERS.replace("X3 s g d vss", "X3 s g2 d vss").replace("X2 d g s vss sg13_lv_nmos", "X2 d g s vss sg13_lv_pmos")
    assert len(devices(merge(text))) == 3
    longer = FOUR_FINGERS.replace("X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.13u",
                                  "X0 d g s vss sg13_lv_nmos ad=0.1p as=0.2p pd=1u ps=2u w=0.8u l=0.3u")
    widths = sorted(params["w"] for _, params in devices(merge(longer)))
    assert widths == pytest.approx([0.8e-6, 2.4e-6])


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace("w=0.8u l=0.13u\nX1", "l=0.13u\nX1"))
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace("ad=0.3p as=0.5p pd=3u", "ad=0.3p as=zz pd=3u", 1))
    with pytest.raises(NetlistError):
        merge(".subckt empty a b\nC0 a b 1f\n.ends empty\n")


def test_device_outside_a_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(FOUR_FINGERS.replace(".ends tmos\n", ""))


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    from layout.merge_fingers import main
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err
