#!/usr/bin/env python3
"""An ilseq cell beside the kit cells it replaces"""

import os
import sys
from pathlib import Path

# Import the package of the tree this script sits in, which under a planted
# fault is a copy of the project and not the installed one.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import study  # noqa: E402
from ilseq import merit  # noqa: E402
from ilseq.characterise import Ngspice, clock_pwl, level_pwl, ramp, tran  # noqa: E402
from ilseq.liberty_reader import LibertyError, read_liberty  # noqa: E402
from study import BenchError  # noqa: E402

CELL = "ilseq_dfq_1"
KIT_CELL = "sg13g2_dfrbpq_1"
MUX_CELL = "sg13g2_mux2_1"
TAGS = {"ilseq": CELL, "kit": KIT_CELL}
KIT_NETLIST = Path("build") / "extracted" / f"{KIT_CELL}.spice"
MUX_NETLIST = Path("build") / "extracted" / f"{MUX_CELL}.spice"
LIBERTY = "build/lib/ilseq_{corner}.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# An enable cell stands beside the kit's mux in front of the kit's flip-flop, wired as
# one subcircuit with the enable cell's ports: S is EN, A1 is D, A0 is the flop's Q.
PAIR = "kit_mux2_dfrbpq_1"
PAIR_PORTS = ["Q", "CLK", "D", "EN", "VDD", "VSS"]
PAIR_NETS = {MUX_CELL: {"X": "dm", "A0": "Q", "A1": "D", "S": "EN", "VDD": "VDD", "VSS": "VSS"},
             KIT_CELL: {"Q": "Q", "CLK": "CLK", "D": "dm", "RESET_B": "VDD", "VDD": "VDD", "VSS": "VSS"}}

# the kit's index point: CLK and D slew (ns), load on Q (pF)
SLEW = 0.0966
LOAD = 0.0234

# timing copies: 50% times of the three clock edges, clock high time, D change
# before an edge, Q checks before the edge and after it, end of the run (ns)
EDGES = (1.0, 5.0, 9.0)
HIGH = 2.0
D_LEAD = 1.0
PRE_CHECK = 0.7
END_CHECK = 2.0
STOP = 12.0

# energy copies: 1 GHz clock rising at FIRST_RISE + k ns, whole cycles in the window
CYCLE = 1.0
FIRST_RISE = 0.25
ENERGY_WINDOW = (4.0, 11.0)
CLK_EDGE = 5.25
SETTLE = 0.3

# D sweeps: lead of D's 50% time before CLK's, first and last (ps). At typ the
# ilseq cell still captures a rising D 170 ps after CLK and the kit cell one
# 130 ps before it, so both ranges start where capture fails, and the least
# D-to-Q lies 5 to 8 steps inside either end.
SWEEPS = {"ilseq": (-200, -60), "kit": (100, 220)}
SWEEP_STEP = 10
# The same for an enable cell, EN high, and the kit's pair. On the schematic of
# ilseq_edfq_1 a rising D was captured 140 ps after CLK and a falling one 150 ps
# after it, and the pair captured D through the mux from 210 ps before CLK.
ENABLE_SWEEPS = {"ilseq": (-200, -30), "kit": (180, 320)}

# enable copy: EN falls and rises again in the low phase after the first edge, D and Q
# low, so that neither cell changes state (ns)
EN_CHANGES = (3.5, 4.25)

LOW_FRACTION = 0.1
EDGES_OF_Q = ("rise", "fall")


# cells

def is_enable(ports):
    return "EN" in ports


def read_kit(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist} not found: extract the kit cell first"
                         f" (signoff extract signoff/central.toml {cell})")
    return study.read_netlist(netlist, cell=cell, tie=False)


def pair_cell(mux, flop):
    """The mux and the flip-flop as one cell with the enable cell's ports"""
    lines = [f"* {mux.name} in front of {flop.name}'s D, RESET_B high",
             f".subckt {PAIR} {' '.join(PAIR_PORTS)}"]
    for kit in (mux, flop):
        nets = PAIR_NETS[kit.name]
        unknown = [port for port in kit.ports if port not in nets]
        if unknown:
            raise BenchError(f"{kit.path}: port {', '.join(unknown)} of {kit.name} has no net in the pair")
        lines.append(f"x{kit.name} {' '.join(nets[port] for port in kit.ports)} {kit.name}")
    lines.append(".ends")
    return study.Cell(PAIR, list(PAIR_PORTS), "\n".join(lines) + "\n", mux.path)


def kit_side(ports, kit_netlist=KIT_NETLIST, mux_netlist=MUX_NETLIST):
    """The kit cells of a deck and the one that stands beside a cell with these ports: the
    flip-flop, or for an enable cell the pair of mux and flip-flop"""
    flop = read_kit(kit_netlist, KIT_CELL)
    if not is_enable(ports):
        return [flop], flop
    mux = read_kit(mux_netlist, MUX_CELL)
    pair = pair_cell(mux, flop)
    return [mux, flop, pair], pair


def read_cells(netlist, kit_netlist, mux_netlist=MUX_NETLIST):
    """Subcircuit name and ports of each compared cell, by tag"""
    cell = study.read_netlist(netlist, tie=False)
    _, kit = kit_side(cell.ports, kit_netlist, mux_netlist)
    return {"ilseq": (cell.name, cell.ports), "kit": (kit.name, kit.ports)}


def instance(name, cell, ports, nets, supply):
    """An instance line; VDD, RESET_B and EN go to the copy's own supply, VSS to ground"""
    mapped = []
    for port in ports:
        if port in nets:
            mapped.append(nets[port])
        elif port in ("VDD", "RESET_B", "EN"):
            mapped.append(supply)
        elif port == "VSS":
            mapped.append("0")
        else:
            raise BenchError(f"port {port} of {cell} is not driven in the deck")
    return f"{name} {' '.join(mapped)} {cell}"


def sweep_leads(tag, sweeps=SWEEPS):
    if tag not in sweeps:
        return []
    first, last = sweeps[tag]
    return list(range(first, last + 1, SWEEP_STEP))


# deck

class Copy:
    """One instance with its own supply, clock and data sources"""

    def __init__(self, tag, name, cell, ports, vdd, load):
        self.id = f"{tag}_{name}"
        self.cell = cell
        self.ports = ports
        self.vdd = vdd
        self.load = load

    def lines(self, clock, data, enable=None):
        """Sources, instance and load; clock, data and enable are source values, and EN
        is held high without an enable"""
        i = self.id
        nets = {"Q": f"q_{i}", "CLK": f"clk_{i}", "D": f"d_{i}"}
        sources = [f"vdd_{i} vdd_{i} 0 {self.vdd:g}", f"vclk_{i} clk_{i} 0 {clock}", f"vd_{i} d_{i} 0 {data}"]
        if enable is not None:
            nets["EN"] = f"en_{i}"
            sources.append(f"ven_{i} en_{i} 0 {enable}")
        return sources + [instance(f"x_{i}", self.cell, self.ports, nets, f"vdd_{i}"),
                          f"cload_{i} q_{i} 0 {self.load:g}p"]

    def level(self, name, time):
        return f".meas tran {self.id}_{name} find v(q_{self.id}) at={time:.5f}n"


def write_parts(cells, vdd, load, sweeps=SWEEPS):
    """Independent decks: the clock-to-Q, energy and, for enable cells, EN copies of both cells,
    then each D sweep; each part is (name, body, measures it must give, measures that may fail)"""
    width = ramp(SLEW)
    second, third = EDGES[1:]
    half = vdd / 2
    timing_clock = f"PWL({clock_pwl(vdd, [(edge, edge + HIGH) for edge in EDGES], SLEW, STOP)})"
    pulses = [(FIRST_RISE + CYCLE * k, FIRST_RISE + CYCLE * (k + 0.5)) for k in range(int(STOP / CYCLE))]
    fast_clock = f"PWL({clock_pwl(vdd, pulses, SLEW, STOP)})"
    lines, names = [], []
    parts = []
    for tag, (cell, ports) in cells.items():
        lines.append(f"* {cell}")

        # measure clock to Q, Q rising at the second edge and falling at the third
        copy = Copy(tag, "cq", cell, ports, vdd, load)
        data = level_pwl(vdd, 0, [(second - D_LEAD, 1), (third - D_LEAD, 0)], SLEW, STOP)
        lines += copy.lines(timing_clock, f"PWL({data})")
        for edge, time in (("rise", second), ("fall", third)):
            lines.append(f".meas tran {copy.id}_{edge} trig v(clk_{copy.id}) val={half:g}"
                         f" rise=1 td={time - width:.5f}n targ v(q_{copy.id}) val={half:g}"
                         f" {edge}=1 td={time - width:.5f}n")
            names.append(f"{copy.id}_{edge}")
        for k, time in enumerate((second - PRE_CHECK, third - PRE_CHECK, STOP - 0.2)):
            lines.append(copy.level(f"level{k}", time))
            names.append(f"{copy.id}_level{k}")

        # measure supply energy and clock charge with D held
        for level in ("low", "high"):
            copy = Copy(tag, level, cell, ports, vdd, load)
            lines += copy.lines(fast_clock, f"{vdd if level == 'high' else 0:g}")
            lines.append(f".meas tran {copy.id}_energy integ i(vdd_{copy.id})"
                         f" from={ENERGY_WINDOW[0]:.5f}n to={ENERGY_WINDOW[1]:.5f}n")
            for edge, time in (("rise", CLK_EDGE), ("fall", CLK_EDGE + CYCLE / 2)):
                lines.append(f".meas tran {copy.id}_clk_{edge} integ i(vclk_{copy.id})"
                             f" from={time - width / 2:.5f}n to={time + width / 2 + SETTLE:.5f}n")
            lines += [copy.level("level0", ENERGY_WINDOW[0]), copy.level("level1", ENERGY_WINDOW[1])]
            names += [f"{copy.id}_{name}" for name in ("energy", "clk_rise", "clk_fall",
                                                        "level0", "level1")]

        # measure EN's charge, or the mux's S, with D and Q low
        if is_enable(ports):
            copy = Copy(tag, "en", cell, ports, vdd, load)
            enable = level_pwl(vdd, 1, [(EN_CHANGES[0], 0), (EN_CHANGES[1], 1)], SLEW, STOP)
            lines += copy.lines(timing_clock, "0", f"PWL({enable})")
            for edge, time in (("fall", EN_CHANGES[0]), ("rise", EN_CHANGES[1])):
                lines.append(f".meas tran {copy.id}_{edge} integ i(ven_{copy.id})"
                             f" from={time - width / 2:.5f}n to={time + width / 2 + SETTLE:.5f}n")
            lines += [copy.level("level0", EN_CHANGES[0] - 0.2), copy.level("level1", STOP - 0.2)]
            names += [f"{copy.id}_{name}" for name in ("rise", "fall", "level0", "level1")]
    parts.append(("timing", "\n".join(lines + [tran("delay", STOP)]) + "\n", names, []))

    # sweep D toward the second edge, one deck a cell and D edge
    for tag, (cell, ports) in cells.items():
        for edge in EDGES_OF_Q:
            lines, names, optional = [f"* {cell}, D {edge}"], [], []
            start, after = (0, 1) if edge == "rise" else (1, 0)
            for k, lead in enumerate(sweep_leads(tag, sweeps)):
                copy = Copy(tag, f"{edge}{k}", cell, ports, vdd, load)
                data = level_pwl(vdd, start, [(second - lead / 1000, after)], SLEW, STOP)
                lines += copy.lines(timing_clock, f"PWL({data})")
                lines.append(f".meas tran {copy.id}_dq trig v(d_{copy.id}) val={half:g}"
                             f" {edge}=1 td={second - D_LEAD:.5f}n targ v(q_{copy.id})"
                             f" val={half:g} {edge}=1 td={second - D_LEAD:.5f}n")
                lines += [copy.level("level0", second - PRE_CHECK),
                          copy.level("level1", second + END_CHECK)]
                optional.append(f"{copy.id}_dq")
                names += [f"{copy.id}_level0", f"{copy.id}_level1"]
            if names:
                # the sweep's last measure is END_CHECK after the second edge
                stop = second + END_CHECK + 0.1
                parts.append((f"{tag}_{edge}", "\n".join(lines + [tran("delay", stop)]) + "\n",
                              names, optional))
    return parts


# reduction

def value(values, name):
    if values.get(name) is None:
        raise BenchError(f"measure {name} is missing")
    return values[name]


def check_level(values, name, vdd, level, what):
    found = value(values, name) / vdd
    if abs(found - level) > LOW_FRACTION:
        raise BenchError(f"{what}: Q is {found:.3f} VDD, expected {level}")


def clock_to_q(values, tag, vdd):
    """Clock to Q of a rising and a falling Q (ps)"""
    for k, level in enumerate((0, 1, 0)):
        check_level(values, f"{tag}_cq_level{k}", vdd, level, f"{tag} clock-to-Q copy, check {k}")
    return {edge: value(values, f"{tag}_cq_{edge}") * 1e12 for edge in EDGES_OF_Q}


def worse_ratio(ilseq, kit):
    """The larger of the edges' ilseq over kit ratios"""
    ratios = []
    for edge in EDGES_OF_Q:
        if not ilseq[edge] > 0 or not kit[edge] > 0:
            raise BenchError(f"{edge}: {ilseq[edge]} over {kit[edge]} is not a ratio of delays")
        ratios.append(ilseq[edge] / kit[edge])
    return max(ratios)


def sweep_points(values, tag, edge, vdd, sweeps=SWEEPS):
    """(lead ps, D to Q ps) of each copy of a sweep, D to Q None where Q did not follow D"""
    start, after = (0, 1) if edge == "rise" else (1, 0)
    points = []
    for k, lead in enumerate(sweep_leads(tag, sweeps)):
        copy = f"{tag}_{edge}{k}"
        check_level(values, f"{copy}_level0", vdd, start, f"{tag} D {edge} at {lead} ps, before")
        followed = abs(value(values, f"{copy}_level1") / vdd - after) <= LOW_FRACTION
        delay = values.get(f"{copy}_dq")
        if followed and delay is None:
            raise BenchError(f"{tag} D {edge} at {lead} ps: Q followed D but its D-to-Q measure failed")
        points.append((lead, delay * 1e12 if followed else None))
    return points


def least_d_to_q(points, what):
    """(lead, D to Q) of the least D to Q, which must lie between two captured points"""
    captured = [(k, point) for k, point in enumerate(points) if point[1] is not None]
    if not captured:
        raise BenchError(f"{what}: Q followed D at no point of the sweep")
    k, (lead, delay) = min(captured, key=lambda item: item[1][1])
    if not delay > 0:
        raise BenchError(f"{what}: D to Q {delay} ps at {lead} ps is not a delay")
    if k == 0 or k == len(points) - 1:
        raise BenchError(f"{what}: the least D to Q, {delay:.1f} ps, lies on the end of the"
                         f" sweep at a lead of {lead} ps; widen the sweep")
    if points[k - 1][1] is None or points[k + 1][1] is None:
        raise BenchError(f"{what}: the least D to Q, {delay:.1f} ps at a lead of {lead} ps,"
                         f" is next to a point where Q did not follow D")
    return lead, delay


def energy_per_cycle(values, tag, level, vdd):
    """Supply energy per 1 GHz cycle with D held (fJ)"""
    for k in (0, 1):
        check_level(values, f"{tag}_{level}_level{k}", vdd, int(level == "high"),
                    f"{tag} energy copy with D {level}, check {k}")
    cycles = (ENERGY_WINDOW[1] - ENERGY_WINDOW[0]) / CYCLE
    energy = -vdd * value(values, f"{tag}_{level}_energy") / cycles * 1e15
    if not energy > 0:
        raise BenchError(f"{tag} with D {level}: supply energy {energy:.4g} fJ per cycle")
    return energy


def pin_capacitance(charges, vdd, what):
    """Charge from a pin's source over each ramp and its settling over VDD, mean of the
    magnitudes (fF); charges are (edge, coulomb) pairs"""
    if not all((-charge if edge == "rise" else charge) > 0 for edge, charge in charges):
        raise BenchError(f"{what} gave charges {[charge for _, charge in charges]} over its ramps,"
                         f" not drawn on the rise and returned on the fall")
    return sum(abs(charge) for _, charge in charges) / len(charges) / vdd * 1e15


def clock_capacitance(values, tag, vdd):
    """CLK capacitance from the rise and fall of both energy copies (fF)"""
    charges = [(edge, value(values, f"{tag}_{level}_clk_{edge}"))
               for level in ("low", "high") for edge in EDGES_OF_Q]
    return pin_capacitance(charges, vdd, f"{tag}: the CLK source")


def enable_capacitance(values, tag, vdd):
    """EN capacitance, or the mux's S, from the enable copy (fF)"""
    for k in (0, 1):
        check_level(values, f"{tag}_en_level{k}", vdd, 0, f"{tag} enable copy, check {k}")
    charges = [(edge, value(values, f"{tag}_en_{edge}")) for edge in EDGES_OF_Q]
    return pin_capacitance(charges, vdd, f"{tag}: the EN source")


def lib_error(bench, liberty):
    """Signed error of the bench over the Liberty in percent, of the edge further off"""
    errors = [(bench[edge] - liberty[edge]) / liberty[edge] * 100 for edge in EDGES_OF_Q]
    return max(errors, key=abs)


def bench_figures(values, vdd, sweeps=SWEEPS, enable=False):
    """Every figure of the run that comes from ngspice, by name; enable adds EN's capacitance"""
    figures = {}
    delays = {}
    for tag in TAGS:
        delays[tag] = clock_to_q(values, tag, vdd)
        for edge in EDGES_OF_Q:
            figures[f"{tag}_cq_{edge}_ps"] = delays[tag][edge]
    figures["cq_ratio"] = worse_ratio(delays["ilseq"], delays["kit"])

    least = {}
    for tag in TAGS:
        least[tag] = {}
        for edge in EDGES_OF_Q:
            points = sweep_points(values, tag, edge, vdd, sweeps)
            lead, delay = least_d_to_q(points, f"{tag} D {edge}")
            least[tag][edge] = delay
            figures[f"{tag}_dq_{edge}_ps"] = delay
            figures[f"{tag}_dq_{edge}_lead_ps"] = lead
    figures["dq_ratio"] = worse_ratio(least["ilseq"], least["kit"])

    for level in ("low", "high"):
        energies = {tag: energy_per_cycle(values, tag, level, vdd) for tag in TAGS}
        for tag, energy in energies.items():
            figures[f"{tag}_energy_{level}_fj"] = energy
        figures[f"energy_{level}_ratio"] = energies["ilseq"] / energies["kit"]

    capacitances = {tag: clock_capacitance(values, tag, vdd) for tag in TAGS}
    for tag, capacitance in capacitances.items():
        figures[f"{tag}_clk_cap_ff"] = capacitance
    figures["clk_cap_ratio"] = capacitances["ilseq"] / capacitances["kit"]

    if enable:
        capacitances = {tag: enable_capacitance(values, tag, vdd) for tag in TAGS}
        for tag, capacitance in capacitances.items():
            figures[f"{tag}_en_cap_ff"] = capacitance
        figures["en_cap_ratio"] = capacitances["ilseq"] / capacitances["kit"]
    return figures


# Liberty

def liberty_timing(path, cell, load):
    """Clock to Q of each Q edge and the larger D hold, from a Liberty (ps)"""
    # Keep a missing Liberty a bench error, which the bench and its tests expect.
    try:
        return merit.liberty_timing(path, cell, load)
    except merit.MeritError as error:
        raise BenchError(str(error)) from None


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"Liberty {path} not found")
    try:
        return read_liberty(path)
    except LibertyError as error:
        raise BenchError(str(error)) from None


def cell_group(library, path, cell):
    groups = [group for group in library.children("cell") if group.name == cell]
    if not groups:
        raise BenchError(f"Liberty {path} has no cell {cell}: characterise the cell and write"
                         f" the Liberty first (make characterise liberty)")
    if len(groups) > 1:
        raise BenchError(f"Liberty {path} has {len(groups)} cells {cell}")
    return groups[0]


def library_timing(library, path, cell, load, pins=("D",)):
    """Clock to Q of each Q edge at load and the larger hold of each data pin, by pin under
    holds (ps)"""
    group = cell_group(library, path, cell)
    reader = merit.IndexReader(library, path, load)
    try:
        timing = merit.clock_to_q(reader, group)
        timing["holds"] = {pin: reader.larger(merit.timing_group(group, pin, "hold_rising", path),
                                              f"cell {cell} pin {pin}").ns * 1e3 for pin in pins}
    except (LibertyError, merit.MeritError) as error:
        raise BenchError(str(error)) from None
    return timing


def number(library, path, cell, pin, attribute):
    """A positive number attribute of a cell, or of one of its pins"""
    group = cell_group(library, path, cell)
    if pin is not None:
        pins = [child for child in group.children("pin") if pin in child.args]
        if len(pins) != 1:
            raise BenchError(f"Liberty {path}: cell {cell} has {len(pins)} pins {pin}")
        group = pins[0]
    text = group.attribute(attribute)
    where = f"cell {cell}" + (f" pin {pin}" if pin else "")
    try:
        found = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"Liberty {path}: {where} has {attribute} {text!r}, not a number") from None
    if not found > 0:
        raise BenchError(f"Liberty {path}: {where} has {attribute} {found:g}")
    return found


# run

def read_environment(environment):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                 "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                                 "SIGNOFF_TEMP") if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    try:
        return {"name": environment["SIGNOFF_CORNER"], "process": environment["SIGNOFF_PROCESS"],
                "vdd": float(environment["SIGNOFF_VDD"]), "temp": float(environment["SIGNOFF_TEMP"])}
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP"
                         f" {environment['SIGNOFF_TEMP']!r} is not a number") from None


class Bench(Ngspice):
    """Ngspice runs whose decks hold signoff's header, the ilseq cell and the kit cells"""

    def __init__(self, folder, corner, header, netlist, kit_netlist, ngspice="ngspice",
                 mux_netlist=MUX_NETLIST):
        cell = study.read_netlist(netlist, tie=False)
        super().__init__(folder, corner, netlist, cell.name, ngspice)
        self.models = Path(header)
        if not self.models.is_file():
            raise BenchError(f"header {self.models} not found")
        self.cells = [cell, *kit_side(cell.ports, kit_netlist, mux_netlist)[0]]
        self.study_corner = study.Corner(corner["name"], corner["process"], corner["vdd"], corner["temp"])

    def header(self, title):
        return study.header(title, self.study_corner, self.cells, self.models)

    def run_parts(self, name, title, parts):
        """Every part side by side, one ngspice run a core, and their measures together"""
        outcomes = study.map_runs(
            lambda part: self.run(f"{name}_{part[0]}", f"{title}, {part[0]}", part[1], part[2], part[3]),
            parts)
        values = {}
        for outcome in outcomes:
            values.update(outcome)
        return values


def sweeps_of(ports):
    return ENABLE_SWEEPS if is_enable(ports) else SWEEPS


def liberty_figures(liberty, kit_liberty, cell, enable, load):
    """Clock to Q, holds and areas of the ilseq cell and its kit counterpart from the Liberties"""
    library, kit_library = read_library(liberty), read_library(kit_liberty)
    kit_cells = [MUX_CELL, KIT_CELL] if enable else [KIT_CELL]

    # The flip-flop of the pair also drives the mux's A0.
    flop_load = load + (number(kit_library, kit_liberty, MUX_CELL, "A0", "capacitance") if enable else 0)
    return {"ilseq": library_timing(library, liberty, cell, load, ("D", "EN") if enable else ("D",)),
            "kit": library_timing(kit_library, kit_liberty, KIT_CELL, flop_load),
            "ilseq_area": number(library, liberty, cell, None, "area"),
            "kit_area": sum(number(kit_library, kit_liberty, name, None, "area") for name in kit_cells)}


def liberty_comparison(libraries):
    """The hold of each data pin and the larger one, and the areas and their ratio"""
    holds = libraries["ilseq"]["holds"]
    figures = {f"hold_{pin.lower()}_ps": hold for pin, hold in holds.items()}
    figures["hold_ps"] = max(holds.values())
    figures["ilseq_area_um2"] = libraries["ilseq_area"]
    figures["kit_area_um2"] = libraries["kit_area"]
    figures["area_ratio"] = libraries["ilseq_area"] / libraries["kit_area"]
    return figures


def run(environment, ngspice="ngspice", load=LOAD, sweeps=None, kit_netlist=KIT_NETLIST,
        liberty=None, kit_liberty=None, mux_netlist=MUX_NETLIST):
    """Figures of one corner, by name; sweeps None takes the cell's own"""
    corner = read_environment(environment)
    pdk_root = environment.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = read_cells(environment["SIGNOFF_NETLIST"], kit_netlist, mux_netlist)
    cell, ports = cells["ilseq"]
    enable = is_enable(ports)
    sweeps = sweeps_of(ports) if sweeps is None else sweeps

    # read both Liberties before the run
    liberty = Path(liberty or LIBERTY.format(corner=corner["name"]))
    kit_liberty = Path(kit_liberty or Path(pdk_root) / KIT_LIBERTY.format(corner=corner["name"]))
    libraries = liberty_figures(liberty, kit_liberty, cell, enable, load)
    print(f"kit_compare: read {liberty} and {kit_liberty}")

    # simulate both cells in one deck
    spice = Bench(environment["SIGNOFF_DIR"], corner, environment["SIGNOFF_HEADER"],
                  environment["SIGNOFF_NETLIST"], kit_netlist, ngspice, mux_netlist)
    parts = write_parts(cells, corner["vdd"], load, sweeps)
    copies = sum(line.startswith("x_") for part in parts for line in part[1].splitlines())
    print(f"kit_compare: {cell} and {cells['kit'][0]} at {corner['name']}, {load:g} pF on Q,"
          f" {copies} copies in {len(parts)} decks side by side", flush=True)
    values = spice.run_parts("compare", f"clock slew {SLEW:g} ns, load {load:g} pF", parts)
    figures = bench_figures(values, corner["vdd"], sweeps, enable)

    # compare with the Liberties
    figures.update(liberty_comparison(libraries))
    for tag in TAGS:
        for edge in EDGES_OF_Q:
            figures[f"{tag}_lib_cq_{edge}_ps"] = libraries[tag][edge]
        bench = {edge: figures[f"{tag}_cq_{edge}_ps"] for edge in EDGES_OF_Q}
        figures[f"{tag}_cq_lib_error_pct"] = lib_error(bench, libraries[tag])
    return figures


def main():
    try:
        figures = run(os.environ)
    except (ValueError, OSError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
