#!/usr/bin/env python3
"""Charge sharing on X1 after a preceding one discharged the stack"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

import run_sizing  # noqa: E402

CELL = run_sizing.CELL
SLOW = ("ss", "ss", 1.08, 125, True)
# the slow process at its low supply, hot and cold: the cold case precharges X1 last
CORNERS = (SLOW, ("ss_cold", "ss", 1.08, -40, False))
MIN_MARGIN = 0.1
LOW = 0.1

# a one at the first edge with D high through the low phase, then D falls
# LEADS ps before the second edge, which must store a zero (ns)
EDGES = (1.0, 3.0)
CLOCK_HIGH = 1.0
SLEW = 0.3
LEADS = (50, 100, 200, 400)
STOP = 5.0


def deck(netlist_text, corner=SLOW, before=1):
    """before is D's level up to its fall: 1 discharges the stack nodes, 0 leaves them alone"""
    vdd = corner[2]
    lines = run_sizing.deck_start(corner, netlist_text, "charge sharing after a one",
                                  list(EDGES), CLOCK_HIGH, SLEW, STOP)
    first, second = EDGES
    for k, lead in enumerate(LEADS):
        change = second - lead * 1e-3
        lines += [
            f"vd{k} d{k} 0 PWL({run_sizing.data_pwl(vdd, [before, before, 0], [0.0, 0.0, change], 0.05)})",
            f"x{k} q{k} clk d{k} vdd 0 {CELL}",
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
            raise run_sizing.BenchError(f"D {lead} ps before the edge: the preceding one was not"
                                        f" stored (Q {values[f'q_one{k}']:.3f} V)")
        if values[f"q_zero{k}"] > LOW * vdd:
            raise run_sizing.BenchError(f"D {lead} ps before the edge: the zero was not stored"
                                        f" (Q {values[f'q_zero{k}']:.3f} V)")
        margins[lead] = (values[f"x1_low{k}"] - vm) / vdd
    return margins


def least(margins):
    return min(margins.items(), key=lambda item: item[1])


def run(netlist, build, ngspice="ngspice", corner=SLOW):
    text = run_sizing.read_netlist(netlist)
    folder = Path(build) / corner[0]
    vm = run_sizing.vm_of(corner, text, folder, ngspice)
    values = run_sizing.run_deck(folder / "charge_sharing", deck(text, corner), names(), ngspice)
    return vm, values, judge(values, vm, corner[2])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/charge_sharing")
    if not netlist:
        print("charge_sharing: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        results = {corner: run(netlist, Path(folder) / "charge_sharing", corner=corner) for corner in CORNERS}
    except run_sizing.BenchError as error:
        print(f"charge_sharing: {error}", file=sys.stderr)
        return 1
    for corner, (vm, values, margins) in results.items():
        print(f"charge_sharing at {corner[1]}, {corner[2]} V, {corner[3]} C: VM of INV1 {vm:.3f} V")
        for k, lead in enumerate(LEADS):
            print(f"  D falling {lead} ps before the edge: lowest X1 {values[f'x1_low{k}']:.3f} V,"
                  f" {margins[lead]:.3f} VDD above VM")
    worst_corner, (vm, values, margins) = min(results.items(), key=lambda item: least(item[1][2])[1])
    print(f"charge_sharing: least margin at {worst_corner[1]}, {worst_corner[3]} C")
    print(f"x1_low_v = {min(values[f'x1_low{k}'] for k in range(len(LEADS))):.6g}")
    print(f"vm_v = {vm:.6g}")
    print(f"margin_vdd = {least(margins)[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
