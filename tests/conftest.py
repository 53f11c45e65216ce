# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the test suite
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def rule_text():
    return (ROOT / "rules" / "sky130.toml").read_text()


def drop_rule(text, name):
    """The rule table without one [rules."NAME"] entry."""
    pattern = re.compile(r'\[rules\."' + re.escape(name) + r'"\]\n(?:[^\[\n][^\n]*\n|\n)*?(?=\[|\Z)')
    result, count = pattern.subn("", text)
    assert count == 1, name
    return result


def set_value(text, name, value):
    """The rule table with one rule's value replaced by raw TOML text."""
    pattern = re.compile(r'(\[rules\."' + re.escape(name) + r'"\]\n(?:unit[^\n]*\n)?value\s*=\s*)[^\n]*')
    result, count = pattern.subn(lambda m: m.group(1) + value, text)
    assert count == 1, name
    return result


def generate_cell(folder, cell):
    """Generate one cell into folder at test time; returns its gds folder."""
    # the on-resistance cache saves the budget's ngspice runs; without it they run
    if (ROOT / "build" / "onres").is_dir():
        shutil.copytree(ROOT / "build" / "onres", folder / "onres")
    command = [sys.executable, "-m", "sleepshift.generate", "--build", str(folder),
               "--lef", str(folder / "lef"), "--verilog", str(folder / "verilog"), cell]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder / "gds"



def patched(text, old, new):
    """A copy of text with one planted change."""
    assert text.count(old) == 1, old
    return text.replace(old, new)


def open_loop_latch(folder):
    """isolatch_1's schematic with its feedback clocked inverter held off, so
    that nothing holds store while SLEEP_B is low; returns the netlist path."""
    text = (ROOT / "cells" / "sleepshift__isolatch_1.cdl").read_text()
    text = patched(text, "XMN6 store sleep hd VNB", "XMN6 store VGND hd VNB")
    text = patched(text, "XMP6 store SLEEP_B hu VPB", "XMP6 store VPWR hu VPB")
    netlist = folder / "open_loop.cdl"
    netlist.write_text(text)
    return netlist


def openroad(*args):
    """Run an OpenROAD Python script; returns its exit code and its checks: and plant: lines."""
    binary = shutil.which("openroad")
    assert binary, "openroad is not installed"
    result = subprocess.run([binary, "-python", "-exit", *map(str, args)], capture_output=True, text=True,
                            timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("checks:", "plant:"))]
    return result.returncode, lines
