"""Characteriser"""

import json
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ilseq import ROOT
from ilseq.files import read_toml
from ilseq.liberty_reader import enable_form, parse_function

CORNERS = ROOT / "tech" / "corners.toml"

# the kit's load index, pF
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
LIGHT_LOAD = 0.001

PUSH_OUT = 0.10
MAX_STEPS = 6
STOP_WIDTH = 0.001
SCAN_STEP = 0.1
FIRST_SCAN = [round(SCAN_STEP * k, 6) for k in range(-6, 7)]
SEEDED_SCAN = [round(SCAN_STEP * k, 6) for k in range(-3, 4)]
PULSE_STEPS = 2
PULSE_CANDIDATES = 8
PULSE_RANGE = (0.02, 1.2)
PIN_SLEW = 0.0966
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

# Settling of each corner (ns), measured on the extracted ilseq_dfq_1 and
# ilseq_dfrq_1 with CLK at 0.3 ns and RESET_B at 1.263 ns.
# heavy: from a clock ramp's start until Q has risen into 0.3 pF to within 1%
# of VDD (0.994, 0.994 and 0.997 VDD at ss, tt and ff), its internal energy
# then within 0.05% of its value 11.5 ns on. At ss a 4 ns window ended with Q
# at 0.927 VDD and the energy 0.43% short.
# light: the same at 1 fF, with the clock's own energy within 0.2% of a 4 ns
# window (1.46, 0.98 and 0.74 ns).
# clear_wait: from a capture into 0.3 pF until its charging current, taken
# for leakage over a clear window, costs less than 0.2% of the clear energy
# (10.2, 7.4 and 5.2 ns). At ss Q still draws 215 nA 7.6 ns after the capture,
# and the 6 ns window of a 1.263 ns clear lost 15% of its energy to it.
# clear: from the end of the RESET_B ramp until the clear energy into 0.3 pF
# is within 0.2% of a 4 ns window, Q being below 0.1 VDD before (3.40 ns at ss
# and 1.67 ns at ff with RESET_B at 0.0186 ns, 1.52 ns at tt at 1.263 ns). At
# ff a 0.9 ns window left Q at 0.17 VDD after the sharpest clear.
SETTLE = {
    "slow_1p08V_125C": {"heavy": 6.0, "light": 1.5, "clear_wait": 10.2, "clear": 4.0},
    "typ_1p20V_25C": {"heavy": 4.0, "light": 1.1, "clear_wait": 7.5, "clear": 1.7},
    "fast_1p32V_m40C": {"heavy": 3.0, "light": 0.8, "clear_wait": 5.3, "clear": 1.8},
}

# every deck's first ramp starts here, after the operating point (ns)
DECK_START = 0.2
# delay deck: D's change before the next edge (ns)
DELAY_D_LEAD = 1.0
# Constraint and pulse decks: D changes D_SETTLE after the first edge, and a
# data ramp ends D_QUIET before the next clock ramp begins (ns). The rising
# setup's push-out was 0.001% or less once D's ramp ended 0.07 ns before the
# clock's began (constraint_0_0_step0 at ss and tt).
D_SETTLE = 1.0
D_QUIET = 1.0
# each window's leakage sample starts this long before the window (ns)
LEAKAGE_SAMPLE = 0.3
# The data pin's energy window runs this long after D's change (ns). D settles
# slower than a clock edge: at ff a window of the light settling (0.8 ns) lost
# 1.9% of the rising data energy against this one.
DATA_WINDOW = 2.0
# The first clock pulse of a constraint or release deck stays high until D's
# first change has passed (ns). A reference whose D fell before the clock fell
# came out 3.05% faster at typ than copies whose D fell with the clock low
# (constraint_0_0_step0, setup_fall copies 0.1 to 0.6 ns before the edge),
# so the order of the two sets the reference.
FIRST_HIGH = 2.0

# Largest time step of each deck (ps). ngspice's measures interpolate between
# steps, and a 20 to 80% slew of 25 ps read off 20 ps steps came out 18% long.
MAX_STEP = {"delay": 5, "constraint": 10, "pins": 10, "leakage": 50, "pulse": 10}

# A capture counts only if X1 is 0.1 VDD clear of VDD/2 when CLKB closes the window.
# An X1 left near INV1's threshold there puts Q on time and flips it once the clock
# falls, so a push-out limit alone put the hold inside that cliff. VM of INV1 lies
# between 0.50 and 0.54 VDD at the Liberty corners, and the pair was seen to resolve
# near 0.43 VDD, so the rule leaves a zero more margin than a one.
WINDOW_NODE = "x1"
CLOSE_NODE = "clkb"
WINDOW_MARGIN = 0.1

# constraint searches: name, D level at the first edge, D level after the change, Q edge
SEARCHES = {
    "setup_rise": (0, 1, "rise"),
    "setup_fall": (1, 0, "fall"),
    "hold_rise": (1, 0, "fall"),
    "hold_fall": (0, 1, "rise"),
}

# Reset release searches, both offsets positive on the safe side as the kit signs
# them: recovery is the release's lead on the clock edge, removal its lag behind it.
RESET_SEARCHES = ("recovery", "removal")

# Enable searches: name, EN level before its change, EN level after it, stored Q,
# and whether Q must change (capture) or stay (keep). D is held at the opposite of
# the stored Q, so EN alone decides. Each Liberty table is the worse of its two
# stored levels.
ENABLE_SEARCHES = {
    "setup_rise_0": (0, 1, 0, "capture"),
    "setup_rise_1": (0, 1, 1, "capture"),
    "setup_fall_0": (1, 0, 0, "keep"),
    "setup_fall_1": (1, 0, 1, "keep"),
    "hold_rise_0": (0, 1, 0, "keep"),
    "hold_rise_1": (0, 1, 1, "keep"),
    "hold_fall_0": (1, 0, 0, "capture"),
    "hold_fall_1": (1, 0, 1, "capture"),
}
ENABLE_TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")

# Where EN's edge must leave Q alone there is no push-out to measure. A user who
# drops EN in time expects a held register's output not to move, because a glitch
# reaches every gate downstream. So Q must stay within 0.1 VDD of its old level
# from the edge to the end of the deck, the limit that the re-sampling bench sets
# on every cell, and X1 must resolve on the held side as for D.
KEEP_EXCURSION = 0.1


class CharacteriseError(ValueError):
    pass


# inputs

def load_corner(name, path=CORNERS):
    corners = read_toml(path, "corner table")
    if name not in corners:
        raise CharacteriseError(f"{path}: no corner {name} (known: {', '.join(corners)})")
    corner = corners[name]
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise CharacteriseError(f"{path}: corner {name} has no {key}")
    return {"name": name, "process": corner["process"], "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"])}


def settling(corner):
    """Settling times of a corner; a corner not in SETTLE takes the slowest of each"""
    if corner.get("name") in SETTLE:
        return SETTLE[corner["name"]]
    return {key: max(times[key] for times in SETTLE.values()) for key in SETTLE["slow_1p08V_125C"]}


def load_cell(cell, path=None):
    path = Path(path or ROOT / "cells" / cell / "function.toml")
    table = read_toml(path, "function table")
    for key in ("pins", "ff", "characterise"):
        if key not in table:
            raise CharacteriseError(f"{path}: no [{key}] table")
    pins = table["pins"]
    ff = table["ff"]
    settings = table["characterise"]
    clock = ff.get("clocked_on")
    outputs = [pin for pin, kind in pins.items() if kind == "output"]
    if clock not in pins or "next_state" not in ff or len(outputs) != 1:
        raise CharacteriseError(f"{path}: the characteriser takes a D flip-flop with one output"
                                f" (clocked_on, next_state and one output pin)")
    data, enable = next_state_pins(ff, pins, clock, path)
    reset = clear_pin(ff, pins, path)
    if reset and "reset_slews" not in settings:
        raise CharacteriseError(f"{path}: [characterise] needs reset_slews, the slews of {reset}'s"
                                f" clear arc")
    if not reset and "reset_slews" in settings:
        raise CharacteriseError(f"{path}: [characterise] has reset_slews but [ff] has no clear")
    for key in ("clock_slews", "constraint_clock_slews", "data_slews") + (("reset_slews",) if reset else ()):
        values = settings.get(key)
        if not isinstance(values, list) or not values or \
                any(isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0
                    for v in values) or \
                any(b <= a for a, b in zip(values, values[1:])):
            raise CharacteriseError(f"{path}: [characterise] {key} must be rising positive slews")
    if settings["constraint_clock_slews"][-1] != settings["clock_slews"][-1]:
        raise CharacteriseError(f"{path}: the last constraint clock slew must be the clock's"
                                f" max_transition {settings['clock_slews'][-1]}")
    if reset and settings["reset_slews"][-1] != settings["data_slews"][-1]:
        raise CharacteriseError(f"{path}: the last reset slew must be {reset}'s max_transition"
                                f" {settings['data_slews'][-1]}, the last data slew")
    window_check = settings.get("window_check", True)
    if not isinstance(window_check, bool):
        raise CharacteriseError(f"{path}: [characterise] window_check must be true or false")
    return {"clock": clock, "data": data, "output": outputs[0], "reset": reset, "enable": enable,
            "reset_slews": [float(v) for v in settings.get("reset_slews", [])],
            "clock_slews": [float(v) for v in settings["clock_slews"]],
            "constraint_clock_slews": [float(v) for v in settings["constraint_clock_slews"]],
            "data_slews": [float(v) for v in settings["data_slews"]],
            "window_check": window_check}


def next_state_pins(ff, pins, clock, path):
    """The data input of next_state, and its enable or None

    An enable must be active high over the first state name, EN ? D : IQ, the
    form that Yosys's dfflibmap maps $_DFFE_PP_ onto.
    """
    text = ff["next_state"]
    if isinstance(text, str) and pins.get(text.strip()) == "input" and text.strip() != clock:
        return text.strip(), None
    state = ff.get("state", ["IQ", "IQN"])[0]
    wrong = CharacteriseError(f"{path}: next_state must be one input or an active-high enable"
                              f" such as \"(D&EN)|({state}&!EN)\", not {text!r}")
    try:
        form = enable_form(parse_function(text), state)
    except (ValueError, AttributeError):
        raise wrong from None
    if form is None or clock in form or any(pins.get(name) != "input" for name in form):
        raise wrong
    return form


def clear_pin(ff, pins, path):
    """The input named by an active-low clear, or None for a cell without one"""
    if "preset" in ff:
        raise CharacteriseError(f"{path}: the characteriser has no preset measurements")
    clear = ff.get("clear")
    if clear is None:
        return None
    match = re.fullmatch(r"\s*!\s*(\w+)\s*", clear) if isinstance(clear, str) else None
    if not match or pins.get(match.group(1)) != "input":
        raise CharacteriseError(f"{path}: clear must be an active-low input such as"
                                f" \"!RESET_B\", not {clear!r}")
    return match.group(1)


def read_ports(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"netlist {netlist} not found")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{netlist}: no .subckt {cell}")


# stimuli

# the least gap between one input change's ramp and the next (ns)
PWL_GAP = 0.01

# Every source runs past the end of the transient, because a breakpoint at the
# stop time once ended a run with "timestep too small".
STIMULUS_TAIL = 1.0


def ramp(slew):
    # 20 to 80% slew, so the whole ramp takes slew / 0.6
    return slew / 0.6


def clock_pwl(vdd, pulses, slew, stop):
    """PWL text of a clock with (rise, fall) 50% times; two edges closer than a ramp make a triangle"""
    return pwl_text(pulse_points(vdd, pulses, slew, stop))


def low_pulse_pwl(vdd, pulses, slew, stop):
    """PWL text of an input resting high, with (fall, rise) 50% times of its low pulses"""
    return pwl_text([(t, vdd - v) for t, v in pulse_points(vdd, pulses, slew, stop)])


def pulse_points(vdd, pulses, slew, stop):
    width = ramp(slew)
    edges = []
    for rise, fall in pulses:
        if fall <= rise or (edges and rise <= edges[-1][0]):
            raise CharacteriseError(f"pulse ({rise:.4f}, {fall:.4f}) ns out of order")
        edges += [(rise, 1), (fall, 0)]
    points = [(0.0, 0.0)]
    k = 0
    while k < len(edges):
        time, level = edges[k]
        if k + 1 < len(edges) and edges[k + 1][0] - time < width:
            second, after = edges[k + 1]
            sign = 1 if level else -1
            middle = vdd / 2 + sign * vdd * (second - time) / (2 * width)
            points += [(time - width / 2, vdd * (1 - level)), ((time + second) / 2, middle),
                       (second + width / 2, vdd * after)]
            k += 2
        else:
            points += [(time - width / 2, vdd * (1 - level)), (time + width / 2, vdd * level)]
            k += 1
    points.append((stop + STIMULUS_TAIL, points[-1][1]))
    return points


def level_pwl(vdd, first, changes, slew, stop):
    """PWL text of a data input starting at level first, with (50% time, level) changes"""
    width = ramp(slew)
    level = first
    points = [(0.0, vdd * level)]
    for time, new in changes:
        if new != level:
            points += [(time - width / 2, vdd * level), (time + width / 2, vdd * new)]
            level = new
    points.append((stop + STIMULUS_TAIL, vdd * level))
    return pwl_text(points)


def pwl_text(points):
    for (t0, _), (t1, _) in zip(points, points[1:]):
        if t1 <= t0:
            raise CharacteriseError(f"stimulus times out of order at {t1:.4f} ns")
    return " ".join(f"{t:.5f}n {v:.6g}" for t, v in points)


# ngspice

def spiceinit():
    """The kit's .spiceinit, which loads the PSP models, with ngspice held to one thread"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"{path} not found")
    return path.read_text() + "\nset num_threads=1\n"


class Ngspice:
    """Runs decks in their own folders and counts the runs"""

    def __init__(self, folder, corner, netlist, cell, ngspice="ngspice"):
        self.folder = Path(folder)
        self.corner = corner
        self.netlist = Path(netlist).resolve()
        self.cell = cell
        self.ports = read_ports(netlist, cell)
        self.ngspice = ngspice
        self.count = 0
        self.measured = {}
        self.lock = threading.Lock()

    def header(self, title):
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CharacteriseError("PDK_ROOT is not set")
        corner = self.corner
        return "\n".join([
            f"{self.cell} {title}, {corner['name']}",
            f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
            f" mos_{corner['process']}",
            f".temp {corner['temp']:g}",
            f".param vdd={corner['vdd']:g}",
            f".include {self.netlist}",
            "",
        ])

    def instance(self, name, nets):
        """An instance line with the cell's ports mapped through nets; VSS goes to node 0"""
        mapped = []
        for port in self.ports:
            if port in nets:
                mapped.append(nets[port])
            elif port == "VSS":
                mapped.append("0")
            else:
                raise CharacteriseError(f"port {port} of {self.cell} is not driven in the deck")
        return f"{name} {' '.join(mapped)} {self.cell}"

    def flop(self, cell, copy, clock, data, supply, reset=None, enable=None):
        """Copy number copy of a flip-flop, its output on q{copy}; a clear left undriven is
        held off and an enable left undriven is held on, so the cell captures D"""
        nets = {cell["clock"]: clock, cell["data"]: data, cell["output"]: f"q{copy}",
                "VDD": supply}
        if cell.get("reset"):
            nets[cell["reset"]] = reset or supply
        if cell.get("enable"):
            nets[cell["enable"]] = enable or supply
        return self.instance(f"x{copy}", nets)

    def run(self, name, title, body, names, optional=()):
        text = spiceinit()
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(text)
        (folder / "deck.sp").write_text(self.header(title) + body.rstrip() + "\n.end\n")
        with self.lock:
            self.count += 1
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True)
        except OSError as error:
            raise CharacteriseError(f"{folder}: cannot run {self.ngspice}: {error}") from None
        output = result.stdout + result.stderr
        (folder / "ngspice.out").write_text(output)
        if result.returncode != 0:
            raise CharacteriseError(f"{folder}: ngspice exited with {result.returncode}")
        values = parse_measures(output, names, optional, folder)
        with self.lock:
            self.measured[name] = values
        return values


def parse_measures(output, names, optional=(), where="ngspice output"):
    """Measured values by name; an optional measure that failed is None"""
    names = [name.lower() for name in names]
    optional = [name.lower() for name in optional]
    failed = set()
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            match = re.match(r"\s*error:\s*measure\s+(\w+)\b", line, re.IGNORECASE)
            if match and match.group(1).lower() in optional:
                failed.add(match.group(1).lower())
                continue
            raise CharacteriseError(f"{where}: ngspice error: {line.strip()}")
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names + optional:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{where}: unparsed value in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{where}: {match.group(1)} is {match.group(2)}")
            values[match.group(1).lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacteriseError(f"{where}: measurement {', '.join(missing)} missing"
                                f" from ngspice output")
    for name in optional:
        if name not in values and name not in failed:
            raise CharacteriseError(f"{where}: measurement {name} missing from ngspice output")
        values.setdefault(name, None)
    return values


# measurement lines

def tran(deck, stop):
    # End on a whole 0.1 ns past the last measure: a run that stopped at 41.1975 ns
    # ended in "timestep too small".
    return f".tran 1p {math.ceil(stop * 10 + 0.5) / 10:.1f}n 0 {MAX_STEP[deck]}p"


def delay_measure(name, vdd, start, out, edge, trigger="clk", trigger_edge="rise"):
    return (f".meas tran {name} trig v({trigger}) val={vdd / 2:g} {trigger_edge}=1 td={start:.5f}n"
            f" targ v({out}) val={vdd / 2:g} {edge}=1 td={start:.5f}n")


def slew_measure(name, vdd, start, out, edge):
    low, high = (0.2, 0.8) if edge == "rise" else (0.8, 0.2)
    return (f".meas tran {name} trig v({out}) val={vdd * low:g} {edge}=1 td={start:.5f}n"
            f" targ v({out}) val={vdd * high:g} {edge}=1 td={start:.5f}n")


def window_measures(name, source, start, stop):
    # charge in the window and the quiet current just before it, for the leakage share
    return [f".meas tran q_{name} integ i({source}) from={start:.5f}n to={stop:.5f}n",
            f".meas tran i_{name} avg i({source}) from={start - LEAKAGE_SAMPLE:.5f}n"
            f" to={start - 0.02:.5f}n"]


def window_energy(values, name, vdd, start, stop):
    """Supply energy in pJ of one window, less the leakage of the state before it"""
    charge = -values[f"q_{name}"]
    leakage = -values[f"i_{name}"] * (stop - start) * 1e-9
    return vdd * (charge - leakage) * 1e12


# delay, slew and power rows

def delay_timing(corner, slew):
    """50% times and high times of the delay deck's five clock pulses, the low time and the stop"""
    settle = settling(corner)
    width = ramp(slew)

    # Captures wait for the heavy load, re-samples for the lightest copy and then
    # for the leakage sample of the clock's fall. The first edge counts as a
    # capture: the operating point left ilseq_dfq_1's Q high at tt and ff.
    resample = settle["light"] + LEAKAGE_SAMPLE
    highs = [settle["heavy"], settle["heavy"], resample, settle["heavy"], resample]

    # The clock fall settles, then D changes DELAY_D_LEAD before the next edge.
    low = settle["light"] + DELAY_D_LEAD + ramp(PIN_SLEW)
    edges = [DECK_START + width / 2]
    for high in highs[:-1]:
        edges.append(edges[-1] + high + low)
    stop = edges[-1] + highs[-1] + low - DELAY_D_LEAD - ramp(PIN_SLEW)
    return edges, highs, low, stop


def delay_deck(spice, cell, corner, slew):
    """One clock slew, seven loads: capture a one, re-sample it, capture a zero, re-sample it"""
    vdd = corner["vdd"]
    width = ramp(slew)
    edges, highs, low, stop = delay_timing(corner, slew)
    pulses = [(edge, edge + high) for edge, high in zip(edges, highs)]
    levels = [0, 1, 1, 0, 0]
    changes = [(edges[k] - DELAY_D_LEAD, levels[k]) for k in range(1, 5)]
    lines = [f"vclk clk 0 PWL({clock_pwl(vdd, pulses, slew, stop)})",
             f"vd d 0 PWL({level_pwl(vdd, 0, changes, PIN_SLEW, stop)})"]
    names = []
    windows = {}
    for k, load in enumerate(LOADS):
        out = f"q{k}"
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}",
                  spice.flop(cell, k, "clk", "d", f"vdd{k}"),
                  f"c{k} {out} 0 {load:g}p"]
        for edge_index, edge, level in ((1, "rise", 1), (3, "fall", 0)):
            start = edges[edge_index] - width
            tag = f"{edge}{k}"
            window = (edges[edge_index] - width / 2, edges[edge_index] + highs[edge_index] - width / 2)
            windows[f"e{tag}"] = window
            lines += [delay_measure(f"t{tag}", vdd, start, out, edge),
                      slew_measure(f"s{tag}", vdd, start, out, edge),
                      *window_measures(f"e{tag}", f"vdd{k}", *window),
                      f".meas tran end{tag} find v({out}) at={window[1] - 0.01:.5f}n",
                      f".meas tran pre{tag} find v({out}) at={start - 0.01:.5f}n"]
            names += [f"t{tag}", f"s{tag}", f"q_e{tag}", f"i_e{tag}", f"end{tag}", f"pre{tag}"]

    # clock energy with the output still, on the lightest copy
    for edge_index, state in ((2, "one"), (4, "zero")):
        rise = (edges[edge_index] - width / 2, edges[edge_index] + highs[edge_index] - width / 2)
        fall = (rise[1], edges[edge_index] + highs[edge_index] + low - DELAY_D_LEAD - ramp(PIN_SLEW))
        for name, window in ((f"clk_rise_{state}", rise), (f"clk_fall_{state}", fall)):
            windows[name] = window
            lines += window_measures(name, "vdd0", *window)
            names += [f"q_{name}", f"i_{name}"]
    lines.append(tran("delay", stop))

    values = spice.run(f"delay_{slew:g}", f"delay row, clock slew {slew:g} ns",
                       "\n".join(lines), names)
    return judge_delay(values, windows, vdd, slew)


def judge_delay(values, windows, vdd, slew):
    row = {key: [] for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                               "rise_energy", "fall_energy")}
    for k, load in enumerate(LOADS):
        for edge, level in (("rise", 1), ("fall", 0)):
            tag = f"{edge}{k}"
            before, after = values[f"pre{tag}"] / vdd, values[f"end{tag}"] / vdd
            if abs(before - (1 - level)) > LOW_FRACTION or abs(after - level) > LOW_FRACTION:
                raise CharacteriseError(
                    f"clock slew {slew:g} ns, load {load:g} pF: Q went from {before:.3f} to"
                    f" {after:.3f} VDD on the {edge} capture, expected {1 - level} to {level}")
            # take off what the supply gave the load, which is C V2 once Q has settled
            energy = window_energy(values, f"e{tag}", vdd, *windows[f"e{tag}"])
            if level:
                energy -= load * vdd * (values[f"end{tag}"] - values[f"pre{tag}"])
            row[f"cell_{edge}"].append(values[f"t{tag}"] * 1e9)
            row[f"{edge}_transition"].append(values[f"s{tag}"] * 1e9)
            row[f"{edge}_energy"].append(energy)
    for state in ("one", "zero"):
        for edge in ("rise", "fall"):
            name = f"clk_{edge}_{state}"
            row[name] = window_energy(values, name, vdd, *windows[name])
    return row


# pin capacitance and data pin energy

def pins_timing(corner):
    """Clock edges, input changes, the clock's high time and the stop of the pins deck"""
    light = settling(corner)["light"]
    width = ramp(PIN_SLEW)
    edges = [DECK_START + width / 2]

    # each change waits for the settling before it and for its own leakage sample
    edges.append(edges[0] + 2 * light + LEAKAGE_SAMPLE)
    changes = [edges[1], edges[1] + DATA_WINDOW + LEAKAGE_SAMPLE + width]
    return edges, changes, light, changes[1] + DATA_WINDOW


def pins_deck(spice, cell, corner):
    vdd = corner["vdd"]
    width = ramp(PIN_SLEW)
    edges, times, high, stop = pins_timing(corner)
    lines = []
    names = []
    windows = {}

    # clock pin with D low and D high, output still
    for copy, level in ((0, 0), (1, 1)):
        pulses = [(edge, edge + high) for edge in edges]
        lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, pulses, PIN_SLEW, stop)})",
                  f"vd{copy} d{copy} 0 {vdd * level:g}"]
        for edge, time in (("rise", edges[1]), ("fall", edges[1] + high)):
            name = f"c_clk_{edge}_{level}"
            lines.append(f".meas tran {name} integ i(vclk{copy}) from={time - width / 2:.5f}n"
                         f" to={time + width / 2 + 0.3:.5f}n")
            names.append(name)

    # data pin with the clock low and high, after a zero was captured
    for copy, clock_high in ((2, False), (3, True)):
        fall = stop if clock_high else edges[0] + high
        changes = [(times[0], 1), (times[1], 0)]
        lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, [(edges[0], fall)], PIN_SLEW, stop + 0.1)})",
                  f"vd{copy} d{copy} 0 PWL({level_pwl(vdd, 0, changes, PIN_SLEW, stop)})"]
        state = "high" if clock_high else "low"
        for edge, time in zip(("rise", "fall"), (changes[0][0], changes[1][0])):
            name = f"c_d_{edge}_{state}"
            lines.append(f".meas tran {name} integ i(vd{copy}) from={time - width / 2:.5f}n"
                         f" to={time + width / 2 + 0.3:.5f}n")
            names.append(name)
            if not clock_high:
                energy = f"e_d_{edge}"
                window = (time - width / 2, time + DATA_WINDOW)
                windows[energy] = window
                lines += window_measures(energy, f"vdd{copy}", *window)
                names += [f"q_{energy}", f"i_{energy}"]

    # clear pin with the clock low and high, asserted over a stored zero
    ends = [(0, 0), (1, 1), (2, 0), (3, 0)]
    resets = {}
    enables = {}
    if cell.get("reset"):
        for copy, clock_high in ((4, False), (5, True)):
            fall = stop if clock_high else edges[0] + high
            changes = [(times[0], 0), (times[1], 1)]
            lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, [(edges[0], fall)], PIN_SLEW, stop + 0.1)})",
                      f"vd{copy} d{copy} 0 0",
                      f"vrst{copy} rst{copy} 0 PWL({level_pwl(vdd, 1, changes, PIN_SLEW, stop)})"]
            resets[copy] = f"rst{copy}"
            ends.append((copy, 0))
            state = "high" if clock_high else "low"
            for edge, time in (("fall", changes[0][0]), ("rise", changes[1][0])):
                name = f"c_rst_{edge}_{state}"
                lines.append(f".meas tran {name} integ i(vrst{copy}) from={time - width / 2:.5f}n"
                             f" to={time + width / 2 + 0.3:.5f}n")
                names.append(name)

    # enable pin with the clock low and high, dropped and raised over a stored zero with D low
    if cell.get("enable"):
        for copy, clock_high in ((len(ends), False), (len(ends) + 1, True)):
            fall = stop if clock_high else edges[0] + high
            changes = [(times[0], 0), (times[1], 1)]
            lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, [(edges[0], fall)], PIN_SLEW, stop + 0.1)})",
                      f"vd{copy} d{copy} 0 0",
                      f"ven{copy} en{copy} 0 PWL({level_pwl(vdd, 1, changes, PIN_SLEW, stop)})"]
            enables[copy] = f"en{copy}"
            ends.append((copy, 0))
            state = "high" if clock_high else "low"
            for edge, time in (("fall", changes[0][0]), ("rise", changes[1][0])):
                name = f"c_en_{edge}_{state}"
                lines.append(f".meas tran {name} integ i(ven{copy}) from={time - width / 2:.5f}n"
                             f" to={time + width / 2 + 0.3:.5f}n")
                names.append(name)
                if not clock_high:
                    energy = f"e_en_{edge}"
                    window = (time - width / 2, time + DATA_WINDOW)
                    windows[energy] = window
                    lines += window_measures(energy, f"vdd{copy}", *window)
                    names += [f"q_{energy}", f"i_{energy}"]

    for copy, _ in ends:
        lines += [f"vdd{copy} vdd{copy} 0 {vdd:g}",
                  spice.flop(cell, copy, f"clk{copy}", f"d{copy}", f"vdd{copy}", resets.get(copy),
                             enables.get(copy)),
                  f"c{copy} q{copy} 0 {LIGHT_LOAD:g}p",
                  f".meas tran end{copy} find v(q{copy}) at={stop - 0.01:.5f}n"]
        names.append(f"end{copy}")
    lines.append(tran("pins", stop))

    values = spice.run("pins", f"pin capacitance, slew {PIN_SLEW:g} ns", "\n".join(lines), names)
    for copy, level in ends:
        if abs(values[f"end{copy}"] / vdd - level) > LOW_FRACTION:
            raise CharacteriseError(f"pins deck: Q of copy {copy} ended at"
                                    f" {values[f'end{copy}'] / vdd:.3f} VDD, expected {level}")
    result = {"slew": PIN_SLEW, "clock": {}, "data": {}}
    pins = [("clock", "clk", ("0", "1")), ("data", "d", ("low", "high"))]
    if resets:
        result["reset"] = {}
        pins.append(("reset", "rst", ("low", "high")))
    if enables:
        result["enable"] = {}
        pins.append(("enable", "en", ("low", "high")))
    for pin, key, states in pins:
        for edge in ("rise", "fall"):
            # charge over swing, in pF
            result[pin][edge] = [abs(values[f"c_{key}_{edge}_{state}"]) / vdd * 1e12
                                 for state in states]
    result["data_energy"] = {edge: window_energy(values, f"e_d_{edge}", vdd,
                                                 *windows[f"e_d_{edge}"])
                             for edge in ("rise", "fall")}
    if enables:
        result["enable_energy"] = {edge: window_energy(values, f"e_en_{edge}", vdd,
                                                       *windows[f"e_en_{edge}"])
                                   for edge in ("rise", "fall")}
    return result


# leakage

def inner_nodes(netlist, cell, ports):
    """Nets of the cell's subcircuit that are not ports"""
    nodes = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            nodes.update(words[1:5])
        elif inside and keyword[0] in "cr":
            nodes.update(words[1:3])
    ports = {port.lower() for port in ports}
    return sorted(node for node in nodes if node.lower() not in ports and node != "0")


def leakage_deck(spice, cell, corner):
    """Power at the operating point of each state, found from a captured state

    With the clock low the stored level of X2 lasts microseconds only. The
    operating point is the state after X2 has drifted, which for a stored one
    holds QB low against PM2 and draws far more than the clocked cell does.
    """
    vdd = corner["vdd"]
    light = settling(corner)["light"]

    # capture, let the clock fall, change D once that settled, and let D settle
    edge = DECK_START + ramp(PIN_SLEW) / 2
    change = edge + 2 * light
    stop = change + light
    reset = cell.get("reset")
    enable = cell.get("enable")
    levels = (1, 0) if enable else (1,)
    states = [(clk, d, q, 1, en) for q in (0, 1) for clk in (0, 1) for d in (0, 1) for en in levels]
    if reset:
        # with the clear asserted only Q low is reachable
        states += [(clk, d, 0, 0, en) for clk in (0, 1) for d in (0, 1) for en in levels]
    nodes = inner_nodes(spice.netlist, spice.cell, spice.ports)

    # capture every state in a transient, EN high at the edge and set with D afterwards
    lines = []
    names = []
    for copy, (clk, d, q, rst, en) in enumerate(states):
        fall = stop + 1.0 if clk else edge + light
        lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, [(edge, fall)], PIN_SLEW, stop + 2)})",
                  f"vd{copy} d{copy} 0 PWL({level_pwl(vdd, q, [(change, d)], PIN_SLEW, stop)})",
                  f"vdd{copy} vdd{copy} 0 {vdd:g}"]
        if reset:
            lines.append(f"vrst{copy} rst{copy} 0 {vdd * rst:g}")
        if enable:
            lines.append(f"ven{copy} en{copy} 0 PWL({level_pwl(vdd, 1, [(change, en)], PIN_SLEW, stop)})")
        lines += [spice.flop(cell, copy, f"clk{copy}", f"d{copy}", f"vdd{copy}",
                             f"rst{copy}" if reset else None, f"en{copy}" if enable else None),
                  f"c{copy} q{copy} 0 {LIGHT_LOAD:g}p",
                  f".meas tran q{copy} find v(q{copy}) at={stop:.5f}n"]
        names.append(f"q{copy}")
        for k, node in enumerate(nodes):
            lines.append(f".meas tran n{copy}_{k} find v(x{copy}.{node}) at={stop:.5f}n")
            names.append(f"n{copy}_{k}")
    lines.append(tran("leakage", stop))
    captured = spice.run("leakage_state", "states for leakage", "\n".join(lines), names)

    # operating point from the captured node voltages
    lines = []
    names = []
    inputs = []
    for copy, (clk, d, q, rst, en) in enumerate(states):
        if abs(captured[f"q{copy}"] / vdd - q) > LOW_FRACTION:
            raise CharacteriseError(f"leakage deck: Q is {captured[f'q{copy}'] / vdd:.3f} VDD"
                                    f" in state {state_text(cell, clk, d, rst, en)}, expected {q}")
        nodesets = " ".join(f"v(x{copy}.{node})={captured[f'n{copy}_{k}']:.6g}"
                            for k, node in enumerate(nodes))
        lines += [f"vclk{copy} clk{copy} 0 {vdd * clk:g}", f"vd{copy} d{copy} 0 {vdd * d:g}",
                  f"vdd{copy} vdd{copy} 0 {vdd:g}"]
        driven = f"let input{copy} = {vdd * clk:g} * i(vclk{copy}) + {vdd * d:g} * i(vd{copy})"
        if reset:
            lines.append(f"vrst{copy} rst{copy} 0 {vdd * rst:g}")
            driven += f" + {vdd * rst:g} * i(vrst{copy})"
        if enable:
            lines.append(f"ven{copy} en{copy} 0 {vdd * en:g}")
            driven += f" + {vdd * en:g} * i(ven{copy})"
        lines += [spice.flop(cell, copy, f"clk{copy}", f"d{copy}", f"vdd{copy}",
                             f"rst{copy}" if reset else None, f"en{copy}" if enable else None),
                  f".nodeset v(q{copy})={captured[f'q{copy}']:.6g} {nodesets}"]
        names += [f"leak{copy}", f"level{copy}", f"input{copy}"]
        inputs.append(driven)
    lines += [".control", "op"]
    for copy in range(len(states)):
        lines += [f"let leak{copy} = i(vdd{copy})", f"let level{copy} = v(q{copy})",
                  inputs[copy], f"print leak{copy} level{copy} input{copy}"]
    lines.append(".endc")
    values = spice.run("leakage", "leakage in every state", "\n".join(lines), names)

    result = []
    for copy, (clk, d, q, rst, en) in enumerate(states):
        if abs(values[f"level{copy}"] / vdd - q) > LOW_FRACTION:
            raise CharacteriseError(f"leakage deck: the operating point has Q at"
                                    f" {values[f'level{copy}'] / vdd:.3f} VDD in state"
                                    f" {state_text(cell, clk, d, rst, en)}, expected {q}")
        # the inputs' sources count too, as each input's driver pays for its leakage
        supply = -vdd * values[f"leak{copy}"] * 1e12
        driven = -values[f"input{copy}"] * 1e12
        when = {cell["clock"]: clk, cell["data"]: d}
        if enable:
            when[enable] = en
        if reset:
            when[reset] = rst
        when[cell["output"]] = q
        result.append({"when": when, "power": supply + driven, "supply_power": supply,
                       "input_power": driven})
    return result


def state_text(cell, clk, d, rst, en=1):
    text = f"CLK={clk} D={d}"
    if cell.get("enable"):
        text += f" {cell['enable']}={en}"
    return f"{text} {cell['reset']}={rst}" if cell.get("reset") else text


# setup and hold searches

class Search:
    """Finds the offset where the push-out crosses its limit; larger offsets give more margin"""

    def __init__(self, name, seed=None, steps=MAX_STEPS):
        self.name = name
        self.seed = seed
        self.steps = steps
        self.taken = 0
        self.points = []

    def bracket(self):
        passing = [x for x, y in self.points if y <= 0]
        failing = [x for x, y in self.points if y > 0]
        if not passing or not failing:
            return None
        low = max(failing)
        above = [x for x in passing if x > low]
        if not above:
            raise CharacteriseError(f"{self.name}: the push-out does not fall with the offset"
                                    f" ({self.describe()})")
        return low, min(above)

    def next_offsets(self):
        """The offsets of the next step: a scan, points further out, or points inside the bracket"""
        if not self.points:
            if self.seed is None:
                return list(FIRST_SCAN)
            return [round(self.seed + x, 6) for x in SEEDED_SCAN]
        limits = self.bracket()
        if limits is None:
            reach = SCAN_STEP * 2 ** self.taken
            if all(y <= 0 for _, y in self.points):
                base = min(x for x, _ in self.points)
                return [base - reach * k for k in (1, 2, 3)]
            base = max(x for x, _ in self.points)
            return [base + reach * k for k in (1, 2, 3)]
        low, high = limits
        excess = dict(self.points)
        if math.isfinite(excess[low]) and excess[low] != excess[high]:
            # secant through the bracket's ends, kept clear of them
            guess = high + (low - high) * (0 - excess[high]) / (excess[low] - excess[high])
            margin = 0.05 * (high - low)
            guess = min(max(guess, low + margin), high - margin)
            return [(low + guess) / 2, guess, (guess + high) / 2]
        return [low + (high - low) * k / 4 for k in (1, 2, 3)]

    def add_step(self, pairs):
        """Record one step's (offset, push-out) pairs; a push-out of None is a failed capture"""
        for offset, push_out in pairs:
            excess = math.inf if push_out is None else push_out - PUSH_OUT
            self.points.append((offset, excess))
        self.taken += 1

    def done(self):
        if self.taken >= self.steps:
            return True
        limits = self.bracket()
        return limits is not None and limits[1] - limits[0] <= STOP_WIDTH

    def result(self):
        limits = self.bracket()
        if limits is None:
            raise CharacteriseError(f"{self.name}: no offset brackets a {PUSH_OUT:.0%} push-out"
                                    f" after {self.taken} steps ({self.describe()})")
        return limits[1]

    def describe(self):
        return ", ".join(f"{x * 1e3:.1f} ps {'fail' if y > 0 else 'pass'}"
                         for x, y in sorted(self.points))


def window_measure(name, vdd, start, instance):
    return (f".meas tran {name} find v({instance}.{WINDOW_NODE}) when"
            f" v({instance}.{CLOSE_NODE})={vdd / 2:g} fall=1 td={start:.5f}n")


def window_resolved(x1, vdd, stored):
    """Whether X1 is clear of INV1's threshold, on the stored level's side, as the window closes"""
    if stored:
        return x1 / vdd <= 0.5 - WINDOW_MARGIN
    return x1 / vdd >= 0.5 + WINDOW_MARGIN


def capture_timing(corner, clock_slew, input_ramp, leads, lags):
    """Both clock edges, their high times and the stop of a constraint or release deck

    An input ramp of width input_ramp begins D_SETTLE after the first edge,
    and the second edge's ramp begins D_QUIET after it ends and once the first
    pulse's fall has settled. A change leading the second edge by an offset in
    leads begins no earlier than the first change, a change back lagging it by
    an offset in lags begins PWL_GAP after the first change ends, and the deck
    runs until the last change and the capture have settled.
    """
    light = settling(corner)["light"]
    width = ramp(clock_slew)
    first = DECK_START + width / 2
    changed = first + D_SETTLE + input_ramp
    second = max(changed + D_QUIET, first + FIRST_HIGH + light) + width / 2
    for lead in leads:
        second = max(second, first + D_SETTLE + input_ramp / 2 + lead)
    for lag in lags:
        second = max(second, changed + PWL_GAP + input_ramp / 2 - lag)
    stop = second + 2 * light
    for lag in lags:
        stop = max(stop, second + lag + input_ramp / 2 + light)
    return [first, second], [FIRST_HIGH, light], stop


def constraint_deck(spice, cell, corner, clock_slew, data_slew, offsets, tag):
    """Push-out of every (search, offset) pair, from one transient at one grid point"""
    vdd = corner["vdd"]
    width = ramp(clock_slew)
    leads = [x for search, values in offsets.items() if search.startswith("setup") for x in values]
    lags = [x for search, values in offsets.items() if not search.startswith("setup") for x in values]
    edges, highs, stop = capture_timing(corner, clock_slew, ramp(data_slew), leads, lags)
    pulses = [(edge, edge + high) for edge, high in zip(edges, highs)]
    lines = [f"vclk clk 0 PWL({clock_pwl(vdd, pulses, clock_slew, stop)})"]

    # the first data change starts its ramp once the first capture is over
    settle = edges[0] + D_SETTLE + ramp(data_slew) / 2
    names = []
    optional = []
    check = cell.get("window_check", True)
    copies = [("reference_rise", 0, 1, "rise", None), ("reference_fall", 1, 0, "fall", None)]
    for search, values in offsets.items():
        first, after, edge = SEARCHES[search]
        for index, offset in enumerate(values):
            copies.append((f"{search}_{index}", first, after, edge, (search, offset)))
    for copy, (name, first, after, edge, point) in enumerate(copies):
        if point is None:
            changes = [(settle, after)]
        elif point[0].startswith("setup"):
            changes = [(edges[1] - point[1], after)]
        else:
            changes = [(settle, after), (edges[1] + point[1], first)]
        out = f"q{copy}"
        lines += [f"vd{copy} d{copy} 0 PWL({level_pwl(vdd, first, changes, data_slew, stop)})",
                  spice.flop(cell, copy, "clk", f"d{copy}", "vdd"),
                  f"c{copy} {out} 0 {LIGHT_LOAD:g}p",
                  delay_measure(f"t{copy}", vdd, edges[1] - width, out, edge),
                  f".meas tran pre{copy} find v({out}) at={edges[1] - width - 0.01:.5f}n",
                  f".meas tran end{copy} find v({out}) at={stop - 0.05:.5f}n"]
        names += [f"pre{copy}", f"end{copy}"]
        if check:
            lines.append(window_measure(f"w{copy}", vdd, edges[1] - width, f"x{copy}"))
            names.append(f"w{copy}")
        (optional if point else names).append(f"t{copy}")
    lines += [f"vdd vdd 0 {vdd:g}", tran("constraint", stop)]
    values = spice.run(tag, f"setup and hold, clock slew {clock_slew:g} ns,"
                       f" data slew {data_slew:g} ns", "\n".join(lines), names, optional)

    references = {}
    results = {search: [] for search in offsets}
    for copy, (name, first, after, edge, point) in enumerate(copies):
        start_level = 0 if edge == "rise" else 1
        if abs(values[f"pre{copy}"] / vdd - start_level) > LOW_FRACTION:
            raise CharacteriseError(f"{tag}: copy {name} did not start from Q={start_level}")
        delay = values[f"t{copy}"]
        good = delay is not None and abs(values[f"end{copy}"] / vdd - (1 - start_level)) \
            <= LOW_FRACTION and (not check or window_resolved(values[f"w{copy}"], vdd,
                                                              1 - start_level))
        if point is None:
            if not good:
                raise CharacteriseError(f"{tag}: the reference copy {name} did not capture")
            references[edge] = delay
        else:
            results[point[0]].append((point[1], delay if good else None))
    push_outs = {}
    for search, pairs in results.items():
        edge = SEARCHES[search][2]
        push_outs[search] = [(offset, None if delay is None else delay / references[edge] - 1)
                             for offset, delay in pairs]
    return push_outs, {edge: references[edge] * 1e9 for edge in references}


def search_point(spice, cell, corner, clock_slew, data_slew, seeds, tag, deck=constraint_deck,
                 names=SEARCHES):
    """The constraints at one grid point, every search stepping in the same run"""
    searches = {name: Search(f"{tag} {name}", seeds.get(name)) for name in names}
    history = []
    step = 0
    while not all(search.done() for search in searches.values()):
        offsets = {name: search.next_offsets() for name, search in searches.items()
                   if not search.done()}
        push_outs, references = deck(spice, cell, corner, clock_slew, data_slew, offsets,
                                     f"{tag}_step{step}")
        for name, pairs in push_outs.items():
            searches[name].add_step(pairs)
            history += [{"search": name, "offset": offset, "push_out": push_out, "step": step}
                        for offset, push_out in pairs]
        step += 1
    brackets = {name: search.bracket() for name, search in searches.items()}
    results = {name: search.result() for name, search in searches.items()}
    return results, history, references, brackets


def constraint_grid(spice, cell, corner, executor, deck=constraint_deck, names=SEARCHES,
                    prefix="constraint"):
    clock_slews = cell["constraint_clock_slews"]
    data_slews = cell["data_slews"]
    found = {}
    points = []
    # waves of grid points, each seeded from its neighbour in the wave before
    for wave in range(len(clock_slews) + len(data_slews) - 1):
        jobs = {}
        for i, clock_slew in enumerate(clock_slews):
            j = wave - i
            if not 0 <= j < len(data_slews):
                continue
            if (i, j) == (0, 0):
                seeds = {}
            else:
                seeds = found[(i - 1, j)] if i > 0 else found[(i, j - 1)]
            tag = f"{prefix}_{i}_{j}"
            jobs[(i, j)] = executor.submit(search_point, spice, cell, corner, clock_slew,
                                           data_slews[j], seeds, tag, deck, names)
        for (i, j), job in jobs.items():
            values, history, references, brackets = job.result()
            found[(i, j)] = values
            points.append({"clock_slew": clock_slews[i], "data_slew": data_slews[j],
                           "values": values, "brackets": brackets,
                           "references": references, "history": history})
    tables = {}
    for name in names:
        tables[name] = [[found[(i, j)][name] for i in range(len(clock_slews))]
                        for j in range(len(data_slews))]
    return tables, points


# enable setup and hold

def enable_deck(spice, cell, corner, clock_slew, enable_slew, offsets, tag):
    """Outcome of every (enable search, offset) pair, from one transient at one grid point

    Every copy stores its level at the first edge with EN high. D then goes to the
    other level and EN to its level before the change under test, which leads or
    lags the second edge. A keep copy passes with a push-out of zero.
    """
    vdd = corner["vdd"]
    width = ramp(clock_slew)
    enable_ramp = ramp(enable_slew)

    # a rise under test follows EN's fall to low, so its lead also holds that ramp
    leads = []
    lags = []
    for search, values in offsets.items():
        before = ENABLE_SEARCHES[search][0]
        if search.startswith("setup"):
            leads += [x + (0 if before else enable_ramp + PWL_GAP) for x in values]
        else:
            lags += values
    edges, highs, stop = capture_timing(corner, clock_slew, max(enable_ramp, ramp(PIN_SLEW)),
                                        leads, lags)
    pulses = [(edge, edge + high) for edge, high in zip(edges, highs)]
    check = cell.get("window_check", True)
    start = edges[1] - width

    # one D for each stored level, changing once the first capture is over
    settle = edges[0] + D_SETTLE
    lines = [f"vclk clk 0 PWL({clock_pwl(vdd, pulses, clock_slew, stop)})",
             f"vdd vdd 0 {vdd:g}"]
    for level in (0, 1):
        changes = [(settle + ramp(PIN_SLEW) / 2, 1 - level)]
        lines.append(f"vd{level} dq{level} 0 PWL({level_pwl(vdd, level, changes, PIN_SLEW, stop)})")

    # place each copy's EN; the references hold it high
    copies = [("reference_rise", 0, None), ("reference_fall", 1, None)]
    for search, values in offsets.items():
        for index, offset in enumerate(values):
            copies.append((f"{search}_{index}", ENABLE_SEARCHES[search][2], (search, offset)))
    names = []
    optional = []
    for copy, (name, stored, point) in enumerate(copies):
        out = f"q{copy}"
        if point is None:
            kind = "capture"
            lines.append(spice.flop(cell, copy, "clk", f"dq{stored}", "vdd"))
        else:
            before, after, _, kind = ENABLE_SEARCHES[point[0]]
            time = edges[1] - point[1] if point[0].startswith("setup") else edges[1] + point[1]
            changes = [(settle + enable_ramp / 2, before), (time, after)]
            lines += [f"ven{copy} en{copy} 0 PWL({level_pwl(vdd, 1, changes, enable_slew, stop)})",
                      spice.flop(cell, copy, "clk", f"dq{stored}", "vdd", enable=f"en{copy}")]
        lines += [f"c{copy} {out} 0 {LIGHT_LOAD:g}p",
                  f".meas tran pre{copy} find v({out}) at={start - 0.01:.5f}n",
                  f".meas tran end{copy} find v({out}) at={stop - 0.05:.5f}n"]
        names += [f"pre{copy}", f"end{copy}"]
        if kind == "capture":
            lines.append(delay_measure(f"t{copy}", vdd, start, out, "fall" if stored else "rise"))
            (optional if point else names).append(f"t{copy}")
        else:
            farthest = "min" if stored else "max"
            lines.append(f".meas tran far{copy} {farthest} v({out}) from={start:.5f}n"
                         f" to={stop - 0.05:.5f}n")
            names.append(f"far{copy}")
        if check:
            lines.append(window_measure(f"w{copy}", vdd, start, f"x{copy}"))
            names.append(f"w{copy}")
    lines.append(tran("constraint", stop))
    values = spice.run(tag, f"{cell['enable']} setup and hold, clock slew {clock_slew:g} ns,"
                       f" {cell['enable']} slew {enable_slew:g} ns", "\n".join(lines), names, optional)
    return judge_enable(values, copies, vdd, check, tag)


def judge_enable(values, copies, vdd, check, tag):
    references = {}
    results = {}
    for copy, (name, stored, point) in enumerate(copies):
        if abs(values[f"pre{copy}"] / vdd - stored) > LOW_FRACTION:
            raise CharacteriseError(f"{tag}: copy {name} did not store Q={stored} before the edge")
        kind = "capture" if point is None else ENABLE_SEARCHES[point[0]][3]
        if kind == "capture":
            # the other level captured, with X1 resolved as the window closes
            level = 1 - stored
            delay = values[f"t{copy}"]
            good = delay is not None and abs(values[f"end{copy}"] / vdd - level) <= LOW_FRACTION \
                and (not check or window_resolved(values[f"w{copy}"], vdd, level))
            if point is None:
                if not good:
                    raise CharacteriseError(f"{tag}: the reference copy {name} did not capture")
                references["rise" if level else "fall"] = delay
                continue
            results.setdefault(point[0], []).append((point[1], delay if good else None))
        else:
            # Q never leaves its level, and X1 resolves on the held side
            good = abs(values[f"far{copy}"] / vdd - stored) <= KEEP_EXCURSION and \
                (not check or window_resolved(values[f"w{copy}"], vdd, stored))
            results.setdefault(point[0], []).append((point[1], 0.0 if good else None))
    push_outs = {}
    for search, pairs in results.items():
        _, _, stored, kind = ENABLE_SEARCHES[search]
        if kind == "capture":
            reference = references["fall" if stored else "rise"]
            pairs = [(offset, None if delay is None else delay / reference - 1)
                     for offset, delay in pairs]
        push_outs[search] = pairs
    return push_outs, {edge: delay * 1e9 for edge, delay in references.items()}


def worst_tables(tables):
    """Each Liberty table of EN as the larger offset of its two stored levels"""
    worst = {}
    for name in ENABLE_TABLES:
        low, high = tables[f"{name}_0"], tables[f"{name}_1"]
        worst[name] = [[max(a, b) for a, b in zip(row_low, row_high)]
                       for row_low, row_high in zip(low, high)]
    return worst


# minimum pulse widths

def pulse_timing(corner, slew, widest):
    """Three clock edges and their spacing for pulses up to widest ns

    The phase beside a tried pulse is never short: it holds the ramp and the
    settling, and D's change D_SETTLE after the edge with D_QUIET after it, so
    D changes while the clock is high as before a wide pulse.
    """
    width = ramp(slew)
    other = max(width + settling(corner)["light"], D_SETTLE + D_QUIET)
    period = max(widest + other, D_SETTLE + ramp(PIN_SLEW) / 2 + D_QUIET + width / 2)
    first = DECK_START + width / 2
    return [first + period * k for k in range(3)], period


def pulse_deck(spice, cell, corner, slew, widths, tag):
    """Does the cell store a one and then a zero through pulses of each width?"""
    vdd = corner["vdd"]
    width = ramp(slew)
    copies = [("high", w) for w in widths["high"]] + [("low", w) for w in widths["low"]]
    edges, period = pulse_timing(corner, slew, max(w for _, w in copies))
    stop = edges[2] + period
    lines = [f"vdd vdd 0 {vdd:g}"]
    names = []
    for copy, (kind, w) in enumerate(copies):
        if kind == "high":
            pulses = [(edges[0], edges[0] + period / 2), (edges[1], edges[1] + w),
                      (edges[2], edges[2] + w)]
        else:
            pulses = [(edges[0], edges[1] - w), (edges[1], edges[2] - w),
                      (edges[2], edges[2] + period / 2)]
        changes = [(edges[0] + D_SETTLE, 1), (edges[1] + D_SETTLE, 0)]
        out = f"q{copy}"
        check_one = edges[2] - max(w, 0) - width - 0.02 if kind == "low" else edges[2] - width - 0.02
        lines += [f"vclk{copy} clk{copy} 0 PWL({clock_pwl(vdd, pulses, slew, stop)})",
                  f"vd{copy} d{copy} 0 PWL({level_pwl(vdd, 0, changes, PIN_SLEW, stop)})",
                  spice.flop(cell, copy, f"clk{copy}", f"d{copy}", "vdd"),
                  f"c{copy} {out} 0 {LIGHT_LOAD:g}p",
                  f".meas tran one{copy} find v({out}) at={check_one:.5f}n",
                  f".meas tran zero{copy} find v({out}) at={stop - 0.05:.5f}n"]
        names += [f"one{copy}", f"zero{copy}"]
    lines.append(tran("pulse", stop))
    values = spice.run(tag, f"pulse widths, clock slew {slew:g} ns", "\n".join(lines), names)
    stored = {"high": [], "low": []}
    for copy, (kind, w) in enumerate(copies):
        good = values[f"one{copy}"] / vdd >= HIGH_FRACTION and \
            values[f"zero{copy}"] / vdd <= LOW_FRACTION
        stored[kind].append((w, good))
    return stored


def narrowest_stored(trials, name, outcome="store"):
    """The narrowest width above which every tried width stored both levels, and the widest failure"""
    trials = sorted(trials)
    if not trials or not trials[-1][1]:
        raise CharacteriseError(f"{name}: even the widest pulse tried"
                                f" ({trials[-1][0] if trials else 'none'} ns) did not {outcome}")
    narrowest = trials[-1][0]
    widest_fail = None
    for w, good in reversed(trials):
        if not good:
            widest_fail = w
            break
        narrowest = w
    return narrowest, widest_fail


def pulse_widths(low, high, step):
    """Widths to try: a geometric scan first, then even steps inside the bracket"""
    if step == 0:
        ratio = (high / low) ** (1 / (PULSE_CANDIDATES - 1))
        return [low * ratio ** k for k in range(PULSE_CANDIDATES)]
    spacing = (high - low) / (PULSE_CANDIDATES + 1)
    return [low + spacing * (k + 1) for k in range(PULSE_CANDIDATES)]


def pulse_search(spice, cell, corner, slew, tag):
    trials = {"high": [], "low": []}
    bounds = {"high": PULSE_RANGE, "low": PULSE_RANGE}
    for step in range(PULSE_STEPS):
        widths = {kind: pulse_widths(low, high, step) for kind, (low, high) in bounds.items()}
        stored = pulse_deck(spice, cell, corner, slew, widths, f"{tag}_step{step}")
        for kind in trials:
            trials[kind] += stored[kind]
            narrowest, widest_fail = narrowest_stored(trials[kind], f"{tag} {kind}")
            bounds[kind] = (widest_fail if widest_fail is not None else 0.0, narrowest)
    return {kind: narrowest_stored(trials[kind], f"{tag} {kind}")[0] for kind in trials}, trials


# clear arc

def clear_timing(corner, slew):
    """Clock edge, 50% time of the clear, energy window, stop and clock high time of a clear deck"""
    settle = settling(corner)
    width = ramp(slew)
    edge = DECK_START + ramp(PIN_SLEW) / 2

    # The leakage sample waits until Q of the heaviest copy has settled after the
    # capture, since its charging current would be taken off as leakage.
    begin = edge - ramp(PIN_SLEW) / 2 + settle["clear_wait"] + LEAKAGE_SAMPLE
    clear = begin + width / 2

    # The window runs past the end of the ramp until the heaviest clear has settled.
    window = (begin, clear + width / 2 + settle["clear"])
    return edge, clear, window, window[1] + 0.1, settle["light"]


def clear_deck(spice, cell, corner, slew):
    """One clear slew, seven loads, with the clock low and with it high: store a one, then clear it"""
    vdd = corner["vdd"]
    width = ramp(slew)

    edge, clear, window, stop, high = clear_timing(corner, slew)
    start = clear - width

    # The clear is slower with the clock high, where X2 is pulled low only once X1
    # has risen (8 to 9% at the three corners), so each load runs in both states.
    clocks = {"clk": [(edge, edge + high)], "clkh": [(edge, stop + STIMULUS_TAIL / 2)]}
    lines = [f"v{name} {name} 0 PWL({clock_pwl(vdd, pulses, PIN_SLEW, stop)})"
             for name, pulses in clocks.items()]
    lines += [f"vd d 0 {vdd:g}", f"vrst rst 0 PWL({level_pwl(vdd, 1, [(clear, 0)], slew, stop)})"]
    names = []
    for k, (clock, load) in enumerate((clock, load) for clock in clocks for load in LOADS):
        out = f"q{k}"
        lines += [f"vdd{k} vdd{k} 0 {vdd:g}",
                  spice.flop(cell, k, clock, "d", f"vdd{k}", "rst"),
                  f"c{k} {out} 0 {load:g}p",
                  delay_measure(f"t{k}", vdd, start, out, "fall", "rst", "fall"),
                  slew_measure(f"s{k}", vdd, start, out, "fall"),
                  *window_measures(f"e{k}", f"vdd{k}", *window),
                  f".meas tran pre{k} find v({out}) at={start - 0.01:.5f}n",
                  f".meas tran end{k} find v({out}) at={window[1] - 0.01:.5f}n"]
        names += [f"t{k}", f"s{k}", f"q_e{k}", f"i_e{k}", f"pre{k}", f"end{k}"]
    lines.append(tran("delay", stop))

    values = spice.run(f"clear_{slew:g}", f"clear row, {cell['reset']} slew {slew:g} ns",
                       "\n".join(lines), names)
    return judge_clear(values, window, vdd, slew)


def judge_clear(values, window, vdd, slew):
    """Each load's clear from the slower of its clock-low and clock-high copies"""
    row = {"cell_fall": [], "fall_transition": [], "fall_energy": []}
    count = len(LOADS)
    for k in range(2 * count):
        load = LOADS[k % count]
        before, after = values[f"pre{k}"] / vdd, values[f"end{k}"] / vdd
        if abs(before - 1) > LOW_FRACTION or abs(after) > LOW_FRACTION:
            raise CharacteriseError(
                f"clear slew {slew:g} ns, load {load:g} pF, clock {'high' if k >= count else 'low'}:"
                f" Q went from {before:.3f} to {after:.3f} VDD on the clear, expected 1 to 0")
    for k in range(count):
        slower = max((k, k + count), key=lambda copy: values[f"t{copy}"])
        # Q falls, so the supply gave the load nothing to take off
        row["cell_fall"].append(values[f"t{slower}"] * 1e9)
        row["fall_transition"].append(values[f"s{slower}"] * 1e9)
        row["fall_energy"].append(window_energy(values, f"e{slower}", vdd, *window))
    return row


# recovery and removal

def reset_deck(spice, cell, corner, clock_slew, reset_slew, offsets, tag):
    """Recovery push-out and removal outcome of every (search, offset) pair, from one transient

    Every copy is held clear from the start with D low at the first edge, then
    D rises and the clear is released around the second edge. A removal copy
    passes with a push-out of zero when the edge's capture is blocked.
    """
    vdd = corner["vdd"]
    width = ramp(clock_slew)
    leads = list(offsets.get("recovery", []))
    lags = list(offsets.get("removal", []))
    edges, highs, stop = capture_timing(corner, clock_slew, max(ramp(reset_slew), ramp(PIN_SLEW)),
                                        leads, lags)
    start = edges[1] - width
    pulses = [(edge, edge + high) for edge, high in zip(edges, highs)]
    check = cell.get("window_check", True)
    settle = edges[0] + D_SETTLE + ramp(PIN_SLEW) / 2
    lines = [f"vclk clk 0 PWL({clock_pwl(vdd, pulses, clock_slew, stop)})",
             f"vd d 0 PWL({level_pwl(vdd, 0, [(settle, 1)], PIN_SLEW, stop)})",
             f"vdd vdd 0 {vdd:g}"]

    # place each copy's release
    copies = [("reference", edges[0] + D_SETTLE + ramp(reset_slew) / 2, None)]
    for search, values in offsets.items():
        for index, offset in enumerate(values):
            release = edges[1] - offset if search == "recovery" else edges[1] + offset
            copies.append((f"{search}_{index}", release, (search, offset)))
    names = []
    optional = []
    for copy, (name, release, point) in enumerate(copies):
        out = f"q{copy}"
        lines += [f"vrst{copy} rst{copy} 0 PWL({level_pwl(vdd, 0, [(release, 1)], reset_slew, stop)})",
                  spice.flop(cell, copy, "clk", "d", "vdd", f"rst{copy}"),
                  f"c{copy} {out} 0 {LIGHT_LOAD:g}p",
                  f".meas tran pre{copy} find v({out}) at={start - 0.01:.5f}n",
                  f".meas tran end{copy} find v({out}) at={stop - 0.05:.5f}n"]
        names += [f"pre{copy}", f"end{copy}"]
        if point is None or point[0] == "recovery":
            lines.append(delay_measure(f"t{copy}", vdd, start, out, "rise"))
            (optional if point else names).append(f"t{copy}")
            if check:
                lines.append(window_measure(f"w{copy}", vdd, start, f"x{copy}"))
                names.append(f"w{copy}")
        else:
            lines.append(f".meas tran peak{copy} max v({out}) from={start:.5f}n"
                         f" to={stop - 0.05:.5f}n")
            names.append(f"peak{copy}")
            if check:
                lines.append(f".meas tran x1end{copy} find v(x{copy}.{WINDOW_NODE})"
                             f" at={stop - 0.05:.5f}n")
                names.append(f"x1end{copy}")
    lines.append(tran("constraint", stop))
    values = spice.run(tag, f"recovery and removal, clock slew {clock_slew:g} ns,"
                       f" {cell['reset']} slew {reset_slew:g} ns", "\n".join(lines), names,
                       optional)
    return judge_reset(values, copies, vdd, check, tag)


def judge_reset(values, copies, vdd, check, tag):
    reference = None
    results = {}
    for copy, (name, _, point) in enumerate(copies):
        if values[f"pre{copy}"] / vdd > LOW_FRACTION:
            raise CharacteriseError(f"{tag}: copy {name} was not held at Q=0 before the edge")
        end = values[f"end{copy}"] / vdd
        if point is None or point[0] == "recovery":
            # a capture of a one, with X1 resolved as the window closes
            delay = values[f"t{copy}"]
            good = delay is not None and end >= 1 - LOW_FRACTION and \
                (not check or window_resolved(values[f"w{copy}"], vdd, 1))
            if point is None:
                if not good:
                    raise CharacteriseError(f"{tag}: the reference copy did not capture a one")
                reference = delay
                continue
            results.setdefault(point[0], []).append((point[1], delay if good else None))
        else:
            # Q never leaves low, and X1 settles high once the clear lets go
            blocked = values[f"peak{copy}"] / vdd <= LOW_FRACTION and end <= LOW_FRACTION and \
                (not check or window_resolved(values[f"x1end{copy}"], vdd, 0))
            results.setdefault(point[0], []).append((point[1], 0.0 if blocked else None))
    push_outs = {}
    for search, pairs in results.items():
        if search == "recovery":
            pairs = [(offset, None if delay is None else delay / reference - 1)
                     for offset, delay in pairs]
        push_outs[search] = pairs
    return push_outs, {"rise": reference * 1e9}


def check_release(tables, reset_slews, clock_slews):
    """A release cannot both let an edge capture and block it, so recovery and removal add to zero or more"""
    for j, reset_slew in enumerate(reset_slews):
        for i, clock_slew in enumerate(clock_slews):
            recovery = tables["recovery"][j][i]
            removal = tables["removal"][j][i]
            if recovery + removal < -STOP_WIDTH:
                raise CharacteriseError(
                    f"reset slew {reset_slew:g} ns, clock slew {clock_slew:g} ns: recovery"
                    f" {recovery * 1e3:.1f} ps and removal {removal * 1e3:.1f} ps overlap")


# clear pulse width

def reset_pulse_deck(spice, cell, corner, slews, widths, tag):
    """Does a low pulse of each width on the clear take a stored one away, at each slew?"""
    vdd = corner["vdd"]
    light = settling(corner)["light"]
    check = cell.get("window_check", True)
    copies = [(j, slew, w) for j, slew in enumerate(slews) for w in widths[j]]

    # store a one, and let the capture and the clock's fall settle before any clear ramp
    edge = DECK_START + ramp(PIN_SLEW) / 2
    clock = [(edge, edge + light)]
    clear = edge + 2 * light + max(ramp(slew) for slew in slews) / 2
    stop = clear + max(w + ramp(slew) / 2 for _, slew, w in copies) + light
    lines = [f"vclk clk 0 PWL({clock_pwl(vdd, clock, PIN_SLEW, stop)})",
             f"vd d 0 {vdd:g}", f"vdd vdd 0 {vdd:g}"]
    names = []
    for copy, (_, slew, w) in enumerate(copies):
        out = f"q{copy}"
        lines += [f"vrst{copy} rst{copy} 0 PWL({low_pulse_pwl(vdd, [(clear, clear + w)], slew, stop)})",
                  spice.flop(cell, copy, "clk", "d", "vdd", f"rst{copy}"),
                  f"c{copy} {out} 0 {LIGHT_LOAD:g}p",
                  f".meas tran one{copy} find v({out}) at={clear - ramp(slew) / 2 - 0.02:.5f}n",
                  f".meas tran zero{copy} find v({out}) at={stop - 0.05:.5f}n"]
        names += [f"one{copy}", f"zero{copy}"]
        if check:
            lines.append(f".meas tran x1end{copy} find v(x{copy}.{WINDOW_NODE})"
                         f" at={stop - 0.05:.5f}n")
            names.append(f"x1end{copy}")
    lines.append(tran("pulse", stop))
    values = spice.run(tag, f"{cell['reset']} low pulse widths", "\n".join(lines), names)
    return judge_reset_pulses(values, copies, len(slews), vdd, check, tag)


def judge_reset_pulses(values, copies, count, vdd, check, tag):
    cleared = [[] for _ in range(count)]
    for copy, (j, slew, w) in enumerate(copies):
        if values[f"one{copy}"] / vdd < HIGH_FRACTION:
            raise CharacteriseError(f"{tag}: copy {copy} (slew {slew:g} ns, {w:.4f} ns) did not"
                                    f" hold a one before the pulse")
        good = values[f"zero{copy}"] / vdd <= LOW_FRACTION and \
            (not check or window_resolved(values[f"x1end{copy}"], vdd, 0))
        cleared[j].append((w, good))
    return cleared


def reset_pulse_search(spice, cell, corner, slews, tag="reset_pulse"):
    """Narrowest clearing pulse at every slew, all slews stepping in the same run"""
    trials = [[] for _ in slews]
    # the widest trial covers the whole ramp as well as the clock's widest pulse
    bounds = [(PULSE_RANGE[0], PULSE_RANGE[1] + ramp(slew)) for slew in slews]
    for step in range(PULSE_STEPS):
        widths = [pulse_widths(low, high, step) for low, high in bounds]
        cleared = reset_pulse_deck(spice, cell, corner, slews, widths, f"{tag}_step{step}")
        for j, slew in enumerate(slews):
            trials[j] += cleared[j]
            narrowest, widest_fail = narrowest_stored(trials[j], f"{tag} slew {slew:g}", "clear")
            bounds[j] = (widest_fail if widest_fail is not None else 0.0, narrowest)
    widths = [narrowest_stored(trials[j], f"{tag} slew {slew:g}", "clear")[0]
              for j, slew in enumerate(slews)]
    return widths, trials


# whole cell

def characterise(cell_name, corner_name, netlist=None, out=None, jobs=None, ngspice="ngspice",
                 function=None, work=None):
    """Every figure of one cell at one corner; ngspice works under work/CELL, and the
    result is also written to out when it is given"""
    corner = load_corner(corner_name)
    cell = load_cell(cell_name, function)
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{cell_name}.spice")
    work = Path(work or ROOT / "build" / "char" / corner_name)
    spice = Ngspice(work / cell_name, corner, netlist, cell_name, ngspice)
    jobs = jobs or os.cpu_count() or 1
    reset = cell["reset"]
    enable = cell["enable"]
    extras = [f"clear {reset}"] if reset else []
    if enable:
        extras.append(f"enable {enable}")
    if not cell["window_check"]:
        extras.append(f"no {WINDOW_NODE} window check")
    print(f"ilseq characterise: {cell_name} at {corner_name} on {jobs} workers"
          + "".join(f", {extra}" for extra in extras))

    # The reset and enable grids wait on their own threads, outside the pool, so that
    # a pool of one worker cannot hold a grid while the grid waits for that worker.
    # The enable grid is the longest chain of runs, so it is started first.
    with ThreadPoolExecutor(max_workers=jobs) as executor, \
            ThreadPoolExecutor(max_workers=2) as coordinator:
        if enable:
            enable_job = coordinator.submit(constraint_grid, spice, cell, corner, executor,
                                            enable_deck, ENABLE_SEARCHES, "enable")
        delay_jobs = [executor.submit(delay_deck, spice, cell, corner, slew)
                      for slew in cell["clock_slews"]]
        pins_job = executor.submit(pins_deck, spice, cell, corner)
        leakage_job = executor.submit(leakage_deck, spice, cell, corner)
        pulse_jobs = [executor.submit(pulse_search, spice, cell, corner, slew, f"pulse_{i}")
                      for i, slew in enumerate(cell["constraint_clock_slews"])]
        if reset:
            reset_job = coordinator.submit(constraint_grid, spice, cell, corner, executor,
                                           reset_deck, RESET_SEARCHES, "reset")
            clear_jobs = [executor.submit(clear_deck, spice, cell, corner, slew)
                          for slew in cell["reset_slews"]]
            reset_pulse_job = executor.submit(reset_pulse_search, spice, cell, corner,
                                              cell["data_slews"])
        constraints, constraint_points = constraint_grid(spice, cell, corner, executor)
        rows = [job.result() for job in delay_jobs]
        pins = pins_job.result()
        leakage = leakage_job.result()
        pulses = [job.result() for job in pulse_jobs]
        if reset:
            release, release_points = reset_job.result()
            check_release(release, cell["data_slews"], cell["constraint_clock_slews"])
            clears = [job.result() for job in clear_jobs]
            reset_pulses, reset_trials = reset_pulse_job.result()
        if enable:
            enable_tables, enable_points = enable_job.result()

    result = {
        "cell": cell_name, "corner": corner,
        "netlist": str(netlist.resolve().relative_to(ROOT)) if netlist.resolve().is_relative_to(ROOT)
        else str(netlist),
        "pins": {"clock": cell["clock"], "data": cell["data"], "output": cell["output"]},
        "loads": LOADS, "clock_slews": cell["clock_slews"],
        "constraint_clock_slews": cell["constraint_clock_slews"],
        "data_slews": cell["data_slews"], "light_load": LIGHT_LOAD,
        "push_out": PUSH_OUT, "runs": spice.count,
        "delay": {key: [row[key] for row in rows] for key in rows[0]},
        "capacitance": {"slew": pins["slew"], "clock": pins["clock"], "data": pins["data"]},
        "data_energy": pins["data_energy"],
        "leakage": leakage,
        "constraints": constraints, "constraint_points": constraint_points,
        "min_pulse_width": {"high": [p[0]["high"] for p in pulses],
                            "low": [p[0]["low"] for p in pulses],
                            "trials": [p[1] for p in pulses]},
    }
    if reset:
        # the clear arc runs to RESET_B's max_transition, so no tool extrapolates it
        result["pins"]["reset"] = reset
        result["reset"] = {
            "slews": cell["reset_slews"],
            "clear": {key: [row[key] for row in clears] for key in clears[0]},
            "recovery": release["recovery"], "removal": release["removal"],
            "points": release_points,
            "min_pulse_width": reset_pulses, "pulse_trials": reset_trials,
            "capacitance": pins["reset"],
        }
    if enable:
        # EN's tables run over the data slews, up to its max_transition
        result["pins"]["enable"] = enable
        result["enable"] = dict(worst_tables(enable_tables), stored=enable_tables,
                                points=enable_points, capacitance=pins["enable"],
                                energy=pins["enable_energy"])
    result["measured"] = dict(sorted(spice.measured.items()))
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"ilseq characterise: {cell_name} at {corner_name}, {spice.count} ngspice runs")
    return result
