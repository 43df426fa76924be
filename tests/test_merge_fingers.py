# =============================================================================
# test_merge_fingers.py  Tests of the finger merge of extracted netlists
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from merge_fingers import NetlistError, main, merge, number, parse_mos  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "merge_fingers" / "three_devices.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        parsed = parse_mos(line)
        if parsed:
            name, nodes, model, params = parsed
            found[name] = (nodes, {k: number(v) for k, v in params.items()
                                   if k not in ("pre_layout",)})
    return found


def test_numbers():
    assert number("5u") == pytest.approx(5e-6)
    assert number("0.95p") == pytest.approx(0.95e-12)
    assert number("1e15") == pytest.approx(1e15)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(NetlistError):
        number("5x")


def test_three_fingers_one_turned_round():
    merged = devices(merge(CASE.read_text()))
    nodes, p = merged["X0"]
    assert nodes == ["n", "p", "vss", "vss"]
    assert p["m"] == 3
    assert p["w"] == pytest.approx(5e-6)
    assert p["l"] == pytest.approx(0.3e-6)
    # X1 has drain and source exchanged: its as counts as drain area
    assert p["ad"] == pytest.approx((1.7 + 1.7 + 0.95) / 3 * 1e-12)
    assert p["as"] == pytest.approx(0.95e-12)
    assert p["pd"] == pytest.approx((10.68 + 10.68 + 5.38) / 3 * 1e-6)
    assert p["ps"] == pytest.approx(5.38e-6)
    assert "X1" not in merged and "X2" not in merged


def test_kit_junction_fingers_merge_only_with_each_other():
    merged = devices(merge(CASE.read_text()))
    _, p = merged["X3"]
    assert p["m"] == 2
    assert p["w"] == pytest.approx(4.8e-6)
    assert p["as"] == 0
    assert "X9" not in merged
    # X4 gives its own junction area: a device of its own
    assert merged["X4"][1]["as"] == pytest.approx(2e-12)
    assert "m" not in merged["X4"][1]


def test_other_nets_and_m_stay_apart():
    merged = devices(merge(CASE.read_text()))
    # X5 has p as drain and n as gate: another device
    assert merged["X5"][0] == ["p", "n", "vss", "vss"]
    assert "m" not in merged["X5"][1]
    assert merged["X6"][1]["m"] == 2
    assert merged["X6"][1]["w"] == pytest.approx(5e-6)


def test_different_widths_stay_apart():
    text = ("X0 a g b b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
            "X1 a g b b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u\n")
    merged = devices(merge(text))
    assert merged["X0"][1]["w"] == pytest.approx(5e-6)
    assert merged["X1"][1]["w"] == pytest.approx(4e-6)


def test_other_lines_kept():
    text = merge(CASE.read_text())
    assert "X7 p vss cap_cmim l=6.3u w=6.3u" in text
    assert "C0 p vss 12.5f" in text
    assert text.count(".ends") == 1


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        merge("X0 a g b b sg13_lv_nmos w=5u l=0.13u garbage\n")
    with pytest.raises(NetlistError):
        merge("X0 a g b b sg13_lv_nmos w=5u\n")


def test_missing_and_empty_input_fail(tmp_path):
    assert main(["merge_fingers.py", str(tmp_path / "none.spice"),
                 str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
