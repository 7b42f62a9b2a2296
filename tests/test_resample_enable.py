"""Enable case of the resample bench: a held one and zero over eight cycles with EN low"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


resample = load("resample_enable")
study = resample.study
BenchError = study.BenchError
VDD = 1.2


def held(one=(1.2, 1.19, 1.2, 1.2), zero=(0.0, 0.0, 0.01, 0.0)):
    """Measures of all four copies: loaded, least, most and end of a held one and a held zero"""
    values = {}
    for label, (loaded, least, most, end) in (("one", one), ("zero", zero)):
        for k in range(len(resample.LOADS)):
            values.update({f"loaded_{label}{k}": loaded, f"least_{label}{k}": least,
                           f"most_{label}{k}": most, f"end_{label}{k}": end})
    return values


# judging

def test_quiet_levels_pass_with_their_excursions():
    excursions, misses = resample.judge(held(), VDD)
    assert misses == []
    assert excursions[("one", 1.0)] == pytest.approx(0.01 / VDD)
    assert excursions[("zero", 50.0)] == pytest.approx(0.01 / VDD)


def test_a_dip_just_past_the_limit_fails_and_one_just_inside_passes():
    limit = resample.MAX_EXCURSION * VDD
    _, misses = resample.judge(held(one=(1.2, 1.2 - limit - 0.001, 1.2, 1.2)), VDD)
    assert len(misses) == 2 and all("held one" in miss for miss in misses)
    _, misses = resample.judge(held(one=(1.2, 1.2 - limit + 0.001, 1.2, 1.2)), VDD)
    assert misses == []


def test_a_rise_of_a_held_zero_past_the_limit_fails():
    limit = resample.MAX_EXCURSION * VDD
    excursions, misses = resample.judge(held(zero=(0.0, 0.0, limit + 0.001, 0.0)), VDD)
    assert len(misses) == 2 and all("held zero" in miss for miss in misses)
    # a held zero is judged upwards only: a dip below ground is no excursion
    excursions, misses = resample.judge(held(zero=(0.0, -0.2, 0.0, 0.0)), VDD)
    assert misses == [] and excursions[("zero", 1.0)] == 0.0


def test_a_lost_level_is_a_miss_even_after_it_came_back_inside():
    # Q ends at the wrong level, which the end measure alone shows
    _, misses = resample.judge(held(one=(1.2, 1.15, 1.2, 0.05)), VDD)
    assert any("ends at" in miss for miss in misses)


def test_a_level_that_was_never_loaded_fails():
    with pytest.raises(BenchError, match="was not loaded"):
        resample.judge(held(one=(0.5, 0.5, 0.5, 0.5)), VDD)
    with pytest.raises(BenchError, match="was not loaded"):
        resample.judge(held(zero=(0.5, 0.5, 0.5, 0.5)), VDD)


def test_worst_case_in_both_orders():
    first = {("one", 1.0): 0.03, ("zero", 50.0): 0.01}
    second = {("zero", 50.0): 0.01, ("one", 1.0): 0.03}
    assert resample.worst(first)[0] == ("one", 1.0)
    assert resample.worst(second)[0] == ("one", 1.0)
    assert resample.worst({"a": 0.2, "b": 0.1})[0] == "a"
    assert resample.worst({"b": 0.1, "a": 0.2})[0] == "a"


# deck and inputs

def test_deck_holds_eight_cycles_with_en_low():
    cell = study.read_netlist(CASES / "resample_enable_cell.spice", tie=False)
    deck = resample.deck(cell, study.study_corner("ss", 1.08, 125))
    assert len(resample.EDGES) == 2 + resample.HELD_CYCLES == 10
    assert sum(line.startswith(("xone", "xzero")) for line in deck.splitlines()) == 4
    # EN falls once, half a period before the first held edge, and stays low
    en_line = next(line for line in deck.splitlines() if line.startswith("ven "))
    points = en_line.split("PWL(")[1].rstrip(")").split()
    levels = [float(value) for value in points[1::2]]
    times = [float(value) * 1e9 for value in points[0::2]]
    assert levels[0] == pytest.approx(1.08) and levels[-1] == 0.0 and levels.count(0.0) == 1
    assert times[-2] == pytest.approx(resample.EDGES[2] - resample.PERIOD / 2)
    assert f".tran 5p {resample.STOP}n" in deck


def test_cell_without_en_fails(tmp_path):
    cell = study.read_netlist(CASES / "sizing_extracted.spice", tie=False)
    with pytest.raises(BenchError, match="no EN and D ports"):
        resample.deck(cell, study.study_corner("tt", 1.2, 25))


def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        resample.run(tmp_path / "none.spice", tmp_path)
    with pytest.raises(BenchError):
        resample.run(CASES / "sizing_extracted_garbled.spice", tmp_path)


def test_missing_or_garbled_measure_fails():
    with pytest.raises(BenchError, match="missing"):
        study.parse_measures("loaded_one0 = 1.2\n", resample.names())
    with pytest.raises(BenchError, match="unparsed value"):
        study.parse_measures("loaded_one0 = garbled\n", resample.names())


def test_main_without_a_netlist_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert resample.main([]) == 1
    assert "give a netlist" in capsys.readouterr().err


# second simulation beside the sign-off run

def test_against_a_second_simulation(tmp_path):
    """The worst case of signoff's run again, alone in its deck and with 2 ps steps"""
    worst = None
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        raw = study.read_raw("resample_enable", corner, SIGNOFF_RUN)
        for name, values in raw.items():
            corner_of = next(c for c in study.STUDY_CORNERS if c.name == name)
            excursions, _ = resample.judge(values, corner_of.vdd)
            case, excursion = resample.worst(excursions)
            if worst is None or excursion > worst[2]:
                worst = (corner, corner_of, excursion, case)
    liberty_corner, corner, first, (label, load) = worst

    # the figure that signoff judged is the worst of the raw values
    judged = max(study.read_values(SIGNOFF_RUN)[("edfq_resample_enable", name)]
                 for name in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"))
    assert judged == pytest.approx(first, rel=1e-4)

    path = SIGNOFF_RUN / "spec" / "resample_enable" / liberty_corner / "cells.spice"
    if not path.is_file():
        raise BenchError(f"{path} not found: {study.RUN_FIRST}")
    cell = study.read_netlist(path, tie=False)
    k = resample.LOADS.index(load * 1e-15)
    keep = (f"vd{label} ", f"x{label}{k} ", f"c{label}{k} ", f".meas tran loaded_{label}{k} ",
            f".meas tran least_{label}{k} ", f".meas tran most_{label}{k} ", f".meas tran end_{label}{k} ")
    lines = []
    for line in resample.deck(cell, corner).splitlines():
        copy_line = line.startswith(("vdone", "vdzero", "xone", "xzero", "cone", "czero", ".meas"))
        if copy_line and not line.startswith(keep):
            continue
        lines.append(line.replace(".tran 5p", ".tran 2p"))
    deck = "\n".join(lines) + "\n"
    assert ".tran 2p" in deck and sum(line.startswith(("xone", "xzero")) for line in lines) == 1
    names = [f"{kind}_{label}{k}" for kind in ("loaded", "least", "most", "end")]
    values = study.run_deck(tmp_path / "second", deck, names, "ngspice")
    loaded = values[f"loaded_{label}{k}"] / corner.vdd
    if label == "one":
        second = loaded - values[f"least_{label}{k}"] / corner.vdd
    else:
        second = values[f"most_{label}{k}"] / corner.vdd - loaded
    print(f"held {label}, {load:g} fF at {corner.name}: {first:.4f} VDD in signoff's run,"
          f" {second:.4f} VDD alone with 2 ps steps")
    # within 20% or 5 mV, which a factor of 2 or a swapped sense would break
    assert second == pytest.approx(first, rel=0.2, abs=0.005 / corner.vdd)
