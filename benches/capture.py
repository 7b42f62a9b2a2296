#!/usr/bin/env python3
"""Capture at the Liberty's setup and hold offsets at every study corner"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import run_sizing  # noqa: E402
import study  # noqa: E402
from ilseq.liberty_reader import LibertyError, read_liberty  # noqa: E402
from ilseq.verilog import Reader  # noqa: E402
from study import BenchError  # noqa: E402

LIBERTIES = [ROOT / "build" / "lib" / f"ilseq_{corner}.lib"
             for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")]
CLOCK_SLEW = 0.3
DATA_SLEW = 0.0966

# a one then a zero at each offset, one copy a case (ns)
EDGES = (2.0, 6.0)
CLOCK_HIGH = 2.0
CHECK = EDGES[1] + CLOCK_HIGH + 0.5


class SlewReader(Reader):
    """Constraint tables read at CLK's max_transition and the kit's index data slew"""

    def coordinate(self, variable, group, where):
        if variable == "related_pin_transition":
            return CLOCK_SLEW / self.time_ns
        if variable == "constrained_pin_transition":
            return DATA_SLEW / self.time_ns
        return super().coordinate(variable, group, where)


def offsets(cell_name, paths=LIBERTIES):
    """The latest setup and hold of D over the Liberty corners, for each D edge (ns)"""
    worst = {}
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"Liberty {path} not found")
        library = read_liberty(path)
        reader = SlewReader(library, path)
        cells = [group for group in library.children("cell") if group.name == cell_name]
        if len(cells) != 1:
            raise LibertyError(path, library.line, f"has {len(cells)} cells {cell_name}")
        pins = [group for group in cells[0].children("pin") if "D" in group.args]
        timings = {timing.attribute("timing_type"): timing for pin in pins for timing in pin.children("timing")
                   if timing.attribute("related_pin") == "CLK"}
        for kind in ("setup_rising", "hold_rising"):
            if kind not in timings:
                raise LibertyError(path, cells[0].line, f"cell {cell_name} pin D has no {kind} from CLK")
            for edge, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                value = reader.table(timings[kind], table, f"cell {cell_name} pin D {kind}")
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


def deck(cell, corner, worst, ghz=True, models=None):
    """The capture cases at the Liberty offsets and, with ghz, the 1 GHz pattern on its own clock"""
    vdd = corner.vdd
    first, second = EDGES
    stop = max(CHECK, ghz_stop()) if ghz else CHECK
    lines = [study.header("capture at the Liberty offsets", corner, [cell], models),
             f"vdd vdd 0 {vdd}",
             f"vclk clk 0 PWL({run_sizing.clock_pwl(vdd, list(EDGES), CLOCK_HIGH, CLOCK_SLEW, stop)})"]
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
                  f"x{k} q{k} clk d{k} vdd 0 {cell.name}", f"c{k} q{k} 0 1f",
                  f".meas tran q{k} find v(q{k}) at={CHECK}n"]
    if ghz:
        lines += ghz_lines(cell, corner, stop)
    # A 5 ps step gave the same verdict at all 21 corners as 2 ps, with every Q level within
    # 1e-5 VDD, in a sixth of the time (both cells, 2026-12-20).
    lines += [f".tran 5p {stop + 0.1:.1f}n", ".end"]
    return "\n".join(lines) + "\n"


def names(worst, ghz=True):
    result = [f"q{k}" for k in range(len(cases(worst)))]
    if ghz:
        result += [f"g{k}" for k in range(len(GHZ_PATTERN))] + ["tcq"]
    return result


# a 1 GHz clock, high 0.5 ns, storing ones and zeros in turn
GHZ_PATTERN = [1, 0, 1, 0, 0, 1, 1, 0]
GHZ_FIRST = 1.0


def ghz_edges():
    return [GHZ_FIRST + k for k in range(len(GHZ_PATTERN))]


def ghz_stop():
    return ghz_edges()[-1] + 0.995


def ghz_lines(cell, corner, stop):
    vdd = corner.vdd
    edges = ghz_edges()
    changes = [edge - 0.5 for edge in edges]
    lines = [f"vgclk gclk 0 PWL({run_sizing.clock_pwl(vdd, edges, 0.5, CLOCK_SLEW, stop)})",
             f"vgd gd 0 PWL({run_sizing.data_pwl(vdd, GHZ_PATTERN, changes)})",
             f"xg gq gclk gd vdd 0 {cell.name}", "cgq gq 0 5f"]
    lines += [f".meas tran g{k} find v(gq) at={edge + 0.995}n" for k, edge in enumerate(edges)]
    # clock-to-Q of the one stored after a zero at the third edge, which shows each sample's mismatch
    lines.append(f".meas tran tcq trig v(gclk) val={vdd / 2} rise=3 targ v(gq) val={vdd / 2} rise=1"
                 f" td={edges[2]}n")
    return lines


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
    return list(study.STUDY_CORNERS)


def run(netlist, build, ngspice="ngspice", liberties=LIBERTIES, chosen=None):
    cell = study.read_netlist(netlist)
    worst = offsets(cell.name, liberties)
    chosen = chosen or corners()

    def one(corner):
        values = study.run_deck(Path(build) / corner.name, deck(cell, corner, worst), names(worst), ngspice)
        return corner.name, (judge(values, worst, corner.vdd), judge_ghz(values, corner.vdd))

    return worst, dict(study.map_runs(one, chosen))


def run_sample(environment, ngspice="ngspice", liberties=LIBERTIES):
    """The capture cases and the 1 GHz pattern at signoff's own corner and mismatch sample"""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; --sample runs under signoff")
    corner = study.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                          float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    cell = study.read_netlist(environment["SIGNOFF_NETLIST"])
    worst = offsets(cell.name, liberties)
    build = Path(environment["SIGNOFF_DIR"]) / "capture_sample"
    values = study.run_deck(build, deck(cell, corner, worst, models=environment["SIGNOFF_HEADER"]),
                            names(worst), ngspice)
    return judge(values, worst, corner.vdd), judge_ghz(values, corner.vdd), values["tcq"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--sample"]:
        try:
            failed, cycles, delay = run_sample(os.environ)
        except (BenchError, LibertyError) as error:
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
        # each study corner once per run: those of the process of signoff's corner
        chosen = study.of_processes(corners(), study.started_processes(os.environ))
        print(f"capture: {len(chosen)} study corners of {', '.join(sorted({c.process for c in chosen}))}",
              flush=True)
        worst, results = run(netlist, Path(folder) / "capture", chosen=chosen)
    except (BenchError, LibertyError) as error:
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
