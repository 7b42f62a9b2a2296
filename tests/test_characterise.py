"""Characteriser tests"""

import math
import re
import os
import stat
import sys
from pathlib import Path

import pytest

from ilseq import ROOT
from ilseq.characterise import (
    FIRST_SCAN, LOADS, MAX_STEPS, SEEDED_SCAN, STOP_WIDTH, CharacteriseError, Ngspice, Search,
    WINDOW_MARGIN, clock_pwl, constraint_deck, inner_nodes, judge_delay, level_pwl, load_cell,
    load_corner, narrowest_stored, parse_measures, ramp, read_ports, window_energy, window_resolved)

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "characterise_small.spice"
OUTPUT = CASES / "characterise_ngspice.txt"
FUNCTION = ROOT / "cells" / "ilseq_dfq_1" / "function.toml"
CELL = "ilseq_dfq_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2


def fake_ngspice(tmp_path, case, code=0):
    """An executable that notes its folder and arguments, prints a case file and exits with code"""
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport os, sys\n"
                      f"open('call.txt', 'w').write(os.getcwd() + '\\n' + ' '.join(sys.argv[1:]) + '\\n')\n"
                      f"sys.stdout.write(open({str(CASES / case)!r}).read())\n"
                      f"sys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the deck header cannot name the kit's models"
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} not found"
    return Path(root)


def pwl_points(text):
    words = text.split()
    assert len(words) % 2 == 0, f"odd PWL text {text!r}"
    points = []
    for time, value in zip(words[::2], words[1::2]):
        assert time.endswith("n"), f"PWL time {time} is not in ns"
        points.append((float(time[:-1]), float(value)))
    return points


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def run_search(search, push_out):
    """Step a search to its end, every offset giving push_out(offset)"""
    steps = []
    while not search.done():
        offsets = search.next_offsets()
        steps.append(offsets)
        search.add_step([(x, push_out(x)) for x in offsets])
    return steps


class FakeConstraintRun:
    """Answers a constraint deck as a cell that captures every copy on time; x1 overrides X1 at the window's close"""

    def __init__(self, x1=None):
        self.x1 = x1 or {}
        self.names = []

    def flop(self, cell, copy, clock, data, supply):
        return f"x{copy} q{copy} {clock} {data} {supply} 0 {CELL}"

    def run(self, name, title, body, names, optional=()):
        self.names = list(names) + list(optional)
        values = {}
        for line in body.splitlines():
            match = re.match(r"\.meas tran (\w+) ", line)
            if not match:
                continue
            key = match.group(1)
            copy = int(re.sub(r"^\D+", "", key))
            # the delay measure's target edge tells whether the copy stores a one
            delay = next(text for text in body.splitlines() if text.startswith(f".meas tran t{copy} "))
            rising = "rise=1" in delay.split("targ")[1]
            if key.startswith("pre"):
                values[key] = 0.0 if rising else VDD
            elif key.startswith("end"):
                values[key] = VDD if rising else 0.0
            elif key.startswith("t"):
                values[key] = 300e-12
            elif key.startswith("w"):
                values[key] = self.x1.get(copy, 0.05 * VDD if rising else 0.95 * VDD)
        return values


CONSTRAINT_CELL = {"clock": "CLK", "data": "D", "output": "Q"}


def test_window_close_just_past_the_margin_fails_the_capture():
    low, high = 0.5 - WINDOW_MARGIN, 0.5 + WINDOW_MARGIN
    assert window_resolved(low * VDD, VDD, 1) and not window_resolved((low + 0.001) * VDD, VDD, 1)
    assert window_resolved(high * VDD, VDD, 0) and not window_resolved((high - 0.001) * VDD, VDD, 0)
    # the wrong side of the threshold never counts
    assert not window_resolved(0.95 * VDD, VDD, 1) and not window_resolved(0.05 * VDD, VDD, 0)


def test_constraint_copy_with_x1_near_threshold_is_a_failed_capture():
    # copies: 0 and 1 are the references, 2 and 3 the hold_rise offsets (a zero stored)
    corner = {"vdd": VDD}
    offsets = {"hold_rise": [0.2, 0.25]}
    run = FakeConstraintRun({2: (0.5 + WINDOW_MARGIN - 0.001) * VDD})
    push_outs, _ = constraint_deck(run, CONSTRAINT_CELL, corner, 0.0966, 0.0186, offsets, "t")
    print(f"  push-outs {push_outs}")
    assert push_outs["hold_rise"][0] == (0.2, None)
    assert push_outs["hold_rise"][1] == (0.25, pytest.approx(0.0))
    assert {"w0", "w1", "w2", "w3"} <= set(run.names)


def test_reference_with_x1_near_threshold_fails():
    run = FakeConstraintRun({0: 0.5 * VDD})
    with pytest.raises(CharacteriseError, match="reference copy reference_rise did not capture"):
        constraint_deck(run, CONSTRAINT_CELL, {"vdd": VDD}, 0.0966, 0.0186, {"hold_rise": [0.2]}, "t")


def test_missing_window_measure_fails():
    output = "pre0 = 0\nend0 = 1.2\nt0 = 3e-10\n"
    with pytest.raises(CharacteriseError, match="w0 missing"):
        parse_measures(output, ["pre0", "end0", "w0", "t0"])


# setup and hold search

def test_push_out_at_the_limit_passes_and_just_past_fails():
    search = Search("limit")
    search.add_step([(0.0, 0.10), (-0.1, 0.1001)])
    print(f"  {search.describe()}: bracket {search.bracket()}")
    assert search.bracket() == (-0.1, 0.0)
    assert search.result() == 0.0

    search = Search("limit")
    search.add_step([(0.0, 0.1001), (0.1, 0.10)])
    assert search.bracket() == (0.0, 0.1)


def test_failed_capture_fails():
    search = Search("capture")
    search.add_step([(-0.1, None), (0.1, 0.0)])
    print(f"  {search.describe()}")
    assert search.points == [(-0.1, math.inf), (0.1, -0.10)]
    assert search.bracket() == (-0.1, 0.1)


@pytest.mark.parametrize("kind, push_out", [("passing", 0.02), ("over the limit", 0.5),
                                            ("failed capture", None)])
def test_search_that_never_brackets_fails(kind, push_out):
    search = Search(f"always {kind}")
    steps = run_search(search, lambda x: push_out)
    print(f"  {kind}: {len(steps)} steps, last {steps[-1]}")
    assert len(steps) == MAX_STEPS and search.taken == MAX_STEPS
    assert search.bracket() is None
    with pytest.raises(CharacteriseError, match=f"no offset brackets a 10% push-out after {MAX_STEPS}"):
        search.result()


def test_bracket_is_the_same_in_any_order():
    points = [(-0.2, None), (-0.1, 0.35), (0.0, 0.12), (0.1, 0.03), (0.2, 0.01)]
    forward, backward, split = Search("forward"), Search("backward"), Search("split")
    forward.add_step(points)
    backward.add_step(points[::-1])
    split.add_step([points[3], points[0], points[4]])
    split.add_step([points[2], points[1]])
    print(f"  brackets {forward.bracket()} {backward.bracket()} {split.bracket()}")
    assert forward.bracket() == backward.bracket() == split.bracket() == (0.0, 0.1)
    assert forward.next_offsets() == backward.next_offsets() == split.next_offsets()


def test_first_step_is_the_full_scan():
    offsets = Search("first").next_offsets()
    print(f"  {offsets}")
    assert offsets == FIRST_SCAN
    assert offsets[0] == -0.6 and offsets[-1] == 0.6 and len(offsets) == 13


def test_seeded_first_step_scans_around_the_seed():
    offsets = Search("seeded", seed=0.05).next_offsets()
    print(f"  {offsets}")
    assert offsets == pytest.approx([0.05 + x for x in SEEDED_SCAN])
    assert offsets == pytest.approx([-0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35])


def test_unbracketed_search_steps_further_out():
    passing = Search("passing")
    passing.add_step([(x, 0.0) for x in FIRST_SCAN])
    failing = Search("failing")
    failing.add_step([(x, None if x < 0 else 0.3) for x in FIRST_SCAN])
    print(f"  all pass: {passing.next_offsets()}, all fail: {failing.next_offsets()}")
    assert passing.next_offsets() == pytest.approx([-0.8, -1.0, -1.2])
    assert failing.next_offsets() == pytest.approx([0.8, 1.0, 1.2])

    # the reach doubles with every step
    passing.add_step([(x, 0.0) for x in passing.next_offsets()])
    assert passing.next_offsets() == pytest.approx([-1.6, -2.0, -2.4])


def test_secant_step_stays_inside_the_bracket():
    search = Search("secant")
    search.add_step([(0.0, 0.3), (0.1, 0.0)])

    # excess 0.2 at 0 and -0.1 at 0.1 cross zero at 0.1 - 0.1 * 0.1 / 0.3
    guess = 0.1 - 0.1 * 0.1 / 0.3
    offsets = search.next_offsets()
    print(f"  {offsets}, hand guess {guess:.6f}")
    assert offsets == pytest.approx([guess / 2, guess, (guess + 0.1) / 2])
    assert all(0.0 < x < 0.1 for x in offsets)


def test_secant_step_is_kept_clear_of_the_ends():
    search = Search("steep")
    search.add_step([(0.0, 10.0), (0.1, 0.0999)])
    offsets = search.next_offsets()
    print(f"  {offsets}")
    assert offsets == pytest.approx([0.0475, 0.095, 0.0975])
    assert all(0.0 < x < 0.1 for x in offsets)


def test_failed_capture_end_steps_in_quarters():
    search = Search("quarters")
    search.add_step([(0.0, None), (0.1, 0.05)])
    offsets = search.next_offsets()
    print(f"  {offsets}")
    assert offsets == pytest.approx([0.025, 0.05, 0.075])


def test_search_stops_once_the_bracket_is_narrow():
    search = Search("narrow")
    search.add_step([(0.0, 0.2), (0.002, 0.05)])
    assert not search.done()
    search.add_step([(0.0009, 0.04)])
    print(f"  {search.describe()} after {search.taken} steps")
    assert search.bracket()[1] - search.bracket()[0] <= STOP_WIDTH
    assert search.done() and search.taken == 2
    assert search.result() == 0.0009


def test_search_converges_on_a_model_push_out():
    # a model setup: push-out 0.1 at 0.1234 ns, growing as the offset falls, no capture below 0
    def push_out(x):
        return None if x < 0 else 0.1 * math.exp(3 * (0.1234 - x))

    search = Search("model")
    steps = run_search(search, push_out)
    print(f"  {len(steps)} steps, bracket {search.bracket()}")
    low, high = search.bracket()
    assert low < 0.1234 <= high and high - low <= STOP_WIDTH
    assert len(steps) < MAX_STEPS


def test_push_out_rising_with_the_offset_fails():
    search = Search("rising")
    search.add_step([(-0.1, 0.05), (0.1, 0.2)])
    for call in (search.bracket, search.done, search.next_offsets, search.result):
        with pytest.raises(CharacteriseError, match="does not fall with the offset") as error:
            call()
    print(f"  {error.value}")


# minimum pulse width

def test_narrowest_stored_in_both_orders():
    trials = [(0.02, False), (0.05, False), (0.1, True), (0.3, True), (1.2, True)]
    print(f"  {narrowest_stored(trials, 'high')}")
    assert narrowest_stored(trials, "high") == (0.1, 0.05)
    assert narrowest_stored(trials[::-1], "high") == (0.1, 0.05)
    assert narrowest_stored([trials[3], trials[0], trials[4], trials[2], trials[1]], "high") \
        == (0.1, 0.05)


def test_failure_above_passes_moves_the_answer_up():
    trials = [(0.05, True), (0.1, False), (0.2, True), (0.4, True)]
    print(f"  {narrowest_stored(trials, 'low')}")
    assert narrowest_stored(trials, "low") == (0.2, 0.1)
    assert narrowest_stored(trials[::-1], "low") == (0.2, 0.1)


def test_widest_pulse_failing_fails():
    with pytest.raises(CharacteriseError, match=r"even the widest pulse tried \(1.2 ns\)") as error:
        narrowest_stored([(0.1, True), (1.2, False)], "pulse_0 high")
    print(f"  {error.value}")
    with pytest.raises(CharacteriseError, match="none"):
        narrowest_stored([], "pulse_0 low")


# ngspice output

def test_parse_measures_reads_a_good_output():
    values = parse_measures(OUTPUT.read_text(), ["t0", "pre0", "end0"], optional=["t1", "t2"])
    print(f"  {values}")
    assert values == {"t0": 4.1234e-11, "pre0": 5.370066e-08, "end0": 1.199871,
                      "t1": None, "t2": 4.8712e-11}


@pytest.mark.parametrize("text, names, optional, message", [
    ("t0 = 1.2e-1x0\n", ["t0"], [], "unparsed value in 't0 = 1.2e-1x0'"),
    ("Error: no such vector v(q9)\nt0 = 1e-10\n", ["t0"], [], "ngspice error: Error: no such vector"),
    ("Error: measure  t0  trig(TRIG) : out of interval\n", ["t0"], [], "ngspice error"),
    ("t0 = 1e-10\n", ["t0", "end0"], [], "measurement end0 missing"),
    ("t0 = 1e-10\n", ["t0"], ["t3"], "measurement t3 missing"),
    ("t0 = nan\n", ["t0"], [], "t0 is nan"),
    ("t0 = 1e-10\nt3 = -nan\n", ["t0"], ["t3"], "t3 is -nan"),
])
def test_parse_measures_fails(text, names, optional, message):
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        parse_measures(text, names, optional, "deck")
    print(f"  {error.value}")


def test_failed_optional_measure_is_none():
    text = ("Error: measure  t3  trig(TRIG) : out of interval\n"
            " .meas tran t3 trig v(clk) val=0.6 rise=1 td=5.00000n failed!\n"
            "pre3 = 0.0012\n")
    values = parse_measures(text, ["pre3"], optional=["t3"])
    print(f"  {values}")
    assert values == {"pre3": 0.0012, "t3": None}


# netlist

def test_read_ports():
    print(f"  {read_ports(NETLIST, CELL)}")
    assert read_ports(NETLIST, CELL) == ["Q", "CLK", "D", "VDD", "VSS"]
    assert read_ports(NETLIST, "small_inv") == ["A", "Y", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / f"{CELL}.spice"
    with pytest.raises(CharacteriseError, match=f"netlist {missing} not found"):
        read_ports(missing, CELL)
    with pytest.raises(CharacteriseError, match="not found") as error:
        Ngspice(tmp_path / "char", load_corner(CORNER), missing, CELL)
    print(f"  {error.value}")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "small_inv.spice"
    text = NETLIST.read_text()
    netlist.write_text(text[:text.index("* ilseq_dfq_1 cut down")])
    with pytest.raises(CharacteriseError, match=f"no .subckt {CELL}") as error:
        Ngspice(tmp_path / "char", load_corner(CORNER), netlist, CELL)
    print(f"  {error.value}")


def test_inner_nodes():
    nodes = inner_nodes(NETLIST, CELL, read_ports(NETLIST, CELL))
    print(f"  {nodes}")
    assert nodes == ["clkn", "n1", "qb", "x2", "x3"]
    assert inner_nodes(NETLIST, "small_inv", ["A", "Y", "VDD", "VSS"]) == []


def test_instance_maps_the_ports(tmp_path):
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL)
    line = spice.instance("x0", {"CLK": "clk", "D": "d", "Q": "q0", "VDD": "vdd0"})
    print(f"  {line}")
    assert line == "x0 q0 clk d vdd0 0 ilseq_dfq_1"
    with pytest.raises(CharacteriseError, match="port VDD of ilseq_dfq_1 is not driven"):
        spice.instance("x0", {"CLK": "clk", "D": "d", "Q": "q0"})


# cell and corner tables

def function_table(tmp_path, old, new):
    text = FUNCTION.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {FUNCTION}"
    path = tmp_path / "function.toml"
    path.write_text(text.replace(old, new))
    return path


def test_load_cell_reads_the_table():
    cell = load_cell(CELL)
    print(f"  {cell}")
    assert (cell["clock"], cell["data"], cell["output"]) == ("CLK", "D", "Q")
    assert cell["clock_slews"][-1] == cell["constraint_clock_slews"][-1] == 0.3
    assert cell["data_slews"] == [0.0186, 0.51636, 1.263]


def test_missing_function_table_fails(tmp_path):
    with pytest.raises(ValueError, match="function table is missing") as error:
        load_cell(CELL, tmp_path / "function.toml")
    print(f"  {error.value}")


@pytest.mark.parametrize("old, new, message", [
    ("[characterise]", "[characterisation]", r"no \[characterise\] table"),
    ("clock_slews = [0.0186, 0.0576,", "clock_slews = [0.0576, 0.0186,",
     "clock_slews must be rising positive slews"),
    ("data_slews = [0.0186,", "data_slews = [0.0,", "data_slews must be rising positive slews"),
    ("data_slews = [0.0186,", "data_slews = [-0.0186,", "data_slews must be rising positive slews"),
    ("constraint_clock_slews = [0.0186, 0.0966, 0.3]", "constraint_clock_slews = []",
     "constraint_clock_slews must be rising positive slews"),
    ("constraint_clock_slews = [0.0186, 0.0966, 0.3]",
     "constraint_clock_slews = [0.0186, 0.0966, 0.237]",
     "the last constraint clock slew must be the clock's max_transition 0.3"),
])
def test_bad_function_table_fails(tmp_path, old, new, message):
    path = function_table(tmp_path, old, new)
    with pytest.raises(CharacteriseError, match=message) as error:
        load_cell(CELL, path)
    print(f"  {error.value}")


def test_repeated_slew_fails(tmp_path):
    path = function_table(tmp_path, "constraint_clock_slews = [0.0186, 0.0966, 0.3]",
                          "constraint_clock_slews = [0.0966, 0.0966, 0.3]")
    with pytest.raises(CharacteriseError, match="rising positive slews"):
        load_cell(CELL, path)


def test_load_corner():
    corner = load_corner(CORNER)
    print(f"  {corner}")
    assert corner == {"name": CORNER, "process": "tt", "vdd": 1.2, "temp": 25.0}


def test_unknown_corner_fails():
    with pytest.raises(CharacteriseError, match="no corner nokit") as error:
        load_corner("nokit")
    print(f"  {error.value}")


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[typ_1p20V_25C]\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match="corner typ_1p20V_25C has no vdd") as error:
        load_corner(CORNER, path)
    print(f"  {error.value}")


# stimuli

def test_clock_crosses_half_vdd_where_asked():
    slew = 0.0966
    points = pwl_points(clock_pwl(VDD, [(1.0, 3.0), (5.0, 7.0)], slew, 9.0))
    print(f"  {points}")
    assert points[0] == (0.0, 0.0) and points[-1] == (10.0, 0.0)
    assert crossings(points, VDD / 2) == pytest.approx([1.0, 3.0, 5.0, 7.0], abs=2e-5)

    # 20 to 80% of every edge takes the slew
    low, high = crossings(points, 0.2 * VDD), crossings(points, 0.8 * VDD)
    assert [abs(b - a) for a, b in zip(low, high)] == pytest.approx([slew] * 4, abs=2e-5)


def test_data_crosses_half_vdd_where_asked():
    points = pwl_points(level_pwl(VDD, 0, [(2.0, 1), (3.0, 1), (4.5, 0)], 0.51636, 8.0))
    print(f"  {points}")
    assert len(points) == 6
    assert points[0] == (0.0, 0.0) and points[-1] == (9.0, 0.0)
    assert crossings(points, VDD / 2) == pytest.approx([2.0, 4.5], abs=2e-5)
    high = pwl_points(level_pwl(VDD, 1, [], 0.1, 8.0))
    assert high == [(0.0, VDD), (9.0, VDD)]


def test_short_high_pulse_is_a_triangle():
    slew = 0.1
    width = ramp(slew)
    points = pwl_points(clock_pwl(VDD, [(2.0, 2.05)], slew, 5.0))
    print(f"  {points}")
    assert len(points) == 5

    # the peak lies on the rising ramp 0.025 ns past its 50% point: 0.6 V + 7.2 V/ns * 0.025 ns
    time, peak = points[2]
    assert time == pytest.approx(2.025, abs=1e-5)
    assert peak == pytest.approx(VDD / 2 + VDD / width * 0.025, abs=1e-5)
    assert peak == pytest.approx(0.78, abs=1e-5)
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points[1:3], points[2:4])]
    assert slopes == pytest.approx([VDD / width, -VDD / width], rel=1e-3)
    assert crossings(points, VDD / 2) == pytest.approx([2.0, 2.05], abs=2e-5)


def test_short_low_pulse_is_a_triangle():
    slew = 0.1
    width = ramp(slew)
    points = pwl_points(clock_pwl(VDD, [(1.0, 3.0), (3.05, 5.0)], slew, 7.0))
    print(f"  {points}")
    assert len(points) == 9
    time, trough = points[4]
    assert time == pytest.approx(3.025, abs=1e-5)
    assert trough == pytest.approx(VDD / 2 - VDD / width * 0.025, abs=1e-5)
    assert trough == pytest.approx(0.42, abs=1e-5)
    slopes = [(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points[3:5], points[4:6])]
    assert slopes == pytest.approx([-VDD / width, VDD / width], rel=1e-3)
    assert crossings(points, VDD / 2) == pytest.approx([1.0, 3.0, 3.05, 5.0], abs=2e-5)


@pytest.mark.parametrize("make", [
    lambda: level_pwl(VDD, 0, [(4.0, 1), (2.0, 0)], 0.1, 8.0),
    lambda: level_pwl(VDD, 0, [(2.0, 1), (2.05, 0)], 0.1, 8.0),
    lambda: clock_pwl(VDD, [(4.0, 5.0), (1.0, 2.0)], 0.1, 8.0),
    lambda: clock_pwl(VDD, [(0.05, 2.0)], 0.1, 8.0),
    lambda: clock_pwl(VDD, [(1.0, 3.0)], 0.1, 2.0),
    lambda: clock_pwl(VDD, [(2.0, 2.05), (2.1, 2.15)], 0.1, 8.0),
], ids=["data reversed", "data closer than a ramp", "pulses reversed", "edge before zero",
        "stop before the fall", "triangles overlapping"])
def test_times_out_of_order_fail(make):
    with pytest.raises(CharacteriseError, match="out of order") as error:
        make()
    print(f"  {error.value}")


def test_pulse_falling_before_it_rises_fails():
    with pytest.raises(CharacteriseError, match="out of order"):
        print(f"  {clock_pwl(VDD, [(2.0, 1.99)], 0.1, 5.0)}")


# ngspice runs

def test_run_writes_its_folder_and_counts(tmp_path, pdk_root):
    ngspice = fake_ngspice(tmp_path, "characterise_ngspice.txt")
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL, ngspice)
    body = "\n".join(["vclk clk 0 0", "vdd vdd 0 1.2",
                      spice.instance("x0", {"CLK": "clk", "D": "clk", "Q": "q0", "VDD": "vdd"}),
                      ".tran 1p 10.0n"])
    values = spice.run("first", "fake deck", body, ["t0", "pre0", "end0"], ["t1", "t2"])
    print(f"  {values}")
    assert values["t0"] == 4.1234e-11 and values["t1"] is None
    assert spice.count == 1

    # deck and .spiceinit in the run's own folder
    folder = tmp_path / "char" / "first"
    deck = (folder / "deck.sp").read_text().splitlines()
    print("\n".join(deck))
    assert deck[0] == f"{CELL} fake deck, {CORNER}"
    assert f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in deck
    assert ".temp 25" in deck and ".param vdd=1.2" in deck
    assert f".include {NETLIST.resolve()}" in deck
    assert "x0 q0 clk clk vdd 0 ilseq_dfq_1" in deck
    assert deck[-2:] == [".tran 1p 10.0n", ".end"]
    kit = (pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    assert (folder / ".spiceinit").read_text() == kit + "\nset num_threads=1\n"
    place, arguments = (folder / "call.txt").read_text().splitlines()
    assert Path(place).resolve() == folder.resolve() and arguments == "-b deck.sp"
    assert (folder / "ngspice.out").read_text() == OUTPUT.read_text()

    spice.run("second", "fake deck", body, ["t0"], ["t1"])
    assert spice.count == 2
    assert sorted(spice.measured) == ["first", "second"]
    assert (tmp_path / "char" / "second" / "deck.sp").is_file()


def test_run_with_non_zero_exit_fails(tmp_path, pdk_root):
    ngspice = fake_ngspice(tmp_path, "characterise_ngspice.txt", code=1)
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL, ngspice)
    with pytest.raises(CharacteriseError, match="ngspice exited with 1") as error:
        spice.run("exit", "fake deck", ".tran 1p 1n", ["t0"])
    print(f"  {error.value}")
    assert spice.count == 1 and spice.measured == {}


def test_run_with_garbled_output_fails(tmp_path, pdk_root):
    ngspice = fake_ngspice(tmp_path, "characterise_garbled_ngspice.txt")
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL, ngspice)
    with pytest.raises(CharacteriseError, match="unparsed value") as error:
        spice.run("garbled", "fake deck", ".tran 1p 1n", ["t0", "pre0", "end0"], ["t1", "t2"])
    print(f"  {error.value}")
    assert str(tmp_path / "char" / "garbled") in str(error.value)
    assert spice.measured == {}


def test_run_without_ngspice_fails(tmp_path, pdk_root):
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL, str(tmp_path / "none"))
    with pytest.raises(CharacteriseError, match="cannot run") as error:
        spice.run("missing", "fake deck", ".tran 1p 1n", ["t0"])
    print(f"  {error.value}")


def test_run_without_pdk_root_fails(tmp_path, pdk_root, monkeypatch):
    ngspice = fake_ngspice(tmp_path, "characterise_ngspice.txt")
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), NETLIST, CELL, ngspice)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set") as error:
        spice.run("unset", "fake deck", ".tran 1p 1n", ["t0"])
    print(f"  {error.value}")
    assert spice.count == 0 and not (tmp_path / "char" / "unset").exists()
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        spice.header("fake deck")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match=r"nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit not found"):
        spice.run("nokit", "fake deck", ".tran 1p 1n", ["t0"])


# delay row judging

def delay_values():
    """Measures of a delay deck: 0.5 pC per rise window, 0.1 pC per fall, 2 nA leakage"""
    values = {}
    windows = {}
    for k in range(len(LOADS)):
        for edge, before, after, charge, start in (("rise", 0.012, 1.188, 0.5e-12, 5.0),
                                                   ("fall", 1.188, 0.012, 0.1e-12, 21.0)):
            tag = f"{edge}{k}"
            values.update({f"pre{tag}": before, f"end{tag}": after, f"t{tag}": (50 + k) * 1e-12,
                           f"s{tag}": (20 + 10 * k) * 1e-12, f"q_e{tag}": -charge,
                           f"i_e{tag}": -2e-9})
            windows[f"e{tag}"] = (start, start + 4.0)
    for name, start in (("clk_rise_one", 13.0), ("clk_fall_one", 17.0), ("clk_rise_zero", 29.0),
                        ("clk_fall_zero", 33.0)):
        values.update({f"q_{name}": -0.05e-12, f"i_{name}": -1e-9})
        windows[name] = (start, start + 2.0)
    return values, windows


def test_rise_energy_has_the_load_taken_off():
    values, windows = delay_values()
    row = judge_delay(values, windows, VDD, 0.0966)
    print(f"  rise {row['rise_energy']}\n  fall {row['fall_energy']}")

    # 0.3 pF: 1.2 V * (0.5 pC - 2 nA * 4 ns) = 0.5999904 pJ, less 0.3 pF * 1.2 V * 1.176 V
    assert LOADS[-1] == 0.3
    assert row["rise_energy"][-1] == pytest.approx(0.5999904 - 0.42336, abs=1e-9)
    assert row["rise_energy"][-1] == pytest.approx(0.1766304, abs=1e-9)

    # 1 fF: 0.5999904 pJ less 0.001 pF * 1.2 V * 1.176 V
    assert row["rise_energy"][0] == pytest.approx(0.5999904 - 0.0014112, abs=1e-9)

    # the fall keeps all of its window: 1.2 V * (0.1 pC - 8 aC)
    assert row["fall_energy"] == pytest.approx([0.1199904] * len(LOADS), abs=1e-9)

    # delays and slews in ns, clock energy 1.2 V * (0.05 pC - 1 nA * 2 ns)
    assert row["cell_rise"][0] == pytest.approx(0.050) and row["fall_transition"][2] == pytest.approx(0.040)
    assert row["clk_rise_one"] == pytest.approx(1.2 * (0.05e-12 - 2e-18) * 1e12)
    assert len(row["cell_fall"]) == len(LOADS)


@pytest.mark.parametrize("key, level", [("endrise3", 0.899), ("endfall5", 0.101),
                                        ("prerise0", 0.101), ("prefall6", 0.899)])
def test_capture_off_the_rail_fails(key, level):
    values, windows = delay_values()
    values[key] = level * VDD
    with pytest.raises(CharacteriseError, match="clock slew 0.0966 ns, load .* pF: Q went from") as error:
        judge_delay(values, windows, VDD, 0.0966)
    print(f"  {error.value}")


def test_capture_at_the_limit_passes():
    values, windows = delay_values()
    values["endrise3"] = 0.901 * VDD
    values["endfall5"] = 0.099 * VDD
    row = judge_delay(values, windows, VDD, 0.0966)
    print(f"  cell_rise {row['cell_rise']}")


# window energy

def test_window_energy_by_hand():
    # a supply delivering 0.2 pC reads -0.2 pC; 1 nA of leakage over 4 ns is 4 aC
    values = {"q_w": -2e-13, "i_w": -1e-9}
    energy = window_energy(values, "w", VDD, 10.0, 14.0)
    print(f"  {energy:.7f} pJ")
    assert energy == pytest.approx(1.2 * (2e-13 - 4e-18) * 1e12, rel=1e-12)
    assert energy == pytest.approx(0.2399952, abs=1e-12)

    # a supply taking charge back gives negative energy
    values = {"q_w": 2e-13, "i_w": 0.0}
    assert window_energy(values, "w", VDD, 10.0, 14.0) == pytest.approx(-0.24, abs=1e-12)
