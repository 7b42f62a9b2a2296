"""Datasheet writer tests"""

import pytest

from ilseq import datasheet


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
