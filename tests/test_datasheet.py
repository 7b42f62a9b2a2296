"""Datasheet writer tests"""

import re
import shutil
from pathlib import Path

import pytest

from ilseq import datasheet, merit
from test_merit import small_liberty

SMALL_RUN = Path(__file__).resolve().parent / "cases" / "datasheet_edfq"
ENABLE = "ilseq_edfq_1"
KIT_LOG = "kit_compare_edfq/typ_1p20V_25C"


def test_values_are_read_by_figure_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nretention,typ_1p20V_25C,4.39,us,layout\n"
                    "retention,slow_1p08V_125C,4.39,us,layout\n")
    values = datasheet.read_values(path)
    assert values[("retention", "typ_1p20V_25C")] == 4.39


@pytest.mark.parametrize("text, message", [
    ("retention,typ_1p20V_25C,four,us\n", "not a number"),
    ("retention,typ_1p20V_25C,nan,us\n", "not a number"),
    ("retention\n", "cannot read"),
    ("", "no figures"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("typ, slow", [(1.42, 1.28), (1.28, 1.42)])
def test_least_value_is_taken_over_every_start(typ, slow):
    values = {("sizing_ratio_max_slew", "typ_1p20V_25C"): typ,
              ("sizing_ratio_max_slew", "slow_1p08V_125C"): slow,
              ("retention", "typ_1p20V_25C"): 1.0}
    corner = "typ_1p20V_25C" if typ < slow else "slow_1p08V_125C"
    assert datasheet.least_value(values, "sizing_ratio_max_slew") == (1.28, corner)


def test_least_value_of_a_row_the_run_lacks_fails():
    with pytest.raises(datasheet.DatasheetError, match="sizing_ff_hold_margin is missing"):
        datasheet.least_value({("retention", "typ_1p20V_25C"): 1.0}, "sizing_ff_hold_margin")


@pytest.mark.parametrize("typ, fast", [(0.72, 0.66), (0.66, 0.72)])
def test_figures_of_several_starts_take_their_worst(tmp_path, typ, fast):
    for corner, x1 in (("typ_1p20V_25C", typ), ("fast_1p32V_m40C", fast)):
        folder = tmp_path / "reset_under_clock" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"x1_min_vdd = {x1}\nq_max_vdd = 0.0002\n")
    figures = datasheet.bench_figures(tmp_path)
    assert datasheet.worst_figure(figures, "reset_under_clock.x1_min_vdd", min) == 0.66
    assert datasheet.worst_figure(figures, "reset_under_clock.x1_min_vdd", max) == 0.72
    assert datasheet.need_figure(figures, "reset_under_clock.q_max_vdd") == 0.0002
    with pytest.raises(datasheet.DatasheetError, match="differs between the bench's starts"):
        datasheet.need_figure(figures, "reset_under_clock.x1_min_vdd")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.worst_figure(figures, "reset_under_clock.current_max_ua", max)


def test_bench_figures_come_from_every_log(tmp_path):
    for bench, line in (("power", "clock_ratio = 0.845"), ("retention", "retention_worst_us = 4.39")):
        folder = tmp_path / bench / "typ_1p20V_25C"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"power: a note\n{line}\n")
    figures = datasheet.bench_figures(tmp_path)
    assert figures == {"power.clock_ratio": 0.845, "retention.retention_worst_us": 4.39}
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.need_figure(figures, "power.kit_clock_25_uw")
    with pytest.raises(datasheet.DatasheetError, match="no bench figures"):
        datasheet.bench_figures(tmp_path / "power" / "typ_1p20V_25C")


@pytest.mark.parametrize("garbled", ["0.8.45", "inf"])
def test_garbled_bench_figures_fail(tmp_path, garbled):
    folder = tmp_path / "power" / "typ_1p20V_25C"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"power: a note\nclock_ratio = {garbled}\n")
    with pytest.raises(datasheet.DatasheetError, match=r"command.log:2: .* is not a number"):
        datasheet.bench_figures(tmp_path)


def test_waves_are_read_and_drawn(tmp_path):
    count = len(datasheet.WAVE_NODES)
    path = tmp_path / "waves.txt"
    path.write_text("".join(" ".join(f"{t * 1e-9:.3e} {v}" for v in [0.6] * count) + "\n"
                            for t in range(5)))
    times, columns = datasheet.read_waves(path)
    svg = datasheet.waves_svg(times, columns, "test")
    assert svg.count("<polyline") == count and "4 ns" in svg
    path.write_text("0 1 2\n")
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_waves(path)


RESET = {"clear": 200, "recovery": -100, "removal": 180, "pulse": 80}


@pytest.mark.parametrize("cell, reset", [("ilseq_dfq_1", None), ("ilseq_dfrq_1", RESET)])
def test_page_from_the_last_sign_off_run(cell, reset):
    if not datasheet.VALUES.is_file():
        raise datasheet.DatasheetError(f"{datasheet.VALUES} not found: run `signoff run signoff/central.toml`")
    print(f"  page of {cell} from the last sign-off run's figures")
    values = datasheet.read_values()
    figures = datasheet.bench_figures(datasheet.VALUES.parent)
    block = {name: merit.Slacks(-106.0, 420.0) for name in (cell, merit.KIT_CELL)}
    text = datasheet.page(cell, values, figures, "a test run", reset, block)
    assert "X1 falls inside the window between CLKI rising and CLKB falling" in text
    assert "| input hold slack | -106 ps | -106 ps |" in text
    assert f"| Figure | {cell} | sg13g2_dfrbpq_1 | Ratio |" in text and "| hold of D (Liberty) |" in text
    assert "| EN " not in text and "sg13g2_mux2_1" not in text
    assert "with nominal devices (retention bench)" in text and "It is not a limit." in text
    assert "fails hold at 1.32 V and 125 C" not in text
    with pytest.raises(datasheet.DatasheetError, match="no block figures"):
        datasheet.page(cell, values, figures, "a test run", reset)


def test_reset_figures_come_from_the_liberty(tmp_path):
    library = tmp_path / "reset.lib"
    library.write_text("""library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ilseq_dfrq_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (scalar) { values ("0.2"); }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) { values ("-0.1"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) { values ("0.18"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) { values ("0.08"); }
      }
    }
  }
}
""")
    reset = datasheet.liberty_reset("ilseq_dfrq_1", library)
    print(reset)
    assert reset == pytest.approx({"clear": 200, "recovery": -100, "removal": 180, "pulse": 80})
    library.write_text(library.read_text().replace("removal_rising", "removal_falling"))
    with pytest.raises(datasheet.DatasheetError, match="no removal_rising"):
        datasheet.liberty_reset("ilseq_dfrq_1", library)
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.liberty_reset("ilseq_dfrq_1", tmp_path / "none.lib")


def test_block_section_gives_both_cells(tmp_path):
    library = small_liberty(tmp_path, 0.02, 0.206, 0.38, 0.25, "ilseq_dfq_1", "ilseq.lib")
    kit = small_liberty(tmp_path, 0.02, -0.04, 0.26, 0.25, "sg13g2_dfrbpq_1", "kit.lib")
    block = datasheet.block_slacks("ilseq_dfq_1", library, kit)
    text = "\n".join(datasheet.block_section("ilseq_dfq_1", block))
    print(text)
    assert "| input hold slack | -106 ps | 80 ps |" in text
    assert "| output setup slack | 420 ps | 540 ps |" in text
    assert "That delay must be at least 106 ps with ilseq_dfq_1." in text
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.block_slacks("ilseq_dfq_1", library, tmp_path / "none.lib")
    kit.write_text(kit.read_text().replace('values ("-0.04")', ""))
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.block_slacks("ilseq_dfq_1", library, kit)


# the enable cell, from a small run in tests/cases

def small_run(folder):
    """A copy of the small sign-off run of the enable cell, with its typical Liberty, for a test to edit;
    the bench logs are kept as command.txt, because the repository ignores .log files"""
    shutil.copytree(SMALL_RUN, folder / "run")
    logs = sorted((folder / "run").rglob("command.txt"))
    assert logs, f"{SMALL_RUN} holds no bench logs"
    for log in logs:
        log.rename(log.with_name("command.log"))
    return folder / "run"


def set_figure(run, log, name, value):
    """Give a figure of a bench log new text, or drop it with None"""
    path = run / log / "command.log"
    line = "" if value is None else f"{name} = {value}\n"
    text, count = re.subn(rf"^{name} = \S+\n", line, path.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{path} has {count} lines of {name}"
    path.write_text(text)


def set_row(run, name, value, corner="typ_1p20V_25C"):
    """Give a row of values.csv at a corner a new value, or drop it with None"""
    path = run / "values.csv"
    pattern = rf"^{name},{corner},[^,\n]*,(.*\n)"
    replacement = "" if value is None else rf"{name},{corner},{value},\1"
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{path} has {count} rows {name} at {corner}"
    path.write_text(text)


def set_liberty(run, old, new):
    path = run / f"{ENABLE}.lib"
    text = path.read_text()
    assert text.count(old) == 1, f"{path} has {text.count(old)} times {old!r}"
    path.write_text(text.replace(old, new))


def enable_page(run, constraints=True):
    print(f"  page of {ENABLE} from {run}")
    values = datasheet.read_values(run / "values.csv")
    figures = datasheet.bench_figures(run)
    if constraints:
        constraints = datasheet.liberty_constraints(ENABLE, run / f"{ENABLE}.lib")
    block = {ENABLE: merit.Slacks(-106.0, 420.0), merit.KIT_CELL: merit.Slacks(143.0, 540.0)}
    return datasheet.page(ENABLE, values, figures, "a small run", None, block, constraints or None)


def test_enable_page_from_a_small_run(tmp_path):
    text = enable_page(small_run(tmp_path))
    for line in ["| EN | input |",
                 "## Power beside sg13g2_dfrbpq_1 plus sg13g2_mux2_1",
                 "| Figure | ilseq_edfq_1 | sg13g2_dfrbpq_1 plus sg13g2_mux2_1 | Ratio |",
                 "| clock-to-Q rise / fall | 330 / 345 ps | 240 / 246 ps | 1.40 |",
                 "| EN capacitance, S of sg13g2_mux2_1 in the pair | 1.45 fF | 2.90 fF | 0.50 |",
                 "| area | 54.43 um2 | 67.13 um2 | 0.81 |",
                 "| D | -40 / -20 ps | 206 / 150 ps |",
                 "| EN | 60 / 90 ps | 120 / 180 ps |",
                 "Q moves at most 0.021 VDD away from a held one or zero",
                 "| fs | 292 | 145 | 200 | 1.460 | 150 | 218 | 5 | 71 |",
                 "Q holds for 4.10 us",
                 "samples of the cell lose the stored one in less than 4 us at 1.32 V and 125 C",
                 "directly on the same clock fails hold at 1.32 V and 125 C",
                 "23.4 fF on Q, EN high)"]:
        print(f"  {line}")
        assert line in text
    assert "hold of D (Liberty)" not in text and "RESET_B" not in text


@pytest.mark.parametrize("log, name", [
    (KIT_LOG, "ilseq_en_cap_ff"), (KIT_LOG, "kit_en_cap_ff"), (KIT_LOG, "en_cap_ratio"),
    (KIT_LOG, "ilseq_area_um2"), (KIT_LOG, "kit_area_um2"), (KIT_LOG, "area_ratio"),
    (KIT_LOG, "hold_d_ps"), (KIT_LOG, "hold_en_ps"), (KIT_LOG, "kit_dq_fall_ps"),
    ("power_edfq/typ_1p20V_25C", "kit_cell_50_uw"),
    ("sizing_edfq/fast_1p32V_m40C", "fs_thold0_ps"),
    ("charge_sharing_edfq/slow_1p08V_125C", "x1_low_v"),
])
def test_a_missing_enable_figure_fails(tmp_path, log, name):
    run = small_run(tmp_path)
    set_figure(run, log, name, None)
    with pytest.raises(datasheet.DatasheetError, match=rf"figure {log.split('/')[0]}.{name} is missing"):
        enable_page(run)


@pytest.mark.parametrize("name, corner", [
    ("edfq_kit_compare_hold", "typ_1p20V_25C"), ("edfq_kit_compare_cq", "typ_1p20V_25C"),
    ("edfq_charge_sharing", "slow_1p08V_125C"),
])
def test_a_missing_enable_row_fails(tmp_path, name, corner):
    run = small_run(tmp_path)
    set_row(run, name, None, corner)
    with pytest.raises(datasheet.DatasheetError, match=f"row {name}.* is missing"):
        enable_page(run)


def test_the_resample_figure_is_needed_from_some_start(tmp_path):
    run = small_run(tmp_path)
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        set_figure(run, f"resample_enable/{corner}", "excursion_vdd", None)
    with pytest.raises(datasheet.DatasheetError, match="resample_enable.excursion_vdd is missing"):
        enable_page(run)


@pytest.mark.parametrize("typ, fast", [(0.05, 0.017), (0.017, 0.05)])
def test_the_resample_figure_takes_the_worst_start(tmp_path, typ, fast):
    run = small_run(tmp_path)
    set_figure(run, "resample_enable/typ_1p20V_25C", "excursion_vdd", typ)
    set_figure(run, "resample_enable/fast_1p32V_m40C", "excursion_vdd", fast)
    assert "Q moves at most 0.050 VDD" in enable_page(run)


@pytest.mark.parametrize("larger", ["D", "EN"])
def test_the_run_s_hold_must_be_the_larger_of_d_and_en(tmp_path, larger):
    run = small_run(tmp_path)
    smaller = 180
    if larger == "EN":
        set_liberty(run, 'values ("0.18")', 'values ("0.23")')
        set_figure(run, KIT_LOG, "hold_en_ps", 230)
        set_row(run, "edfq_kit_compare_hold", 230)
        smaller = 206
    text = enable_page(run)
    print(f"  {larger} larger: {[line for line in text.splitlines() if line.startswith('| EN |')]}")
    assert ("| EN | 60 / 90 ps | 120 / 230 ps |" in text) == (larger == "EN")
    set_row(run, "edfq_kit_compare_hold", smaller)
    with pytest.raises(datasheet.DatasheetError, match="larger hold of D and EN .* changed after the run"):
        enable_page(run)


def test_a_liberty_or_cell_changed_after_the_run_fails(tmp_path):
    run = small_run(tmp_path)
    set_liberty(run, 'values ("0.12")', 'values ("0.19")')
    with pytest.raises(datasheet.DatasheetError, match="hold of EN is 190.000 ps from the typical Liberty"
                                                       " but 180.000 ps"):
        enable_page(run)
    run = small_run(tmp_path / "area")
    set_figure(run, KIT_LOG, "ilseq_area_um2", 52.6176)
    with pytest.raises(datasheet.DatasheetError, match="area of ilseq_edfq_1 .* the LEF changed"):
        enable_page(run)


def test_garbled_enable_inputs_fail(tmp_path):
    run = small_run(tmp_path)
    set_figure(run, KIT_LOG, "ilseq_en_cap_ff", "1.4.5")
    with pytest.raises(datasheet.DatasheetError, match="'1.4.5' is not a number"):
        enable_page(run)
    run = small_run(tmp_path / "liberty")
    set_liberty(run, 'values ("0.09")', 'values ("0.0x9")')
    with pytest.raises(datasheet.DatasheetError, match="pin EN fall_constraint .* unreadable number"):
        enable_page(run)


def test_enable_page_needs_the_setup_and_hold_of_en(tmp_path):
    run = small_run(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no setup and hold of D and EN"):
        enable_page(run, constraints=False)
    set_liberty(run, "timing_type : setup_rising;\n        rise_constraint (scalar) { values (\"0.06\"); }",
                "timing_type : setup_falling;\n        rise_constraint (scalar) { values (\"0.06\"); }")
    with pytest.raises(datasheet.DatasheetError, match="0 setup_rising timing groups on EN"):
        enable_page(run)
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.liberty_constraints(ENABLE, tmp_path / "none.lib")


def test_the_capture_holds_en_high(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {ENABLE} Q CLK D EN VDD VSS\n.ends\n")
    line = datasheet.instance_line(netlist, ENABLE)
    print(f"  {line}")
    assert line == f"xdut q clk d vdd vdd 0 {ENABLE}"
    netlist.write_text(f".subckt {ENABLE} Q CLK D SE VDD VSS\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="no net for port SE"):
        datasheet.instance_line(netlist, ENABLE)
