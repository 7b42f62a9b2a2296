"""Datasheet writer"""

import csv
import datetime
import math
import os
import re
import subprocess
from pathlib import Path

from ilseq import ROOT, merit
from ilseq.characterise import CharacteriseError, read_ports, spiceinit
from ilseq.files import read_toml
from ilseq.liberty import cell_area
from ilseq.liberty_reader import LibertyError, read_liberty
from ilseq.verilog import Reader

VALUES = ROOT / "build" / "signoff" / "central" / "spec" / "values.csv"
OUT = ROOT / "doc" / "datasheets"
TYP = "typ_1p20V_25C"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# capture waveforms: a one at the first edge, a zero at the second (ns)
WAVE_NODES = ["clk", "xdut.clki", "xdut.clkb", "xdut.x1", "xdut.x1b", "xdut.x2", "xdut.qb", "q"]
WAVE_LABELS = ["CLK", "CLKI", "CLKB", "X1", "X1B", "X2", "QB", "Q"]
WAVE_EDGES = (1.0, 3.0)
WAVE_STOP = 4.5
WAVE_STEP = 0.005


# each cell's bench suffix and spec row prefix in signoff/central.toml
NAMES = {"ilseq_dfq_1": ("", ""), "ilseq_dfrq_1": ("_dfrq", "dfrq_"), "ilseq_edfq_1": ("_edfq", "edfq_")}

# the kit cells that an enable cell replaces: the mux drives the flip-flop's D
MUX_CELL = "sg13g2_mux2_1"
KIT_PAIR = f"{merit.KIT_CELL} plus {MUX_CELL}"

# The run's holds and area may differ from those the page reads from the Liberty and the
# LEF by the bench's rounding only. More means the cell or its Liberty changed after the run.
HOLD_AGREEMENT_PS = 0.5
AREA_AGREEMENT_UM2 = 0.001


class DatasheetError(ValueError):
    """A datasheet input that is missing or cannot be read."""


# figures of the last sign-off run

def finite(text):
    """The number a figure's text gives, or None where it gives no finite number"""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_values(path=VALUES):
    """Figures of spec/values.csv by (figure, corner)"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found: run `signoff run signoff/central.toml` first")
    values = {}
    with path.open(newline="") as handle:
        for number, row in enumerate(csv.reader(handle), 1):
            if not row or row[0] == "row":
                continue
            if len(row) < 3:
                raise DatasheetError(f"{path}:{number}: cannot read {row!r}")
            value = finite(row[2])
            if value is None:
                raise DatasheetError(f"{path}:{number}: {row[2]!r} is not a number")
            values[(row[0], row[1])] = value
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def least_value(values, name):
    """The least value of a spec row over the corners where the run gave it, and its corner

    Each Liberty corner's start of a bench covers its own study corners, so a row that
    bounds a least figure (a ratio, a margin, a time) is judged on the least of its starts.
    """
    found = [(value, corner) for (row, corner), value in values.items() if row == name]
    if not found:
        raise DatasheetError(f"row {name} is missing from the sign-off run")
    return min(found)


def bench_figures(folder):
    """Every 'name = number' line of the bench logs under a sign-off run folder; a figure
    that the starts of a bench at several Liberty corners print unequal is kept as a tuple"""
    figures = {}
    for log in sorted(Path(folder).glob("*/*/command.log")):
        bench = log.parent.parent.name
        for number, line in enumerate(log.read_text().splitlines(), 1):
            match = re.match(r"^(\w+) = (\S+)$", line)
            if match:
                name, value = f"{bench}.{match.group(1)}", finite(match.group(2))
                if value is None:
                    raise DatasheetError(f"{log}:{number}: {match.group(2)!r} is not a number")
                if name in figures and figures[name] != value:
                    seen = figures[name] if isinstance(figures[name], tuple) else (figures[name],)
                    value = seen + (value,)
                figures[name] = value
    if not figures:
        raise DatasheetError(f"{folder}: no bench figures")
    return figures


def need_figure(figures, name):
    if name not in figures:
        raise DatasheetError(f"figure {name} is missing from the sign-off run")
    if isinstance(figures[name], tuple):
        raise DatasheetError(f"figure {name} differs between the bench's starts"
                             f" {figures[name]}, so the page must take its worst")
    return figures[name]


def worst_figure(figures, name, pick):
    """The worst of a figure over the bench's starts, pick being min or max"""
    if name not in figures:
        raise DatasheetError(f"figure {name} is missing from the sign-off run")
    value = figures[name]
    return pick(value) if isinstance(value, tuple) else value


# plots

def capture_deck(netlist, cell):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set")
    first, second = WAVE_EDGES
    clock = " ".join(f"{t:.3f}n {v}" for t, v in [
        (0, 0), (first - 0.05, 0), (first + 0.05, 1.2), (first + 0.95, 1.2), (first + 1.05, 0),
        (second - 0.05, 0), (second + 0.05, 1.2), (second + 0.95, 1.2), (second + 1.05, 0)])
    data = f"0 1.2 {first + 0.9:.3f}n 1.2 {first + 0.95:.3f}n 0"
    lines = [f"{cell} capture of a one and a zero, tt",
             f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".temp 25", f".include {Path(netlist).resolve()}",
             "vdd vdd 0 1.2", f"vclk clk 0 PWL({clock})", f"vd d 0 PWL({data})",
             instance_line(netlist, cell), "cq q 0 23.4f",
             f".tran 1p {WAVE_STOP}n",
             ".control", "run",
             f"wrdata waves.txt {' '.join(f'v({node})' for node in WAVE_NODES)}",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def instance_line(netlist, cell):
    """The cell on q, clk and d, with RESET_B and EN held high"""
    nets = {"Q": "q", "CLK": "clk", "D": "d", "RESET_B": "vdd", "EN": "vdd", "VDD": "vdd", "VSS": "0"}
    try:
        ports = read_ports(netlist, cell)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise DatasheetError(f"{netlist}: no net for port {', '.join(unknown)} of {cell}")
    return f"xdut {' '.join(nets[port] for port in ports)} {cell}"


def run_capture(netlist, cell, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(capture_deck(netlist, cell))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "waves.txt").is_file():
        raise DatasheetError(f"{folder}: the capture run failed")
    return read_waves(folder / "waves.txt")


def read_waves(path):
    """Time and one column a node from ngspice's wrdata (time, value pairs)"""
    times, columns = [], [[] for _ in WAVE_NODES]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 * len(WAVE_NODES):
            raise DatasheetError(f"{path}: cannot read {line!r}")
        times.append(float(words[0]))
        for k in range(len(WAVE_NODES)):
            columns[k].append(float(words[2 * k + 1]))
    if not times:
        raise DatasheetError(f"{path}: no samples")
    return times, columns


def waves_svg(times, columns, title, source="ilseq datasheet"):
    """A stacked plot of each node against time, one lane a node"""
    width, lane, left, top = 760, 46, 60, 30
    height = top + lane * len(columns) + 40
    stop = times[-1]
    parts = [f"<!-- generated by `{source}` -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}"'
             f' font-family="sans-serif" font-size="12">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{left}" y="18">{title}</text>']
    span = width - left - 20
    for k, (label, values) in enumerate(zip(WAVE_LABELS, columns)):
        base = top + lane * (k + 1) - 8
        points = []
        step = max(1, len(times) // 600)
        for t, v in zip(times[::step], values[::step]):
            x = left + t / stop * span
            y = base - max(0.0, min(1.3, v)) / 1.3 * (lane - 12)
            points.append(f"{x:.1f},{y:.1f}")
        parts += [f'<text x="8" y="{base - 10}">{label}</text>',
                  f'<line x1="{left}" y1="{base}" x2="{left + span}" y2="{base}" stroke="#ccc"/>',
                  f'<polyline fill="none" stroke="#1f4e9c" stroke-width="1.2" points="{" ".join(points)}"/>']
    axis = top + lane * len(columns) + 10
    for ns in range(int(stop * 1e9 + 1e-6) + 1):
        x = left + ns * 1e-9 / stop * span
        parts.append(f'<text x="{x - 8:.1f}" y="{axis + 14}">{ns} ns</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def layout_png(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), int(box.width() * 80), int(box.height() * 80))


# page

def liberty_reset(cell, path):
    """Clear delay, recovery, removal and RESET_B's narrowest low pulse at the kit's index point (ps)"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        library = read_liberty(path)
        reader = Reader(library, path)
        groups = [group for group in library.children("cell") if group.name == cell]
        if len(groups) != 1:
            raise DatasheetError(f"{path}: {len(groups)} cells {cell}")
        found = {}
        for pin in groups[0].children("pin"):
            for timing in pin.children("timing"):
                kind = timing.attribute("timing_type")
                for table in ("cell_fall", "rise_constraint", "fall_constraint"):
                    value = reader.table(timing, table, f"cell {cell} pin {pin.name}")
                    if value is not None:
                        found[(kind, table)] = value.ns * 1e3
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    wanted = {"clear": ("clear", "cell_fall"), "recovery": ("recovery_rising", "rise_constraint"),
              "removal": ("removal_rising", "rise_constraint"), "pulse": ("min_pulse_width", "fall_constraint")}
    result = {}
    for name, key in wanted.items():
        if key not in found:
            raise DatasheetError(f"{path}: cell {cell} has no {key[0]} {key[1]}")
        result[name] = found[key]
    return result


def liberty_constraints(cell, path, pins=("D", "EN")):
    """Setup and hold of each data pin at the kit's index point, by pin, check and edge of
    the pin (ps)"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        reader, group = merit.read_cell(path, cell, merit.OUTPUT_LOAD_PF)
        return {pin: {check: merit.edge_tables(reader, group, pin, f"{check}_rising", "{edge}_constraint")
                      for check in ("setup", "hold")} for pin in pins}
    except (LibertyError, merit.MeritError) as error:
        raise DatasheetError(str(error)) from None


def block_slacks(cell, liberty, kit_liberty):
    """Both block slacks of the cell and of the kit's flip-flop, by cell (ps)"""
    try:
        return {cell: merit.liberty_slacks(liberty, cell),
                merit.KIT_CELL: merit.liberty_slacks(kit_liberty, merit.KIT_CELL)}
    except (LibertyError, merit.MeritError) as error:
        raise DatasheetError(str(error)) from None


def block_section(cell, block):
    """The section on the block figures, from block_slacks"""
    kit = merit.KIT_CELL
    short = [f"at least {-slacks.input_hold_ps:.0f} ps with {name}" for name, slacks in block.items()
             if slacks.input_hold_ps < 0]
    need = f"That delay must be {' and '.join(short)}." if short else "Neither cell needs one here."
    return ["## In a block", "",
            f"The two figures below are the slacks of the shortest paths into and out of a register in a block, "
            f"from each cell's typical Liberty (`ilseq merit`). The clock is ideal, with a period of "
            f"{merit.CLOCK_PERIOD_NS:g} ns and a slew of {merit.CLOCK_SLEW_NS:g} ns. The input hold slack is "
            f"that of a register whose D is driven straight from an input port with a minimum input delay of "
            f"{merit.INPUT_DELAY_MIN_NS:g} ns and a transition of {merit.INPUT_TRANSITION_NS:g} ns. The output "
            f"setup slack is that of a register whose Q drives an output port with an output delay of "
            f"{merit.OUTPUT_DELAY_NS:g} ns and a load of {merit.OUTPUT_LOAD_PF * 1e3:g} fF.", "",
            f"| Figure | {cell} | {kit} |", "|---|---|---|",
            f"| input hold slack | {block[cell].input_hold_ps:.0f} ps | {block[kit].input_hold_ps:.0f} ps |",
            f"| output setup slack | {block[cell].output_setup_ps:.0f} ps | {block[kit].output_setup_ps:.0f} ps |",
            "",
            f"When the input hold slack is negative, you must place a delay cell between the input port and D "
            f"of every register that an input feeds directly. {need} A register-to-output path loses the "
            f"clock-to-Q from its cycle, so the output setup slack is the time left for logic between the "
            f"register and the port.", ""]


def agree(what, source, now, run, tolerance, unit):
    """Refuse a page whose figure from the Liberty or the LEF differs from the run's"""
    if abs(now - run) > tolerance:
        raise DatasheetError(f"{what} is {now:.3f} {unit} from the {source} but {run:.3f} {unit} in the sign-off"
                             f" run, so the {source} changed after the run: run `signoff run signoff/central.toml`")


def page(cell, values, figures, run="the last sign-off run", reset=None, block=None, constraints=None):
    table = read_toml(ROOT / "cells" / cell / "function.toml", "pin and function table")
    pins = table["pins"]
    clear = table.get("ff", {}).get("clear")
    enable = "EN" in pins
    area = cell_area(cell)
    if cell not in NAMES:
        raise DatasheetError(f"no bench names of {cell} in signoff/central.toml")
    suffix, prefix = NAMES[cell]
    if clear and enable:
        raise DatasheetError(f"{cell} has both a clear and an enable, which no page text describes yet")
    if clear and reset is None:
        raise DatasheetError(f"{cell} clears on {clear} but no reset figures were read")
    if enable and constraints is None:
        raise DatasheetError(f"{cell} has EN but no setup and hold of D and EN were read")
    if block is None:
        raise DatasheetError(f"no block figures of {cell} were read")
    kit = KIT_PAIR if enable else merit.KIT_CELL

    def v(name, corner=TYP):
        name = prefix + name
        if (name, corner) not in values:
            raise DatasheetError(f"row {name} at {corner} is missing from the sign-off run")
        return values[(name, corner)]

    def least(name):
        return least_value(values, prefix + name)[0]

    def need(figures, name):
        bench, _, figure = name.partition(".")
        return need_figure(figures, f"{bench}{suffix}.{figure}")

    # check the Liberty and the LEF against the run
    if enable:
        for pin in ("D", "EN"):
            agree(f"the hold of {pin}", "typical Liberty", max(constraints[pin]["hold"].values()),
                  need(figures, f"kit_compare.hold_{pin.lower()}_ps"), HOLD_AGREEMENT_PS, "ps")
        agree("the larger hold of D and EN", "typical Liberty",
              max(max(constraints[pin]["hold"].values()) for pin in ("D", "EN")),
              v("kit_compare_hold"), HOLD_AGREEMENT_PS, "ps")
        agree(f"the area of {cell}", "LEF", area, need(figures, "kit_compare.ilseq_area_um2"),
              AREA_AGREEMENT_UM2, "um2")

    if clear:
        summary = (f"{cell} is a D flip-flop with an active-low asynchronous reset, a dual dynamic node hybrid "
                   f"flip-flop (DDFF) whose two keepers are NAND-based reset circuits (DDFF paper, III.B.1). "
                   f"It stores D at the rising edge of CLK, and RESET_B low forces Q low.")
        function = "Q = D at the rising edge of CLK, Q = 0 while RESET_B is low"
    elif enable:
        summary = (f"{cell} is a D flip-flop with an enable, the DDFF-ELM form of the dual dynamic node hybrid "
                   f"flip-flop (DDFF), whose pull-down network is the hold mux. It stores D at the rising edge "
                   f"of CLK while EN is high and keeps Q while EN is low. One cell replaces {merit.KIT_CELL} "
                   f"with {MUX_CELL} in front of its D.")
        function = "Q = D at the rising edge of CLK while EN is high, and Q holds while EN is low"
    else:
        summary = (f"{cell} is a D flip-flop with no reset, a dual dynamic node hybrid flip-flop (DDFF) of the "
                   f"kit's 3.78 um row. It stores D at the rising edge of CLK.")
        function = "Q = D at the rising edge of CLK"
    held = " The benches hold EN high except where they drive it." if enable else ""
    lines = [f"<!-- generated by `ilseq datasheet {cell}` from the last `signoff run signoff/central.toml` -->",
             f"# {cell}", "",
             f"{summary} Every figure on this page comes from "
             f"{run} (`signoff run signoff/central.toml`), from the bench named in its section, on the netlist "
             f"that `signoff extract` takes from the layout.{held}", "",
             "| Pin | Direction |", "|---|---|"]
    lines += [f"| {pin} | {direction} |" for pin, direction in pins.items()]
    lines += ["", f"Area: {area:.4f} um2 ({area / 1.8144:.0f} sites). Function: {function}.", "",
              "## Timing model", "",
              "From the sizing bench on the extracted cell (`signoff run`, sizing), CLK slew 0.3 ns, 5 fF on Q. "
              "Thold1 is the hold of a stored one against D falling, Thold0 of a stored zero against D rising, "
              "each the latest D change that still leaves the wrong level stored, found by bisection. The DDFF paper's relations are (1) Thold1 >= Tvm "
              "and (2) Thold0 >= Tov - Tvm. The last two columns give Thold1 - Tvm and Thold0 - (Tov - Tvm).", "",
              "| Corner | Tov (ps) | Tvm (ps) | Tflip (ps) | Tov/Tflip | Thold1 (ps) | Thold0 (ps) | (1) slack (ps) | (2) slack (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        tov = need(figures, f"sizing.{corner}_tov_ps")
        tflip = need(figures, f"sizing.{corner}_tflip_ps")
        lines.append(f"| {corner} | {tov:.0f} | {need(figures, f'sizing.{corner}_tvm_ps'):.0f} | {tflip:.0f} | "
                     f"{tov / tflip:.3f} | {need(figures, f'sizing.{corner}_thold1_ps'):.0f} | "
                     f"{need(figures, f'sizing.{corner}_thold0_ps'):.0f} | "
                     f"{need(figures, f'sizing.{corner}_relation1_ps'):.0f} | "
                     f"{need(figures, f'sizing.{corner}_relation2_ps'):.0f} |")
    retention = least("retention")
    if enable:
        sharing = ("At ss and 1.08 V, the worse of 125 C and -40 C, with a 2 ns clock of 0.3 ns slew, the nodes "
                   "of the pull-down network left low by the edges before, and D or EN switching near the edge "
                   "while the network stays off at the evaluation, X1 falls to "
                   f"{need(figures, 'charge_sharing.x1_low_v'):.3f} V at the lowest while CLK is high, ")
    else:
        sharing = ("At ss and 1.08 V, the worse of 125 C and -40 C, with a 2 ns clock of 0.3 ns slew and D high through the preceding low phase, X1 falls to "
                   f"{need(figures, 'charge_sharing.x1_low_v'):.3f} V during the rising clock, ")
    lines += ["", f"The least Tov/Tflip is {least('sizing_ratio_index_slew'):.3f} at CLK 0.0966 ns and "
              f"{least('sizing_ratio_max_slew'):.3f} at 0.3 ns, and the hold of D at ff lies "
              f"{least('sizing_ff_hold_margin'):.1f} ps inside the least clock-to-Q there.", "",
              "## Clock limits", "",
              f"With the clock stopped low after a one was stored, Q holds for {retention:.2f} us at the worst "
              f"process corner at 125 C and 1.32 V with nominal devices (retention bench). The cell keeps both "
              f"levels statically while the clock is high, so this time gives a nominal lowest clock rate of "
              f"{1 / (2 * retention * 1e-6) / 1e3:.0f} kHz at a 50% duty cycle. It is not a limit. With the "
              f"kit's mismatch models, samples of the cell lose the stored one in less than 4 us at 1.32 V and "
              f"125 C, so no clock-low time that every cell of a chip keeps is stated yet. "
              f"CLK accepts at most 0.3 ns of slew.", "",
              "## Charge sharing", "",
              f"{sharing}"
              f"{least('charge_sharing'):.3f} VDD above INV1's threshold of {need(figures, 'charge_sharing.vm_v'):.3f} V "
              f"(charge_sharing bench).", ""]
    tied = "EN, and the mux's S in the pair, stay at VDD. " if enable else ""
    detached = "the cell or the pair" if enable else "the flip-flop"
    lines += [f"## Power beside {kit}", "",
              "The DDFF paper's bench at typ: an inverter drives CLK and one drives D, 1 GHz, 50 fF on Q. "
              f"{tied}The driving power is the difference in each inverter's power with and without {detached} "
              "(power bench).", "",
              "| Data activity | ilseq clock (uW) | kit clock (uW) | ilseq data (uW) | kit data (uW) | ilseq cell (uW) | kit cell (uW) |",
              "|---|---|---|---|---|---|---|"]
    for activity in (25, 50):
        lines.append(f"| {activity}% | " + " | ".join(
            f"{need(figures, f'power.{name}_{activity}_uw'):.2f}" for name in
            ("ilseq_clock", "kit_clock", "ilseq_data", "kit_data", "ilseq_cell", "kit_cell")) + " |")
    if enable:
        bench = ("kit_compare at typ, CLK, D and EN slew 0.0966 ns, 23.4 fF on Q, the cell and the kit pair "
                 f"extracted and run in one deck. In the pair, {MUX_CELL} drives D of {merit.KIT_CELL} from A1, "
                 "its S is EN, and its A0 takes the flip-flop's Q. EN and S stay high except in the copy that "
                 "measures their capacitance, where they fall and rise once with D and Q low. The areas come "
                 "from the typical Liberties.")
    else:
        bench = "kit_compare at typ, CLK and D slew 0.0966 ns, 23.4 fF on Q, both cells extracted and run in one deck."
    lines += ["", f"## Beside {kit} at the kit's index point", "", bench, "",
              f"| Figure | {cell} | {kit} | Ratio |", "|---|---|---|---|",
              f"| clock-to-Q rise / fall | {need(figures, 'kit_compare.ilseq_cq_rise_ps'):.0f} / "
              f"{need(figures, 'kit_compare.ilseq_cq_fall_ps'):.0f} ps | {need(figures, 'kit_compare.kit_cq_rise_ps'):.0f} / "
              f"{need(figures, 'kit_compare.kit_cq_fall_ps'):.0f} ps | {v('kit_compare_cq'):.2f} |",
              f"| least D-to-Q rise / fall | {need(figures, 'kit_compare.ilseq_dq_rise_ps'):.0f} / "
              f"{need(figures, 'kit_compare.ilseq_dq_fall_ps'):.0f} ps | {need(figures, 'kit_compare.kit_dq_rise_ps'):.0f} / "
              f"{need(figures, 'kit_compare.kit_dq_fall_ps'):.0f} ps | {v('kit_compare_dq'):.2f} |",
              f"| CLK capacitance | {need(figures, 'kit_compare.ilseq_clk_cap_ff'):.2f} fF | "
              f"{need(figures, 'kit_compare.kit_clk_cap_ff'):.2f} fF | {v('kit_compare_clk_cap'):.2f} |"]
    if enable:
        lines.append(f"| EN capacitance, S of {MUX_CELL} in the pair | {need(figures, 'kit_compare.ilseq_en_cap_ff'):.2f} fF | "
                     f"{need(figures, 'kit_compare.kit_en_cap_ff'):.2f} fF | {need(figures, 'kit_compare.en_cap_ratio'):.2f} |")
    lines += [f"| energy per 1 GHz cycle, D low | {need(figures, 'kit_compare.ilseq_energy_low_fj'):.1f} fJ | "
              f"{need(figures, 'kit_compare.kit_energy_low_fj'):.1f} fJ | {v('kit_compare_energy_low'):.2f} |",
              f"| energy per 1 GHz cycle, D high | {need(figures, 'kit_compare.ilseq_energy_high_fj'):.1f} fJ | "
              f"{need(figures, 'kit_compare.kit_energy_high_fj'):.1f} fJ | {v('kit_compare_energy_high'):.2f} |"]
    if enable:
        lines.append(f"| area | {need(figures, 'kit_compare.ilseq_area_um2'):.2f} um2 | "
                     f"{need(figures, 'kit_compare.kit_area_um2'):.2f} um2 | {need(figures, 'kit_compare.area_ratio'):.2f} |")
    else:
        lines.append(f"| hold of D (Liberty) | {v('kit_compare_hold'):.0f} ps | | |")
    lines.append("")
    lines += block_section(cell, block)
    if enable:
        lines += [f"The kit column is {merit.KIT_CELL} alone, so it leaves out the delay of {MUX_CELL}, which "
                  f"would add to the kit's input hold slack. An EN driven straight from an input port needs "
                  f"the same care as D, with the hold of EN given under Enable. An ilseq flip-flop that drives D "
                  f"or EN of this cell directly on the same clock fails hold at 1.32 V and 125 C with fast "
                  f"devices (ff, and alike at fs), a corner that no shipped Liberty covers, and STA from the "
                  f"fast Liberty can show positive slack for such a path, so the flow adds no hold buffer "
                  f"for it.", ""]
    if clear:
        lines += ["## Reset", "",
                  "From the typical Liberty at the kit's index point (RESET_B and CLK slew 0.0966 ns, 23.4 fF on Q). "
                  "Recovery is how long before the rising CLK RESET_B must rise for that edge to capture, and "
                  "removal how long after it RESET_B must stay low for the edge to be ignored. A negative "
                  "recovery means that a release up to that long after the edge still lets the edge capture, "
                  "because the window stays open after the edge.", "",
                  "| Figure | Value |", "|---|---|",
                  f"| clear, RESET_B falling to Q falling | {reset['clear']:.0f} ps |",
                  f"| recovery of RESET_B | {reset['recovery']:.0f} ps |",
                  f"| removal of RESET_B | {reset['removal']:.0f} ps |",
                  f"| narrowest RESET_B low pulse | {reset['pulse']:.0f} ps |", "",
                  f"With RESET_B held low over eight 1 GHz clock edges and D high, Q stays below "
                  f"{worst_figure(figures, 'reset_under_clock.q_max_vdd', max):.4f} VDD "
                  f"and X1 above {worst_figure(figures, 'reset_under_clock.x1_min_vdd', min):.3f} VDD at every study "
                  f"corner, and the cell draws at most {worst_figure(figures, 'reset_under_clock.current_max_ua', max):.1f} uA "
                  f"from VDD (reset_under_clock bench, which includes the clock's own switching).", ""]
    if enable:
        lines += ["## Enable", "",
                  "With EN high, the load branch of the pull-down network (EN and D in series) discharges X1 at "
                  "the rising CLK when D is high. With EN low, the hold branch (QK and ENB) discharges it when "
                  "the cell holds a one, so every edge loads the held level again.", "",
                  "Setup and hold from the typical Liberty at the kit's index point (CLK, D and EN slew "
                  "0.0966 ns). Rising and falling name the edge of D or EN.", "",
                  "| Pin | Setup, rising / falling | Hold, rising / falling |", "|---|---|---|"]
        for pin in ("D", "EN"):
            setup, hold = constraints[pin]["setup"], constraints[pin]["hold"]
            lines.append(f"| {pin} | {setup['rise']:.0f} / {setup['fall']:.0f} ps | "
                         f"{hold['rise']:.0f} / {hold['fall']:.0f} ps |")
        lines += ["", f"With EN low over eight cycles of a 2 ns clock of 0.3 ns slew, D at the other level and "
                  f"1 fF or 50 fF on Q, Q moves at most {worst_figure(figures, 'resample_enable.excursion_vdd', max):.3f} "
                  f"VDD away from a held one or zero at every study corner (resample_enable bench).", ""]
    conditions = "CLK slew 0.1 ns, 23.4 fF on Q, EN high" if enable else "CLK slew 0.1 ns, 23.4 fF on Q"
    lines += ["## Plots", "",
              f"![Capture of a one and then a zero at tt, 23.4 fF on Q]({cell}_capture.svg)", "",
              f"The capture of a one at 1 ns and a zero at 3 ns at tt (the extracted cell, {conditions}). "
              "X1 falls inside the window between CLKI rising and CLKB falling, and X1B flips and pulls QB low. "
              "With D low, X1 stays high and X2 is pulled low, so PM2 raises QB.", "",
              f"![Layout of {cell}]({cell}_layout.png)", ""]
    return "\n".join(lines) + "\n"


def write(cell, values_path=VALUES, out=OUT, run_folder=None):
    values = read_values(values_path)
    figures = bench_figures(Path(values_path).parent)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    day = datetime.date.fromtimestamp(Path(values_path).stat().st_mtime).isoformat()
    table = read_toml(ROOT / "cells" / cell / "function.toml", "pin and function table")
    liberty = ROOT / "build" / "lib" / TYP / f"{cell}.lib"
    reset = None
    if table.get("ff", {}).get("clear"):
        reset = liberty_reset(cell, liberty)
    constraints = None
    if "EN" in table["pins"]:
        constraints = liberty_constraints(cell, liberty)
    try:
        kit_liberty = merit.kit_liberty()
    except merit.MeritError as error:
        raise DatasheetError(str(error)) from None
    block = block_slacks(cell, liberty, kit_liberty)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} not found")
    text = page(cell, values, figures, f"the sign-off run of {day}", reset, block, constraints)
    times, columns = run_capture(netlist, cell, run_folder or ROOT / "build" / "datasheet" / cell)
    (out / f"{cell}_capture.svg").write_text(waves_svg(times, columns, f"{cell}: capture of a one and a zero at tt",
                                                       f"ilseq datasheet {cell}"))
    layout_png(ROOT / "build" / "gds" / f"{cell}.gds", out / f"{cell}_layout.png")
    (out / f"{cell}.md").write_text(text)
    return out / f"{cell}.md"


def add_arguments(parser):
    parser.add_argument("cell")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--out", type=Path, default=OUT)


def main(args):
    path = write(args.cell, args.values, args.out)
    print(f"ilseq datasheet: wrote {path}")
    return 0
