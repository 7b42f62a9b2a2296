"""Reset under a running clock"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reset_under_clock", ROOT / "benches" / "reset_under_clock.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.run_sizing.BenchError
VDD = 1.2


def values(q_max=0.001, q_stored=1.2, q_cleared=0.0, q_after=1.2):
    return {"q_stored": q_stored, "q_cleared": q_cleared, "q_max": q_max, "x1_min": 0.9,
            "i_reset": -30e-6, "q_after": q_after}


# judging one corner

def test_q_just_past_the_limit_is_reported_past_it():
    result = bench.judge("tt", values(q_max=(bench.MAX_Q + 0.001) * VDD), VDD)
    print(f"  {result}")
    assert result["q_max"] > bench.MAX_Q
    assert bench.judge("tt", values(q_max=bench.MAX_Q * VDD), VDD)["q_max"] == pytest.approx(bench.MAX_Q)


def test_current_is_the_supply_current_in_microamps():
    assert bench.judge("tt", values(), VDD)["current_ua"] == pytest.approx(30.0)


@pytest.mark.parametrize("key, level, message", [
    ("q_stored", 0.9 * VDD - 0.001, "was not stored"),
    ("q_cleared", 0.1 * VDD + 0.001, "did not clear"),
    ("q_after", 0.9 * VDD - 0.001, "next one was not stored"),
])
def test_wrong_level_fails(key, level, message):
    with pytest.raises(BenchError, match=message):
        bench.judge("tt", dict(values(), **{key: level}), VDD)


def test_worst_in_both_orders():
    low, high = {"q_max": 0.01}, {"q_max": 0.05}
    assert bench.worst({"a": low, "b": high})[0] == "b"
    assert bench.worst({"b": high, "a": low})[0] == "b"


def test_missing_measure_fails():
    with pytest.raises(BenchError, match="q_after missing"):
        bench.run_sizing.parse_measures("q_stored = 1.2\nq_cleared = 0\nq_max = 0\nx1_min = 1\ni_reset = -1e-5\n",
                                        bench.NAMES)


def test_netlist_without_the_reset_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="one .subckt with ports"):
        bench.deck((ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice").read_text(), bench.corners()[0])
    with pytest.raises(BenchError, match="not found"):
        bench.run(tmp_path / "none.spice", tmp_path)


def test_corners_are_tt_and_the_twenty_study_corners():
    names = [corner[0] for corner in bench.corners()]
    print(f"  {names}")
    assert len(names) == len(set(names)) == 21


# against a second simulation

def test_reset_against_a_narrow_reset_pmos_and_a_finer_step(tmp_path):
    # The same case with XPR1 at 0.30 um lets the stack pull X1 far lower, so the
    # figures must move the right way; a finer step must give the same highest Q.
    corner = bench.corners()[0]
    first = bench.run(SCHEMATIC, tmp_path / "first", corner_list=[corner])[corner]
    text = SCHEMATIC.read_text()
    narrow = text.replace("XPR1 X1 RESET_B VDD VDD sg13_lv_pmos w=600.00n",
                          "XPR1 X1 RESET_B VDD VDD sg13_lv_pmos w=300.00n")
    assert narrow != text
    (tmp_path / "narrow.spice").write_text(narrow)
    weak = bench.run(tmp_path / "narrow.spice", tmp_path / "narrow", corner_list=[corner])[corner]
    fine = bench.deck(text, corner).replace(".tran 2p ", ".tran 0.5p ").replace("n\n.end", "n 0 1p\n.end")
    second = bench.judge(corner[0], bench.run_sizing.run_deck(tmp_path / "fine", fine, bench.NAMES, "ngspice"),
                         corner[2])
    print(f"  XPR1 0.60 um: Q {first['q_max']:.4f} VDD, X1 {first['x1_min']:.3f} VDD,"
          f" {first['current_ua']:.1f} uA; 0.30 um: Q {weak['q_max']:.4f} VDD, X1 {weak['x1_min']:.3f} VDD,"
          f" {weak['current_ua']:.1f} uA; 1 ps steps: Q {second['q_max']:.4f} VDD")
    assert weak["x1_min"] < first["x1_min"] - 0.1
    assert weak["current_ua"] > first["current_ua"]
    assert second["q_max"] == pytest.approx(first["q_max"], abs=0.002)
    assert second["x1_min"] == pytest.approx(first["x1_min"], abs=0.01)
