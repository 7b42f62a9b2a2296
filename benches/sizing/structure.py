#!/usr/bin/env python3
"""Structure study of ilseq_dfq_1"""

import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import kit_compare  # noqa: E402
import run_sizing  # noqa: E402
import study  # noqa: E402
from ilseq import characterise  # noqa: E402
from run_sizing import DIFFUSION  # noqa: E402
from study import MODELS, BenchError  # noqa: E402

CELL = "ilseq_dfq_1"
BASE = ROOT / "build" / "extracted" / f"{CELL}.spice"
BUILD = ROOT / "build" / "structure"

# the kit's index point, where kit_compare and the Liberty hold goal are taken
INDEX_SLEW = 0.0966
CONSTRAINT_CORNERS = ("typ_1p20V_25C", "fast_1p32V_m40C")
SWEEP = (-320, 120)

HEADER = """* {name}
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.option seed=1
.temp {temp:g}
.param vdd={vdd:g}
"""


# candidate netlist

def number(text):
    return run_sizing.spice_number(text)


BUFFER = ("XPC1", "XNC1", "XPC2", "XNC2")


def device_table(text):
    """The schematic devices of a base netlist: the drawn cell's, or with no clock input
    buffer its devices with CLK in place of CLKI where the base has no CLKI net"""
    if re.search(r"\bclki\b", text, re.IGNORECASE):
        return run_sizing.DEVICES
    return {name: tuple("CLK" if net == "CLKI" else net for net in nets)
            for name, nets in run_sizing.DEVICES.items() if name not in BUFFER}


def schematic_name(words, kind, table):
    """The schematic name of an extracted device, by its gate and diffusion nets"""
    drain, gate, source = (word.upper() for word in words[1:4])
    found = [name for name, (g, one, other, k) in table.items()
             if k == kind and g == gate and {one, other} == {drain, source}]
    if len(found) != 1:
        raise BenchError(f"device {words[0]} (gate {gate}, {drain} and {source}) matches"
                         f" {len(found)} schematic devices")
    return found[0]


def parameters(words):
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        params[key.lower()] = value
    return params


def device_line(name, nets, kind, params):
    return " ".join([name, *nets, MODELS[kind]] + [f"{key}={value}" for key, value in params.items()])


def resize(params, width, length):
    """New width and length in um, drain and source diffusion scaled with the width"""
    old = number(params["w"]) * 1e6
    scale = width / old
    out = dict(params)
    out["w"] = f"{width:.3f}u"
    out["l"] = f"{length:.3f}u"
    for key in ("ad", "as"):
        out[key] = f"{number(params[key]) * scale:.5g}"
    for key in ("pd", "ps"):
        out[key] = f"{max(number(params[key]) + 2 * (width - old) * 1e-6, 0.0):.5g}"
    return out


def new_device(line):
    """A device line of a candidate: name drain gate source bulk model w=.. l=.. in um"""
    words = line.split()
    if len(words) != 8 or words[5] not in MODELS.values():
        raise BenchError(f"added device {line!r}: expected name, four nets, model, w and l")
    params = {key: number(value) * 1e6 for key, value in
              (word.split("=", 1) for word in words[6:])}
    width, length = params["w"], params["l"]
    area = width * DIFFUSION * 1e-12
    perimeter = 2 * (width + DIFFUSION) * 1e-6
    return " ".join(words[:6] + [f"w={width:.3f}u", f"l={length:.3f}u", f"ad={area:.5g}",
                                 f"as={area:.5g}", f"pd={perimeter:.5g}", f"ps={perimeter:.5g}"])


def size_of(value):
    if isinstance(value, list):
        return float(value[0]), float(value[1])
    return float(value), None


def build_netlist(base_text, candidate):
    """The base extraction with the candidate's moves; names of its devices by schematic"""
    sizes = {name.upper(): size_of(value) for name, value in candidate.get("size", {}).items()}
    gates = {name.upper(): net for name, net in candidate.get("gate", {}).items()}
    removed = {name.upper() for name in candidate.get("remove", [])}
    joins = {net.lower(): into for net, into in candidate.get("join", {}).items()}
    table = device_table(base_text)
    header, devices, capacitors, footer = [], [], [], []
    seen = set()
    for line in base_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower().startswith(".subckt"):
            (header if not devices else footer).append(line)
            continue
        if words[0].lower().startswith(".ends"):
            footer.append(line)
            continue
        if words[0][0].upper() == "X":
            kind = "n" if words[5] == MODELS["n"] else "p"
            name = schematic_name(words, kind, table)
            seen.add(name)
            if name in removed:
                continue
            nets = words[1:5]
            if name in gates:
                nets[1] = gates[name]
            params = parameters(words)
            if name in sizes:
                width, length = sizes[name]
                params = resize(params, width, length or number(params["l"]) * 1e6)
            devices.append(device_line(name, nets, kind, params))
        elif words[0][0].upper() == "C":
            capacitors.append(words)
        else:
            raise BenchError(f"base netlist: unparsed line {line!r}")
    unknown = (set(sizes) | set(gates) | removed) - seen
    if unknown:
        raise BenchError(f"no device {', '.join(sorted(unknown))} in the base netlist")
    devices += [new_device(line) for line in candidate.get("add", [])]

    # rename joined nets, keep a 1 ohm tie so the benches still find the old node
    def joined(net):
        return joins.get(net.lower(), net)

    devices = [" ".join([words[0], *[joined(net) for net in words[1:5]], *words[5:]])
               for words in (line.split() for line in devices)]
    ports = header[-1].split()[2:]
    used = {net.lower() for line in devices for net in line.split()[1:5]} | {p.lower() for p in ports}
    kept = []
    for words in capacitors:
        one, other = joined(words[1]), joined(words[2])
        if one.lower() != other.lower() and one.lower() in used and other.lower() in used:
            kept.append(" ".join([words[0], one, other, words[3]]))
    ties = [f"Rtie_{net} {into} {net} 1" for net, into in joins.items()]
    wires = [f"Cw_{net} {net} VSS {float(value):g}f" for net, value in candidate.get("wire", {}).items()]
    return "\n".join(header + devices + ties + kept + wires + footer) + "\n"


# figures

def sizing_figures(cell, build, hold):
    """run_sizing's corners side by side; ratios, resample, capture, holds and the ff margin"""
    with ThreadPoolExecutor(max_workers=len(run_sizing.CORNERS)) as pool:
        futures = [pool.submit(run_sizing.run_corner, corner, cell, build / "sizing", "ngspice", hold)
                   for corner in run_sizing.CORNERS]
        outcomes = [future.result() for future in futures]
    figures = {"misses": []}
    for corner, (result, misses) in zip(run_sizing.CORNERS, outcomes):
        print(run_sizing.corner_line(corner, result), flush=True)
        figures["misses"] += [f"{corner.process}: {miss}" for miss in misses]
    for slew in run_sizing.CLOCK_SLEWS:
        name, ratio = run_sizing.worst_ratio([(corner.process, result["ratios"][slew])
                                              for corner, (result, _) in zip(run_sizing.CORNERS, outcomes)])
        figures[f"least_ratio_{slew:g}"] = ratio
        figures[f"least_ratio_{slew:g}_at"] = name
    figures.update(run_sizing.figures(run_sizing.CORNERS, outcomes))
    figures["corners"] = run_sizing.raw_results(run_sizing.CORNERS, outcomes)
    return figures


def kit_figures(netlist, build):
    """kit_compare's ngspice part at typ, both cells in one run"""
    corner = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0}
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    header = build / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(HEADER.format(pdk=pdk, **corner))
    kit_netlist = ROOT / kit_compare.KIT_NETLIST
    cells = kit_compare.read_cells(netlist, kit_netlist)
    sweeps = {"ilseq": SWEEP, "kit": kit_compare.SWEEPS["kit"]}
    bench = kit_compare.Bench(build / "kit_compare", corner, header, netlist, kit_netlist)
    parts = kit_compare.write_parts(cells, corner["vdd"], kit_compare.LOAD, sweeps)
    values = bench.run_parts("compare", f"clock slew {INDEX_SLEW:g} ns", parts)
    return kit_compare.bench_figures(values, corner["vdd"], sweeps)


def constraint_figures(netlist, build):
    """Setup and hold of D at the index point, by the characteriser's search, typ and fast"""
    cell = characterise.load_cell(CELL)

    def search(name):
        corner = characterise.load_corner(name)
        spice = characterise.Ngspice(build / "constraint" / name, corner, netlist, CELL)
        results, _, references, _ = characterise.search_point(
            spice, cell, corner, INDEX_SLEW, INDEX_SLEW, {}, "index")
        return name, {key: value * 1e3 for key, value in results.items()}, references

    with ThreadPoolExecutor(max_workers=len(CONSTRAINT_CORNERS)) as pool:
        found = list(pool.map(search, CONSTRAINT_CORNERS))
    figures = {}
    for name, results, _ in found:
        for key, value in results.items():
            figures[f"{name}_{key}_ps"] = value
    return figures


def run_candidate(candidate, base, build, quick):
    folder = build / candidate["name"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(build_netlist(Path(base).read_text(), candidate))
    cell = study.read_netlist(netlist)
    print(f"structure: {candidate['name']} ({candidate.get('structure', '')}), {netlist}", flush=True)

    figures = {"name": candidate["name"], "structure": candidate.get("structure", ""),
               "devices": len(re.findall(r"^X", cell.text, re.MULTILINE))}
    with ThreadPoolExecutor(max_workers=3) as pool:
        sizing = pool.submit(sizing_figures, cell, folder, not quick)
        kit = pool.submit(kit_figures, netlist, folder)
        constraints = None if quick else pool.submit(constraint_figures, netlist, folder)
        figures["sizing"] = sizing.result()
        figures["kit"] = kit.result()
        if constraints:
            figures["constraints"] = constraints.result()
    (folder / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")
    print(summary(figures), flush=True)
    return figures


def summary(figures):
    sizing, kit = figures["sizing"], figures["kit"]
    parts = [f"{figures['name']}: {figures['devices']} devices",
             f"cq {kit['ilseq_cq_rise_ps']:.0f}/{kit['ilseq_cq_fall_ps']:.0f} ps"
             f" (kit {kit['kit_cq_rise_ps']:.0f}/{kit['kit_cq_fall_ps']:.0f}, ratio {kit['cq_ratio']:.3f})",
             f"dq ratio {kit['dq_ratio']:.3f}",
             f"E low {kit['ilseq_energy_low_fj']:.1f} fJ ({kit['energy_low_ratio']:.3f})",
             f"E high {kit['ilseq_energy_high_fj']:.1f} fJ ({kit['energy_high_ratio']:.3f})",
             f"CLK {kit['ilseq_clk_cap_ff']:.2f} fF ({kit['clk_cap_ratio']:.3f})"]
    for slew in run_sizing.CLOCK_SLEWS:
        parts.append(f"least ratio {sizing[f'least_ratio_{slew:g}']:.3f}"
                     f" ({sizing[f'least_ratio_{slew:g}_at']}, CLK {slew:g} ns)")
    parts.append(f"resample {sizing['resample_vdd']:.3f} VDD, capture misses {sizing['capture_misses']}")
    if "ff_hold_margin_ps" in sizing:
        parts.append(f"ff hold margin {sizing['ff_hold_margin_ps']:.1f} ps,"
                     f" tt hold (0.3 ns) {sizing['tt_hold_ps']:.0f} ps")
    for key, value in sorted(figures.get("constraints", {}).items()):
        parts.append(f"{key} {value:.0f}")
    parts.append(f"{len(sizing['misses'])} sizing misses" + (": " + "; ".join(sizing["misses"])
                                                               if sizing["misses"] else ""))
    return "summary " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="structure study of ilseq_dfq_1")
    parser.add_argument("candidates", help="TOML file of [[candidate]] tables")
    parser.add_argument("--only", help="comma-separated candidate names")
    parser.add_argument("--base", default=str(BASE), help="extracted netlist the moves start from")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--quick", action="store_true",
                        help="leave out the hold searches and the setup and hold at the index point")
    args = parser.parse_args(argv)
    try:
        with open(args.candidates, "rb") as handle:
            table = tomllib.load(handle)
        candidates = table.get("candidate", [])
        if args.only:
            names = args.only.split(",")
            candidates = [c for c in candidates if c["name"] in names]
            if len(candidates) != len(names):
                raise BenchError(f"not every one of {args.only} is in {args.candidates}")
        for candidate in candidates:
            run_candidate(candidate, args.base, Path(args.build), args.quick)
    except (BenchError, characterise.CharacteriseError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"structure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
