#!/usr/bin/env python3
"""ilseq_dfq_1 beside the kit's flip-flop"""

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
from study import BenchError  # noqa: E402

CELL = "ilseq_dfq_1"
KIT_CELL = "sg13g2_dfrbpq_1"
TAGS = {"ilseq": CELL, "kit": KIT_CELL}
KIT_NETLIST = Path("build") / "extracted" / f"{KIT_CELL}.spice"
LIBERTY = "build/lib/ilseq_{corner}.lib"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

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

LOW_FRACTION = 0.1
EDGES_OF_Q = ("rise", "fall")


# cells

def read_cells(netlist, kit_netlist):
    """Subcircuit name and ports of each compared cell, by tag"""
    kit_netlist = Path(kit_netlist)
    if not kit_netlist.is_file():
        raise BenchError(f"{kit_netlist} not found: extract the kit cell first"
                         f" (signoff extract signoff/central.toml {KIT_CELL})")
    cell = study.read_netlist(netlist, tie=False)
    kit = study.read_netlist(kit_netlist, cell=KIT_CELL, tie=False)
    return {"ilseq": (cell.name, cell.ports), "kit": (kit.name, kit.ports)}


def instance(name, cell, ports, nets, supply):
    """An instance line; VDD and RESET_B go to the copy's own supply, VSS to ground"""
    mapped = []
    for port in ports:
        if port in nets:
            mapped.append(nets[port])
        elif port in ("VDD", "RESET_B"):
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

    def lines(self, clock, data):
        """Sources, instance and load; clock and data are source values"""
        i = self.id
        return [f"vdd_{i} vdd_{i} 0 {self.vdd:g}",
                f"vclk_{i} clk_{i} 0 {clock}",
                f"vd_{i} d_{i} 0 {data}",
                instance(f"x_{i}", self.cell, self.ports,
                         {"Q": f"q_{i}", "CLK": f"clk_{i}", "D": f"d_{i}"}, f"vdd_{i}"),
                f"cload_{i} q_{i} 0 {self.load:g}p"]

    def level(self, name, time):
        return f".meas tran {self.id}_{name} find v(q_{self.id}) at={time:.5f}n"


def write_parts(cells, vdd, load, sweeps=SWEEPS):
    """Independent decks: the clock-to-Q and energy copies of both cells, then each D sweep;
    each part is (name, body, measures it must give, measures that may fail)"""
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


def clock_capacitance(values, tag, vdd):
    """Charge from the CLK source over a ramp and its settling over VDD, mean of four (fF)"""
    charges = [value(values, f"{tag}_{level}_clk_{edge}")
               for level in ("low", "high") for edge in EDGES_OF_Q]
    signs = [charge * (-1 if k % 2 == 0 else 1) for k, charge in enumerate(charges)]
    if not all(sign > 0 for sign in signs):
        raise BenchError(f"{tag}: the CLK source gave charges {charges} over its ramps,"
                         f" not drawn on the rise and returned on the fall")
    return sum(abs(charge) for charge in charges) / len(charges) / vdd * 1e15


def lib_error(bench, liberty):
    """Signed error of the bench over the Liberty in percent, of the edge further off"""
    errors = [(bench[edge] - liberty[edge]) / liberty[edge] * 100 for edge in EDGES_OF_Q]
    return max(errors, key=abs)


def bench_figures(values, vdd, sweeps=SWEEPS):
    """Every figure of the run that comes from ngspice, by name"""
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
    return figures


# Liberty

def liberty_timing(path, cell, load):
    """Clock to Q of each Q edge and the larger D hold, from a Liberty (ps)"""
    # Keep a missing Liberty a bench error, which the bench and its tests expect.
    try:
        return merit.liberty_timing(path, cell, load)
    except merit.MeritError as error:
        raise BenchError(str(error)) from None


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
    """Ngspice runs whose decks hold signoff's header, the ilseq cell and the kit cell"""

    def __init__(self, folder, corner, header, netlist, kit_netlist, ngspice="ngspice"):
        cell = study.read_netlist(netlist, tie=False)
        super().__init__(folder, corner, netlist, cell.name, ngspice)
        self.models = Path(header)
        if not self.models.is_file():
            raise BenchError(f"header {self.models} not found")
        self.cells = [cell, study.read_netlist(kit_netlist, cell=KIT_CELL, tie=False)]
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


def run(environment, ngspice="ngspice", load=LOAD, sweeps=SWEEPS, kit_netlist=KIT_NETLIST,
        liberty=None, kit_liberty=None):
    """Figures of one corner, by name"""
    corner = read_environment(environment)
    pdk_root = environment.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    cells = read_cells(environment["SIGNOFF_NETLIST"], kit_netlist)

    # read both Liberties before the run
    liberty = Path(liberty or LIBERTY.format(corner=corner["name"]))
    kit_liberty = Path(kit_liberty or Path(pdk_root) / KIT_LIBERTY.format(corner=corner["name"]))
    cell = cells["ilseq"][0]
    libraries = {"ilseq": liberty_timing(liberty, cell, load),
                 "kit": liberty_timing(kit_liberty, KIT_CELL, load)}
    print(f"kit_compare: read {liberty} and {kit_liberty}")

    # simulate both cells in one deck
    spice = Bench(environment["SIGNOFF_DIR"], corner, environment["SIGNOFF_HEADER"],
                  environment["SIGNOFF_NETLIST"], kit_netlist, ngspice)
    parts = write_parts(cells, corner["vdd"], load, sweeps)
    copies = sum(line.startswith("x_") for part in parts for line in part[1].splitlines())
    print(f"kit_compare: {cell} and {KIT_CELL} at {corner['name']}, {load:g} pF on Q,"
          f" {copies} copies in {len(parts)} decks side by side", flush=True)
    values = spice.run_parts("compare", f"clock slew {SLEW:g} ns, load {load:g} pF", parts)
    figures = bench_figures(values, corner["vdd"], sweeps)

    # compare with the Liberties
    figures["hold_ps"] = libraries["ilseq"]["hold"]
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
