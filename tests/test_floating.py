# ----------------------------------------------------------------------------
# test_floating.py  floating-input command bench of the clamps
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import open_loop_latch, patched
from sleepshift import record
from sleepshift.benches import floating, static

ROOT     = Path(__file__).resolve().parents[1]
EXTRACT  = ROOT / "build" / "extracted"
GATED    = ROOT / "tests" / "cases" / "floating" / "lsupiso0_1_output_gated.spice"
SHIFTER  = "sleepshift__lsupiso0_1"
CLAMP    = "sleepshift__iso0p_1"
LIMIT_PA = 76.4
PYTHON   = sys.executable

TT = {"process": "tt", "vdd": 1.8, "temp": 25, "vpwrin": 1.2}


def write_header(folder, corner, options="gmin=1e-15", models=True):
    """A header as sign-off writes one: models, options, temperature, parameters."""
    lines = [f"* {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    if models:
        pdk_root = os.environ.get("PDK_ROOT")
        assert pdk_root, "PDK_ROOT is not set"
        lib = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
        assert lib.is_file(), f"{lib}: no combined models"
        lines.append(f'.lib "{lib}" {corner["process"]}')
    lines += [f".option seed=1 {options}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".param vpwrin={corner['vpwrin']}"]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bench(cell, folder, netlist, corner=TT, **header):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = write_header(folder, corner, **header)
    environment = dict(os.environ, SIGNOFF_CORNER=corner["process"], SIGNOFF_PROCESS=corner["process"],
                       SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_SEED="",
                       SIGNOFF_VPWRIN=str(corner["vpwrin"]), SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(path),
                       SIGNOFF_NETLIST=str(netlist), OMP_NUM_THREADS="1")
    return subprocess.run([PYTHON, "-m", "sleepshift.benches.floating", cell], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env=environment)


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def sweep_path(vdd, a_high, step=floating.STEP_V):
    """Times and A of a clean sweep in equal steps."""
    count = round(vdd / step)
    hold = [vdd if a_high else 0.0] * 3
    up = [k * vdd / count for k in range(count + 1)]
    down = up[::-1]
    a_values = hold + (down + up[1:] if a_high else up + down[1:])
    _, stop = floating.ramp_times(vdd)
    times = [stop * k / (len(a_values) - 1) for k in range(len(a_values))]
    return times, a_values


# ----------------------------------------------------------------------------
# Sweep checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a_high", [False, True])
def test_clean_sweep_passes_both_ways(a_high):
    times, a_values = sweep_path(1.8, a_high)
    floating.check_sweep(times, a_values, a_high, 1.8)


def test_step_just_inside_and_outside_ten_millivolts():
    # 182 steps of 9.89 mV pass, 176 steps of 10.23 mV fail
    times, a_values = sweep_path(1.8, False, step=0.0099)
    floating.check_sweep(times, a_values, False, 1.8)
    times, a_values = sweep_path(1.8, False, step=0.0102)
    with pytest.raises(static.BenchError, match="mV in one step"):
        floating.check_sweep(times, a_values, False, 1.8)


def test_short_or_wrong_sweeps_fail():
    times, a_values = sweep_path(1.8, False)
    with pytest.raises(static.BenchError, match="stopped"):
        floating.check_sweep(times[:-40], a_values[:-40], False, 1.8)
    with pytest.raises(static.BenchError, match="stopped"):
        floating.check_sweep([], [], False, 1.8)
    with pytest.raises(static.BenchError, match="and back"):
        floating.check_sweep(times, a_values, True, 1.8)
    short = [min(value, 1.7) for value in a_values]
    with pytest.raises(static.BenchError, match="and back"):
        floating.check_sweep(times, short, False, 1.8)
    backwards = times[:]
    backwards[10], backwards[11] = backwards[11], backwards[10]
    with pytest.raises(static.BenchError, match="backwards"):
        floating.check_sweep(backwards, a_values, False, 1.8)


def test_starts_of_the_shifter_and_of_a_clamp():
    shifter = floating.starts(static.CELLS[SHIFTER])
    assert [start.label() for start in shifter] == ["A_up_down pair_set", "A_up_down pair_reset",
                                                    "A_down_up pair_set", "A_down_up pair_reset"]
    clamp = floating.starts(static.CELLS[CLAMP])
    assert [start.label() for start in clamp] == ["A_up_down", "A_down_up"]
    with pytest.raises(static.BenchError):
        floating.starts(static.CELLS[SHIFTER], ())


def test_forced_state_and_enable_in_the_deck():
    cell = static.CELLS[SHIFTER]
    ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
    lines = floating.copy_lines(SHIFTER, cell, floating.Start("s1", False, False), ports, 1.8, ("SLEEP", 1))
    assert ".ic v(xs1.xh)=1.8 v(xs1.xb)=0" in lines
    assert "visleep_s1 SLEEP_s1 0 1.8" in lines and "vvvpwrin_s1 VPWRIN_s1 0 0" in lines
    assert any(line.startswith("via_s1 A_s1 0 pwl(0 0.0 0.2 0.0 1.2 1.8 2.2 0.0)") for line in lines), lines


def test_active_low_enable_is_held_low():
    name = "sleepshift__iso0n_1"
    ports = ["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"]
    lines = floating.copy_lines(name, static.CELLS[name], floating.Start("s0", False), ports, 1.8,
                                floating.ENABLES[name])
    assert "visleep_b_s0 SLEEP_B_s0 0 0.0" in lines
    assert floating.CLAMPS[name] == 0


def test_cell_without_an_enable_is_refused(tmp_path):
    with pytest.raises(static.BenchError, match="no clamp level"):
        floating.run("sleepshift__lsup_1", tmp_path, None, None, 1.8)
    with pytest.raises(static.BenchError, match="no enable is defined"):
        floating.run("sleepshift__nocell", tmp_path, None, None, 1.8, cell=static.CELLS["sleepshift__iso0p_1"],
                     clamp=0)


# ----------------------------------------------------------------------------
# Held state
# ----------------------------------------------------------------------------
def test_pair_split_just_inside_and_outside():
    cell = static.CELLS[SHIFTER]
    start = floating.Start("s0", False, True)
    assert floating.held_state(cell, start, {"xb": 1.8, "xh": 0.89}, 1.8) is True
    assert floating.held_state(cell, start, {"xb": 0.89, "xh": 1.8}, 1.8) is False
    for xb, xh in ((1.8, 0.91), (0.91, 1.8), (1.34, 1.40)):
        with pytest.raises(static.BenchError, match="metastable"):
            floating.held_state(cell, start, {"xb": xb, "xh": xh}, 1.8)


def test_undriven_node_is_left_out_of_a_small_split():
    cell = static.CELLS[SHIFTER]
    start = floating.Start("s1", False, False)
    loose = floating.FLOAT_NODES[SHIFTER]
    assert floating.held_state(cell, start, {"xb": 1.79, "xh": 0.9}, 1.8, loose) is True
    assert floating.held_state(cell, start, {"xb": 0.01, "xh": 0.9}, 1.8, loose) is False
    # xh lifted above VPWR by the start, seen at -40 C
    assert floating.held_state(cell, start, {"xb": 1.8, "xh": 2.019}, 1.8, loose) is True
    with pytest.raises(static.BenchError, match="metastable"):
        floating.held_state(cell, start, {"xb": 1.8, "xh": 2.019}, 1.8)
    with pytest.raises(static.BenchError, match="pair node xb"):
        floating.held_state(cell, start, {"xb": 1.1, "xh": 0.9}, 1.8, loose)
    with pytest.raises(static.BenchError, match="no driven node"):
        floating.held_state(cell, start, {"xb": 1.1, "xh": 0.9}, 1.8, ("xb", "xh"))


def test_clamp_has_no_pair():
    assert floating.held_state(static.CELLS[CLAMP], floating.Start("s0", False), {}, 1.8) is None


# ----------------------------------------------------------------------------
# Greatest over sweeps
# ----------------------------------------------------------------------------
def test_greatest_in_both_orders():
    first = floating.Sweep(floating.Start("s0", False), None, 3e-12, 0.6, 0.01, 1.8)
    second = floating.Sweep(floating.Start("s1", True), None, 2e-12, 1.8, 0.02, 0.0)
    for order in ([first, second], [second, first]):
        assert floating.greatest(order, "current") is first
        assert floating.greatest(order, "error") is second
    with pytest.raises(static.BenchError):
        floating.greatest([], "current")


def test_judge_takes_the_ramps_only():
    cell = static.CELLS[CLAMP]
    start = floating.Start("s0", False)
    names = floating.vectors(cell, start)
    times, a_values = sweep_path(1.8, False)
    currents = [-1e-12] * len(times)
    currents[0] = -5e-9
    currents[250] = -4e-12
    outputs = [0.0] * len(times)
    outputs[300] = 0.03
    table = {"time": times, names["a"]: a_values, names["vpwr"]: currents, names["vpb"]: [0.0] * len(times),
             names["x"]: outputs}
    sweep = floating.judge(cell, start, table, 1.8, 0)
    assert sweep.current == pytest.approx(4e-12) and sweep.a_at_i == pytest.approx(a_values[250])
    assert sweep.error == pytest.approx(0.03) and sweep.a_at_x == pytest.approx(a_values[300])
    iso1 = floating.judge(static.CELLS["sleepshift__iso1p_1"], start, table, 1.8, 1)
    assert iso1.error == pytest.approx(1.8)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_garbled_sweep_files_fail(tmp_path):
    with pytest.raises(static.BenchError, match="no sweep"):
        floating.read_table(tmp_path / "absent.txt", ["v(a_s0)"])
    path = tmp_path / "floating.txt"
    path.write_text(" time v(a_s0)\n 0 0\n")
    with pytest.raises(static.BenchError, match="no column"):
        floating.read_table(path, ["v(a_s0)", "v(x_s0)"])
    path.write_text(" time v(a_s0)\n 0 0\n 1 garbled\n")
    with pytest.raises(static.BenchError, match="unread row"):
        floating.read_table(path, ["v(a_s0)"])
    path.write_text(" time v(a_s0)\n 0 0\n 1\n")
    with pytest.raises(static.BenchError, match="values for"):
        floating.read_table(path, ["v(a_s0)"])
    path.write_text(" time v(a_s0)\n")
    with pytest.raises(static.BenchError, match="no rows"):
        floating.read_table(path, ["v(a_s0)"])


def test_missing_netlist_fails(tmp_path):
    result = bench(CLAMP, tmp_path, tmp_path / "absent.spice", models=False)
    assert result.returncode != 0 and "absent.spice" in result.stderr
    assert not figures(result.stdout)


def test_another_gmin_fails(tmp_path):
    result = bench(CLAMP, tmp_path, EXTRACT / f"{CLAMP}.spice", options="gmin=1e-12", models=False)
    assert result.returncode != 0 and "gmin" in result.stderr
    assert not figures(result.stdout)


def test_cell_without_a_clamp_fails(tmp_path):
    result = bench("sleepshift__lsup_1", tmp_path, EXTRACT / "sleepshift__lsup_1.spice", models=False)
    assert result.returncode != 0 and "clamp" in result.stderr
    assert not figures(result.stdout)


def test_failed_ngspice_run_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CLAMP} A SLEEP VGND VNB VPB VPWR X\nXN1 X A VGND VNB nokit_nfet w=1 l=1\n.ends\n")
    result = bench(CLAMP, tmp_path, netlist, models=False)
    assert result.returncode != 0 and "ngspice" in result.stderr
    assert not figures(result.stdout)


# ----------------------------------------------------------------------------
# Runs at tt 25 C
# ----------------------------------------------------------------------------
def test_output_gated_shifter_is_flagged(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = write_header(tmp_path, TT)
    _, sweeps = floating.run(SHIFTER, tmp_path, header, GATED, TT["vdd"], TT["temp"])
    worst = floating.greatest(sweeps, "current")
    assert worst.current * 1e12 > 1000 * LIMIT_PA
    assert worst.start.label() == "A_up_down pair_set" and 0.2 < worst.a_at_i < 0.9
    # each sweep holds the state it was forced into at A = 0 V
    assert [sweep.held for sweep in sweeps[:2]] == [True, False]
    # from XB low alone, or from the A = VPWR end alone, the fight is not seen
    others = [sweep for sweep in sweeps if sweep is not worst]
    assert floating.greatest(others, "current").current * 1e12 < LIMIT_PA


def test_clamp_bench_at_tt(tmp_path):
    netlist = EXTRACT / f"{CLAMP}.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist (signoff extract writes it)"
    result = bench(CLAMP, tmp_path, netlist)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert sorted(found) == ["i_max_pa", "x_error_v"]
    assert 0 < found["i_max_pa"] < 19.8 and 0 <= found["x_error_v"] < 0.05
    assert len(re.findall(r"(?m)^sweep A_(up_down|down_up) ", result.stdout)) == 2


# ----------------------------------------------------------------------------
# isolatch_1: D swept with SLEEP_B low from both stored values
# ----------------------------------------------------------------------------
LATCH     = "sleepshift__isolatch_1"
LATCH_CDL = ROOT / "cells" / f"{LATCH}.cdl"
LATCH_REC = ROOT / "cells" / f"{LATCH}.toml"
LATCH_PORTS = ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def latch_run(folder, netlist=LATCH_CDL, cell=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = write_header(folder, TT)
    return floating.run(LATCH, folder, header, netlist, TT["vdd"], TT["temp"], cell=cell)


def test_starts_of_the_latch():
    found = floating.starts(static.CELLS[LATCH], swept="D")
    assert [start.label() for start in found] == ["D_up_down stored_low", "D_up_down stored_high",
                                                  "D_down_up stored_low", "D_down_up stored_high"]
    assert floating.CLAMPS[LATCH] is None and floating.ENABLES[LATCH] == ("SLEEP_B", 0)


def test_latch_sweeps_d_with_sleep_b_low_from_its_stored_value():
    cell = static.CELLS[LATCH]
    start = floating.Start("s1", True, None, 1, "D")
    lines = floating.copy_lines(LATCH, cell, start, LATCH_PORTS, 1.8, floating.ENABLES[LATCH])
    assert "visleep_b_s1 SLEEP_B_s1 0 0.0" in lines
    assert "vid_s1 D_s1 0 pwl(0 1.8 0.2 1.8 1.2 0.0 2.2 1.8)" in lines
    assert [line for line in lines if line.startswith(".ic")] == [".ic v(xs1.fb)=1.8", ".ic v(xs1.store)=0"]
    assert floating.vectors(cell, start)["x"] == "v(q_s1)" and floating.vectors(cell, start)["a"] == "v(d_s1)"


def test_latch_inputs_must_be_its_data_and_enable():
    cell = static.CELLS[LATCH]
    assert floating.swept_input(LATCH, cell, ("SLEEP_B", 0)) == "D"
    with pytest.raises(static.BenchError, match="data and enable"):
        floating.swept_input(LATCH, cell, ("D", 0))
    with pytest.raises(static.BenchError, match="one other input"):
        floating.swept_input(LATCH, cell, ("SLEEP", 1))


def latch_table(cell, start, q_values):
    names = floating.vectors(cell, start)
    times, d_values = sweep_path(1.8, start.a_high)
    count = len(times)
    levels = {node: level * 1.8 for node, level in cell.latch.nodes(start.stored).items()}
    table = {"time": times, names["a"]: d_values, names["vpwr"]: [-1e-12] * count, names["vpb"]: [0.0] * count,
             names["x"]: q_values(count)}
    table |= {names[node]: [levels.get(node, 1.8)] * count for node in cell.internal}
    return table


@pytest.mark.parametrize("stored", [0, 1])
def test_latch_error_is_taken_from_the_stored_level(stored):
    cell = static.CELLS[LATCH]
    start = floating.Start("s0", False, None, stored, "D")

    def moved(count):
        values = [stored * 1.8] * count
        values[300] += -0.03 if stored else 0.03
        return values

    sweep = floating.judge(cell, start, latch_table(cell, start, moved), 1.8, None)
    assert sweep.held == stored
    assert sweep.error == pytest.approx(0.03)


@pytest.mark.parametrize("stored", [0, 1])
def test_latch_that_lost_its_value_in_the_hold_fails(stored):
    cell = static.CELLS[LATCH]
    start = floating.Start("s0", False, None, stored, "D")
    with pytest.raises(static.BenchError, match="did not hold"):
        floating.judge(cell, start, latch_table(cell, start, lambda count: [(1 - stored) * 1.8] * count), 1.8, None)


def test_latch_greatest_in_both_orders():
    low = floating.Sweep(floating.Start("s0", False, None, 0, "D"), 0, 1.4e-12, 0.3, 0.02, 1.8)
    high = floating.Sweep(floating.Start("s1", False, None, 1, "D"), 1, 1.9e-12, 0.1, 0.01, 0.0)
    for order in ([low, high], [high, low]):
        assert floating.greatest(order, "current") is high
        assert floating.greatest(order, "error") is low


def test_latch_bench_on_the_schematic(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = bench(LATCH, tmp_path, LATCH_CDL)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = re.findall(r"(?m)^sweep (D_\w+ stored_\w+)\s+held (\w+)\s", result.stdout)
    assert [(label.split()[1], held) for label, held in rows] == [
        ("stored_low", "low"), ("stored_high", "high"), ("stored_low", "low"), ("stored_high", "high")]
    found = figures(result.stdout)
    assert sorted(found) == ["i_max_pa", "x_error_v"]
    assert 0 < found["i_max_pa"] < 35.6 and 0 <= found["x_error_v"] < 0.05


def test_wrong_start_stops_the_latch_sweep(tmp_path):
    # the record names fb and store the wrong way round
    text = patched(LATCH_REC.read_text(), 'follows     = ["fb"]\ninverts     = ["store"]',
                   'follows     = ["store"]\ninverts     = ["fb"]')
    cell = static.from_record(record.parse(text, LATCH_REC, LATCH))
    with pytest.raises(static.BenchError, match="did not hold"):
        latch_run(tmp_path, cell=cell)


def test_latch_that_does_not_hold_stops_the_sweep(tmp_path):
    netlist = open_loop_latch(tmp_path)
    with pytest.raises(static.BenchError, match="did not hold"):
        latch_run(tmp_path / "run", netlist)


def test_latch_bench_on_the_extracted_cell(tmp_path):
    netlist = EXTRACT / f"{LATCH}.spice"
    assert netlist.is_file(), f"{netlist}: no extracted netlist (signoff extract writes it)"
    _, sweeps = latch_run(tmp_path, netlist)
    assert [sweep.held for sweep in sweeps] == [0, 1, 0, 1]
    assert all(sweep.error < 0.05 for sweep in sweeps)
