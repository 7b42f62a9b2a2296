#!/usr/bin/env python3
"""Charge sharing on X1 after a preceding one discharged the stack"""

import os
import re
import sys
from pathlib import Path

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


def run(netlist, build, ngspice="ngspice", corner=SLOW):
    cell = study.read_netlist(netlist)
    folder = Path(build) / corner.name
    vm = run_sizing.vm_of(corner, cell, folder, ngspice)
    values = study.run_deck(folder / "charge_sharing", deck(cell, corner), names(), ngspice)
    return vm, values, judge(values, vm, corner.vdd)


# hand figure of the dip

# stack levels from 0 to VDD, and the frequency of the AC capacitance runs
STACK_LEVELS = 25
FREQUENCY = 1e6


def stack_nets(text, cell_name):
    """X1, N1, N2 and NM0's name in a netlist, found from the nMOS gated by D and by CLKB"""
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

    def only(what, devices):
        if len(devices) != 1:
            raise BenchError(f"netlist has {len(devices)} nMOS {what}, expected one")
        return devices[0]

    # walk the stack up from VSS
    _, _, data = only("gated by D", [device for device in nmos if device[1] == "d"])
    if "vss" not in data or len(data) != 2:
        raise BenchError(f"the nMOS gated by D lies between {' and '.join(sorted(data))},"
                                    " not on VSS")
    n2 = (data - {"vss"}).pop()
    _, _, clocked = only(f"gated by CLKB on {n2}",
                         [device for device in nmos if device[1] == "clkb" and n2 in device[2]])
    n1 = (clocked - {n2}).pop()
    nm0, _, top = only(f"gated by CLKI on {n1}",
                       [device for device in nmos if device[1] == "clki" and n1 in device[2]])
    x1 = (top - {n1}).pop()
    if x1 != "x1":
        raise BenchError(f"the stack ends on {x1}, not on x1, which the bench probes")
    return {"x1": x1, "n1": n1, "n2": n2, "nm0": nm0}


def wiring(text, net):
    """Sum of the extracted wiring capacitors on one net"""
    total = 0.0
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) == 4 and words[0].startswith("c") and net in words[1:3]:
            total += run_sizing.spice_number(words[3])
    return total


def capacitance_deck(cell, nets, corner=SLOW):
    """X1 held at VDD and the stack swept from 0 to VDD, with CLKI and CLKB high and D low"""
    vdd = corner[2]
    subckt = re.compile(rf"^(\.subckt\s+{cell.name}\s.*?)\s*$", re.IGNORECASE | re.MULTILINE)
    text, count = subckt.subn(rf"\1 {nets['x1']} {nets['n1']} {nets['n2']} clkb", cell.text)
    if count != 1:
        raise BenchError(f"netlist has {count} .subckt {cell.name} lines, expected one")
    omega = f"(2 * pi * {FREQUENCY:g})"
    lines = [study.header("capacitances of X1 and the stack", corner, [study.with_text(cell, text)]),
             f"vdd vdd 0 {vdd}", f"vclk clk 0 {vdd}", "vd d 0 0", f"vclkb clkb 0 {vdd}",
             f"vx1 x1 0 dc {vdd} ac 0", "vn1 n1 0 dc 0 ac 0", "vn2 n2 0 dc 0 ac 0",
             f"xcell q clk d vdd 0 x1 n1 n2 clkb {cell.name}",
             ".control"]
    for k in range(STACK_LEVELS):
        level = vdd * k / (STACK_LEVELS - 1)
        lines += [
            f"alter @vn1[dc] = {level:.6g}", f"alter @vn2[dc] = {level:.6g}",

            # read NM0's threshold
            "op",
            f"let vth_{k} = @n.xcell.{nets['nm0']}.nsg13_lv_nmos[vth]",
            f"print vth_{k}",

            # move X1 alone
            "alter @vx1[acmag] = 1", "alter @vn1[acmag] = 0", "alter @vn2[acmag] = 0",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let x1_x1_{k} = -imag(i(vx1)) / {omega}",
            f"let stack_x1_{k} = -imag(i(vn1) + i(vn2)) / {omega}",
            f"print x1_x1_{k} stack_x1_{k}",

            # move N1 and N2 together
            "alter @vx1[acmag] = 0", "alter @vn1[acmag] = 1", "alter @vn2[acmag] = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let x1_stack_{k} = -imag(i(vx1)) / {omega}",
            f"let n1_stack_{k} = -imag(i(vn1)) / {omega}",
            f"let n2_stack_{k} = -imag(i(vn2)) / {omega}",
            f"print x1_stack_{k} n1_stack_{k} n2_stack_{k}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_names():
    kinds = ("vth", "x1_x1", "stack_x1", "x1_stack", "n1_stack", "n2_stack")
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


def hand_dip(cell, folder, ngspice="ngspice", corner=SLOW):
    """Dip of X1 by charge balance with the stack, from the capacitances and Vt at the corner"""
    # Through the low phase CLKB is high and D holds N1 and N2 at VSS. D falls 50 to 400 ps before
    # the edge and leaves both floating; at the edge NM0 opens while CLKB stays high until the
    # window closes, so X1 shares with N1 and N2 together.
    nets = stack_nets(cell.text, cell.name)
    values = study.run_deck(Path(folder), capacitance_deck(cell, nets, corner), capacitance_names(), ngspice)
    vdd = corner[2]
    levels = [vdd * k / (STACK_LEVELS - 1) for k in range(STACK_LEVELS)]

    # the stack stops where its level plus NM0's Vt, body effect included, reaches VDD
    excess = [level + values[f"vth_{k}"] - vdd for k, level in enumerate(levels)]
    rise = None
    for (v0, e0), (v1, e1) in zip(zip(levels, excess), zip(levels[1:], excess[1:])):
        if e0 < 0 <= e1:
            rise = v0 - e0 * (v1 - v0) / (e1 - e0)
            break
    if rise is None:
        raise BenchError("NM0's source level plus its Vt never crosses VDD")

    # Each figure counts charge drawn from the rest of the cell: the coupling of X1 to the stack,
    # NM0's channel among it, moves charge inside the pair and drops out of the balance.
    x1 = [values[f"x1_x1_{k}"] + values[f"stack_x1_{k}"] for k in range(STACK_LEVELS)]
    n1 = [values[f"n1_stack_{k}"] for k in range(STACK_LEVELS)]
    n2 = [values[f"n2_stack_{k}"] for k in range(STACK_LEVELS)]
    coupling = [values[f"x1_stack_{k}"] for k in range(STACK_LEVELS)]
    figures = {"c_x1": average(levels, x1, rise), "c_n1": average(levels, n1, rise),
               "c_n2": average(levels, n2, rise), "c_coupling": average(levels, coupling, rise)}
    figures["c_shared"] = figures["c_n1"] + figures["c_n2"] + figures["c_coupling"]
    if figures["c_x1"] <= 0 or figures["c_shared"] <= 0:
        raise BenchError(f"capacitance of X1 {figures['c_x1']:.3g} F or of the stack"
                                    f" {figures['c_shared']:.3g} F not positive")

    # X1 gives up the stack's charge, unless the two meet below VDD - Vt and end level
    figures["vt"] = vdd - rise
    figures["rise"] = rise
    figures["dip"] = min(figures["c_shared"] * rise / figures["c_x1"],
                         figures["c_shared"] * vdd / (figures["c_x1"] + figures["c_shared"]))
    figures.update({f"wiring_{name}": wiring(cell.text, nets[name]) for name in ("x1", "n1", "n2")})
    figures["nets"] = nets
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/charge_sharing")
    if not netlist:
        print("charge_sharing: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        # each study corner once per run: those of the process of signoff's corner
        chosen = study.of_processes(CORNERS, study.started_processes(os.environ))
        if not chosen:
            raise BenchError(f"no corner of the bench ({', '.join(c.name for c in CORNERS)}) at process"
                             f" {os.environ.get('SIGNOFF_PROCESS')}; its rows name slow_1p08V_125C alone")
        print(f"charge_sharing: {', '.join(corner.name for corner in chosen)}", flush=True)
        outcomes = study.map_runs(lambda corner: run(netlist, Path(folder) / "charge_sharing", corner=corner),
                                  chosen)
        results = dict(zip(chosen, outcomes))
        if study.under_signoff(os.environ):
            study.write_raw(folder, "charge_sharing",
                            {corner.name: dict(values, vm=vm) for corner, (vm, values, _) in results.items()})
    except BenchError as error:
        print(f"charge_sharing: {error}", file=sys.stderr)
        return 1
    for corner, (vm, values, margins) in results.items():
        print(f"charge_sharing at {corner.process}, {corner.vdd} V, {corner.temp} C: VM of INV1 {vm:.3f} V")
        for k, lead in enumerate(LEADS):
            print(f"  D falling {lead} ps before the edge: lowest X1 {values[f'x1_low{k}']:.3f} V,"
                  f" {margins[lead]:.3f} VDD above VM")
    worst_corner, (vm, values, margins) = min(results.items(), key=lambda item: least(item[1][2])[1])
    print(f"charge_sharing: least margin at {worst_corner.process}, {worst_corner.temp} C")
    print(f"x1_low_v = {min(values[f'x1_low{k}'] for k in range(len(LEADS))):.6g}")
    print(f"vm_v = {vm:.6g}")
    print(f"margin_vdd = {least(margins)[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
