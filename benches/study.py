"""Study corners, netlist reader and deck header of the benches"""

import csv
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ilseq.characterise import CharacteriseError  # noqa: E402
from ilseq.characterise import spiceinit as kit_spiceinit  # noqa: E402


class BenchError(ValueError):
    pass


# corners

class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPERATURES = (-40, 125)


def corner_name(process, vdd, temp):
    return f"{process}_{vdd:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")


def make_corner(process, vdd, temp):
    return Corner(corner_name(process, vdd, temp), process, vdd, temp)


# every process at both supplies and both temperatures, then tt where the typical Liberty is taken
STUDY_CORNERS = [make_corner(process, vdd, temp)
                 for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES] \
    + [make_corner("tt", 1.2, 25)]


def study_corner(process, vdd, temp):
    """The study corner at a process, supply and temperature"""
    for corner in STUDY_CORNERS:
        if corner.process == process and abs(corner.vdd - vdd) < 1e-9 and corner.temp == temp:
            return corner
    raise BenchError(f"no study corner {process} at {vdd:g} V and {temp:g} C")


# The study processes that each Liberty corner's process stands for under signoff,
# which starts a no_corners bench once for each Liberty corner.
LIBERTY_PROCESSES = {"tt": ("tt",), "ss": ("ss", "sf"), "ff": ("ff", "fs")}
SIGNOFF_NAMES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")


def under_signoff(environment):
    return any(environment.get(name) for name in SIGNOFF_NAMES)


def started_processes(environment):
    """The study processes of this start: those of signoff's corner, or every one run standalone"""
    if not under_signoff(environment):
        return PROCESSES
    process = environment.get("SIGNOFF_PROCESS")
    if not process:
        raise BenchError("SIGNOFF_PROCESS is not set, so the bench cannot tell which study corners"
                         " this start of signoff covers")
    if process not in LIBERTY_PROCESSES:
        raise BenchError(f"SIGNOFF_PROCESS {process!r} is not the process of a Liberty corner"
                         f" ({', '.join(LIBERTY_PROCESSES)})")
    return LIBERTY_PROCESSES[process]


def of_processes(corners, processes):
    return [corner for corner in corners if corner.process in processes]


# netlists

# the cells the benches run, with their ports; RESET_B and EN are tied high inside
# the cell's .subckt unless the bench drives them, so that every cell captures D
CELL_PORTS = {
    "ilseq_dfq_1": ["Q", "CLK", "D", "VDD", "VSS"],
    "ilseq_dfrq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "ilseq_edfq_1": ["Q", "CLK", "D", "EN", "VDD", "VSS"],
}
TIED_HIGH = ("RESET_B", "EN")
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


class Cell(NamedTuple):
    name: str
    ports: list
    text: str
    path: Path


def cell_lines(path, what="netlist", cell=None):
    """The text of a netlist, its one cell's name and ports, and each line inside the .subckt
    as (number, words, line); with cell None the cell must be one that CELL_PORTS knows"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} not found")
    text = path.read_text()
    inner = []
    found = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if cell is None and (len(words) < 2 or words[2:] != CELL_PORTS.get(words[1])):
                known = "; ".join(f"{name} {' '.join(ports)}" for name, ports in CELL_PORTS.items())
                raise BenchError(f"{path}:{number}: expected .subckt of one of: {known}")
            if cell is not None and (len(words) < 3 or words[1] != cell):
                raise BenchError(f"{path}:{number}: expected .subckt {cell}")
            found.append((words[1], words[2:]))
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            inner.append((number, words, line))
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} .subckt lines, expected one")
    name, ports = found[0]
    return text, name, ports, inner


def tie_high(text):
    """The netlist with each RESET_B or EN port tied to VDD inside the cell and left off its .subckt line"""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            tied = [word for word in words[2:] if word in TIED_HIGH]
            lines.append(" ".join(word for word in words if word not in TIED_HIGH))
            lines += [f"vtie_{word.lower()} {word} VDD 0" for word in tied]
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_netlist(path, cell=None, tie=True):
    """The cell of a schematic or an extracted netlist, by any device names; with tie its
    RESET_B or EN is held high inside and left off its ports"""
    path = Path(path)
    text, name, ports, inner = cell_lines(path, "netlist", cell)
    devices = 0
    for number, words, line in inner:
        kind = words[0][0].upper()
        if kind == "X":
            if len(words) < 6 or words[5] not in MODELS.values():
                raise BenchError(f"{path}:{number}: unparsed device line")
            devices += 1
        elif kind not in "CR" or len(words) != 4:
            raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if not devices:
        raise BenchError(f"{path}: no .subckt {name} with devices")
    if tie:
        return Cell(name, [port for port in ports if port not in TIED_HIGH], tie_high(text), path)
    return Cell(name, list(ports), text, path)


def with_text(cell, text):
    """The same cell with another netlist text, as a study variant of its devices"""
    return cell._replace(text=text)


# decks

# Every deck ties VSS to node 0, because a 0 V source on VSS once stopped a run at its last step.
def header(title, corner, cells, models=None):
    """Title, models, supply, temperature and the cells of a deck; models is a header file of
    signoff's (models, seed, temperature and vdd) that takes the place of the kit's model lines,
    and a deck that has its own title line takes title None"""
    cells = list(cells)
    lines = [] if title is None else [f"{' and '.join(cell.name for cell in cells)} {title}, {corner.name}"]
    if models:
        models = Path(models)
        if not models.is_file():
            raise BenchError(f"header {models} not found")
        lines.append(f".include {models.resolve()}")
    else:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        lines += [f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner.process}",
                  f".param vdd={corner.vdd}",
                  f".temp {corner.temp}"]
    lines += [cell.text.strip() for cell in cells]
    return "\n".join(lines + [""])


# ngspice

def workers():
    """Ngspice runs at once: the cores this process may use"""
    return max(1, min(os.cpu_count() or 1, len(os.sched_getaffinity(0))))


# Threads of a bench may wait on each other's decks, so the cap on ngspice runs at
# once is this lock's count and not the size of any one pool.
RUNS = threading.BoundedSemaphore(workers())


def map_runs(function, items):
    """function over items side by side, one ngspice run a core, results in order"""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(max_workers=min(workers(), len(items))) as pool:
        return list(pool.map(function, items))


def spiceinit():
    """The characteriser's reader of the kit's .spiceinit, with its errors as the benches'"""
    try:
        return kit_spiceinit()
    except CharacteriseError as error:
        raise BenchError(str(error)) from None


def run_deck(folder, deck, names, ngspice="ngspice", optional=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with RUNS:
            result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{folder}: cannot run {ngspice}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    return parse_measures(output, names, folder, optional)


def parse_measures(output, names, where="ngspice output", optional=()):
    # a failed measurement of an optional name is an error line and leaves the name out
    for line in output.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            failed = re.match(r"\s*error:\s*measure\s+(\w+)\b", line, re.IGNORECASE)
            if failed and failed.group(1).lower() in optional:
                continue
            raise BenchError(f"{where}: ngspice error: {line.strip()}")
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in list(names) + list(optional):
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{where}: unparsed value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: measurement {', '.join(missing)} missing from ngspice output")
    return values


# sign-off output

SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"
RUN_FIRST = "run `signoff run signoff/central.toml` first"


def raw_path(folder, bench):
    return Path(folder) / f"{bench}_raw.json"


def write_raw(folder, bench, values):
    """Raw values of one start as JSON in signoff's folder of the start, for the tests"""
    path = raw_path(folder, bench)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    return path


def read_raw(bench, corner, signoff_run=SIGNOFF_RUN, name=None):
    """Raw values that a bench wrote under signoff at one Liberty corner"""
    folder = Path(signoff_run) / "spec" / bench / corner
    path = raw_path(folder, name or bench)
    if not path.is_file():
        raise BenchError(f"{path} not found: {RUN_FIRST}")
    try:
        values = json.loads(path.read_text())
    except ValueError as error:
        raise BenchError(f"{path} is garbled ({error}): {RUN_FIRST}") from None
    if not isinstance(values, dict) or not values:
        raise BenchError(f"{path} holds no values: {RUN_FIRST}")
    return values


def read_values(signoff_run=SIGNOFF_RUN):
    """Each spec row's value at each corner from signoff's spec/values.csv, by (row, corner)"""
    path = Path(signoff_run) / "spec" / "values.csv"
    if not path.is_file():
        raise BenchError(f"{path} not found: {RUN_FIRST}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BenchError(f"{path} has no row, where and value columns: {RUN_FIRST}")
        for number, record in enumerate(reader, 2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}:{number}: unparsed value {record.get('value')!r}:"
                                 f" {RUN_FIRST}") from None
    if not values:
        raise BenchError(f"{path} holds no values: {RUN_FIRST}")
    return values
