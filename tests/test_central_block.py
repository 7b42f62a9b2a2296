"""Routed central block: Liberty files, cells and linking"""

import re
import tomllib
from pathlib import Path

import pytest

from ilseq import ROOT, block

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = block.RESULTS / "6_final.v"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
KIT_TYP = Path("platforms") / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def central_cells():
    config = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())
    return config["library"]["cells"]


def config_without_ilseq(tmp_path):
    # the same configuration with the ilseq Liberty left out
    text = block.CONFIG.read_text()
    text = text.replace("$(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)", str(ROOT))
    kept = [line for line in text.splitlines() if not re.match(r"export ADDITIONAL_\w+_LIBS", line)]
    path = tmp_path / "config.mk"
    path.write_text("\n".join(kept) + "\n")
    return path


# Liberty files

def test_lib_files_name_the_ilseq_liberty():
    files = block.lib_files()
    print("LIB_FILES:", files)
    assert block.missing_liberty(files, ["ilseq_typ_1p20V_25C.lib"]) == []
    assert any(Path(path).name == "sg13g2_stdcell_typ_1p20V_25C.lib" for path in files)


def test_config_without_ilseq_liberty_fails(tmp_path):
    files = block.lib_files(config_without_ilseq(tmp_path), work=tmp_path / "work")
    print("LIB_FILES without ilseq:", files)
    assert block.missing_liberty(files, ["ilseq_typ_1p20V_25C.lib"]) == ["ilseq_typ_1p20V_25C.lib"]


def test_garbled_print_output_fails():
    with pytest.raises(block.BlockError, match="printed 0 LIB_FILES lines"):
        block.parse_lib_files("make: Nothing to be done\n")
    with pytest.raises(block.BlockError, match="LIB_FILES is empty"):
        block.parse_lib_files("LIB_FILES: \n")


def test_flow_home_must_be_the_flow_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(block.BlockError, match="not the OpenROAD flow scripts"):
        block.flow_home()
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(block.BlockError, match="not set"):
        block.lib_files()


def test_missing_config_fails(tmp_path):
    with pytest.raises(block.BlockError, match="not found"):
        block.lib_files(tmp_path / "config.mk")


# cells of the routed netlist

def test_netlist_holds_every_central_cell_and_only_kit_cells():
    counts = block.instantiated(NETLIST)
    print("cells:", dict(counts))
    for cell in central_cells():
        assert counts[cell] > 0, f"{cell} is not in the routed block"
    assert block.foreign_cells(counts) == []


def test_no_ilseq_instance_is_swapped_out_after_synthesis():
    # the resizer once swapped ilseq_dfrq_1 for sg13g2_dfrbpq_2, whose Liberty function is the same
    synthesized = block.instantiated(block.RESULTS / "1_2_yosys.v")
    final = block.instantiated(NETLIST)
    for cell in central_cells():
        print(f"{cell}: {synthesized[cell]} after synthesis, {final[cell]} routed")
        assert final[cell] == synthesized[cell] > 0


def test_foreign_cell_is_found():
    counts = block.instantiated(CASES / "block_foreign_cell.v")
    assert counts["ilseq_dfq_1"] == 2
    assert block.foreign_cells(counts) == ["sky_dff"]


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "two.v"
    path.write_text((CASES / "block_foreign_cell.v").read_text() * 2)
    with pytest.raises(block.BlockError, match="2 modules"):
        block.instantiated(path)
    with pytest.raises(block.BlockError, match="not found"):
        block.instantiated(tmp_path / "none.v")


# Liberty cells of every instance

def test_every_instance_has_a_liberty_cell(tmp_path):
    libs = block.lib_files()
    missing = block.unlinked(NETLIST, libs, "central_block", tmp_path)
    print("instances without a Liberty cell:", missing)
    assert missing == []


def test_kit_liberty_alone_leaves_the_ilseq_instances_unlinked(tmp_path):
    missing = block.unlinked(NETLIST, [block.flow_home() / KIT_TYP], "central_block", tmp_path)
    counts = block.instantiated(NETLIST)
    print(f"{len(missing)} instances without a Liberty cell")
    assert len(missing) == sum(n for cell, n in counts.items() if cell.startswith("ilseq_"))
    assert {cell for _, cell in missing} == set(central_cells())


def test_sta_output_without_summary_fails():
    with pytest.raises(block.BlockError, match="no summary"):
        block.parse_unlinked("Warning: module ilseq_dfq_1 not found.\n")
    with pytest.raises(block.BlockError, match="counted 2"):
        block.parse_unlinked("no Liberty cell: a (ilseq_dfq_1)\ninstances 5 without a Liberty cell 2\n")
    with pytest.raises(block.BlockError, match="linked no instance"):
        block.parse_unlinked("instances 0 without a Liberty cell 0\n")


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="Liberty .* not found"):
        block.unlinked(NETLIST, [tmp_path / "none.lib"], "central_block", tmp_path)
