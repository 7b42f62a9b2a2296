#!/usr/bin/env python3
"""Capture at the Liberty's setup and hold offsets at every study corner"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import run_sizing  # noqa: E402
from ilseq.liberty_reader import LibertyError, read_liberty  # noqa: E402
from ilseq.verilog import Reader  # noqa: E402

LIBERTIES = [ROOT / "build" / "lib" / f"ilseq_{corner}.lib"
             for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
CLOCK_SLEW = 0.3
DATA_SLEW = 0.0966
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 125)

# a one then a zero at each offset, one copy a case (ns)
EDGES = (2.0, 6.0)
CLOCK_HIGH = 2.0
STOP = 9.5


class SlewReader(Reader):
    """Constraint tables read at CLK's max_transition and the kit's index data slew"""

    def coordinate(self, variable, group, where):
        if variable == "related_pin_transition":
            return CLOCK_SLEW / self.time_ns
        if variable == "constrained_pin_transition":
            return DATA_SLEW / self.time_ns
        return super().coordinate(variable, group, where)


def offsets(paths=LIBERTIES):
    """The latest setup and hold of D over the Liberty corners, for each D edge (ns)"""
    worst = {}
    for path in paths:
        if not Path(path).is_file():
            raise run_sizing.BenchError(f"Liberty {path} not found")
        library = read_liberty(path)
        reader = SlewReader(library, path)
        cells = [group for group in library.children("cell") if group.name == run_sizing.CELL]
        if len(cells) != 1:
            raise LibertyError(path, library.line, f"has {len(cells)} cells {run_sizing.CELL}")
        pins = [group for group in cells[0].children("pin") if "D" in group.args]
        timings = {timing.attribute("timing_type"): timing for pin in pins for timing in pin.children("timing")
                   if timing.attribute("related_pin") == "CLK"}
        for kind in ("setup_rising", "hold_rising"):
            if kind not in timings:
                raise LibertyError(path, cells[0].line, f"cell {run_sizing.CELL} pin D has no {kind} from CLK")
            for edge, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                value = reader.table(timings[kind], table, f"cell {run_sizing.CELL} pin D {kind}")
                if value is None:
                    raise LibertyError(path, timings[kind].line, f"{kind} has no {table}")
                key = (kind.split("_")[0], edge)
                worst[key] = max(worst.get(key, value.ns), value.ns)
    return worst


def cases(worst):
    """Copies: D moving to the new level at the setup offset, or away from it at the hold offset"""
    result = []
    for edge, level in (("rise", 1), ("fall", 0)):
        result.append((f"setup_{edge}", level, -worst[("setup", edge)], level))
        # the hold of a D edge: the opposite edge leaves the captured level that late after CLK
        result.append((f"hold_{edge}", 1 - level, worst[("hold", edge)], 1 - level))
    return result


def deck(netlist_text, corner, worst):
    vdd = corner[2]
    lines = run_sizing.deck_start(corner, netlist_text, "capture at the Liberty offsets",
                                  list(EDGES), CLOCK_HIGH, CLOCK_SLEW, STOP)
    first, second = EDGES
    ramp = DATA_SLEW / 0.6
    for k, (name, start, offset, expected) in enumerate(cases(worst)):
        # D crosses 50% at the second edge plus the offset
        change = second + offset - ramp / 2
        if name.startswith("setup"):
            # the first edge stores the old level, the new one arrives at the setup offset
            points = [(0.0, 1 - start), (change, 1 - start), (change + ramp, start)]
        else:
            # the level is held from well before the edge and leaves at the hold offset
            points = [(0.0, 1 - start), (first + 1.0, 1 - start), (first + 1.0 + ramp, start),
                      (change, start), (change + ramp, 1 - start)]
        text = " ".join(f"{t * 1e-9:.6e} {vdd * v:g}" for t, v in points)
        lines += [f"vd{k} d{k} 0 PWL({text})",
                  f"x{k} q{k} clk d{k} vdd 0 {run_sizing.CELL}", f"c{k} q{k} 0 1f",
                  f".meas tran q{k} find v(q{k}) at={second + CLOCK_HIGH + 0.5}n"]
    lines += [f".tran 2p {STOP}n", ".end"]
    return "\n".join(lines) + "\n"


# a 1 GHz clock, high 0.5 ns, storing ones and zeros in turn
GHZ_PATTERN = [1, 0, 1, 0, 0, 1, 1, 0]
GHZ_FIRST = 1.0


def ghz_deck(netlist_text, corner):
    vdd = corner[2]
    edges = [GHZ_FIRST + k for k in range(len(GHZ_PATTERN))]
    stop = edges[-1] + 1.0
    lines = run_sizing.deck_start(corner, netlist_text, "1 GHz capture", edges, 0.5, CLOCK_SLEW, stop)
    changes = [edge - 0.5 for edge in edges]
    lines += [f"vd d 0 PWL({run_sizing.data_pwl(vdd, GHZ_PATTERN, changes)})",
              f"xdut q clk d vdd 0 {run_sizing.CELL}", "cq q 0 5f"]
    lines += [f".meas tran g{k} find v(q) at={edge + 0.995}n" for k, edge in enumerate(edges)]
    # clock-to-Q of the one stored after a zero at the third edge, which shows each sample's mismatch
    lines.append(f".meas tran tcq trig v(clk) val={vdd / 2} rise=3 targ v(q) val={vdd / 2} rise=1"
                 f" td={edges[2]}n")
    lines += [f".tran 2p {stop}n", ".end"]
    return "\n".join(lines) + "\n"


def judge_ghz(values, vdd):
    """Cycles after which Q is not the level just stored"""
    return [k for k, level in enumerate(GHZ_PATTERN)
            if not run_sizing.level_ok(level, values[f"g{k}"] / vdd)]


def judge(values, worst, vdd):
    """Names of the cases whose Q is not the level D held at the edge"""
    failed = []
    for k, (name, start, offset, expected) in enumerate(cases(worst)):
        if not run_sizing.level_ok(expected, values[f"q{k}"] / vdd):
            failed.append(name)
    return failed


def corners():
    """The study corners, and tt at 1.2 V and 25 C, where the typical Liberty was taken"""
    return [(f"{process}_{vdd:g}V_{temp}C", process, vdd, temp, False)
            for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES] \
        + [("tt_1.2V_25C", "tt", 1.2, 25, False)]


def run(netlist, build, ngspice="ngspice", liberties=LIBERTIES, chosen=None):
    text = run_sizing.read_netlist(netlist)
    worst = offsets(liberties)
    chosen = chosen or corners()

    def one(corner):
        names = [f"q{k}" for k in range(len(cases(worst)))]
        values = run_sizing.run_deck(Path(build) / corner[0], deck(text, corner, worst), names, ngspice)
        ghz = run_sizing.run_deck(Path(build) / corner[0] / "ghz", ghz_deck(text, corner),
                                  [f"g{k}" for k in range(len(GHZ_PATTERN))], ngspice)
        return corner[0], (judge(values, worst, corner[2]), judge_ghz(ghz, corner[2]))

    with ThreadPoolExecutor(max_workers=4) as pool:
        return worst, dict(pool.map(one, chosen))


def with_header(deck_text, header):
    """The deck with signoff's header (models, seed, temperature) in place of its own model lines"""
    lines = deck_text.split("\n")
    kept = [line for line in lines if not line.startswith((".lib ", ".temp ", ".param vdd="))]
    return "\n".join([kept[0], f".include {Path(header).resolve()}"] + kept[1:])


def run_sample(environment, ngspice="ngspice", liberties=LIBERTIES):
    """The capture cases and the 1 GHz pattern at signoff's own corner and mismatch sample"""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
    if missing:
        raise run_sizing.BenchError(f"{', '.join(missing)} not set; --sample runs under signoff")
    corner = (environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
              float(environment["SIGNOFF_TEMP"]), True)
    text = run_sizing.read_netlist(environment["SIGNOFF_NETLIST"])
    worst = offsets(liberties)
    build = Path(environment["SIGNOFF_DIR"]) / "capture_sample"
    header = environment["SIGNOFF_HEADER"]
    names = [f"q{k}" for k in range(len(cases(worst)))]
    values = run_sizing.run_deck(build / "offsets", with_header(deck(text, corner, worst), header), names, ngspice)
    ghz = run_sizing.run_deck(build / "ghz", with_header(ghz_deck(text, corner), header),
                              [f"g{k}" for k in range(len(GHZ_PATTERN))] + ["tcq"], ngspice)
    return judge(values, worst, corner[2]), judge_ghz(ghz, corner[2]), ghz["tcq"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--sample"]:
        try:
            failed, cycles, delay = run_sample(os.environ)
        except (run_sizing.BenchError, LibertyError) as error:
            print(f"capture: {error}", file=sys.stderr)
            return 1
        print("capture sample: " + (", ".join(failed) + " wrong" if failed else "every case right")
              + "; at 1 GHz " + (f"Q wrong after cycles {cycles}" if cycles else "every cycle right"))
        print(f"failures = {len(failed) + len(cycles)}")
        print(f"tcq_ps = {delay * 1e12:.6g}")
        return 0
    netlist = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR", "build/capture")
    if not netlist:
        print("capture: give a netlist or run under signoff (SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        worst, results = run(netlist, Path(folder) / "capture")
    except (run_sizing.BenchError, LibertyError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    print("capture: offsets (ns) " + ", ".join(f"{kind} {edge} {value:+.3f}" for (kind, edge), value
                                               in sorted(worst.items())))
    failures = ghz_failures = 0
    for name, (failed, cycles) in results.items():
        print(f"capture at {name}: " + (", ".join(failed) + " wrong" if failed else "every case right")
              + "; at 1 GHz " + (f"Q wrong after cycles {cycles}" if cycles else "every cycle right"))
        failures += len(failed)
        ghz_failures += len(cycles)
    print(f"cases = {len(results) * len(cases(worst))}")
    print(f"failures = {failures}")
    print(f"ghz_failures = {ghz_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
