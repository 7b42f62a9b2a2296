#!/usr/bin/env python3
"""Sizing bench of ilseq_dfq_1, on the schematic or an extracted netlist"""

import argparse
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ilseq import characterise  # noqa: E402
import study  # noqa: E402
from study import (CELL_PORTS, MODELS, BenchError, cell_lines, header, map_runs,  # noqa: E402
                   parse_measures, read_netlist, run_deck, started_processes, study_corner, with_text)

SCHEMATIC = ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice"
HEAVY_LOAD_DECK = ROOT / "benches" / "heavy_load.sp"
BUILD = ROOT / "build" / "sizing"

# the sizing corners by process; the figures and folders are named by the process
CORNERS = [study_corner("tt", 1.20, 25), study_corner("ss", 1.08, 125), study_corner("ff", 1.32, -40),
           study_corner("sf", 1.08, -40), study_corner("fs", 1.32, 125)]

MIN_RATIO = 1.2
MAX_EXCURSION = 0.1
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

# device: gate, drain and source nets (either order), type
DEVICES = {
    "XPC1": ("CLK", "CLKN", "VDD", "p"),
    "XNC1": ("CLK", "CLKN", "VSS", "n"),
    "XPC2": ("CLKN", "CLKI", "VDD", "p"),
    "XNC2": ("CLKN", "CLKI", "VSS", "n"),
    "XPD1": ("CLKI", "CD1", "VDD", "p"),
    "XND1": ("CLKI", "CD1", "VSS", "n"),
    "XPD2": ("CD1", "CD2", "VDD", "p"),
    "XND2": ("CD1", "CD2", "VSS", "n"),
    "XPD3": ("CD2", "CLKB", "VDD", "p"),
    "XND3": ("CD2", "CLKB", "VSS", "n"),
    "XPM0": ("CLKI", "X1", "VDD", "p"),
    "XNM0": ("CLKI", "X1", "N1", "n"),
    "XNM1": ("CLKB", "N1", "N2", "n"),
    "XNM2": ("D", "N2", "VSS", "n"),
    "XPI1": ("X1", "X1B", "VDD", "p"),
    "XNI1": ("X1", "X1B", "VSS", "n"),
    "XPI2": ("X1B", "X1", "VDD", "p"),
    "XNI2": ("X1B", "X1", "VSS", "n"),
    "XPM1": ("X1", "X2", "VDD", "p"),
    "XNM3": ("CLKI", "X2", "N3", "n"),
    "XNM5": ("X1", "N3", "VSS", "n"),
    "XPM2": ("X2", "QB", "VDD", "p"),
    "XNM4": ("X1B", "QB", "VSS", "n"),
    "XPI5": ("QB", "QK", "VDD", "p"),
    "XNI5": ("QB", "QK", "VSS", "n"),
    "XPI4": ("QK", "QB", "VDD", "p"),
    "XNI4": ("QK", "QB", "VSS", "n"),
    "XPI3": ("QB", "Q", "VDD", "p"),
    "XNI3": ("QB", "Q", "VSS", "n"),
}
# the NAND-based reset: XNI2 and XNI4 reach VSS through a RESET_B nMOS, a RESET_B pMOS on X1 and QB
RESET_DEVICES = dict(DEVICES, **{
    "XNI2": ("X1B", "X1", "NR1", "n"),
    "XNR1": ("RESET_B", "NR1", "VSS", "n"),
    "XPR1": ("RESET_B", "X1", "VDD", "p"),
    "XNI4": ("QK", "QB", "NR2", "n"),
    "XNR2": ("RESET_B", "NR2", "VSS", "n"),
    "XPR2": ("RESET_B", "QB", "VDD", "p"),
})
# the enable cell: the clock devices above the pull-down network, then a load branch
# (EN, D) and a hold branch (QK, ENB) from P to VSS, and the EN inverter
ENABLE_DEVICES = {name: nets for name, nets in DEVICES.items() if name not in ("XNM1", "XNM2")}
ENABLE_DEVICES.update({
    "XNM1": ("CLKB", "N1", "P", "n"),
    "XNP1": ("EN", "P", "NA", "n"),
    "XNP2": ("D", "NA", "VSS", "n"),
    "XNP4": ("QK", "P", "NB", "n"),
    "XNP3": ("ENB", "NB", "VSS", "n"),
    "XPE": ("EN", "ENB", "VDD", "p"),
    "XNE": ("EN", "ENB", "VSS", "n"),
})
CELL_DEVICES = {"ilseq_dfq_1": DEVICES, "ilseq_dfrq_1": RESET_DEVICES, "ilseq_edfq_1": ENABLE_DEVICES}
CHAIN = {"XPD1", "XND1", "XPD2", "XND2", "XPD3", "XND3"}
KEEPERS = {"XPI2", "XNI2", "XPI4", "XNI4"}
MAX_WIDTH = {"n": 0.74, "p": 1.12}
MIN_WIDTH = 0.15
MAX_LENGTH_CHAIN = 0.50
MAX_LENGTH_KEEPER = 0.30
LENGTH = 0.13
DIFFUSION = 0.34

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?"
    match = re.fullmatch(number, text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# schematic

def read_schematic(path):
    """The cell of a drawn schematic, RESET_B tied high, and its devices with their parameters"""
    cell = read_netlist(path)
    _, _, _, inner = cell_lines(path, "schematic")
    devices = {}
    for number, words, line in inner:
        if not words[0].upper().startswith("X"):
            raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
        if len(words) < 6:
            raise BenchError(f"{path}:{number}: unparsed device line")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise BenchError(f"{path}:{number}: unparsed parameter {word!r}")
            key, value = word.split("=", 1)
            params[key.lower()] = spice_number(value)
        if words[0] in devices:
            raise BenchError(f"{path}:{number}: {words[0]} appears twice")
        devices[words[0]] = {
            "nets": words[1:5], "model": words[5], "params": params, "line": number}
    return cell, devices


def on_grid(value_um):
    return abs(value_um * 100 - round(value_um * 100)) < 1e-6


def check_devices(devices, cell_name):
    table = CELL_DEVICES[cell_name]
    problems = []
    missing = sorted(set(table) - set(devices))
    extra = sorted(set(devices) - set(table))
    if missing:
        problems.append(f"missing devices {' '.join(missing)}")
    if extra:
        problems.append(f"unexpected devices {' '.join(extra)}")
    for name, device in devices.items():
        if name not in table:
            continue
        gate, one, other, kind = table[name]
        drain, gate_net, source, bulk = device["nets"]
        bulk_expected = "VDD" if kind == "p" else "VSS"
        if gate_net != gate or {drain, source} != {one, other} or bulk != bulk_expected:
            problems.append(f"{name}: nets {' '.join(device['nets'])}, expected gate {gate}"
                            f" between {one} and {other}, bulk {bulk_expected}")
        if device["model"] != MODELS[kind]:
            problems.append(f"{name}: model {device['model']}, expected {MODELS[kind]}")
        params = device["params"]
        for key in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"):
            if key not in params:
                problems.append(f"{name}: no {key}")
        if any(key not in params for key in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")):
            continue
        width = params["w"] * 1e6
        length = params["l"] * 1e6
        if not on_grid(width) or not MIN_WIDTH - 1e-9 <= width <= MAX_WIDTH[kind] + 1e-9:
            problems.append(f"{name}: w {width:.3f} um outside {MIN_WIDTH}"
                            f" to {MAX_WIDTH[kind]} um on a 10 nm grid")
        if name in CHAIN:
            longest = MAX_LENGTH_CHAIN
        elif name in KEEPERS:
            longest = MAX_LENGTH_KEEPER
        else:
            longest = LENGTH
        if not on_grid(length) or not LENGTH - 1e-9 <= length <= longest + 1e-9:
            problems.append(f"{name}: l {length:.3f} um outside {LENGTH} to {longest} um"
                            f" on a 10 nm grid")
        area = width * DIFFUSION * 1e-12
        perimeter = 2 * (width + DIFFUSION) * 1e-6
        for key, expected in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
            if abs(params[key] - expected) > 1e-3 * expected:
                problems.append(f"{name}: {key} {params[key]:.4g}, expected {expected:.4g}")
        if params["ng"] != 1 or params["m"] != 1:
            problems.append(f"{name}: ng and m must be 1")
    return problems


def keeper_on_q(text):
    # the first tabulated output keeper: INV4 driven from Q, no INV5
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XPI5", "XNI5"):
            continue
        if words and words[0] in ("XPI4", "XNI4"):
            words[2] = "Q"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def inverter_one(text):
    # INV1 by its nets (gate X1, X1B on the drain or source), so extracted names serve too
    lines = []
    for line in text.splitlines():
        words = [word.upper() for word in line.split()]
        if len(words) > 5 and words[0].startswith("X") and words[2] == "X1" \
                and "X1B" in (words[1], words[3]):
            lines.append(line)
    if len(lines) != 2:
        raise BenchError("netlist lacks INV1 (two devices with gate X1 and X1B on a diffusion)")
    return "\n".join([".subckt inv1 X1 X1B VDD VSS", *lines, ".ends"]) + "\n"


# stimuli

def clock_pwl(vdd, edges, high, slew, stop):
    # 20 to 80% slew, so the full ramp is slew / 0.6
    ramp = slew / 0.6
    points = [(0.0, 0.0)]
    for edge in edges:
        rise_start = edge - ramp / 2
        fall_mid = edge + high
        if high >= ramp:
            points += [(rise_start, 0.0), (edge + ramp / 2, vdd),
                       (fall_mid - ramp / 2, vdd), (fall_mid + ramp / 2, 0.0)]
        else:
            peak = vdd / 2 + vdd * high / (2 * ramp)
            points += [(rise_start, 0.0), (edge + high / 2, peak), (fall_mid + ramp / 2, 0.0)]
    points.append((stop, 0.0))

    # A pulse as wide as its ramp repeats its corner points, which ngspice warns of.
    kept = [points[0]]
    for point in points[1:]:
        if f"{point[0] * 1e-9:.6e}" != f"{kept[-1][0] * 1e-9:.6e}" or point[1] != kept[-1][1]:
            kept.append(point)
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in kept)


def data_pwl(vdd, levels, changes, slew=0.05):
    points = [(0.0, vdd * levels[0])]
    for level, previous, change in zip(levels[1:], levels, changes[1:]):
        if level != previous:
            points += [(change, vdd * previous), (change + slew, vdd * level)]
    return " ".join(f"{t * 1e-9:.6e} {v:.6g}" for t, v in points)


# sizing deck

PERIOD = 2.0
FIRST_EDGE = 1.0
CLOCK_SLEW = 0.3
# the kit's index slew and CLK's max_transition; the ratio must hold at both
CLOCK_SLEWS = (0.0966, CLOCK_SLEW)
PATTERN = [0, 0, 1, 1, 0]
LOADS = {"xa": 5e-15, "xb": 1e-15, "xc": 50e-15}


def deck_start(corner, cell, title, edges, high, slew, stop):
    # title, models, cell, supply and clock of every transient deck
    vdd = corner[2]
    return [header(title, corner, [cell]),
            f"vdd vdd 0 {vdd}",
            f"vclk clk 0 PWL({clock_pwl(vdd, edges, high, slew, stop)})"]


def periodic_deck_start(corner, cell, title, first_edge, period, high, pattern,
                        slew=CLOCK_SLEW):
    # one edge a period, D changing half a period before each edge
    edges = [first_edge + period * k for k in range(len(pattern))]
    stop = edges[-1] + period
    changes = [edge - period / 2 for edge in edges]
    lines = deck_start(corner, cell, title, edges, high, slew, stop)
    lines.append(f"vd d 0 PWL({data_pwl(corner[2], pattern, changes)})")
    return lines, edges, stop


def sizing_deck(corner, cell, vm, slews=CLOCK_SLEWS):
    """Both clock slews in one deck: copy s of every net and measure ends in _s"""
    vdd = corner[2]
    edges = [FIRST_EDGE + PERIOD * k for k in range(len(PATTERN))]
    stop = edges[-1] + PERIOD
    changes = [edge - PERIOD / 2 for edge in edges]
    slew_text = ", ".join(f"{slew:g}" for slew in slews)
    lines = [header(f"sizing, CLK {slew_text} ns", corner, [cell]), f"vdd vdd 0 {vdd}",
             f"vd d 0 PWL({data_pwl(vdd, PATTERN, changes)})"]
    for s, slew in enumerate(slews):
        clk = f"clk{s}"
        lines.append(f"vclk{s} {clk} 0 PWL({clock_pwl(vdd, edges, PERIOD / 2, slew, stop)})")
        for instance, load in LOADS.items():
            out = f"q{instance[1]}{s}"
            lines += [f"{instance}{s} {out} {clk} d vdd 0 {cell.name}",
                      f"c{instance}{s} {out} 0 {load:.3g}"]

        # times of the capture of a one from zero
        capture = edges[2]
        trigger = f"trig v({clk}) val={vdd / 2} rise=1 td={capture - 0.3}n"
        lines += [
            f".meas tran tov_{s} {trigger} targ v(xa{s}.clkb) val={vdd / 2} fall=1 td={capture - 0.3}n",
            f".meas tran tclki_{s} {trigger} targ v(xa{s}.clki) val={vdd / 2} rise=1 td={capture - 0.3}n",
            f".meas tran tvm_{s} {trigger} targ v(xa{s}.x1) val={vm} fall=1 td={capture - 0.3}n",
            f".meas tran tflip_{s} {trigger} targ v(xa{s}.x1b) val={vdd / 2} rise=1 td={capture - 0.3}n",
            f".meas tran tcq_rise_{s} {trigger} targ v(qa{s}) val={vdd / 2} rise=1 td={capture - 0.3}n",
            f".meas tran tcq_fall_{s} trig v({clk}) val={vdd / 2} rise=1 td={edges[4] - 0.3}n"
            f" targ v(qa{s}) val={vdd / 2} fall=1 td={edges[4] - 0.3}n",
        ]

        # sample Q before each next edge
        for instance in LOADS:
            out = f"q{instance[1]}{s}"
            for k, edge in enumerate(edges):
                lines.append(f".meas tran q{instance[1]}_{k}_{s} find v({out}) at={edge + PERIOD - 0.005}n")

            # stored zero sampled again at edge 2, stored one at edge 4
            lines += [
                f".meas tran q{instance[1]}_zero_peak_{s} max v({out}) from={edges[1]}n"
                f" to={edges[2] - 0.005}n",
                f".meas tran q{instance[1]}_one_dip_{s} min v({out}) from={edges[3]}n"
                f" to={edges[4] - 0.005}n",
            ]
    lines += [f".tran 5p {stop}n", ".end"]
    return "\n".join(lines) + "\n"


def sizing_names(slews=CLOCK_SLEWS):
    names = ["tov", "tclki", "tvm", "tflip", "tcq_rise", "tcq_fall"]
    for instance in LOADS:
        out = "q" + instance[1]
        names += [f"{out}_{k}" for k in range(len(PATTERN))]
        names += [f"{out}_zero_peak", f"{out}_one_dip"]
    return [f"{name}_{s}" for s in range(len(slews)) for name in names]


def split_sizing(values, slews=CLOCK_SLEWS):
    """The measures of each clock slew under their own names"""
    return {slew: {name[:-len(f"_{s}")]: number for name, number in values.items() if name.endswith(f"_{s}")}
            for s, slew in enumerate(slews)}


def vm_deck(corner, cell):
    vdd = corner[2]
    return "\n".join([
        header("INV1 switching threshold", corner, [with_text(cell, inverter_one(cell.text))]),
        f"vdd vdd 0 {vdd}", "vin x1 0 0",
        "xinv x1 x1b vdd 0 inv1",
        f".dc vin 0 {vdd} 0.5m",
        ".meas dc vm when v(x1b)=v(x1)",
        ".end",
    ]) + "\n"


def judge_sizing(corner, values, vm):
    vdd = corner[2]
    result = {"vm": vm}
    for name in ("tov", "tclki", "tvm", "tflip", "tcq_rise", "tcq_fall"):
        result[name] = values[name]
    result["ratio"] = values["tov"] / values["tflip"]
    misses = []
    for instance in LOADS:
        out = "q" + instance[1]
        for k, level in enumerate(PATTERN):
            fraction = values[f"{out}_{k}"] / vdd
            if not level_ok(level, fraction):
                misses.append(f"Q of {instance} ({LOADS[instance] * 1e15:g} fF) is"
                              f" {fraction:.3f} VDD after edge {k + 1}, expected {level}")
    excursions = {}
    for instance in LOADS:
        out = "q" + instance[1]
        zero = (values[f"{out}_zero_peak"] - values[f"{out}_0"]) / vdd
        one = (values[f"{out}_2"] - values[f"{out}_one_dip"]) / vdd
        excursions[instance] = max(zero, one)
    result["excursion"] = worst_excursion(excursions)
    result["capture_misses"] = len(misses)
    if result["ratio"] < MIN_RATIO:
        misses.append(f"Tov/Tflip {result['ratio']:.3f} below {MIN_RATIO}")
    if result["excursion"] > MAX_EXCURSION:
        misses.append(f"resample excursion {result['excursion']:.3f} VDD above {MAX_EXCURSION}")
    return result, misses


def level_ok(level, fraction):
    return fraction >= HIGH_FRACTION if level else fraction <= LOW_FRACTION


def worst_excursion(excursions):
    return max(excursions.values())


def worst_ratio(results):
    return min(results, key=lambda pair: pair[1])


# heavy-load deck

def heavy_load_deck(corner, cell, deck_path=HEAVY_LOAD_DECK):
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise BenchError(f"{deck_path} not found")
    # the deck's device under test, by its ports, becomes an instance of the cell
    lines = deck_path.read_text().splitlines()
    body = [dut_instance(line, cell, deck_path) for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([lines[0], header(None, corner, [cell]).rstrip(), *body, ".end"]) + "\n"


def dut_instance(line, cell, deck_path):
    """A deck's instance of a bench cell as an instance of cell, nets kept by port name"""
    words = line.split()
    if len(words) < 2 or not words[0].lower().startswith("x") or words[-1] not in CELL_PORTS:
        return line
    ports = CELL_PORTS[words[-1]]
    if len(words) != len(ports) + 2:
        raise BenchError(f"{deck_path}: {words[0]} has {len(words) - 2} nets, {words[-1]} has"
                         f" {len(ports)} ports")
    nets = dict(zip(ports, words[1:-1]))
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise BenchError(f"{deck_path}: {words[0]} leaves {', '.join(missing)} of {cell.name} undriven")
    return " ".join([words[0], *(nets[port] for port in cell.ports), cell.name])


HEAVY_LOAD_NAMES = ["q_one_frac", "qb_one_frac", "q_zero_frac"]


def judge_heavy_load(values):
    # QB decides whether the one is kept; Q is slow at 0.3 pF, so its figures are notes
    misses, notes = [], []
    if not level_ok(0, values["qb_one_frac"]):
        misses.append(f"heavy load: QB {values['qb_one_frac']:.3f} VDD after the one, expected low")
    if not level_ok(1, values["q_one_frac"]):
        notes.append(f"heavy load: q_one_frac {values['q_one_frac']:.3f}, below {HIGH_FRACTION}")
    if not level_ok(0, values["q_zero_frac"]):
        notes.append(f"heavy load: q_zero_frac {values['q_zero_frac']:.3f}, above {LOW_FRACTION}")
    return misses, notes


# keeper study

KEEPER_PERIOD = 1.0
KEEPER_PATTERN = [0, 0, 1, 0, 0]


def clock_to_q_deck(corner, cell, loads):
    # one capture of a one with a long high phase, one cell per load
    vdd = corner[2]
    stop = 11.0
    lines = deck_start(corner, cell, "clock-to-Q against load", [1.0, 6.0], 2.5,
                       CLOCK_SLEW, stop)
    lines.append(f"vd d 0 PWL({data_pwl(vdd, [0, 1], [0.0, 3.5])})")
    for k, load in enumerate(loads):
        lines += [f"x{k} q{k} clk d vdd 0 {cell.name}", f"c{k} q{k} 0 {load:.4g}",
                  f".meas tran tcq{k} trig v(clk) val={vdd / 2} rise=2"
                  f" targ v(q{k}) val={vdd / 2} rise=1"]
    lines += [f".tran 5p {stop}n", ".end"]
    return "\n".join(lines) + "\n"


def keeper_deck(corner, cell, loads, label):
    lines, edges, stop = periodic_deck_start(corner, cell, f"heavy-load keeper, {label}",
                                             0.5, KEEPER_PERIOD, KEEPER_PERIOD / 2, KEEPER_PATTERN)
    one = edges[2]
    for k, load in enumerate(loads):
        lines += [
            f"x{k} q{k} clk d vdd 0 {cell.name}", f"c{k} q{k} 0 {load:.4g}",
            f".meas tran peak{k} max v(q{k}) from={one}n to={one + KEEPER_PERIOD}n",
            f".meas tran fall_q{k} find v(q{k}) at={one + KEEPER_PERIOD / 2}n",
            f".meas tran one{k} find v(q{k}) at={one + KEEPER_PERIOD - 0.005}n",
            f".meas tran qb{k} find v(x{k}.qb) at={one + KEEPER_PERIOD - 0.005}n",
            f".meas tran zero{k} find v(q{k}) at={one + 2 * KEEPER_PERIOD - 0.005}n",
        ]
    lines += [f".tran 5p {stop}n", ".end"]
    return "\n".join(lines) + "\n"


def keeper_names(count):
    return [f"{kind}{k}" for k in range(count) for kind in ("peak", "fall_q", "one", "qb", "zero")]


# pulse width

PULSE_PERIOD = 4.0


def pulse_deck(corner, cell, high, slew, load):
    # capture a one from zero, then a zero from one, with every high phase as short as high
    pattern = [0, 0, 1, 0, 0]
    lines, edges, stop = periodic_deck_start(corner, cell, f"clock high pulse {high:.4f} ns",
                                             1.0, PULSE_PERIOD, high, pattern, slew)
    lines += [f"xdut q clk d vdd 0 {cell.name}", f"cload q 0 {load:.4g}"]
    for k in range(len(pattern)):
        lines.append(f".meas tran q_{k} find v(q) at={edges[k] + PULSE_PERIOD - 0.005}n")
    lines += [f".tran 5p {stop}n", ".end"]
    return "\n".join(lines) + "\n", pattern


def stores_both(values, pattern, vdd):
    return all(level_ok(level, values[f"q_{k}"] / vdd) for k, level in enumerate(pattern))


# hold search

HOLD_EDGES = (1.0, 3.0)
HOLD_STOP = 4.9
HOLD_CLOCK_HIGH = 1.0
HOLD_LOW = 0.0
HOLD_HIGH = 0.9
HOLD_STEPS = 9
HOLD_LOADS = (1e-15, 5e-15)
HOLD_CORNER = "ff"
MAX_PUSH_OUT = 1.1
MIN_HOLD_MARGIN = 50e-12
# full D ramp of the Liberty's sharpest D slew (0.0186 ns from 20 to 80%), where the hold is longest
DATA_SLEW = 0.031

# D edge after the clock edge: level before the first edge, level stored at the second
HOLD_DATA = {"rise": (1, 0), "fall": (0, 1)}


def hold_deck(corner, cell, offsets):
    # the first edge stores the opposite level, D changes offsets[edge] ns after the second
    vdd = corner[2]
    first, second = HOLD_EDGES
    offsets_text = ", ".join(f"D {edge} {offsets[edge] * 1e3:.0f} ps" for edge in HOLD_DATA)
    lines = deck_start(corner, cell, f"hold, {offsets_text}", HOLD_EDGES, HOLD_CLOCK_HIGH,
                       CLOCK_SLEW, HOLD_STOP)
    for edge, (before, stored) in HOLD_DATA.items():
        change = second + offsets[edge] - DATA_SLEW / 2
        levels = [before, stored, before]
        changes = [0.0, (first + second) / 2, change]
        lines.append(f"vd{edge} d{edge} 0 PWL({data_pwl(vdd, levels, changes, DATA_SLEW)})")
        direction = "fall" if stored == 0 else "rise"
        for k, load in enumerate(HOLD_LOADS):
            out = f"q{edge}{k}"
            lines += [
                f"x{edge}{k} {out} clk d{edge} vdd 0 {cell.name}", f"c{edge}{k} {out} 0 {load:.3g}",
                f".meas tran before_{edge}{k} find v({out}) at={second - 0.005}n",
                f".meas tran after_{edge}{k} find v({out}) at={HOLD_STOP - 0.005}n",
                characterise.window_measure(f"window_{edge}{k}", vdd, second - 0.3, f"x{edge}{k}"),
                f".meas tran tcq_{edge}{k} trig v(clk) val={vdd / 2} rise=1 td={second - 0.3}n"
                f" targ v({out}) val={vdd / 2} {direction}=1 td={second - 0.3}n",
            ]
    lines += [f".tran 5p {HOLD_STOP}n", ".end"]
    return "\n".join(lines) + "\n"


def hold_names():
    names = [f"{kind}_{edge}{k}" for edge in HOLD_DATA for k in range(len(HOLD_LOADS))
             for kind in ("before", "after", "window")]
    optional = [f"tcq_{edge}{k}" for edge in HOLD_DATA for k in range(len(HOLD_LOADS))]
    return names, optional


def hold_level(values, name):
    # Stop at a missing or non-finite level, because it would read as a wrong capture and move the hold.
    value = values.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"hold: {name} is {'missing' if value is None else value}")
    return value


def judge_hold_trial(values, edge, vdd, reference=None, max_push_out=MAX_PUSH_OUT):
    """Whether every copy stores the level, and with a reference and max_push_out not None
    within that push-out of its clock-to-Q; the clock-to-Q of each copy"""
    before, stored = HOLD_DATA[edge]
    passes = True
    delays = []
    for k in range(len(HOLD_LOADS)):
        start = hold_level(values, f"before_{edge}{k}")
        end = hold_level(values, f"after_{edge}{k}")
        if not level_ok(before, start / vdd):
            raise BenchError(f"hold: Q of the D {edge} copy {k} is {start / vdd:.3f} VDD before"
                             f" the second edge, expected {before}")
        delay = values.get(f"tcq_{edge}{k}")
        if delay is not None and not (math.isfinite(delay) and delay > 0):
            raise BenchError(f"hold: clock-to-Q of the D {edge} copy {k} is {delay}")
        stored_ok = level_ok(stored, end / vdd)
        if stored_ok and delay is None:
            raise BenchError(f"hold: Q of the D {edge} copy {k} reached {stored} with no"
                             f" clock-to-Q measured")
        if not stored_ok:
            passes = False
        elif reference is not None and max_push_out is not None \
                and delay > max_push_out * reference[k]:
            passes = False
        elif max_push_out is not None and not characterise.window_resolved(
                hold_level(values, f"window_{edge}{k}"), vdd, stored):
            # the Liberty's capture rule: X1 clear of VDD/2 as CLKB closes the window
            passes = False
        delays.append(delay)
    return passes, delays


def hold_search(run, vdd, steps=HOLD_STEPS, low=HOLD_LOW, high=HOLD_HIGH, max_push_out=MAX_PUSH_OUT):
    """Bisect the D offset of both edges at once; run(offsets, label) returns one deck's values.
    With max_push_out None only the level stored counts, and the lows are the first wrong captures."""

    # reference clock-to-Q with D far after the edge
    values = run({edge: high for edge in HOLD_DATA}, "high")
    reference = {}
    for edge in HOLD_DATA:
        passes, delays = judge_hold_trial(values, edge, vdd)
        if not passes:
            raise BenchError(f"hold: D {edge} {high * 1e3:.0f} ps after the edge is not stored,"
                             f" the search does not bracket the hold")
        reference[edge] = delays

    # D at the low bound must upset the capture
    values = run({edge: low for edge in HOLD_DATA}, "low")
    for edge in HOLD_DATA:
        if judge_hold_trial(values, edge, vdd, reference[edge], max_push_out)[0]:
            raise BenchError(f"hold: D {edge} {low * 1e3:.0f} ps after the edge still stores,"
                             f" the search does not bracket the hold")

    # Offsets are whole picoseconds, as the pulse-width search uses.
    lows = {edge: low for edge in HOLD_DATA}
    highs = {edge: high for edge in HOLD_DATA}
    for step in range(steps):
        offsets = {edge: round((lows[edge] + highs[edge]) / 2, 3) for edge in HOLD_DATA}
        values = run(offsets, f"step{step}")
        for edge in HOLD_DATA:
            if judge_hold_trial(values, edge, vdd, reference[edge], max_push_out)[0]:
                highs[edge] = offsets[edge]
            else:
                lows[edge] = offsets[edge]
    return highs, lows, reference


def worst_hold(holds):
    return max(holds.items(), key=lambda pair: pair[1])


def least_clock_to_q(reference):
    return min(((edge, k, delay) for edge, delays in reference.items()
                for k, delay in enumerate(delays)), key=lambda item: item[2])


def judge_hold(corner, holds, reference):
    # offsets are in ns, delays in s
    edge, hold = worst_hold(holds)
    q_edge, load, delay = least_clock_to_q(reference)
    result = {"hold_rise": holds["rise"] * 1e-9, "hold_fall": holds["fall"] * 1e-9,
              "hold_edge": edge, "tcq_least": delay,
              "tcq_least_at": f"Q {'falling' if q_edge == 'rise' else 'rising'},"
                              f" {HOLD_LOADS[load] * 1e15:g} fF",
              "hold_margin": delay - hold * 1e-9}
    misses = []
    if corner.process == HOLD_CORNER and result["hold_margin"] < MIN_HOLD_MARGIN - 1e-15:
        misses.append(f"hold of D {edge} {hold * 1e3:.0f} ps is {result['hold_margin'] * 1e12:.1f} ps"
                      f" below the least clock-to-Q {delay * 1e12:.1f} ps, less than"
                      f" {MIN_HOLD_MARGIN * 1e12:.0f} ps")
    return result, misses


def hold_searches(corner, run):
    """The push-out holds and their margin, then each edge bisected to its first wrong capture"""
    decks = {}

    def run_once(offsets, label):
        # the two searches share their bounds, and their steps while the push-out does not bind
        key = tuple(offsets[edge] for edge in HOLD_DATA)
        if key not in decks:
            decks[key] = run(offsets, label)
        return decks[key]

    def run_level(offsets, label):
        return run_once(offsets, f"level_{label}")

    vdd = corner[2]
    holds, _, reference = hold_search(run_once, vdd)
    _, wrong, _ = hold_search(run_level, vdd, max_push_out=None)
    result, misses = judge_hold(corner, holds, reference)
    for edge in HOLD_DATA:
        result[f"level_hold_{edge}"] = wrong[edge] * 1e-9
    return result, misses


def run_hold(corner, cell, folder, ngspice):
    names, optional = hold_names()

    def run(offsets, label):
        return run_deck(folder / label, hold_deck(corner, cell, offsets), names,
                        ngspice, optional)

    return hold_searches(corner, run)


# runs

def vm_of(corner, cell, folder, ngspice):
    return run_deck(folder / "vm", vm_deck(corner, cell), ["vm"], ngspice)["vm"]


def run_corner(corner, cell, build, ngspice, hold=True):
    """The sizing deck after VM, the heavy-load deck and the hold searches of one corner, side by side"""
    folder = build / corner.process

    def sizing():
        vm = vm_of(corner, cell, folder, ngspice)
        return vm, run_deck(folder / "sizing", sizing_deck(corner, cell, vm), sizing_names(), ngspice)

    def heavy_load():
        return run_deck(folder / "heavy_load", heavy_load_deck(corner, cell), HEAVY_LOAD_NAMES, ngspice)

    def hold_searches_of_corner():
        return run_hold(corner, cell, folder / "hold", ngspice) if hold else None

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(job) for job in (sizing, heavy_load, hold_searches_of_corner)]
        (vm, values), heavy, holds = [job.result() for job in jobs]

    # the other figures come from CLK at max_transition
    ratios = {}
    excursions = {}
    captures = 0
    misses = []
    for slew, slew_values in split_sizing(values).items():
        slew_result, slew_misses = judge_sizing(corner, slew_values, vm)
        ratios[slew] = slew_result["ratio"]
        excursions[slew] = slew_result["excursion"]
        captures += slew_result["capture_misses"]
        misses += [f"CLK {slew:g} ns: {miss}" for miss in slew_misses]
        if slew == CLOCK_SLEW:
            result = slew_result
    result["ratios"] = ratios
    result["excursions"] = excursions
    result["capture_misses"] = captures
    result.update(heavy)
    heavy_misses, notes = judge_heavy_load(heavy)
    misses += heavy_misses
    result["notes"] = notes
    if holds is not None:
        hold_result, hold_misses = holds
        result.update(hold_result)
        misses += hold_misses
    return result, misses


def corner_line(corner, result):
    line = (f"{corner.process} {corner[2]:.2f} V {corner[3]:4d} C  VM {result['vm']:.3f} V"
            f"  CLKI {result['tclki'] * 1e12:5.1f} ps  Tov {result['tov'] * 1e12:6.1f} ps"
            f"  Tvm {result['tvm'] * 1e12:6.1f} ps"
            f"  Tflip {result['tflip'] * 1e12:6.1f} ps  Tov/Tflip "
            + " ".join(f"{ratio:.3f} (CLK {slew:g} ns)" for slew, ratio in result["ratios"].items())
            + f"  resample {result['excursion']:.3f} VDD"
            f"  CLK-Q rise/fall {result['tcq_rise'] * 1e12:.1f}/{result['tcq_fall'] * 1e12:.1f} ps")
    if "q_one_frac" in result:
        line += (f"  heavy load Q one {result['q_one_frac']:.3f} QB {result['qb_one_frac']:.3f}"
                 f" Q zero {result['q_zero_frac']:.3f}")
    if "hold_margin" in result:
        line += (f"  hold D rise/fall {result['hold_rise'] * 1e12:.0f}/{result['hold_fall'] * 1e12:.0f} ps"
                 f"  least CLK-Q {result['tcq_least'] * 1e12:.1f} ps ({result['tcq_least_at']})"
                 f"  hold margin {result['hold_margin'] * 1e12:.1f} ps")
    model = timing_model(corner, result)
    name = corner.process
    if f"{name}_thold1_ps" in model:
        line += (f"  Thold1/Thold0 {model[f'{name}_thold1_ps']:.0f}/{model[f'{name}_thold0_ps']:.0f} ps"
                 f" (push-out {model[f'{name}_thold1_push_out_ps']:.0f}"
                 f"/{model[f'{name}_thold0_push_out_ps']:.0f} ps)"
                 f"  slack of (1)/(2) {model[f'{name}_relation1_ps']:.0f}"
                 f"/{model[f'{name}_relation2_ps']:.0f} ps")
    return line


def summary_line(corners, outcomes):
    """What one sizing move costs: tt hold and clock-to-Q, least ratio at each slew, ff hold margin"""
    results = {corner.process: result for corner, (result, _) in zip(corners, outcomes)}
    parts = []
    tt = results.get("tt")
    if tt and "hold_rise" in tt:
        parts.append(f"tt hold D rise/fall {tt['hold_rise'] * 1e12:.0f}/{tt['hold_fall'] * 1e12:.0f} ps")
    if tt:
        parts.append(f"tt CLK-Q rise/fall {tt['tcq_rise'] * 1e12:.1f}/{tt['tcq_fall'] * 1e12:.1f} ps"
                     f" at CLK {CLOCK_SLEW:g} ns, 5 fF")
    for slew in CLOCK_SLEWS:
        name, ratio = worst_ratio([(name, result["ratios"][slew]) for name, result in results.items()])
        parts.append(f"least Tov/Tflip {ratio:.3f} ({name}, CLK {slew:g} ns)")
    ff = results.get(HOLD_CORNER)
    if ff and "hold_margin" in ff:
        parts.append(f"ff hold margin {ff['hold_margin'] * 1e12:.1f} ps")
    return "summary: " + "; ".join(parts)


def figures(corners, outcomes):
    """Figures for signoff's spec rows: the worst over the corners run"""
    results = [result for result, _ in outcomes]
    values = {}
    for slew, name in zip(CLOCK_SLEWS, ("least_ratio_index_slew", "least_ratio_max_slew")):
        values[name] = worst_ratio([(corner.process, result["ratios"][slew])
                                    for corner, result in zip(corners, results)])[1]
    values["resample_vdd"] = max(max(result["excursions"].values()) for result in results)
    values["capture_misses"] = sum(result["capture_misses"] for result in results)
    slacks = {"relation1": [], "relation2": []}
    for corner, result in zip(corners, results):
        if corner.process == HOLD_CORNER and "hold_margin" in result:
            values["ff_hold_margin_ps"] = result["hold_margin"] * 1e12
        model = timing_model(corner, result)
        values.update(model)
        for relation, least in slacks.items():
            if f"{corner.process}_{relation}_ps" in model:
                least.append(model[f"{corner.process}_{relation}_ps"])
        if corner.process == "tt":
            values["tt_cq_rise_ps"] = result["tcq_rise"] * 1e12
            values["tt_cq_fall_ps"] = result["tcq_fall"] * 1e12
            if "hold_rise" in result:
                values["tt_hold_ps"] = max(result["hold_rise"], result["hold_fall"]) * 1e12
    for relation, least in slacks.items():
        if least:
            values[f"least_{relation}_ps"] = min(least)
    return values


def raw_results(corners, outcomes):
    """Each corner's numbers by process, for tests that compare them with a second simulation"""
    raw = {}
    for corner, (result, _) in zip(corners, outcomes):
        numbers = {key: value for key, value in result.items()
                   if isinstance(value, (int, float)) and not isinstance(value, bool)}
        for slew, ratio in result["ratios"].items():
            numbers[f"ratio_{slew:g}"] = ratio
        raw[corner.process] = numbers
    return raw


def edge_storing(level):
    return next(edge for edge, (_, stored) in HOLD_DATA.items() if stored == level)


def timing_model(corner, result):
    """The DDFF paper's times at one corner (CLK 0.3 ns), and the slack of its two hold relations"""
    name = corner.process
    values = {f"{name}_{key}_ps": result[key] * 1e12 for key in ("tov", "tvm", "tflip")}
    one, zero = edge_storing(1), edge_storing(0)
    if f"hold_{one}" in result:
        # holds to the first wrong capture, the push-out holds beside them
        hold_one, hold_zero = result[f"level_hold_{one}"], result[f"level_hold_{zero}"]
        values[f"{name}_thold1_ps"] = hold_one * 1e12
        values[f"{name}_thold0_ps"] = hold_zero * 1e12
        values[f"{name}_thold1_push_out_ps"] = result[f"hold_{one}"] * 1e12
        values[f"{name}_thold0_push_out_ps"] = result[f"hold_{zero}"] * 1e12
        values[f"{name}_relation1_ps"] = (hold_one - result["tvm"]) * 1e12
        values[f"{name}_relation2_ps"] = (hold_zero - (result["tov"] - result["tvm"])) * 1e12
    return values


def keeper_study(cell, build, ngspice, report):
    tt = CORNERS[0]

    # find the load that gives about 0.6 ns clock-to-Q at tt
    loads = [0.05e-12 * k for k in range(1, 7)]
    values = run_deck(build / "keeper" / "clock_to_q",
                      clock_to_q_deck(tt, cell, loads),
                      [f"tcq{k}" for k in range(len(loads))], ngspice)
    delays = [values[f"tcq{k}"] for k in range(len(loads))]
    load = round(interpolate(loads, delays, 0.6e-9) * 1e15) * 1e-15
    report("keeper study: clock-to-Q at tt "
           + ", ".join(f"{c * 1e15:.0f} fF {d * 1e9:.3f} ns" for c, d in zip(loads, delays))
           + f"; 0.6 ns at {load * 1e15:.0f} fF")

    # both connections at tt and ss, four loads in each deck
    study_loads = [load, 0.15e-12, 0.2e-12, 0.3e-12]
    jobs = []
    for corner in CORNERS[:2]:
        for label, variant in (("keeper on Q", with_text(cell, keeper_on_q(cell.text))),
                               ("keeper on QK", cell)):
            folder = build / "keeper" / f"{corner.process}_{label.split()[-1].lower()}"
            jobs.append((corner, label, folder, keeper_deck(corner, variant, study_loads, label)))
    outcomes = map_runs(lambda job: run_deck(job[2], job[3], keeper_names(len(study_loads)), ngspice), jobs)
    for (corner, label, _, _), values in zip(jobs, outcomes):
        vdd = corner[2]
        for k, load in enumerate(study_loads):
            kept = "QB held low" if level_ok(0, values[f"qb{k}"] / vdd) else "QB PULLED UP"
            report(f"keeper study: {corner.process} {label:12s} {load * 1e15:3.0f} fF: {kept},"
                   f" Q at CLK fall {values[f'fall_q{k}'] / vdd:.3f} VDD,"
                   f" peak {values[f'peak{k}'] / vdd:.3f},"
                   f" before next edge {values[f'one{k}'] / vdd:.3f}"
                   f" with QB {values[f'qb{k}'] / vdd:.3f},"
                   f" after the zero {values[f'zero{k}'] / vdd:.3f}")


def interpolate(xs, ys, target):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if (y0 - target) * (y1 - target) <= 0 and y1 != y0:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    raise BenchError(f"no load in {xs[0]:.3g} to {xs[-1]:.3g} F gives {target:.3g} s")


def pulse_width(cell, build, ngspice, report, steps=8):
    tt = CORNERS[0]
    load = 0.3e-12
    for slew in (CLOCK_SLEW, 0.05):
        low, high = 0.02, 0.6

        # check the bounds, then bisect
        for width, expected in ((high, True), (low, False)):
            deck, pattern = pulse_deck(tt, cell, width, slew, load)
            folder = build / "pulse" / f"slew{slew:g}_bound{width:g}"
            values = run_deck(folder, deck, [f"q_{k}" for k in range(len(pattern))], ngspice)
            if stores_both(values, pattern, tt[2]) != expected:
                raise BenchError(f"pulse width: {width * 1e3:.0f} ps high"
                                 f" {'does not store' if expected else 'stores'} both levels")
        # Widths are whole picoseconds, because one odd width stopped ngspice at its last step.
        for step in range(steps):
            width = round((low + high) / 2, 3)
            deck, pattern = pulse_deck(tt, cell, width, slew, load)
            folder = build / "pulse" / f"slew{slew:g}_step{step}"
            values = run_deck(folder, deck, [f"q_{k}" for k in range(len(pattern))], ngspice)
            if stores_both(values, pattern, tt[2]):
                high = width
            else:
                low = width
        report(f"pulse width: tt, 0.3 pF, CLK slew {slew:g} ns: both levels stored at"
               f" {high * 1e3:.0f} ps high, not at {low * 1e3:.0f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing bench of an ilseq cell")
    parser.add_argument("--corners", default=",".join(c.process for c in CORNERS),
                        help="comma-separated corners (tt, ss, ff, sf, fs); under --signoff, those"
                             " of signoff's Liberty corner")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--keeper-study", action="store_true",
                        help="compare INV4 driven from Q and from QK at tt and ss")
    parser.add_argument("--pulse-width", action="store_true",
                        help="search the shortest clock high time at tt with 0.3 pF")
    parser.add_argument("--no-hold", action="store_true",
                        help="leave out both hold searches of both D edges")
    parser.add_argument("--netlist",
                        help="extracted netlist to run in place of the schematic (no device rules)")
    parser.add_argument("--signoff", action="store_true",
                        help="run SIGNOFF_NETLIST in SIGNOFF_DIR and print figures for signoff")
    args = parser.parse_args(argv)

    try:
        names = args.corners.split(",")
        unknown = [name for name in names if name not in [c.process for c in CORNERS]]
        if unknown:
            raise BenchError(f"unknown corner {', '.join(unknown)}")
        build = Path(args.build)
        if args.signoff:
            missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise BenchError(f"{', '.join(missing)} not set; --signoff runs under signoff")
            args.netlist = os.environ["SIGNOFF_NETLIST"]
            build = Path(os.environ["SIGNOFF_DIR"]) / "sizing"

            # each study corner once per run: those of the process of signoff's corner
            names = list(started_processes(os.environ))
        corners = [c for c in CORNERS if c.process in names]
        if args.netlist:
            cell = read_netlist(args.netlist)
            devices = re.findall(r"^X", cell.text, re.MULTILINE | re.IGNORECASE)
        else:
            cell, devices = read_schematic(args.schematic)
            problems = check_devices(devices, cell.name)
            if problems:
                raise BenchError("schematic: " + "; ".join(problems))
        if build.exists():
            shutil.rmtree(build)
        print(f"sizing {cell.name}: {len(devices)} devices, corners {', '.join(c.process for c in corners)}",
              flush=True)

        # corners side by side, at most one ngspice run a core
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = [pool.submit(run_corner, corner, cell, build, args.ngspice, not args.no_hold)
                       for corner in corners]
            outcomes = [future.result() for future in futures]
        misses = []
        for corner, (result, corner_misses) in zip(corners, outcomes):
            print(corner_line(corner, result), flush=True)
            for note in result.get("notes", []):
                print(f"note {corner.process}: {note}", flush=True)
            misses += [f"{corner.process}: {miss}" for miss in corner_misses]
        for slew in CLOCK_SLEWS:
            ratios = [(corner.process, result["ratios"][slew])
                      for corner, (result, _) in zip(corners, outcomes)]
            name, ratio = worst_ratio(ratios)
            print(f"least Tov/Tflip {ratio:.3f} at {name}, CLK {slew:g} ns", flush=True)
        print(summary_line(corners, outcomes), flush=True)
        if args.signoff:
            for name, value in figures(corners, outcomes).items():
                print(f"{name} = {value:.6g}", flush=True)
            study.write_raw(os.environ["SIGNOFF_DIR"], "sizing", raw_results(corners, outcomes))

        if args.keeper_study:
            keeper_study(cell, build, args.ngspice, lambda line: print(line, flush=True))
        if args.pulse_width:
            pulse_width(cell, build, args.ngspice, lambda line: print(line, flush=True))
    except BenchError as error:
        print(f"run_sizing: {error}", file=sys.stderr)
        return 1

    for miss in misses:
        print(f"MISS {miss}", flush=True)
    print("sizing FAIL" if misses else "sizing PASS", flush=True)

    # under signoff the rows judge the figures; only a run that failed exits non-zero
    if args.signoff:
        return 0
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
