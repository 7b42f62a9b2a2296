"""Comparison bench with the kit's flip-flop"""

import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from ilseq.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "kit_compare.py"
spec = importlib.util.spec_from_file_location("kit_compare", BENCH)
kit_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_compare)
study = kit_compare.study

NETLIST = ROOT / "build" / "extracted" / "ilseq_dfq_1.spice"
KIT_NETLIST = ROOT / kit_compare.KIT_NETLIST
MUX_NETLIST = ROOT / kit_compare.MUX_NETLIST
LIBERTY = ROOT / "build" / "lib" / "ilseq_typ_1p20V_25C.lib"
ENABLE_NETLIST = CASES / "charge_sharing_elm_below.spice"
ENABLE_LIBERTY = CASES / "kit_compare_enable.lib"
ENABLE_PORTS = ["Q", "CLK", "D", "EN", "VDD", "VSS"]
VDD = 1.2
HEAVY_LOAD = 0.3

# small sweeps for the made-up runs
SWEEPS = {"ilseq": (-40, 0), "kit": (100, 140)}


@pytest.fixture
def environment(tmp_path):
    """The environment signoff gives the bench at typ, with the header written from the case"""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for path in (NETLIST, KIT_NETLIST, LIBERTY):
        assert path.is_file(), f"{path} is missing; run make extract liberty first"
    header = tmp_path / "header.spice"
    header.write_text(os.path.expandvars((CASES / "kit_compare_header.spice").read_text()))
    return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(NETLIST),
                SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="typ_1p20V_25C",
                SIGNOFF_PROCESS="tt", SIGNOFF_VDD=f"{VDD:g}", SIGNOFF_TEMP="25")


def fake_ngspice(tmp_path, case, code=0):
    """An executable that prints a case file and exits with code"""
    script = tmp_path / "ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n"
                      f"sys.stdout.write(open({str(CASES / case)!r}).read())\n"
                      f"sys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def made_up_values(cq, dq, energy, capacitance, sweeps=SWEEPS, enable=None):
    """Measures of a whole deck from chosen figures; dq maps (tag, edge) to {lead: ps or None},
    and enable, if given, maps tag to EN's capacitance (fF)"""
    values = {}
    for tag, en in (enable or {}).items():
        values[f"{tag}_en_rise"] = -en * VDD * 1e-15
        values[f"{tag}_en_fall"] = en * VDD * 1e-15
        values[f"{tag}_en_level0"] = values[f"{tag}_en_level1"] = 0.0
    cycles = (kit_compare.ENERGY_WINDOW[1] - kit_compare.ENERGY_WINDOW[0]) / kit_compare.CYCLE
    for tag in kit_compare.TAGS:
        for edge in kit_compare.EDGES_OF_Q:
            values[f"{tag}_cq_{edge}"] = cq[tag][edge] * 1e-12
        for k, level in enumerate((0, VDD, 0)):
            values[f"{tag}_cq_level{k}"] = level
        for level in ("low", "high"):
            values[f"{tag}_{level}_energy"] = -energy[tag][level] * cycles / VDD * 1e-15
            values[f"{tag}_{level}_clk_rise"] = -capacitance[tag] * VDD * 1e-15
            values[f"{tag}_{level}_clk_fall"] = capacitance[tag] * VDD * 1e-15
            for k in (0, 1):
                values[f"{tag}_{level}_level{k}"] = VDD if level == "high" else 0.0
        for edge in kit_compare.EDGES_OF_Q:
            start, after = (0, VDD) if edge == "rise" else (VDD, 0)
            for k, lead in enumerate(kit_compare.sweep_leads(tag, sweeps)):
                delay = dq[(tag, edge)][lead]
                copy = f"{tag}_{edge}{k}"
                values[f"{copy}_level0"] = start
                values[f"{copy}_level1"] = start if delay is None else after
                values[f"{copy}_dq"] = 4000e-12 if delay is None else delay * 1e-12
    return values


def curve(leads, least_lead, least, slope=2.0):
    """A D-to-Q curve with its least value at least_lead, no capture below the first lead + 10"""
    points = {lead: least + slope * abs(lead - least_lead) for lead in leads}
    points[leads[0]] = None
    return points


# reduction

def test_worse_ratio_picks_the_worse_edge():
    kit = {"rise": 240.0, "fall": 250.0}
    for ilseq in ({"rise": 302.5, "fall": 300.0}, {"rise": 288.0, "fall": 315.0}):
        ratio = kit_compare.worse_ratio(ilseq, kit)
        print(f"ilseq {ilseq} over kit {kit}: {ratio:.4f}")
        assert ratio == pytest.approx(1.26, abs=1e-3)
        assert ratio > 1.25


def test_worse_ratio_of_no_delay_fails():
    print("ratio over a kit delay of 0 ps")
    with pytest.raises(kit_compare.BenchError):
        kit_compare.worse_ratio({"rise": 300.0, "fall": 300.0}, {"rise": 0.0, "fall": 250.0})


def test_least_d_to_q_picks_the_least():
    points = [(-50, None), (-40, 340.0), (-30, 331.0), (-20, 330.0), (-10, 333.0), (0, 345.0)]
    for order in (points, points[::-1]):
        lead, delay = kit_compare.least_d_to_q(order, "made-up sweep")
        print(f"sweep {[point[0] for point in order]}: least {delay} ps at {lead} ps")
        assert (lead, delay) == (-20, 330.0)

    # the least over the kit's 410 ps is just past 0.8
    assert delay / 410.0 > 0.8


def test_least_d_to_q_on_a_sweep_end_fails():
    cases = {
        "first": [(-40, 320.0), (-30, 331.0), (-20, 335.0)],
        "last": [(-40, 340.0), (-30, 331.0), (-20, 320.0)],
        "next to no capture": [(-50, None), (-40, 320.0), (-30, 331.0), (-20, 335.0)],
        "no capture": [(-50, None), (-40, None)],
    }
    for name, points in cases.items():
        print(f"least D to Q on {name}")
        with pytest.raises(kit_compare.BenchError):
            kit_compare.least_d_to_q(points, name)


def test_bench_figures_just_past_each_limit():
    cq = {"ilseq": {"rise": 290.0, "fall": 302.4}, "kit": {"rise": 232.0, "fall": 240.0}}
    leads = {tag: kit_compare.sweep_leads(tag, SWEEPS) for tag in SWEEPS}
    dq = {("ilseq", "rise"): curve(leads["ilseq"], -20, 330.0),
          ("ilseq", "fall"): curve(leads["ilseq"], -10, 300.0),
          ("kit", "rise"): curve(leads["kit"], 120, 410.0),
          ("kit", "fall"): curve(leads["kit"], 120, 400.0)}
    energy = {"ilseq": {"low": 25.3, "high": 31.6}, "kit": {"low": 21.0, "high": 21.0}}
    capacitance = {"ilseq": 3.35, "kit": 3.3}
    figures = kit_compare.bench_figures(made_up_values(cq, dq, energy, capacitance), VDD, SWEEPS)
    for name in ("cq_ratio", "dq_ratio", "energy_low_ratio", "energy_high_ratio", "clk_cap_ratio",
                 "ilseq_dq_rise_ps", "kit_dq_rise_ps", "ilseq_clk_cap_ff"):
        print(f"{name} = {figures[name]:.5g}")
    assert figures["cq_ratio"] == pytest.approx(1.26) and figures["cq_ratio"] > 1.25
    assert figures["dq_ratio"] == pytest.approx(330 / 410) and figures["dq_ratio"] > 0.8
    assert figures["ilseq_dq_rise_lead_ps"] == -20 and figures["kit_dq_fall_lead_ps"] == 120
    assert figures["energy_low_ratio"] == pytest.approx(25.3 / 21) and figures["energy_low_ratio"] > 1.2
    assert figures["energy_high_ratio"] == pytest.approx(31.6 / 21) and figures["energy_high_ratio"] > 1.5
    assert figures["ilseq_energy_low_fj"] == pytest.approx(25.3)
    assert figures["clk_cap_ratio"] == pytest.approx(3.35 / 3.3) and figures["clk_cap_ratio"] > 1.0
    assert figures["kit_clk_cap_ff"] == pytest.approx(3.3)


def test_lib_error_keeps_the_sign_of_the_edge_further_off():
    print("bench clock-to-Q against the Liberty")
    liberty = {"rise": 259.6, "fall": 246.8}
    error = kit_compare.lib_error({"rise": 232.0, "fall": 232.7}, liberty)
    print(f"bench against Liberty: {error:.2f}%")
    assert error == pytest.approx((232.0 - 259.6) / 259.6 * 100)
    assert kit_compare.lib_error({"rise": 262.0, "fall": 270.0}, liberty) > 9


def test_missing_or_wrong_measure_fails():
    cq = {"ilseq": {"rise": 390.0, "fall": 393.0}, "kit": {"rise": 232.0, "fall": 233.0}}
    leads = {tag: kit_compare.sweep_leads(tag, SWEEPS) for tag in SWEEPS}
    dq = {(tag, edge): curve(leads[tag], leads[tag][2], 400.0)
          for tag in SWEEPS for edge in kit_compare.EDGES_OF_Q}
    energy = {tag: {"low": 25.0, "high": 30.0} for tag in SWEEPS}
    good = made_up_values(cq, dq, energy, {"ilseq": 2.2, "kit": 3.3})
    kit_compare.bench_figures(good, VDD, SWEEPS)
    broken = {"missing clock to Q": ("kit_cq_fall", None),
              "Q never rose": ("ilseq_cq_level1", 0.0),
              "Q of the energy copy wrong": ("kit_high_level1", 0.0),
              "energy of the wrong sign": ("ilseq_low_energy", 1e-13),
              "clock charge of the wrong sign": ("kit_low_clk_rise", 3e-15)}
    for name, (key, number) in broken.items():
        print(f"reduction with {name}")
        values = dict(good)
        values[key] = number
        with pytest.raises(kit_compare.BenchError):
            kit_compare.bench_figures(values, VDD, SWEEPS)
    values = dict(good)
    del values["ilseq_rise2_level1"]
    with pytest.raises(kit_compare.BenchError):
        kit_compare.bench_figures(values, VDD, SWEEPS)


def test_parts_hold_every_measure_once():
    cells = {"ilseq": ("ilseq_dfq_1", ["Q", "CLK", "D", "VDD", "VSS"]),
             "kit": ("sg13g2_dfrbpq_1", ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])}
    parts = kit_compare.write_parts(cells, VDD, kit_compare.LOAD, SWEEPS)
    names = [name for part in parts for name in part[2] + part[3]]
    print([(part[0], len(part[2]) + len(part[3])) for part in parts])
    assert [part[0] for part in parts] == ["timing", "ilseq_rise", "ilseq_fall", "kit_rise", "kit_fall"]
    assert len(names) == len(set(names))
    cq = {tag: {"rise": 300.0, "fall": 300.0} for tag in SWEEPS}
    dq = {(tag, edge): curve(kit_compare.sweep_leads(tag, SWEEPS), kit_compare.sweep_leads(tag, SWEEPS)[2], 400.0)
          for tag in SWEEPS for edge in kit_compare.EDGES_OF_Q}
    energy = {tag: {"low": 25.0, "high": 30.0} for tag in SWEEPS}
    assert sorted(names) == sorted(made_up_values(cq, dq, energy, {"ilseq": 2.2, "kit": 3.3}))

    # each sweep ends 0.1 to 0.2 ns after its last measure, the timing part after its own
    for name, body, _, _ in parts:
        stop = float(body.split(".tran ")[1].split()[1].rstrip("n"))
        last = kit_compare.STOP - 0.2 if name == "timing" else kit_compare.EDGES[1] + kit_compare.END_CHECK
        print(f"{name}: last measure {last:.2f} ns, stop {stop:.1f} ns")
        assert last < stop <= last + 0.3



# the enable cell beside the kit's mux and flip-flop

def enable_liberty(tmp_path, cell="ilseq_edfq_1", area="54.432", hold_d="0.1005", hold_en="0.09"):
    """The small enable Liberty with its capital words filled in"""
    text = ENABLE_LIBERTY.read_text()
    for word, value in (("CELL", cell), ("AREA", area), ("HOLD_D", hold_d), ("HOLD_EN", hold_en)):
        text = text.replace(word, value)
    path = tmp_path / f"{cell}_{area}_{hold_d}_{hold_en}.lib"
    path.write_text(text)
    return path


def kit_liberty():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / kit_compare.KIT_LIBERTY.format(corner="typ_1p20V_25C")


def test_pair_puts_the_mux_in_front_of_the_flops_d():
    for path in (KIT_NETLIST, MUX_NETLIST):
        assert path.is_file(), f"{path} is missing; run make extract first"
    kits, pair = kit_compare.kit_side(ENABLE_PORTS, KIT_NETLIST, MUX_NETLIST)
    lines = pair.text.splitlines()
    print("\n".join(lines))
    assert [kit.name for kit in kits] == ["sg13g2_mux2_1", "sg13g2_dfrbpq_1", kit_compare.PAIR]
    assert pair.ports == ENABLE_PORTS
    assert lines[1] == f".subckt {kit_compare.PAIR} Q CLK D EN VDD VSS"
    assert "xsg13g2_mux2_1 dm Q D EN VDD VSS sg13g2_mux2_1" in lines
    assert "xsg13g2_dfrbpq_1 Q CLK dm VDD VDD VSS sg13g2_dfrbpq_1" in lines

    # a cell without EN keeps the flip-flop alone
    kits, kit = kit_compare.kit_side(["Q", "CLK", "D", "VDD", "VSS"], KIT_NETLIST, MUX_NETLIST)
    assert [cell.name for cell in kits] == [kit.name] == ["sg13g2_dfrbpq_1"]


def test_pair_with_a_missing_or_garbled_mux_fails(tmp_path):
    print("mux netlist missing")
    with pytest.raises(kit_compare.BenchError,
                       match=r"sg13g2_mux2_1.spice not found: extract .*sg13g2_mux2_1\)"):
        kit_compare.read_cells(ENABLE_NETLIST, KIT_NETLIST, tmp_path / "sg13g2_mux2_1.spice")
    print("mux output named Z")
    with pytest.raises(kit_compare.BenchError, match="port Z of sg13g2_mux2_1 has no net in the pair"):
        kit_compare.kit_side(ENABLE_PORTS, KIT_NETLIST, CASES / "kit_compare_mux_garbled.spice")


def test_enable_parts_hold_every_measure_once():
    cells = {"ilseq": ("ilseq_edfq_1", ENABLE_PORTS), "kit": (kit_compare.PAIR, ENABLE_PORTS)}
    parts = kit_compare.write_parts(cells, VDD, kit_compare.LOAD, SWEEPS)
    names = [name for part in parts for name in part[2] + part[3]]
    assert len(names) == len(set(names))
    cq = {tag: {"rise": 300.0, "fall": 300.0} for tag in SWEEPS}
    dq = {(tag, edge): curve(kit_compare.sweep_leads(tag, SWEEPS), kit_compare.sweep_leads(tag, SWEEPS)[2], 400.0)
          for tag in SWEEPS for edge in kit_compare.EDGES_OF_Q}
    energy = {tag: {"low": 25.0, "high": 30.0} for tag in SWEEPS}
    expected = made_up_values(cq, dq, energy, {"ilseq": 2.2, "kit": 3.3}, enable={"ilseq": 1.5, "kit": 4.5})
    assert sorted(names) == sorted(expected)

    # EN has its own source in the enable copy and sits on the copy's supply elsewhere
    instances = [line.split() for part in parts for line in part[1].splitlines() if line.startswith("x_")]
    print(len(instances), "instances")
    for words in instances:
        copy = words[0][2:]
        en = words[1 + ENABLE_PORTS.index("EN")]
        assert en == (f"en_{copy}" if copy.endswith("_en") else f"vdd_{copy}")
    assert sum(words[0].endswith("_en") for words in instances) == 2


def test_enable_capacitance_by_hand_and_wrong_charges_fail():
    cq = {"ilseq": {"rise": 360.0, "fall": 350.0}, "kit": {"rise": 237.0, "fall": 236.0}}
    leads = {tag: kit_compare.sweep_leads(tag, SWEEPS) for tag in SWEEPS}
    dq = {(tag, edge): curve(leads[tag], leads[tag][2], 400.0) for tag in SWEEPS for edge in kit_compare.EDGES_OF_Q}
    energy = {tag: {"low": 25.0, "high": 30.0} for tag in SWEEPS}
    good = made_up_values(cq, dq, energy, {"ilseq": 3.0, "kit": 3.3}, enable={"ilseq": 1.53, "kit": 4.55})
    figures = kit_compare.bench_figures(good, VDD, SWEEPS, enable=True)
    print({name: round(figures[name], 4) for name in ("ilseq_en_cap_ff", "kit_en_cap_ff", "en_cap_ratio")})
    assert figures["ilseq_en_cap_ff"] == pytest.approx(1.53)
    assert figures["en_cap_ratio"] == pytest.approx(1.53 / 4.55)
    assert "en_cap_ratio" not in kit_compare.bench_figures(good, VDD, SWEEPS)

    broken = {"EN charge of the wrong sign": ("kit_en_fall", -1e-15),
              "Q of the enable copy high": ("ilseq_en_level1", VDD),
              "EN charge missing": ("ilseq_en_rise", None)}
    for name, (key, number) in broken.items():
        print(f"enable copy with {name}")
        values = dict(good)
        values[key] = number
        with pytest.raises(kit_compare.BenchError):
            kit_compare.bench_figures(values, VDD, SWEEPS, enable=True)


def test_liberty_hold_takes_the_larger_data_pin_in_both_orders(tmp_path):
    kit = kit_liberty()
    for hold_d, hold_en in (("0.1005", "0.09"), ("0.09", "0.1005")):
        libraries = kit_compare.liberty_figures(enable_liberty(tmp_path, hold_d=hold_d, hold_en=hold_en), kit,
                                                "ilseq_edfq_1", True, kit_compare.LOAD)
        figures = kit_compare.liberty_comparison(libraries)
        print({name: round(number, 4) for name, number in figures.items()})
        assert figures["hold_ps"] == pytest.approx(100.5) and figures["hold_ps"] > 100
        expected = (float(hold_d) * 1e3, float(hold_en) * 1e3)
        assert (figures["hold_d_ps"], figures["hold_en_ps"]) == pytest.approx(expected)

    # the kit pair's area is the mux's and the flip-flop's
    assert figures["kit_area_um2"] == pytest.approx(18.144 + 48.9888)
    assert figures["area_ratio"] == pytest.approx(54.432 / 67.1328)

    # the pair's flip-flop also drives the mux's A0, so its clock to Q is read at a larger load
    alone = kit_compare.liberty_timing(kit, "sg13g2_dfrbpq_1", kit_compare.LOAD)
    print(f"kit clock to Q rise {alone['rise']:.1f} ps alone, {libraries['kit']['rise']:.1f} ps in the pair")
    assert libraries["kit"]["rise"] > alone["rise"]


def test_liberty_without_the_enable_cell_or_with_garbled_figures_fails(tmp_path):
    kit = kit_liberty()
    cases = {"no ilseq_edfq_1": (enable_liberty(tmp_path, cell="ilseq_dfq_1"), "has no cell ilseq_edfq_1"),
             "garbled area": (enable_liberty(tmp_path, area="garbled"), "area 'garbled', not a number"),
             "area of zero": (enable_liberty(tmp_path, area="0"), "has area 0")}
    no_en = tmp_path / "no_en.lib"
    text = enable_liberty(tmp_path).read_text()
    no_en.write_text(text[:text.index("    pin (EN)")] + "  }\n}\n")
    cases["no hold on EN"] = (no_en, "hold_rising timing groups on EN")
    cut = tmp_path / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    cases["cut short"] = (cut, "end of file inside group")
    for name, (path, says) in cases.items():
        print(f"Liberty with {name}")
        with pytest.raises(kit_compare.BenchError, match=says):
            kit_compare.liberty_figures(path, kit, "ilseq_edfq_1", True, kit_compare.LOAD)


def test_enable_run_without_its_liberty_fails_before_simulating(tmp_path, environment):
    print("ilseq_edfq_1 with a Liberty that lacks it")
    environment = dict(environment, SIGNOFF_NETLIST=str(ENABLE_NETLIST))
    with pytest.raises(kit_compare.BenchError, match="has no cell ilseq_edfq_1"):
        kit_compare.run(environment, ngspice=str(tmp_path / "none"), kit_netlist=KIT_NETLIST,
                        liberty=enable_liberty(tmp_path, cell="ilseq_dfq_1"), mux_netlist=MUX_NETLIST)
    assert not (tmp_path / "run").exists()


# runs that must fail

@pytest.mark.parametrize("case, says", [("kit_compare_garbled_ngspice.txt", "unparsed value"),
                                        ("kit_compare_short_ngspice.txt", "missing")])
def test_garbled_or_missing_ngspice_measure_fails(tmp_path, environment, case, says):
    print(f"ngspice output {case}")
    with pytest.raises(CharacteriseError, match=says):
        kit_compare.run(environment, fake_ngspice(tmp_path, case), kit_netlist=KIT_NETLIST,
                        liberty=LIBERTY)


def test_ngspice_error_exit_fails(tmp_path, environment):
    print("ngspice exits with 1")
    with pytest.raises(CharacteriseError, match="exited with 1"):
        kit_compare.run(environment, fake_ngspice(tmp_path, "kit_compare_short_ngspice.txt", 1),
                        kit_netlist=KIT_NETLIST, liberty=LIBERTY)


def test_missing_kit_netlist_fails(tmp_path, environment):
    print("kit netlist missing")
    with pytest.raises(kit_compare.BenchError, match="not found"):
        kit_compare.run(environment, kit_netlist=tmp_path / "none.spice", liberty=LIBERTY)

    # the script itself, from a folder with no build/extracted
    print("kit_compare.py started where the kit netlist is missing")
    result = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "sg13g2_dfrbpq_1.spice not found" in result.stderr
    assert " = " not in result.stdout


def test_missing_ilseq_liberty_fails(tmp_path, environment):
    print("ilseq Liberty missing")
    with pytest.raises(kit_compare.BenchError, match="Liberty .* not found"):
        kit_compare.run(environment, kit_netlist=KIT_NETLIST, liberty=tmp_path / "none.lib")
    with pytest.raises(kit_compare.BenchError):
        kit_compare.liberty_timing(tmp_path / "none.lib", kit_compare.CELL, kit_compare.LOAD)


# ngspice

def test_clock_to_q_agrees_with_liberty_at_heavy_load(tmp_path, environment):
    corner = kit_compare.read_environment(environment)
    cells = kit_compare.read_cells(NETLIST, KIT_NETLIST)
    parts = kit_compare.write_parts(cells, VDD, HEAVY_LOAD, sweeps={})
    assert [part[0] for part in parts] == ["timing"]
    spice = kit_compare.Bench(tmp_path / "run", corner, environment["SIGNOFF_HEADER"], NETLIST,
                              KIT_NETLIST)
    print(f"ngspice: both cells at {HEAVY_LOAD} pF")
    values = spice.run_parts("heavy_load", f"load {HEAVY_LOAD:g} pF", parts)
    bench = kit_compare.clock_to_q(values, "ilseq", VDD)
    liberty = kit_compare.liberty_timing(LIBERTY, kit_compare.CELL, HEAVY_LOAD)
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        error = bench[edge] / liberty[edge] - 1
        swapped = bench[edge] / liberty[other] - 1
        print(f"Q {edge}: bench {bench[edge]:.1f} ps, Liberty {liberty[edge]:.1f} ps ({error:+.2%}),"
              f" against cell_{other} {liberty[other]:.1f} ps ({swapped:+.2%})")
        assert abs(error) <= 0.03
        assert abs(swapped) > 0.05


def test_pair_holds_with_en_low_and_takes_d_with_en_high(tmp_path, environment):
    # Q after edges 1, 5 and 9: EN is low from 2 to 6 ns, D changes at 3 ns
    kits, pair = kit_compare.kit_side(ENABLE_PORTS, KIT_NETLIST, MUX_NETLIST)
    corner = study.Corner("typ_1p20V_25C", "tt", VDD, 25)
    slew, stop = kit_compare.SLEW, kit_compare.STOP
    pulses = [(edge, edge + kit_compare.HIGH) for edge in kit_compare.EDGES]
    clock = f"PWL({kit_compare.clock_pwl(VDD, pulses, slew, stop)})"
    enable = f"PWL({kit_compare.level_pwl(VDD, 1, [(2.0, 0), (6.0, 1)], slew, stop)})"
    lines, names, expected = [], [], {}
    for start in (0, 1):
        copy = kit_compare.Copy("kit", f"held{start}", pair.name, pair.ports, VDD, kit_compare.LOAD)
        data = kit_compare.level_pwl(VDD, start, [(3.0, 1 - start)], slew, stop)
        lines += copy.lines(clock, f"PWL({data})", enable)
        for k, (time, level) in enumerate(((4.9, start), (8.9, start), (11.8, 1 - start))):
            lines.append(copy.level(f"level{k}", time))
            names.append(f"{copy.id}_level{k}")
            expected[f"{copy.id}_level{k}"] = level
    deck = study.header(None, corner, kits, environment["SIGNOFF_HEADER"])
    deck = "pair hold check\n" + deck + "\n".join(lines + [kit_compare.tran("delay", stop), ".end"]) + "\n"
    print(f"ngspice: {kit_compare.PAIR}, EN low over the second edge")
    values = study.run_deck(tmp_path / "pair", deck, names)
    for name, level in expected.items():
        print(f"{name}: {values[name]:.3f} V, expected {level}")
        assert abs(values[name] / VDD - level) <= kit_compare.LOW_FRACTION
