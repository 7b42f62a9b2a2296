"""Block figure of merit"""

import math
import os
from collections import namedtuple
from pathlib import Path

from ilseq.liberty_reader import LibertyError, read_liberty
from ilseq.verilog import LOAD_VARIABLES, TRANSITION_NS, Reader

KIT_CELL = "sg13g2_dfrbpq_1"
CORNER = "typ_1p20V_25C"
KIT_LIBERTY = f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{CORNER}.lib"

# the block case: ideal clock, D fed from an input port, Q driving an output port (ns, pF)
CLOCK_PERIOD_NS = 1.0
CLOCK_SLEW_NS = 0.0966
INPUT_DELAY_MIN_NS = 0.1
INPUT_TRANSITION_NS = 0.0966
OUTPUT_DELAY_NS = 0.2
OUTPUT_LOAD_PF = 0.0234

EDGES = ("rise", "fall")

Slacks = namedtuple("Slacks", ["input_hold_ps", "output_setup_ps"])


class MeritError(ValueError):
    """A figure of merit that cannot be computed"""


# Liberty

class IndexReader(Reader):
    """Reader at a chosen load and at chosen CLK and D slews"""

    def __init__(self, library, path, load, clock_slew=TRANSITION_NS, data_slew=TRANSITION_NS):
        super().__init__(library, path)
        self.load = load

        # Every table read here hangs on an arc from CLK, so input_net_transition is CLK's slew.
        self.slews = {"input_net_transition": clock_slew, "related_pin_transition": clock_slew,
                      "constrained_pin_transition": data_slew}

    def coordinate(self, variable, group, where):
        if variable in LOAD_VARIABLES:
            return self.load / self.load_pf
        if variable in self.slews:
            return self.slews[variable] / self.time_ns
        return super().coordinate(variable, group, where)


def timing_group(cell_group, pin, kind, path):
    found = [timing for group in cell_group.children("pin") if pin in group.args
             for timing in group.children("timing")
             if timing.attribute("timing_type") == kind and timing.attribute("related_pin") == "CLK"]
    if len(found) != 1:
        raise LibertyError(path, cell_group.line, f"cell {cell_group.name} has {len(found)}"
                                                  f" {kind} timing groups on {pin} from CLK")
    return found[0]


def read_cell(path, cell, load, clock_slew=TRANSITION_NS, data_slew=TRANSITION_NS):
    """Reader and cell group of one cell of a Liberty"""
    path = Path(path)
    if not path.is_file():
        raise MeritError(f"Liberty {path} not found")
    library = read_liberty(path)
    reader = IndexReader(library, path, load, clock_slew, data_slew)
    groups = [group for group in library.children("cell") if group.name == cell]
    if len(groups) != 1:
        raise LibertyError(path, library.line, f"has {len(groups)} cells {cell}")
    return reader, groups[0]


def edge_tables(reader, cell_group, pin, kind, name):
    """The table of each edge of the timing group from CLK to pin (ps); name holds {edge}"""
    cell = cell_group.name
    arc = timing_group(cell_group, pin, kind, reader.path)
    figures = {}
    for edge in EDGES:
        table = reader.table(arc, name.format(edge=edge), f"cell {cell} pin {pin}")
        if table is None:
            raise LibertyError(reader.path, arc.line, f"cell {cell} pin {pin} {kind} has no"
                                                      f" {name.format(edge=edge)}")
        figures[edge] = table.ns * 1e3
    return figures


def clock_to_q(reader, cell_group):
    """cell_rise and cell_fall of the CLK to Q arc (ps)"""
    return edge_tables(reader, cell_group, "Q", "rising_edge", "cell_{edge}")


def liberty_timing(path, cell, load):
    """Clock to Q of each Q edge and the larger D hold, from a Liberty (ps)"""
    reader, group = read_cell(path, cell, load)
    timing = clock_to_q(reader, group)
    hold = timing_group(group, "D", "hold_rising", reader.path)
    timing["hold"] = reader.larger(hold, f"cell {cell} pin D").ns * 1e3
    return timing


def block_timing(path, cell):
    """Hold of D of each D edge and clock to Q of each Q edge at the block case (ps)"""
    reader, group = read_cell(path, cell, OUTPUT_LOAD_PF, CLOCK_SLEW_NS, INPUT_TRANSITION_NS)
    hold = edge_tables(reader, group, "D", "hold_rising", "{edge}_constraint")
    return hold, clock_to_q(reader, group)


# slacks

def worst(figures, what):
    """The larger figure of the two edges (ps)"""
    missing = [edge for edge in EDGES if edge not in figures]
    if missing:
        raise MeritError(f"{what} has no {' or '.join(missing)} figure")
    for edge in EDGES:
        if not isinstance(figures[edge], (int, float)) or not math.isfinite(figures[edge]):
            raise MeritError(f"{what} {edge} {figures[edge]!r} is not a number of ps")
    return max(figures[edge] for edge in EDGES)


def block_slacks(hold, delay):
    """Input hold slack and output setup slack (ps) from the hold of D and the clock to Q of each edge (ps)"""
    input_hold = INPUT_DELAY_MIN_NS * 1e3 - worst(hold, "hold of D")
    output_setup = (CLOCK_PERIOD_NS - OUTPUT_DELAY_NS) * 1e3 - worst(delay, "clock to Q")
    return Slacks(input_hold, output_setup)


def liberty_slacks(path, cell):
    """Both slacks of a cell of a Liberty (ps)"""
    return block_slacks(*block_timing(path, cell))


def kit_liberty(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeritError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(pdk_root) / KIT_LIBERTY


# command

def report(cell, liberty, kit_path):
    """Lines that give both cells' figures side by side"""
    columns = {}
    for name, path in ((cell, liberty), (KIT_CELL, kit_path)):
        hold, delay = block_timing(path, name)
        slacks = block_slacks(hold, delay)
        columns[name] = [max(hold.values()), max(delay.values()), slacks.input_hold_ps, slacks.output_setup_ps]
    labels = ["hold of D (ps)", "clock to Q (ps)", "input hold slack (ps)", "output setup slack (ps)"]
    width = max(len(label) for label in labels)
    column = max(len(cell), len(KIT_CELL))
    lines = [f"{CORNER}: clock {CLOCK_PERIOD_NS:g} ns of {CLOCK_SLEW_NS:g} ns slew, D from an input"
             f" {INPUT_DELAY_MIN_NS:g} ns min and {INPUT_TRANSITION_NS:g} ns transition, Q to an output"
             f" {OUTPUT_DELAY_NS:g} ns and {OUTPUT_LOAD_PF:g} pF",
             f"{'':{width}}  {cell:>{column}}  {KIT_CELL:>{column}}"]
    for k, label in enumerate(labels):
        lines.append(f"{label:{width}}  {columns[cell][k]:{column}.1f}  {columns[KIT_CELL][k]:{column}.1f}")
    return lines


def add_arguments(parser):
    parser.add_argument("liberty", type=Path, help="Liberty of the cell at typ_1p20V_25C")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("--kit-liberty", type=Path, help=f"the kit's Liberty (default $PDK_ROOT/{KIT_LIBERTY})")


def main(args):
    for line in report(args.cell, args.liberty, args.kit_liberty or kit_liberty()):
        print(line)
    return 0
