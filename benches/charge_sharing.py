#!/usr/bin/env python3
"""Charge sharing on X1 from a stack node left low"""

import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

import run_sizing  # noqa: E402
import study  # noqa: E402
from study import BenchError  # noqa: E402

SLOW = study.study_corner("ss", 1.08, 125)
# the slow process at its low supply, hot and cold: the cold case precharges X1 last
CORNERS = (SLOW, study.study_corner("ss", 1.08, -40))
MIN_MARGIN = 0.1
LOW = 0.1

# a one at the first edge with D high through the low phase, then D falls
# LEADS ps before the second edge, which must store a zero (ns)
EDGES = (1.0, 3.0)
CLOCK_HIGH = 1.0
SLEW = 0.3
LEADS = (50, 100, 200, 400)
STOP = 5.0


def deck(cell, corner=SLOW, before=1):
    """before is D's level up to its fall: 1 discharges the stack nodes, 0 leaves them alone"""
    vdd = corner[2]
    lines = run_sizing.deck_start(corner, cell, "charge sharing after a one",
                                  list(EDGES), CLOCK_HIGH, SLEW, STOP)
    first, second = EDGES
    for k, lead in enumerate(LEADS):
        change = second - lead * 1e-3
        lines += [
            f"vd{k} d{k} 0 PWL({run_sizing.data_pwl(vdd, [before, before, 0], [0.0, 0.0, change], 0.05)})",
            f"x{k} q{k} clk d{k} vdd 0 {cell.name}",
            f"c{k} q{k} 0 5f",
            f".meas tran q_one{k} find v(q{k}) at={second - 0.005}n",
            f".meas tran x1_low{k} min v(x{k}.x1) from={second - 0.2}n to={second + CLOCK_HIGH}n",
            f".meas tran q_zero{k} find v(q{k}) at={STOP - 0.005}n",
        ]
    lines += [f".tran 2p {STOP}n", ".end"]
    return "\n".join(lines) + "\n"


def names():
    return [f"{kind}{k}" for k in range(len(LEADS)) for kind in ("q_one", "x1_low", "q_zero")]


def judge(values, vm, vdd):
    """Margin of the lowest X1 above VM, in VDD, for each lead; every copy must store a zero"""
    margins = {}
    for k, lead in enumerate(LEADS):
        if values[f"q_one{k}"] < run_sizing.HIGH_FRACTION * vdd:
            raise BenchError(f"D {lead} ps before the edge: the preceding one was not"
                                        f" stored (Q {values[f'q_one{k}']:.3f} V)")
        if values[f"q_zero{k}"] > LOW * vdd:
            raise BenchError(f"D {lead} ps before the edge: the zero was not stored"
                                        f" (Q {values[f'q_zero{k}']:.3f} V)")
        margins[lead] = (values[f"x1_low{k}"] - vm) / vdd
    return margins


def least(margins):
    return min(margins.items(), key=lambda item: item[1])


# ELM: a PDN input switching near the edge

# three edges: the first two load Q and leave stack nodes low, the third is the case's edge
ELM_EDGES = (1.0, 3.0, 5.0)
ELM_STOP = 7.0
# The switching input's 50% time from the case's edge (ps). A switch that keeps the function
# false runs after the edge, through the window and the rest of the high phase. A switch that
# turns the function from true to false runs ahead of the evaluation, up to 100 ps after the
# edge, which is still ahead of CLKI at ss; the bench checks that it ends before CLKI rises.
AFTER = (0, 100, 200, 300, 400, 600, 800)
AHEAD = (-400, -100, 0, 100)
# the inputs' whole ramp (ns)
ELM_SLEW = 0.05
SWITCH = "switch"


class Case(NamedTuple):
    what: str
    en: tuple
    d: tuple
    q_first: int
    q_loaded: int
    q_end: object
    ahead: bool

    @property
    def switches(self):
        return AHEAD if self.ahead else AFTER


# Each input is (first level, (time ns, level), ...). The inputs change in the low phases, at
# 2.5 and 4.3 ns, 100 ps before the case's edge, or at SWITCH, the case's edge plus the switch
# time. The cases do not assume the order of the stack: with the PDN above the clock devices
# every edge discharges P and N1, and with the PDN below them only a one of the function does.
# In every judged case the function is false at the evaluation, so X1 can only share.
ELM_CASES = {
    "en_rise_after": Case("EN rises after the edge, NA left low by D high with EN low",
                          (1, (2.5, 0), (SWITCH, 1)), (0, (2.5, 1), (4.9, 0)), 0, 0, 0, False),
    "en_fall_after": Case("EN falls after the edge, NB left low by a zero stored over a one",
                          (1, (SWITCH, 0)), (1, (2.5, 0)), 1, 0, 0, False),
    "d_fall_ahead": Case("D falls ahead of CLKI with EN high, the stack left low by the one",
                         (1,), (0, (4.3, 1), (SWITCH, 0)), 0, 0, 0, True),
    "en_rise_ahead": Case("EN rises ahead of CLKI with Q high and D low, the stack left low by Q's branch",
                          (1, (2.5, 0), (SWITCH, 1)), (1, (2.5, 0)), 1, 1, 0, True),
    "en_fall_ahead": Case("EN falls ahead of CLKI with D high and Q low, the stack left low by the one",
                          (1, (SWITCH, 0)), (0, (4.3, 1)), 0, 0, 0, True),
}
TRIED_CASES = {
    "d_rise_en_low": Case("D rises after the edge with EN low, off X1's path",
                          (1, (2.5, 0)), (0, (SWITCH, 1)), 0, 0, 0, False),
    # the function is true at the evaluation: a setup race, which the capture bench judges
    "d_fall_en_high": Case("D falls after the edge with EN high, the PDN on until then",
                           (1,), (0, (4.3, 1), (SWITCH, 0)), 0, 0, None, False),
    # the function is false on both sides, but true while the two ramps overlap
    "en_rise_d_fall": Case("EN rises as D falls after the edge",
                           (1, (2.5, 0), (SWITCH, 1)), (0, (2.5, 1), (SWITCH, 0)), 0, 0, None, False),
}


def is_elm(cell):
    return "EN" in cell.ports


def level_list(levels, switch):
    """Levels and change times of an input for run_sizing.data_pwl, the 50% time centred"""
    first, *changes = levels
    values, times = [first], [0.0]
    for time, level in changes:
        time = ELM_EDGES[-1] + switch / 1000 if time == SWITCH else time
        values.append(level)
        times.append(time - ELM_SLEW / 2)
    return values, times


def elm_instance(cell, name, nets):
    mapped = []
    for port in cell.ports:
        if port in nets:
            mapped.append(nets[port])
        elif port in ("VDD", "RESET_B"):
            mapped.append("vdd")
        elif port == "VSS":
            mapped.append("0")
        else:
            raise BenchError(f"port {port} of {cell.name} is not driven in the deck")
    return f"{name} {' '.join(mapped)} {cell.name}"


def elm_copies(cases=None):
    """(case name, switch time) of each copy of the deck, in order"""
    cases = ELM_CASES if cases is None else cases
    return [(name, switch) for name, case in cases.items() for switch in case.switches]


def elm_deck(cell, corner=SLOW, cases=None):
    """Every case at every switch time, one copy each, in one deck"""
    cases = ELM_CASES if cases is None else cases
    vdd = corner[2]
    edge = ELM_EDGES[-1]
    lines = run_sizing.deck_start(corner, cell, "charge sharing of a PDN input near the edge",
                                  list(ELM_EDGES), CLOCK_HIGH, SLEW, ELM_STOP)
    for k, (name, switch) in enumerate(elm_copies(cases)):
        case = cases[name]
        lines.append(f"* {name}, switch {switch} ps from the edge")
        for port, levels in (("en", case.en), ("d", case.d)):
            values, times = level_list(levels, switch)
            lines.append(f"v{port}{k} {port}{k} 0 PWL({run_sizing.data_pwl(vdd, values, times, ELM_SLEW)})")
        lines += [
            elm_instance(cell, f"x{k}", {"Q": f"q{k}", "CLK": "clk", "D": f"d{k}", "EN": f"en{k}"}),
            f"c{k} q{k} 0 5f",
            f".meas tran q_first{k} find v(q{k}) at={ELM_EDGES[1] - 0.2}n",
            f".meas tran q_loaded{k} find v(q{k}) at={edge - 0.2}n",
            f".meas tran x1_low{k} min v(x{k}.x1) from={edge - 0.2}n to={edge + CLOCK_HIGH}n",
            f".meas tran q_end{k} find v(q{k}) at={ELM_STOP - 0.005}n",
            f".meas tran clki{k} when v(x{k}.clki)={vdd / 2:g} rise=1 td={edge - 0.3}n",
        ]
    lines += [f".tran 2p {ELM_STOP}n", ".end"]
    return "\n".join(lines) + "\n"


def elm_names(cases=None):
    return [f"{kind}{k}" for k in range(len(elm_copies(cases)))
            for kind in ("q_first", "q_loaded", "x1_low", "q_end", "clki")]


def elm_judge(values, vm, vdd, cases=None):
    """Margin of the lowest X1 above VM, in VDD, by (case, switch time); Q must hold the case's
    levels after the first and the second edge, which leave the node low, and at the end"""
    cases = ELM_CASES if cases is None else cases
    margins = {}
    for k, (name, switch) in enumerate(elm_copies(cases)):
        case = cases[name]
        where = f"{name}, switch {switch} ps from the edge"
        for measure, level, when in (("q_first", case.q_first, "the first"),
                                     ("q_loaded", case.q_loaded, "the second")):
            found = values[f"{measure}{k}"] / vdd
            if not run_sizing.level_ok(level, found):
                raise BenchError(f"{where}: Q is {found:.3f} VDD after {when} edge, expected {level},"
                                 f" so the node was not left low")
        end = values[f"q_end{k}"] / vdd
        if case.q_end is not None and not run_sizing.level_ok(case.q_end, end):
            raise BenchError(f"{where}: Q ends at {end:.3f} VDD, expected {case.q_end}")
        ends = (ELM_EDGES[-1] + switch / 1000 + ELM_SLEW / 2) * 1e-9
        if case.ahead and ends >= values[f"clki{k}"]:
            raise BenchError(f"{where}: the switch ends {(ends - values[f'clki{k}']) * 1e12:.0f} ps after"
                             f" CLKI rises, so the function is true at the evaluation")
        margins[(name, switch)] = (values[f"x1_low{k}"] - vm) / vdd
    return margins


# run

def read_cell(netlist):
    """The cell with RESET_B tied high, or an ELM cell with EN kept as a port"""
    cell = study.read_netlist(netlist, tie=False)
    return cell if is_elm(cell) else study.read_netlist(netlist)


def run(netlist, build, ngspice="ngspice", corner=SLOW, cases=None):
    """VM, the measures and the margins of one corner; cases are the ELM cases to run"""
    cell = read_cell(netlist)
    folder = Path(build) / corner.name
    vm = run_sizing.vm_of(corner, cell, folder, ngspice)
    if is_elm(cell):
        values = study.run_deck(folder / "charge_sharing", elm_deck(cell, corner, cases), elm_names(cases), ngspice)
        return vm, values, elm_judge(values, vm, corner.vdd, cases)
    values = study.run_deck(folder / "charge_sharing", deck(cell, corner), names(), ngspice)
    return vm, values, judge(values, vm, corner.vdd)


# hand figure of the dip

# stack levels from 0 to VDD, and the frequency of the AC capacitance runs
STACK_LEVELS = 25
FREQUENCY = 1e6


def cell_nmos(text, cell_name):
    """(name, gate, {drain, source}) of each nMOS inside the cell, lower case"""
    nmos = []
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell_name.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 \
                and words[5] == run_sizing.MODELS["n"]:
            nmos.append((words[0], words[2], {words[1], words[3]}))
    return nmos


def only(what, devices):
    if len(devices) != 1:
        raise BenchError(f"netlist has {len(devices)} nMOS {what}, expected one")
    return devices[0]


def other(nets, net):
    return (nets - {net}).pop()


def stack_nets(text, cell_name):
    """X1, N1, N2 and NM0's name in a netlist, found from the nMOS gated by D and by CLKB"""
    nmos = cell_nmos(text, cell_name)

    # walk the stack up from VSS
    _, _, data = only("gated by D", [device for device in nmos if device[1] == "d"])
    if "vss" not in data or len(data) != 2:
        raise BenchError(f"the nMOS gated by D lies between {' and '.join(sorted(data))},"
                                    " not on VSS")
    n2 = other(data, "vss")
    _, _, clocked = only(f"gated by CLKB on {n2}",
                         [device for device in nmos if device[1] == "clkb" and n2 in device[2]])
    n1 = other(clocked, n2)
    nm0, _, top = only(f"gated by CLKI on {n1}",
                       [device for device in nmos if device[1] == "clki" and n1 in device[2]])
    x1 = other(top, n1)
    if x1 != "x1":
        raise BenchError(f"the stack ends on {x1}, not on x1, which the bench probes")
    return {"x1": x1, "n1": n1, "n2": n2, "nm0": nm0}


def gate_nets(nmos):
    """ENB and QK of an enable cell: the output of EN's inverter, and the output keeper's
    inverse of QB, which is high with Q"""
    _, _, inverter = only("gated by EN on VSS",
                          [device for device in nmos if device[1] == "en" and "vss" in device[2]])
    _, qb, _ = only("between Q and VSS", [device for device in nmos if device[2] == {"q", "vss"}])
    _, _, keeper = only(f"gated by {qb} on VSS and off Q",
                        [device for device in nmos if device[1] == qb and "vss" in device[2]
                         and "q" not in device[2]])
    return other(inverter, "vss"), other(keeper, "vss")


def component(nmos, high):
    """The nets joined to X1 through nMOS whose gates are high"""
    nets, frontier = {"x1"}, ["x1"]
    while frontier:
        net = frontier.pop()
        for name, gate, ends in nmos:
            if gate not in high or net not in ends:
                continue
            for end in ends - {net}:
                if end == "vss":
                    raise BenchError(f"X1 reaches VSS through {name}: the function is true, so X1 does not share")
                if end not in nets:
                    nets.add(end)
                    frontier.append(end)
    return nets


def switch_levels(levels):
    """An input's level just before the case's switch and after it"""
    before = levels[0]
    for time, level in levels[1:]:
        if time == SWITCH:
            return before, level
        before = level
    return before, before


class Sharing(NamedTuple):
    shared: tuple
    device: str
    levels: dict
    held: tuple


# the roles of the nets that X1 shares with, the role of the device that joins them, the port
# levels in VDD and the roles of the internal nets held at VDD, at the moment of the dip
DDFF_SHARING = Sharing(("n1", "n2"), "nm0", {"CLK": 1, "D": 0}, ("clkb",))


def elm_sharing(cell, name):
    """The nets by role and the sharing of an ELM case, found by following the nMOS that
    conduct before and after the event: CLKI's rise for a switch ahead of it, else the switch"""
    if name not in ELM_CASES:
        raise BenchError(f"no ELM case {name!r}; the cases are {', '.join(ELM_CASES)}")
    case = ELM_CASES[name]
    nmos = cell_nmos(cell.text, cell.name)
    enb, qk = gate_nets(nmos)
    (en_before, en_after), (d_before, d_after) = switch_levels(case.en), switch_levels(case.d)

    def high(clki, en, d):
        return ({"clkb"} | ({"clki"} if clki else set()) | ({"en"} if en else {enb})
                | ({"d"} if d else set()) | ({"q", qk} if case.q_loaded else set()))

    # the nets that X1 meets at the event were off its side before it
    if case.ahead:
        before = component(nmos, high(False, en_after, d_after))
    else:
        before = component(nmos, high(True, en_before, d_before))
    gates = high(True, en_after, d_after)
    low = sorted(component(nmos, gates) - before)
    if not low:
        raise BenchError(f"{name}: X1 meets no net of {cell.name} that was off its side before")
    device, gate, _ = only("joining X1's side to the nets it meets",
                           [device for device in nmos if device[1] in gates
                            and device[2] & before and device[2] & set(low)])

    # Hold CLKB, QK with Q high, and the joining gate at VDD from sources. A joining gate left
    # on its own inverter lags in the AC run, which then books about 1 fF of the shared nets
    # as coupling to X1; the sum that the dip takes is the same either way.
    held = {"clkb"} | ({qk} if case.q_loaded else set())
    if gate not in ("clk", "d", "en", "q"):
        held.add(gate)
    nets = {"x1": "x1", "device": device}
    nets.update({f"s{k}": net for k, net in enumerate(low)})
    nets.update({f"h{k}": net for k, net in enumerate(sorted(held))})
    levels = {"CLK": 1, "D": d_after, "EN": en_after, "Q": case.q_loaded}
    return nets, Sharing(tuple(f"s{k}" for k in range(len(low))), "device", levels,
                         tuple(f"h{k}" for k in range(len(held))))


def sharing_of(cell, case=None):
    """The nets by role and the sharing of the DDFF stack, or of an ELM case"""
    if case is None:
        return stack_nets(cell.text, cell.name), DDFF_SHARING
    return elm_sharing(cell, case)


def wiring(text, net):
    """Sum of the extracted wiring capacitors on one net"""
    total = 0.0
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) == 4 and words[0].startswith("c") and net in words[1:3]:
            total += run_sizing.spice_number(words[3])
    return total


def capacitance_deck(cell, nets, sharing=DDFF_SHARING, corner=SLOW):
    """X1 held at VDD and the shared nets swept together from 0 to VDD, the ports at the
    sharing's levels and its held nets at VDD"""
    vdd = corner[2]
    exposed = ["x1", *sharing.shared, *sharing.held]
    subckt = re.compile(rf"^(\.subckt\s+{cell.name}\s.*?)\s*$", re.IGNORECASE | re.MULTILINE)
    inner = [nets.get(role, role) for role in exposed]
    text, count = subckt.subn(rf"\1 {' '.join(inner)}", cell.text)
    if count != 1:
        raise BenchError(f"netlist has {count} .subckt {cell.name} lines, expected one")
    ports = {"VDD": "vdd", "VSS": "0", "RESET_B": "vdd"}
    sources = []
    for port in cell.ports:
        if port in sharing.levels:
            ports[port] = port.lower()
            sources.append(f"v{port.lower()} {port.lower()} 0 {vdd * sharing.levels[port]:g}")
        elif port not in ports:
            ports[port] = port.lower()
    omega = f"(2 * pi * {FREQUENCY:g})"
    lines = [study.header("capacitances of X1 and the stack", corner, [study.with_text(cell, text)]),
             f"vdd vdd 0 {vdd}", *sources, *(f"v{role} {role} 0 {vdd}" for role in sharing.held),
             f"vx1 x1 0 dc {vdd} ac 0", *(f"v{role} {role} 0 dc 0 ac 0" for role in sharing.shared),
             f"xcell {' '.join(ports[port] for port in cell.ports)} {' '.join(exposed)} {cell.name}",
             ".control"]
    device = f"@n.xcell.{nets[sharing.device]}.nsg13_lv_nmos[vth]"
    shared_current = " + ".join(f"i(v{role})" for role in sharing.shared)
    for k in range(STACK_LEVELS):
        level = vdd * k / (STACK_LEVELS - 1)
        lines += [f"alter @v{role}[dc] = {level:.6g}" for role in sharing.shared]
        lines += [
            # read the joining device's threshold
            "op",
            f"let vth_{k} = {device}",
            f"print vth_{k}",

            # move X1 alone
            "alter @vx1[acmag] = 1", *(f"alter @v{role}[acmag] = 0" for role in sharing.shared),
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let x1_x1_{k} = -imag(i(vx1)) / {omega}",
            f"let stack_x1_{k} = -imag({shared_current}) / {omega}",
            f"print x1_x1_{k} stack_x1_{k}",

            # move the shared nets together
            "alter @vx1[acmag] = 0", *(f"alter @v{role}[acmag] = 1" for role in sharing.shared),
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let x1_stack_{k} = -imag(i(vx1)) / {omega}",
            *(f"let {role}_stack_{k} = -imag(i(v{role})) / {omega}" for role in sharing.shared),
            f"print x1_stack_{k} {' '.join(f'{role}_stack_{k}' for role in sharing.shared)}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_names(sharing=DDFF_SHARING):
    kinds = ("vth", "x1_x1", "stack_x1", "x1_stack", *(f"{role}_stack" for role in sharing.shared))
    return [f"{kind}_{k}" for k in range(STACK_LEVELS) for kind in kinds]


def average(levels, values, top):
    """Mean of a piecewise-linear curve from levels[0] to top"""
    area = 0.0
    for (v0, c0), (v1, c1) in zip(zip(levels, values), zip(levels[1:], values[1:])):
        if v0 >= top:
            break
        end = min(v1, top)
        c_end = c0 + (c1 - c0) * (end - v0) / (v1 - v0)
        area += (c0 + c_end) / 2 * (end - v0)
    return area / (top - levels[0])


def hand_dip(cell, folder, ngspice="ngspice", corner=SLOW, case=None):
    """Dip of X1 by charge balance with the shared nets, from the capacitances and Vt at the corner;
    case None is the DDFF stack, else an ELM case of a cell read with EN kept as a port"""
    # DDFF: through the low phase CLKB is high and D holds N1 and N2 at VSS. D falls 50 to 400 ps
    # before the edge and leaves both floating; at the edge NM0 opens while CLKB stays high until
    # the window closes, so X1 shares with N1 and N2 together. ELM: the case's edge or switch
    # joins X1's side to the nets that were off it, which the case left low.
    nets, sharing = sharing_of(cell, case)
    values = study.run_deck(Path(folder), capacitance_deck(cell, nets, sharing, corner),
                            capacitance_names(sharing), ngspice)
    vdd = corner[2]
    levels = [vdd * k / (STACK_LEVELS - 1) for k in range(STACK_LEVELS)]

    # the shared nets stop where their level plus the joining device's Vt, body effect
    # included, reaches VDD
    excess = [level + values[f"vth_{k}"] - vdd for k, level in enumerate(levels)]
    rise = None
    for (v0, e0), (v1, e1) in zip(zip(levels, excess), zip(levels[1:], excess[1:])):
        if e0 < 0 <= e1:
            rise = v0 - e0 * (v1 - v0) / (e1 - e0)
            break
    if rise is None:
        raise BenchError(f"the source level of {nets[sharing.device]} plus its Vt never crosses VDD")

    # Each figure counts charge drawn from the rest of the cell: the coupling of X1 to the stack,
    # the joining device's channel among it, moves charge inside the pair and drops out of the balance.
    x1 = [values[f"x1_x1_{k}"] + values[f"stack_x1_{k}"] for k in range(STACK_LEVELS)]
    coupling = [values[f"x1_stack_{k}"] for k in range(STACK_LEVELS)]
    figures = {"c_x1": average(levels, x1, rise), "c_coupling": average(levels, coupling, rise)}
    for role in sharing.shared:
        figures[f"c_{role}"] = average(levels, [values[f"{role}_stack_{k}"] for k in range(STACK_LEVELS)], rise)
    figures["c_shared"] = sum(figures[f"c_{role}"] for role in sharing.shared) + figures["c_coupling"]
    if figures["c_x1"] <= 0 or figures["c_shared"] <= 0:
        raise BenchError(f"capacitance of X1 {figures['c_x1']:.3g} F or of the stack"
                                    f" {figures['c_shared']:.3g} F not positive")

    # X1 gives up the stack's charge, unless the two meet below VDD - Vt and end level
    figures["vt"] = vdd - rise
    figures["rise"] = rise
    figures["dip"] = min(figures["c_shared"] * rise / figures["c_x1"],
                         figures["c_shared"] * vdd / (figures["c_x1"] + figures["c_shared"]))
    figures.update({f"wiring_{role}": wiring(cell.text, nets[role]) for role in ("x1", *sharing.shared)})
    figures["nets"] = nets
    return figures


def describe(key):
    if isinstance(key, tuple):
        name, switch = key
        return f"{name} ({dict(ELM_CASES, **TRIED_CASES)[name].what}), switch {switch:+d} ps from the edge"
    return f"D falling {key} ps before the edge"


def judged(margins):
    """The margins that the figure takes: the DDFF's leads, or the ELM's judged cases"""
    return {key: margin for key, margin in margins.items()
            if not isinstance(key, tuple) or key[0] in ELM_CASES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    explore = "--explore" in argv
    argv = [word for word in argv if word != "--explore"]
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/charge_sharing")
    if not netlist:
        print("charge_sharing: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    cases = dict(ELM_CASES, **TRIED_CASES) if explore else None
    try:
        # each study corner once per run: those of the process of signoff's corner
        chosen = study.of_processes(CORNERS, study.started_processes(os.environ))
        if not chosen:
            raise BenchError(f"no corner of the bench ({', '.join(c.name for c in CORNERS)}) at process"
                             f" {os.environ.get('SIGNOFF_PROCESS')}; its rows name slow_1p08V_125C alone")
        print(f"charge_sharing: {', '.join(corner.name for corner in chosen)}", flush=True)
        outcomes = study.map_runs(
            lambda corner: run(netlist, Path(folder) / "charge_sharing", corner=corner, cases=cases), chosen)
        results = dict(zip(chosen, outcomes))
        if study.under_signoff(os.environ):
            study.write_raw(folder, "charge_sharing",
                            {corner.name: dict(values, vm=vm) for corner, (vm, values, _) in results.items()})
    except BenchError as error:
        print(f"charge_sharing: {error}", file=sys.stderr)
        return 1
    for corner, (vm, values, margins) in results.items():
        print(f"charge_sharing at {corner.process}, {corner.vdd} V, {corner.temp} C: VM of INV1 {vm:.3f} V")
        for key, margin in margins.items():
            print(f"  {describe(key)}: lowest X1 {vm + margin * corner.vdd:.3f} V, {margin:.3f} VDD above VM"
                  + ("" if key in judged(margins) else ", tried, not judged"))
    worst_corner, (vm, values, margins) = min(results.items(), key=lambda item: least(judged(item[1][2]))[1])
    key, margin = least(judged(margins))
    print(f"charge_sharing: least margin at {worst_corner.process}, {worst_corner.temp} C, {describe(key)}")
    print(f"x1_low_v = {vm + margin * worst_corner.vdd:.6g}")
    print(f"vm_v = {vm:.6g}")
    print(f"margin_vdd = {margin:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
