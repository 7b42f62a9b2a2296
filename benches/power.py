#!/usr/bin/env python3
"""Clock- and data-driving power of an ilseq cell beside the kit cells it replaces"""

import os
import sys
from pathlib import Path

# Import the package of the tree this script sits in (a copy under a planted fault).
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit_compare  # noqa: E402
import study  # noqa: E402
from kit_compare import BenchError, instance, read_environment  # noqa: E402

CELL = kit_compare.CELL
KIT_CELL = kit_compare.KIT_CELL
KIT_NETLIST = kit_compare.KIT_NETLIST
MUX_NETLIST = kit_compare.MUX_NETLIST

# the DDFF paper's bench: 1 GHz, 50 fF on Q, 32 cycles of data with 8 or 16 transitions
PERIOD = 1.0
CYCLES = 32
LOAD = 50e-15
SLEW = 0.05
FIRST = 2.0
ACTIVITIES = {25: "00001111000011110000111100001111",
              50: "00110011001100110011001100110011"}

# a driving inverter with the output stage of the flip-flops (W in um)
DRIVER = {"p": 1.12, "n": 0.74}


def transitions(pattern):
    return sum(a != b for a, b in zip(pattern, pattern[1:] + pattern[0]))


def stop():
    # 0.1 ns past the end of the last whole cycle, where the last measures are
    return FIRST - PERIOD / 4 + CYCLES * PERIOD + 0.15


def clock_input(vdd):
    """Square wave into the clock driver, whose output CLK rises at FIRST + k periods"""
    points = [(0.0, vdd)]
    for k in range(CYCLES + 2):
        edge = FIRST + k * PERIOD - SLEW / 2
        points += [(edge, vdd), (edge + SLEW, 0.0),
                   (edge + PERIOD / 2, 0.0), (edge + PERIOD / 2 + SLEW, vdd)]
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def data_input(vdd, pattern):
    """D held for a cycle each, changing half a period before each rising CLK; inverted by the driver"""
    points = [(0.0, vdd * (1 - int(pattern[0])))]
    for k, (old, new) in enumerate(zip(pattern, pattern[1:])):
        if old != new:
            change = FIRST + (k + 1) * PERIOD - PERIOD / 2 - SLEW
            points += [(change, vdd * (1 - int(old))), (change + SLEW, vdd * (1 - int(new)))]
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def driver(name, source, out, supply):
    return [f"xp_{name} {out} {source} {supply} {supply} sg13_lv_pmos w={DRIVER['p']}u l=0.13u",
            f"xn_{name} {out} {source} 0 0 sg13_lv_nmos w={DRIVER['n']}u l=0.13u"]


def copy_lines(tag, cell, ports, vdd, activity, attached):
    """Clock and data drivers with their own supplies, and the cell if attached"""
    name = f"{tag}_{activity}_{'on' if attached else 'off'}"
    lines = [f"vck_{name} ck_{name} 0 {clock_input(vdd)}",
             f"vdi_{name} di_{name} 0 {data_input(vdd, ACTIVITIES[activity])}",
             f"vdc_{name} sc_{name} 0 {vdd:g}",
             f"vdd_{name} sd_{name} 0 {vdd:g}",
             f"vdf_{name} sf_{name} 0 {vdd:g}"]
    lines += driver(f"c_{name}", f"ck_{name}", f"clk_{name}", f"sc_{name}")
    lines += driver(f"d_{name}", f"di_{name}", f"d_{name}", f"sd_{name}")
    # EN, and the pair's S, stay at the cell's supply, so that an enable cell takes D
    if attached:
        lines += [instance(f"x_{name}", cell, ports,
                           {"Q": f"q_{name}", "CLK": f"clk_{name}", "D": f"d_{name}"}, f"sf_{name}"),
                  f"cq_{name} q_{name} 0 {LOAD:g}"]
    # whole cycles, each with its rising and falling clock edge
    start = FIRST - PERIOD / 4
    end = start + CYCLES * PERIOD
    for supply in ("c", "d"):
        lines.append(f".meas tran {name}_{supply} integ i(vd{supply}_{name}) from={start}n to={end}n")
    if attached:
        lines += [f".meas tran {name}_f integ i(vdf_{name}) from={start}n to={end}n",
                  f".meas tran {name}_q find v(q_{name}) at={end - 0.05}n"]
    return name, lines


def write_parts(cells, vdd):
    """One deck for each cell and activity, with and without the cell; (name, body, measures)"""
    parts = []
    for tag, (cell, ports) in cells.items():
        for activity in ACTIVITIES:
            body, names = [], []
            for attached in (True, False):
                name, lines = copy_lines(tag, cell, ports, vdd, activity, attached)
                body += lines
                names += [f"{name}_c", f"{name}_d"]
                if attached:
                    names += [f"{name}_f", f"{name}_q"]
            body.append(f".tran 5p {stop():.1f}n")
            parts.append((f"{tag}_{activity}", "\n".join(body) + "\n", names, []))
    return parts


def power_uw(charge, vdd):
    """Mean power of a source over the window from its integrated current (uW)"""
    return -charge * vdd / (CYCLES * PERIOD * 1e-9) * 1e6


def figures(values, vdd):
    result = {}
    for tag in ("ilseq", "kit"):
        for activity, pattern in ACTIVITIES.items():
            on, off = f"{tag}_{activity}_on", f"{tag}_{activity}_off"
            expected = int(pattern[-1]) * vdd
            if abs(values[f"{on}_q"] - expected) > 0.1 * vdd:
                raise BenchError(f"{tag} at {activity}% activity: Q is {values[f'{on}_q']:.3f} V"
                                 f" at the end, expected {expected:.2f} V")
            for supply, what in (("c", "clock"), ("d", "data")):
                driving = power_uw(values[f"{on}_{supply}"], vdd) - power_uw(values[f"{off}_{supply}"], vdd)
                if not driving > 0:
                    raise BenchError(f"{tag} at {activity}%: {what}-driving power {driving:.4g} uW")
                result[f"{tag}_{what}_{activity}_uw"] = driving
            result[f"{tag}_cell_{activity}_uw"] = power_uw(values[f"{on}_f"], vdd)
    for activity in ACTIVITIES:
        result[f"clock_ratio_{activity}"] = result[f"ilseq_clock_{activity}_uw"] / result[f"kit_clock_{activity}_uw"]
    result["clock_ratio"] = max(result[f"clock_ratio_{activity}"] for activity in ACTIVITIES)
    return result


def run(environment, ngspice="ngspice", kit_netlist=KIT_NETLIST, mux_netlist=MUX_NETLIST):
    corner = read_environment(environment)
    cells = kit_compare.read_cells(environment["SIGNOFF_NETLIST"], kit_netlist, mux_netlist)
    spice = kit_compare.Bench(environment["SIGNOFF_DIR"], corner, environment["SIGNOFF_HEADER"],
                              environment["SIGNOFF_NETLIST"], kit_netlist, ngspice, mux_netlist)
    parts = write_parts(cells, corner["vdd"])
    print(f"power: {len(parts)} decks side by side at {corner['name']}", flush=True)
    values = spice.run_parts("power", f"driving power at 1 GHz, {LOAD * 1e15:g} fF on Q", parts)
    return figures(values, corner["vdd"])


def main():
    try:
        result = run(os.environ)
        study.write_raw(os.environ["SIGNOFF_DIR"], "power", result)
    except (ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
