"""Tests of the schematic sizing bench"""

import importlib.util
import stat
import sys
from pathlib import Path

import pytest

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
    print("running the sizing bench at tt")
    code = run_sizing.main(["--corners", "tt", "--build", str(tmp_path / "sizing")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "sizing PASS" in output
    assert output.count("\ntt 1.20 V") == 1
    assert "MISS" not in output


def test_garbled_output_fails(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, "sizing_garbled_ngspice.txt")
    code = run_sizing.main(["--corners", "tt", "--build", str(tmp_path / "sizing"),
                            "--ngspice", ngspice])
    error = capsys.readouterr().err
    assert code == 1
    assert "sizing: measurement tclki, tvm, tflip" in error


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
    assert run_sizing.check_devices(devices()) == []
    assert len(devices()) == 29


@pytest.mark.parametrize("name, width", [("XNI3", 0.75), ("XPI3", 1.13), ("XNM4", 0.14),
                                         ("XPM0", 0.425)])
def test_width_just_past_a_limit_fails(name, width):
    problems = run_sizing.check_devices(with_size(name, width=width))
    assert len(problems) == 1 and problems[0].startswith(f"{name}: w")


@pytest.mark.parametrize("name, length", [("XPD1", 0.51), ("XPI2", 0.31), ("XPI4", 0.31),
                                          ("XNM0", 0.14), ("XND3", 0.12)])
def test_length_just_past_a_limit_fails(name, length):
    problems = run_sizing.check_devices(with_size(name, length=length))
    assert len(problems) == 1 and problems[0].startswith(f"{name}: l")


@pytest.mark.parametrize("name, length", [("XPD1", 0.50), ("XNI4", 0.30)])
def test_length_at_a_limit_passes(name, length):
    assert run_sizing.check_devices(with_size(name, length=length)) == []


def test_diffusion_rule_is_checked():
    parsed = devices()
    parsed["XNM1"]["params"]["ad"] *= 1.01
    assert run_sizing.check_devices(parsed) == ["XNM1: ad 2.198e-13, expected 2.176e-13"]


def test_wrong_gate_net_fails():
    parsed = devices()
    parsed["XPM2"]["nets"][1] = "X1B"
    problems = run_sizing.check_devices(parsed)
    assert len(problems) == 1 and problems[0].startswith("XPM2: nets")


def test_missing_device_fails():
    parsed = devices()
    del parsed["XNI5"]
    assert run_sizing.check_devices(parsed) == ["missing devices XNI5"]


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
