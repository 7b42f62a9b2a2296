"""Tests of the schematic sizing bench"""

import importlib.util
import stat
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ilseq import characterise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice"

RUNNER = ROOT / "benches" / "sizing" / "run_sizing.py"
spec = importlib.util.spec_from_file_location("run_sizing", RUNNER)
run_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_sizing)

TT = run_sizing.CORNERS[0]


def devices():
    return run_sizing.read_schematic(SCHEMATIC)[1]


def with_size(name, width=None, length=None):
    # rewrite one device and keep ad, as, pd and ps consistent with the new width
    parsed = devices()
    params = parsed[name]["params"]
    if width is not None:
        params["w"] = width * 1e-6
        params["ad"] = params["as"] = width * 0.34e-12
        params["pd"] = params["ps"] = 2 * (width + 0.34) * 1e-6
    if length is not None:
        params["l"] = length * 1e-6
    return parsed


def fake_ngspice(tmp_path, case):
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n"
                      f"sys.stdout.write(open({str(CASES / case)!r}).read())\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# whole runner

def test_tt_captures_both_levels(tmp_path, capsys):
    # The hold searches run in signoff's sizing bench at every corner, so the schematic run
    # here leaves them out and the hold margin is read from the sign-off run's tt log.
    print("running the sizing bench at tt, no hold search")
    code = run_sizing.main(["--corners", "tt", "--build", str(tmp_path / "sizing"), "--no-hold"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "sizing PASS" in output
    assert output.count("\ntt 1.20 V") == 1
    assert "MISS" not in output

    log = ROOT / "build" / "signoff" / "central" / "spec" / "sizing" / "typ_1p20V_25C" / "command.log"
    if not log.is_file():
        raise run_sizing.BenchError(f"{log} not found: {run_sizing.study.RUN_FIRST}")
    lines = [line for line in log.read_text().splitlines() if line.startswith("tt 1.20 V")]
    print(lines)
    assert len(lines) == 1 and "hold margin" in lines[0]


def test_garbled_output_fails(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "sizing_merged_garbled_ngspice.txt")
    code = run_sizing.main(["--corners", "tt", "--build", str(tmp_path / "sizing"),
                            "--ngspice", ngspice])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "sizing: measurement tclki_0, tvm_0, tflip_0" in error


def test_missing_schematic_fails(tmp_path, capsys):
    code = run_sizing.main(["--corners", "tt", "--build", str(tmp_path / "sizing"),
                            "--schematic", str(tmp_path / "ilseq_dfq_1.spice")])
    error = capsys.readouterr().err
    assert code == 1
    assert "not found" in error


def test_unknown_corner_fails(capsys):
    assert run_sizing.main(["--corners", "nokit"]) == 1
    assert "unknown corner" in capsys.readouterr().err


# output parsing

def test_parse_measures_reads_values():
    values = run_sizing.parse_measures("tov  =  4.5e-10 targ= 1e-9\nTVM = 2e-10\n", ["tov", "tvm"])
    assert values == {"tov": 4.5e-10, "tvm": 2e-10}


def test_parse_measures_missing_fails():
    with pytest.raises(run_sizing.BenchError, match="tvm missing"):
        run_sizing.parse_measures("tov = 4.5e-10\n", ["tov", "tvm"])


def test_parse_measures_unparsed_value_fails():
    with pytest.raises(run_sizing.BenchError, match="unparsed value"):
        run_sizing.parse_measures("tov = failed\n", ["tov"])


def test_parse_measures_error_line_fails():
    text = "Error: measure  tflip  trig(TARG) : out of interval\ntflip = 1e-10\n"
    with pytest.raises(run_sizing.BenchError, match="ngspice error"):
        run_sizing.parse_measures(text, ["tflip"])


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "ilseq_dfq_1.spice"
    path.write_text(SCHEMATIC.read_text().replace("w=640.00n", "w=six", 1))
    with pytest.raises(run_sizing.BenchError, match="not a SPICE number"):
        run_sizing.read_schematic(path)


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "ilseq_dfq_1.spice"
    path.write_text(SCHEMATIC.read_text().replace("Q CLK D VDD VSS", "Q D CLK VDD VSS", 1))
    with pytest.raises(run_sizing.BenchError, match="expected .subckt"):
        run_sizing.read_schematic(path)


# device checks

def test_schematic_keeps_the_rules():
    assert run_sizing.check_devices(devices(), "ilseq_dfq_1") == []


RESET_SCHEMATIC = ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice"


def test_reset_schematic_has_reset_b_tied_high():
    cell, parsed = run_sizing.read_schematic(RESET_SCHEMATIC)
    header = next(line for line in cell.text.splitlines() if line.lower().startswith(".subckt"))
    print(f"  {header}")
    assert cell.name == "ilseq_dfrq_1"
    assert header.split()[2:] == ["Q", "CLK", "D", "VDD", "VSS"] == cell.ports
    assert "vtie_reset_b RESET_B VDD 0" in cell.text.splitlines()
    assert run_sizing.check_devices(parsed, cell.name) == []

    # the base cell read after it is itself again: the cell is a value, not a setting
    assert run_sizing.read_schematic(SCHEMATIC)[0].name == "ilseq_dfq_1"


ENABLE_SCHEMATIC = ROOT / "cells" / "ilseq_edfq_1" / "ilseq_edfq_1.spice"


def test_enable_schematic_has_en_tied_high():
    cell, parsed = run_sizing.read_schematic(ENABLE_SCHEMATIC)
    assert cell.name == "ilseq_edfq_1"
    assert cell.ports == ["Q", "CLK", "D", "VDD", "VSS"]
    assert "vtie_en EN VDD 0" in cell.text.splitlines()
    assert run_sizing.check_devices(parsed, cell.name) == []


def test_enable_schematic_with_d_and_en_swapped_fails(tmp_path):
    # the planted fault d_en_swapped, on the schematic alone
    path = tmp_path / "ilseq_edfq_1.spice"
    lines = []
    for line in ENABLE_SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XNP1", "XNP2"):
            words[2] = {"EN": "D", "D": "EN"}[words[2]]
            line = " ".join(words)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    problems = run_sizing.check_devices(run_sizing.read_schematic(path)[1], "ilseq_edfq_1")
    print(f"  {problems}")
    assert [problem.split(":")[0] for problem in problems] == ["XNP1", "XNP2"]


def test_reset_schematic_without_its_nand_fails(tmp_path):
    path = tmp_path / "ilseq_dfrq_1.spice"
    path.write_text("\n".join(line for line in RESET_SCHEMATIC.read_text().splitlines()
                              if not line.startswith("XPR1 ")) + "\n")
    problems = run_sizing.check_devices(run_sizing.read_schematic(path)[1], "ilseq_dfrq_1")
    print(f"  {problems}")
    assert problems == ["missing devices XPR1"]


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "nokit_dfq_1.spice"
    path.write_text(SCHEMATIC.read_text().replace("ilseq_dfq_1", "nokit_dfq_1"))
    with pytest.raises(run_sizing.BenchError, match="expected .subckt of one of"):
        run_sizing.read_schematic(path)
    assert len(devices()) == 29


@pytest.mark.parametrize("name, width", [("XNI3", 0.75), ("XPI3", 1.13), ("XNM4", 0.14),
                                         ("XPM0", 0.425)])
def test_width_just_past_a_limit_fails(name, width):
    problems = run_sizing.check_devices(with_size(name, width=width), "ilseq_dfq_1")
    assert len(problems) == 1 and problems[0].startswith(f"{name}: w")


@pytest.mark.parametrize("name, length", [("XPD1", 0.51), ("XPI2", 0.31), ("XPI4", 0.31),
                                          ("XNM0", 0.14), ("XND3", 0.12)])
def test_length_just_past_a_limit_fails(name, length):
    problems = run_sizing.check_devices(with_size(name, length=length), "ilseq_dfq_1")
    assert len(problems) == 1 and problems[0].startswith(f"{name}: l")


@pytest.mark.parametrize("name, length", [("XPD1", 0.50), ("XNI4", 0.30)])
def test_length_at_a_limit_passes(name, length):
    assert run_sizing.check_devices(with_size(name, length=length), "ilseq_dfq_1") == []


def test_diffusion_rule_is_checked():
    parsed = devices()
    parsed["XNM1"]["params"]["ad"] *= 1.01
    assert run_sizing.check_devices(parsed, "ilseq_dfq_1") == ["XNM1: ad 2.198e-13, expected 2.176e-13"]


def test_wrong_gate_net_fails():
    parsed = devices()
    parsed["XPM2"]["nets"][1] = "X1B"
    problems = run_sizing.check_devices(parsed, "ilseq_dfq_1")
    assert len(problems) == 1 and problems[0].startswith("XPM2: nets")


def test_missing_device_fails():
    parsed = devices()
    del parsed["XNI5"]
    assert run_sizing.check_devices(parsed, "ilseq_dfq_1") == ["missing devices XNI5"]


def test_keeper_on_q_rewires_inv4():
    text = run_sizing.keeper_on_q(SCHEMATIC.read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert "XPI5" not in lines and "XNI5" not in lines
    assert lines["XPI4"][2] == "Q" and lines["XNI4"][2] == "Q"


# judging

def sizing_values(ratio=1.5, one_dip=1.2, zero_peak=0.0, level=None):
    values = {"tov": ratio * 2e-10, "tclki": 1e-10, "tvm": 1.5e-10, "tflip": 2e-10,
              "tcq_rise": 3e-10, "tcq_fall": 3e-10}
    for instance in run_sizing.LOADS:
        out = "q" + instance[1]
        for k, expected in enumerate(run_sizing.PATTERN):
            values[f"{out}_{k}"] = 1.2 * expected
        values[f"{out}_zero_peak"] = zero_peak
        values[f"{out}_one_dip"] = one_dip
    if level is not None:
        values["qb_3"] = level
    return values


def test_ratio_at_limit_passes():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(ratio=1.2), 0.55)
    assert misses == []


def test_ratio_just_below_limit_fails():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(ratio=1.199), 0.55)
    assert misses == ["Tov/Tflip 1.199 below 1.2"]


def test_resample_one_just_past_limit_fails():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(one_dip=1.2 - 0.1212), 0.55)
    assert misses == ["resample excursion 0.101 VDD above 0.1"]


def test_resample_zero_just_past_limit_fails():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(zero_peak=0.1212), 0.55)
    assert misses == ["resample excursion 0.101 VDD above 0.1"]


def test_resample_at_limit_passes():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(zero_peak=0.1199), 0.55)
    assert misses == []


def test_capture_just_past_level_fails():
    _, misses = run_sizing.judge_sizing(TT, sizing_values(level=0.89 * 1.2), 0.55)
    assert len(misses) == 1 and "after edge 4, expected 1" in misses[0]


def test_worst_ratio_in_both_orders():
    assert run_sizing.worst_ratio([("tt", 1.5), ("sf", 1.25)]) == ("sf", 1.25)
    assert run_sizing.worst_ratio([("sf", 1.25), ("tt", 1.5)]) == ("sf", 1.25)


def test_worst_excursion_in_both_orders():
    assert run_sizing.worst_excursion({"xa": 0.01, "xb": 0.05}) == 0.05
    assert run_sizing.worst_excursion({"xa": 0.05, "xb": 0.01}) == 0.05


def test_heavy_load_keeper_just_past_limit_fails():
    misses, _ = run_sizing.judge_heavy_load({"q_one_frac": 0.4, "qb_one_frac": 0.101,
                                             "q_zero_frac": 0.1})
    assert misses == ["heavy load: QB 0.101 VDD after the one, expected low"]


def test_heavy_load_slow_q_is_a_note():
    misses, notes = run_sizing.judge_heavy_load({"q_one_frac": 0.899, "qb_one_frac": 0.1,
                                                 "q_zero_frac": 0.101})
    assert misses == []
    assert len(notes) == 2


def test_stores_both_needs_every_level():
    values = {"q_0": 0.0, "q_1": 0.0, "q_2": 1.08, "q_3": 0.0, "q_4": 0.0}
    assert run_sizing.stores_both(values, [0, 0, 1, 0, 0], 1.2)
    values["q_2"] = 1.07
    assert not run_sizing.stores_both(values, [0, 0, 1, 0, 0], 1.2)


def test_interpolate_finds_crossing():
    assert run_sizing.interpolate([1, 2, 3], [10, 20, 30], 25) == pytest.approx(2.5)
    with pytest.raises(run_sizing.BenchError, match="no load"):
        run_sizing.interpolate([1, 2, 3], [10, 20, 30], 35)


# hold search

FF = next(corner for corner in run_sizing.CORNERS if corner.process == "ff")


def hold_values(offsets, holds, vdd=1.32, delay=2e-10, slope=0.0):
    # a model cell: D after holds[edge] ns leaves the capture alone, earlier D stores the wrong level
    values = {}
    for edge, (before, stored) in run_sizing.HOLD_DATA.items():
        kept = offsets[edge] >= holds[edge]
        for k in range(len(run_sizing.HOLD_LOADS)):
            values[f"before_{edge}{k}"] = vdd * before
            values[f"after_{edge}{k}"] = vdd * (stored if kept else before)
            values[f"window_{edge}{k}"] = vdd * ((0.05 if stored else 0.95) if kept else 0.5)
            if kept:
                values[f"tcq_{edge}{k}"] = delay + k * 1e-11 + slope * (1 - offsets[edge])
    return values


def test_hold_search_finds_each_edge():
    runs = []

    def run(offsets, label):
        runs.append(label)
        return hold_values(offsets, {"rise": 0.1234, "fall": 0.2019})

    holds, lows, reference = run_sizing.hold_search(run, 1.32)
    print(f"hold search: {holds} after {len(runs)} runs")
    assert len(runs) == 2 + run_sizing.HOLD_STEPS
    assert lows["rise"] < 0.1234 <= holds["rise"] <= 0.1234 + 0.002
    assert lows["fall"] < 0.2019 <= holds["fall"] <= 0.2019 + 0.002
    assert reference["rise"] == [pytest.approx(2e-10), pytest.approx(2.1e-10)]


def test_hold_search_counts_push_out():
    # clock-to-Q grows as D comes closer; 10% more than at 0.9 ns is the hold
    def run(offsets, label):
        return hold_values(offsets, {"rise": 0.0001, "fall": 0.0001}, slope=1e-10)

    holds, _, _ = run_sizing.hold_search(run, 1.32)
    # 2e-10 + 1e-10 (1 - t) stays within 1.1 times its value at 0.9 ns from t = 0.69 on
    assert holds["rise"] == pytest.approx(0.69, abs=0.002)


def test_hold_search_that_never_brackets_fails():
    def always(offsets, label):
        return hold_values(offsets, {"rise": -1.0, "fall": -1.0})

    def never(offsets, label):
        return hold_values(offsets, {"rise": 2.0, "fall": 0.1})

    with pytest.raises(run_sizing.BenchError, match="still stores"):
        run_sizing.hold_search(always, 1.32)
    with pytest.raises(run_sizing.BenchError, match="is not stored"):
        run_sizing.hold_search(never, 1.32)


def test_hold_trial_just_past_push_out_fails():
    values = hold_values({"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    reference = [values["tcq_rise0"] / 1.0999, values["tcq_rise1"] / 1.0999]
    assert run_sizing.judge_hold_trial(values, "rise", 1.32, reference)[0]
    reference = [values["tcq_rise0"] / 1.1001, values["tcq_rise1"]]
    assert not run_sizing.judge_hold_trial(values, "rise", 1.32, reference)[0]


def test_hold_trial_wrong_level_fails():
    values = hold_values({"rise": 0.05, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    passes, delays = run_sizing.judge_hold_trial(values, "rise", 1.32)
    assert not passes and delays == [None, None]


def test_hold_trial_garbled_values_fail():
    values = hold_values({"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    del values["tcq_fall1"]
    with pytest.raises(run_sizing.BenchError, match="no clock-to-Q"):
        run_sizing.judge_hold_trial(values, "fall", 1.32)
    values = hold_values({"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    values["before_rise0"] = 0.0
    with pytest.raises(run_sizing.BenchError, match="before the second edge"):
        run_sizing.judge_hold_trial(values, "rise", 1.32)


def test_hold_garbled_output_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "hold_garbled_ngspice.txt")
    with pytest.raises(run_sizing.BenchError, match="unparsed value|missing"):
        run_sizing.run_hold(FF, run_sizing.read_netlist(SCHEMATIC), tmp_path / "hold", ngspice)


def test_optional_measure_may_fail():
    text = "Error: measure  tcq_rise0  trig : out of interval\nafter_rise0 = 1.32\n"
    values = run_sizing.parse_measures(text, ["after_rise0"], optional=["tcq_rise0"])
    assert values == {"after_rise0": 1.32}
    with pytest.raises(run_sizing.BenchError, match="ngspice error"):
        run_sizing.parse_measures(text, ["after_rise0", "tcq_rise0"])


def test_hold_margin_just_below_limit_fails():
    reference = {"rise": [2.1e-10, 2.2e-10], "fall": [2.3e-10, 2.4e-10]}
    result, misses = run_sizing.judge_hold(FF, {"rise": 0.1601, "fall": 0.15}, reference)
    assert result["hold_margin"] == pytest.approx(49.9e-12)
    assert len(misses) == 1 and "less than 50 ps" in misses[0]
    result, misses = run_sizing.judge_hold(FF, {"rise": 0.16, "fall": 0.15}, reference)
    assert misses == []


def test_hold_margin_is_judged_at_ff_only():
    reference = {"rise": [2.1e-10, 2.2e-10], "fall": [2.3e-10, 2.4e-10]}
    result, misses = run_sizing.judge_hold(TT, {"rise": 0.25, "fall": 0.15}, reference)
    assert result["hold_margin"] < 0 and misses == []


def test_bisection_finds_each_first_wrong_capture():
    # push-out binds at 0.69 ns on both edges, the level alone at 0.1234 and 0.2019 ns
    decks = []

    def run(offsets, label):
        decks.append(label)
        return hold_values(offsets, {"rise": 0.1234, "fall": 0.2019}, slope=1e-10)

    result, misses = run_sizing.hold_searches(FF, run)
    print(f"holds {result} after {len(decks)} decks: {decks}")
    assert 0.1234 - 0.002 <= result["level_hold_rise"] * 1e9 < 0.1234
    assert 0.2019 - 0.002 <= result["level_hold_fall"] * 1e9 < 0.2019
    assert result["hold_rise"] * 1e9 == pytest.approx(0.69, abs=0.002)
    assert result["hold_fall"] * 1e9 == pytest.approx(0.69, abs=0.002)

    # the shared bounds and first step run once; the margin keeps the push-out hold
    assert "high" in decks and "low" in decks and "level_high" not in decks
    assert len(decks) == 2 * (2 + run_sizing.HOLD_STEPS) - 3
    assert result["hold_margin"] == pytest.approx(2.1e-10 - 0.69e-9, abs=2e-12)
    assert len(misses) == 1 and "less than 50 ps" in misses[0]


def test_bisection_runs_once_when_push_out_does_not_bind():
    decks = []

    def run(offsets, label):
        decks.append(label)
        return hold_values(offsets, {"rise": 0.3, "fall": 0.25})

    result, _ = run_sizing.hold_searches(TT, run)
    print(f"{len(decks)} decks for both searches")
    assert len(decks) == 2 + run_sizing.HOLD_STEPS
    assert result["level_hold_rise"] < result["hold_rise"] <= result["level_hold_rise"] + 2.001e-12


def test_wrong_level_just_past_limit_fails_with_small_push_out():
    values = hold_values({"rise": 0.5, "fall": 0.5}, {"rise": 0.1, "fall": 0.1})
    reference = [values["tcq_fall0"], values["tcq_fall1"]]
    values["after_fall1"] = 1.32 * 0.8999
    assert not run_sizing.judge_hold_trial(values, "fall", 1.32, reference, None)[0]
    values["after_fall1"] = 1.32 * 0.9001
    assert run_sizing.judge_hold_trial(values, "fall", 1.32, reference, None)[0]

    # the level alone passes a push-out that the 10% limit rejects
    reference = [values["tcq_fall0"] / 1.5, values["tcq_fall1"] / 1.5]
    assert run_sizing.judge_hold_trial(values, "fall", 1.32, reference, None)[0]
    assert not run_sizing.judge_hold_trial(values, "fall", 1.32, reference)[0]


@pytest.mark.parametrize("name, value", [("after_rise1", None), ("after_fall0", float("nan")),
                                         ("before_fall1", float("inf")),
                                         ("tcq_rise0", float("nan")), ("tcq_fall1", -1e-12)])
def test_bisection_with_a_garbled_measure_fails(name, value):
    # garbled in the first deck of the bisection that the push-out search did not run
    def run(offsets, label):
        values = hold_values(offsets, {"rise": 0.1, "fall": 0.7}, slope=1e-10)
        if label.startswith("level_"):
            if value is None:
                values.pop(name, None)
            else:
                values[name] = value
        return values

    with pytest.raises(run_sizing.BenchError, match=f"{name[:-1]}|clock-to-Q"):
        run_sizing.hold_searches(TT, run)


def test_worst_hold_in_both_orders():
    assert run_sizing.worst_hold({"rise": 0.16, "fall": 0.15}) == ("rise", 0.16)
    assert run_sizing.worst_hold({"fall": 0.16, "rise": 0.15}) == ("fall", 0.16)


def test_least_clock_to_q_in_both_orders():
    assert run_sizing.least_clock_to_q({"rise": [2e-10, 3e-10], "fall": [1e-10, 4e-10]}) \
        == ("fall", 0, 1e-10)
    assert run_sizing.least_clock_to_q({"rise": [3e-10, 1e-10], "fall": [2e-10, 4e-10]}) \
        == ("rise", 1, 1e-10)


def test_summary_takes_the_least_ratio_of_each_slew():
    print("summary line from made-up corner results")
    slow, fast = run_sizing.CLOCK_SLEWS
    corners = [run_sizing.CORNERS[0], run_sizing.CORNERS[2], run_sizing.CORNERS[3]]
    results = [
        {"ratios": {slow: 1.40, fast: 1.30}, "hold_rise": 229e-12, "hold_fall": 209e-12,
         "tcq_rise": 336e-12, "tcq_fall": 355e-12},
        {"ratios": {slow: 1.25, fast: 1.31}, "hold_margin": 54e-12},
        {"ratios": {slow: 1.29, fast: 1.21}},
    ]
    line = run_sizing.summary_line(corners, [(result, []) for result in results])
    print(line)
    assert "tt hold D rise/fall 229/209 ps" in line
    assert f"least Tov/Tflip 1.250 (ff, CLK {slow:g} ns)" in line
    assert f"least Tov/Tflip 1.210 (sf, CLK {fast:g} ns)" in line
    assert "ff hold margin 54.0 ps" in line

    # the same corners in the other order give the same least ratios
    line = run_sizing.summary_line(corners[::-1], [(result, []) for result in results[::-1]])
    assert f"least Tov/Tflip 1.250 (ff, CLK {slow:g} ns)" in line
    assert f"least Tov/Tflip 1.210 (sf, CLK {fast:g} ns)" in line


# extracted netlists and the figures for signoff

def test_extracted_netlist_is_read():
    cell = run_sizing.read_netlist(CASES / "sizing_extracted.spice")
    inverter = run_sizing.inverter_one(cell.text)
    print(inverter)
    assert inverter.count("\n") == 4
    assert "X5 x1b x1 VDD VDD sg13_lv_pmos" in inverter
    assert "X30 VSS x1 x1b VSS sg13_lv_nmos" in inverter
    assert "X16" not in inverter


def test_garbled_extracted_netlist_fails():
    with pytest.raises(run_sizing.BenchError, match="unparsed line"):
        run_sizing.read_netlist(CASES / "sizing_extracted_garbled.spice")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(run_sizing.BenchError, match="not found"):
        run_sizing.read_netlist(tmp_path / "ilseq_dfq_1.spice")


def test_signoff_mode_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_sizing.main(["--signoff", "--corners", "tt"]) == 1
    assert "SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def corner_result(ratios, excursions, captures=0, **extra):
    times = {"tov": 330e-12, "tvm": 180e-12, "tflip": 245e-12}
    return dict({"ratios": ratios, "excursions": excursions, "capture_misses": captures}, **times, **extra)


def test_figures_take_the_worst_corner_in_both_orders():
    slow, fast = run_sizing.CLOCK_SLEWS
    corners = [run_sizing.CORNERS[0], run_sizing.CORNERS[2], run_sizing.CORNERS[3]]
    results = [
        corner_result({slow: 1.40, fast: 1.30}, {slow: 0.002, fast: 0.031},
                      tcq_rise=336e-12, tcq_fall=355e-12, hold_rise=229e-12, hold_fall=209e-12,
                      level_hold_rise=227e-12, level_hold_fall=208e-12),
        corner_result({slow: 1.25, fast: 1.31}, {slow: 0.004, fast: 0.001}, captures=1,
                      hold_margin=54e-12),
        corner_result({slow: 1.29, fast: 1.21}, {slow: 0.012, fast: 0.003}, captures=2),
    ]
    for order in (1, -1):
        values = run_sizing.figures(corners[::order], [(r, []) for r in results[::order]])
        print(values)
        assert values["least_ratio_index_slew"] == 1.25
        assert values["least_ratio_max_slew"] == 1.21
        assert values["resample_vdd"] == 0.031
        assert values["capture_misses"] == 3
        assert values["ff_hold_margin_ps"] == pytest.approx(54.0)
        assert values["tt_hold_ps"] == pytest.approx(229.0)
        assert values["tt_thold0_ps"] == pytest.approx(227.0)
        assert values["tt_cq_fall_ps"] == pytest.approx(355.0)


def test_capture_misses_are_counted_apart_from_other_misses():
    result, misses = run_sizing.judge_sizing(TT, sizing_values(ratio=1.1, level=0.89 * 1.2), 0.55)
    assert len(misses) == 2
    assert result["capture_misses"] == 1


SIGNOFF_TT = ROOT / "build" / "signoff" / "central" / "spec" / "sizing" / "typ_1p20V_25C"


def one_rising_edge(folder, netlist, measures):
    # one rising edge of CLK at 0.3 ns slew through the characteriser's runner, D held high, 5 fF on Q
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}
    spice = characterise.Ngspice(folder, corner, netlist, "ilseq_dfq_1")
    ramp = run_sizing.CLOCK_SLEW / 0.6
    body = "\n".join([
        "vdd vdd 0 1.2",
        f"vclk clk 0 PWL(0 0 {2 - ramp / 2:.4f}n 0 {2 + ramp / 2:.4f}n 1.2 4n 1.2)",
        spice.instance("x0", {"CLK": "clk", "D": "vdd", "Q": "q", "VDD": "vdd"}),
        "cq q 0 5f",
        *(f".meas tran {name} {text}" for name, text in measures.items()),
        ".tran 1p 3n",
    ])
    return spice.run("edge", "one rising edge, D high", body, list(measures))


# CLK to CLKN to CLKI, then the delay chain CLKI to CD1 to CD2 to CLKB
STAGES = [("clk", "rise", "clkn", "fall"), ("clkn", "fall", "clki", "rise"),
          ("clki", "rise", "cd1", "fall"), ("cd1", "fall", "cd2", "rise"),
          ("cd2", "rise", "clkb", "fall")]


def node(net):
    return "v(clk)" if net == "clk" else f"v(x0.{net})"


@pytest.fixture(scope="module")
def tt_sizing(tmp_path_factory):
    """The sign-off run's tt figures of the sizing bench on the extracted cell, and the two second
    simulations of that netlist side by side"""
    raw = run_sizing.study.read_raw("sizing", "typ_1p20V_25C")
    if "tt" not in raw or not {"tov", "tflip"} <= set(raw["tt"]):
        raise run_sizing.BenchError(f"the sign-off run's sizing values hold no tt Tov and Tflip:"
                                    f" {run_sizing.study.RUN_FIRST}")
    judged = run_sizing.study.read_values()[("sizing_ratio_max_slew", "typ_1p20V_25C")]
    assert judged == pytest.approx(raw["tt"][f"ratio_{run_sizing.CLOCK_SLEW:g}"], rel=1e-5)
    netlist = SIGNOFF_TT / "cells.spice"
    if not netlist.is_file():
        raise run_sizing.BenchError(f"{netlist} not found: {run_sizing.study.RUN_FIRST}")
    folder = tmp_path_factory.mktemp("second")
    print(f"second simulations on {netlist}")
    jobs = {
        "window": lambda: one_rising_edge(folder / "window", netlist, {
            "tov": "trig v(clk) val=0.6 rise=1 targ v(x0.clkb) val=0.6 fall=1",
            "tflip": "trig v(clk) val=0.6 rise=1 targ v(x0.x1b) val=0.6 rise=1"}),
        "stages": lambda: one_rising_edge(folder / "stages", netlist, {
            f"{start}_{end}": f"trig {node(start)} val=0.6 {start_edge}=1 targ {node(end)} val=0.6 {end_edge}=1"
            for start, start_edge, end, end_edge in STAGES}),
    }
    with ThreadPoolExecutor(max_workers=run_sizing.study.workers()) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        second = {name: future.result() for name, future in futures.items()}
    return raw["tt"], second


def test_window_and_flip_against_a_second_simulation(tt_sizing):
    # a swapped edge or a wrong node misses by far more than 3%
    bench, second = tt_sizing
    second = second["window"]
    print(f"sizing bench Tov {bench['tov'] * 1e12:.1f} ps Tflip {bench['tflip'] * 1e12:.1f} ps;"
          f" second run Tov {second['tov'] * 1e12:.1f} ps Tflip {second['tflip'] * 1e12:.1f} ps")
    assert bench["tov"] == pytest.approx(second["tov"], rel=0.03)
    assert bench["tflip"] == pytest.approx(second["tflip"], rel=0.03)


def test_window_against_the_inverter_delays(tt_sizing):
    bench, second = tt_sizing
    delays = second["stages"]
    for name, delay in delays.items():
        print(f"stage {name}: {delay * 1e12:.1f} ps")
    assert all(delays[name] > 0 for name in delays)

    # the window is the sum of the stages, and the chain is the larger part
    total = sum(delays.values())
    chain = delays["clki_cd1"] + delays["cd1_cd2"] + delays["cd2_clkb"]
    print(f"sizing bench Tov {bench['tov'] * 1e12:.1f} ps; sum of the stages {total * 1e12:.1f} ps,"
          f" CLK to CLKI {(total - chain) * 1e12:.1f} ps, chain {chain * 1e12:.1f} ps")
    assert bench["tov"] == pytest.approx(total, rel=0.03)
    assert chain > total - chain


def test_timing_model_relations_by_hand():
    # relation (1): Thold1 - Tvm; relation (2): Thold0 - (Tov - Tvm)
    result = {"tov": 330e-12, "tvm": 180e-12, "tflip": 245e-12, "hold_rise": 226e-12,
              "hold_fall": 251e-12, "level_hold_rise": 220e-12, "level_hold_fall": 240e-12}
    values = run_sizing.timing_model(TT, result)
    print(values)
    assert values["tt_thold1_ps"] == pytest.approx(240.0)
    assert values["tt_thold0_ps"] == pytest.approx(220.0)
    assert values["tt_thold1_push_out_ps"] == pytest.approx(251.0)
    assert values["tt_thold0_push_out_ps"] == pytest.approx(226.0)
    assert values["tt_relation1_ps"] == pytest.approx(60.0)
    assert values["tt_relation2_ps"] == pytest.approx(70.0)
    assert "tt_thold1_ps" not in run_sizing.timing_model(TT, {"tov": 1e-10, "tvm": 1e-10, "tflip": 1e-10})


def test_thold1_is_the_hold_that_stores_a_one():
    # D falling after the edge upsets a stored one
    assert run_sizing.HOLD_DATA["fall"][1] == 1 and run_sizing.HOLD_DATA["rise"][1] == 0
    assert run_sizing.edge_storing(1) == "fall" and run_sizing.edge_storing(0) == "rise"
    for rise, fall in ((150e-12, 260e-12), (260e-12, 150e-12)):
        result = {"tov": 330e-12, "tvm": 180e-12, "tflip": 245e-12, "hold_rise": rise + 5e-12,
                  "hold_fall": fall + 5e-12, "level_hold_rise": rise, "level_hold_fall": fall}
        values = run_sizing.timing_model(TT, result)
        assert values["tt_thold1_ps"] == pytest.approx(fall * 1e12)
        assert values["tt_thold0_ps"] == pytest.approx(rise * 1e12)


def test_least_relation_slack_in_both_orders():
    corners = [run_sizing.CORNERS[0], run_sizing.CORNERS[1]]
    results = [
        corner_result({0.0966: 1.4, 0.3: 1.3}, {0.0966: 0.0, 0.3: 0.0}, tcq_rise=3e-10,
                      tcq_fall=3e-10, hold_rise=230e-12,
                      hold_fall=250e-12, level_hold_rise=130e-12, level_hold_fall=245e-12),
        corner_result({0.0966: 1.4, 0.3: 1.3}, {0.0966: 0.0, 0.3: 0.0}, hold_rise=300e-12,
                      hold_fall=200e-12, level_hold_rise=296e-12, level_hold_fall=170e-12),
    ]
    for order in (1, -1):
        values = run_sizing.figures(corners[::order], [(r, []) for r in results[::order]])
        print(values)
        assert values["least_relation1_ps"] == pytest.approx(170 - 180)
        assert values["least_relation2_ps"] == pytest.approx(130 - 150)
        assert values["ss_thold0_ps"] == pytest.approx(296)
        assert values["ss_thold0_push_out_ps"] == pytest.approx(300)


def test_corner_line_prints_both_holds():
    result = corner_result({0.0966: 1.4, 0.3: 1.3}, {0.0966: 0.0, 0.3: 0.0}, vm=0.6, tclki=1e-10,
                           excursion=0.0, tcq_rise=3e-10, tcq_fall=3e-10, hold_rise=230e-12,
                           hold_fall=250e-12, level_hold_rise=228e-12, level_hold_fall=247e-12,
                           hold_margin=5e-11, tcq_least=2.8e-10, tcq_least_at="Q rising, 1 fF")
    line = run_sizing.corner_line(TT, result)
    print(line)
    assert "Thold1/Thold0 247/228 ps (push-out 250/230 ps)  slack of (1)/(2) 67/78 ps" in line


def test_hold_trial_with_x1_near_threshold_fails_the_push_out_rule_only():
    # D falls 300 ps after the edge and a one is stored on time, but X1 sits 0.001 VDD
    # inside the margin as CLKB closes: the Liberty's rule fails it, the level rule does not
    values = hold_values({"rise": 0.9, "fall": 0.9}, {"rise": 0.2, "fall": 0.2})
    values["window_fall1"] = 1.32 * (0.5 - run_sizing.characterise.WINDOW_MARGIN + 0.001)
    reference = [2e-10, 2.1e-10]
    assert not run_sizing.judge_hold_trial(values, "fall", 1.32, reference)[0]
    assert run_sizing.judge_hold_trial(values, "fall", 1.32, reference, max_push_out=None)[0]
    values["window_fall1"] = 1.32 * (0.5 - run_sizing.characterise.WINDOW_MARGIN)
    assert run_sizing.judge_hold_trial(values, "fall", 1.32, reference)[0]
    del values["window_fall1"]
    with pytest.raises(run_sizing.BenchError):
        run_sizing.judge_hold_trial(values, "fall", 1.32, reference)


# corners of each start under signoff, and the merged sizing deck

def test_signoff_mode_with_an_unknown_process_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sizing_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    assert run_sizing.main(["--signoff"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "SIGNOFF_PROCESS 'nokit' is not the process of a Liberty corner" in error


def test_figures_at_typ_leave_out_the_ff_margin():
    # only the fast start runs ff, so only it prints the margin that its row judges
    slow, fast = run_sizing.CLOCK_SLEWS
    result = corner_result({slow: 1.4, fast: 1.3}, {slow: 0.0, fast: 0.0}, tcq_rise=3e-10, tcq_fall=3e-10)
    values = run_sizing.figures([TT], [(result, [])])
    print(sorted(values))
    assert "ff_hold_margin_ps" not in values and values["least_ratio_max_slew"] == 1.3


def test_sizing_deck_holds_both_slews_once():
    cell = run_sizing.read_netlist(CASES / "sizing_extracted.spice")
    deck = run_sizing.sizing_deck(TT, cell, 0.55)
    measures = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    assert sorted(measures) == sorted(run_sizing.sizing_names())
    assert deck.count(".tran ") == 1 and deck.count("vclk") == len(run_sizing.CLOCK_SLEWS)
    values = {name: float(k) for k, name in enumerate(run_sizing.sizing_names())}
    split = run_sizing.split_sizing(values)
    print({slew: len(names) for slew, names in split.items()})
    plain = [name[:-2] for name in run_sizing.sizing_names() if name.endswith("_0")]
    assert list(split) == list(run_sizing.CLOCK_SLEWS)
    assert all(sorted(names) == sorted(plain) for names in split.values())
    assert split[run_sizing.CLOCK_SLEWS[1]]["tov"] != split[run_sizing.CLOCK_SLEWS[0]]["tov"]


def test_clock_pulse_as_wide_as_its_ramp_has_rising_times():
    text = run_sizing.clock_pwl(1.08, [1.0, 2.0, 3.0], 0.5, 0.3, 4.5)
    times = [float(word) for word in text.split()[::2]]
    print(text)
    assert all(b > a for a, b in zip(times, times[1:]))
    assert text.split()[1::2].count("1.08") == 3


def test_clock_pulse_wider_than_its_ramp_keeps_every_point():
    text = run_sizing.clock_pwl(1.2, [1.0, 3.0], 1.0, 0.3, 5.0)
    assert len(text.split()) == 2 * (2 + 4 * 2)
