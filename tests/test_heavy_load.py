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
CORNERS = {corner[0]: corner for corner in run_sizing.CORNERS}


def run_heavy_load(tmp_path, corner_name, schematic_text, label):
    deck = run_sizing.heavy_load_deck(CORNERS[corner_name], schematic_text)
    values = run_sizing.run_deck(tmp_path / label, deck, NAMES, "ngspice")
    print(f"{label} at {corner_name}: " + ", ".join(f"{name} {values[name]:.3f}" for name in NAMES))
    return values


# the drawn output stage: INV5 feeds the keeper INV4 from QB
@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_drawn_stage_keeps_both_levels(tmp_path, corner_name):
    values = run_heavy_load(tmp_path, corner_name, SCHEMATIC.read_text(), "keeper_on_qk")
    assert values["qb_one_frac"] <= 0.1 and values["q_one_frac"] >= 0.9
    assert values["qb_zero_frac"] >= 0.9 and values["q_zero_frac"] <= 0.1


# The first tabulated output stage (INV4 fed from Q, no INV5) must lose the one,
# or the deck could not tell the two stages apart. With the sizes of the drawn
# cell it loses it at tt, sf and fs but keeps it at ss and ff.
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_first_stage_loses_the_one(tmp_path, corner_name):
    first = run_sizing.keeper_on_q(SCHEMATIC.read_text())
    values = run_heavy_load(tmp_path, corner_name, first, "keeper_on_q")
    assert values["qb_one_frac"] > 0.9 and values["q_one_frac"] < 0.1


def test_heavy_load_deck_missing_fails(tmp_path):
    with pytest.raises(run_sizing.BenchError):
        run_sizing.heavy_load_deck(CORNERS["tt"], SCHEMATIC.read_text(), tmp_path / "none.sp")
