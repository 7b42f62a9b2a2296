"""Characterisation database keys"""

import json
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from ilseq import ROOT, chardb, cli

CELLS = ["ilseq_dfq_1", "ilseq_dfrq_1"]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
KIT_CELL = "sg13g2_dfrbpq_1"
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def netlists():
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
    for path in paths.values():
        assert path.is_file(), f"{path} is missing; run make extract first"
    return paths


@pytest.fixture(scope="module")
def simulator():
    return chardb.simulator_line()


@pytest.fixture
def inputs(tmp_path, monkeypatch, netlists):
    """Copies of every input of the key, with a database of their present keys"""
    print("copy the inputs and write a database of their keys")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell, path in netlists.items():
        shutil.copy(path, extracted / path.name)
    cells = tmp_path / "cells"
    for cell in CELLS:
        (cells / cell).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / cell / "function.toml", cells / cell / "function.toml")
    corners = tmp_path / "corners.toml"
    shutil.copy(chardb.CORNERS, corners)
    package = tmp_path / "ilseq"
    package.mkdir()
    source = package / "characterise.py"
    shutil.copy(chardb.CHARACTERISER, source)
    monkeypatch.setattr(chardb, "EXTRACTED", extracted)
    monkeypatch.setattr(chardb, "CELLS", cells)
    monkeypatch.setattr(chardb, "CORNERS", corners)
    monkeypatch.setattr(chardb, "CHARACTERISER", source)
    database = tmp_path / "char"
    simulator = chardb.simulator_line()
    for cell in CELLS:
        for corner in CORNERS:
            key = chardb.present_key(cell, corner, simulator=simulator)
            chardb.write({"cell": cell, "runs": 1}, key, chardb.database_path(cell, corner, database))
    return {"extracted": extracted, "cells": cells, "corners": corners, "source": source,
            "database": database, "simulator": simulator}


def stale(inputs):
    """Every cell and corner whose key no longer matches"""
    found = set()
    for cell in CELLS:
        for corner in CORNERS:
            present = chardb.present_key(cell, corner, simulator=inputs["simulator"])
            state, message = chardb.status(cell, corner, inputs["database"], present)
            if state != "unchanged":
                found.add((cell, corner, message))
    return found


# the fixed form of the netlist

def test_two_extractions_give_one_key(tmp_path, netlists):
    print("extract ilseq_dfq_1 a second time and compare the keys")
    first = chardb.netlist_key(netlists["ilseq_dfq_1"])
    saved = tmp_path / "first.spice"
    shutil.copy(netlists["ilseq_dfq_1"], saved)
    result = subprocess.run(["signoff", "extract", "signoff/central.toml", "ilseq_dfq_1"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert chardb.netlist_key(netlists["ilseq_dfq_1"]) == first
    assert chardb.netlist_key(saved) == first


def test_comments_order_and_fifth_digit_keep_the_key(tmp_path, netlists):
    text = netlists["ilseq_dfq_1"].read_text()
    lines = text.splitlines()
    header, body, tail = lines[:2], lines[2:-1], lines[-1:]
    print("comments added, devices and capacitors reversed, capacitors changed in the fifth digit")
    changed = header + ["* a comment"] + body[::-1] + ["*another"] + tail
    changed = [line.replace("7.241e-17", "7.2412e-17") for line in changed]
    assert changed != lines
    other = tmp_path / "other.spice"
    other.write_text("\n".join(changed) + "\n")
    assert chardb.netlist_key(other) == chardb.netlist_key(netlists["ilseq_dfq_1"])


def test_renumbered_devices_keep_the_key(tmp_path, netlists):
    text = netlists["ilseq_dfq_1"].read_text()
    renamed = text.replace("\nX1 ", "\nX99 ").replace("\nCw0 ", "\nCw99 ")
    assert renamed != text
    other = tmp_path / "other.spice"
    other.write_text(renamed)
    assert chardb.netlist_key(other) == chardb.netlist_key(netlists["ilseq_dfq_1"])


def test_fourth_digit_changes_the_key(tmp_path, netlists):
    text = netlists["ilseq_dfq_1"].read_text()
    assert "7.241e-17" in text
    other = tmp_path / "other.spice"
    other.write_text(text.replace("7.241e-17", "7.251e-17"))
    assert chardb.netlist_key(other) != chardb.netlist_key(netlists["ilseq_dfq_1"])


@pytest.mark.parametrize("word, expected", [("0.64u", "6.4e-07"), ("640n", "6.4e-07"),
                                            ("w=0.645u", "w=6.45e-07"), ("79.24999f", "7.925e-14"),
                                            ("1meg", "1e+06"), ("1m", "0.001"), ("x1b", "x1b"),
                                            ("VDD", "VDD"), ("sg13_lv_nmos", "sg13_lv_nmos")])
def test_rounded_words(word, expected):
    assert chardb.rounded(word) == expected


def test_netlist_without_subckt_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("X0 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(chardb.DatabaseError, match="no .subckt line"):
        chardb.netlist_key(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(chardb.DatabaseError, match="extracted netlist is missing"):
        chardb.netlist_key(tmp_path / "none.spice")


# each input makes exactly its cells and corners stale

def test_unchanged_inputs_are_unchanged(inputs):
    assert stale(inputs) == set()


def test_width_one_step_wider_makes_that_cell_stale(inputs):
    print("widen XNM0's twin in the netlist of ilseq_dfq_1 by one 5 nm step")
    path = inputs["extracted"] / "ilseq_dfq_1.spice"
    text = path.read_text()
    line = next(line for line in text.splitlines() if " x1 clki n1 VSS " in line)
    path.write_text(text.replace(line, line.replace("w=0.64u", "w=0.645u")))
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {("ilseq_dfq_1", c) for c in CORNERS}
    assert all("extracted netlist changed" in message for *_, message in found)


def test_changed_corner_makes_that_corner_stale(inputs):
    print("raise the slow corner's temperature by one degree")
    path = inputs["corners"]
    path.write_text(path.read_text().replace("temp = 125", "temp = 126"))
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {(c, "slow_1p08V_125C") for c in CELLS}
    assert all("corner table changed" in message for *_, message in found)


def test_changed_function_makes_that_cell_stale(inputs):
    path = inputs["cells"] / "ilseq_dfrq_1" / "function.toml"
    path.write_text(path.read_text() + "\n# one more line\n")
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {("ilseq_dfrq_1", c) for c in CORNERS}
    assert all("function table changed" in message for *_, message in found)


def test_changed_characteriser_makes_everything_stale(inputs):
    path = inputs["source"]
    path.write_text(path.read_text().replace("PUSH_OUT = 0.10", "PUSH_OUT = 0.11"))
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {(c, k) for c in CELLS for k in CORNERS}
    assert all("characteriser source changed" in message for *_, message in found)


def test_changed_package_import_of_the_characteriser_changes_its_key(tmp_path):
    print("a module that the characteriser imports is part of its key")
    package = tmp_path / "ilseq"
    package.mkdir()
    source = package / "characterise.py"
    source.write_text("from ilseq.files import read_toml\n")
    files = chardb.characteriser_files(source)
    assert ROOT / "ilseq" / "files.py" in files
    assert ROOT / "ilseq" / "characterise.py" not in files


def test_characteriser_that_does_not_parse_fails(tmp_path):
    source = tmp_path / "characterise.py"
    source.write_text("def broken(:\n")
    with pytest.raises(chardb.DatabaseError, match="not valid Python"):
        chardb.characteriser_files(source)


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit's ngspice folder with its own .spiceinit, every other file linked"""
    root = Path(os.environ["PDK_ROOT"])
    ngspice = root / chardb.MODELS
    copy = tmp_path / "pdk" / chardb.MODELS
    copy.mkdir(parents=True)
    for entry in ngspice.iterdir():
        if entry.name != ".spiceinit":
            (copy / entry.name).symlink_to(entry)
    shutil.copy(ngspice / ".spiceinit", copy / ".spiceinit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return copy


def test_changed_spiceinit_line_makes_everything_stale(inputs, kit_copy):
    print("the kit's .spiceinit with one option line switched on")
    assert stale(inputs) == set()
    init = kit_copy / ".spiceinit"
    text = init.read_text()
    assert "*option klu" in text
    init.write_text(text.replace("*option klu", "option klu"))
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {(c, k) for c in CELLS for k in CORNERS}
    assert all("device models changed" in message for *_, message in found)


def test_models_of_one_process_follow_its_section(kit_copy):
    print("one parameter of the ss section of cornerMOSlv.lib changed in a copy")
    before = {process: chardb.models_key(process) for process in ("tt", "ss", "ff")}
    models = kit_copy / "models"
    real = models.resolve()
    models.unlink()
    models.mkdir()
    for entry in real.iterdir():
        if entry.name != "cornerMOSlv.lib":
            (models / entry.name).symlink_to(entry)
    text = (real / "cornerMOSlv.lib").read_text()
    start = text.index(".LIB mos_ss\n")
    line = next(line for line in text[start:].splitlines() if "_toxo" in line)
    edited = text[:start] + text[start:].replace(line, line.rstrip() + "1", 1)
    assert edited != text
    (models / "cornerMOSlv.lib").write_text(edited)
    after = {process: chardb.models_key(process) for process in ("tt", "ss", "ff")}
    assert after["ss"] != before["ss"]
    assert after["tt"] == before["tt"] and after["ff"] == before["ff"]
    assert len(set(before.values())) == 3


def test_models_key_lists_the_osdi_files():
    files, section = chardb.model_files("tt")
    names = [path.name for path in files]
    print(f"  {', '.join(names)}")
    assert names[0] == ".spiceinit"
    assert "psp103.osdi" in names and "sg13g2_moslv_mod.lib" in names and "sg13g2_moslv_parm.lib" in names
    assert "sg13g2_moslv_stat.lib" not in names
    assert "mos_tt" not in section and "sg13g2_moslv_mod.lib" in section


def test_unknown_process_fails():
    with pytest.raises(chardb.DatabaseError, match="no section mos_nokit"):
        chardb.model_files("nokit")


def test_changed_simulator_makes_everything_stale(inputs, tmp_path):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho '******'\necho '** ngspice-46 : Circuit level simulation program'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    other = chardb.simulator_line(str(script))
    assert other == "ngspice-46 : Circuit level simulation program" != inputs["simulator"]
    inputs["simulator"] = other
    found = stale(inputs)
    assert all("ngspice version changed" in message for *_, message in found) and len(found) == 6


def test_simulator_that_names_no_version_fails(tmp_path):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\necho '******'\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(chardb.DatabaseError, match="names no ngspice version"):
        chardb.simulator_line(str(script))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(chardb.DatabaseError, match="cannot run"):
        chardb.simulator_line(str(tmp_path / "none"))


# a missing or garbled database

def test_missing_database_is_stale(inputs):
    path = chardb.database_path("ilseq_dfq_1", "fast_1p32V_m40C", inputs["database"])
    path.unlink()
    found = stale(inputs)
    assert {(cell, corner) for cell, corner, _ in found} == {("ilseq_dfq_1", "fast_1p32V_m40C")}
    assert "no database" in next(iter(found))[2]


@pytest.mark.parametrize("text, says", [
    ("{not json", "not valid JSON"),
    ("[1, 2]", "not a JSON object"),
    ('{"cell": "ilseq_dfq_1"}', "no key table"),
    ('{"key": {"netlist": "abc"}}', "netlist is not a sha256"),
])
def test_garbled_database_fails(inputs, text, says):
    path = chardb.database_path("ilseq_dfq_1", "typ_1p20V_25C", inputs["database"])
    path.write_text(text)
    with pytest.raises(chardb.DatabaseError, match=says):
        stale(inputs)


def test_key_with_an_unknown_input_fails(inputs):
    path = chardb.database_path("ilseq_dfq_1", "typ_1p20V_25C", inputs["database"])
    data = json.loads(path.read_text())
    data["key"]["weather"] = "0" * 64
    path.write_text(json.dumps(data))
    with pytest.raises(chardb.DatabaseError, match="unknown input weather"):
        stale(inputs)


def test_check_stops_at_the_first_stale_entry(inputs, capsys):
    path = chardb.database_path("ilseq_dfrq_1", "typ_1p20V_25C", inputs["database"])
    path.unlink()
    with pytest.raises(chardb.DatabaseError, match="ilseq_dfrq_1 at typ_1p20V_25C is stale"):
        chardb.check(CELLS, CORNERS, inputs["database"])
    printed = capsys.readouterr().out
    assert "ilseq_dfq_1 at fast_1p32V_m40C unchanged" in printed
    assert "ilseq_dfrq_1 at slow_1p08V_125C" not in printed


# the committed database

def test_committed_database_is_current(capsys):
    print("make check-char CONFIG=central on the committed database")
    assert cli.main(["check-char", "central"]) == 0
    printed = capsys.readouterr().out
    for cell in CELLS:
        for corner in CORNERS:
            assert f"{cell} at {corner} unchanged" in printed


def test_kit_cell_database_is_current():
    state, message = chardb.status(KIT_CELL, "typ_1p20V_25C")
    print(f"  {message}")
    assert state == "unchanged", message


def test_unknown_configuration_fails(capsys):
    assert cli.main(["check-char", "nokit"]) == 1
    assert "sign-off configuration is missing" in capsys.readouterr().err


def test_database_holds_what_the_liberty_writer_reads():
    from ilseq.liberty import read_measurements
    for cell in CELLS:
        for corner in CORNERS:
            data = read_measurements(chardb.database_path(cell, corner))
            assert data["cell"] == cell and data["corner"]["name"] == corner
            assert data["runs"] > 0 and data["measured"]
            assert not Path(data["netlist"]).is_absolute()


# make characterise runs only what changed

def test_unchanged_entry_is_not_characterised(inputs, monkeypatch, capsys):
    import ilseq.characterise
    monkeypatch.setattr(chardb, "DATABASE", inputs["database"])
    monkeypatch.setattr(ilseq.characterise, "characterise",
                        lambda *args, **kwargs: pytest.fail("an unchanged entry was characterised"))
    assert chardb.run("ilseq_dfq_1", "typ_1p20V_25C") is None
    assert "ilseq_dfq_1 at typ_1p20V_25C unchanged" in capsys.readouterr().out


def test_stale_entry_is_characterised_and_keyed(inputs, monkeypatch, tmp_path, capsys):
    import ilseq.characterise
    monkeypatch.setattr(chardb, "DATABASE", inputs["database"])
    monkeypatch.setattr(chardb, "WORK", tmp_path / "work")
    calls = []

    def measure(cell, corner, **kwargs):
        calls.append((cell, corner, kwargs["work"]))
        return {"cell": cell, "runs": 7}

    monkeypatch.setattr(ilseq.characterise, "characterise", measure)
    path = inputs["cells"] / "ilseq_dfq_1" / "function.toml"
    path.write_text(path.read_text() + "\n# changed\n")
    written = chardb.run("ilseq_dfq_1", "fast_1p32V_m40C")
    assert "function table changed" in capsys.readouterr().out
    assert calls == [("ilseq_dfq_1", "fast_1p32V_m40C", tmp_path / "work" / "fast_1p32V_m40C")]
    data = chardb.load(written)
    assert data["runs"] == 7
    assert chardb.status("ilseq_dfq_1", "fast_1p32V_m40C", inputs["database"],
                         chardb.present_key("ilseq_dfq_1", "fast_1p32V_m40C"))[0] == "unchanged"


def test_force_characterises_an_unchanged_entry(inputs, monkeypatch, tmp_path):
    import ilseq.characterise
    monkeypatch.setattr(chardb, "DATABASE", inputs["database"])
    monkeypatch.setattr(chardb, "WORK", tmp_path / "work")
    calls = []
    monkeypatch.setattr(ilseq.characterise, "characterise",
                        lambda cell, corner, **kwargs: calls.append(cell) or {"cell": cell, "runs": 1})
    chardb.run("ilseq_dfrq_1", "typ_1p20V_25C", force=True)
    assert calls == ["ilseq_dfrq_1"]


def test_entry_names_its_generator_on_the_first_line(tmp_path):
    path = chardb.write({"cell": "ilseq_dfq_1"}, {name: "0" * 64 for name in chardb.INPUTS},
                        tmp_path / "entry.json")
    first = path.read_text().splitlines()[0]
    print(first)
    assert first == f'{{"generated": "{chardb.GENERATED}",'
    assert chardb.load(path)["cell"] == "ilseq_dfq_1"
    for committed in sorted((ROOT / "char").glob("*/*.json")):
        assert committed.read_text().splitlines()[0] == first, committed


@pytest.mark.parametrize("text, says", [("[typ_1p20V_25C\n", "not valid TOML"),
                                        ("[typ_1p20V_25C]\nvdd = 1.2\n", "no corner typ_1p20V_25C with a process")])
def test_garbled_corner_table_fails(tmp_path, text, says):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(chardb.DatabaseError, match=says):
        chardb.corner_entry("typ_1p20V_25C", path)


def test_unknown_corner_fails():
    with pytest.raises(chardb.DatabaseError, match="no corner nokit_corner"):
        chardb.corner_entry("nokit_corner")
