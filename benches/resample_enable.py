#!/usr/bin/env python3
"""Enable case of the resample bench: a stored one and a stored zero held over eight
cycles with EN low, 1 fF and 50 fF on Q, at every study corner"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

import run_sizing  # noqa: E402
import study  # noqa: E402
from study import BenchError  # noqa: E402

PIN = "EN"
PERIOD = 2.0
FIRST_EDGE = 1.0
# CLK's max_transition, where the window is longest and the X2 dip too
SLEW = 0.3
# edge 0 stores the opposite level, edge 1 the level held, edges 2 to 9 run with EN low
HELD_CYCLES = 8
EDGES = [FIRST_EDGE + PERIOD * k for k in range(2 + HELD_CYCLES)]
STOP = EDGES[-1] + PERIOD
LOADS = (1e-15, 50e-15)
MAX_EXCURSION = 0.1
# D stays at the opposite of the held level while EN is low
HELD = {"one": 1, "zero": 0}


def enable_ports(cell):
    """The ports of an enable cell, EN among them, as the benches' netlist reader gives them"""
    if PIN not in cell.ports or "D" not in cell.ports:
        raise BenchError(f"{cell.name} has no {PIN} and D ports; the enable case runs on an enable cell")
    return cell.ports


def instance(cell, name, nets):
    """An instance of cell with the nets given by port name"""
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise BenchError(f"{name} leaves {', '.join(missing)} of {cell.name} unconnected")
    return " ".join([name, *(nets[port] for port in cell.ports), cell.name])


def deck(cell, corner):
    """One deck a corner: each held level on each load, EN falling with D half a period before edge 2"""
    enable_ports(cell)
    vdd = corner.vdd
    changes = [edge - PERIOD / 2 for edge in EDGES]
    lines = run_sizing.deck_start(corner, cell, f"enable resample, {HELD_CYCLES} cycles with EN low",
                                  EDGES, PERIOD / 2, SLEW, STOP)
    enable = [1, 1] + [0] * HELD_CYCLES
    lines.append(f"ven en 0 PWL({run_sizing.data_pwl(vdd, enable, changes)})")
    for label, level in HELD.items():
        data = [1 - level, level] + [1 - level] * HELD_CYCLES
        lines.append(f"vd{label} d{label} 0 PWL({run_sizing.data_pwl(vdd, data, changes)})")
        for k, load in enumerate(LOADS):
            out = f"q{label}{k}"
            lines += [
                instance(cell, f"x{label}{k}", {"Q": out, "CLK": "clk", "D": f"d{label}", "EN": "en",
                                                 "VDD": "vdd", "VSS": "0"}),
                f"c{label}{k} {out} 0 {load:.3g}",
                f".meas tran loaded_{label}{k} find v({out}) at={EDGES[2] - 0.005}n",
                f".meas tran least_{label}{k} min v({out}) from={EDGES[2] - 0.005}n to={STOP - 0.005}n",
                f".meas tran most_{label}{k} max v({out}) from={EDGES[2] - 0.005}n to={STOP - 0.005}n",
                f".meas tran end_{label}{k} find v({out}) at={STOP - 0.005}n",
            ]
    lines += [f".tran 5p {STOP}n", ".end"]
    return "\n".join(lines) + "\n"


def names():
    return [f"{kind}_{label}{k}" for label in HELD for k in range(len(LOADS))
            for kind in ("loaded", "least", "most", "end")]


def judge(values, vdd):
    """Largest move of Q away from each held level in VDD, by (level, load in fF), and the misses"""
    excursions = {}
    misses = []
    for label, level in HELD.items():
        for k, load in enumerate(LOADS):
            loaded = values[f"loaded_{label}{k}"] / vdd
            end = values[f"end_{label}{k}"] / vdd
            where = f"held {label}, {load * 1e15:g} fF"
            if not run_sizing.level_ok(level, loaded):
                raise BenchError(f"{where}: Q is {loaded:.3f} VDD before EN goes low, the {label}"
                                 f" was not loaded")
            if level:
                excursion = loaded - values[f"least_{label}{k}"] / vdd
            else:
                excursion = values[f"most_{label}{k}"] / vdd - loaded
            excursions[(label, load * 1e15)] = excursion
            if not run_sizing.level_ok(level, end):
                misses.append(f"{where}: Q ends at {end:.3f} VDD")
            if excursion > MAX_EXCURSION:
                misses.append(f"{where}: Q moves {excursion:.3f} VDD")
    return excursions, misses


def worst(excursions):
    """The case with the largest excursion"""
    return max(excursions.items(), key=lambda item: item[1])


def run(netlist, build, ngspice="ngspice", chosen=None):
    cell = study.read_netlist(netlist, tie=False)
    chosen = chosen or list(study.STUDY_CORNERS)

    def one(corner):
        values = study.run_deck(Path(build) / corner.name, deck(cell, corner), names(), ngspice)
        return corner.name, (judge(values, corner.vdd), values)

    outcomes = dict(study.map_runs(one, chosen))
    return {name: result for name, (result, _) in outcomes.items()}, \
        {name: values for name, (_, values) in outcomes.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/resample_enable")
    if not netlist:
        print("resample_enable: give a netlist and a work folder, or run under signoff"
              " (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        # each study corner once per run: those of the process of signoff's corner
        chosen = study.of_processes(study.STUDY_CORNERS, study.started_processes(os.environ))
        print(f"resample_enable: {len(chosen)} study corners of"
              f" {', '.join(sorted({c.process for c in chosen}))}", flush=True)
        results, raw = run(netlist, Path(folder) / "resample_enable", chosen=chosen)
        if study.under_signoff(os.environ):
            study.write_raw(folder, "resample_enable", raw)
    except BenchError as error:
        print(f"resample_enable: {error}", file=sys.stderr)
        return 1
    largest = {}
    miss_count = 0
    for name, (excursions, misses) in results.items():
        (label, load), excursion = worst(excursions)
        largest[name] = excursion
        miss_count += len(misses)
        print(f"resample_enable at {name}: largest move {excursion:.3f} VDD (held {label}, {load:g} fF)"
              + ("; " + "; ".join(misses) if misses else ""))
    name, excursion = worst(largest)
    print(f"resample_enable: largest at {name}")
    print(f"excursion_vdd = {excursion:.6g}")
    print(f"misses = {miss_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
