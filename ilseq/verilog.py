"""Verilog model writer"""

import math
from pathlib import Path

from ilseq import ROOT
from ilseq.files import read_toml
from ilseq.kit_gaps import display_name
from ilseq.lef import read_pins
from ilseq.liberty_reader import LibertyError, parse_function, read_liberty

# the kit's index point
TRANSITION_NS = 0.0966
LOAD_PF = 0.0234

TIME_UNITS_NS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
LOAD_UNITS_PF = {"ff": 0.001, "pf": 1.0}
TRANSITION_VARIABLES = ("input_net_transition", "constrained_pin_transition", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
OUTPUT_TIMING_TYPES = ("rising_edge", "clear", "preset")
INPUT_TIMING_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


# function table

def verilog_expression(node):
    """Print a parse_function tree as a Verilog expression."""
    kind = node[0]
    if kind == "var":
        return node[1]
    if kind == "const":
        return "1'b1" if node[1] else "1'b0"
    if kind == "not":
        return "~" + _operand(node[1])
    return OPERATORS[kind].join(_operand(child) for child in node[1])


def _operand(node):
    text = verilog_expression(node)
    return f"({text})" if node[0] in OPERATORS else text


def _single_pin(function, inputs, path, key):
    """Return (pin, active_high) of a function that is one input pin or its inverse."""
    tree = function.tree
    if tree[0] == "var" and tree[1] in inputs:
        return tree[1], True
    if tree[0] == "not" and tree[1][0] == "var" and tree[1][1] in inputs:
        return tree[1][1], False
    raise ValueError(f"{path}: [ff] {key} {function.text!r} is not one input pin or its inverse")


def _function(text, path, key, allowed):
    if not isinstance(text, str):
        raise ValueError(f"{path}: {key} is not a string")
    try:
        function = parse_function(text)
    except ValueError as error:
        raise ValueError(f"{path}: {key}: {error}") from None
    unknown = [name for name in function.variables if name not in allowed]
    if unknown:
        raise ValueError(f"{path}: {key} {text!r} uses {', '.join(unknown)}, "
                         f"which is not one of {', '.join(sorted(allowed))}")
    return function


def read_function_table(path):
    """Return the pins, flip-flop and output functions of a cell's function.toml."""
    path = Path(path)
    table = read_toml(path, "function table")

    # pins
    pins = read_pins(path)
    inputs = [name for name, direction in pins.items() if direction == "input"]
    outputs = [name for name, direction in pins.items() if direction == "output"]
    if not outputs:
        raise ValueError(f"{path}: [pins] has no output")

    # flip-flop
    ff = table.get("ff")
    if not isinstance(ff, dict):
        raise ValueError(f"{path}: no [ff] table")
    for key in ("state", "clocked_on", "next_state"):
        if key not in ff:
            raise ValueError(f"{path}: [ff] has no {key}")
    state = ff["state"]
    if (not isinstance(state, list) or len(state) not in (1, 2)
            or not all(isinstance(name, str) and name.isidentifier() for name in state)):
        raise ValueError(f"{path}: [ff] state must be one or two names, found {state!r}")
    clocked_on = _function(ff["clocked_on"], path, "[ff] clocked_on", inputs)
    clock, rising = _single_pin(clocked_on, inputs, path, "clocked_on")
    if not rising:
        raise ValueError(f"{path}: [ff] clocked_on {ff['clocked_on']!r} is a falling clock, "
                         "which the Verilog writer does not model")
    next_state = _function(ff["next_state"], path, "[ff] next_state", set(inputs) | set(state))
    controls = {}
    for key in ("clear", "preset"):
        if key in ff:
            function = _function(ff[key], path, f"[ff] {key}", inputs)
            pin, active_high = _single_pin(function, inputs, path, key)
            controls[key] = {"pin": pin, "active_high": active_high, "function": function}

    # output functions
    functions = table.get("function")
    if not isinstance(functions, dict):
        raise ValueError(f"{path}: no [function] table")
    output_functions = {}
    for name in outputs:
        if name not in functions:
            raise ValueError(f"{path}: [function] has no entry for output {name}")
        output_functions[name] = _function(functions[name], path, f"[function] {name}", state)
    extra = [name for name in functions if name not in outputs]
    if extra:
        raise ValueError(f"{path}: [function] gives {', '.join(extra)}, which is not an output pin")

    return {
        "pins": dict(pins),
        "inputs": inputs,
        "outputs": outputs,
        "state": list(state),
        "clock": clock,
        "next_state": next_state,
        "controls": controls,
        "functions": output_functions,
    }


def _output_value(function, state, stored):
    values = {state[0]: stored}
    if len(state) > 1:
        values[state[1]] = not stored
    return function.evaluate(values)


def _polarity(function, state):
    high = _output_value(function, state, True)
    low = _output_value(function, state, False)
    if high and not low:
        return "+:"
    if low and not high:
        return "-:"
    return ":"


# Liberty tables

class Value:
    """One interpolated number in ns with the range of the table it came from"""

    def __init__(self, ns, low, high):
        self.ns = ns
        self.low = low
        self.high = high

    @property
    def text(self):
        # round to fs, keeping more digits only when rounding would leave the table's range
        for decimals in range(6, 18):
            text = f"{self.ns:.{decimals}f}"
            if self.low <= float(text) <= self.high:
                break
        whole, _, fraction = text.partition(".")
        fraction = fraction.rstrip("0").ljust(3, "0")
        text = f"{whole}.{fraction}"
        return "0.000" if text == "-0.000" else text


def _complex(group, name):
    for key, args, line in group.complex_attributes:
        if key == name:
            return args, line
    return None, None


def _numbers(texts, path, line, where):
    numbers = []
    for item in ",".join(texts).split(","):
        item = item.strip()
        try:
            value = float(item)
        except ValueError:
            raise LibertyError(path, line, f"{where}: unreadable number {item!r}") from None
        if not math.isfinite(value):
            raise LibertyError(path, line, f"{where}: number {item!r} is not finite")
        numbers.append(value)
    return numbers


def _segment(index, x):
    """Return the two neighbours of x in index and the weight of the upper one, clamped to the index."""
    if len(index) == 1:
        return 0, 0, 0.0
    x = min(max(x, index[0]), index[-1])
    lower = 0
    while lower < len(index) - 2 and x > index[lower + 1]:
        lower += 1
    weight = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, weight


def interpolate(indexes, rows, point):
    """Bilinear interpolation of a 0-, 1- or 2-D table at point, clamped to the table's range."""
    if len(indexes) == 0:
        grid, axes, coordinates = rows, [[0.0], [0.0]], [0.0, 0.0]
    elif len(indexes) == 1:
        grid, axes, coordinates = rows, [[0.0], indexes[0]], [0.0, point[0]]
    else:
        grid, axes, coordinates = rows, indexes, point
    i0, i1, t = _segment(axes[0], coordinates[0])
    j0, j1, u = _segment(axes[1], coordinates[1])
    value = ((1 - t) * (1 - u) * grid[i0][j0] + (1 - t) * u * grid[i0][j1]
             + t * (1 - u) * grid[i1][j0] + t * u * grid[i1][j1])

    # keep rounding inside the table
    values = [number for row in rows for number in row]
    return min(max(value, min(values)), max(values))


class Reader:
    """Tables of one Liberty file, read at the kit's index point"""

    def __init__(self, library, path):
        self.path = path
        self.templates = {group.name: group for group in library.children("lu_table_template")}

        # read units
        time_unit = library.attribute("time_unit")
        if time_unit is None:
            raise LibertyError(path, library.line, "library has no time_unit")
        key = time_unit.replace(" ", "").lower()
        if key not in TIME_UNITS_NS:
            raise LibertyError(path, library.attribute_line("time_unit"),
                               f"time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS_NS)}")
        self.time_ns = TIME_UNITS_NS[key]
        args, line = _complex(library, "capacitive_load_unit")
        if args is None:
            raise LibertyError(path, library.line, "library has no capacitive_load_unit")
        if len(args) != 2 or args[1].lower() not in LOAD_UNITS_PF:
            raise LibertyError(path, line, f"capacitive_load_unit ({', '.join(args)}) is not (number, pf or ff)")
        self.load_pf = _numbers(args[:1], path, line, "capacitive_load_unit")[0] * LOAD_UNITS_PF[args[1].lower()]

    def coordinate(self, variable, group, where):
        if variable in TRANSITION_VARIABLES:
            return TRANSITION_NS / self.time_ns
        if variable in LOAD_VARIABLES:
            return LOAD_PF / self.load_pf
        raise LibertyError(self.path, group.line, f"{where}: table variable {variable!r} is not supported")

    def value(self, group, where):
        """Return the Value of one table group at the index point."""
        where = f"{where} {group.kind}"
        name = group.name
        template = None
        variables = []
        if name != "scalar":
            template = self.templates.get(name)
            if template is None:
                raise LibertyError(self.path, group.line, f"{where}: template {name!r} is not in the library")
            for n in (1, 2, 3):
                variable = template.attribute(f"variable_{n}")
                if variable is None:
                    break
                variables.append(variable)
            if len(variables) > 2:
                raise LibertyError(self.path, template.line, f"{where}: template {name} has three variables")

        # read indexes
        indexes = []
        for n, variable in enumerate(variables, 1):
            args, line = _complex(group, f"index_{n}")
            if args is None:
                args, line = _complex(template, f"index_{n}")
            if args is None:
                raise LibertyError(self.path, group.line, f"{where}: no index_{n} in the table or in template {name}")
            index = _numbers(args, self.path, line, f"{where} index_{n}")
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(self.path, line, f"{where}: index_{n} is not increasing")
            indexes.append(index)
        extra, line = _complex(group, f"index_{len(variables) + 1}")
        if extra is not None:
            raise LibertyError(self.path, line, f"{where}: index_{len(variables) + 1} but "
                                                f"{'a scalar table' if template is None else f'template {name}'} "
                                                f"has {len(variables)} variables")

        # read values
        args, line = _complex(group, "values")
        if args is None:
            raise LibertyError(self.path, group.line, f"{where}: no values")
        rows = [_numbers([text], self.path, line, f"{where} values") for text in args]
        sizes = [len(index) for index in indexes]
        needed = (sizes[0], sizes[1]) if len(sizes) == 2 else (1, sizes[0] if sizes else 1)
        found = [len(row) for row in rows]
        if found != [needed[1]] * needed[0]:
            raise LibertyError(self.path, line,
                               f"{where}: values have {len(rows)} rows of {', '.join(map(str, found))} numbers, "
                               f"but the index needs {needed[0]} rows of {needed[1]}")

        point = [self.coordinate(variable, group, where) for variable in variables]
        value = interpolate(indexes, rows, point)
        values = [number for row in rows for number in row]
        return Value(value * self.time_ns, min(values) * self.time_ns, max(values) * self.time_ns)

    def table(self, timing, kind, where):
        groups = timing.children(kind)
        if len(groups) > 1:
            raise LibertyError(self.path, groups[1].line, f"{where}: second {kind} table")
        return self.value(groups[0], where) if groups else None

    def larger(self, timing, where):
        """Return the larger of rise_constraint and fall_constraint, needing at least one."""
        found = [value for value in (self.table(timing, kind, where) for kind in ("rise_constraint", "fall_constraint"))
                 if value is not None]
        if not found:
            raise LibertyError(self.path, timing.line, f"{where}: neither rise_constraint nor fall_constraint")
        return max(found, key=lambda value: value.ns)


# model

def collect_arcs(cell_group, cell, function, path):
    """Return {(timing_type, pin, related_pin): timing group} of one Liberty cell."""
    signals = function["inputs"] + function["outputs"]
    liberty_pins = {}
    for pin in cell_group.children("pin"):
        for name in pin.args:
            liberty_pins[name] = pin

    # compare pins
    missing = [name for name in signals if name not in liberty_pins]
    if missing:
        raise LibertyError(path, cell_group.line, f"cell {cell} has no pin {', '.join(missing)} of the function table")
    extra = [name for name in liberty_pins if name not in signals]
    if extra:
        raise LibertyError(path, liberty_pins[extra[0]].line,
                           f"cell {cell}: pin {', '.join(extra)} is not a signal pin of the function table")

    arcs = {}
    for name in signals:
        for timing in liberty_pins[name].children("timing"):
            where = f"cell {cell} pin {name} timing"
            kind = timing.attribute("timing_type") or "combinational"
            allowed = OUTPUT_TIMING_TYPES if name in function["outputs"] else INPUT_TIMING_TYPES
            if kind not in allowed:
                raise LibertyError(path, timing.line, f"{where}: timing_type {kind} on an "
                                                      f"{function['pins'][name]} is not supported by the Verilog writer")
            related = (timing.attribute("related_pin") or "").split()
            if not related:
                raise LibertyError(path, timing.line, f"{where}: no related_pin")
            for other in related:
                if other not in signals:
                    raise LibertyError(path, timing.line, f"{where}: related_pin {other} is not a signal pin")
                key = (kind, name, other)
                if key in arcs:
                    raise LibertyError(path, timing.line,
                                       f"{where}: second {kind} group from {other}; conditional arcs are not supported")
                arcs[key] = timing
    return arcs


def specify_lines(arcs, cell, function, reader):
    """Return the path and timing-check lines of the specify block."""
    path = reader.path
    clock = function["clock"]
    state = function["state"]
    controls = {control["pin"]: control for control in function["controls"].values()}
    data = verilog_expression(function["next_state"].tree)
    paths, checks, widths = [], [], []

    def arc_name(kind, name, related):
        return f"cell {cell} pin {name} {kind} from {related}"

    def required(timing, kind, where):
        value = reader.table(timing, kind, where)
        if value is None:
            raise LibertyError(path, timing.line, f"{where}: no {kind} table")
        return value

    # clock to output
    for name in function["outputs"]:
        found = [key for key in arcs if key[0] == "rising_edge" and key[1] == name]
        if not found:
            raise LibertyError(path, 0, f"cell {cell}: output {name} has no rising_edge timing arc")
        for key in found:
            related = key[2]
            where = arc_name(*key)
            if related != clock:
                raise LibertyError(path, arcs[key].line, f"{where}: the flip-flop is clocked on {clock}")
            rise = required(arcs[key], "cell_rise", where)
            fall = required(arcs[key], "cell_fall", where)
            polarity = _polarity(function["functions"][name], state)
            paths.append(f"    (posedge {related} => ({name} {polarity} {data})) = ({rise.text}, {fall.text});")

    # clear and preset to output
    for key, timing in arcs.items():
        kind, name, related = key
        if kind not in ("clear", "preset"):
            continue
        where = arc_name(*key)
        control = function["controls"].get(kind)
        if control is None or control["pin"] != related:
            raise LibertyError(path, timing.line, f"{where}: the function table has no {kind} on {related}")
        level = _output_value(function["functions"][name], state, kind == "preset")
        edge = "posedge" if control["active_high"] else "negedge"
        required(timing, "cell_rise" if level else "cell_fall", where)
        rise = reader.table(timing, "cell_rise", where)
        fall = reader.table(timing, "cell_fall", where)
        delays = ", ".join(value.text for value in (rise, fall) if value is not None)
        paths.append(f"    ({edge} {related} => ({name} +: 1'b{int(level)})) = ({delays});")

    # every input that next_state reads, an enable among them, needs its setup and hold
    for name in function["next_state"].variables:
        missing = [kind for kind in ("setup_rising", "hold_rising") if (kind, name, clock) not in arcs]
        if name not in state and missing:
            raise LibertyError(path, 0, f"cell {cell} pin {name}: next_state reads {name}, but it has"
                                        f" no {' or '.join(missing)} from {clock}")

    # setup and hold, recovery and removal
    for first, second in (("setup_rising", "hold_rising"), ("recovery_rising", "removal_rising")):
        pairs = dict.fromkeys((name, related) for kind, name, related in arcs if kind in (first, second))
        for name, related in pairs:
            where = arc_name(first, name, related)
            missing = [kind for kind in (first, second) if (kind, name, related) not in arcs]
            if missing:
                present = second if missing[0] == first else first
                raise LibertyError(path, arcs[(present, name, related)].line,
                                   f"cell {cell} pin {name}: {present} from {related} but no {missing[0]}")
            if related != clock:
                raise LibertyError(path, arcs[(first, name, related)].line, f"{where}: the flip-flop is clocked on {clock}")
            early = reader.larger(arcs[(first, name, related)], where)
            late = reader.larger(arcs[(second, name, related)], arc_name(second, name, related))
            if first == "setup_rising":
                checks.append(f"    $setuphold(posedge {related}, {name}, {early.text}, {late.text}, notifier);")
            else:
                if name not in controls:
                    raise LibertyError(path, arcs[(first, name, related)].line,
                                       f"{where}: {name} is neither clear nor preset in the function table")
                release = "negedge" if controls[name]["active_high"] else "posedge"
                checks.append(f"    $recrem({release} {name}, posedge {related}, {early.text}, {late.text}, notifier);")

    # pulse widths
    for key, timing in arcs.items():
        if key[0] != "min_pulse_width":
            continue
        name = key[1]
        where = arc_name(*key)
        rise = reader.table(timing, "rise_constraint", where)
        fall = reader.table(timing, "fall_constraint", where)
        if rise is None and fall is None:
            raise LibertyError(path, timing.line, f"{where}: neither rise_constraint nor fall_constraint")
        if rise is not None:
            widths.append(f"    $width(posedge {name}, {rise.text});")
        if fall is not None:
            widths.append(f"    $width(negedge {name}, {fall.text});")

    return paths + checks + widths


def model(cell, liberty, function_path):
    """Return the Verilog model of cell from its Liberty and function table."""
    function = read_function_table(function_path)
    library = read_liberty(liberty)
    reader = Reader(library, liberty)
    groups = [group for group in library.children("cell") if group.name == cell]
    if not groups:
        raise LibertyError(liberty, 0, f"has no cell {cell}")
    arcs = collect_arcs(groups[0], cell, function, liberty)
    timing = specify_lines(arcs, cell, function, reader)

    signals = [name for name in function["pins"] if name in function["inputs"] + function["outputs"]]
    state = function["state"]
    clock = function["clock"]
    controls = function["controls"]
    lines = [
        f"// Generated by `ilseq verilog {cell}` from {display_name(liberty)} "
        f"and {display_name(function_path)}. Do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
        "",
        f"module {cell} ({', '.join(signals)});",
    ]
    for name in signals:
        lines.append(f"  {function['pins'][name]} {name};")
    lines.append("")
    lines.append(f"  reg {state[0]};")
    if len(state) > 1:
        lines.append(f"  wire {state[1]} = ~{state[0]};")
    if any("notifier" in line for line in timing):
        lines.append("  reg notifier;")
    lines.append("")

    # state
    edges = [f"posedge {clock}"]
    for control in controls.values():
        edges.append(f"{'posedge' if control['active_high'] else 'negedge'} {control['pin']}")
    lines.append(f"  always @({' or '.join(edges)})")
    branch = "if"
    # Clear wins over preset when both are active, as clear_preset_var1 L would give.
    for key, level in (("clear", "1'b0"), ("preset", "1'b1")):
        if key in controls:
            condition = verilog_expression(controls[key]["function"].tree)
            lines.append(f"    {branch} ({condition}) {state[0]} <= {level};")
            branch = "else if"
    indent = "    else " if controls else "    "
    lines.append(f"{indent}{state[0]} <= {verilog_expression(function['next_state'].tree)};")
    lines.append("")

    # outputs
    for name in function["outputs"]:
        lines.append(f"  assign {name} = {verilog_expression(function['functions'][name].tree)};")
    lines.append("")

    lines.append("  specify")
    lines.extend(timing)
    lines.append("  endspecify")
    lines.append("endmodule")
    lines.append("`endcelldefine")
    return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--liberty", type=Path, required=True, help="typical Liberty to read")
    parser.add_argument("--function", type=Path, help="function table (default cells/CELL/function.toml)")
    parser.add_argument("--out", type=Path, help="Verilog to write (default verilog/CELL.v)")


def main(args):
    function_path = args.function or ROOT / "cells" / args.cell / "function.toml"
    text = model(args.cell, args.liberty, function_path)
    out = args.out or ROOT / "verilog" / f"{args.cell}.v"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    print(f"ilseq verilog: wrote {out}")
    return 0
