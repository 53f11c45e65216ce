# ----------------------------------------------------------------------------
# test_faults_lsup.py  lsup_1 contact faults planted in copies of the tree
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import time

import gdstk
import pytest

from conftest import ROOT
from sleepshift import rules

CELL      = "sleepshift__lsup_1"
FAULTS    = ROOT / "tests" / "faults"
PATCHES   = {"one_source_cut": FAULTS / "lsup_1_one_source_cut.patch",
             "one_mcon":       FAULTS / "lsup_1_one_mcon.patch"}
LEFT_OUT  = ("build", ".git", "__pycache__", "*.egg-info", ".pytest_cache")
TIME_S    = 300


# ----------------------------------------------------------------------------
# Copies of the tree, planted and built
# ----------------------------------------------------------------------------
def copy_tree(folder):
    """The project without its build, and the on-resistance cache of the budget."""
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns(*LEFT_OUT))
    (folder / "build").mkdir()
    if (ROOT / "build" / "onres").is_dir():
        shutil.copytree(ROOT / "build" / "onres", folder / "build" / "onres")
    return folder


def run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_S)


def plant(folder, patch):
    result = run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], folder)
    if result.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")


def build(folder):
    """The cells of the copy, as make cells writes them."""
    result = run([sys.executable, "-m", "sleepshift.generate", "--build", "build",
                  "--lef", "build/lef", "--verilog", "build/verilog"], folder)
    assert result.returncode == 0, result.stderr


def rcheck(folder, out):
    """tol_ratio, tight_ratio, the worst element and cut_errors of rcheck run in the copy."""
    result = run([sys.executable, "-m", "sleepshift.benches.rcheck", CELL, "--out", str(out)], folder)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(tol_ratio|tight_ratio|cut_errors) = ([0-9.]+)$", result.stdout, re.M))
    worst = re.search(r"^worst element: (.*)$", result.stdout, re.M)
    assert set(figures) == {"tol_ratio", "tight_ratio", "cut_errors"} and worst, result.stdout
    return (float(figures["tol_ratio"]), float(figures["tight_ratio"]), worst.group(1),
            int(figures["cut_errors"]))


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    """The clean copy and each planted copy, built, with rcheck's figures."""
    found = {}
    for name in (None, *PATCHES):
        folder = copy_tree(tmp_path_factory.mktemp(name or "clean") / "tree")
        if name:
            plant(folder, PATCHES[name])
        build(folder)
        found[name] = (folder, rcheck(folder, folder.parent / "rcheck"))
    return found


def shapes(folder, layer):
    """Rectangles of one layer in the copy's GDS of lsup_1."""
    number, datatype = rules.load().layer(layer)
    (cell,) = [c for c in gdstk.read_gds(str(folder / "build" / "gds" / f"{CELL}.gds")).cells if c.name == CELL]
    return [p for p in cell.polygons if p.layer == number and p.datatype == datatype]


# ----------------------------------------------------------------------------
# The patches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(PATCHES))
def test_patch_says_it_is_a_test_bug(name):
    assert "deliberate test bug" in PATCHES[name].read_text().splitlines()[0].lower()


def test_copy_imports_its_own_source(copies):
    folder, _ = copies["one_source_cut"]
    result = run([sys.executable, "-c", "import sleepshift; print(sleepshift.__file__)"], folder)
    assert result.stdout.strip().startswith(str(folder)), result.stdout


def test_garbled_or_missing_patch_fails(tmp_path):
    folder = copy_tree(tmp_path / "tree")
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(PATCHES["one_mcon"].read_text().replace("vpwrin_pin(cell, 2)", "vpwrin_pin(cell, 3)"))
    with pytest.raises(RuntimeError, match="does not apply"):
        plant(folder, garbled)
    with pytest.raises(RuntimeError, match="does not apply"):
        plant(folder, tmp_path / "absent.patch")


# ----------------------------------------------------------------------------
# What each fault changes: the drawing, not the plan
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, layer, fewer", [("one_source_cut", "licon1", 2), ("one_mcon", "mcon", 14)])
def test_fault_changes_the_gds_only(copies, name, layer, fewer):
    clean, _ = copies[None]
    planted, _ = copies[name]
    plan = f"build/gds/{CELL}.plan.json"
    assert (planted / plan).read_text() == (clean / plan).read_text()
    assert len(shapes(clean, layer)) - len(shapes(planted, layer)) == fewer


def test_one_source_cut_still_matches_in_lvs(copies):
    folder, _ = copies["one_source_cut"]
    started = time.perf_counter()
    result = run(["signoff", "run", "signoff/sleepshift.toml", "--only", "lvs"], folder)
    seconds = time.perf_counter() - started
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^PASS\s+lvs\b", result.stdout, re.M), result.stdout
    print(f"signoff run --only lvs on the planted copy: {seconds:.1f} s")


@pytest.mark.parametrize("name, element", [("one_source_cut", "XP3.s"), ("one_mcon", "mcon array")])
def test_fault_raises_rcheck(copies, name, element):
    clean_tol, clean_tight, _, _ = copies[None][1]
    tol, tight, worst, _ = copies[name][1]
    print(f"{name}: tol_ratio {clean_tol:.4f} -> {tol:.4f}, tight_ratio {clean_tight:.4f} -> {tight:.4f}; "
          f"worst element {worst}")
    assert tol > clean_tol and tight > clean_tight
    assert clean_tol <= 1.0 < tol
    assert element in worst


@pytest.mark.parametrize("name, errors", [(None, 0), ("one_source_cut", 2), ("one_mcon", 14)])
def test_fault_is_counted_by_the_census(copies, name, errors):
    assert copies[name][1][3] == errors
