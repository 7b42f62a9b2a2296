"""Checks of a routed block"""

import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from ilseq import ROOT

CONFIG = ROOT / "flow" / "central_block" / "config.mk"
WORK = ROOT / "build" / "block"
RESULTS = WORK / "results" / "ihp-sg13g2" / "central_block" / "base"
KIT_PREFIX = "sg13g2_"
VERILOG_WORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                 "supply0", "supply1", "tri"}
SUMMARY = re.compile(r"^instances (\d+) without a Liberty cell (\d+)$")


class BlockError(ValueError):
    """A check of the block that cannot run or cannot read its input."""


# Liberty files of the flow

def flow_home():
    """The OpenROAD flow scripts' flow folder, from the environment"""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME ({home or 'not set'}) is not the OpenROAD flow scripts' flow folder")
    return Path(home)


def lib_files(config=CONFIG, flow=None, work=WORK):
    """LIB_FILES as the flow's own `make print-LIB_FILES` gives them"""
    flow = flow or flow_home()
    config = Path(config)
    if not config.is_file():
        raise BlockError(f"flow configuration {config} not found")
    command = ["make", "-s", "-C", str(flow), f"DESIGN_CONFIG={config.resolve()}",
               f"WORK_HOME={Path(work).resolve()}", "print-LIB_FILES"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"cannot run make: {error}") from None
    if result.returncode != 0:
        raise BlockError(f"make print-LIB_FILES exited with {result.returncode}: "
                         f"{result.stderr.strip()[-300:]}")
    return parse_lib_files(result.stdout)


def parse_lib_files(text):
    lines = [line for line in text.splitlines() if line.startswith("LIB_FILES:")]
    if len(lines) != 1:
        raise BlockError(f"make print-LIB_FILES printed {len(lines)} LIB_FILES lines")
    files = lines[0].split(":", 1)[1].split()
    if not files:
        raise BlockError("LIB_FILES is empty")
    return files


def missing_liberty(files, wanted):
    """Wanted Liberty files (by name) that LIB_FILES lacks"""
    names = {Path(path).name for path in files}
    return sorted(Path(path).name for path in wanted if Path(path).name not in names)


# cells of the netlist

def instantiated(netlist):
    """Count of instances of each cell in a flat Verilog netlist"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BlockError(f"netlist {netlist} not found")
    counts = Counter()
    modules = 0
    for line in netlist.read_text().splitlines():
        match = re.match(r"\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(", line)
        words = line.split()
        if words and words[0] == "module":
            modules += 1
        if match and match.group(1) not in VERILOG_WORDS:
            counts[match.group(1)] += 1
    if modules != 1:
        raise BlockError(f"{netlist}: {modules} modules, expected one flat module")
    if not counts:
        raise BlockError(f"{netlist}: no instance found")
    return counts


def foreign_cells(counts, library_prefix="ilseq_"):
    """Cells that are neither the library's nor the kit's"""
    return sorted(cell for cell in counts
                  if not cell.startswith(library_prefix) and not cell.startswith(KIT_PREFIX))


# Liberty cells of every instance

def sta_script(netlist, libs, top):
    lines = [f"read_liberty {Path(lib).resolve()}" for lib in libs]
    lines += [
        f"read_verilog {Path(netlist).resolve()}",
        f"link_design {top}",
        "set missing 0",
        "foreach cell [get_cells *] {",
        "    set ref [get_property $cell ref_name]",
        "    if {[llength [get_lib_cells -quiet */$ref]] == 0} {",
        '        puts "no Liberty cell: [get_full_name $cell] ($ref)"',
        "        incr missing",
        "    }",
        "}",
        'puts "instances [llength [get_cells *]] without a Liberty cell $missing"',
        "exit",
    ]
    return "\n".join(lines) + "\n"


def unlinked(netlist, libs, top, folder, sta="sta"):
    """Instances that OpenSTA finds no Liberty cell for, as (name, cell)"""
    if not Path(netlist).is_file():
        raise BlockError(f"netlist {netlist} not found")
    for lib in libs:
        if not Path(lib).is_file():
            raise BlockError(f"Liberty {lib} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "link.tcl"
    script.write_text(sta_script(netlist, libs, top))
    try:
        result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True,
                                text=True, cwd=folder)
    except OSError as error:
        raise BlockError(f"cannot run {sta}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{sta} exited with {result.returncode}, see {folder / 'sta.log'}")
    return parse_unlinked(output)


def parse_unlinked(output):
    missing = []
    summary = None
    for line in output.splitlines():
        found = re.match(r"^no Liberty cell: (\S+) \((\S+)\)$", line)
        if found:
            missing.append((found.group(1), found.group(2)))
        match = SUMMARY.match(line.strip())
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
    if summary is None:
        raise BlockError("OpenSTA printed no summary of the linked instances")
    if summary[0] == 0:
        raise BlockError("OpenSTA linked no instance")
    if summary[1] != len(missing):
        raise BlockError(f"OpenSTA counted {summary[1]} instances without a Liberty cell"
                         f" and listed {len(missing)}")
    return missing
