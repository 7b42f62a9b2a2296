"""Characteriser tests"""

import math
import re
import os
import stat
import sys
from pathlib import Path

import pytest

from ilseq import ROOT, chardb
from ilseq import characterise as characteriser
from ilseq.characterise import (
    D_QUIET, D_SETTLE, DATA_WINDOW, DECK_START, DELAY_D_LEAD, ENABLE_SEARCHES, ENABLE_TABLES, FIRST_HIGH,
    FIRST_SCAN, KEEP_EXCURSION, LEAKAGE_SAMPLE, LOADS, MAX_STEPS, PIN_SLEW, PULSE_STEPS, PWL_GAP,
    SEEDED_SCAN, SETTLE, STOP_WIDTH, WINDOW_MARGIN, CharacteriseError, Ngspice, Search, capture_timing,
    characterise, check_release, clear_deck, clock_pwl, constraint_deck, delay_deck, enable_deck,
    inner_nodes, judge_clear, judge_delay, judge_reset_pulses, leakage_deck, level_pwl, load_cell,
    load_corner, low_pulse_pwl, narrowest_stored, parse_measures, pins_deck, pulse_deck, pulse_timing, ramp,
    read_ports, reset_deck, reset_pulse_deck, reset_pulse_search, settling, window_energy, window_resolved,
    worst_tables)
from ilseq.liberty_reader import read_liberty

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


# deck timing

CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C"]


class DeckCapture(Exception):
    pass


class CaptureRun:
    """Keeps the body of the first deck written and stops the writer there"""

    def __init__(self):
        self.body = ""
        self.netlist = CASES / "characterise_small.spice"
        self.cell = CELL
        self.ports = ["Q", "CLK", "D", "VDD", "VSS"]

    def flop(self, cell, copy, clock, data, supply, reset=None, enable=None):
        return f"x{copy} q{copy} {clock} {data} {supply} 0 {CELL}"

    def run(self, name, title, body, names, optional=()):
        self.body = body
        raise DeckCapture


def written(write, *args):
    run = CaptureRun()
    with pytest.raises(DeckCapture):
        write(run, *args)
    return run.body


def windows(body):
    """(start, end) of every integral and average measure, by name"""
    found = {}
    for match in re.finditer(r"\.meas tran (\w+) (?:integ|avg) \S+ from=(\S+)n to=(\S+)n", body):
        found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


def last_time(body):
    """The latest time any measure looks at"""
    times = [float(t) for t in re.findall(r"(?:to|at|td)=([\d.]+)n", body)]
    return max(times)


def tran_stop(body):
    return float(re.search(r"^\.tran 1p ([\d.]+)n", body, re.MULTILINE).group(1))


def test_settling_of_a_measured_corner():
    for name in CORNERS:
        print(f"  {name}: {settling({'name': name})}")
        assert settling(load_corner(name)) == SETTLE[name]
    assert SETTLE["slow_1p08V_125C"]["heavy"] > SETTLE["typ_1p20V_25C"]["heavy"] > SETTLE["fast_1p32V_m40C"]["heavy"]


def test_corner_not_measured_takes_the_slowest_of_each(monkeypatch):
    # the greatest of each time comes from either entry, in both orders
    one = {"heavy": 4.0, "light": 0.9, "clear_wait": 6.0, "clear": 1.0}
    other = {"heavy": 3.0, "light": 1.2, "clear_wait": 7.0, "clear": 0.5}
    expected = {"heavy": 4.0, "light": 1.2, "clear_wait": 7.0, "clear": 1.0}
    for table in ({"slow_1p08V_125C": one, "typ_1p20V_25C": other},
                  {"typ_1p20V_25C": other, "slow_1p08V_125C": one}):
        monkeypatch.setattr(characteriser, "SETTLE", table)
        found = settling({"name": "sf_1p08V_m40C", "vdd": 1.08})
        print(f"  {found}")
        assert found == expected
    assert settling({"vdd": 1.08}) == expected


PLAIN = {"clock": "CLK", "data": "D", "output": "Q"}


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("slew", [0.0186, 0.3])
def test_delay_deck_windows_hold_the_settling(name, slew):
    settle = SETTLE[name]
    corner = load_corner(name)
    body = written(delay_deck, PLAIN, corner, slew)
    found = windows(body)
    width = ramp(slew)
    print(f"  {name}, clock slew {slew} ns: stop {tran_stop(body)} ns,"
          f" last measure {last_time(body):.4f} ns")

    # captures hold the heavy settling, re-samples and clock falls the light one
    for k in range(len(LOADS)):
        for edge in ("rise", "fall"):
            start, end = found[f"q_e{edge}{k}"]
            assert end - start == pytest.approx(settle["heavy"], abs=2e-5)
    for state in ("one", "zero"):
        start, end = found[f"q_clk_rise_{state}"]
        assert end - start == pytest.approx(settle["light"] + LEAKAGE_SAMPLE, abs=2e-5)
        start, end = found[f"q_clk_fall_{state}"]
        assert end - start == pytest.approx(settle["light"] + width / 2, abs=2e-5)

    # D leads its edge, and its ramp is over before the next leakage sample
    clock = crossings(source_points(body, "vclk"), corner["vdd"] / 2)
    data = crossings(source_points(body, "vd"), corner["vdd"] / 2)
    assert len(clock) == 10 and len(data) == 2
    rises, falls = clock[0::2], clock[1::2]
    assert rises[0] == pytest.approx(DECK_START + width / 2, abs=2e-5)
    highs = [fall - rise for rise, fall in zip(rises, falls)]
    resample = settle["light"] + LEAKAGE_SAMPLE
    assert highs == pytest.approx([settle["heavy"], settle["heavy"], resample, settle["heavy"], resample],
                                  abs=2e-5)
    for change, edge in zip(data, (rises[1], rises[3])):
        assert edge - change == pytest.approx(DELAY_D_LEAD, abs=2e-5)
        assert change + ramp(PIN_SLEW) / 2 + 0.2 <= edge - width / 2 - LEAKAGE_SAMPLE

    # every leakage sample begins once the clock edge before it has settled
    for key, (start, _) in found.items():
        if key.startswith("i_"):
            before = [edge for edge in clock if edge < start]
            assert before, key
            assert start >= before[-1] - width / 2 + settle["light"] - 2e-5, key

    # the deck ends soon after its last measure, on a whole 0.1 ns
    assert 0.05 <= tran_stop(body) - last_time(body) <= 0.16


@pytest.mark.parametrize("name", CORNERS)
def test_second_edge_moves_only_past_each_limit(name):
    corner = load_corner(name)
    light = SETTLE[name]["light"]
    width, data = ramp(0.0966), ramp(0.51636)
    (first, second), highs, stop = capture_timing(corner, 0.0966, data, [], [])
    print(f"  {name}: edges {first:.4f} and {second:.4f} ns, stop {stop:.4f} ns")
    assert first == pytest.approx(DECK_START + width / 2)
    assert second == pytest.approx(max(first + D_SETTLE + data + D_QUIET,
                                       first + FIRST_HIGH + light) + width / 2)
    assert highs == [FIRST_HIGH, light] and stop == pytest.approx(second + 2 * light)

    # a lead moves the edge once its change would begin before the first change
    lead = second - first - D_SETTLE - data / 2
    assert capture_timing(corner, 0.0966, data, [lead - 0.001], [])[0][1] == pytest.approx(second)
    assert capture_timing(corner, 0.0966, data, [lead + 0.001], [])[0][1] == pytest.approx(second + 0.001)

    # a lag moves it once its change back would begin before the first change ends
    lag = first + D_SETTLE + data + PWL_GAP + data / 2 - second
    assert capture_timing(corner, 0.0966, data, [], [lag + 0.001])[0][1] == pytest.approx(second)
    assert capture_timing(corner, 0.0966, data, [], [lag - 0.001])[0][1] == pytest.approx(second + 0.001)

    # and moves the stop once its ramp and settling outlast the capture's
    lag = light - data / 2
    assert capture_timing(corner, 0.0966, data, [], [lag - 0.001])[2] == pytest.approx(stop)
    assert capture_timing(corner, 0.0966, data, [], [lag + 0.001])[2] == pytest.approx(stop + 0.001)


@pytest.mark.parametrize("name", CORNERS)
def test_constraint_deck_keeps_every_change_in_its_place(name):
    corner = load_corner(name)
    vdd = corner["vdd"]
    offsets = {search: list(FIRST_SCAN) for search in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    body = written(constraint_deck, PLAIN, corner, 0.3, 1.263, offsets, "timing")
    clock = crossings(source_points(body, "vclk"), vdd / 2)
    width, data = ramp(0.3), ramp(1.263)
    first, second = clock[0], clock[2]
    print(f"  {name}: edges {first:.4f} and {second:.4f} ns, stop {tran_stop(body)} ns")

    # the first pulse stays high past D's first change, the reference's D is then still
    assert clock[1] - first == pytest.approx(FIRST_HIGH, abs=2e-5)
    reference = source_points(body, "vd0")
    assert reference[1][0] == pytest.approx(first + D_SETTLE, abs=2e-5)
    assert second - width / 2 - reference[2][0] >= D_QUIET - 2e-5

    # setup changes begin no earlier than the reference's, changes back after it ended
    for copy in range(2, 2 + 4 * len(FIRST_SCAN)):
        points = source_points(body, f"vd{copy}")
        assert points[1][0] >= reference[1][0] - 2e-5
        if len(points) == 6:
            assert points[3][0] >= reference[2][0] + PWL_GAP - 2e-5
    assert clock[3] - second == pytest.approx(SETTLE[name]["light"], abs=2e-5)

    # Q's last reading is 50 ps before the stop
    assert 0.1 <= tran_stop(body) - last_time(body) <= 0.21


@pytest.mark.parametrize("name", CORNERS)
def test_pulse_period_grows_only_past_its_limits(name):
    corner = load_corner(name)
    width = ramp(0.3)
    other = max(width + SETTLE[name]["light"], D_SETTLE + D_QUIET)
    floor = D_SETTLE + ramp(PIN_SLEW) / 2 + D_QUIET + width / 2
    edges, period = pulse_timing(corner, 0.3, 0.1)
    print(f"  {name}: period {period:.4f} ns for pulses up to 0.1 ns")
    assert period == pytest.approx(max(0.1 + other, floor))
    assert edges[0] == pytest.approx(DECK_START + width / 2)
    assert edges[2] - edges[1] == pytest.approx(period)
    widest = floor - other
    assert pulse_timing(corner, 0.3, widest - 0.001)[1] == pytest.approx(floor)
    assert pulse_timing(corner, 0.3, widest + 0.001)[1] == pytest.approx(floor + 0.001)


@pytest.mark.parametrize("name", CORNERS)
def test_pulse_deck_leaves_the_other_phase_long(name):
    corner = load_corner(name)
    vdd = corner["vdd"]
    light = SETTLE[name]["light"]
    widths = {"high": [0.05, 1.2], "low": [0.05, 1.2]}
    body = written(pulse_deck, PLAIN, corner, 0.3, widths, "timing")
    for copy in range(4):
        clock = crossings(source_points(body, f"vclk{copy}"), vdd / 2)
        phases = [b - a for a, b in zip(clock, clock[1:])]
        print(f"  copy {copy}: phases {[round(p, 4) for p in phases]}")
        kind = "high" if copy < 2 else "low"
        tried = widths[kind][copy % 2]

        # the tried pulses, and the phase beside each of them
        beside = [phases[3]] if kind == "high" else [phases[0], phases[2]]
        assert [phases[k] for k in ((2, 4) if kind == "high" else (1, 3))] == \
            pytest.approx([tried] * 2, abs=2e-5)
        assert min(beside) >= max(ramp(0.3) + light, D_SETTLE + D_QUIET) - 2e-5
        data = crossings(source_points(body, f"vd{copy}"), vdd / 2)
        assert [d - c for c, d in zip(clock[0::2], data)] == pytest.approx([D_SETTLE] * 2, abs=2e-5)
    assert 0.05 <= tran_stop(body) - last_time(body) <= 0.16


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("slew", [0.0186, 1.263])
def test_clear_deck_waits_for_the_heavy_load(name, slew):
    corner = load_corner(name)
    settle = SETTLE[name]
    body = written(clear_deck, RESET, corner, slew)
    found = windows(body)
    clock = crossings(source_points(body, "vclk"), corner["vdd"] / 2)
    reset = source_points(body, "vrst")
    capture = clock[0] - ramp(PIN_SLEW) / 2
    print(f"  {name}, slew {slew} ns: capture ramp {capture:.4f} ns, clear ramp from {reset[1][0]:.4f} ns")
    assert capture == pytest.approx(DECK_START, abs=2e-5)
    assert clock[1] - clock[0] == pytest.approx(settle["light"], abs=2e-5)
    for k in range(2 * len(LOADS)):
        sample = found[f"i_e{k}"]
        window = found[f"q_e{k}"]
        assert sample[0] - capture == pytest.approx(settle["clear_wait"], abs=2e-5)
        assert window[0] == pytest.approx(reset[1][0], abs=2e-5)
        assert window[1] - reset[2][0] == pytest.approx(settle["clear"], abs=2e-5)
    assert 0.05 <= tran_stop(body) - last_time(body) <= 0.26


@pytest.mark.parametrize("name", CORNERS)
def test_leakage_states_settle_before_their_reading(name):
    corner = load_corner(name)
    light = SETTLE[name]["light"]
    body = written(leakage_deck, PLAIN, corner)
    edge = crossings(source_points(body, "vclk0"), corner["vdd"] / 2)
    change = crossings(source_points(body, "vd1"), corner["vdd"] / 2)
    reading = float(re.search(r"\.meas tran q0 find v\(q0\) at=(\S+)n", body).group(1))
    print(f"  {name}: clock {edge}, D {change}, read at {reading} ns")
    assert edge[1] - edge[0] == pytest.approx(light, abs=2e-5)
    assert change[0] - edge[0] == pytest.approx(2 * light, abs=2e-5)
    assert reading - change[0] == pytest.approx(light, abs=2e-5)


@pytest.mark.parametrize("name", CORNERS)
def test_clear_pulses_begin_once_the_capture_settled(name):
    corner = load_corner(name)
    vdd = corner["vdd"]
    light = SETTLE[name]["light"]
    slews = [0.0186, 1.263]
    body = written(reset_pulse_deck, RESET, corner, slews, [[0.1], [3.0]], "timing")
    clock = crossings(source_points(body, "vclk"), vdd / 2)
    fast, slow = (source_points(body, f"vrst{copy}") for copy in (0, 1))
    print(f"  {name}: clock {clock}, slow clear ramp from {slow[1][0]:.4f} ns")
    assert clock[1] - clock[0] == pytest.approx(light, abs=2e-5)
    assert slow[1][0] - clock[0] == pytest.approx(2 * light, abs=2e-5)
    assert crossings(fast, vdd / 2)[0] == pytest.approx(crossings(slow, vdd / 2)[0], abs=2e-5)

    # the run ends once the widest pulse is over and settled
    assert tran_stop(body) - 0.05 - slow[4][0] >= light - 2e-5
    assert 0.1 <= tran_stop(body) - last_time(body) <= 0.21


@pytest.mark.parametrize("name", CORNERS)
def test_pins_deck_timing(name):
    corner = load_corner(name)
    vdd = corner["vdd"]
    light = SETTLE[name]["light"]
    body = written(pins_deck, PLAIN, corner)
    found = windows(body)
    clock = crossings(source_points(body, "vclk0"), vdd / 2)
    data = crossings(source_points(body, "vd2"), vdd / 2)
    print(f"  {name}: clock {[round(t, 4) for t in clock]}, data {[round(t, 4) for t in data]}")
    assert clock[1] - clock[0] == pytest.approx(light, abs=2e-5)
    assert clock[2] - clock[1] == pytest.approx(light + LEAKAGE_SAMPLE, abs=2e-5)
    for edge in ("rise", "fall"):
        start, end = found[f"q_e_d_{edge}"]
        assert end - start == pytest.approx(DATA_WINDOW + ramp(PIN_SLEW) / 2, abs=2e-5)

    # each leakage sample begins once the clock's fall or the first change has settled
    fall = crossings(source_points(body, "vclk2"), vdd / 2)[1] - ramp(PIN_SLEW) / 2
    assert found["i_e_d_rise"][0] == pytest.approx(fall + light, abs=2e-5)
    assert found["i_e_d_fall"][0] >= found["q_e_d_rise"][1] - 2e-5
    assert 0.05 <= tran_stop(body) - last_time(body) <= 0.16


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


# active-low clear

RESET_CELL = "ilseq_dfrq_1"
RESET_SCHEMATIC = ROOT / "cells" / RESET_CELL / f"{RESET_CELL}.spice"
RESET_FUNCTION = ROOT / "cells" / RESET_CELL / "function.toml"
RESET = {"clock": "CLK", "data": "D", "output": "Q", "reset": "RESET_B", "window_check": True}


def source_points(body, source):
    """The PWL points of one voltage source line of a deck"""
    line = next(text for text in body.splitlines() if text.startswith(f"{source} "))
    return pwl_points(re.search(r"PWL\((.*)\)", line).group(1))


class FakeResetRun:
    """Answers a recovery and removal deck as a cell whose every copy behaves; values override by name"""

    def __init__(self, values=None):
        self.values = values or {}
        self.body = ""
        self.names = []

    def flop(self, cell, copy, clock, data, supply, reset=None):
        return f"x{copy} q{copy} {clock} {data} {reset} {supply} 0 {RESET_CELL}"

    def run(self, name, title, body, names, optional=()):
        self.body = body
        self.names = list(names) + list(optional)
        capturing = {int(key[1:]) for key in self.names if re.fullmatch(r"t\d+", key)}
        defaults = {"pre": 0.0, "t": 300e-12, "w": 0.05 * VDD, "peak": 0.01 * VDD,
                    "x1end": 0.95 * VDD}
        values = {}
        for key in self.names:
            kind, copy = re.fullmatch(r"([a-z]+\d?[a-z]*?)(\d+)", key).groups()
            if kind == "end":
                values[key] = VDD if int(copy) in capturing else 0.0
            else:
                values[key] = defaults[kind]
        values.update(self.values)
        return values


def test_load_cell_reads_the_clear():
    cell = load_cell(RESET_CELL)
    print(f"  {cell}")
    assert cell["reset"] == "RESET_B" and cell["window_check"] is True
    assert load_cell(CELL)["reset"] is None


@pytest.mark.parametrize("old, new, message", [
    ('clear = "!RESET_B"', 'clear = "RESET_B"', "clear must be an active-low input"),
    ('clear = "!RESET_B"', 'clear = "!CLEAR_B"', "clear must be an active-low input"),
    ('clear = "!RESET_B"', 'clear = "!Q"', "clear must be an active-low input"),
    ('clear = "!RESET_B"', 'clear = "!RESET_B"\npreset = "!RESET_B"', "no preset measurements"),
    ("data_slews = [0.0186, 0.51636, 1.263]", "data_slews = [0.0186, 0.51636, 1.263]\nwindow_check = 0",
     "window_check must be true or false"),
    ("reset_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.952, 1.263]", "",
     "needs reset_slews"),
    ("reset_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.952, 1.263]",
     "reset_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.952, 1.262]",
     "the last reset slew must be RESET_B's max_transition 1.263"),
    ("reset_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.952, 1.263]",
     "reset_slews = [0.0186, 0.0966, 0.174, 0.3294, 0.952, 0.6408, 1.263]",
     "reset_slews must be rising positive slews"),
], ids=["active high", "unknown pin", "output pin", "preset", "window check not a bool", "no reset slews",
        "reset slews short of max_transition", "reset slews out of order"])
def test_bad_clear_fails(tmp_path, old, new, message):
    text = RESET_FUNCTION.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {RESET_FUNCTION}"
    path = tmp_path / "function.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(CharacteriseError, match=message) as error:
        load_cell(RESET_CELL, path)
    print(f"  {error.value}")


def test_reset_slews_without_a_clear_fail(tmp_path):
    path = tmp_path / "function.toml"
    path.write_text(FUNCTION.read_text() + "reset_slews = [0.0186, 1.263]\n")
    with pytest.raises(CharacteriseError, match="has reset_slews but \\[ff\\] has no clear"):
        load_cell(CELL, path)


def test_flop_drives_the_clear_or_holds_it_off(tmp_path):
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), RESET_SCHEMATIC, RESET_CELL)
    driven = spice.flop(RESET, 3, "clk", "d3", "vdd", "rst3")
    held = spice.flop(RESET, 3, "clk", "d3", "vdd3")
    print(f"  {driven}\n  {held}")
    assert driven == "x3 q3 clk d3 rst3 vdd 0 ilseq_dfrq_1"
    assert held == "x3 q3 clk d3 vdd3 vdd3 0 ilseq_dfrq_1"
    with pytest.raises(CharacteriseError, match="port RESET_B of ilseq_dfrq_1 is not driven"):
        spice.flop({"clock": "CLK", "data": "D", "output": "Q"}, 3, "clk", "d3", "vdd")


def test_low_pulse_falls_and_rises_where_asked():
    slew = 0.0966
    points = pwl_points(low_pulse_pwl(VDD, [(2.0, 2.5)], slew, 5.0))
    print(f"  {points}")
    assert points[0] == (0.0, VDD) and points[-1] == (6.0, VDD)
    assert crossings(points, VDD / 2) == pytest.approx([2.0, 2.5], abs=2e-5)
    assert min(v for _, v in points) == 0.0

    # narrower than a ramp: a triangle whose trough lies 0.6 V less 7.2 V/ns * 0.025 ns
    triangle = pwl_points(low_pulse_pwl(VDD, [(2.0, 2.05)], 0.1, 5.0))
    assert crossings(triangle, VDD / 2) == pytest.approx([2.0, 2.05], abs=2e-5)
    assert min(v for _, v in triangle) == pytest.approx(0.42, abs=1e-5)


# clear arc

def clear_values():
    """Measures of a clear deck: 0.3 pC per window, 1 nA before it; the clock-high copies 5 ps faster"""
    values = {}
    count = len(LOADS)
    for k in range(2 * count):
        delay = 100 + 20 * (k % count) - (5 if k >= count else 0)
        values.update({f"pre{k}": 1.188, f"end{k}": 0.012, f"t{k}": delay * 1e-12,
                       f"s{k}": (30 + 10 * (k % count)) * 1e-12, f"q_e{k}": -0.3e-12, f"i_e{k}": -1e-9})
    return values


def test_clear_takes_the_slower_clock_state_in_both_orders():
    values = clear_values()
    count = len(LOADS)
    assert judge_clear(values, (9.5, 13.5), VDD, 0.0186)["cell_fall"][2] == pytest.approx(0.140)
    values["t9"], values["s9"] = 150e-12, 90e-12
    row = judge_clear(values, (9.5, 13.5), VDD, 0.0186)
    print(f"  {row['cell_fall']}")
    assert row["cell_fall"][2] == pytest.approx(0.150) and row["fall_transition"][2] == pytest.approx(0.090)
    assert row["cell_fall"][3] == pytest.approx(0.160)
    assert count == 7


def test_clear_row_in_ns_and_pj():
    row = judge_clear(clear_values(), (9.5, 13.5), VDD, 0.0186)
    print(f"  {row}")
    assert row["cell_fall"][0] == pytest.approx(0.100) and row["cell_fall"][6] == pytest.approx(0.220)
    assert row["fall_transition"][3] == pytest.approx(0.060)

    # 1.2 V * (0.3 pC - 1 nA * 4 ns), nothing taken off for the load as Q falls
    assert row["fall_energy"] == pytest.approx([1.2 * (0.3e-12 - 4e-18) * 1e12] * len(LOADS), abs=1e-12)
    assert sorted(row) == ["cell_fall", "fall_energy", "fall_transition"]


@pytest.mark.parametrize("key, level", [("pre2", 0.899), ("end5", 0.101), ("pre6", 0.5),
                                        ("end0", 0.899), ("end13", 0.101), ("pre8", 0.899)])
def test_clear_off_the_rail_fails(key, level):
    values = clear_values()
    values[key] = level * VDD
    with pytest.raises(CharacteriseError, match="clear slew 0.0186 ns, load .* pF, clock (low|high): Q went from") as error:
        judge_clear(values, (9.5, 13.5), VDD, 0.0186)
    print(f"  {error.value}")


def test_clear_at_the_rail_limits_passes():
    values = clear_values()
    values["pre2"] = 0.901 * VDD
    values["end5"] = 0.099 * VDD
    print(f"  {judge_clear(values, (9.5, 13.5), VDD, 0.0186)['cell_fall']}")


def test_clear_deck_reads_a_real_output(tmp_path, pdk_root):
    ngspice = fake_ngspice(tmp_path, "reset_clear_ngspice.txt")
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), RESET_SCHEMATIC, RESET_CELL, ngspice)
    row = clear_deck(spice, RESET, load_corner(CORNER), 0.0186)
    print(f"  cell_fall {row['cell_fall']}")
    assert row["cell_fall"][0] == pytest.approx(0.1399089) and row["cell_fall"][6] == pytest.approx(0.8054746)
    assert row["fall_transition"][6] == pytest.approx(0.8977373)
    deck = (tmp_path / "char" / "clear_0.0186" / "deck.sp").read_text()
    assert "x0 q0 clk d rst vdd0 0 ilseq_dfrq_1" in deck
    assert ".meas tran t0 trig v(rst) val=0.6 fall=1" in deck
    assert "targ v(q0) val=0.6 fall=1" in deck


@pytest.mark.parametrize("case, message", [("reset_garbled_ngspice.txt", "unparsed value in 's3 "),
                                           ("reset_short_ngspice.txt", "measurement t5, s5, q_e5")])
def test_clear_deck_with_a_bad_output_fails(tmp_path, pdk_root, case, message):
    ngspice = fake_ngspice(tmp_path, case)
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), RESET_SCHEMATIC, RESET_CELL, ngspice)
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        clear_deck(spice, RESET, load_corner(CORNER), 0.0186)
    print(f"  {error.value}")
    assert spice.measured == {}


def test_clear_deck_with_an_empty_output_fails(tmp_path, pdk_root):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), RESET_SCHEMATIC, RESET_CELL, str(script))
    with pytest.raises(CharacteriseError, match="measurement t0, s0") as error:
        clear_deck(spice, RESET, load_corner(CORNER), 0.0186)
    print(f"  {error.value}")


# recovery and removal

def test_releases_lead_for_recovery_and_lag_for_removal():
    run = FakeResetRun()
    offsets = {"recovery": [0.12, -0.05], "removal": [-0.1, 0.2]}
    reset_deck(run, RESET, {"vdd": VDD}, 0.0966, 0.0186, offsets, "signs")
    releases = [crossings(source_points(run.body, f"vrst{copy}"), VDD / 2) for copy in range(5)]
    second = crossings(source_points(run.body, "vclk"), VDD / 2)[2]
    print(f"  second edge {second} ns, releases {releases}")
    assert all(len(times) == 1 for times in releases)
    assert releases[1][0] == pytest.approx(second - 0.12, abs=2e-5)
    assert releases[2][0] == pytest.approx(second + 0.05, abs=2e-5)
    assert releases[3][0] == pytest.approx(second - 0.1, abs=2e-5)
    assert releases[4][0] == pytest.approx(second + 0.2, abs=2e-5)

    # the reference lets go long before, and every copy starts held clear
    assert releases[0][0] < second - D_QUIET
    assert all(source_points(run.body, f"vrst{copy}")[0] == (0.0, 0.0) for copy in range(5))
    assert {"t0", "t1", "t2", "w0", "w1", "w2", "peak3", "peak4", "x1end3", "x1end4"} <= set(run.names)
    assert not {"t3", "t4", "peak1", "w3"} & set(run.names)


def test_recovery_push_out_just_past_the_limit_fails():
    # 300 ps reference: 330.03 ps is 10.01% late, 329.97 ps 9.99%
    run = FakeResetRun({"t1": 330.03e-12, "t2": 329.97e-12})
    push_outs, references = reset_deck(run, RESET, {"vdd": VDD}, 0.0966, 0.0186,
                                       {"recovery": [0.1, 0.2]}, "limit")
    print(f"  {push_outs}, reference {references}")
    assert references == {"rise": pytest.approx(0.3)}
    assert push_outs["recovery"][0] == (0.1, pytest.approx(0.1001))
    assert push_outs["recovery"][1] == (0.2, pytest.approx(0.0999))
    search = Search("recovery")
    search.add_step(push_outs["recovery"])
    assert search.bracket() == (0.1, 0.2) and search.result() == 0.2


@pytest.mark.parametrize("values", [
    {"w1": (0.5 - WINDOW_MARGIN + 0.001) * VDD},
    {"end1": 0.899 * VDD},
    {"t1": None},
], ids=["x1 unresolved", "q short of the rail", "no capture"])
def test_recovery_copy_that_fails_to_capture(values):
    run = FakeResetRun(values)
    push_outs, _ = reset_deck(run, RESET, {"vdd": VDD}, 0.0966, 0.0186,
                              {"recovery": [0.1, 0.2]}, "capture")
    print(f"  {push_outs}")
    assert push_outs["recovery"][0] == (0.1, None)
    assert push_outs["recovery"][1] == (0.2, pytest.approx(0.0))


@pytest.mark.parametrize("values, blocked", [
    ({"peak1": 0.101 * VDD}, False), ({"peak1": 0.099 * VDD}, True),
    ({"end1": 0.101 * VDD}, False), ({"end1": 0.099 * VDD}, True),
    ({"x1end1": (0.5 + WINDOW_MARGIN - 0.001) * VDD}, False),
    ({"x1end1": (0.5 + WINDOW_MARGIN + 0.001) * VDD}, True),
], ids=["q glitch past", "q glitch inside", "q end past", "q end inside", "x1 past", "x1 inside"])
def test_removal_limits(values, blocked):
    run = FakeResetRun(values)
    push_outs, _ = reset_deck(run, RESET, {"vdd": VDD}, 0.0966, 0.0186,
                              {"removal": [0.15, 0.3]}, "removal")
    print(f"  {values}: {push_outs}")
    assert push_outs["removal"][0] == (0.15, 0.0 if blocked else None)
    assert push_outs["removal"][1] == (0.3, 0.0)


@pytest.mark.parametrize("values, message", [
    ({"end0": 0.0}, "the reference copy did not capture a one"),
    ({"w0": 0.5 * VDD}, "the reference copy did not capture a one"),
    ({"pre2": 0.101 * VDD}, "copy removal_0 was not held at Q=0 before the edge"),
    ({"pre1": VDD}, "copy recovery_0 was not held at Q=0 before the edge"),
])
def test_bad_reset_copy_fails(values, message):
    run = FakeResetRun(values)
    with pytest.raises(CharacteriseError, match=message) as error:
        reset_deck(run, RESET, {"vdd": VDD}, 0.0966, 0.0186,
                   {"recovery": [0.1], "removal": [0.2]}, "bad")
    print(f"  {error.value}")


def test_reset_deck_without_window_check_reads_no_x1():
    run = FakeResetRun()
    cell = dict(RESET, window_check=False)
    push_outs, _ = reset_deck(run, cell, {"vdd": VDD}, 0.0966, 0.0186,
                              {"recovery": [0.1], "removal": [0.2]}, "no window")
    print(f"  {run.names}")
    assert not [name for name in run.names if name.startswith(("w", "x1end"))]
    assert ".x1)" not in run.body
    assert push_outs == {"recovery": [(0.1, pytest.approx(0.0))], "removal": [(0.2, 0.0)]}


def test_removal_search_converges_on_a_blocking_edge():
    # a model cell: the capture is blocked from a release 123.4 ps after the edge
    def outcome(x):
        return 0.0 if x >= 0.1234 else None

    search = Search("removal")
    steps = run_search(search, outcome)
    print(f"  {len(steps)} steps, bracket {search.bracket()}")
    low, high = search.bracket()
    assert low < 0.1234 <= high and high - low <= STOP_WIDTH
    assert len(steps) <= MAX_STEPS and search.result() == high

    # the same points in the other order give the same bracket
    backward = Search("removal")
    backward.add_step([(x, outcome(x)) for step in steps for x in step][::-1])
    assert backward.bracket() == (low, high)


def test_overlapping_recovery_and_removal_fail():
    tables = {"recovery": [[0.05, -0.1], [0.3, 0.2]], "removal": [[-0.05, 0.1], [-0.3, -0.1989]]}
    check_release(tables, [0.0186, 1.263], [0.0186, 0.3])
    print("  sums down to -1 ps pass")
    tables["removal"][1][1] = -0.2011
    with pytest.raises(CharacteriseError, match=r"reset slew 1.263 ns, clock slew 0.3 ns: recovery"
                                                r" 200.0 ps and removal -201.1 ps overlap") as error:
        check_release(tables, [0.0186, 1.263], [0.0186, 0.3])
    print(f"  {error.value}")


# clear pulse width

def test_pulse_that_just_fails_to_clear():
    copies = [(0, 0.0186, 0.08), (0, 0.0186, 0.07), (1, 1.263, 0.3), (1, 1.263, 0.5)]
    values = {"one0": VDD, "one1": VDD, "one2": VDD, "one3": VDD,
              "zero0": 0.099 * VDD, "zero1": 0.101 * VDD, "zero2": 0.0, "zero3": 0.0,
              "x1end0": 0.95 * VDD, "x1end1": 0.95 * VDD,
              "x1end2": (0.5 + WINDOW_MARGIN - 0.001) * VDD, "x1end3": 0.95 * VDD}
    cleared = judge_reset_pulses(values, copies, 2, VDD, True, "pulse")
    print(f"  {cleared}")
    assert cleared == [[(0.08, True), (0.07, False)], [(0.3, False), (0.5, True)]]

    # the narrowest clearing width, whatever order the trials came in
    assert narrowest_stored(cleared[0], "fast", "clear") == (0.08, 0.07)
    assert narrowest_stored(cleared[0][::-1], "fast", "clear") == (0.08, 0.07)
    assert narrowest_stored(cleared[1], "slow", "clear") == (0.5, 0.3)
    assert narrowest_stored(cleared[1][::-1], "slow", "clear") == (0.5, 0.3)

    # without the window check X1 is not read
    del values["x1end2"]
    assert judge_reset_pulses(values, copies, 2, VDD, False, "pulse")[1] == [(0.3, True), (0.5, True)]


def test_pulse_without_a_stored_one_fails():
    values = {"one0": 0.899 * VDD, "zero0": 0.0, "x1end0": VDD}
    with pytest.raises(CharacteriseError,
                       match=r"copy 0 \(slew 0.0186 ns, 0.0800 ns\) did not hold a one") as error:
        judge_reset_pulses(values, [(0, 0.0186, 0.08)], 1, VDD, True, "pulse")
    print(f"  {error.value}")


def test_no_pulse_clearing_fails():
    with pytest.raises(CharacteriseError,
                       match=r"even the widest pulse tried \(3.3 ns\) did not clear") as error:
        narrowest_stored([(0.5, True), (3.3, False)], "reset_pulse slew 1.263", "clear")
    print(f"  {error.value}")


class FakePulseRun:
    """Answers clear pulse decks as a cell needing a width that grows with the slew"""

    def __init__(self, needed):
        self.needed = needed
        self.count = 0

    def flop(self, cell, copy, clock, data, supply, reset=None):
        return f"x{copy} q{copy} {clock} {data} {reset} {supply} 0 {RESET_CELL}"

    def run(self, name, title, body, names, optional=()):
        self.count += 1
        values = {}
        for line in body.splitlines():
            match = re.match(r"vrst(\d+) ", line)
            if not match:
                continue
            copy = match.group(1)
            points = source_points(body, f"vrst{copy}")
            fall, rise = crossings(points, VDD / 2)
            steepest = max(abs(v1 - v0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
            slew = min(self.needed, key=lambda s: abs(s - 0.6 * VDD / steepest))
            cleared = rise - fall >= self.needed[slew]
            values.update({f"one{copy}": VDD, f"zero{copy}": 0.0 if cleared else VDD,
                           f"x1end{copy}": VDD if cleared else 0.0})
        return values


def test_pulse_search_lands_just_above_the_needed_width():
    needed = {0.0186: 0.0712, 0.51636: 0.4321, 1.263: 2.5}
    run = FakePulseRun(needed)
    widths, trials = reset_pulse_search(run, RESET, {"vdd": VDD}, list(needed))
    print(f"  {widths} after {run.count} runs")
    assert run.count == PULSE_STEPS
    for width, (slew, least), tried in zip(widths, needed.items(), trials):
        failing = max(w for w, good in tried if not good)
        assert least <= width and failing < least
        # the second step's spacing: a ninth of the first bracket
        assert width - failing <= (1.2 + ramp(slew)) / 9


# leakage

class FakeLeakageRun:
    """Answers both leakage runs with each state held and 100 nA drawn from every supply"""

    def __init__(self, states):
        self.states = states
        self.netlist = RESET_SCHEMATIC
        self.cell = RESET_CELL
        self.ports = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
        self.bodies = []

    def flop(self, cell, copy, clock, data, supply, reset=None, enable=None):
        return f"x{copy} q{copy} {clock} {data} {reset} {supply} 0 {RESET_CELL}"

    def run(self, name, title, body, names, optional=()):
        self.bodies.append(body)
        values = {}
        for key in names:
            copy = int(re.search(r"(\d+)(_\d+)?$", key).group(1))
            q = self.states[copy][2]
            if key.startswith(("q", "level")):
                values[key] = VDD * q
            elif key.startswith("n"):
                values[key] = 0.6
            elif key.startswith("leak"):
                values[key] = -100e-9
            else:
                values[key] = 0.0
        return values


def test_leakage_states_name_the_clear():
    states = [(clk, d, q, 1) for q in (0, 1) for clk in (0, 1) for d in (0, 1)]
    states += [(clk, d, 0, 0) for clk in (0, 1) for d in (0, 1)]
    run = FakeLeakageRun(states)
    result = leakage_deck(run, RESET, {"vdd": VDD})
    whens = [entry["when"] for entry in result]
    print(f"  {len(result)} states, first {whens[0]}, last {whens[-1]}")
    assert len(result) == 12
    assert all(list(when) == ["CLK", "D", "RESET_B", "Q"] for when in whens)
    assert {(w["CLK"], w["D"], w["Q"], w["RESET_B"]) for w in whens} == set(states)
    assert result[0]["supply_power"] == pytest.approx(120000.0)
    capture, operating = run.bodies
    assert "vrst11 rst11 0 0" in capture and "vrst0 rst0 0 1.2" in capture
    assert "+ 1.2 * i(vrst0)" in operating and "+ 0 * i(vrst11)" in operating


# the kit's own reset flip-flop against its Liberty

KIT_CELL = "sg13g2_dfrbpq_1"
KIT_DATABASE = ROOT / "char" / CORNER / f"{KIT_CELL}.json"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
KIT_SHARE = 0.15
KIT_TIME = 0.04


def kit_table(pin, timing_type, related, kind):
    """Index and values of one table of a kit pin's timing group"""
    groups = [group for group in pin.children("timing")
              if group.attribute("timing_type") == timing_type
              and group.attribute("related_pin") == related]
    assert len(groups) == 1, f"{pin.name}: {len(groups)} {timing_type} groups related to {related}"
    tables = groups[0].children(kind)
    assert len(tables) == 1, f"{pin.name} {timing_type}: {len(tables)} {kind} tables"
    found = {name: args for name, args, _ in tables[0].complex_attributes}
    index_1 = [float(v) for v in found["index_1"][0].split(",")]
    values = [[float(v) for v in row.split(",")] for row in found["values"]]
    return index_1, values


def agrees(ours, kit):
    return abs(ours - kit) <= max(KIT_SHARE * abs(kit), KIT_TIME)


def capture_bracket(point):
    """The latest lead with no capture and the earliest with one, from a recovery search"""
    tried = [(entry["offset"], entry["push_out"]) for entry in point["history"]
             if entry["search"] == "recovery"]
    lost = [offset for offset, push_out in tried if push_out is None]
    captured = [offset for offset, push_out in tried if push_out is not None]
    assert lost and captured, f"the recovery search never straddled the capture: {tried}"
    return max(lost), min(offset for offset in captured if offset > max(lost))


def test_kit_reset_cell_against_its_liberty(pdk_root):
    liberty = pdk_root / KIT_LIBERTY
    assert liberty.is_file(), f"{liberty} not found"
    kit = only_cell(read_liberty(liberty), KIT_CELL)

    # our figures of the extracted kit cell, kept in the database by make characterise
    data = chardb.load(KIT_DATABASE)
    print(f"  {KIT_DATABASE.relative_to(ROOT)}: {data['runs']} ngspice runs")
    reset = data["reset"]
    q, reset_pin = kit_pin(kit, "Q"), kit_pin(kit, "RESET_B")

    # clear delay and slew over the loads at the sharpest RESET_B
    for kind in ("cell_fall", "fall_transition"):
        index_1, table = kit_table(q, "clear", "RESET_B", kind)
        assert index_1[0] == reset["slews"][0] == 0.0186
        print(f"  {kind}: ours {[round(v, 4) for v in reset['clear'][kind][0]]}")
        print(f"  {kind}: kit  {table[0]}")
        for ours, theirs in zip(reset["clear"][kind][0], table[0]):
            assert agrees(ours, theirs), f"{kind} {ours:.4f} ns against the kit's {theirs:.4f} ns"

    # removal at both RESET_B slews, with the kit's sign
    index_1, removal = kit_table(reset_pin, "removal_rising", "CLK", "rise_constraint")
    for j, slew in enumerate(data["data_slews"]):
        row = index_1.index(slew)
        ours, theirs = reset["removal"][j][0], removal[row][0]
        print(f"  removal at {slew:g} ns: ours {ours:.4f} ns, kit {theirs:.4f} ns")
        assert agrees(ours, theirs)
        assert not agrees(-ours, theirs) and abs(-ours - theirs) > 2 * KIT_TIME

    # The kit's recovery is the latest release that still captures, whatever the
    # push-out; ours also holds the push-out to 10%, so it can only lie earlier.
    index_1, recovery = kit_table(reset_pin, "recovery_rising", "CLK", "rise_constraint")
    for j, slew in enumerate(data["data_slews"]):
        theirs = recovery[index_1.index(slew)][0]
        ours = reset["recovery"][j][0]
        point = next(p for p in reset["points"] if p["data_slew"] == slew)
        lost, captured = capture_bracket(point)
        print(f"  recovery at {slew:g} ns: ours {ours:.4f} ns (10% push-out), capture lost at"
              f" {lost:.4f} and made at {captured:.4f} ns, kit {theirs:.4f} ns")
        assert lost - KIT_TIME <= theirs <= captured + KIT_TIME
        assert ours >= theirs - KIT_TIME
        assert abs(-theirs - captured) > 2 * KIT_TIME

    # narrowest clearing low pulse at the sharpest RESET_B
    index_1, widths = kit_table(reset_pin, "min_pulse_width", "RESET_B", "fall_constraint")
    ours, theirs = reset["min_pulse_width"][0], widths[0][index_1.index(0.0186)]
    print(f"  RESET_B low pulse: ours {ours:.4f} ns, kit {theirs:.4f} ns")
    assert agrees(ours, theirs)


def only_cell(library, name):
    cells = [group for group in library.children("cell") if group.name == name]
    assert len(cells) == 1, f"{len(cells)} cells {name} in the kit's Liberty"
    return cells[0]


def kit_pin(cell, name):
    pins = [group for group in cell.children("pin") if group.name == name]
    assert len(pins) == 1, f"{cell.name}: {len(pins)} pins {name}"
    return pins[0]


# enable

ENABLE_CELL = "ilseq_edfq_1"
ENABLE_SCHEMATIC = ROOT / "cells" / ENABLE_CELL / f"{ENABLE_CELL}.spice"
ENABLE_FUNCTION = ROOT / "cells" / ENABLE_CELL / "function.toml"
ENABLE = {"clock": "CLK", "data": "D", "output": "Q", "reset": None, "enable": "EN", "window_check": True}


def enable_table(tmp_path, next_state):
    text = ENABLE_FUNCTION.read_text()
    old = 'next_state = "(D&EN)|(IQ&!EN)"'
    assert text.count(old) == 1, f"{old!r} is not once in {ENABLE_FUNCTION}"
    path = tmp_path / "function.toml"
    path.write_text(text.replace(old, f"next_state = {next_state}"))
    return path


def test_load_cell_reads_the_enable_from_next_state(tmp_path):
    cell = load_cell(ENABLE_CELL)
    print(f"  {cell}")
    assert (cell["data"], cell["enable"], cell["reset"]) == ("D", "EN", None)
    assert load_cell(CELL)["enable"] is None and load_cell(RESET_CELL)["enable"] is None

    # any spelling of the same function names the same pins
    for text in ('"(EN&D)|(!EN&IQ)"', '"(EN*D)+(!EN*IQ)"', '"(IQ&!EN)|(D&EN)"', "\"(D EN)+(IQ EN')\""):
        cell = load_cell(ENABLE_CELL, enable_table(tmp_path, text))
        print(f"  {text}: data {cell['data']}, enable {cell['enable']}")
        assert (cell["data"], cell["enable"]) == ("D", "EN")


@pytest.mark.parametrize("text", [
    '"(D&!EN)|(IQ&EN)"', '"(D&EN)|(IQ&EN)"', '"(D&EX)|(IQ&!EX)"', '"(D&EN|(IQ&!EN)"', '"(D&Q)|(IQ&!Q)"',
    '"(D&CLK)|(IQ&!CLK)"', '"(D&EN)|(D&!EN)"', '"(D&EN)|(IQ&!EN&CLK)"', '"D&EN"', '"IQ"', "1", '""',
], ids=["active-low enable", "not a mux", "unknown pin", "garbled", "output as enable",
        "clock as enable", "no state", "extra input", "and", "state alone", "not a string", "empty"])
def test_bad_enable_fails(tmp_path, text):
    with pytest.raises(CharacteriseError, match="next_state must be one input or an active-high enable"
                                                r" such as \"\(D&EN\)\|\(IQ&!EN\)\"") as error:
        load_cell(ENABLE_CELL, enable_table(tmp_path, text))
    print(f"  {error.value}")


def test_missing_next_state_fails(tmp_path):
    path = tmp_path / "function.toml"
    path.write_text(ENABLE_FUNCTION.read_text().replace('next_state = "(D&EN)|(IQ&!EN)"\n', ""))
    with pytest.raises(CharacteriseError, match="takes a D flip-flop with one output") as error:
        load_cell(ENABLE_CELL, path)
    print(f"  {error.value}")


def test_flop_drives_the_enable_or_holds_it_on(tmp_path):
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), ENABLE_SCHEMATIC, ENABLE_CELL)
    driven = spice.flop(ENABLE, 2, "clk", "d2", "vdd", enable="en2")
    held = spice.flop(ENABLE, 2, "clk", "d2", "vdd2")
    print(f"  {driven}\n  {held}")
    assert driven == "x2 q2 clk d2 en2 vdd 0 ilseq_edfq_1"
    assert held == "x2 q2 clk d2 vdd2 vdd2 0 ilseq_edfq_1"
    with pytest.raises(CharacteriseError, match="port EN of ilseq_edfq_1 is not driven"):
        spice.flop({"clock": "CLK", "data": "D", "output": "Q"}, 2, "clk", "d2", "vdd")


class FakeEnableRun:
    """Answers an enable deck as a cell whose every copy behaves; values override by name"""

    def __init__(self, values=None, vdd=VDD):
        self.values = values or {}
        self.vdd = vdd
        self.body = ""
        self.names = []

    def flop(self, cell, copy, clock, data, supply, reset=None, enable=None):
        return f"x{copy} q{copy} {clock} {data} {enable or supply} {supply} 0 {ENABLE_CELL}"

    def run(self, name, title, body, names, optional=()):
        self.body = body
        self.names = list(names) + list(optional)
        found = re.findall(r"^x(\d+) q\d+ \S+ dq(\d)", body, re.MULTILINE)
        stored = {int(copy): int(level) for copy, level in found}
        capturing = {int(key[1:]) for key in self.names if re.fullmatch(r"t\d+", key)}
        values = {}
        for key in self.names:
            kind, copy = re.fullmatch(r"([a-z]+)(\d+)", key).groups()
            level = stored[int(copy)]
            final = 1 - level if int(copy) in capturing else level
            values[key] = {"pre": level, "end": final, "t": 300e-12 / self.vdd,
                           "far": 0.98 if level else 0.02, "w": 0.05 if final else 0.95}[kind] * self.vdd
        values.update(self.values)
        return values


def enable_outcomes(values, offsets, cell=ENABLE):
    run = FakeEnableRun(values)
    push_outs, references = enable_deck(run, cell, {"vdd": VDD}, 0.0966, 0.0186, offsets, "enable")
    print(f"  {push_outs}, references {references}")
    return push_outs, references, run


@pytest.mark.parametrize("search, far, kept", [
    ("setup_fall_0", 0.099, True), ("setup_fall_0", 0.101, False),
    ("hold_rise_0", 0.099, True), ("hold_rise_0", 0.101, False),
    ("setup_fall_1", 0.901, True), ("setup_fall_1", 0.899, False),
    ("hold_rise_1", 0.901, True), ("hold_rise_1", 0.899, False),
])
def test_keep_excursion_just_past_the_limit_fails(search, far, kept):
    # copies 0 and 1 are the references, 2 and 3 the offsets
    push_outs, _, run = enable_outcomes({"far2": far * VDD}, {search: [0.2, 0.3]})
    assert KEEP_EXCURSION == 0.1
    assert push_outs[search] == [(0.2, 0.0 if kept else None), (0.3, 0.0)]
    assert {"far2", "far3", "w2", "w3"} <= set(run.names) and not {"t2", "t3"} & set(run.names)


@pytest.mark.parametrize("stored, x1, kept", [
    (0, 0.5 + WINDOW_MARGIN + 0.001, True), (0, 0.5 + WINDOW_MARGIN - 0.001, False),
    (1, 0.5 - WINDOW_MARGIN - 0.001, True), (1, 0.5 - WINDOW_MARGIN + 0.001, False),
])
def test_keep_with_x1_near_threshold_fails(stored, x1, kept):
    push_outs, _, _ = enable_outcomes({"w2": x1 * VDD}, {f"setup_fall_{stored}": [0.2]})
    assert push_outs[f"setup_fall_{stored}"] == [(0.2, 0.0 if kept else None)]


@pytest.mark.parametrize("search", ["setup_rise_0", "setup_rise_1", "hold_fall_0", "hold_fall_1"])
def test_enable_push_out_just_past_the_limit_fails(search):
    # 300 ps references: 330.03 ps is 10.01% late, 329.97 ps 9.99%
    push_outs, references, _ = enable_outcomes({"t2": 330.03e-12, "t3": 329.97e-12}, {search: [0.1, 0.2]})
    assert references == {"rise": pytest.approx(0.3), "fall": pytest.approx(0.3)}
    assert push_outs[search][0] == (0.1, pytest.approx(0.1001))
    assert push_outs[search][1] == (0.2, pytest.approx(0.0999))
    found = Search(search)
    found.add_step(push_outs[search])
    assert found.bracket() == (0.1, 0.2) and found.result() == 0.2


def test_enable_push_out_takes_the_reference_of_its_own_edge():
    push_outs, _, _ = enable_outcomes({"t0": 250e-12, "t1": 200e-12, "t2": 250e-12, "t3": 250e-12},
                                      {"setup_rise_0": [0.1], "setup_rise_1": [0.1]})
    assert push_outs["setup_rise_0"] == [(0.1, pytest.approx(0.0))]
    assert push_outs["setup_rise_1"] == [(0.1, pytest.approx(0.25))]


@pytest.mark.parametrize("values", [
    {"w2": (0.5 - WINDOW_MARGIN + 0.001) * VDD},
    {"end2": 0.899 * VDD},
    {"t2": None},
], ids=["x1 unresolved", "q short of the rail", "no capture"])
def test_enable_copy_that_fails_to_capture(values):
    push_outs, _, _ = enable_outcomes(values, {"setup_rise_0": [0.1, 0.2]})
    assert push_outs["setup_rise_0"] == [(0.1, None), (0.2, pytest.approx(0.0))]


@pytest.mark.parametrize("values, message", [
    ({"end0": 0.0}, "the reference copy reference_rise did not capture"),
    ({"w1": 0.5 * VDD}, "the reference copy reference_fall did not capture"),
    ({"pre2": 0.101 * VDD}, "copy setup_fall_0_0 did not store Q=0 before the edge"),
    ({"pre3": 0.899 * VDD}, "copy hold_fall_1_0 did not store Q=1 before the edge"),
])
def test_bad_enable_copy_fails(values, message):
    with pytest.raises(CharacteriseError, match=message) as error:
        enable_outcomes(values, {"setup_fall_0": [0.2], "hold_fall_1": [0.2]})
    print(f"  {error.value}")


def test_enable_deck_without_window_check_reads_no_x1():
    cell = dict(ENABLE, window_check=False)
    push_outs, _, run = enable_outcomes({}, {"setup_fall_1": [0.2], "hold_fall_0": [0.2]}, cell)
    assert not [name for name in run.names if name.startswith("w")]
    assert ".x1)" not in run.body
    assert push_outs == {"setup_fall_1": [(0.2, 0.0)], "hold_fall_0": [(0.2, pytest.approx(0.0))]}


@pytest.mark.parametrize("name", CORNERS)
def test_enable_changes_lead_and_lag_where_asked(name):
    corner = load_corner(name)
    vdd = corner["vdd"]
    run = FakeEnableRun(vdd=vdd)
    offsets = {search: list(FIRST_SCAN) for search in ENABLE_SEARCHES}
    enable_deck(run, ENABLE, corner, 0.3, 1.263, offsets, "timing")
    body = run.body
    clock = crossings(source_points(body, "vclk"), vdd / 2)
    first, second = clock[0], clock[2]
    enable_ramp = ramp(1.263)
    print(f"  {name}: edges {first:.4f} and {second:.4f} ns, stop {tran_stop(body)} ns")

    # D goes to the other level once, after the first capture, and is still at the edge
    for level in (0, 1):
        data = source_points(body, f"vd{level}")
        assert data[0] == (0.0, level * vdd) and data[-1][1] == (1 - level) * vdd
        assert crossings(data, vdd / 2) == pytest.approx([first + D_SETTLE + ramp(PIN_SLEW) / 2], abs=2e-5)
        assert second - ramp(0.3) / 2 - data[2][0] >= D_QUIET - 2e-5

    # the references hold EN high, every other copy drives it
    assert "ven0 " not in body and "ven1 " not in body
    copy = 2
    for search, (before, after, stored, kind) in ENABLE_SEARCHES.items():
        for offset in FIRST_SCAN:
            points = source_points(body, f"ven{copy}")
            times = crossings(points, vdd / 2)
            edge = second - offset if search.startswith("setup") else second + offset
            assert points[0] == (0.0, vdd) and points[-1][1] == after * vdd
            assert times[-1] == pytest.approx(edge, abs=2e-5)
            if before == 0:
                # EN falls first and its ramp is over before the change under test begins
                assert len(times) == 2
                assert times[0] == pytest.approx(first + D_SETTLE + enable_ramp / 2, abs=2e-5)
                assert points[3][0] - points[2][0] >= PWL_GAP - 2e-5
            else:
                assert len(times) == 1
            assert f"dq{stored} en{copy} " in body
            assert (f".meas tran far{copy} " in body) == (kind == "keep")
            assert (f".meas tran t{copy} " in body) == (kind == "capture")
            copy += 1
    assert 0.1 <= tran_stop(body) - last_time(body) <= 0.21


def test_worst_tables_in_both_orders():
    first, second = [[0.1, -0.2], [0.3, 0.05]], [[0.12, -0.25], [0.29, 0.05]]
    tables = {f"{name}_{level}": table for name in ENABLE_TABLES for level, table in ((0, first), (1, second))}
    swapped = {f"{name}_{level}": table for name in ENABLE_TABLES for level, table in ((0, second), (1, first))}
    worst = worst_tables(tables)
    print(f"  {worst['setup_rise']}")
    assert worst["setup_rise"] == [[0.12, -0.2], [0.3, 0.05]]
    assert worst_tables(swapped) == worst
    assert sorted(worst) == sorted(ENABLE_TABLES)


def test_worst_tables_without_a_level_fail():
    tables = {f"{name}_0": [[0.1]] for name in ENABLE_TABLES}
    with pytest.raises(KeyError, match="setup_rise_1"):
        worst_tables(tables)


def test_enable_deck_reads_a_real_output(tmp_path, pdk_root):
    ngspice = fake_ngspice(tmp_path, "enable_ngspice.txt")
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), ENABLE_SCHEMATIC, ENABLE_CELL, ngspice)
    cell = load_cell(ENABLE_CELL)
    push_outs, references = enable_deck(spice, cell, load_corner(CORNER), 0.0966, 0.0186,
                                        {"setup_fall_1": [0.2], "hold_fall_0": [0.25]}, "real")
    print(f"  {push_outs}, references {references}")
    assert references == {"rise": pytest.approx(0.3178912), "fall": pytest.approx(0.2927523)}
    assert push_outs["setup_fall_1"] == [(0.2, 0.0)]
    assert push_outs["hold_fall_0"] == [(0.25, pytest.approx(0.3170555 / 0.3178912 - 1))]
    deck = (tmp_path / "char" / "real" / "deck.sp").read_text()
    assert "x2 q2 clk dq1 en2 vdd 0 ilseq_edfq_1" in deck and "x0 q0 clk dq0 vdd vdd 0 ilseq_edfq_1" in deck
    assert ".meas tran far2 min v(q2)" in deck


@pytest.mark.parametrize("case, message", [("enable_garbled_ngspice.txt", "unparsed value in 'far2 "),
                                           ("enable_short_ngspice.txt", "measurement far2, w2 missing")])
def test_enable_deck_with_a_bad_output_fails(tmp_path, pdk_root, case, message):
    ngspice = fake_ngspice(tmp_path, case)
    spice = Ngspice(tmp_path / "char", load_corner(CORNER), ENABLE_SCHEMATIC, ENABLE_CELL, ngspice)
    with pytest.raises(CharacteriseError, match=re.escape(message)) as error:
        enable_deck(spice, load_cell(ENABLE_CELL), load_corner(CORNER), 0.0966, 0.0186,
                    {"setup_fall_1": [0.2], "hold_fall_0": [0.25]}, "bad")
    print(f"  {error.value}")
    assert spice.measured == {}


def test_leakage_states_name_the_enable():
    states = [(clk, d, q, 1, en) for q in (0, 1) for clk in (0, 1) for d in (0, 1) for en in (1, 0)]
    run = FakeLeakageRun(states)
    run.netlist, run.cell, run.ports = ENABLE_SCHEMATIC, ENABLE_CELL, ["Q", "CLK", "D", "EN", "VDD", "VSS"]
    result = leakage_deck(run, ENABLE, {"vdd": VDD})
    whens = [entry["when"] for entry in result]
    print(f"  {len(result)} states, first {whens[0]}, last {whens[-1]}")
    assert len(result) == 16
    assert all(list(when) == ["CLK", "D", "EN", "Q"] for when in whens)
    assert {(w["CLK"], w["D"], w["Q"], 1, w["EN"]) for w in whens} == set(states)
    capture, operating = run.bodies

    # EN is high at the capture and takes its level with D once the clock has settled
    change = DECK_START + ramp(PIN_SLEW) / 2 + 2 * settling({"vdd": VDD})["light"]
    for copy, (clk, d, q, _, en) in enumerate(states):
        enable = source_points(capture, f"ven{copy}")
        assert enable[0] == (0.0, VDD) and enable[-1][1] == en * VDD
        assert crossings(enable, VDD / 2) == ([] if en else [pytest.approx(change, abs=2e-5)])
    assert "ven0 en0 0 1.2" in operating and "ven1 en1 0 0" in operating
    assert "+ 1.2 * i(ven0)" in operating and "+ 0 * i(ven1)" in operating
    assert "vrst" not in capture


class FakePinsRun:
    """Answers a pins deck: 2.4 fC through every input per edge, 0.5 pC per energy window, still Q"""

    def __init__(self):
        self.body = ""

    def flop(self, cell, copy, clock, data, supply, reset=None, enable=None):
        return f"x{copy} q{copy} {clock} {data} {enable or supply} {supply} 0 {ENABLE_CELL}"

    def run(self, name, title, body, names, optional=()):
        self.body = body
        values = {}
        for key in names:
            if key.startswith("c_"):
                values[key] = -2.4e-15 if "_rise_" in key else 2.4e-15
            elif key.startswith("q_"):
                values[key] = -0.5e-12
            elif key.startswith("i_"):
                values[key] = 0.0
            else:
                values[key] = VDD if key == "end1" else 0.0
        return values


def test_pins_deck_measures_the_enable_as_the_data_pin():
    run = FakePinsRun()
    result = pins_deck(run, ENABLE, {"vdd": VDD})
    print(f"  enable {result['enable']}, energy {result['enable_energy']}")
    assert result["enable"] == {edge: [pytest.approx(0.002)] * 2 for edge in ("rise", "fall")}
    assert result["enable_energy"] == {"rise": pytest.approx(0.6), "fall": pytest.approx(0.6)}
    assert result["data_energy"] == result["enable_energy"]

    # copies 4 and 5 move EN over a stored zero with D low, the clock low and then high
    for copy in (4, 5):
        assert f"vd{copy} d{copy} 0 0" in run.body and f"x{copy} q{copy} clk{copy} d{copy} en{copy} " in run.body
        points = source_points(run.body, f"ven{copy}")
        assert points[0] == (0.0, VDD) and len(crossings(points, VDD / 2)) == 2
    assert "ven3 " not in run.body and "x3 q3 clk3 d3 vdd3 vdd3" in run.body
    assert windows(run.body)["q_e_en_fall"][1] <= windows(run.body)["i_e_en_rise"][0] + 2e-5
