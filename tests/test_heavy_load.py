"""Heavy-load keeper case at schematic level"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice"
RUNNER = ROOT / "benches" / "sizing" / "run_sizing.py"
spec = importlib.util.spec_from_file_location("run_sizing", RUNNER)
run_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sizing)

NAMES = ["qb_one_frac", "q_one_frac", "qb_zero_frac", "q_zero_frac"]
SLOW = next(corner for corner in run_sizing.CORNERS if corner[0] == "ss")


def run_heavy_load(tmp_path, schematic_text, label):
    deck = run_sizing.heavy_load_deck(SLOW, schematic_text)
    values = run_sizing.run_deck(tmp_path / label, deck, NAMES, "ngspice")
    print(f"{label}: " + ", ".join(f"{name} {values[name]:.3f}" for name in NAMES))
    return values


# The first tabulated output stage (INV4 fed from Q) loses a captured one at the
# slow corner with 0.3 pF on Q; the drawn stage (INV4 fed from QK) keeps it.
def test_keeper_on_q_loses_the_one_and_keeper_on_qk_keeps_it(tmp_path):
    text = SCHEMATIC.read_text()
    drawn = run_heavy_load(tmp_path, text, "keeper_on_qk")
    first = run_heavy_load(tmp_path, run_sizing.keeper_on_q(text), "keeper_on_q")

    assert drawn["qb_one_frac"] <= 0.1 and drawn["q_one_frac"] >= 0.9
    assert drawn["qb_zero_frac"] >= 0.9 and drawn["q_zero_frac"] <= 0.1
    assert first["qb_one_frac"] > 0.9 and first["q_one_frac"] < 0.1


def test_heavy_load_deck_missing_fails(tmp_path):
    with pytest.raises(run_sizing.BenchError):
        run_sizing.heavy_load_deck(SLOW, SCHEMATIC.read_text(), tmp_path / "none.sp")
