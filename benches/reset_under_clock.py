#!/usr/bin/env python3
"""Reset held over a running clock with D high"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

import run_sizing  # noqa: E402
import study  # noqa: E402
from study import BenchError  # noqa: E402

PORTS = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
MAX_Q = 0.1
HIGH = 0.9
LOAD = 5e-15

# A one is stored at the first edge, RESET_B falls while the clock is low and
# stays low over eight edges at 1 GHz with D high, then rises in a low phase so
# that the last edge stores a one again (ns).
STORE_EDGE = 1.0
RESET_FALL = 1.8
RESET_EDGES = tuple(3.0 + k for k in range(8))
RESET_RISE = 11.7
LAST_EDGE = 13.0
CLOCK_HIGH = 0.5
SLEW = 0.3
INPUT_SLEW = 0.05
STOP = 14.5


def corners():
    """tt at 1.2 V and 25 C, then every study corner"""
    typical = study.study_corner("tt", 1.2, 25)
    return [typical] + [corner for corner in study.STUDY_CORNERS if corner != typical]


def reset_cell(netlist):
    """The cell of a netlist, which must have the reset cell's ports; RESET_B stays a port"""
    cell = study.read_netlist(netlist, tie=False)
    if cell.ports != PORTS:
        raise BenchError(f"expected one .subckt with ports {' '.join(PORTS)}, {cell.name} has"
                         f" {' '.join(cell.ports)}")
    return cell


def deck(cell, corner):
    vdd = corner.vdd
    edges = [STORE_EDGE, *RESET_EDGES, LAST_EDGE]
    first, last = RESET_EDGES[0], RESET_EDGES[-1]
    reset = run_sizing.data_pwl(vdd, [1, 0, 1], [0.0, RESET_FALL, RESET_RISE], INPUT_SLEW)
    lines = [
        study.header("reset held over eight clock edges with D high", corner, [cell]),
        f"vdd vdd 0 {vdd}",
        f"vclk clk 0 PWL({run_sizing.clock_pwl(vdd, edges, CLOCK_HIGH, SLEW, STOP)})",
        f"vrb rb 0 PWL({reset})",
        f"vd d 0 {vdd}",
        f"xdut q clk d rb vdd 0 {cell.name}",
        f"cq q 0 {LOAD:.3g}",
        f".meas tran q_stored find v(q) at={RESET_FALL - 0.02}n",
        f".meas tran q_cleared find v(q) at={first - 0.2}n",
        f".meas tran q_max max v(q) from={first - 0.2}n to={last + 1.0}n",
        f".meas tran x1_min min v(xdut.x1) from={first - 0.2}n to={last + 1.0}n",
        f".meas tran i_reset avg i(vdd) from={first - 0.5}n to={last + 0.5}n",
        f".meas tran q_after find v(q) at={STOP - 0.05}n",
        f".tran 5p {STOP}n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NAMES = ["q_stored", "q_cleared", "q_max", "x1_min", "i_reset", "q_after"]


def judge(name, values, vdd):
    """Q's highest level during the reset in VDD, and the supply current in uA"""
    if values["q_stored"] < HIGH * vdd:
        raise BenchError(f"{name}: Q is {values['q_stored']:.3f} V before the reset,"
                                    f" the one was not stored")
    if values["q_cleared"] > (1 - HIGH) * vdd:
        raise BenchError(f"{name}: Q is {values['q_cleared']:.3f} V at the first edge"
                                    f" under reset, the reset did not clear the one")
    if values["q_after"] < HIGH * vdd:
        raise BenchError(f"{name}: Q is {values['q_after']:.3f} V after the reset was"
                                    f" released, the next one was not stored")
    return {"q_max": values["q_max"] / vdd, "x1_min": values["x1_min"] / vdd,
            "current_ua": -values["i_reset"] * 1e6}


def worst(results):
    """The corner with Q highest under reset"""
    return max(results.items(), key=lambda item: item[1]["q_max"])


def run(netlist, build, ngspice="ngspice", corner_list=None):
    cell = reset_cell(netlist)

    def one(corner):
        values = study.run_deck(Path(build) / corner.name, deck(cell, corner), NAMES, ngspice)
        return corner, judge(corner.name, values, corner.vdd)

    return dict(study.map_runs(one, corner_list or corners()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/reset_under_clock")
    if not netlist:
        print("reset_under_clock: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        # each study corner once per run: those of the process of signoff's corner
        chosen = study.of_processes(corners(), study.started_processes(os.environ))
        print(f"reset_under_clock: {len(chosen)} corners of {', '.join(sorted({c.process for c in chosen}))}",
              flush=True)
        results = run(netlist, Path(folder) / "reset_under_clock", corner_list=chosen)
        if study.under_signoff(os.environ):
            study.write_raw(folder, "reset_under_clock", {corner.name: result for corner, result in results.items()})
    except BenchError as error:
        print(f"reset_under_clock: {error}", file=sys.stderr)
        return 1
    for corner, result in results.items():
        print(f"reset_under_clock at {corner[1]}, {corner[2]} V, {corner[3]} C:"
              f" Q at most {result['q_max']:.4f} VDD, X1 at least {result['x1_min']:.3f} VDD,"
              f" supply {result['current_ua']:.2f} uA")
    corner, result = worst(results)
    highest_current = max(result["current_ua"] for result in results.values())
    print(f"reset_under_clock: Q highest at {corner[1]}, {corner[2]} V, {corner[3]} C")
    print(f"q_max_vdd = {result['q_max']:.6g}")
    print(f"x1_min_vdd = {min(result['x1_min'] for result in results.values()):.6g}")
    print(f"current_max_ua = {highest_current:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
