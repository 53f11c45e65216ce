# ----------------------------------------------------------------------------
# test_benches.py  static and input-floor command benches of the cells
# ----------------------------------------------------------------------------
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import open_loop_latch, patched
from sleepshift import ngspice, record
from sleepshift.benches import static, vpwrin_min

ROOT     = Path(__file__).resolve().parents[1]
CELL     = "sleepshift__lsup_1"
NETLIST  = ROOT / "build" / "extracted" / f"{CELL}.spice"
GDS      = ROOT / "build" / "gds" / f"{CELL}.gds"
DECK     = ROOT / "tests" / "cases" / "second_sim" / "lsup_floor.sp"
PYTHON   = sys.executable

# corners as the specification gives them
TT = {"process": "tt", "vdd": 1.8, "temp": 25, "vpwrin": 1.2}
SS = {"process": "ss", "vdd": 1.6, "temp": -40, "vpwrin": 1.08}

# port order written into the second deck's instance
HRHC_PORTS = ["VGND", "VPWR", "VPB", "VNB", "X", "A", "VPWRIN"]


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"{path}: no combined models"
    return path


def write_header(folder, corner, options="gmin=1e-15", models=True):
    """A header as sign-off writes one: models, options, temperature, parameters."""
    lines = [f"* {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    if models:
        lines.append(f'.lib "{kit_models()}" {corner["process"]}')
    lines += [f".option seed=1 {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".param vpwrin={corner['vpwrin']}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(folder, corner, header, netlist):
    return dict(os.environ, SIGNOFF_CORNER=corner["process"], SIGNOFF_PROCESS=corner["process"],
                SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="",
                SIGNOFF_VPWRIN=str(corner["vpwrin"]), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), OMP_NUM_THREADS="1")


def bench(module, folder, corner, netlist=NETLIST, **header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = write_header(folder, corner, **header)
    return subprocess.run([PYTHON, "-m", f"sleepshift.benches.{module}", CELL], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=environment(folder, corner, path, netlist))


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def require_build():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"{NETLIST}: no extracted netlist (signoff extract writes it)"
    assert GDS.is_file(), f"{GDS}: no GDS (make cells writes it)"


# ----------------------------------------------------------------------------
# Checks of a state
# ----------------------------------------------------------------------------
def test_rails_just_inside_and_outside():
    static.check_rails({"xb": 0.179, "xh": 1.621}, 1.8)
    for volts in (0.181, 1.619, 0.9):
        with pytest.raises(static.BenchError, match="metastable"):
            static.check_rails({"xb": volts}, 1.8)


def test_pair_split_in_both_orders():
    static.check_pair({"xb": 1.8, "xh": 0.45}, ("xb", "xh"), True, 1.8)
    static.check_pair({"xb": 0.45, "xh": 1.8}, ("xb", "xh"), False, 1.8)
    with pytest.raises(static.BenchError):
        static.check_pair({"xb": 0.45, "xh": 1.8}, ("xb", "xh"), True, 1.8)
    with pytest.raises(static.BenchError):
        static.check_pair({"xb": 1.8, "xh": 0.45}, ("xb", "xh"), False, 1.8)
    # metastable point: 60 mV apart
    with pytest.raises(static.BenchError, match="metastable"):
        static.check_pair({"xb": 1.34, "xh": 1.40}, ("xb", "xh"), False, 1.8)


def test_states_of_the_shifter_and_of_a_clamp():
    found = static.states(static.CELLS[CELL])
    assert [(s.levels["A"], s.domain_on, s.pair_high) for s in found] == [
        (0, True, True), (1, True, False), (0, False, True), (0, False, False)]
    clamp = static.states(static.Cell(inputs=("A", "SLEEP")))
    assert [tuple(s.levels.values()) for s in clamp] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(s.domain_on and s.pair_high is None for s in clamp)


def test_greatest_in_both_orders():
    low = static.Result(static.State("s0", {"A": 0}, True), {}, 1e-12, 3e-12)
    high = static.Result(static.State("s1", {"A": 1}, True), {}, 2e-12, 1e-12)
    for order in ([low, high], [high, low]):
        assert static.greatest(order, "supply") == pytest.approx((2.0, high.state.label()))
        assert static.greatest(order, "domain") == pytest.approx((3.0, low.state.label()))
    with pytest.raises(static.BenchError):
        static.greatest([], "supply")


# ----------------------------------------------------------------------------
# Header, netlist and ngspice failures
# ----------------------------------------------------------------------------
def test_header_needs_gmin_and_one_temp(tmp_path):
    header = write_header(tmp_path, TT, options="reltol=1e-4", models=False)
    with pytest.raises(static.BenchError, match="gmin"):
        static.read_header(header)
    header.write_text(".option gmin=1e-15\n.temp 25\n.temp 100\n")
    with pytest.raises(static.BenchError, match="temp"):
        static.read_header(header)
    header.write_text(".option gmin=1e-15\n.temp hot\n")
    with pytest.raises(static.BenchError):
        static.read_header(header)
    header.write_text(".option gmin=1e-15\n.temp 25\n")
    with pytest.raises(static.BenchError, match="SIGNOFF_TEMP"):
        static.read_header(header, "100")
    with pytest.raises(static.BenchError):
        static.read_header(tmp_path / "absent.spice")


def test_static_refuses_another_gmin(tmp_path):
    result = bench("static", tmp_path, TT, options="gmin=1e-12", models=False)
    assert result.returncode != 0 and "gmin" in result.stderr
    assert "i_max_pa" not in result.stdout


@pytest.mark.parametrize("module", ["static", "vpwrin_min"])
def test_missing_netlist_fails(tmp_path, module):
    result = bench(module, tmp_path, SS, netlist=tmp_path / "absent.spice", models=False)
    assert result.returncode != 0 and "absent.spice" in result.stderr
    assert not figures(result.stdout)


def test_failed_ngspice_run_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELL} A VGND VNB VPB VPWR VPWRIN X\nXN1 xb A VGND VNB nokit_nfet w=1 l=1\n"
                       ".ends\n")
    result = bench("static", tmp_path, TT, netlist=netlist, models=False)
    assert result.returncode != 0 and "ngspice" in result.stderr
    assert not figures(result.stdout)
    with pytest.raises(static.BenchError):
        static.run_ngspice("* garbled\nr1 a\n.op\n.end\n", tmp_path, "garbled")


# ----------------------------------------------------------------------------
# Step search
# ----------------------------------------------------------------------------
LEVELS = vpwrin_min.steps(1.08)


def test_steps_fall_by_ten_millivolts():
    assert len(LEVELS) == 60 and LEVELS[0] == 1.08 and LEVELS[1] == 1.07
    assert LEVELS[-1] == pytest.approx(0.49)


def test_first_failure_ends_the_search():
    assert vpwrin_min.floor(LEVELS, [True, True, False]) == 1.07


def test_pass_after_failure_is_not_taken():
    assert vpwrin_min.floor(LEVELS, [True, False, True, True]) == 1.08
    assert vpwrin_min.floor(LEVELS, [True, True, True, False, True] + [True] * 55) == 1.06


def test_all_pass_reports_the_last_step():
    assert vpwrin_min.floor(LEVELS, [True] * 60) == pytest.approx(0.49)


def test_first_step_failure_is_no_floor():
    assert vpwrin_min.floor(LEVELS, [False]) is None
    assert vpwrin_min.floor(LEVELS, [False, True, True]) is None


def test_garbled_searches_fail():
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.floor(LEVELS, [])
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.floor(LEVELS, [True, True])
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.floor(LEVELS[:2], [True] * 3)
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.floor([1.0, 1.01], [True, False])


def test_first_step_failure_prints_no_figure(monkeypatch, capsys):
    header = static.Header(Path("header.spice"), "", -40.0, 1e-15, "gmin=1e-15")
    cases = {vpwrin_min.Case("kit inv_1 on A", True, 1.6): (None, [False]),
             vpwrin_min.Case("ideal A", False, 1.6): (0.9, [True] * 19 + [False])}
    monkeypatch.setattr(vpwrin_min, "run", lambda *args, **kwargs: (header, cases))
    for name, value in (("SIGNOFF_VDD", "1.6"), ("SIGNOFF_VPWRIN", "1.08"), ("SIGNOFF_PROCESS", "sf")):
        monkeypatch.setenv(name, value)
    assert vpwrin_min.main([CELL, "--out", "unused"]) != 0
    printed = capsys.readouterr()
    assert "vpwrin_min_v" not in printed.out and "vpwrin_min_worst_v" not in printed.out
    assert "vpwrin_min_ideal_v = 0.900" in printed.out
    assert "no step passed" in printed.err


def test_verdicts_out_of_order_fail():
    cases = [vpwrin_min.Case("ideal A", False, 1.6)]
    good = "verdict 0 1.080 1 1.6 0 1.6\nverdict 0 1.070 0 0.2 0 0.1\n"
    assert vpwrin_min.read_verdicts(good, cases, LEVELS, "log") == {0: [True, False]}
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.read_verdicts("verdict 0 1.070 1 1.6 0 1.6\n", cases, LEVELS, "log")
    with pytest.raises(vpwrin_min.BenchError):
        vpwrin_min.read_verdicts("verdict 0 1.080 1 garbled\n", cases, LEVELS, "log")


# ----------------------------------------------------------------------------
# Static bench on lsup_1 at tt
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def static_run(tmp_path_factory):
    require_build()
    return bench("static", tmp_path_factory.mktemp("static"), TT)


def test_static_bench_at_tt(static_run):
    assert static_run.returncode == 0, static_run.stdout + static_run.stderr
    found = figures(static_run.stdout)
    assert sorted(found) == ["i_in_max_pa", "i_max_pa", "i_off_domain_pa"]
    assert 0 < found["i_max_pa"] < 1e6 and 0 <= found["i_in_max_pa"] < 1e6


def test_off_states_hold_each_stored_state(static_run):
    assert static_run.returncode == 0, static_run.stderr
    rows = re.findall(r"(?m)^state A_low domain_off (pair_\w+) .* xb ([-0-9.]+) V xh ([-0-9.]+) V$", static_run.stdout)
    held = {pair: float(xb) - float(xh) for pair, xb, xh in rows}
    assert sorted(held) == ["pair_reset", "pair_set"]
    assert held["pair_set"] > 0.9 and held["pair_reset"] < -0.9


def test_bare_op_is_refused(tmp_path):
    require_build()
    header = write_header(tmp_path, TT)
    with pytest.raises(static.BenchError, match="metastable"):
        static.run(CELL, tmp_path, header, NETLIST, TT["vdd"], TT["vpwrin"], TT["temp"], nodeset=False)


# ----------------------------------------------------------------------------
# Input floor of lsup_1 at ss, -40 C
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def floor_run(tmp_path_factory):
    require_build()
    folder = tmp_path_factory.mktemp("vpwrin_min")
    return folder, bench("vpwrin_min", folder, SS)


def test_vpwrin_min_bench_at_ss(floor_run):
    folder, result = floor_run
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert sorted(found) == ["vpwrin_min_ideal_v", "vpwrin_min_ideal_worst_v", "vpwrin_min_v", "vpwrin_min_worst_v"]
    assert found["vpwrin_min_ideal_v"] <= found["vpwrin_min_v"] <= SS["vpwrin"]
    assert found["vpwrin_min_worst_v"] >= found["vpwrin_min_v"]
    assert found["vpwrin_min_ideal_worst_v"] >= found["vpwrin_min_ideal_v"]


def test_hrhc_devices_must_match(floor_run, tmp_path):
    folder, _ = floor_run
    hrhc = folder / "hrhc" / f"{CELL}.hrhc.spice"
    vpwrin_min.same_devices(hrhc, NETLIST)
    changed = tmp_path / "changed.spice"
    changed.write_text(re.sub(r"\bl=0\.15\b", "l=0.18", hrhc.read_text(), count=1))
    with pytest.raises(vpwrin_min.BenchError, match="different devices"):
        vpwrin_min.same_devices(changed, NETLIST)


def second_sim(folder, hrhc, level):
    folder.mkdir(parents=True)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(hrhc, folder / "lsup_1.hrhc.spice")
    (folder / "models.spice").write_text(f'.lib "{kit_models()}" ss\n')
    (folder / "level.spice").write_text(f".param vin={level:.3f}\n")
    ngspice.prepare(folder)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Transient solution failed" not in done.stdout and "aborted" not in done.stdout, done.stdout
    delays = dict(re.findall(r"(?m)^(delay_\w+)\s*=\s*(\S+)", done.stdout))
    # a measure that never crossed is absent or not a number: that edge did not switch
    names = ("delay_rise1", "delay_fall1", "delay_rise2")
    return all(re.fullmatch(r"[-+0-9.eE]+", delays.get(name, "")) and 0 < float(delays[name]) <= 20e-9
               for name in names)


def test_second_simulation_agrees_at_the_floor(floor_run, tmp_path):
    folder, result = floor_run
    assert result.returncode == 0, result.stderr
    level = figures(result.stdout)["vpwrin_min_ideal_v"]
    hrhc = folder / "hrhc" / f"{CELL}.hrhc.spice"
    assert static.subckt_ports(hrhc, CELL) == HRHC_PORTS
    assert second_sim(tmp_path / "floor", hrhc, level)
    assert not second_sim(tmp_path / "below", hrhc, round(level - 0.01, 3))


# ----------------------------------------------------------------------------
# Static bench on a clamp against the characteriser's leakage
# ----------------------------------------------------------------------------
def liberty_worst_pa(cell, lib):
    """Largest VPWR plus VPB leakage over the states of a cell in a Liberty, in pA."""
    text = lib.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?1nW', text)
    assert unit, f"{lib}: leakage unit is not 1nW"
    start = text.index(f'cell ("{cell}")')
    body = text[start:text.index('pg_pin ("VGND")', start)]
    states = {}
    for value, when, pg in re.findall(r'value : ([-0-9.]+);\s*when : "([^"]+)";\s*related_pg_pin : "(\w+)"', body):
        if pg in ("VPWR", "VPB"):
            states[when] = states.get(when, 0.0) + float(value)
    assert len(states) == 4, states
    return max(states.values()) / TT["vdd"] * 1e3


def test_static_bench_agrees_with_the_characteriser(tmp_path):
    cell = "sleepshift__iso0p_1"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist (signoff extract writes it)"
    header = write_header(tmp_path, TT)
    run = subprocess.run([PYTHON, "-m", "sleepshift.benches.static", cell], cwd=ROOT, capture_output=True,
                         text=True, timeout=600, env=environment(tmp_path, TT, header, netlist))
    assert run.returncode == 0, run.stdout + run.stderr
    bench_pa = figures(run.stdout)["i_max_pa"]
    liberty_pa = liberty_worst_pa(cell, ROOT / "lib" / "sleepshift__tt_025C_1v80.lib")
    # two decks written apart, on the same netlist: a factor of 2 or another state would show
    assert bench_pa == pytest.approx(liberty_pa, rel=0.02)


# ----------------------------------------------------------------------------
# lsupiso0_1: states, an undriven node in sleep, the enable held low
# ----------------------------------------------------------------------------
def test_states_of_the_shift_clamp():
    cell = static.CELLS["sleepshift__lsupiso0_1"]
    found = static.states(cell)
    assert [state.label() for state in found] == [
        "A_low SLEEP_low domain_on pair_set", "A_low SLEEP_high domain_on pair_set",
        "A_high SLEEP_low domain_on pair_reset", "A_high SLEEP_high domain_on pair_set",
        "A_low SLEEP_high domain_off pair_set"]


def test_enable_swings_to_vpwr_and_a_to_the_input_supply():
    cell = static.CELLS["sleepshift__lsupiso0_1"]
    state = static.State("s3", {"A": 1, "SLEEP": 1}, True, True)
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
    lines = static.state_lines("sleepshift__lsupiso0_1", cell, state, ports, 1.8, 1.2)
    assert any(line.startswith("via_s3 ") and line.endswith(" 1.2") for line in lines), lines
    assert any(line.startswith("visleep_s3 ") and line.endswith(" 1.8") for line in lines), lines


@pytest.mark.parametrize("levels, kept", [
    ({"A": 1, "SLEEP": 1}, ["xb"]),
    ({"A": 1, "SLEEP": 0}, ["xb", "xh"]),
    ({"A": 0, "SLEEP": 1}, ["xb", "xh"]),
])
def test_undriven_node_leaves_the_rail_check_in_its_state_only(levels, kept):
    cell = static.CELLS["sleepshift__lsupiso0_1"]
    state = static.State("s0", levels, True, True)
    voltages = {"xb": 1.8, "xh": 0.7}
    assert sorted(static.driven(cell, state, voltages)) == kept
    if kept == ["xb"]:
        static.check_rails(static.driven(cell, state, voltages), 1.8)
    else:
        with pytest.raises(static.BenchError, match="node xh"):
            static.check_rails(static.driven(cell, state, voltages), 1.8)


def test_floor_bench_holds_sleep_low_and_refuses_an_unknown_port():
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
    case = vpwrin_min.Case("ideal A", False, 1.6)
    lines = vpwrin_min.case_lines("cell", ports, case, 0)
    assert "vsleep_0 SLEEP_0 0 0" in lines
    with pytest.raises(vpwrin_min.BenchError, match="port EN"):
        vpwrin_min.case_lines("cell", ports + ["EN"], case, 0)


@pytest.mark.parametrize("xb, ok", [(1.8, True), (1.6, False), (0.0, False)])
def test_driven_side_of_a_pair_holds_its_set_rail(xb, ok):
    if ok:
        static.check_set_side({"xb": xb}, ("xb", "xh"), True, 1.8)
    else:
        with pytest.raises(static.BenchError, match="pair node xb"):
            static.check_set_side({"xb": xb}, ("xb", "xh"), True, 1.8)


def test_set_side_of_the_second_node():
    static.check_set_side({"xh": 0.05}, ("xb", "xh"), True, 1.8)
    with pytest.raises(static.BenchError, match="pair node xh"):
        static.check_set_side({"xh": 1.7}, ("xb", "xh"), True, 1.8)


def test_undriven_names_must_be_internal_nodes():
    with pytest.raises(static.BenchError, match="xq"):
        static.Cell(inputs=("A",), internal=("xb", "xh"), undriven={(1,): ("xq",)})


@pytest.mark.parametrize("off_pa, worst", [(7.4, "A_low SLEEP_high domain_off pair_set"),
                                           (3.0, "A_low SLEEP_high domain_on pair_set")])
def test_enable_held_off_state_counts_in_the_static_figure(off_pa, worst):
    cell = static.CELLS["sleepshift__lsupiso0_1"]
    found = static.states(cell)
    results = [static.Result(state, {}, (off_pa if not state.domain_on else 3.95 if i == 1 else 1.0) * 1e-12)
               for i, state in enumerate(found)]
    figures = {name: (value, label) for name, value, label in static.figures(cell, results)}
    assert figures["i_max_pa"][1] == worst
    assert figures["i_max_pa"][0] == pytest.approx(max(off_pa, 3.95))


def test_off_states_of_a_plain_shifter_stay_unjudged():
    cell = static.CELLS["sleepshift__lsup_1"]
    found = static.states(cell)
    results = [static.Result(state, {}, (5000.0 if not state.domain_on else 1.8) * 1e-12) for state in found]
    figures = {name: value for name, value, _ in static.figures(cell, results)}
    assert figures["i_max_pa"] == pytest.approx(1.8)
    assert figures["i_off_domain_pa"] == pytest.approx(5000.0)


# ----------------------------------------------------------------------------
# isolatch_1: states with a stored value, forced starts
# ----------------------------------------------------------------------------
LATCH     = "sleepshift__isolatch_1"
LATCH_CDL = ROOT / "cells" / f"{LATCH}.cdl"
LATCH_REC = ROOT / "cells" / f"{LATCH}.toml"
STORED    = re.compile(r"(?m)^state (D_\w+ SLEEP_B_\w+ domain_on(?: stored_\w+)?)\s+VPWR\+VPB\s+([-0-9.]+) pA .* "
                       r"Q ([-0-9.]+) V$")


def latch_cell(text=None):
    """The bench's view of isolatch_1 from its record, or from a patched copy of it."""
    text = LATCH_REC.read_text() if text is None else text
    return static.from_record(record.parse(text, LATCH_REC, LATCH))


def latch_run(folder, netlist=LATCH_CDL, cell=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    Path(folder).mkdir(parents=True, exist_ok=True)
    header = write_header(folder, TT)
    return static.run(LATCH, folder, header, netlist, TT["vdd"], temp=TT["temp"], cell=cell)


def test_states_of_the_latch():
    found = static.states(static.CELLS[LATCH])
    assert [state.label() for state in found] == [
        "D_low SLEEP_B_low domain_on stored_low", "D_low SLEEP_B_low domain_on stored_high",
        "D_low SLEEP_B_high domain_on",
        "D_high SLEEP_B_low domain_on stored_low", "D_high SLEEP_B_low domain_on stored_high",
        "D_high SLEEP_B_high domain_on"]


@pytest.mark.parametrize("stored, nodes", [(0, {"fb": 0.0, "store": 1.8}), (1, {"fb": 1.8, "store": 0.0})])
def test_stored_state_forces_each_storage_node(stored, nodes):
    cell = static.CELLS[LATCH]
    state = static.State("s1", {"D": 0, "SLEEP_B": 0}, True, None, stored)
    ports = ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    lines = static.state_lines(LATCH, cell, state, ports, 1.8, None)
    assert [line for line in lines if line.startswith(".nodeset")] == [
        f".nodeset v(xs1.{node})={level}" for node, level in nodes.items()]
    assert "visleep_b_s1 SLEEP_B_s1 0 0.0" in lines
    transparent = static.State("s2", {"D": 0, "SLEEP_B": 1}, True)
    assert not [line for line in static.state_lines(LATCH, cell, transparent, ports, 1.8, None)
                if line.startswith(".nodeset")]


def test_stored_output_just_inside_and_outside():
    static.check_stored(0.179, 0, 1.8)
    static.check_stored(1.621, 1, 1.8)
    for volts, stored in ((0.181, 0), (1.619, 1), (1.8, 0), (0.0, 1)):
        with pytest.raises(static.BenchError, match="did not hold"):
            static.check_stored(volts, stored, 1.8)


def test_storage_nodes_must_sit_at_their_levels():
    latch = static.CELLS[LATCH].latch
    static.check_storage({"fb": 1.79, "store": 0.01, "sleep": 1.8}, latch, 1, 1.8)
    with pytest.raises(static.BenchError, match="storage node fb"):
        static.check_storage({"fb": 0.01, "store": 0.01}, latch, 1, 1.8)
    with pytest.raises(static.BenchError, match="storage node store"):
        static.check_storage({"fb": 0.0, "store": 1.61}, latch, 0, 1.8)
    with pytest.raises(static.BenchError, match="not read"):
        static.check_storage({"fb": 0.0}, latch, 0, 1.8)


@pytest.mark.parametrize("old, new, message", [
    ("{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\", stored = 0 },",
     "{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\", stored = \"low\" },", "stored"),
    ("{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\", stored = 0 },",
     "{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\", stored = 2 },", "stored"),
    ("{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\", stored = 0 },",
     "{ levels = { D = 0, SLEEP_B = 0 }, domain = \"on\" },", "stored"),
    ("{ levels = { D = 0, SLEEP_B = 1 }, domain = \"on\" },",
     "{ levels = { D = 0, SLEEP_B = 1 }, domain = \"on\", stored = 1 },", "stored"),
    ("{ levels = { D = 1, SLEEP_B = 0 }, domain = \"on\", stored = 1 },",
     "{ levels = { D = 1, SLEEP_B = 0 }, domain = \"on\", stored = 0 },", "twice"),
])
def test_garbled_record_state_is_refused(old, new, message):
    with pytest.raises(record.RecordError, match=message):
        latch_cell(patched(LATCH_REC.read_text(), old, new))


@pytest.mark.parametrize("stored, message", [
    ({(0, 0): (0, 1), (1, 0): (0,)}, "not 0 and 1 once each"),
    ({(0, 0): (0, 1), (1, 0): (1, 1)}, "not 0 and 1 once each"),
    ({(0, 0): (0, 1), (1, 0): (0, 1), (0, 1): (0,)}, "does not hold"),
    ({(0, 0): (0, 1), (1, 0): (0, 1), (0, 0, 1): (0, 1)}, "of 2 inputs"),
])
def test_garbled_stored_values_stop_the_bench(stored, message):
    cell = dataclasses.replace(static.CELLS[LATCH], stored=stored)
    with pytest.raises(static.BenchError, match=message):
        static.states(cell)


def test_storage_nodes_must_be_probed():
    with pytest.raises(static.BenchError, match="storage nodes"):
        dataclasses.replace(static.CELLS[LATCH], internal=("fb", "sleep"))
    with pytest.raises(static.BenchError, match="without a latch"):
        static.Cell(inputs=("A",), stored={(0,): (0, 1)})


@pytest.mark.parametrize("worst", [0, 1, 3, 4])
def test_latch_worst_state_in_both_orders(worst):
    cell = static.CELLS[LATCH]
    found = static.states(cell)
    results = [static.Result(state, {}, (5.0 if k == worst else 1.0 + 0.1 * k) * 1e-12)
               for k, state in enumerate(found)]
    for order in (results, results[::-1]):
        figures = {name: (value, label) for name, value, label in static.figures(cell, order)}
        assert figures["i_max_pa"] == pytest.approx((5.0, found[worst].label()))


def test_ngspice_names_an_ignored_node_set(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = "* ignored node set\nr1 a 0 1k\nv1 a 0 1\n.nodeset v(b)=1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log = static.run_ngspice(deck, tmp_path, "ignored")
    with pytest.raises(static.BenchError, match="ignored a forced node"):
        static.check_forced(log, "ignored.log")
    static.check_forced(log.replace("ignored", "used").replace("non-existent", "existing"), "clean.log")


@pytest.fixture(scope="module")
def latch_bench(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("latch_static")
    header = write_header(folder, TT)
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD=str(TT["vdd"]),
                       SIGNOFF_TEMP=str(TT["temp"]), SIGNOFF_SEED="", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(LATCH_CDL), OMP_NUM_THREADS="1")
    return subprocess.run([PYTHON, "-m", "sleepshift.benches.static", LATCH], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=environment)


def test_latch_holds_each_stored_value_on_the_schematic(latch_bench):
    assert latch_bench.returncode == 0, latch_bench.stdout + latch_bench.stderr
    rows = {label: (float(current), float(q)) for label, current, q in STORED.findall(latch_bench.stdout)}
    assert sorted(rows) == sorted(state.label() for state in static.states(static.CELLS[LATCH]))
    for label, (_, q) in rows.items():
        high = "stored_high" in label or ("SLEEP_B_high" in label and "D_high" in label)
        assert q == pytest.approx(1.8 if high else 0.0, abs=0.01), label
    found = figures(latch_bench.stdout)
    assert sorted(found) == ["i_max_pa"]
    assert found["i_max_pa"] == pytest.approx(max(current for current, _ in rows.values()), abs=1e-3)


def test_wrong_start_stops_the_latch_bench(tmp_path):
    # the record names fb and store the wrong way round
    text = patched(LATCH_REC.read_text(), 'follows     = ["fb"]\ninverts     = ["store"]',
                   'follows     = ["store"]\ninverts     = ["fb"]')
    with pytest.raises(static.BenchError, match="did not hold"):
        latch_run(tmp_path, cell=latch_cell(text))


def test_latch_that_does_not_hold_stops_the_bench(tmp_path):
    netlist = open_loop_latch(tmp_path)
    with pytest.raises(static.BenchError, match="did not hold"):
        latch_run(tmp_path / "run", netlist)


def test_latch_holds_each_stored_value_on_the_extracted_cell(tmp_path):
    netlist = ROOT / "build" / "extracted" / f"{LATCH}.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist (signoff extract writes it)"
    _, _, results = latch_run(tmp_path, netlist)
    held = {result.state.stored: result.output for result in results if result.state.stored is not None}
    assert held == pytest.approx({0: 0.0, 1: 1.8}, abs=0.01)
    assert len(results) == 6
