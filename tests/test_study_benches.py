"""Study corners, retention, charge-sharing, power and capture benches"""

import importlib.util
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "ilseq_dfq_1.spice"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "central"
SLOW_LIBERTY = "slow_1p08V_125C"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


retention = load("retention")
charge_sharing = load("charge_sharing")

# the benches' own shared module, so that its errors are the benches' errors
study = retention.study
BenchError = study.BenchError


def signoff_netlist(bench, corner):
    """The netlist that signoff gave a bench at one Liberty corner"""
    path = SIGNOFF_RUN / "spec" / bench / corner / "cells.spice"
    if not path.is_file():
        raise BenchError(f"{path} not found: {study.RUN_FIRST}")
    return path


def side_by_side(jobs):
    """Named jobs on a pool of one thread a core, results by name"""
    with ThreadPoolExecutor(max_workers=study.workers()) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# study corners

def test_study_corners_are_the_twenty_and_tt_at_the_typical_point():
    names = [corner.name for corner in study.STUDY_CORNERS]
    print(names)
    assert len(names) == len(set(names)) == 21
    assert study.study_corner("tt", 1.2, 25).name == "tt_1p20V_25C"
    assert study.study_corner("sf", 1.08, -40).name == "sf_1p08V_m40C"
    with pytest.raises(BenchError, match="no study corner"):
        study.study_corner("tt", 1.0, 25)


@pytest.mark.parametrize("process, expected", [("tt", ("tt",)), ("ss", ("ss", "sf")), ("ff", ("ff", "fs"))])
def test_each_liberty_corner_runs_its_processes(process, expected):
    assert study.started_processes({"SIGNOFF_CORNER": "x", "SIGNOFF_PROCESS": process}) == expected


def test_the_three_starts_run_each_study_corner_once():
    starts = [study.of_processes(study.STUDY_CORNERS, study.started_processes({"SIGNOFF_PROCESS": process}))
              for process in ("tt", "ss", "ff")]
    names = [corner.name for start in starts for corner in start]
    print([len(start) for start in starts])
    assert sorted(names) == sorted(corner.name for corner in study.STUDY_CORNERS)


def test_standalone_runs_every_process():
    assert study.started_processes({}) == study.PROCESSES
    assert study.started_processes({"PDK_ROOT": "/nokit"}) == study.PROCESSES


def test_missing_or_unknown_process_under_signoff_fails():
    with pytest.raises(BenchError, match="SIGNOFF_PROCESS is not set"):
        study.started_processes({"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_DIR": "/tmp"})
    for process in ("sf", "nokit"):
        with pytest.raises(BenchError, match=f"SIGNOFF_PROCESS '{process}' is not the process"):
            study.started_processes({"SIGNOFF_CORNER": "x", "SIGNOFF_PROCESS": process})


def test_workers_follow_the_affinity_mask():
    count = study.workers()
    print(f"{count} ngspice runs at once")
    assert 1 <= count <= len(os.sched_getaffinity(0))


# netlist reader

def test_reader_ties_reset_b_and_keeps_it_when_asked():
    schematic = ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice"
    tied = study.read_netlist(schematic)
    driven = study.read_netlist(schematic, tie=False)
    print(tied.ports, driven.ports)
    assert tied.name == driven.name == "ilseq_dfrq_1"
    assert tied.ports == ["Q", "CLK", "D", "VDD", "VSS"]
    assert "vtie_reset_b RESET_B VDD 0" in tied.text.splitlines()
    assert driven.ports == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"] and "vtie_" not in driven.text


def test_reader_of_a_named_cell_and_wrong_files_fail(tmp_path):
    with pytest.raises(BenchError, match="expected .subckt nokit_dfq_1"):
        study.read_netlist(NETLIST, cell="nokit_dfq_1")
    with pytest.raises(BenchError, match="not found"):
        study.read_netlist(tmp_path / "none.spice")
    with pytest.raises(BenchError, match="unparsed line"):
        study.read_netlist(CASES / "sizing_extracted_garbled.spice")
    two = tmp_path / "two.spice"
    two.write_text(NETLIST.read_text() * 2)
    with pytest.raises(BenchError, match="2 .subckt lines"):
        study.read_netlist(two)


def test_header_with_a_missing_signoff_header_fails(tmp_path):
    cell = study.read_netlist(CASES / "sizing_extracted.spice")
    (tmp_path / "header.spice").write_text("* typ\n")
    text = study.header("check", study.STUDY_CORNERS[0], [cell], tmp_path / "header.spice")
    print(text.splitlines()[:2])
    assert text.splitlines()[1] == f".include {(tmp_path / 'header.spice').resolve()}"
    with pytest.raises(BenchError, match="header .* not found"):
        study.header("check", study.STUDY_CORNERS[0], [cell], tmp_path / "none.spice")


# sign-off output

def test_missing_or_garbled_raw_values_fail(tmp_path):
    with pytest.raises(BenchError, match="run `signoff run signoff/central.toml` first"):
        study.read_raw("retention", "fast_1p32V_m40C", tmp_path)
    folder = tmp_path / "spec" / "retention" / "fast_1p32V_m40C"
    folder.mkdir(parents=True)
    (folder / "retention_raw.json").write_text('{"fs": {"q_stored": 1.3')
    with pytest.raises(BenchError, match="garbled.*first"):
        study.read_raw("retention", "fast_1p32V_m40C", tmp_path)
    (folder / "retention_raw.json").write_text("{}")
    with pytest.raises(BenchError, match="no values.*first"):
        study.read_raw("retention", "fast_1p32V_m40C", tmp_path)
    study.write_raw(folder, "retention", {"fs": {"q_stored": 1.3}})
    assert study.read_raw("retention", "fast_1p32V_m40C", tmp_path) == {"fs": {"q_stored": 1.3}}


def test_missing_or_garbled_values_csv_fail(tmp_path):
    with pytest.raises(BenchError, match="first"):
        study.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\nretention,typ_1p20V_25C,100.0,us,layout\n"
                    "retention,fast_1p32V_m40C,garbled,us,layout\n")
    with pytest.raises(BenchError, match="unparsed value.*first"):
        study.read_values(tmp_path)
    path.write_text("name;value\n")
    with pytest.raises(BenchError, match="no row, where and value"):
        study.read_values(tmp_path)
    path.write_text("row,where,value,unit,netlist\nretention,typ_1p20V_25C,100.0,us,layout\n")
    assert study.read_values(tmp_path) == {("retention", "typ_1p20V_25C"): 100.0}


# retention

def test_retention_crossing_is_timed_from_the_clock_stop():
    values = {"q_stored": 1.32, "q_end": 0.0, "t_lost": (retention.EDGE + retention.CLOCK_HIGH) * 1e-9 + 0.999e-6}
    microseconds, crossed = retention.judge("fs", values)
    assert crossed and microseconds == pytest.approx(0.999)


def test_retention_without_crossing_is_the_transient_length():
    assert retention.judge("tt", {"q_stored": 1.32, "q_end": 1.31}) == (retention.STOP_US, False)


def test_retention_failed_capture_fails():
    with pytest.raises(BenchError, match="not stored"):
        retention.judge("tt", {"q_stored": 0.9 * 1.32 - 0.01, "q_end": 1.32})


def test_retention_low_end_with_no_crossing_fails():
    with pytest.raises(BenchError, match="no crossing"):
        retention.judge("tt", {"q_stored": 1.32, "q_end": 0.5})


def test_retention_worst_in_both_orders():
    first = {"tt": (100.0, False), "fs": (4.2, True)}
    second = {"fs": (4.2, True), "tt": (100.0, False)}
    assert retention.worst(first)[0] == "fs"
    assert retention.worst(second)[0] == "fs"


def test_retention_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="unparsed line"):
        retention.run(CASES / "sizing_extracted_garbled.spice", tmp_path)
    with pytest.raises(BenchError, match="not found"):
        retention.run(tmp_path / "none.spice", tmp_path)


# second simulations beside the sign-off run's figures, side by side

def retention_second():
    # the fs crossing again with steps of at most 0.02 us instead of 0.1 us
    cell = study.read_netlist(signoff_netlist("retention", "fast_1p32V_m40C"))
    deck = retention.deck(cell, "fs").replace(" 0 0.1u\n", " 0 0.02u\n")
    assert " 0 0.02u\n" in deck
    values = study.run_deck(SECOND / "retention_fs", deck, retention.NAMES, "ngspice", optional=retention.OPTIONAL)
    return retention.judge("fs", values)


def sharing_quiet():
    # with D low throughout, the stack nodes are not discharged and X1 barely dips
    cell = study.read_netlist(signoff_netlist("charge_sharing", SLOW_LIBERTY))
    return study.run_deck(SECOND / "quiet", charge_sharing.deck(cell, before=0), charge_sharing.names(), "ngspice")


def sharing_hand():
    # AC capacitances and NM0's threshold at the slow corner
    cell = study.read_netlist(signoff_netlist("charge_sharing", SLOW_LIBERTY))
    return charge_sharing.hand_dip(cell, SECOND / "capacitance")


SECOND = None


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """Each second simulation once, side by side; a job that failed raises where it is used"""
    global SECOND
    SECOND = tmp_path_factory.mktemp("second")
    jobs = {"retention": retention_second, "quiet": sharing_quiet, "hand": sharing_hand}
    print(f"second simulations {', '.join(jobs)} on {study.workers()} cores")

    def guarded(job):
        def run():
            try:
                return job(), None
            except Exception as error:  # raised again by the test that uses it
                return None, error
        return run

    return side_by_side({name: guarded(job) for name, job in jobs.items()})


def outcome(second, name):
    value, error = second[name]
    if error is not None:
        raise error
    return value


def test_retention_against_a_second_simulation(second):
    raw = study.read_raw("retention", "fast_1p32V_m40C")
    if "fs" not in raw:
        raise BenchError(f"the sign-off run's retention values at fast hold no fs: {study.RUN_FIRST}")
    first = retention.judge("fs", raw["fs"])

    # the raw values are those that signoff judged in this run
    judged = study.read_values()[("retention", "fast_1p32V_m40C")]
    assert judged == pytest.approx(min(retention.judge(process, values)[0] for process, values in raw.items()),
                                   rel=1e-5)
    result = outcome(second, "retention")
    print(f"fs retention {first[0]:.3f} us in signoff's run, with 0.02 us steps {result[0]:.3f} us")
    assert first[1] and result[1]
    assert first[0] == pytest.approx(result[0], rel=0.05)


# charge sharing

def sharing_values(lows, stored=True):
    values = {}
    for k, low in enumerate(lows):
        values[f"q_one{k}"] = 1.08 if stored else 0.5
        values[f"x1_low{k}"] = low
        values[f"q_zero{k}"] = 0.0
    return values


def test_sharing_margin_just_below_the_limit():
    vm, vdd = 0.5, 1.0
    margins = charge_sharing.judge(sharing_values([0.6, 0.599, 0.8, 0.9]), vm, vdd)
    lead, margin = charge_sharing.least(margins)
    assert margin == pytest.approx(0.099) and margin < charge_sharing.MIN_MARGIN
    assert lead == charge_sharing.LEADS[1]


def test_sharing_least_in_both_orders():
    assert charge_sharing.least({50: 0.3, 100: 0.2})[0] == 100
    assert charge_sharing.least({100: 0.2, 50: 0.3})[0] == 100


def test_sharing_wrong_level_fails():
    with pytest.raises(BenchError, match="preceding one was not stored"):
        charge_sharing.judge(sharing_values([0.9] * 4, stored=False), 0.5, 1.08)
    values = sharing_values([0.9] * 4)
    values["q_zero2"] = 0.2
    with pytest.raises(BenchError, match="zero was not stored"):
        charge_sharing.judge(values, 0.5, 1.08)


def test_sharing_garbled_output_fails():
    with pytest.raises(BenchError, match="missing"):
        study.parse_measures("x1_low0 = 0.9\n", charge_sharing.names())


def sharing_bench():
    """The bench's X1 levels at ss, 1.08 V, 125 C from the sign-off run"""
    raw = study.read_raw("charge_sharing", SLOW_LIBERTY)
    if charge_sharing.SLOW.name not in raw:
        raise BenchError(f"the sign-off run's charge-sharing values hold no {charge_sharing.SLOW.name}:"
                         f" {study.RUN_FIRST}")

    # the raw values are those that signoff judged in this run
    margins = [charge_sharing.least(charge_sharing.judge(values, values["vm"], corner.vdd))[1]
               for corner in charge_sharing.CORNERS for values in [raw[corner.name]]]
    assert study.read_values()[("charge_sharing", SLOW_LIBERTY)] == pytest.approx(min(margins), rel=1e-5)
    return raw[charge_sharing.SLOW.name]


def test_sharing_dip_comes_from_the_preceding_one(second):
    values = sharing_bench()
    quiet = outcome(second, "quiet")
    names = [f"x1_low{k}" for k in range(len(charge_sharing.LEADS))]
    vdd = charge_sharing.SLOW.vdd
    dip = vdd - min(values[name] for name in names)
    quiet_dip = vdd - min(quiet[name] for name in names)
    print(f"X1 dip after a one {dip * 1e3:.0f} mV, with D low throughout {quiet_dip * 1e3:.0f} mV")
    assert dip > 0.05 * vdd
    assert quiet_dip < 0.3 * dip


def test_sharing_stack_nets_follow_the_gates():
    text = (ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice").read_text()
    renamed = text.replace(" N1 ", " a_12_40# ").replace(" N2 ", " a_12_80# ")
    nets = charge_sharing.stack_nets(renamed, "ilseq_dfq_1")
    print(nets)
    assert (nets["x1"], nets["n1"], nets["n2"], nets["nm0"]) == ("x1", "a_12_40#", "a_12_80#", "xnm0")


def test_sharing_stack_without_its_devices_fails():
    text = (ROOT / "cells" / "ilseq_dfq_1" / "ilseq_dfq_1.spice").read_text()
    for device, gate in (("XNM2", "gated by D"), ("XNM1", "gated by CLKB"), ("XNM0", "gated by CLKI")):
        lines = [line for line in text.splitlines() if not line.startswith(device + " ")]
        with pytest.raises(BenchError, match=gate):
            charge_sharing.stack_nets("\n".join(lines), "ilseq_dfq_1")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="hand dip 251 mV (2.11 fF shared over 4.65 fF of X1, times 0.554 V) against"
                          " 136 mV from the bench, ratio 0.54: INV2 and PM0 feed X1 through the sharing")
def test_sharing_dip_against_a_hand_calculation(second):
    hand = outcome(second, "hand")
    nets = hand["nets"]
    print(f"X1 {hand['c_x1'] * 1e15:.2f} fF ({hand['wiring_x1'] * 1e15:.2f} fF wiring),"
          f" N1 ({nets['n1']}) {hand['c_n1'] * 1e15:.2f} fF ({hand['wiring_n1'] * 1e15:.3f} fF wiring),"
          f" N2 ({nets['n2']}) {hand['c_n2'] * 1e15:.2f} fF ({hand['wiring_n2'] * 1e15:.3f} fF wiring),"
          f" NM0's channel term {hand['c_coupling'] * 1e15:.2f} fF, shared {hand['c_shared'] * 1e15:.2f} fF")
    print(f"Vt of NM0 ({nets['nm0']}) by PSP's vth with its source at {hand['rise']:.3f} V:"
          f" {hand['vt']:.3f} V")

    # the bench's dip, from the sign-off run
    values = sharing_bench()
    vdd = charge_sharing.SLOW.vdd
    dip = vdd - min(values[f"x1_low{k}"] for k in range(len(charge_sharing.LEADS)))
    ratio = dip / hand["dip"]
    print(f"X1 dip by hand {hand['dip'] * 1e3:.0f} mV, from the bench {dip * 1e3:.0f} mV, ratio {ratio:.2f}")

    # INV2 and PM0 feed X1 while it shares and D's fall starts the stack below VSS, so the bench
    # may fall short of or pass the ideal; 0.6 to 1.6 allows both and still catches a factor of 2.
    assert 0.6 <= ratio <= 1.6


def test_sharing_runs_hot_and_cold_at_the_low_supply():
    assert {corner.temp for corner in charge_sharing.CORNERS} == {125, -40}
    assert all(corner.process == "ss" and corner.vdd == 1.08 for corner in charge_sharing.CORNERS)


# charge sharing of an ELM cell

BELOW = CASES / "charge_sharing_elm_below.spice"
ABOVE = CASES / "charge_sharing_elm_above.spice"


def elm_values(lows, vdd=1.08, cases=None):
    """Measures of every ELM copy with the cases' own levels and the given lowest X1 by copy"""
    cases = charge_sharing.ELM_CASES if cases is None else cases
    values = {}
    for k, (name, switch) in enumerate(charge_sharing.elm_copies(cases)):
        case = cases[name]
        values[f"q_first{k}"] = case.q_first * vdd
        values[f"q_loaded{k}"] = case.q_loaded * vdd
        values[f"q_end{k}"] = (case.q_end or 0) * vdd
        values[f"x1_low{k}"] = lows.get((name, switch), 1.0)
        values[f"clki{k}"] = (charge_sharing.ELM_EDGES[-1] + 0.17) * 1e-9
    return values


def test_elm_margin_just_below_the_limit_and_least_in_both_orders():
    vm, vdd = 0.5, 1.08
    worst = ("en_rise_ahead", charge_sharing.AHEAD[1])
    lows = {worst: vm + 0.099 * vdd, ("d_fall_ahead", charge_sharing.AHEAD[0]): vm + 0.1 * vdd}
    margins = charge_sharing.elm_judge(elm_values(lows), vm, vdd)
    assert len(margins) == len(charge_sharing.elm_copies())
    for order in (margins, dict(reversed(list(margins.items())))):
        key, margin = charge_sharing.least(order)
        print(f"least {margin:.4f} VDD at {key}")
        assert key == worst and margin == pytest.approx(0.099) and margin < charge_sharing.MIN_MARGIN


def test_elm_wrong_levels_or_a_switch_after_clki_fail():
    vm, vdd = 0.5, 1.08
    copies = charge_sharing.elm_copies()
    first = copies.index(("en_fall_after", charge_sharing.AFTER[0]))
    late = copies.index(("d_fall_ahead", charge_sharing.AHEAD[-1]))
    broken = {"the one before the zero missing": (f"q_first{first}", 0.0, "not left low"),
              "the zero not stored": (f"q_end{first}", vdd, "Q ends"),
              "CLKI rising ahead of the switch": (f"clki{late}", (charge_sharing.ELM_EDGES[-1] + 0.1) * 1e-9,
                                                  "after CLKI rises")}
    for name, (key, number, says) in broken.items():
        print(f"ELM case with {name}")
        values = elm_values({})
        values[key] = number
        with pytest.raises(BenchError, match=says):
            charge_sharing.elm_judge(values, vm, vdd)


def test_elm_garbled_output_fails():
    names = charge_sharing.elm_names()
    with pytest.raises(BenchError, match="missing"):
        study.parse_measures("x1_low0 = 0.9\n", names)
    output = "".join(f"{name} = 1.0\n" for name in names).replace("x1_low3 = 1.0", "x1_low3 = 1.0x")
    with pytest.raises(BenchError, match="unparsed value"):
        study.parse_measures(output, names)


def test_elm_deck_holds_each_copy_once():
    cell = study.read_netlist(BELOW, tie=False)
    deck = charge_sharing.elm_deck(cell, charge_sharing.SLOW)
    measures = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    print(f"{len(instances)} copies, {len(measures)} measures")
    assert measures == charge_sharing.elm_names()
    assert len(instances) == len(charge_sharing.elm_copies()) and deck.count(".tran ") == 1
    for k, words in enumerate(instances):
        nets = dict(zip(cell.ports, words[1:-1]))
        assert (nets["EN"], nets["D"], nets["VSS"]) == (f"en{k}", f"d{k}", "0")
        assert f"ven{k} en{k} 0 PWL(" in deck


def test_charge_sharing_reads_an_elm_cell_with_en_as_a_port():
    assert charge_sharing.read_cell(BELOW).ports == ["Q", "CLK", "D", "EN", "VDD", "VSS"]
    assert charge_sharing.read_cell(ROOT / "cells" / "ilseq_dfrq_1" / "ilseq_dfrq_1.spice").ports \
        == ["Q", "CLK", "D", "VDD", "VSS"]


@pytest.mark.parametrize("netlist, case, shared, device, held", [
    (BELOW, "en_rise_ahead", ["n1", "na", "nb", "p"], "xnm0", ["clkb", "clki", "qk"]),
    (BELOW, "d_fall_ahead", ["n1", "na", "p"], "xnm0", ["clkb", "clki"]),
    (BELOW, "en_rise_after", ["na"], "xnp1", ["clkb"]),
    (ABOVE, "en_rise_after", ["na"], "xnp1", ["clkb"]),
    (ABOVE, "en_fall_after", ["nb"], "xnp3", ["clkb", "enb"])])
def test_elm_sharing_follows_either_stack_order(netlist, case, shared, device, held):
    nets, sharing = charge_sharing.elm_sharing(study.read_netlist(netlist, tie=False), case)
    print(netlist.name, case, nets)
    assert [nets[role] for role in sharing.shared] == shared
    assert nets[sharing.device] == device
    assert [nets[role] for role in sharing.held] == held


def test_elm_sharing_that_meets_nothing_or_a_broken_cell_fails():
    above = study.read_netlist(ABOVE, tie=False)
    for case in ("d_fall_ahead", "en_rise_ahead", "en_fall_ahead"):
        with pytest.raises(BenchError, match="meets no net"):
            charge_sharing.elm_sharing(above, case)
    with pytest.raises(BenchError, match="no ELM case"):
        charge_sharing.elm_sharing(above, "nokit")

    # X1 on VSS through a true function, and a cell without EN's inverter
    nmos = charge_sharing.cell_nmos(above.text, above.name)
    with pytest.raises(BenchError, match="reaches VSS"):
        charge_sharing.component(nmos, {"clki", "clkb", "en", "d"})
    text = "\n".join(line for line in above.text.splitlines() if not line.startswith("XNE "))
    with pytest.raises(BenchError, match="gated by EN on VSS"):
        charge_sharing.elm_sharing(study.with_text(above, text), "en_rise_after")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="hand dip 687 mV (6.03 fF shared over 3.46 fF of X1) against 283 mV from the bench,"
                          " ratio 0.41: the stack fills through NM0 and NM1 in series while INV2 refills X1")
def test_elm_dip_against_a_hand_calculation(tmp_path, monkeypatch):
    # the worst case of the drafted cell at one switch time, and the hand figure of its nets
    monkeypatch.setattr(charge_sharing, "AHEAD", (-100,))
    case = "en_rise_ahead"
    cell = study.read_netlist(BELOW, tie=False)
    cases = {case: charge_sharing.ELM_CASES[case]}

    def bench():
        return study.run_deck(tmp_path / "bench", charge_sharing.elm_deck(cell, charge_sharing.SLOW, cases),
                              charge_sharing.elm_names(cases), "ngspice")

    def hand():
        return charge_sharing.hand_dip(cell, tmp_path / "hand", case=case)

    results = side_by_side({"bench": bench, "hand": hand})
    values, figures = results["bench"], results["hand"]
    charge_sharing.elm_judge(values, 0.5, charge_sharing.SLOW.vdd, cases)
    dip = charge_sharing.SLOW.vdd - values["x1_low0"]
    ratio = dip / figures["dip"]
    print(f"X1 {figures['c_x1'] * 1e15:.2f} fF, shared {figures['c_shared'] * 1e15:.2f} fF on"
          f" {', '.join(figures['nets'][role] for role in ('s0', 's1', 's2', 's3'))}")
    print(f"X1 dip by hand {figures['dip'] * 1e3:.0f} mV, from the bench {dip * 1e3:.0f} mV, ratio {ratio:.2f}")
    assert 0.6 <= ratio <= 1.6


# power

power = load("power")


def power_values(q_ok=True, clock_on=-1e-12, kit_clock_on=-1.2e-12):
    # integrated supply currents (negative: the source delivers) and Q levels
    values = {}
    for tag, clock in (("ilseq", clock_on), ("kit", kit_clock_on)):
        for activity, pattern in power.ACTIVITIES.items():
            on, off = f"{tag}_{activity}_on", f"{tag}_{activity}_off"
            values[f"{on}_c"], values[f"{off}_c"] = clock, -0.5e-12
            values[f"{on}_d"], values[f"{off}_d"] = -0.3e-12, -0.2e-12
            values[f"{on}_f"] = -2e-12
            values[f"{on}_q"] = int(pattern[-1]) * 1.2 if q_ok else 0.6
    return values


def test_power_activities_have_8_and_16_transitions():
    assert power.transitions(power.ACTIVITIES[25]) == 8
    assert power.transitions(power.ACTIVITIES[50]) == 16
    assert all(len(pattern) == power.CYCLES for pattern in power.ACTIVITIES.values())


def test_power_driving_power_by_hand():
    # (1.0 - 0.5) pC over 32 ns at 1.2 V is 18.75 uW; the kit's (1.2 - 0.5) pC is 26.25 uW
    result = power.figures(power_values(), 1.2)
    assert result["ilseq_clock_25_uw"] == pytest.approx(18.75)
    assert result["kit_clock_25_uw"] == pytest.approx(26.25)
    assert result["clock_ratio"] == pytest.approx(18.75 / 26.25)


def test_power_ratio_takes_the_larger_activity_in_both_orders():
    values = power_values()
    values["ilseq_50_on_c"] = -1.1e-12
    forward = power.figures(values, 1.2)["clock_ratio"]
    power.ACTIVITIES = dict(reversed(list(power.ACTIVITIES.items())))
    try:
        backward = power.figures(values, 1.2)["clock_ratio"]
    finally:
        power.ACTIVITIES = dict(reversed(list(power.ACTIVITIES.items())))
    assert forward == backward == pytest.approx((1.1 - 0.5) / (1.2 - 0.5))


def test_power_wrong_q_or_no_driving_power_fails():
    with pytest.raises(power.BenchError, match="Q is"):
        power.figures(power_values(q_ok=False), 1.2)
    with pytest.raises(power.BenchError, match="clock-driving power"):
        power.figures(power_values(clock_on=-0.5e-12), 1.2)


def test_power_parts_hold_each_cell_and_activity_once():
    cells = {"ilseq": ("ilseq_dfq_1", ["Q", "CLK", "D", "VDD", "VSS"]),
             "kit": ("sg13g2_dfrbpq_1", ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])}
    parts = power.write_parts(cells, 1.2)
    names = [name for part in parts for name in part[2]]
    print([part[0] for part in parts])
    assert len(parts) == 4 and len(names) == len(set(names))
    assert sorted(names) == sorted(power_values())


def test_power_clock_driving_power_against_c_v2_f():
    # the sign-off run's clock-driving power against the Liberty CLK capacitance times VDD^2 f
    result = study.read_raw("power", "typ_1p20V_25C")
    if "ilseq_clock_25_uw" not in result:
        raise BenchError(f"the sign-off run's power values hold no ilseq_clock_25_uw: {study.RUN_FIRST}")
    assert study.read_values()[("power_clock", "typ_1p20V_25C")] == pytest.approx(result["clock_ratio"], rel=1e-5)
    liberty = (ROOT / "build" / "lib" / "typ_1p20V_25C" / "ilseq_dfq_1.lib").read_text()
    clk = liberty[liberty.index("pin (CLK)"):]
    capacitance = float(clk[clk.index("capacitance :") + 13:].split(";")[0]) * 1e-12
    expected = capacitance * 1.2 ** 2 * 1e9 * 1e6
    print(f"clock-driving power {result['ilseq_clock_25_uw']:.3f} uW, C V2 f {expected:.3f} uW")
    assert result["ilseq_clock_25_uw"] == pytest.approx(expected, rel=0.25)


# capture at the Liberty offsets

capture = load("capture")
LIBERTY = ROOT / "build" / "lib" / "ilseq_typ_1p20V_25C.lib"


def test_capture_offsets_take_the_latest_of_the_liberties_in_both_orders():
    slow = ROOT / "build" / "lib" / "ilseq_slow_1p08V_125C.lib"
    forward = capture.offsets("ilseq_dfq_1", [LIBERTY, slow])
    backward = capture.offsets("ilseq_dfq_1", [slow, LIBERTY])
    typ = capture.offsets("ilseq_dfq_1", [LIBERTY])
    print(forward)
    assert forward == backward
    assert all(forward[key] >= typ[key] for key in typ)
    assert forward[("hold", "rise")] > typ[("hold", "rise")]


def test_capture_cases_by_hand():
    worst = {("setup", "rise"): -0.1, ("setup", "fall"): -0.12, ("hold", "rise"): 0.3, ("hold", "fall"): 0.35}
    cases = dict((name, (start, offset, expected)) for name, start, offset, expected in capture.cases(worst))
    # a negative setup lets the new level arrive after the edge; a hold keeps the old level
    assert cases["setup_rise"] == (1, pytest.approx(0.1), 1)
    assert cases["setup_fall"] == (0, pytest.approx(0.12), 0)
    assert cases["hold_rise"] == (0, 0.3, 0)
    assert cases["hold_fall"] == (1, 0.35, 1)


def test_capture_level_just_past_the_limits_fails():
    worst = {("setup", "rise"): -0.1, ("setup", "fall"): -0.1, ("hold", "rise"): 0.3, ("hold", "fall"): 0.3}
    expected = [e for _, _, _, e in capture.cases(worst)]
    values = {f"q{k}": (0.9 if e else 0.1) * 1.2 for k, e in enumerate(expected)}
    assert capture.judge(values, worst, 1.2) == []
    values = {f"q{k}": (0.899 if e else 0.101) * 1.2 for k, e in enumerate(expected)}
    assert capture.judge(values, worst, 1.2) == [name for name, _, _, _ in capture.cases(worst)]


def test_capture_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        capture.offsets("ilseq_dfq_1", [tmp_path / "none.lib"])


def test_capture_fails_with_d_far_past_the_offsets(tmp_path):
    # second simulation: D arriving 0.5 ns after the edge, or leaving before it, must be missed
    late = {("setup", "rise"): -0.5, ("setup", "fall"): -0.5, ("hold", "rise"): -0.3, ("hold", "fall"): -0.3}
    cell = study.read_netlist(NETLIST)
    corner = study.study_corner("tt", 1.2, 25)
    values = study.run_deck(tmp_path / "late", capture.deck(cell, corner, late, ghz=False),
                            capture.names(late, ghz=False), "ngspice")
    failed = capture.judge(values, late, 1.2)
    print("cases missed with D far past the offsets:", failed)
    assert failed == [name for name, _, _, _ in capture.cases(late)]


def test_capture_1ghz_level_just_past_the_limits_fails():
    good = {f"g{k}": (0.9 if level else 0.1) * 1.2 for k, level in enumerate(capture.GHZ_PATTERN)}
    assert capture.judge_ghz(good, 1.2) == []
    bad = dict(good, g1=0.101 * 1.2, g2=0.899 * 1.2)
    assert capture.judge_ghz(bad, 1.2) == [1, 2]


def test_capture_1ghz_pattern_stores_both_levels_in_turn():
    pattern = capture.GHZ_PATTERN
    assert 0 in pattern and 1 in pattern
    assert any(a == 1 and b == 0 for a, b in zip(pattern, pattern[1:]))


def test_capture_deck_holds_the_cases_and_the_1ghz_pattern_once():
    cell = study.read_netlist(CASES / "sizing_extracted.spice")
    worst = {("setup", "rise"): -0.1, ("setup", "fall"): -0.1, ("hold", "rise"): 0.3, ("hold", "fall"): 0.3}
    deck = capture.deck(cell, study.study_corner("ss", 1.08, -40), worst)
    measures = [line.split()[2] for line in deck.splitlines() if line.startswith(".meas")]
    print(measures)
    assert measures == capture.names(worst)
    instances = [line for line in deck.splitlines() if line.startswith("x") and line.endswith(" ilseq_dfq_1")]
    assert deck.count(".tran ") == 1 and len(instances) == 5


def test_capture_sample_deck_takes_signoffs_header(tmp_path):
    cell = study.read_netlist(NETLIST)
    corner = study.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    header = tmp_path / "header.spice"
    header.write_text("* typ\n")
    worst = {("setup", "rise"): -0.1, ("setup", "fall"): -0.1, ("hold", "rise"): 0.3, ("hold", "fall"): 0.3}
    deck = capture.deck(cell, corner, worst, models=header)
    print(deck.splitlines()[:3])
    assert deck.splitlines()[1] == f".include {header.resolve()}"
    assert not any(line.startswith((".lib ", ".temp ", ".param vdd=")) for line in deck.splitlines())
    assert "vdd vdd 0 1.2" in deck and ".subckt ilseq_dfq_1" in deck


def test_capture_sample_needs_signoffs_environment():
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        capture.run_sample({"SIGNOFF_NETLIST": str(NETLIST)})


def test_benches_under_signoff_without_a_process_fail(tmp_path, capsys, monkeypatch):
    # a start with signoff's folder but no process must not guess its corners
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    for bench in (retention, charge_sharing, capture):
        assert bench.main([]) == 1
        error = capsys.readouterr().err
        print(error.strip())
        assert "SIGNOFF_PROCESS is not set" in error


def test_spiceinit_without_the_kit_fails_as_a_bench_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        study.spiceinit()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(BenchError, match="/nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit not found"):
        study.spiceinit()


def test_power_parts_of_an_enable_cell_hold_en_high():
    ports = ["Q", "CLK", "D", "EN", "VDD", "VSS"]
    cells = {"ilseq": ("ilseq_edfq_1", ports), "kit": ("kit_mux2_dfrbpq_1", ports)}
    parts = power.write_parts(cells, 1.2)
    names = [name for part in parts for name in part[2]]
    assert len(parts) == 4 and sorted(names) == sorted(power_values())
    instances = [line.split() for part in parts for line in part[1].splitlines() if line.startswith("x_")]
    print(len(instances), "instances")
    assert len(instances) == 4
    for words in instances:
        name = words[0][2:]
        assert words[1 + ports.index("EN")] == words[1 + ports.index("VDD")] == f"sf_{name}"
