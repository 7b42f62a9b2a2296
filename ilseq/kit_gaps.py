"""Kit gaps"""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ilseq import ROOT
from ilseq.files import read_toml
from ilseq.liberty_reader import LibertyError, parse_function, read_liberty

KIT = "ihp-sg13g2"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PLAN = Path(__file__).resolve().parent / "planned_cells.toml"
DEFAULT_OUT = "doc/kit_gaps.md"

# next-state function of each planned logic, with IQ as the stored state
LOGIC = {
    "none": "D",
    "and2": "A*B",
    "mux2": "(S*A1)+(!S*A0)",
}
ENABLE = "(EN*({logic}))+(!EN*IQ)"
PLAN_KEYS = {
    "name": str,
    "reset": bool,
    "set": bool,
    "enable": bool,
    "scan": bool,
    "logic": str,
    "drive": int,
    "outputs": list,
}
OUTPUT_KINDS = ("Q", "Q_N")
SEQUENTIAL_GROUPS = ("ff", "ff_bank", "latch", "latch_bank", "statetable")
GAP_DIMENSIONS = ("rs", "scan", "logic", "outputs", "drive")


@dataclass
class PlannedCell:
    name: str
    reset: bool
    set: bool
    enable: bool
    scan: bool
    logic: str
    drive: int
    outputs: tuple

    @property
    def function(self):
        text = LOGIC[self.logic]
        if self.enable:
            text = ENABLE.format(logic=text)
        return parse_function(text)


@dataclass
class KitFlop:
    name: str
    area: float
    drive: int
    rising: bool
    clock_pins: list
    clear: object
    preset: object
    next_state: object
    mission: object
    scan: bool
    state: str
    inverted_state: str
    outputs: tuple
    inputs: list
    usable: bool


@dataclass
class KitGate:
    name: str
    area: float
    drive: int
    function: object


@dataclass
class Kit:
    library: str
    revision: str
    flops: list
    gates: list
    cell_count: int


@dataclass
class StandIn:
    cells: list
    area: float
    ties: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def key(self):
        return (round(self.area, 6), len(self.cells), len(self.ties), tuple(self.cells))


@dataclass
class Row:
    cell: PlannedCell
    exact: bool
    stand_in: object
    reason: str


# planned cells

def load_plan(path=PLAN):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"planned cell list not found: {path}")
    data = read_toml(path, "planned cell list")
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{path}: no [[cell]] entries")

    cells = []
    for index, entry in enumerate(entries, start=1):
        label = f"{path}: cell {index} ({entry.get('name', 'no name')})"
        missing = [key for key in PLAN_KEYS if key not in entry]
        if missing:
            raise ValueError(f"{label}: missing {', '.join(missing)}")
        unknown = [key for key in entry if key not in PLAN_KEYS]
        if unknown:
            raise ValueError(f"{label}: unknown key {', '.join(unknown)}")
        for key, kind in PLAN_KEYS.items():
            if type(entry[key]) is not kind:
                raise ValueError(f"{label}: {key} must be a {kind.__name__}")
        if entry["logic"] not in LOGIC:
            raise ValueError(f"{label}: logic {entry['logic']!r} is not one of {', '.join(LOGIC)}")
        if entry["drive"] < 1:
            raise ValueError(f"{label}: drive must be at least 1")
        if not entry["outputs"] or any(output not in OUTPUT_KINDS for output in entry["outputs"]):
            raise ValueError(f"{label}: outputs must list Q and/or Q_N")
        entry = dict(entry, outputs=tuple(sorted(entry["outputs"])))
        cells.append(PlannedCell(**entry))

    names = [cell.name for cell in cells]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise ValueError(f"{path}: cell {', '.join(duplicates)} listed twice")
    return cells


# kit model

def drive_of(name):
    match = re.search(r"_(\d+)$", name)
    return int(match.group(1)) if match else 0


def read_kit(path):
    path = Path(path)
    library = read_liberty(path)
    revision = library.attribute("revision") or ""
    revision = revision.replace("$Revision:", "").replace("$", "").strip()
    flops = []
    gates = []
    cells = library.children("cell")

    for cell in cells:
        def function_of(group, attribute, required=True):
            text = group.attribute(attribute)
            line = group.attribute_line(attribute) or group.line
            if text is None:
                if required:
                    raise LibertyError(path, group.line, f"cell {cell.name}: {group.kind} group has no {attribute}")
                return None
            try:
                return parse_function(text)
            except ValueError as error:
                raise LibertyError(path, line, f"cell {cell.name}: {error}") from None

        # read area
        area_text = cell.attribute("area")
        if area_text is None:
            raise LibertyError(path, cell.line, f"cell {cell.name} has no area")
        try:
            area = float(area_text)
        except ValueError:
            raise LibertyError(path, cell.attribute_line("area"), f"cell {cell.name}: area {area_text!r} is not a number") from None
        usable = (cell.attribute("dont_use") or "").lower() != "true"

        # collect pins
        pins = {}
        for pin in cell.children("pin"):
            for pin_name in pin.args:
                pins[pin_name] = pin
        inputs = sorted(name for name, pin in pins.items() if pin.attribute("direction") == "input")

        # describe flip-flops
        ff = cell.child("ff")
        if ff is not None:
            if len(ff.args) < 2:
                raise LibertyError(path, ff.line, f"cell {cell.name}: ff group needs two state names")
            state, inverted_state = ff.args[0], ff.args[1]
            clock = function_of(ff, "clocked_on")
            next_state = function_of(ff, "next_state")
            mission = next_state
            test_cell = cell.child("test_cell")
            if test_cell is not None:
                test_ff = test_cell.child("ff")
                if test_ff is None:
                    raise LibertyError(path, test_cell.line, f"cell {cell.name}: test_cell has no ff group")
                mission = function_of(test_ff, "next_state")

            outputs = []
            for name, pin in sorted(pins.items()):
                if pin.attribute("direction") != "output" or pin.attribute("function") is None:
                    continue
                output = function_of(pin, "function")
                kind = state_output(output, state, inverted_state)
                if kind:
                    outputs.append(kind)
            flops.append(
                KitFlop(
                    name=cell.name,
                    area=area,
                    drive=drive_of(cell.name),
                    rising=len(clock.variables) == 1 and clock.evaluate({clock.variables[0]: True}),
                    clock_pins=clock.variables,
                    clear=function_of(ff, "clear", required=False),
                    preset=function_of(ff, "preset", required=False),
                    next_state=next_state,
                    mission=mission,
                    scan=test_cell is not None,
                    state=state,
                    inverted_state=inverted_state,
                    outputs=tuple(sorted(set(outputs))),
                    inputs=inputs,
                    usable=usable,
                )
            )
            continue
        if any(cell.child(kind) is not None for kind in SEQUENTIAL_GROUPS):
            continue

        # keep gates with one plain output
        outputs = [
            pin for pin in pins.values()
            if pin.attribute("direction") == "output"
            and pin.attribute("function") is not None
            and pin.attribute("three_state") is None
        ]
        if usable and len(outputs) == 1:
            gates.append(KitGate(cell.name, area, drive_of(cell.name), function_of(outputs[0], "function")))

    return Kit(library.name, revision, flops, gates, len(cells))


def state_output(function, state, inverted_state):
    if not set(function.variables) <= {state, inverted_state}:
        return None
    values = [function.evaluate({state: level, inverted_state: not level}) for level in (False, True)]
    if values == [False, True]:
        return "Q"
    if values == [True, False]:
        return "Q_N"
    return None


# function matching

def reach(function, needed, state=None, inverted_state=None, fixed=()):
    """Ties of function's inputs that turn it into needed up to a renaming of inputs, or None"""
    own = {state, inverted_state}
    inputs = [name for name in function.variables if name not in own and name not in fixed]
    wanted = [name for name in needed.variables if name != "IQ"]
    if len(wanted) > len(inputs):
        return None
    uses_state = "IQ" in needed.variables

    for kept in itertools.combinations(inputs, len(wanted)):
        tied = [name for name in inputs if name not in kept]
        for levels in itertools.product((False, True), repeat=len(tied)):
            ties = dict(zip(tied, levels))
            for order in itertools.permutations(kept):
                if same_function(function, needed, ties, order, wanted, state, inverted_state, uses_state):
                    return ties, dict(zip(wanted, order))
    return None


def same_function(function, needed, ties, order, wanted, state, inverted_state, uses_state):
    for levels in itertools.product((False, True), repeat=len(wanted)):
        for stored in ((False, True) if uses_state or state in function.variables else (False,)):
            values = dict(ties)
            values.update(zip(order, levels))
            if state:
                values[state] = stored
                values[inverted_state] = not stored
            wanted_values = dict(zip(wanted, levels))
            wanted_values["IQ"] = stored
            if function.evaluate(values) != needed.evaluate(wanted_values):
                return False
    return True


def equivalent(function, needed, state=None, inverted_state=None):
    found = reach(function, needed, state, inverted_state)
    return found is not None and not found[0]


def release(function):
    """Pin levels that keep an asynchronous clear or preset inactive"""
    for levels in itertools.product((True, False), repeat=len(function.variables)):
        values = dict(zip(function.variables, levels))
        if not function.evaluate(values):
            return values
    return None


def gate_function(needed):
    """The planned data function with the fed-back state as an ordinary input"""
    text = needed.text
    return parse_function(re.sub(r"\bIQ\b", "Q", text))


# nearest kit cells

def exact_matches(cell, kit):
    needed = cell.function
    found = [
        flop for flop in kit.flops
        if flop.usable
        and flop.rising
        and (flop.clear is not None, flop.preset is not None) == (cell.reset, cell.set)
        and flop.scan == cell.scan
        and flop.outputs == cell.outputs
        and flop.drive == cell.drive
        and equivalent(flop.mission, needed, flop.state, flop.inverted_state)
    ]
    return sorted(found, key=lambda flop: (round(flop.area, 6), flop.name))


def flop_ties(cell, flop):
    """Ties that release the clear and preset the planned cell does not have"""
    ties = {}
    for wanted, function in ((cell.reset, flop.clear), (cell.set, flop.preset)):
        if function is not None and not wanted:
            levels = release(function)
            if levels is None:
                return None
            ties.update(levels)
    return ties


def flop_options(cell, flop, needed, gates):
    """Ways one kit flip-flop, with a gate in front of D if needed, gives the planned data function"""
    ties = flop_ties(cell, flop)
    if ties is None:
        return []
    function = flop.mission if cell.scan else flop.next_state
    fixed = tuple(ties)
    options = []

    # try flip-flop alone
    found = reach(function, needed, flop.state, flop.inverted_state, fixed)
    if found is not None:
        data_ties, mapping = found
        notes = []
        if flop.scan and not cell.scan and set(mapping.values()) & scan_pins(flop):
            notes.append("scan mux serves as the data mux")
        notes += pin_notes(mapping)
        options.append(stand_in([flop], {**ties, **data_ties}, notes, flop, used_pins(cell, flop, mapping)))

    # try flip-flop with a gate
    if needed.variables != ["D"]:
        plain = reach(function, parse_function("D"), flop.state, flop.inverted_state, fixed)
        gate = smallest_gate(gate_function(needed), gates)
        if plain is not None and gate is not None:
            gate_cell, gate_ties, gate_mapping = gate
            data_ties, mapping = plain
            note = f"{gate_cell.name} in front of D"
            if "IQ" in needed.variables:
                note += " with Q fed back"
            if pin_notes(gate_mapping):
                note += f" ({', '.join(pin_notes(gate_mapping))})"
            notes = [note] + [f"{gate_cell.name} {text}" for text in tie_notes(gate_ties)]
            option = stand_in([flop], {**ties, **data_ties}, [], flop, used_pins(cell, flop, mapping))
            option.cells.append(gate_cell)
            option.area += gate_cell.area
            option.notes.extend(notes)
            options.append(option)
    return options


def used_pins(cell, flop, mapping):
    used = set(mapping.values())
    if cell.reset:
        used |= set(flop.clear.variables)
    if cell.set:
        used |= set(flop.preset.variables)
    if cell.scan:
        used |= scan_pins(flop)
    return used


def scan_pins(flop):
    return set(flop.next_state.variables) - set(flop.mission.variables)


def stand_in(cells, ties, notes, flop, used):
    # tie every input the stand-in leaves unused, so that none floats
    unused = set(flop.inputs) - set(flop.clock_pins) - used - set(ties)
    ties = dict(ties)
    ties.update({name: False for name in unused})
    return StandIn(list(cells), sum(cell.area for cell in cells), ties, tie_notes(ties) + list(notes))


def pin_notes(mapping):
    """Planned pins that land on kit pins of another name"""
    if all(planned == kit for planned, kit in mapping.items()):
        return []
    return [f"{planned} on {kit}" for planned, kit in sorted(mapping.items())]


def tie_notes(ties):
    notes = []
    for level, word in ((True, "high"), (False, "low")):
        names = sorted(name for name, value in ties.items() if value is level)
        if names:
            joined = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
            notes.append(f"{joined} tied {word}")
    return notes


def smallest_gate(needed, gates):
    found = []
    for gate in gates:
        result = reach(gate.function, needed)
        if result is not None:
            found.append((round(gate.area, 6), len(result[0]), gate.name, gate, result))
    if not found:
        return None
    best = min(found, key=lambda item: item[:3])
    return best[3], best[4][0], best[4][1]


def smallest_buffer(drive, gates):
    buffer = parse_function("A")
    found = [
        gate for gate in gates
        if gate.drive >= drive and single_input(gate.function) and reach(gate.function, buffer) is not None
    ]
    return min(found, key=lambda gate: (round(gate.area, 6), gate.name)) if found else None


def single_input(function):
    return len(function.variables) == 1


def nearest(cell, kit):
    """The kit's exact match or its smallest stand-in for a planned cell"""
    exact = exact_matches(cell, kit)
    if exact:
        flop = exact[0]
        return Row(cell, True, StandIn([flop], flop.area), "")

    # filter flip-flops by what cannot be tied away
    if not kit.flops:
        return Row(cell, False, None, "the Liberty has no flip-flop")
    flops = [flop for flop in kit.flops if flop.rising]
    filters = [
        (True, lambda flop: True, "a rising clock edge"),
        (cell.reset, lambda flop: flop.clear is not None, "a reset"),
        (cell.set, lambda flop: flop.preset is not None, "a set" + (" with the reset" if cell.reset else "")),
        (cell.scan, lambda flop: flop.scan, "scan" + (" with the reset or set" if cell.reset or cell.set else "")),
        (True, lambda flop: set(cell.outputs) <= set(flop.outputs), "the output " + " and ".join(cell.outputs)),
    ]
    for wanted, keep, feature in filters:
        if not wanted:
            continue
        barred = [flop for flop in flops if keep(flop) and not flop.usable]
        flops = [flop for flop in flops if keep(flop)]
        if not any(flop.usable for flop in flops):
            reason = f"no usable kit flip-flop has {feature}"
            if barred:
                single = len(barred) == 1
                names = join_words(flop.name for flop in barred)
                reason += f" ({names} {'has' if single else 'have'} {feature} but {'is' if single else 'are'} marked dont_use)"
            return Row(cell, False, None, reason)
    flops = [flop for flop in flops if flop.usable]

    # match function, then drive
    needed = cell.function
    options = [option for flop in flops for option in flop_options(cell, flop, needed, kit.gates)]
    if not options:
        return Row(cell, False, None, f"no kit flip-flop or gate gives {describe_logic(cell)}")
    driven = []
    buffer = smallest_buffer(cell.drive, kit.gates)
    for option in options:
        if option.cells[0].drive >= cell.drive:
            driven.append(option)
        elif buffer is not None:
            option.cells.append(buffer)
            option.area += buffer.area
            option.notes.append(f"{buffer.name} on Q")
            driven.append(option)
    if not driven:
        return Row(cell, False, None, f"no kit flip-flop or buffer reaches drive {cell.drive}")
    return Row(cell, False, min(driven, key=StandIn.key), "")


# wording

def describe_logic(cell):
    if cell.enable:
        return "the enable"
    return {"none": "a plain D input", "and2": "the AND2 in front of D", "mux2": "the 2:1 mux in front of D"}[cell.logic]


def describe(features, dimensions, plural=False, explicit=False):
    before = []
    after = []
    if "scan" in dimensions:
        if features["scan"]:
            before.append("scan")
        elif explicit:
            before.append("non-scan")
    if "logic" in dimensions:
        if features["enable"]:
            before.append("enable")
        if features["logic"] == "and2":
            after.append("with an AND2 in front of D")
        elif features["logic"] == "mux2":
            after.append("with a 2:1 mux in front of D")
        elif features["logic"] == "none" and explicit and not features["enable"]:
            after.append("with a plain D input")
    if "rs" in dimensions:
        levels = (features["reset"], features["set"])
        if levels == (False, True):
            before.insert(0, "set-only")
        else:
            after.insert(0, {
                (False, False): "without reset or set",
                (True, False): "with reset",
                (True, True): "with reset and set",
            }[levels])
    if "outputs" in dimensions:
        after.append("with " + " and ".join(features["outputs"]) + (" only" if len(features["outputs"]) == 1 else ""))
    if "drive" in dimensions:
        after.append(f"of drive {features['drive']}")
    text = " ".join(before + ["flip-flops" if plural else "flip-flop"])
    if after:
        text += " " + ", ".join(after)
    return text


def features_of(cell):
    return {
        "reset": cell.reset,
        "set": cell.set,
        "scan": cell.scan,
        "enable": cell.enable,
        "logic": cell.logic,
        "outputs": cell.outputs,
        "drive": cell.drive,
    }


def kit_features(flop):
    return {"reset": flop.clear is not None, "set": flop.preset is not None, "scan": flop.scan}


def flop_matches(flop, cell, dimension):
    if dimension == "rs":
        return (flop.clear is not None, flop.preset is not None) == (cell.reset, cell.set)
    if dimension == "scan":
        return flop.scan == cell.scan
    if dimension == "logic":
        return equivalent(flop.mission, cell.function, flop.state, flop.inverted_state)
    if dimension == "outputs":
        return flop.outputs == cell.outputs
    return flop.drive == cell.drive


def gaps(rows, kit):
    """The smallest sets of features that no kit flip-flop has, for each planned cell without a match"""
    flops = [flop for flop in kit.flops if flop.rising and flop.usable]
    found = {}
    for row in rows:
        if row.exact:
            continue
        for size in range(1, len(GAP_DIMENSIONS) + 1):
            missing = [
                dimensions for dimensions in itertools.combinations(GAP_DIMENSIONS, size)
                if not any(all(flop_matches(flop, row.cell, d) for d in dimensions) for flop in flops)
            ]
            if missing:
                break
        for dimensions in missing:
            phrase = describe(features_of(row.cell), dimensions, explicit=True)
            if dimensions == ("logic",) and not row.cell.scan and any(
                flop.scan and equivalent(flop.next_state, row.cell.function, flop.state, flop.inverted_state)
                for flop in flops
            ):
                phrase += " except through a scan mux"
            found.setdefault(phrase, []).append(row.cell.name)
    return found


def join_words(words):
    words = list(words)
    if len(words) <= 1:
        return "".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def display_name(path):
    """The Liberty's name relative to the kit or the repository, never a machine path"""
    path = Path(path).resolve()
    bases = []
    if os.environ.get("PDK_ROOT"):
        bases.append(Path(os.environ["PDK_ROOT"]).resolve())
    bases.append(ROOT)
    for base in bases:
        try:
            return path.relative_to(base).as_posix()
        except ValueError:
            pass
    return path.name


def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set, so the kit's Liberty cannot be found (or pass --liberty)")
    return Path(pdk_root) / KIT / KIT_LIBERTY


# report

def render(rows, kit, liberty_name):
    lines = [
        f"<!-- Generated by `ilseq kit-gaps` from {liberty_name}. Do not edit. -->",
        "# Kit gaps",
        "",
        "This page compares each planned ilseq cell with the cells of the kit's Liberty "
        f"{liberty_name} (library {kit.library}"
        + (f", revision {kit.revision}" if kit.revision else "")
        + "). A kit flip-flop is an exact match when it has the same reset, set, scan, "
        "next-state function, outputs and drive. Otherwise the nearest is the smallest total area of one "
        "kit flip-flop with its unused pins tied, the smallest kit gate that supplies missing logic in front "
        "of D, and the smallest kit buffer on Q when the flip-flop's drive is too low. Cells marked dont_use "
        "are left out.",
        "",
        "You rebuild this page with `python3 -m ilseq kit-gaps` after a change to the kit or to the "
        "planned cells in ilseq/planned_cells.toml.",
        "",
        "| Planned cell | Function | Kit's nearest | Area (um2) | Exact in kit | Connection |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        function = describe(features_of(row.cell), ("rs", "scan", "logic"))
        if row.stand_in is None:
            cells, area, connection = "none", "", row.reason
        else:
            cells = " + ".join(cell.name for cell in row.stand_in.cells)
            area = f"{row.stand_in.area:.2f}"
            connection = ", ".join(row.stand_in.notes) if row.stand_in.notes else "as is"
        exact = "yes" if row.exact else "no"
        lines.append(f"| {row.cell.name} | {function} | {cells} | {area} | {exact} | {escape(connection)} |")
    lines.append("")

    # write gap paragraph
    rising = [flop for flop in kit.flops if flop.rising and flop.usable]
    if not rising:
        lines.append("The Liberty has no usable rising-edge flip-flop, so no planned cell has a kit counterpart.")
    else:
        found = gaps(rows, kit)
        matched = [row.cell.name for row in rows if row.exact]
        text = []
        if found:
            items = [f"no {phrase} ({', '.join(names)})" for phrase, names in found.items()]
            lead = "Leaving out its dont_use cells, the kit has" if any(not flop.usable for flop in kit.flops) else "The kit has"
            text.append(f"{lead} {join_words(items)}.")
        if matched:
            text.append(f"It has an exact match for {join_words(matched)}.")
        else:
            text.append("It has an exact match for no planned cell.")
        lines.append(" ".join(text))
    barred = [flop for flop in kit.flops if not flop.usable]
    if barred:
        items = [f"{flop.name} ({describe(kit_features(flop), ('rs', 'scan'))})" for flop in barred]
        lines += ["", f"The Liberty marks {join_words(items)} dont_use, so {'it is' if len(barred) == 1 else 'they are'} left out of the comparison."]
    lines.append("")

    # list kit flip-flops
    lines += [
        "## Kit flip-flops",
        "",
        "These are the flip-flops the Liberty holds, with the groups the comparison reads.",
        "",
        "| Kit cell | Area (um2) | Clock | Reset | Set | Scan | Next state | Outputs | Drive | dont_use |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for flop in sorted(kit.flops, key=lambda flop: flop.name):
        clock = flop.clock_pins[0] + " rising" if flop.rising else "other"
        lines.append(
            f"| {flop.name} | {flop.area:.2f} | {clock} "
            f"| {escape(flop.clear.text) if flop.clear else 'none'} "
            f"| {escape(flop.preset.text) if flop.preset else 'none'} "
            f"| {'yes' if flop.scan else 'no'} "
            f"| {escape(flop.next_state.text)} "
            f"| {' and '.join(flop.outputs) or 'none'} "
            f"| {flop.drive or 'unknown'} "
            f"| {'no' if flop.usable else 'yes'} |"
        )
    if not kit.flops:
        lines.append("| none | | | | | | | | | |")
    lines.append("")
    return "\n".join(lines)


def escape(text):
    return text.replace("|", "\\|")


# command

def add_arguments(parser):
    parser.add_argument("--liberty", type=Path, help=f"Liberty to read (default $PDK_ROOT/{KIT}/{KIT_LIBERTY})")
    parser.add_argument("--out", type=Path, default=ROOT / DEFAULT_OUT, help=f"Markdown to write (default {DEFAULT_OUT})")


def build(liberty, plan=PLAN):
    cells = load_plan(plan)
    kit = read_kit(liberty)
    rows = [nearest(cell, kit) for cell in cells]
    return rows, kit


def main(args):
    liberty = args.liberty or default_liberty()
    print(f"kit-gaps: reading {display_name(liberty)}")
    rows, kit = build(liberty)
    print(f"kit-gaps: {kit.cell_count} cells, {len(kit.flops)} flip-flops, {len(kit.gates)} gates")

    for row in rows:
        if row.stand_in is None:
            print(f"  {row.cell.name}: none ({row.reason})")
        else:
            names = " + ".join(cell.name for cell in row.stand_in.cells)
            exact = "exact" if row.exact else "nearest"
            print(f"  {row.cell.name}: {exact} {names} ({row.stand_in.area:.2f} um2)")

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(rows, kit, display_name(liberty)), encoding="utf-8")
    print(f"kit-gaps: wrote {display_name(args.out)}")
    return 0
