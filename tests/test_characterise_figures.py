"""Characterised figures against hand calculations and second simulations"""

import json
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from ilseq import ROOT
from ilseq.characterise import spiceinit

CELL = "ilseq_dfq_1"
CORNER = "typ_1p20V_25C"
VDD = 1.2
# the characterisation database, one CORNER/CELL.json for each cell and corner
DATABASE = ROOT / "char"
MEASURED = DATABASE / CORNER / f"{CELL}.json"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# gate oxide of sg13_lv_nmos and sg13_lv_pmos (toxo in the kit's sg13g2_moslv_parm.lib)
EPSILON_OXIDE = 3.9 * 8.854e-12
TOX = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}


@pytest.fixture(scope="module")
def measured():
    assert MEASURED.is_file(), f"{MEASURED} is missing; run make library first"
    return json.loads(MEASURED.read_text())


def ngspice(folder, deck):
    """Run one deck of this file's own and return its measures"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output[-2000:]
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", output, re.MULTILINE)}


def side_by_side(runs):
    """Run (folder, deck) pairs at once, on no more workers than this process may use cores"""
    workers = min(len(runs), len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda run: ngspice(*run), runs))


def single_flop_deck(clock_slew, load, d_change, first_level=0, tmax="5p"):
    """One flip-flop: capture first_level at 2 ns, the other level at 6 ns; D changes at d_change ns"""
    pdk = os.environ["PDK_ROOT"]
    ramp = clock_slew / 0.6
    clock = []
    for edge in (2.0, 6.0):
        clock += [f"{edge - ramp / 2:.5f}n 0", f"{edge + ramp / 2:.5f}n {VDD}",
                  f"{edge + 2 - ramp / 2:.5f}n {VDD}", f"{edge + 2 + ramp / 2:.5f}n 0"]
    data_ramp = 0.0186 / 0.6
    low, high = (0, VDD) if first_level == 0 else (VDD, 0)
    data = [f"{d_change - data_ramp / 2:.5f}n {low}", f"{d_change + data_ramp / 2:.5f}n {high}"]
    edge = "rise" if first_level == 0 else "fall"
    return "\n".join([
        f"{CELL} second simulation",
        f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".temp 25",
        f".include {NETLIST}",
        f"vdd vdd 0 {VDD}",
        f"vclk clk 0 PWL(0 0 {' '.join(clock)} 12n 0)",
        f"vd d 0 PWL(0 {low} {' '.join(data)} 12n {high})",
        f"x1 q clk d vdd 0 {CELL}",
        f"cl q 0 {load}p",
        f".tran 1p 10n 0 {tmax}",
        f".meas tran tcq trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} {edge}=1 td=5n",
        ".meas tran qend find v(q) at=9.9n",
        ".end",
    ]) + "\n"


def test_far_corner_of_the_delay_tables(measured, tmp_path):
    print("second simulation of CLK to Q at 0.3 ns clock slew and 0.3 pF")
    slew = measured["clock_slews"][-1]
    load = measured["loads"][-1]
    tables = ((0, "cell_rise"), (1, "cell_fall"))
    results = side_by_side([(tmp_path / table, single_flop_deck(slew, load, 4.5, first))
                            for first, table in tables])
    for (first, table), values in zip(tables, results):
        second = values["tcq"] * 1e9
        listed = measured["delay"][table][-1][-1]
        other = measured["delay"]["cell_fall" if table == "cell_rise" else "cell_rise"][-1][-1]
        print(f"  {table}: table {listed:.4f} ns, second simulation {second:.4f} ns")
        assert abs(second - listed) <= 0.02 * listed

        # the other edge differs by far more, so a swapped table would fail here
        assert abs(second - other) > 0.05 * listed


def test_setup_lies_on_the_push_out(measured, tmp_path):
    print("second simulation of the rising setup at the fastest clock and data slews")
    setup = measured["constraints"]["setup_rise"][0][0]
    reference, at_setup, beyond = side_by_side([
        (tmp_path / "reference", single_flop_deck(0.0186, 0.001, 4.5)),
        (tmp_path / "at", single_flop_deck(0.0186, 0.001, 6.0 - setup - 0.002)),
        (tmp_path / "beyond", single_flop_deck(0.0186, 0.001, 6.0 - setup + 0.010))])
    reference = reference["tcq"]
    print(f"  setup {setup * 1e3:.1f} ps, reference {reference * 1e12:.1f} ps,"
          f" 2 ps before {at_setup['tcq'] * 1e12:.1f} ps")
    assert at_setup["qend"] > 0.9 * VDD
    assert at_setup["tcq"] <= 1.10 * reference
    assert beyond.get("qend", 0) < 0.9 * VDD or beyond["tcq"] > 1.10 * reference


def test_load_energy_is_c_v_squared(measured):
    print("supply energy difference between the lightest and heaviest load against C V2")
    vdd = measured["corner"]["vdd"]
    loads = measured["loads"]
    runs = measured["measured"]
    for slew in measured["clock_slews"]:
        values = runs[f"delay_{slew:g}"]
        light = -values["q_erise0"]
        heavy = -values["q_erise6"]
        settled = (values["endrise6"] - values["prerise6"]) - (values["endrise0"] - values["prerise0"])
        expected = (loads[-1] - loads[0]) * 1e-12 * vdd * vdd
        print(f"  clock slew {slew:g} ns: {vdd * (heavy - light) * 1e15:.1f} fJ against"
              f" {expected * 1e15:.1f} fJ (Q swing difference {settled:.3f} V)")
        assert abs(vdd * (heavy - light) - expected) <= 0.05 * expected


def test_clock_energy_follows_the_stored_level(measured):
    # with a stored one X1 discharges and X1B toggles on every edge, with a zero they stay
    print("clock pin energy with a stored one against a stored zero")
    rise_one = measured["delay"]["clk_rise_one"]
    rise_zero = measured["delay"]["clk_rise_zero"]
    for one, zero in zip(rise_one, rise_zero):
        assert one > 1.5 * zero


def test_clock_capacitance_against_the_gates(measured):
    print("CLK capacitance against the gate oxide of the clock input buffer and its wiring")
    gate = 0.0
    wiring = 0.0
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[2] == "CLK":
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            width = float(params["w"].rstrip("u")) * 1e-6
            length = float(params["l"].rstrip("u")) * 1e-6
            gate += EPSILON_OXIDE / TOX[words[5]] * width * length
        elif len(words) == 4 and words[0].startswith("Cw") and "CLK" in words[1:3]:
            wiring += float(words[3])
    hand = (gate + wiring) * 1e12
    capacitance = measured["capacitance"]["clock"]
    for value in capacitance["rise"] + capacitance["fall"]:
        print(f"  measured {value * 1e3:.2f} fF, gates and wiring {hand * 1e3:.2f} fF")
        assert hand / 1.5 < value < hand * 1.5


def test_run_count(measured):
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        path = DATABASE / corner / f"{CELL}.json"
        runs = json.loads(path.read_text())["runs"]
        print(f"  {corner}: {runs} ngspice runs")
        assert 0 < runs <= 260
