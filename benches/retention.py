#!/usr/bin/env python3
"""Retention of a stored one with the clock stopped low"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

import run_sizing  # noqa: E402
import study  # noqa: E402
from study import BenchError  # noqa: E402

VDD = 1.32
TEMP = 125
PROCESSES = study.PROCESSES
STOP_US = 100.0
MIN_US = 1.0
LOAD = 5e-15
HIGH = 0.9

# one capture of a one, then the clock stays low (ns)
EDGE = 1.0
CLOCK_HIGH = 1.0
SLEW = 0.1


def corner(process):
    return study.study_corner(process, VDD, TEMP)


def deck(cell, process):
    """One bounded transient: store a one, stop the clock low, wait for Q to cross VDD/2"""
    lines = run_sizing.deck_start(corner(process), cell, "retention, clock stopped low",
                                  [EDGE], CLOCK_HIGH, SLEW, STOP_US * 1e3)
    settle = EDGE + CLOCK_HIGH + 1.0
    lines += [
        f"vd d 0 {VDD}",
        f"xdut q clk d vdd 0 {cell.name}",
        f"cq q 0 {LOAD:.3g}",
        f".meas tran q_stored find v(q) at={settle}n",
        f".meas tran t_lost when v(q)={VDD / 2} fall=1 td={settle}n",
        f".meas tran q_end find v(q) at={STOP_US * 1e3 - 1}n",
        # a fine step for the capture, then steps of at most 0.1 us while the cell only leaks
        f".tran 10p {STOP_US}u 0 0.1u",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(process, values):
    """Microseconds from the clock stopping to Q crossing VDD/2, or the transient's end"""
    if values["q_stored"] < HIGH * VDD:
        raise BenchError(f"{process}: Q is {values['q_stored']:.3f} V after the capture,"
                                    f" the one was not stored")
    lost = values.get("t_lost")
    if lost is None:
        if values["q_end"] < HIGH * VDD:
            raise BenchError(f"{process}: Q ends at {values['q_end']:.3f} V with no"
                                        f" crossing of VDD/2 measured")
        return STOP_US, False
    return (lost * 1e9 - (EDGE + CLOCK_HIGH)) / 1e3, True


def worst(results):
    """The corner with the shortest retention"""
    return min(results.items(), key=lambda item: item[1][0])


NAMES = ["q_stored", "q_end"]
OPTIONAL = ["t_lost"]


def run(netlist, build, ngspice="ngspice", processes=PROCESSES):
    """Retention of each process, and the raw measures of each"""
    cell = study.read_netlist(netlist)

    def one(process):
        values = study.run_deck(Path(build) / process, deck(cell, process), NAMES, ngspice, optional=OPTIONAL)
        return process, (judge(process, values), values)

    outcomes = dict(study.map_runs(one, processes))
    return {process: result for process, (result, _) in outcomes.items()}, \
        {process: values for process, (_, values) in outcomes.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/retention")
    if not netlist:
        print("retention: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        # each study corner once per run: those of the process of signoff's corner
        processes = study.started_processes(os.environ)
        print(f"retention: {', '.join(processes)} at {VDD} V and {TEMP} C", flush=True)
        results, raw = run(netlist, Path(folder) / "retention", processes=processes)
        if study.under_signoff(os.environ):
            study.write_raw(folder, "retention", raw)
    except BenchError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    for process, (microseconds, crossed) in results.items():
        print(f"retention at {process}, {VDD} V, {TEMP} C: "
              + (f"Q crossed VDD/2 {microseconds:.3f} us after the clock stopped" if crossed
                 else f"Q held for the whole {STOP_US:g} us"))
        print(f"retention_{process}_us = {microseconds:.6g}")
    process, (microseconds, _) = worst(results)
    print(f"retention: shortest at {process}")
    print(f"retention_worst_us = {microseconds:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
