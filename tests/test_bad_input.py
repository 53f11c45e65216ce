# ----------------------------------------------------------------------------
# test_bad_input.py  failed steps, kit location and early refusals
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from conftest import ROOT
from sleepshift import cdl, generate, rules, screen
from sleepshift import ngspice as ngspice_setup
from sleepshift.benches import vpwrin_min
from sleepshift.char import __main__ as char_main
from sleepshift.char import sim
from sleepshift.contacts import budget, techfile
from sleepshift.screen import Size
from sleepshift.views import lef
from sleepshift.stage import Stage, StageError

CELLS = sorted(generate.FAMILIES)
NFET  = "sky130_fd_pr__nfet_01v8"
STUB  = ROOT / "tests" / "cases" / "screen" / "stub_ngspice.py"

# a deck that runs for minutes unless it is killed
SLOW_DECK = "* long run\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1f 10u\n.endc\n.end\n"
BAD_DECK  = "* undefined model\nv1 a 0 1\nm1 a a 0 0 nokit_nfet w=1u l=1u\n.control\nop\n.endc\n.end\n"


def run_module(module, *args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=600)


def one_line(result):
    """The single line a refused command prints, with no traceback."""
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr, result.stderr
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    return lines[0]


# ----------------------------------------------------------------------------
# Staging of one step's outputs
# ----------------------------------------------------------------------------
def test_stage_moves_outputs_into_place_on_success(tmp_path):
    target = tmp_path / "lef" / "cell.lef"
    target.parent.mkdir()
    target.write_text("old")
    with Stage([target]) as stage:
        stage.write(target, "new")
        assert target.read_text() == "old"
    assert target.read_text() == "new"
    assert list(target.parent.iterdir()) == [target]


def test_stage_failure_removes_targets_temporaries_and_stale_views(tmp_path):
    target, later = tmp_path / "cell.gds", tmp_path / "lib" / "corner.lib"
    later.parent.mkdir()
    for path in (target, later):
        path.write_text("old")
    with pytest.raises(RuntimeError, match="broken"):
        with Stage([target], [tmp_path / "lib" / "*.lib"]) as stage:
            stage.write(target, "half")
            raise RuntimeError("broken")
    assert list(tmp_path.rglob("*.*")) == []


def test_stage_refuses_a_step_that_wrote_too_little(tmp_path):
    first, second = tmp_path / "a.lef", tmp_path / "b.lef"
    second.write_text("old")
    with pytest.raises(StageError, match=r"wrote no .*b\.lef"):
        with Stage([first, second]) as stage:
            stage.write(first, "new")
    assert not first.exists() and not second.exists()


def test_stage_refuses_a_file_it_was_not_given(tmp_path):
    with pytest.raises(StageError, match="not an output"):
        Stage([tmp_path / "a.lef"]).temporary(tmp_path / "b.lef")


# ----------------------------------------------------------------------------
# A broken step after a good build leaves nothing that sign-off accepts
# ----------------------------------------------------------------------------
def rebuilt(folder):
    return subprocess.run(["signoff", "run", "signoff/sleepshift.toml", "--only", "rebuilt"], cwd=folder,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def built(tmp_path):
    """The committed views and the last good build, copied."""
    for name in ("signoff", "cells", "lef", "lib", "verilog"):
        shutil.copytree(ROOT / name, tmp_path / name)
    for name in ("gds", "lef", "lib", "verilog", "extracted", "onres"):
        source = ROOT / "build" / name
        assert source.is_dir(), f"{source}: run make first"
        shutil.copytree(source, tmp_path / "build" / name)
    result = rebuilt(tmp_path)
    assert result.returncode == 0, f"the good build fails rebuilt already:\n{result.stdout}"
    return tmp_path


def generator_step(folder, *extra, env=None):
    build = folder / "build"
    return run_module("sleepshift.generate", "--build", build, "--lef", build / "lef",
                      "--stale", build / "extracted" / "*.spice", "--stale", build / "lib" / "*",
                      "--stale", build / "verilog" / "*.v", *extra, env=env)


def extraction_step(folder):
    return run_module("sleepshift.extract", "signoff/sleepshift.toml", "--to", "build/extracted",
                      "--stale", "build/lib/*", "--stale", "build/verilog/*.v", *CELLS, cwd=folder)


def char_step(folder):
    build = folder / "build"
    return run_module("sleepshift.char", "--netlists", build / "extracted", "--lef", build / "lef",
                      "--work", build / "char", "--out", build / "lib", "--verilog", build / "verilog",
                      "--input-load", build / "lib" / "input_load.rst", "--jobs", "2")


def left(folder, *patterns):
    return sorted(str(path.relative_to(folder)) for pattern in patterns for path in folder.glob(pattern))


def garbled_table(folder):
    path = folder / "sky130.toml"
    path.write_text((ROOT / "rules" / "sky130.toml").read_text() + "\n[rules.\n")
    return ["--rules", path]


def without(name):
    return {key: value for key, value in os.environ.items() if key != name}


@pytest.mark.parametrize("case", ["garbled rule table", "PDK_ROOT unset", "PDK=nokit"])
def test_failed_generator_fails_rebuilt(built, case):
    extra, env = [], None
    if case == "garbled rule table":
        extra = garbled_table(built)
    elif case == "PDK_ROOT unset":
        env = without("PDK_ROOT")
    else:
        env = dict(os.environ, PDK="nokit")
    line = one_line(generator_step(built, *extra, env=env))
    assert line.startswith("sleepshift.generate: ")
    assert left(built / "build", "gds/*", "lef/*", "verilog/*", "extracted/*", "lib/*.lib") == []
    assert rebuilt(built).returncode != 0


def test_failed_extraction_fails_rebuilt(built):
    gds = built / "build" / "gds" / "sleepshift__iso1p_1.gds"
    gds.write_bytes(gds.read_bytes()[:300])
    line = one_line(extraction_step(built))
    assert "sleepshift__iso1p_1" in line and "not a readable layout" in line
    assert left(built / "build", "extracted.partial", "extracted/*", "lib/*.lib", "verilog/*") == []
    assert rebuilt(built).returncode != 0


def test_failed_characterisation_stops_at_once_and_fails_rebuilt(built):
    netlist = built / "build" / "extracted" / "sleepshift__iso0p_1.spice"
    netlist.write_text(netlist.read_text().replace(NFET, NFET + "_typo"))
    started = time.monotonic()
    line = one_line(char_step(built))
    assert time.monotonic() - started < 60
    assert "deck.sp: ngspice" in line and "sleepshift__iso0p_1" in line
    assert "typo" in line or "could not find" in line
    assert left(built / "build", "lib/*", "verilog/*") == []
    assert rebuilt(built).returncode != 0


def test_good_extraction_moves_every_netlist_into_place(built):
    before = {cell: (built / "build" / "extracted" / f"{cell}.spice").read_text() for cell in CELLS}
    result = extraction_step(built)
    assert result.returncode == 0, result.stderr
    assert left(built / "build", "extracted*") == ["extracted"]
    for cell in CELLS:
        assert f".subckt {cell}" in (built / "build" / "extracted" / f"{cell}.spice").read_text()
    assert set(before) == {path.stem for path in (built / "build" / "extracted").glob("*.spice")}


# ----------------------------------------------------------------------------
# Kit location: one line naming the variable and the path tried
# ----------------------------------------------------------------------------
def commands(tmp_path):
    build = ROOT / "build"
    return {
        "generate":   ["sleepshift.generate", "--build", tmp_path / "build", "--lef", tmp_path / "lef",
                       "--verilog", tmp_path / "verilog"],
        "extract":    ["sleepshift.extract", "signoff/sleepshift.toml", "--to", tmp_path / "extracted", CELLS[0]],
        "char":       ["sleepshift.char", "--netlists", build / "extracted", "--lef", ROOT / "lef", "--work",
                       tmp_path / "work", "--out", tmp_path / "lib", "--verilog", tmp_path / "verilog"],
        "screen":     ["sleepshift.screen", "--out", tmp_path / "screen"],
        "static":     ["sleepshift.benches.static", "sleepshift__iso0p_1", "--out", tmp_path],
        "floating":   ["sleepshift.benches.floating", "sleepshift__iso0p_1", "--out", tmp_path],
        "vpwrin_min": ["sleepshift.benches.vpwrin_min", "sleepshift__lsup_1", "--out", tmp_path],
        "rcheck":     ["sleepshift.benches.rcheck", "sleepshift__iso0p_1", "--out", tmp_path, "--gds", build / "gds"],
    }


@pytest.mark.parametrize("kind", ["unset", "empty folder", "nokit"])
@pytest.mark.parametrize("name", ["generate", "extract", "char", "screen", "static", "floating", "vpwrin_min",
                                  "rcheck"])
def test_kit_location_gives_one_line(tmp_path, name, kind):
    empty = tmp_path / "empty"
    empty.mkdir()
    if kind == "unset":
        env, wanted = without("PDK_ROOT"), ["PDK_ROOT is not set", "$PDK_ROOT/sky130A"]
    elif kind == "empty folder":
        env, wanted = dict(os.environ, PDK_ROOT=str(empty)), [f"{empty}/sky130A", f"PDK_ROOT={empty}"]
    else:
        env = dict(os.environ, PDK="nokit")
        wanted = [f"{os.environ['PDK_ROOT']}/nokit", "PDK=nokit"]
    if name == "rcheck":
        assert (ROOT / "build" / "gds" / "sleepshift__iso0p_1.plan.json").is_file(), "run make first"
    module, *args = commands(tmp_path)[name]
    line = one_line(run_module(module, *args, env=env))
    for text in wanted:
        assert text in line, line


# ----------------------------------------------------------------------------
# Device floors, checked before any simulation
# ----------------------------------------------------------------------------
@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a device was simulated before its floor was checked")
    monkeypatch.setattr(screen, "simulate_one", refuse)


@pytest.mark.parametrize("size, rule", [("w=0.35", "width_floor"), ("l=0.14", "length_floor")])
def test_device_under_a_floor_is_refused_before_the_budget(tmp_path, no_simulation, size, rule):
    name = "sleepshift__iso0p_1"
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("XMN0 "))
    key = size.split("=")[0]
    lines[index] = " ".join(size if word.lower().startswith(key + "=") else word for word in lines[index].split())
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{name}.cdl").write_text("\n".join(lines) + "\n")
    table = rules.load()
    with pytest.raises(rules.RuleError) as caught:
        generate.build_cell(name, table, rules.load_template(table), root=tmp_path, budget_folder=tmp_path / "onres")
    message = str(caught.value)
    assert f"{name} XMN0 (cells/{name}.cdl)" in message
    assert f"devices.{rule}" in message and "sky130.toml" in message
    assert not (tmp_path / "onres").exists()


def test_every_schematic_device_meets_the_floors():
    table = rules.load()
    for path in sorted((ROOT / "cells").glob("*.cdl")):
        generate.check_floors(cdl.read(path), table, path)


# ----------------------------------------------------------------------------
# A failing ngspice run stops the step at once
# ----------------------------------------------------------------------------
def test_stop_event_kills_a_running_deck(tmp_path):
    event = threading.Event()
    stop = threading.Timer(1.0, event.set)
    stop.start()
    started = time.monotonic()
    with pytest.raises(sim.CharError, match="stopped"):
        sim.run(SLOW_DECK, tmp_path / "slow", stop=event)
    assert time.monotonic() - started < 20


def test_first_failed_characterisation_run_stops_the_others(tmp_path):
    jobs = [char_main.Job("arc", "cell", None, SLOW_DECK, tmp_path / f"slow{k}") for k in range(2)]
    jobs.append(char_main.Job("arc", "cell", None, BAD_DECK, tmp_path / "bad"))
    started = time.monotonic()
    with pytest.raises(sim.CharError) as caught:
        char_main.run_all(jobs, 3)
    assert time.monotonic() - started < 30
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / 'bad' / 'deck.sp'}: ngspice exited")
    assert "first error line '" in message


def test_failed_run_message_names_deck_and_first_error_line(tmp_path):
    with pytest.raises(sim.CharError) as caught:
        sim.run(BAD_DECK, tmp_path / "run")
    first = sim.error_line((tmp_path / "run" / "run.log").read_text())
    assert first and f"'{first}'" in str(caught.value)
    assert str(tmp_path / "run" / "deck.sp") in str(caught.value)


def test_first_failed_screen_run_stops_the_others(tmp_path):
    started = time.monotonic()
    with pytest.raises(screen.ScreenError) as caught:
        screen.screen([Size(NFET, 0.42, 0.15)], tmp_path, jobs=5,
                      ngspice=(sys.executable, str(STUB), "ss_fails_others_hang"), lib=Path("nokit.lib.spice"))
    assert time.monotonic() - started < 30
    (failure,) = caught.value.failures
    assert failure.startswith(f"{tmp_path / (Size(NFET, 0.42, 0.15).folder + '_ss') / screen.DECK}: ")
    assert "exited with 1" in failure or "ngspice error" in failure


def test_failed_budget_run_names_its_deck(tmp_path):
    with pytest.raises(budget.BudgetError) as caught:
        budget.on_resistances([Size(NFET, 0.36, 0.15)], tmp_path)
    assert str(tmp_path / Size(NFET, 0.36, 0.15).folder / screen.DECK) in str(caught.value)


def test_stopped_command_raises(tmp_path):
    event = threading.Event()
    event.set()
    with pytest.raises(ngspice_setup.Stopped):
        ngspice_setup.execute(["sleep", "30"], tmp_path, 60, event)


# ----------------------------------------------------------------------------
# Tech file: a contact or sheet missing from one style
# ----------------------------------------------------------------------------
def tech_without(tmp_path, line_number):
    """The kit's tech file with one line blanked, written to tmp_path."""
    lines = techfile.default_path().read_text().splitlines(keepends=True)
    lines[line_number - 1] = "\n"
    path = tmp_path / "sky130A.tech"
    path.write_text("".join(lines))
    return techfile.load(path)


@pytest.mark.parametrize("line_number, written, kind, name", [(5052, "contact mcon", "contact", "mcon"),
                                                              (5038, "resist (allm1)/metal1", "sheet", "met1")])
def test_value_missing_from_one_style_names_file_and_style(tmp_path, line_number, written, kind, name):
    kit_text = techfile.default_path().read_text().splitlines()
    assert kit_text[line_number - 1].split()[:2] == written.split(), "the kit's tech file moved"
    tech = tech_without(tmp_path, line_number)
    other = tech.style("ngspice()")
    hrhc = tech.style("ngspice(hrhc)")
    contacts, sheets = ((name,), ()) if kind == "contact" else ((), (name,))
    techfile.require([other], contacts, sheets)
    with pytest.raises(techfile.TechError, match=rf"sky130A\.tech style ngspice\(hrhc\) \(line \d+\): no .*'{name}'"):
        techfile.require([other, hrhc], contacts, sheets)
    with pytest.raises(techfile.TechError, match=r"style ngspice\(hrhc\)"):
        techfile.require([hrhc, other], contacts, sheets)


def test_generator_refuses_a_tech_file_without_mcon(tmp_path, monkeypatch, capsys):
    tech = tech_without(tmp_path, 5052)
    monkeypatch.setattr(techfile, "installed", lambda: tech)
    build = tmp_path / "build"
    assert generate.main(["--build", str(build), "--lef", str(build / "lef"), "--verilog",
                          str(build / "verilog")]) == 1
    assert "style ngspice(hrhc) (line" in capsys.readouterr().err
    assert not build.exists() or list(build.rglob("*.gds")) == []


# ----------------------------------------------------------------------------
# Cell names the benches do not know
# ----------------------------------------------------------------------------
def test_rcheck_of_an_unknown_cell_names_no_make_step(tmp_path):
    line = one_line(run_module("sleepshift.benches.rcheck", "sleepshift__nocell", "--out", tmp_path))
    assert "sleepshift__nocell: no such cell" in line and "make" not in line


@pytest.mark.parametrize("cell", ["sleepshift__iso0p_1", "sleepshift__nocell"])
def test_vpwrin_min_refuses_a_cell_that_is_not_a_shifter(tmp_path, cell):
    with pytest.raises(vpwrin_min.BenchError, match=rf"{cell}: not a shifter with VPWRIN"):
        vpwrin_min.run(cell, tmp_path, None, None, 1.8, 1.2, "tt")


# ----------------------------------------------------------------------------
# Every rule of the table is read by the drawing
# ----------------------------------------------------------------------------
def test_drawing_reads_exactly_the_rules_of_the_table(tmp_path, monkeypatch):
    onres = ROOT / "build" / "onres"
    assert onres.is_dir(), f"{onres}: run make first"
    shutil.copytree(onres, tmp_path / "onres")
    read = set()
    lookup = rules.Rules.__getitem__

    def recording(table, name):
        read.add(name)
        return lookup(table, name)

    monkeypatch.setattr(rules.Rules, "__getitem__", recording)
    table = rules.load()
    template = rules.load_template(table)
    for name in CELLS:
        cell, subckt = generate.build_cell(name, table, template, budget_folder=tmp_path / "onres")
        lef.cell_lef(cell, subckt)
    lef.site_lef(template)
    assert sorted(read) == sorted(rules.DRAWN) == sorted(table.rules)
