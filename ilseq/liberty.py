"""Liberty writer"""

import json
import math
import re
from pathlib import Path

from ilseq import ROOT
from ilseq.files import read_toml
from ilseq.liberty_reader import enable_form, parse_function

LIBRARY = "ilseq"
LOAD_LIMITS = (0.001, 0.3)


class LibertyWriteError(ValueError):
    pass


# inputs

def read_measurements(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyWriteError(f"{path}: measurements are missing; run make characterise") \
            from None
    except json.JSONDecodeError as error:
        raise LibertyWriteError(f"{path}: not valid JSON ({error})") from None
    for key in ("cell", "corner", "pins", "loads", "clock_slews", "constraint_clock_slews",
                "data_slews", "delay", "capacitance", "data_energy", "leakage", "constraints",
                "min_pulse_width"):
        if key not in data:
            raise LibertyWriteError(f"{path}: no {key} in the measurements")
    return data


def cell_area(cell, lef=None):
    """Area in um2 from the SIZE statement of the committed LEF"""
    lef = Path(lef or ROOT / "lef" / f"{cell}.lef")
    if not lef.is_file():
        raise LibertyWriteError(f"{lef}: LEF is missing")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise LibertyWriteError(f"{lef}: no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


# numbers

def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise LibertyWriteError(f"not a finite number: {value!r}")
    return f"{value:.6g}"


def index_text(values):
    return f'"{", ".join(number(v) for v in values)}"'


def table_rows(rows, columns=None):
    lines = []
    for row in rows:
        if columns is not None and len(row) != columns:
            raise LibertyWriteError(f"a table row has {len(row)} values, expected {columns}")
        lines.append(index_text(row))
    return lines


def table(kind, template, index_1, rows, index_2=None, indent=8):
    """A Liberty table group with its own indexes"""
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({index_text(index_1)});"]
    if index_2 is not None:
        lines.append(f"{pad}  index_2 ({index_text(index_2)});")
        if len(rows) != len(index_1):
            raise LibertyWriteError(f"{kind}: {len(rows)} rows for {len(index_1)} index_1 values")
        body = table_rows(rows, len(index_2))
    else:
        if len(rows) != len(index_1):
            raise LibertyWriteError(f"{kind}: {len(rows)} values for {len(index_1)} index values")
        body = [index_text(rows)]
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {text}{', ' if k < len(body) - 1 else ' '}\\" for k, text in
              enumerate(body)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def scalar(kind, value, indent=8):
    pad = " " * indent
    return [f"{pad}{kind} (scalar) {{", f'{pad}  values ("{number(value)}");', f"{pad}}}"]


def constraint_rows(rows):
    """Setup and hold as measured; a negative value means the data may change after the clock"""
    return [list(row) for row in rows]


def when_text(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# header

def header(name, corner):
    vdd = corner["vdd"]
    temp = corner["temp"]
    return [
        f"library ({name}) {{",
        '  delay_model : table_lookup;',
        '  capacitive_load_unit (1,pf);',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  default_cell_leakage_power : 0;',
        '  default_fanout_load : 1;',
        '  default_inout_pin_cap : 0.006;',
        '  default_input_pin_cap : 0.006;',
        '  default_leakage_power_density : 0;',
        f'  default_max_capacitance : {number(LOAD_LIMITS[1])};',
        '  default_output_pin_cap : 0;',
        '  input_threshold_pct_fall : 50;',
        '  input_threshold_pct_rise : 50;',
        '  output_threshold_pct_fall : 50;',
        '  output_threshold_pct_rise : 50;',
        '  slew_derate_from_library : 1;',
        '  slew_lower_threshold_pct_fall : 20;',
        '  slew_lower_threshold_pct_rise : 20;',
        '  slew_upper_threshold_pct_fall : 80;',
        '  slew_upper_threshold_pct_rise : 80;',
        '  nom_process : 1;',
        f'  nom_temperature : {number(temp)};',
        f'  nom_voltage : {number(vdd)};',
        f'  operating_conditions ({name}) {{',
        '    process : 1;',
        f'    temperature : {number(temp)};',
        f'    voltage : {number(vdd)};',
        '  }',
        f'  default_operating_conditions : {name};',
        '  lu_table_template (ilseq_delay) {',
        '    variable_1 : input_net_transition;',
        '    variable_2 : total_output_net_capacitance;',
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        '  }',
        '  power_lut_template (ilseq_power) {',
        '    variable_1 : input_transition_time;',
        '    variable_2 : total_output_net_capacitance;',
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        '  }',
        '  power_lut_template (ilseq_passive) {',
        '    variable_1 : input_transition_time;',
        '    index_1 ("1, 2");',
        '  }',
        '  lu_table_template (ilseq_constraint) {',
        '    variable_1 : constrained_pin_transition;',
        '    variable_2 : related_pin_transition;',
        '    index_1 ("1, 2");',
        '    index_2 ("1, 2");',
        '  }',
        '  lu_table_template (ilseq_pulse) {',
        '    variable_1 : constrained_pin_transition;',
        '    index_1 ("1, 2");',
        '  }',
    ]


# cell

def clear_pin(data, ff):
    """The clear input of the cell, or None; the function table and the measurements must agree"""
    if "preset" in ff:
        raise LibertyWriteError(f"{data['cell']}: a preset has no measurements to write")
    clear = ff.get("clear")
    measured = data.get("reset")
    if clear is None and measured is None:
        return None
    if clear is None:
        raise LibertyWriteError(f"{data['cell']}: reset measurements for a cell whose function"
                                f" table has no clear")
    if measured is None:
        raise LibertyWriteError(f"{data['cell']}: the function table clears on {clear!r} but the"
                                f" measurements hold no reset data")
    pin = data["pins"].get("reset")
    if clear.replace(" ", "") != f"!{pin}":
        raise LibertyWriteError(f"{data['cell']}: clear {clear!r} does not match the measured"
                                f" active-low reset {pin}")
    return pin


def enable_pin(data, ff):
    """The enable input of the cell, or None; next_state and the measurements must agree"""
    state = ff.get("state", ["IQ", "IQN"])
    next_state = ff["next_state"]
    try:
        form = enable_form(parse_function(next_state), state[0])
    except (ValueError, AttributeError):
        raise LibertyWriteError(f"{data['cell']}: next_state {next_state!r} cannot be read") from None
    measured = data.get("enable")
    if form is None and measured is None:
        return None
    if form is None:
        raise LibertyWriteError(f"{data['cell']}: enable measurements for a cell whose next_state"
                                f" {next_state!r} has no enable")
    if measured is None:
        raise LibertyWriteError(f"{data['cell']}: next_state {next_state!r} has an enable but the"
                                f" measurements hold no enable data")
    measured_form = (data["pins"]["data"], data["pins"].get("enable"))
    if form != measured_form:
        raise LibertyWriteError(f"{data['cell']}: next_state {next_state!r} loads {form[0]} on"
                                f" {form[1]}, but the measurements name {measured_form[0]} and"
                                f" {measured_form[1]}")
    return form[1]


def cell_group(data, function, area):
    pins = data["pins"]
    clock, d, q = pins["clock"], pins["data"], pins["output"]
    ff = function["ff"]
    reset = clear_pin(data, ff)
    enable = enable_pin(data, ff)
    state = ff.get("state", ["IQ", "IQN"])
    loads = data["loads"]
    clock_slews = data["clock_slews"]
    delay = data["delay"]
    leakage = data["leakage"]
    if not leakage:
        raise LibertyWriteError(f"{data['cell']}: no leakage states")
    if function["pins"].get(q) != "output" or function["function"].get(q) is None:
        raise LibertyWriteError(f"{data['cell']}: the function table has no output {q}")
    for pin in filter(None, (reset, enable)):
        for entry in leakage:
            if pin not in entry["when"]:
                raise LibertyWriteError(f"{data['cell']}: leakage state"
                                        f" {when_text(entry['when'])} does not name {pin}")

    lines = [f"  cell ({data['cell']}) {{",
             f"    area : {number(area)};",
             f"    cell_leakage_power : {number(sum(s['power'] for s in leakage) / len(leakage))};"]
    for entry in leakage:
        lines += ["    leakage_power () {", f"      value : {number(entry['power'])};",
                  f'      when : "{when_text(entry["when"])}";', "    }"]
    lines.append(f"    ff ({state[0]}, {state[1]}) {{")
    if reset:
        lines.append(f'      clear : "!{reset}";')
    lines += [f'      clocked_on : "{ff["clocked_on"]}";',
              f'      next_state : "{ff["next_state"]}";', "    }"]

    # output pin
    lines += [f"    pin ({q}) {{", '      direction : "output";',
              f'      function : "{function["function"][q]}";',
              f"      min_capacitance : {number(LOAD_LIMITS[0])};",
              f"      max_capacitance : {number(LOAD_LIMITS[1])};",
              "      timing () {", f'        related_pin : "{clock}";',
              "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(kind, "ilseq_delay", clock_slews, delay[kind], loads)
    lines.append("      }")
    if reset:
        clear = data["reset"]["clear"]
        reset_slews = data["reset"]["slews"]
        lines += ["      timing () {", f'        related_pin : "{reset}";',
                  "        timing_sense : positive_unate;", "        timing_type : clear;"]
        for kind in ("cell_fall", "fall_transition"):
            lines += table(kind, "ilseq_delay", reset_slews, clear[kind], loads)
        lines.append("      }")
    lines += ["      internal_power () {", f'        related_pin : "{clock}";']
    lines += table("rise_power", "ilseq_power", clock_slews, delay["rise_energy"], loads)
    lines += table("fall_power", "ilseq_power", clock_slews, delay["fall_energy"], loads)
    lines.append("      }")
    if reset:
        lines += ["      internal_power () {", f'        related_pin : "{reset}";']
        lines += table("fall_power", "ilseq_power", reset_slews, clear["fall_energy"], loads)
        lines.append("      }")
    lines.append("    }")

    # clock pin
    capacitance = data["capacitance"]
    lines += [f"    pin ({clock}) {{", "      clock : true;", '      direction : "input";',
              f"      max_transition : {number(clock_slews[-1])};"]
    lines += capacitance_lines(capacitance["clock"])
    constraint_slews = data["constraint_clock_slews"]
    pulse = data["min_pulse_width"]
    lines += ["      timing () {", f'        related_pin : "{clock}";',
              "        timing_type : min_pulse_width;"]
    lines += table("rise_constraint", "ilseq_pulse", constraint_slews, pulse["high"])
    lines += table("fall_constraint", "ilseq_pulse", constraint_slews, pulse["low"])
    lines.append("      }")
    # measured with the clear released and the enable on
    held = {pin: 1 for pin in (enable, reset) if pin}
    for level, name in ((1, "one"), (0, "zero")):
        condition = when_text({d: level, **held, q: level})
        lines += ["      internal_power () {", f'        when : "{condition}";']
        lines += table("rise_power", "ilseq_passive", clock_slews, delay[f"clk_rise_{name}"])
        lines += table("fall_power", "ilseq_passive", clock_slews, delay[f"clk_fall_{name}"])
        lines.append("      }")
    lines.append("    }")

    # data pin
    data_slews = data["data_slews"]
    constraints = data["constraints"]
    lines += [f"    pin ({d}) {{", '      direction : "input";', '      nextstate_type : "data";',
              f"      max_transition : {number(data_slews[-1])};"]
    lines += capacitance_lines(capacitance["data"])
    for check in ("hold", "setup"):
        lines += ["      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_type : {check}_rising;"]
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_constraint", "ilseq_constraint", data_slews,
                           constraint_rows(constraints[f"{check}_{edge}"]), constraint_slews)
        lines.append("      }")
    lines += ["      internal_power () {"]
    lines += scalar("rise_power", data["data_energy"]["rise"])
    lines += scalar("fall_power", data["data_energy"]["fall"])
    lines += ["      }", "    }"]
    if enable:
        lines += enable_pin_lines(data, enable, clock)
    if reset:
        lines += reset_pin(data, reset, clock)
    lines.append("  }")
    return lines


def enable_pin_lines(data, enable, clock):
    """The enable input: its setup and hold against the clock, as the worse of both stored levels"""
    measured = data["enable"]
    data_slews = data["data_slews"]
    lines = [f"    pin ({enable}) {{", '      direction : "input";', '      nextstate_type : "load";',
             f"      max_transition : {number(data_slews[-1])};"]
    lines += capacitance_lines(measured["capacitance"])
    for check in ("hold", "setup"):
        lines += ["      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_type : {check}_rising;"]
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_constraint", "ilseq_constraint", data_slews,
                           constraint_rows(measured[f"{check}_{edge}"]),
                           data["constraint_clock_slews"])
        lines.append("      }")
    lines += ["      internal_power () {"]
    lines += scalar("rise_power", measured["energy"]["rise"])
    lines += scalar("fall_power", measured["energy"]["fall"])
    lines += ["      }", "    }"]
    return lines


def reset_pin(data, reset, clock):
    """The clear input: its release checks against the clock and its narrowest low pulse"""
    measured = data["reset"]
    data_slews = data["data_slews"]
    lines = [f"    pin ({reset}) {{", '      direction : "input";',
             f"      max_transition : {number(data_slews[-1])};"]
    lines += capacitance_lines(measured["capacitance"])
    for check in ("recovery", "removal"):
        lines += ["      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_type : {check}_rising;"]
        lines += table("rise_constraint", "ilseq_constraint", data_slews,
                       constraint_rows(measured[check]), data["constraint_clock_slews"])
        lines.append("      }")
    lines += ["      timing () {", f'        related_pin : "{reset}";',
              "        timing_type : min_pulse_width;"]
    lines += table("fall_constraint", "ilseq_pulse", data_slews, measured["min_pulse_width"])
    lines += ["      }", "    }"]
    return lines


def capacitance_lines(values):
    rise = values["rise"]
    fall = values["fall"]
    if not rise or not fall:
        raise LibertyWriteError("a pin capacitance has no measured state")
    both = rise + fall
    return [f"      capacitance : {number(sum(both) / len(both))};",
            f"      rise_capacitance : {number(sum(rise) / len(rise))};",
            f"      fall_capacitance : {number(sum(fall) / len(fall))};"]


# files

def display_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def library_name(corner_name):
    return f"{LIBRARY}_{corner_name}"


def render(corner_name, measurements, source_names, lef=None):
    """One whole library holding the given cells, each from its measurements"""
    corner = measurements[0]["corner"]
    for data in measurements:
        if data["corner"] != corner or data["corner"]["name"] != corner_name:
            raise LibertyWriteError(f"{data['cell']}: measured at {data['corner']['name']},"
                                    f" not {corner_name}")
    name = library_name(corner_name)
    lines = [f"/* Generated by ilseq liberty from {', '.join(source_names)}; do not edit. */"]
    lines += header(name, corner)
    for data in measurements:
        function = read_toml(ROOT / "cells" / data["cell"] / "function.toml", "function table")
        try:
            area = cell_area(data["cell"], lef and Path(lef) / f"{data['cell']}.lef")
            lines += cell_group(data, function, area)
        except (KeyError, TypeError, IndexError) as error:
            raise LibertyWriteError(f"{data['cell']}: measurements lack or garble"
                                    f" {error!s}") from None
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_if_changed(path, text):
    """Leave a file that already holds the text untouched, so make sees no change"""
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def write(corner_name, cells, char=None, out=None, lef=None):
    char = Path(char or ROOT / "char")
    out = Path(out or ROOT / "build" / "lib")
    measurements = []
    sources = []
    for cell in cells:
        path = char / corner_name / f"{cell}.json"
        data = read_measurements(path)
        if data["cell"] != cell:
            raise LibertyWriteError(f"{path}: holds {data['cell']}, not {cell}")
        measurements.append(data)
        sources.append(display_path(path))
    written = []
    for data, source in zip(measurements, sources):
        path = out / corner_name / f"{data['cell']}.lib"
        write_if_changed(path, render(corner_name, [data], [source], lef))
        written.append(path)
    merged = out / f"{library_name(corner_name)}.lib"
    write_if_changed(merged, render(corner_name, measurements, sources, lef))
    written.append(merged)
    return written


def add_arguments(parser):
    parser.add_argument("corner", help="corner name")
    parser.add_argument("cells", nargs="+", help="cells of the library")
    parser.add_argument("--char", type=Path, help="database folder (default char)")
    parser.add_argument("--out", type=Path, help="Liberty folder (default build/lib)")
    parser.add_argument("--lef", type=Path, help="folder of the cells' LEF, for their area (default lef)")


def main(args):
    for path in write(args.corner, args.cells, args.char, args.out, args.lef):
        print(f"ilseq liberty: wrote {path}")
    return 0
