# ----------------------------------------------------------------------------
# test_config.py  generated configuration and a sixth clamp from its record
# ----------------------------------------------------------------------------
import dataclasses
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from sleepshift import config, record

NEW      = "sleepshift__iso0p_9"
TEMPLATE = "sleepshift__iso0p_1"


def run(folder, *args, timeout=300):
    return subprocess.run([sys.executable, *args], cwd=folder, capture_output=True, text=True, timeout=timeout)


# ----------------------------------------------------------------------------
# Committed files against a fresh generation
# ----------------------------------------------------------------------------
def test_committed_files_equal_a_fresh_generation():
    records = record.load_all()
    parts = (ROOT / config.PARTS).read_text()
    assert (ROOT / config.CONFIG).read_text() == config.text(records, parts)
    assert (ROOT / config.BLOCK).read_text() == config.block_text(records)


def test_check_fails_on_a_stale_file(tmp_path):
    for name in ("cells", "signoff", "block"):
        shutil.copytree(ROOT / name, tmp_path / name)
    assert config.main(["--root", str(tmp_path), "--check"]) == 0
    path = tmp_path / config.CONFIG
    path.write_text(path.read_text().replace('name       = "static_iso0n_1"\n', 'name       = "static_other"\n'))
    assert config.main(["--root", str(tmp_path), "--check"]) == 1


def test_parts_without_their_banner_or_garbled_fail():
    records = record.load_all()
    parts = (ROOT / config.PARTS).read_text()
    with pytest.raises(config.ConfigError, match="does not open with its banner"):
        config.text(records, "\n".join(parts.splitlines()[3:]))
    with pytest.raises(config.ConfigError, match="not TOML"):
        config.text(records, parts + "\n[spice\n")


def test_benches_follow_the_record():
    records = record.load_all()
    names = {name: [bench for bench, _, _ in config.benches(found)] for name, found in records.items()}
    assert names["sleepshift__iso0n_1"] == ["static_iso0n_1", "floating_iso0n_1", "rcheck_iso0n_1"]
    assert names["sleepshift__lsup_1"] == ["static_lsup_1", "vpwrin_min_lsup_1", "rcheck_lsup_1"]
    assert names["sleepshift__lsupiso0_1"] == ["static_lsupiso0_1", "floating_lsupiso0_1", "vpwrin_min_lsupiso0_1",
                                               "rcheck_lsupiso0_1"]
    data = tomllib.loads((ROOT / config.CONFIG).read_text())
    assert data["library"]["cells"] == list(records)
    assert [entry["name"] for entry in data["cell"]] == ["sleepshift__isolatch_1", "sleepshift__lsup_1",
                                                         "sleepshift__lsup_2", "sleepshift__lsupiso0_1"]
    assert names["sleepshift__lsup_2"] == ["static_lsup_2", "vpwrin_min_lsup_2", "rcheck_lsup_2"]
    assert data["cell"][0]["ports"] == "D SLEEP_B VGND VNB VPB VPWR Q"


# ----------------------------------------------------------------------------
# A sixth clamp: schematic, record and an existing placement, nothing else
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    """The parts of the tree the tools read, with a throwaway clamp added."""
    folder = tmp_path_factory.mktemp("sixth")
    for name in ("sleepshift", "cells", "rules", "signoff", "block"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", folder)
    if (ROOT / "build" / "onres").is_dir():
        shutil.copytree(ROOT / "build" / "onres", folder / "build" / "onres")
    cells = folder / "cells"
    (cells / f"{NEW}.cdl").write_text((cells / f"{TEMPLATE}.cdl").read_text().replace(TEMPLATE, NEW))
    (cells / f"{NEW}.toml").write_text((cells / f"{TEMPLATE}.toml").read_text().replace(TEMPLATE, NEW))
    return folder


def test_sixth_clamp_is_drawn(copy):
    result = run(copy, "-m", "sleepshift.generate", "--build", "build", "--lef", "build/lef", NEW)
    assert result.returncode == 0, result.stderr
    assert re.search(rf"^{NEW}: [0-9.]+ x 2\.72 um$", result.stdout, re.M), result.stdout
    assert (copy / "build" / "gds" / f"{NEW}.gds").is_file()
    assert "MACRO sleepshift__iso0p_9" in (copy / "build" / "lef" / f"{NEW}.lef").read_text()


# plan level: each tool's cell list and tables, no characterisation and no bench run
def test_sixth_clamp_reaches_each_tool(copy):
    script = ("from sleepshift import generate\n"
              "from sleepshift.char import __main__ as char\n"
              "from sleepshift.benches import floating, static\n"
              f"name = '{NEW}'\n"
              "print('generate', name in generate.FAMILIES)\n"
              "print('char', name in char.CELLS, char.isolation(name), sorted(char.roles(name, ['A', 'SLEEP']).values()))\n"
              "print('static', static.CELLS[name].inputs)\n"
              "print('floating', floating.ENABLES[name], floating.CLAMPS[name])\n")
    result = run(copy, "-c", script)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "generate True",
        "char True True ['isolation_cell_data_pin', 'isolation_cell_enable_pin']",
        "static ('A', 'SLEEP')",
        "floating ('SLEEP', 1) 0",
    ]


def test_sixth_clamp_reaches_the_configuration(copy):
    result = run(copy, "-m", "sleepshift.config")
    assert result.returncode == 0, result.stderr
    data = tomllib.loads((copy / config.CONFIG).read_text())
    assert NEW in data["library"]["cells"]
    benches = {entry["name"]: entry["cell"] for entry in data["bench"]}
    assert all(benches.get(f"{bench}_iso0p_9") == NEW for bench in ("static", "floating", "rcheck"))
    assert NEW in (copy / config.BLOCK).read_text().splitlines()[4]
    if shutil.which("signoff"):
        checked = subprocess.run(["signoff", "validate", str(config.CONFIG)], cwd=copy, capture_output=True,
                                 text=True, timeout=120)
        assert checked.returncode == 0, checked.stdout + checked.stderr


def test_sixth_clamp_reaches_the_makefile(copy):
    result = subprocess.run(["make", "-n", "-p"], cwd=copy, capture_output=True, text=True, timeout=120)
    cells = re.search(r"^CELLS := (.*)$", result.stdout, re.M)
    assert cells, result.stdout[-2000:]
    assert NEW in cells.group(1).split()


def test_record_without_a_placement_stops_the_generator(copy, tmp_path):
    folder = tmp_path / "tree"
    shutil.copytree(copy, folder, ignore=shutil.ignore_patterns("build"))
    path = folder / "cells" / f"{NEW}.toml"
    path.write_text(path.read_text().replace('draw   = "iso0p_1"', 'draw   = "iso0p_9"'))
    result = run(folder, "-m", "sleepshift.generate", "--build", "build", "--lef", "build/lef", NEW)
    assert result.returncode != 0
    assert "placement.draw: sleepshift/cells/clamps.py has no function iso0p_9" in result.stderr


def test_a_down_shifter_stays_out_of_the_library_configuration():
    records = record.load_all()
    down = dataclasses.replace(records["sleepshift__lsup_1"], name="sleepshift__lsdn_9", direction="down",
                               config="sleepshift_dn")
    mixed = {**records, down.name: down}
    assert list(config.own_records(mixed)) == list(records)
    assert list(config.own_records(mixed, "sleepshift_dn")) == ["sleepshift__lsdn_9"]

