"""Yosys enable mapping test"""

import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

from ilseq import ROOT

CASES = Path(__file__).resolve().parent / "cases"
DESIGN = CASES / "enable4.v"
TOP = "enable4"
CELL = "ilseq_edfq_1"
CORNER = "typ_1p20V_25C"
LIBERTY = ROOT / "lib" / CORNER
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
BITS = 4


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the kit's Liberty cannot be found"
    path = Path(root) / KIT_LIBERTY
    assert path.is_file(), f"{path} not found"
    return path


def test_enable_register_maps_onto_the_enable_cell(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not installed; the enable mapping cannot be checked"
    kit = kit_liberty()
    ours = sorted(LIBERTY.glob("*.lib"))
    print(f"  kit {kit}\n  ilseq {', '.join(path.name for path in ours)}")
    assert LIBERTY / f"{CELL}.lib" in ours, \
        f"{CELL} is not in the committed Liberty {LIBERTY.relative_to(ROOT)}; characterise it and write its Liberty"

    # map the flip-flops with both libraries, then the logic with the kit alone
    netlist = tmp_path / "mapped.json"
    script = [f"read_verilog {DESIGN}", f"synth -top {TOP} -flatten",
              "dfflibmap " + " ".join(f"-liberty {path}" for path in [kit, *ours]),
              f"abc -liberty {kit}", "opt_clean", "stat", f"write_json {netlist}"]
    result = subprocess.run([yosys, "-q", "-l", str(tmp_path / "yosys.log"), "-p", "; ".join(script)],
                            capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, f"yosys exited with {result.returncode}"

    # every bit is one enable cell, with no mux or other cell beside it
    module = json.loads(netlist.read_text())["modules"][TOP]
    cells = Counter(cell["type"] for cell in module["cells"].values())
    print(f"  cells {dict(cells)}")
    assert not [name for name in cells if name.startswith("sg13g2_mux2")]
    assert cells == {CELL: BITS}
    for cell in module["cells"].values():
        if cell["type"] == CELL:
            assert sorted(cell["connections"]) == ["CLK", "D", "EN", "Q"]
