"""Reset under a running clock"""

import importlib.util
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reset_under_clock", ROOT / "benches" / "reset_under_clock.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
BenchError = bench.BenchError
study = bench.study
SIGNOFF_TYP = ROOT / "build" / "signoff" / "central" / "spec" / "reset_under_clock" / "typ_1p20V_25C"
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
        study.parse_measures("q_stored = 1.2\nq_cleared = 0\nq_max = 0\nx1_min = 1\ni_reset = -1e-5\n",
                                        bench.NAMES)


def test_netlist_without_the_reset_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="one .subckt with ports"):
        bench.reset_cell(ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice")
    with pytest.raises(BenchError, match="not found"):
        bench.run(tmp_path / "none.spice", tmp_path)


def test_corners_are_tt_and_the_twenty_study_corners():
    names = [corner.name for corner in bench.corners()]
    print(f"  {names}")
    assert len(names) == len(set(names)) == 21
    assert names[0] == "tt_1p20V_25C"


def test_each_start_runs_the_corners_of_its_process():
    starts = {process: study.of_processes(bench.corners(), study.started_processes({"SIGNOFF_PROCESS": process}))
              for process in ("tt", "ss", "ff")}
    print({process: len(corners) for process, corners in starts.items()})
    assert [len(corners) for corners in starts.values()] == [5, 8, 8]
    assert starts["tt"][0].name == "tt_1p20V_25C"


# against a second simulation

def narrowed(text):
    """The netlist with the reset pMOS on X1 (gate RESET_B, X1 on a diffusion) half as wide"""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[2].upper() == "RESET_B" \
                and "x1" in (words[1].lower(), words[3].lower()) and words[5] == "sg13_lv_pmos":
            width = re.search(r"\bw=([0-9.]+)u\b", line)
            assert width, f"no width in {line!r}"
            line = line.replace(width.group(0), f"w={float(width.group(1)) / 2:g}u")
            count += 1
        lines.append(line)
    assert count == 1, f"{count} reset pMOS on X1"
    return "\n".join(lines) + "\n"


def test_reset_against_a_narrow_reset_pmos_and_a_finer_step(tmp_path):
    # The same case with the reset pMOS half as wide lets the stack pull X1 far lower, so the
    # figures must move the right way; a finer step must give the same highest Q. The first
    # figures are the sign-off run's on the same netlist.
    corner = bench.corners()[0]
    raw = study.read_raw("reset_under_clock", "typ_1p20V_25C")
    if corner.name not in raw:
        raise BenchError(f"the sign-off run's reset values hold no {corner.name}: {study.RUN_FIRST}")
    first = raw[corner.name]
    judged = study.read_values()[("reset_under_clock", "typ_1p20V_25C")]
    assert judged == pytest.approx(max(result["q_max"] for result in raw.values()), rel=1e-5)
    netlist = SIGNOFF_TYP / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"{netlist} not found: {study.RUN_FIRST}")
    cell = bench.reset_cell(netlist)
    narrow = study.with_text(cell, narrowed(cell.text))
    fine = bench.deck(cell, corner).replace(".tran 5p ", ".tran 0.5p ").replace("n\n.end", "n 0 1p\n.end")
    assert ".tran 0.5p " in fine and " 0 1p\n" in fine
    decks = {"narrow": bench.deck(narrow, corner), "fine": fine}
    print(f"  {len(decks)} decks side by side on {netlist}")
    with ThreadPoolExecutor(max_workers=study.workers()) as pool:
        futures = {name: pool.submit(study.run_deck, tmp_path / name, deck, bench.NAMES, "ngspice")
                   for name, deck in decks.items()}
        weak, second = [bench.judge(corner.name, futures[name].result(), corner.vdd) for name in decks]
    print(f"  sign-off run: Q {first['q_max']:.4f} VDD, X1 {first['x1_min']:.3f} VDD,"
          f" {first['current_ua']:.1f} uA; reset pMOS halved: Q {weak['q_max']:.4f} VDD,"
          f" X1 {weak['x1_min']:.3f} VDD, {weak['current_ua']:.1f} uA; 1 ps steps: Q {second['q_max']:.4f} VDD")
    assert weak["x1_min"] < first["x1_min"] - 0.1
    assert weak["current_ua"] > first["current_ua"]
    assert second["q_max"] == pytest.approx(first["q_max"], abs=0.002)
    assert second["x1_min"] == pytest.approx(first["x1_min"], abs=0.01)
