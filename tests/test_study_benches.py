"""Retention and charge-sharing benches"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "ilseq_dfq_1.spice"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


retention = load("retention")
charge_sharing = load("charge_sharing")
BenchError = retention.run_sizing.BenchError


# retention

def test_retention_crossing_is_timed_from_the_clock_stop():
    values = {"q_stored": 1.32, "q_end": 0.0, "t_lost": (retention.EDGE + retention.CLOCK_HIGH) * 1e-9 + 0.999e-6}
    microseconds, crossed = retention.judge("fs", values)
    assert crossed and microseconds == pytest.approx(0.999)


def test_retention_without_crossing_is_the_transient_length():
    assert retention.judge("tt", {"q_stored": 1.32, "q_end": 1.31}) == (retention.STOP_US, False)


def test_retention_failed_capture_fails():
    with pytest.raises(BenchError, match="not stored"):
        retention.judge("tt", {"q_stored": 0.9 * 1.32 - 0.01, "q_end": 1.32})


def test_retention_low_end_with_no_crossing_fails():
    with pytest.raises(BenchError, match="no crossing"):
        retention.judge("tt", {"q_stored": 1.32, "q_end": 0.5})


def test_retention_worst_in_both_orders():
    first = {"tt": (100.0, False), "fs": (4.2, True)}
    second = {"fs": (4.2, True), "tt": (100.0, False)}
    assert retention.worst(first)[0] == "fs"
    assert retention.worst(second)[0] == "fs"


def test_retention_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="unparsed line"):
        retention.run(CASES / "sizing_extracted_garbled.spice", tmp_path)
    with pytest.raises(BenchError, match="not found"):
        retention.run(tmp_path / "none.spice", tmp_path)


def test_retention_against_a_second_simulation(tmp_path):
    # the fs crossing again with steps of at most 0.02 us instead of 0.1 us
    first = retention.run(NETLIST, tmp_path / "first", processes=("fs",))["fs"]
    text = retention.run_sizing.read_netlist(NETLIST)
    deck = retention.deck(text, "fs").replace(" 0 0.1u\n", " 0 0.02u\n")
    values = retention.run_sizing.run_deck(tmp_path / "second", deck, ["q_stored", "q_end"], "ngspice",
                                           optional=["t_lost"])
    second = retention.judge("fs", values)
    print(f"fs retention {first[0]:.3f} us, with 0.02 us steps {second[0]:.3f} us")
    assert first[1] and second[1]
    assert first[0] == pytest.approx(second[0], rel=0.05)


# charge sharing

def sharing_values(lows, stored=True):
    values = {}
    for k, low in enumerate(lows):
        values[f"q_one{k}"] = 1.08 if stored else 0.5
        values[f"x1_low{k}"] = low
        values[f"q_zero{k}"] = 0.0
    return values


def test_sharing_margin_just_below_the_limit():
    vm, vdd = 0.5, 1.0
    margins = charge_sharing.judge(sharing_values([0.6, 0.599, 0.8, 0.9]), vm, vdd)
    lead, margin = charge_sharing.least(margins)
    assert margin == pytest.approx(0.099) and margin < charge_sharing.MIN_MARGIN
    assert lead == charge_sharing.LEADS[1]


def test_sharing_least_in_both_orders():
    assert charge_sharing.least({50: 0.3, 100: 0.2})[0] == 100
    assert charge_sharing.least({100: 0.2, 50: 0.3})[0] == 100


def test_sharing_wrong_level_fails():
    with pytest.raises(BenchError, match="preceding one was not stored"):
        charge_sharing.judge(sharing_values([0.9] * 4, stored=False), 0.5, 1.08)
    values = sharing_values([0.9] * 4)
    values["q_zero2"] = 0.2
    with pytest.raises(BenchError, match="zero was not stored"):
        charge_sharing.judge(values, 0.5, 1.08)


def test_sharing_garbled_output_fails():
    with pytest.raises(BenchError, match="missing"):
        charge_sharing.run_sizing.parse_measures("x1_low0 = 0.9\n", charge_sharing.names())


def test_sharing_dip_comes_from_the_preceding_one(tmp_path):
    # second simulation: with D low throughout, the stack nodes are not discharged and X1 barely dips
    vm, values, margins = charge_sharing.run(NETLIST, tmp_path / "bench")
    text = charge_sharing.run_sizing.read_netlist(NETLIST)
    names = [f"x1_low{k}" for k in range(len(charge_sharing.LEADS))]
    quiet = charge_sharing.run_sizing.run_deck(tmp_path / "quiet", charge_sharing.deck(text, before=0),
                                               charge_sharing.names(), "ngspice")
    vdd = charge_sharing.SLOW[2]
    dip = vdd - min(values[name] for name in names)
    quiet_dip = vdd - min(quiet[name] for name in names)
    print(f"X1 dip after a one {dip * 1e3:.0f} mV, with D low throughout {quiet_dip * 1e3:.0f} mV")
    assert dip > 0.05 * vdd
    assert quiet_dip < 0.3 * dip
