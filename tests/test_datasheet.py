"""Datasheet writer tests"""

import pytest

from ilseq import datasheet, merit
from test_merit import small_liberty


def test_values_are_read_by_figure_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nretention,typ_1p20V_25C,4.39,us,layout\n"
                    "retention,slow_1p08V_125C,4.39,us,layout\n")
    values = datasheet.read_values(path)
    assert values[("retention", "typ_1p20V_25C")] == 4.39


@pytest.mark.parametrize("text, message", [
    ("retention,typ_1p20V_25C,four,us\n", "not a number"),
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
