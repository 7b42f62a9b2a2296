"""Heavy-load keeper case at schematic level"""

import importlib.util
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice"
RESET_SCHEMATIC = ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice"
RUNNER = ROOT / "benches" / "sizing" / "run_sizing.py"
spec = importlib.util.spec_from_file_location("run_sizing", RUNNER)
run_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sizing)

NAMES = ["qb_one_frac", "q_one_frac", "qb_zero_frac", "q_zero_frac"]
CORNERS = {corner.process: corner for corner in run_sizing.CORNERS}

# the drawn output stage (INV5 feeds the keeper INV4 from QB) and the first
# tabulated one (INV4 fed from Q, no INV5), at the corners each test needs
RUNS = [("keeper_on_qk", "tt"), ("keeper_on_qk", "ss"), ("keeper_on_qk", "ff"),
        ("keeper_on_q", "tt"), ("keeper_on_q", "ss")]


@pytest.fixture(scope="module")
def heavy_load(tmp_path_factory):
    """Every heavy-load run side by side, one ngspice run a core"""
    folder = tmp_path_factory.mktemp("heavy_load")
    drawn = run_sizing.read_netlist(SCHEMATIC)
    first = run_sizing.with_text(drawn, run_sizing.keeper_on_q(drawn.text))

    def run(job):
        label, corner_name = job
        cell = drawn if label == "keeper_on_qk" else first
        deck = run_sizing.heavy_load_deck(CORNERS[corner_name], cell)
        values = run_sizing.run_deck(folder / f"{label}_{corner_name}", deck, NAMES, "ngspice")
        print(f"{label} at {corner_name}: " + ", ".join(f"{name} {values[name]:.3f}" for name in NAMES))
        return job, values

    print(f"{len(RUNS)} heavy-load runs on {run_sizing.study.workers()} cores")
    with ThreadPoolExecutor(max_workers=run_sizing.study.workers()) as pool:
        return dict(pool.map(run, RUNS))


@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_drawn_stage_keeps_both_levels(heavy_load, corner_name):
    values = heavy_load[("keeper_on_qk", corner_name)]
    assert values["qb_one_frac"] <= 0.1 and values["q_one_frac"] >= 0.9
    assert values["qb_zero_frac"] >= 0.9 and values["q_zero_frac"] <= 0.1


# The first tabulated output stage must lose the one, or the deck could not
# tell the two stages apart. With the sizes of the drawn cell it loses it at
# tt, sf and fs but keeps it at ss and ff.
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_first_stage_loses_the_one(heavy_load, corner_name):
    values = heavy_load[("keeper_on_q", corner_name)]
    assert values["qb_one_frac"] > 0.9 and values["q_one_frac"] < 0.1


def test_heavy_load_deck_missing_fails(tmp_path):
    with pytest.raises(run_sizing.BenchError):
        run_sizing.heavy_load_deck(CORNERS["tt"], run_sizing.read_netlist(SCHEMATIC), tmp_path / "none.sp")


def test_heavy_load_deck_takes_the_cell_as_a_value():
    # the reset cell, RESET_B tied, takes the place of the deck's ilseq_dfq_1 by port name
    cell = run_sizing.read_netlist(RESET_SCHEMATIC)
    deck = run_sizing.heavy_load_deck(CORNERS["tt"], cell)
    instances = [line for line in deck.splitlines() if line.lower().startswith("xdut")]
    print(instances)
    assert instances == ["xdut Q CLK D VDD VSS ilseq_dfrq_1"]
    assert not any(line.split()[-1:] == ["ilseq_dfq_1"] for line in deck.splitlines()[1:])


def test_heavy_load_deck_that_leaves_a_port_undriven_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text((ROOT / "benches" / "heavy_load.sp").read_text()
                    .replace("xdut Q CLK D VDD VSS ilseq_dfq_1", "xdut Q CLK D VDD ilseq_dfq_1"))
    with pytest.raises(run_sizing.BenchError, match="xdut has 4 nets"):
        run_sizing.heavy_load_deck(CORNERS["tt"], run_sizing.read_netlist(SCHEMATIC), deck)
    driven = run_sizing.read_netlist(RESET_SCHEMATIC)._replace(ports=["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
    with pytest.raises(run_sizing.BenchError, match="leaves RESET_B of ilseq_dfrq_1 undriven"):
        run_sizing.heavy_load_deck(CORNERS["tt"], driven)
