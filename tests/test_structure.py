"""Structure study editor tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import structure  # noqa: E402
from study import BenchError  # noqa: E402

BASE = (Path(__file__).resolve().parent / "cases" / "structure_base.spice").read_text()


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line and line[0] in "XCR"}


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_base_with_clki_names_the_buffer():
    assert "XPC1" in structure.device_table(BASE)
    assert "XPC1" not in structure.device_table(BASE.replace("clki", "CLK"))


def test_resize_scales_the_diffusion_with_the_width():
    out = lines_of(structure.build_netlist(BASE, {"size": {"XNM0": [0.32, 0.15]}}))
    nm0 = params(out["XNM0"])
    assert nm0["w"] == "0.320u" and nm0["l"] == "0.150u"
    assert float(nm0["ad"]) == pytest.approx(0.2176e-12 / 2)
    assert float(nm0["pd"]) == pytest.approx(1.96e-6 - 2 * 0.32e-6)


def test_removed_buffer_and_joined_clki():
    candidate = {"remove": ["XPC1", "XNC1", "XPC2", "XNC2"], "join": {"CLKI": "CLK"},
                 "gate": {}, "wire": {"DD": 0.3},
                 "add": ["XNDA DD D VSS VSS sg13_lv_nmos w=0.15u l=0.25u"]}
    out = lines_of(structure.build_netlist(BASE, candidate))
    assert not any(name in out for name in ("XPC1", "XNC1", "XPC2", "XNC2"))
    assert out["XPM0"][2] == "CLK" and out["XNM0"][2] == "CLK"
    assert out["Rtie_clki"][1:] == ["CLK", "clki", "1"]

    # CLK to CLKI is now one net, CLKN has no device left, and CLKI to X1 moves to CLK
    assert "Cw0" not in out and "Cw1" not in out
    assert out["Cw2"][1:3] == ["CLK", "x1"]
    assert out["Cw_DD"][1:] == ["DD", "VSS", "0.3f"]
    xnda = params(out["XNDA"])
    assert float(xnda["ad"]) == pytest.approx(0.15 * 0.34e-12)
    assert float(xnda["ps"]) == pytest.approx(2 * (0.15 + 0.34) * 1e-6)


def test_regate_keeps_the_other_nets():
    out = lines_of(structure.build_netlist(BASE, {"gate": {"XPM0": "CLK"}}))
    assert out["XPM0"][1:5] == ["x1", "CLK", "VDD", "VDD"]


@pytest.mark.parametrize("candidate, message", [
    ({"size": {"XNM9": 0.5}}, "no device XNM9"),
    ({"remove": ["XPD1"]}, "no device XPD1"),
    ({"add": ["XNDA DD D VSS sg13_lv_nmos w=0.15u l=0.25u"]}, "expected name, four nets"),
    ({"add": ["XNDA DD D VSS VSS nokit_nmos w=0.15u l=0.25u"]}, "expected name, four nets"),
])
def test_bad_moves_fail(candidate, message):
    with pytest.raises(BenchError, match=message):
        structure.build_netlist(BASE, candidate)


def test_unmatched_or_garbled_base_fails():
    with pytest.raises(BenchError, match="matches 0 schematic devices"):
        structure.build_netlist(BASE.replace("X5 x1 clki n1", "X5 x1 clki n7"), {})
    with pytest.raises(BenchError, match="unparsed line"):
        structure.build_netlist(BASE.replace("Cw2", "Lw2"), {})
