"""Block figure of merit tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ilseq import cli, merit
from ilseq.liberty_reader import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SDC = CASES / "merit_block.sdc"
LIBERTY = ROOT / "lib" / merit.CORNER / "ilseq_dfq_1.lib"
TOLERANCE_PS = 1.0

SMALL = CASES / "merit_small.lib"


def small_liberty(folder, hold_rise=0.03, hold_fall=0.05, cell_rise=0.3, cell_fall=0.35,
                  cell="small_dff", name="small.lib"):
    path = Path(folder) / name
    text = SMALL.read_text()
    for word, value in (("HOLD_RISE", hold_rise), ("HOLD_FALL", hold_fall),
                        ("CELL_RISE", cell_rise), ("CELL_FALL", cell_fall), ("CELL", cell)):
        text = text.replace(word, str(value))
    path.write_text(text)
    return path


# slacks

@pytest.mark.parametrize("hold, delay", [
    ({"rise": 30.0, "fall": 50.0}, {"rise": 300.0, "fall": 350.0}),
    ({"rise": 50.0, "fall": 30.0}, {"rise": 350.0, "fall": 300.0}),
])
def test_the_larger_edge_is_taken(hold, delay):
    slacks = merit.block_slacks(hold, delay)
    print(f"hold {hold}, clock to Q {delay}: {slacks}")
    assert slacks.input_hold_ps == pytest.approx(50.0)
    assert slacks.output_setup_ps == pytest.approx(450.0)


@pytest.mark.parametrize("hold, sign", [(100.5, -1), (99.5, 1)])
def test_hold_near_the_input_delay(hold, sign):
    slacks = merit.block_slacks({"rise": hold, "fall": 0.0}, {"rise": 300.0, "fall": 300.0})
    print(f"hold {hold} ps: input hold slack {slacks.input_hold_ps:.2f} ps")
    assert slacks.input_hold_ps * sign > 0


def test_missing_or_unparsed_figures_fail():
    with pytest.raises(merit.MeritError, match="no fall"):
        merit.block_slacks({"rise": 30.0}, {"rise": 300.0, "fall": 300.0})
    with pytest.raises(merit.MeritError, match="not a number"):
        merit.block_slacks({"rise": 30.0, "fall": float("nan")}, {"rise": 300.0, "fall": 300.0})


# Liberty

@pytest.mark.parametrize("hold_rise, hold_fall, cell_rise, cell_fall", [
    (0.03, 0.05, 0.3, 0.35),
    (0.05, 0.03, 0.35, 0.3),
])
def test_liberty_edges_in_either_order(tmp_path, hold_rise, hold_fall, cell_rise, cell_fall):
    path = small_liberty(tmp_path, hold_rise, hold_fall, cell_rise, cell_fall)
    slacks = merit.liberty_slacks(path, "small_dff")
    print(f"hold {hold_rise} / {hold_fall} ns, clock to Q {cell_rise} / {cell_fall} ns: {slacks}")
    assert slacks.input_hold_ps == pytest.approx(50.0)
    assert slacks.output_setup_ps == pytest.approx(450.0)


def test_missing_liberty_cell_and_table_fail(tmp_path):
    print("missing Liberty, cell and tables")
    with pytest.raises(merit.MeritError, match="not found"):
        merit.liberty_slacks(tmp_path / "none.lib", "small_dff")
    path = small_liberty(tmp_path)
    with pytest.raises(LibertyError, match="0 cells other_dff"):
        merit.liberty_slacks(path, "other_dff")
    path.write_text(path.read_text().replace('fall_constraint (scalar) { values ("0.05"); }', ""))
    with pytest.raises(LibertyError, match="no fall_constraint"):
        merit.liberty_slacks(path, "small_dff")
    path = small_liberty(tmp_path)
    path.write_text(path.read_text().replace("rising_edge", "falling_edge"))
    with pytest.raises(LibertyError, match="0 rising_edge"):
        merit.liberty_slacks(path, "small_dff")


@pytest.mark.parametrize("old, new, message", [
    ('"0.35"', '"0.3.5"', "unreadable number"),
    ("cell (small_dff) {", "cell (small_dff)", "no open group"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = small_liberty(tmp_path)
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(LibertyError, match=message):
        merit.liberty_slacks(path, "small_dff")


def test_command_fails_with_a_message(tmp_path, capsys):
    path = str(small_liberty(tmp_path))
    none = str(tmp_path / "none.lib")
    for arguments, message in (([none, "small_dff", "--kit-liberty", path], "not found"),
                               ([path, "other_dff", "--kit-liberty", path], "0 cells other_dff"),
                               ([path, "small_dff", "--kit-liberty", path], "0 cells sg13g2_dfrbpq_1"),
                               ([path, "small_dff", "--kit-liberty", none], "not found")):
        code = cli.main(["merit", *arguments])
        captured = capsys.readouterr()
        print(f"ilseq merit {' '.join(arguments)}: exit {code}, {captured.err.strip()}")
        assert code != 0 and message in captured.err
        assert "slack" not in captured.out


def test_command_prints_both_cells(capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    code = cli.main(["merit", str(LIBERTY), "ilseq_dfq_1"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "ilseq_dfq_1" in out and merit.KIT_CELL in out
    rows = [line for line in out.splitlines() if "slack" in line]
    assert len(rows) == 2 and all(len(re.findall(r"-?\d+\.\d", row)) == 2 for row in rows)


# OpenSTA

def sdc_constants():
    """Numbers of the committed SDC by merit's constant names"""
    text = SDC.read_text()
    patterns = {"CLOCK_PERIOD_NS": r"create_clock .*-period (\S+)",
                "CLOCK_SLEW_NS": r"set_clock_transition (\S+)",
                "INPUT_DELAY_MIN_NS": r"set_input_delay .*-min (\S+)",
                "INPUT_TRANSITION_NS": r"set_input_transition (\S+)",
                "OUTPUT_DELAY_NS": r"set_output_delay .* (\S+) \[get_ports q\]",
                "OUTPUT_LOAD_PF": r"set_load (\S+)"}
    found = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text)
        assert match, f"{SDC} has no {name}"
        found[name] = float(match.group(1))
    return found


def test_sdc_holds_the_block_case():
    for name, number in sdc_constants().items():
        print(f"{name}: SDC {number}, merit {getattr(merit, name)}")
        assert number == getattr(merit, name)


def opensta_slacks(folder, liberty, cell):
    """Min-path slack from d and max-path slack to q of the cell's block (ps)"""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = Path(folder) / f"{cell}.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {CASES / f'merit_{cell}.v'}",
        "link_design merit_block",
        "set_cmd_units -time ns -capacitance pF",
        f"read_sdc {SDC}",
        'foreach path [find_timing_paths -path_delay min -from [get_ports d]] '
        '{ puts "input_hold_slack [get_property $path slack]" }',
        'foreach path [find_timing_paths -path_delay max -to [get_ports q]] '
        '{ puts "output_setup_slack [get_property $path slack]" }', ""]))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    slacks = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(input_hold_slack|output_setup_slack) (\S+)$", line)
        if match:
            assert match.group(1) not in slacks, f"second {match.group(1)} path"
            slacks[match.group(1)] = float(match.group(2)) * 1e3
    assert set(slacks) == {"input_hold_slack", "output_setup_slack"}, result.stdout + result.stderr
    return merit.Slacks(slacks["input_hold_slack"], slacks["output_setup_slack"])


@pytest.mark.parametrize("cell", ["ilseq_dfq_1", merit.KIT_CELL])
def test_slacks_agree_with_opensta(tmp_path, cell):
    if cell == merit.KIT_CELL:
        assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
        liberty = merit.kit_liberty()
    else:
        liberty = LIBERTY
    computed = merit.liberty_slacks(liberty, cell)
    found = opensta_slacks(tmp_path, liberty, cell)
    for name in merit.Slacks._fields:
        ours, theirs = getattr(computed, name), getattr(found, name)
        print(f"{cell} {name}: computed {ours:.3f} ps, OpenSTA {theirs:.3f} ps")
        assert abs(ours - theirs) <= TOLERANCE_PS
