# ----------------------------------------------------------------------------
# test_block_cases.py  limit cases of the block checks
# ----------------------------------------------------------------------------
import pytest

from conftest import ROOT, openroad

ODB = ROOT / "build" / "block" / "6_final.odb"
CHECKS = ROOT / "block" / "checks.py"
PLANT = ROOT / "tests" / "cases" / "block" / "plant_cases.py"


@pytest.mark.parametrize("case, check, verdict, message", [
    ("shifters_one_short",    "shifters",   "FAIL", "shifters in the block, fewer than"),
    ("shifters_at_count",     "shifters",   "PASS", None),
    ("stripe_one_step_short", "shifters",   "FAIL", "under no met2 stripe of VPWRIN"),
    ("stripe_to_the_pin",     "shifters",   "PASS", None),
    ("vpwrin_pin_on_met1",    "shifters",   "FAIL", "VPWRIN pin on met1, not met2"),
    ("vpwrin_net_signal",     "shifters",   "FAIL", "net VPWRIN is SIGNAL, not POWER"),
    ("followpin_on_signal",   "followpins", "FAIL", "net is SIGNAL, not a supply"),
    ("two_ports_on_one_net",  "ports",      "FAIL", "shares its net with another port"),
])
def test_limit_cases(case, check, verdict, message):
    assert ODB.is_file(), f"{ODB}: run make block first"
    code, lines = openroad(PLANT, ODB, case)
    assert code == 0, lines
    assert f"plant: {check} {verdict}" in lines, lines
    if message:
        assert any(message in line for line in lines), lines


def test_database_without_a_block_fails(tmp_path):
    path = tmp_path / "no_block.odb"
    code, lines = openroad(PLANT, ODB, "no_block", path)
    assert code == 0 and path.is_file(), lines
    code, lines = openroad(CHECKS, path)
    assert code == 1
    assert lines == [f"checks: FAIL {path}: no block in the database"]
