# ----------------------------------------------------------------------------
# test_block.py  followpins, ports, shifters, cells and antennas of the block
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, openroad
from sleepshift import record

ODB = ROOT / "build" / "block" / "6_final.odb"
CHECKS = ROOT / "block" / "checks.py"
PLANT = ROOT / "tests" / "cases" / "block" / "plant.py"
FLOORPLAN = ROOT / "build" / "block" / "results" / "sky130hd" / "sleepshift_block" / "base" / "2_3_floorplan_tapcell.odb"
COLUMN = ROOT / "tests" / "cases" / "block" / "column.tcl"
WIDEST_SHIFTER_UM = 7.82
PIN_CLEARANCE_UM = 2.0
SHIFTER_CELLS = " ".join(name for name, found in record.library().items() if found.input_supply == "VPWRIN")


def test_final_block_passes():
    code, lines = openroad(CHECKS, ODB)
    assert code == 0, lines
    assert lines == ["checks: PASS followpins", "checks: PASS ports", "checks: PASS shifters", "checks: PASS cells",
                     "checks: PASS antennas"]


def test_missing_database_fails(tmp_path):
    code, lines = openroad(CHECKS, tmp_path / "absent.odb")
    assert code == 1
    assert lines == [f"checks: FAIL {tmp_path / 'absent.odb'}: no database"]


@pytest.mark.parametrize("case, followpins, ports, shifters, cells, antennas", [
    ("none",                     "PASS", "PASS", "PASS", "PASS", "PASS"),
    ("ground_on_even_edge",      "PASS", "PASS", "PASS", "PASS", "PASS"),
    ("ground_on_odd_edge",       "FAIL", "PASS", "PASS", "PASS", "PASS"),
    ("power_off_edge",           "FAIL", "PASS", "PASS", "PASS", "PASS"),
    ("port_reaches_a_flop",      "PASS", "FAIL", "PASS", "PASS", "PASS"),
    ("port_reaches_sleep",       "PASS", "FAIL", "PASS", "PASS", "PASS"),
    ("port_net_touchable",       "PASS", "FAIL", "PASS", "PASS", "PASS"),
    ("lower_port_reaches_clamp", "PASS", "FAIL", "PASS", "PASS", "PASS"),
    ("shifter_odd_edge",         "PASS", "PASS", "FAIL", "PASS", "PASS"),
    ("shifter_off_track",        "PASS", "PASS", "FAIL", "PASS", "PASS"),
    ("vpwrin_stripe_missing",    "PASS", "PASS", "FAIL", "PASS", "PASS"),
    ("clamp_missing",            "PASS", "PASS", "PASS", "FAIL", "PASS"),
    ("antenna_short_branch",     "PASS", "PASS", "PASS", "PASS", "PASS"),
    ("antenna_long_branch",      "PASS", "PASS", "PASS", "PASS", "FAIL"),
    ("wires_removed",            "PASS", "PASS", "PASS", "PASS", "FAIL"),
])
def test_planted_faults(case, followpins, ports, shifters, cells, antennas):
    assert ODB.is_file(), f"{ODB}: run make block first"
    code, lines = openroad(PLANT, ODB, case)
    assert code == 0, lines
    assert f"plant: followpins {followpins}" in lines
    assert f"plant: ports {ports}" in lines
    assert f"plant: shifters {shifters}" in lines
    assert f"plant: cells {cells}" in lines
    assert f"plant: antennas {antennas}" in lines


# ----------------------------------------------------------------------------
# Shifter column against the core's top, and the pin exclusion beside it
# ----------------------------------------------------------------------------
def column(rows_short, site=12, loose=False):
    binary = shutil.which("openroad")
    assert binary, "openroad is not installed"
    assert FLOORPLAN.is_file(), f"{FLOORPLAN}: run make block first"
    env = dict(os.environ, COLUMN_ODB=str(FLOORPLAN), COLUMN_ROWS_SHORT=str(rows_short), SHIFTER_SITE=str(site),
               SHIFTER_CELLS=SHIFTER_CELLS)
    if loose:
        env["COLUMN_LOOSE"] = "1"
    result = subprocess.run([binary, "-exit", "-no_init", str(COLUMN)], env=env, capture_output=True, text=True,
                            timeout=300)
    return [line for line in result.stdout.splitlines() if line.startswith(("column:", "shifters.tcl:"))]


@pytest.mark.parametrize("site", [12, 40])
def test_pin_exclusion_follows_the_column(site):
    lines = column(0, site)
    places = [re.fullmatch(r"shifters.tcl: (\S+) at ([0-9.]+) ([0-9.]+)", line) for line in lines[:-1]]
    assert len(places) == 12 and all(places), lines
    x = min(float(place.group(2)) for place in places)
    # lsup_2's VPWRIN pin lies one site left of the others', so it stands one site right
    for place in places:
        shift = 0.46 if ".double." in place.group(1) else 0.0
        assert float(place.group(2)) == pytest.approx(x + shift), lines
    low, high = f"{x - PIN_CLEARANCE_UM:.2f}", f"{x + WIDEST_SHIFTER_UM + PIN_CLEARANCE_UM:.2f}"
    assert lines[-1] == f"column: args -exclude bottom:{low}-{high} -exclude top:{low}-{high}"


def test_column_reaching_the_core_top_fits():
    lines = column(0)
    assert lines[-2] == "shifters.tcl: shiftiso\\[11\\].up at 11.04 70.72"


def test_column_one_row_over_the_core_top_stops():
    lines = column(1)
    assert lines == ["column: shifters FAIL shifters.tcl: 12 shifters need 65.28 um from y = 10.88 um, "
                     "above the core's top at y = 73.44 um"]


def test_pins_refuse_a_loose_shifter():
    lines = column(0, loose=True)
    assert lines[-1] == "column: pins FAIL pins.tcl: shift\\[0\\].single.up is not fixed in the shifter column"


# ----------------------------------------------------------------------------
# VPWRIN stripe one met2 space clear of the other supplies
# ----------------------------------------------------------------------------
PDN = FLOORPLAN.with_name("2_4_floorplan_pdn.odb")
STRIPE = ROOT / "tests" / "cases" / "block" / "stripe.tcl"


def stripe(shape, gap):
    binary = shutil.which("openroad")
    assert binary, "openroad is not installed"
    assert PDN.is_file(), f"{PDN}: run make block first"
    env = dict(os.environ, STRIPE_ODB=str(PDN), STRIPE_SHAPE=shape, STRIPE_GAP=str(gap), SHIFTER_CELLS=SHIFTER_CELLS)
    result = subprocess.run([binary, "-exit", "-no_init", str(STRIPE)], env=env, capture_output=True, text=True,
                            timeout=300)
    return [line for line in result.stdout.splitlines() if line.startswith("stripe:")]


@pytest.mark.parametrize("shape, gap, verdict", [
    ("wire", "none", "PASS"),
    ("wire", 140,    "PASS"),
    ("wire", 139,    "FAIL"),
    ("via",  140,    "PASS"),
    ("via",  139,    "FAIL"),
])
def test_stripe_clearance(shape, gap, verdict):
    lines = stripe(shape, gap)
    assert len(lines) == 1 and lines[0].startswith(f"stripe: {verdict}"), lines
    if verdict == "FAIL":
        assert "VDD has met2 from x = " in lines[0] and "within 0.140 um of the stripe" in lines[0]


# ----------------------------------------------------------------------------
# Isolation latches: the timer checks D against the enable's clock
# ----------------------------------------------------------------------------
LATCHES = ROOT / "block" / "latches.py"
SDC = ROOT / "block" / "constraint.sdc"
OUR_LIB = ROOT / "lib" / "sleepshift__tt_025C_1v80.lib"


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.ref", "sky130_fd_sc_hd", "lib",
                        "sky130_fd_sc_hd__tt_025C_1v80.lib")


def latch_lines(sdc, libs):
    assert ODB.is_file(), f"{ODB}: run make block first"
    binary = shutil.which("openroad")
    assert binary, "openroad is not installed"
    result = subprocess.run([binary, "-python", "-exit", str(LATCHES), str(ODB), str(sdc), *map(str, libs)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, [line for line in result.stdout.splitlines() if line.startswith("latches:")]


def test_latches_are_timed():
    code, lines = latch_lines(SDC, [kit_lib(), OUR_LIB])
    assert (code, lines) == (0, ["latches: PASS"])


def test_latches_without_their_clock_fail(tmp_path):
    text = SDC.read_text()
    assert text.count("create_clock -name hold_clock") == 1
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("\n".join(line for line in text.splitlines() if "hold_clock" not in line) + "\n")
    code, lines = latch_lines(sdc, [kit_lib(), OUR_LIB])
    assert code == 1 and lines[-1] == "latches: FAIL"
    assert sum("no setup check against a latch clock" in line for line in lines) == 2
    assert sum("no timed path from SLEEP_B" in line for line in lines) == 2


def test_latches_without_their_liberty_fail(tmp_path):
    code, lines = latch_lines(SDC, [kit_lib(), tmp_path / "absent.lib"])
    assert (code, lines) == (1, [f"latches: {tmp_path / 'absent.lib'}: no Liberty", "latches: FAIL"])
    code, lines = latch_lines(tmp_path / "absent.sdc", [kit_lib(), OUR_LIB])
    assert (code, lines) == (1, [f"latches: {tmp_path / 'absent.sdc'}: no constraints", "latches: FAIL"])


def test_latch_closing_on_the_wrong_edge_fails(tmp_path):
    text = OUR_LIB.read_text()
    assert text.count("setup_falling") == 1 and text.count("hold_falling") == 1
    lib = tmp_path / "rising.lib"
    lib.write_text(text.replace("setup_falling", "setup_rising").replace("hold_falling", "hold_rising"))
    code, lines = latch_lines(SDC, [kit_lib(), lib])
    assert code == 1 and lines[-1] == "latches: FAIL"
    assert sum("the timer reads a negative latch, the record a positive one" in line for line in lines) == 2


# ----------------------------------------------------------------------------
# Core utilisation after floorplan, at least 55%
# ----------------------------------------------------------------------------
UTILISATION = ROOT / "block" / "utilisation.py"


def utilisation_lines(odb, *least):
    binary = shutil.which("openroad")
    assert binary, "openroad is not installed"
    result = subprocess.run([binary, "-python", "-exit", str(UTILISATION), str(odb), *map(str, least)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, [line for line in result.stdout.splitlines() if line.startswith("utilisation:")]


def test_floorplan_utilisation_is_at_least_55_percent():
    assert FLOORPLAN.is_file(), f"{FLOORPLAN}: run make block first"
    code, lines = utilisation_lines(FLOORPLAN)
    assert code == 0 and lines[0].startswith("utilisation: PASS ") and lines[0].endswith("at least 55.00%"), lines


def test_utilisation_just_past_its_bound_fails():
    code, lines = utilisation_lines(FLOORPLAN)
    found = float(re.search(r"PASS ([0-9.]+)%", lines[0]).group(1)) / 100
    assert utilisation_lines(FLOORPLAN, round(found - 0.0001, 6))[0] == 0
    code, lines = utilisation_lines(FLOORPLAN, round(found + 0.0001, 6))
    assert code == 1 and lines[0].startswith("utilisation: FAIL ")


def test_utilisation_of_a_missing_database_fails(tmp_path):
    code, lines = utilisation_lines(tmp_path / "absent.odb")
    assert (code, lines) == (1, [f"utilisation: FAIL {tmp_path / 'absent.odb'}: no database"])
