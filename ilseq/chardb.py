"""Characterisation database"""

import ast
import hashlib
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

from ilseq import ROOT
from ilseq.liberty import display_path

DATABASE = ROOT / "char"
WORK = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ROOT / "cells"
CORNERS = ROOT / "tech" / "corners.toml"
KIT_FUNCTIONS = ROOT / "tech" / "kit_cells"
CHARACTERISER = ROOT / "ilseq" / "characterise.py"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
KIT = "ihp-sg13g2"

# inputs of the key, in the order that the check reports them
INPUTS = {
    "netlist": "extracted netlist",
    "characteriser": "characteriser source",
    "corners": "corner table",
    "function": "function table",
    "models": "device models",
    "simulator": "ngspice version",
}

SIGNIFICANT = 4
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)


class DatabaseError(ValueError):
    pass


def digest(data):
    return hashlib.sha256(data if isinstance(data, bytes) else data.encode()).hexdigest()


def read_bytes(path, what):
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise DatabaseError(f"{path}: {what} is missing") from None


# extracted netlist in a fixed form

def rounded(word):
    """A SPICE number to four significant digits in base units; any other word unchanged"""
    key, sign, value = "", "", word
    if "=" in word:
        key, _, value = word.partition("=")
        sign = "="
    match = NUMBER.fullmatch(value)
    if not match:
        return word
    number = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return f"{key}{sign}{number:.{SIGNIFICANT}g}"


def netlist_form(text):
    """Comments dropped, continuations joined, device and capacitor lines sorted with their
    names dropped and numbers rounded, so that two extractions of one layout read alike"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    form = []
    elements = []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "XCMR":
            words = [rounded(word) for word in words[1:]]
            if kind == "C" and len(words) == 3:
                words[:2] = sorted(words[:2])
            elements.append(" ".join([kind] + words))
        else:
            if words[0].lower() == ".ends":
                form += sorted(elements)
                elements = []
            form.append(" ".join(rounded(word) for word in words))
    form += sorted(elements)
    return "\n".join(form) + "\n"


def netlist_key(path):
    text = read_bytes(path, "extracted netlist").decode(errors="replace")
    if not re.search(r"^\s*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise DatabaseError(f"{path}: no .subckt line; not an extracted netlist")
    return digest(netlist_form(text))


# characteriser and what it imports from the package

def package_imports(path):
    try:
        tree = ast.parse(read_bytes(path, "source").decode(), str(path))
    except SyntaxError as error:
        raise DatabaseError(f"{path}: not valid Python ({error.msg}, line {error.lineno})") \
            from None
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            names = [node.module]
        elif isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        else:
            continue
        for name in names:
            if name == "ilseq" or name.startswith("ilseq."):
                modules.add(name)
    paths = set()
    for name in modules:
        parts = name.split(".")
        module = ROOT.joinpath(*parts).with_suffix(".py")
        package = ROOT.joinpath(*parts, "__init__.py")
        paths.add(module if module.is_file() else package)
    return paths


def characteriser_files(start):
    seen = set()
    todo = [Path(start)]
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        todo += sorted(package_imports(path) - seen)
    return sorted(seen)


def files_key(paths, what, base=ROOT):
    """One digest of the files, each named relative to base so that the key does not
    follow where the project or the kit is installed"""
    whole = hashlib.sha256()
    for path in paths:
        path = Path(path)
        name = path.relative_to(base) if path.is_relative_to(base) else Path(path.name)
        whole.update(str(name).encode() + b"\0")
        whole.update(digest(read_bytes(path, what)).encode())
    return whole.hexdigest()


# corner, function, models and simulator

def corner_entry(name, path=None):
    """One corner's table of tech/corners.toml"""
    path = path or CORNERS
    try:
        table = tomllib.loads(read_bytes(path, "corner table").decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatabaseError(f"{path}: not valid TOML ({error})") from None
    if name not in table or "process" not in table[name]:
        raise DatabaseError(f"{path}: no corner {name} with a process")
    return table[name]


def function_path(cell):
    own = CELLS / cell / "function.toml"
    if own.is_file():
        return own
    kit = KIT_FUNCTIONS / f"{cell}.toml"
    if kit.is_file():
        return kit
    raise DatabaseError(f"{cell}: no function table ({own} or {kit})")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatabaseError("PDK_ROOT is not set")
    return Path(root)


def library_section(path, section):
    """The text of one .lib section of a model file"""
    text = read_bytes(path, "model file").decode(errors="replace")
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise DatabaseError(f"{path}: no section {section}")
    return match.group(1)


def included(folder, text):
    names = re.findall(r"^\s*\.inc(?:lude)?\s+['\"]?([^\s'\"]+)", text,
                       re.IGNORECASE | re.MULTILINE)
    return [folder / name for name in names]


def model_files(process, root=None):
    """The .spiceinit, the OSDI files that it loads, and the model files of one process
    section with everything they include"""
    root = Path(root or pdk_root())
    kit = root / MODELS
    spiceinit = kit / ".spiceinit"
    init_text = read_bytes(spiceinit, "the kit's .spiceinit").decode(errors="replace")
    files = [spiceinit]
    for name in re.findall(r"^\s*osdi\s+['\"]?([^\s'\"]+)", init_text, re.MULTILINE):
        name = name.replace("$PDK_ROOT", str(root)).replace("$PDK", KIT)
        files.append(Path(name))
    # ngspice reads only the process's section of the corner file, so only it counts
    corner_lib = kit / "models" / "cornerMOSlv.lib"
    section = library_section(corner_lib, f"mos_{process}")
    todo = included(corner_lib.parent, section)
    models = []
    while todo:
        path = todo.pop(0)
        if path in models:
            continue
        models.append(path)
        todo += included(path.parent, read_bytes(path, "model file").decode(errors="replace"))
    return files + models, section


def models_key(process, root=None):
    root = Path(root or pdk_root())
    files, section = model_files(process, root)
    return digest(files_key(files, "model file", root) + digest(section))


def simulator_line(ngspice="ngspice"):
    """ngspice's first version line that names it (the very first line is a row of stars)"""
    try:
        result = subprocess.run([ngspice, "--version"], capture_output=True, text=True)
    except OSError as error:
        raise DatabaseError(f"cannot run {ngspice}: {error}") from None
    for line in result.stdout.splitlines():
        if "ngspice" in line.lower():
            return line.strip(" *")
    raise DatabaseError(f"{ngspice} --version names no ngspice version")


# keys

def present_key(cell, corner, netlist=None, ngspice="ngspice", simulator=None):
    netlist = Path(netlist or EXTRACTED / f"{cell}.spice")
    entry = corner_entry(corner)
    return {
        "netlist": netlist_key(netlist),
        "characteriser": files_key(characteriser_files(CHARACTERISER), "characteriser source"),
        "corners": digest(json.dumps(entry, sort_keys=True)),
        "function": digest(read_bytes(function_path(cell), "function table")),
        "models": models_key(entry["process"]),
        "simulator": digest(simulator or simulator_line(ngspice)),
    }


def database_path(cell, corner, folder=None):
    return Path(folder or DATABASE) / corner / f"{cell}.json"


def load(path):
    """A database entry, with its key checked for form"""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatabaseError(f"{path}: no characterisation database") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatabaseError(f"{path}: garbled database, not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatabaseError(f"{path}: garbled database, not a JSON object")
    key = data.get("key")
    if not isinstance(key, dict):
        raise DatabaseError(f"{path}: garbled database, no key table")
    for name in INPUTS:
        if not re.fullmatch(r"[0-9a-f]{64}", str(key.get(name, ""))):
            raise DatabaseError(f"{path}: garbled key, {name} is not a sha256")
    extra = sorted(set(key) - set(INPUTS))
    if extra:
        raise DatabaseError(f"{path}: garbled key, unknown input {', '.join(extra)}")
    return data


def changed(stored, present):
    return [name for name in INPUTS if stored[name] != present[name]]


def status(cell, corner, folder=None, present=None):
    """unchanged, or stale with the reason; a garbled database raises"""
    path = database_path(cell, corner, folder or DATABASE)
    if not path.is_file():
        return "stale", f"{cell} at {corner} is stale: no database {display_path(path)}"
    stored = load(path)["key"]
    present = present or present_key(cell, corner)
    differences = changed(stored, present)
    if differences:
        names = ", ".join(INPUTS[name] for name in differences)
        return "stale", f"{cell} at {corner} is stale: {names} changed"
    return "unchanged", f"{cell} at {corner} unchanged"


GENERATED = "written by make characterise (ilseq/chardb.py); do not edit"


def write(data, key, path):
    """The entry as JSON whose first line names its generator"""
    entry = {"generated": GENERATED, "key": key}
    entry.update(data)
    text = json.dumps(entry, indent=1)
    text = "{" + text[1:].lstrip()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return path


# configuration's cells and corners

def configuration(name):
    path = ROOT / "signoff" / f"{name}.toml"
    try:
        table = tomllib.loads(read_bytes(path, "sign-off configuration").decode())
    except tomllib.TOMLDecodeError as error:
        raise DatabaseError(f"{path}: not valid TOML ({error})") from None
    cells = table.get("library", {}).get("cells")
    corners = [corner.get("name") for corner in table.get("corner", [])]
    if not cells or not corners or not all(corners):
        raise DatabaseError(f"{path}: needs [library] cells and named [[corner]] tables")
    return cells, corners


def check(cells, corners, folder=None, ngspice="ngspice"):
    """Prints each cell and corner; raises on the first stale one"""
    simulator = simulator_line(ngspice)
    for cell in cells:
        for corner in corners:
            present = present_key(cell, corner, simulator=simulator)
            state, message = status(cell, corner, folder, present)
            print(f"ilseq check-char: {message}")
            if state != "unchanged":
                raise DatabaseError(message)


# command line

def run(cell, corner, force=False, jobs=None, out=None, ngspice="ngspice"):
    """Characterise one cell at one corner when its key changed, or always with force"""
    from ilseq.characterise import characterise

    present = present_key(cell, corner, ngspice=ngspice)
    if not force and out is None:
        state, message = status(cell, corner, present=present)
        print(f"ilseq characterise: {message}")
        if state == "unchanged":
            return None
    path = Path(out) if out else database_path(cell, corner)
    work = path.parent if out else WORK / corner
    data = characterise(cell, corner, jobs=jobs, ngspice=ngspice, function=function_path(cell),
                        work=work)
    write(data, present, path)
    print(f"ilseq characterise: wrote {display_path(path)}")
    return path


def add_arguments(parser):
    parser.add_argument("cell", help="cell name")
    parser.add_argument("corner", help="corner name from tech/corners.toml")
    parser.add_argument("--force", action="store_true", help="characterise even if the key is unchanged")
    parser.add_argument("--jobs", type=int, help="parallel ngspice runs (default: every core)")
    parser.add_argument("--out", type=Path,
                        help="write here instead of char/CORNER/CELL.json, whatever the key")


def main(args):
    run(args.cell, args.corner, args.force, args.jobs, args.out)
    return 0


def check_arguments(parser):
    parser.add_argument("config", help="sign-off configuration, as signoff/CONFIG.toml")


def check_main(args):
    cells, corners = configuration(args.config)
    check(cells, corners)
    print(f"ilseq check-char: every cell of {args.config} unchanged at {len(corners)} corners")
    return 0
