# ----------------------------------------------------------------------------
# test_limit_cases.py  limits, worst picks and bad input of several modules
# ----------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from conftest import ROOT
from sleepshift import screen
from sleepshift.benches import floating, static, vpwrin_min
from sleepshift.char import __main__ as char_main
from sleepshift.char import corners, sim
from sleepshift.contacts import budget, measured, plan
from sleepshift.screen import Point, Run, Size

NFET = "sky130_fd_pr__nfet_01v8"


# ----------------------------------------------------------------------------
# Terminal plan: li1 reach
# ----------------------------------------------------------------------------
def test_reach_at_the_limit_passes():
    plan.check_reach("cell", "X", plan.LONGEST_LI1_UM)


def test_reach_just_past_the_limit_fails():
    with pytest.raises(plan.PlanError, match=r"cell: X runs 2\.005 um on li1 .* over 2\.0 um"):
        plan.check_reach("cell", "X", plan.LONGEST_LI1_UM + 0.005)


@pytest.mark.parametrize("cuts", [[(0.0, 0.0), (1.0, 0.0)], [(1.0, 0.0), (0.0, 0.0)]])
def test_longest_reach_is_taken_over_cuts_in_either_order(cuts):
    pins = [SimpleNamespace(cx=2.5, cy=0.5), SimpleNamespace(cx=-3.0, cy=0.0)]
    assert plan._li1_reach(SimpleNamespace(cuts=cuts), pins) == pytest.approx(3.0)


# ----------------------------------------------------------------------------
# Contact budget: on current
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("run, message", [
    (Run(Size(NFET, 0.42, 0.15), "tt", failures=["ngspice error 'boom'"]), "no on current at tt and 25 C"),
    (Run(Size(NFET, 0.42, 0.15), "tt"), "no on current at tt and 25 C .no result"),
    (Run(Size(NFET, 0.42, 0.15), "tt", points={25: Point(0.0, 1e-12)}), "on current 0.0 A is not positive"),
    (Run(Size(NFET, 0.42, 0.15), "tt", points={25: Point(-1e-6, 1e-12)}), "on current -1e-06 A is not positive"),
])
def test_failed_or_non_positive_on_current_fails(tmp_path, monkeypatch, run, message):
    monkeypatch.setattr(screen, "simulate_one", lambda *args, **kwargs: run)
    with pytest.raises(budget.BudgetError, match=message):
        budget.on_resistances([run.size], tmp_path)
    assert not (tmp_path / "on_resistance.json").exists()


def test_positive_on_current_gives_the_resistance(tmp_path, monkeypatch):
    size = Size(NFET, 0.42, 0.15)
    monkeypatch.setattr(screen, "simulate_one",
                        lambda *args, **kwargs: Run(size, "tt", points={25: Point(1e-4, 1e-12)}))
    assert budget.on_resistances([size], tmp_path)[size] == pytest.approx(0.75 * 1.8 / 1e-4)


# ----------------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------------
def header(tmp_path, gmin):
    path = tmp_path / "header.spice"
    path.write_text(f".option gmin={gmin}\n.temp 25\n")
    return path


def netlist(tmp_path, cell, ports):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} {ports}\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    return path


@pytest.mark.parametrize("gmin", ["1.01e-15", "0.99e-15", "1e-12"])
def test_gmin_just_past_the_bench_value_fails(tmp_path, gmin):
    with pytest.raises(static.BenchError, match=rf"gmin is {float(gmin):g}, the static current needs 1e-15"):
        static.run("sleepshift__iso0p_1", tmp_path, header(tmp_path, gmin), None, 1.8)


def test_gmin_of_the_bench_passes_to_the_netlist(tmp_path):
    with pytest.raises(static.BenchError, match="SIGNOFF_NETLIST is not set"):
        static.run("sleepshift__iso0p_1", tmp_path, header(tmp_path, "1e-15"), None, 1.8)


def test_shifter_without_its_input_supply_fails(tmp_path):
    path = netlist(tmp_path, "sleepshift__lsup_1", "A VGND VNB VPB VPWR VPWRIN X")
    with pytest.raises(static.BenchError, match=r"needs the input supply's level \(SIGNOFF_VPWRIN\)"):
        static.run("sleepshift__lsup_1", tmp_path, header(tmp_path, "1e-15"), path, 1.8, vin=None)


def test_command_without_signoff_vpwrin_fails(tmp_path, monkeypatch, capsys):
    path = netlist(tmp_path, "sleepshift__lsup_1", "A VGND VNB VPB VPWR VPWRIN X")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, "1e-15")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.delenv("SIGNOFF_VPWRIN", raising=False)
    assert static.main(["sleepshift__lsup_1", "--out", str(tmp_path / "run")]) == 1
    assert "SIGNOFF_VPWRIN" in capsys.readouterr().err


@pytest.mark.parametrize("text, count", [("i(v1) = 1e-12\n", 0), ("x = 1\nx = 2\n", 2)])
def test_value_printed_never_or_twice_fails(text, count):
    with pytest.raises(static.BenchError, match=rf"x printed {count} times, not once"):
        static.printed_values(text, ["x"], "log")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = netlist(tmp_path, "other", "A VGND VNB VPB VPWR X")
    with pytest.raises(static.BenchError, match="no subcircuit sleepshift__iso0p_1"):
        static.subckt_ports(path, "sleepshift__iso0p_1")


# ----------------------------------------------------------------------------
# Input-floor bench
# ----------------------------------------------------------------------------
DRIVEN    = vpwrin_min.Case("kit inv_1 on A", True, 1.8)
DRIVEN_SF = vpwrin_min.Case("kit inv_1 on A, sf", True, 1.8)
IDEAL     = vpwrin_min.Case("ideal A", False, 1.8)
IDEAL_SF  = vpwrin_min.Case("ideal A, sf", False, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_floor_is_the_highest_in_either_order(order):
    found = dict([(DRIVEN, (0.95, [])), (DRIVEN_SF, (1.02, [])), (IDEAL, (0.85, [])), (IDEAL_SF, (0.80, []))][::order])
    assert dict(vpwrin_min.figures(found, 1.8)) == {
        "vpwrin_min_v": 0.95, "vpwrin_min_ideal_v": 0.85,
        "vpwrin_min_worst_v": 1.02, "vpwrin_min_ideal_worst_v": 0.85}


def test_figure_with_an_undecided_case_is_not_given():
    found = {DRIVEN: (None, [False]), DRIVEN_SF: (1.0, []), IDEAL: (0.8, []), IDEAL_SF: (0.8, [])}
    names = [name for name, value in vpwrin_min.figures(found, 1.8) if value is not None]
    assert "vpwrin_min_v" not in names and "vpwrin_min_worst_v" not in names


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    root = tmp_path / "kit"
    (root / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", "sky130A")
    return root / "sky130A"


def test_kit_cell_netlist_missing_fails(fake_kit):
    with pytest.raises(vpwrin_min.BenchError, match=r"no .*sky130_fd_sc_hd\.spice \(PDK_ROOT="):
        vpwrin_min.driver_subckt()


def test_kit_netlist_without_inv_1_fails(fake_kit):
    folder = fake_kit / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 A X\n.ends\n")
    with pytest.raises(vpwrin_min.BenchError, match="no sky130_fd_sc_hd__inv_1"):
        vpwrin_min.driver_subckt()


def test_kit_models_missing_fail(fake_kit, tmp_path):
    head = static.Header(tmp_path / "h.spice", ".option gmin=1e-15\n.temp 25\n", 25.0, 1e-15, "gmin=1e-15")
    assert vpwrin_min.model_header(head, None) == head.text
    with pytest.raises(vpwrin_min.BenchError, match=r"no .*sky130\.lib\.spice \(PDK_ROOT="):
        vpwrin_min.model_header(head, "sf")


# ----------------------------------------------------------------------------
# Floating bench: samples on either side of the end of the hold
# ----------------------------------------------------------------------------
def sweep_table(vdd, spike_at):
    """A, X and the supply currents of one up-down sweep, with one current spike."""
    cell, start = static.CELLS["sleepshift__iso0p_1"], floating.Start("s0", False)
    names = floating.vectors(cell, start)
    steps = 200
    times = [0.0, floating.HOLD_S / 2, floating.HOLD_S - 1e-3, floating.HOLD_S]
    times += [floating.HOLD_S + 1e-3]
    times += [floating.HOLD_S + k * floating.RAMP_S / steps for k in range(1, 2 * steps + 1)]
    a_values = []
    for time in times:
        rising = min(max(time - floating.HOLD_S, 0.0), floating.RAMP_S)
        falling = min(max(time - floating.HOLD_S - floating.RAMP_S, 0.0), floating.RAMP_S)
        a_values.append(vdd * (rising - falling) / floating.RAMP_S)
    table = {"time": times, names["a"]: a_values, names["x"]: [0.0] * len(times),
             names["vpb"]: [0.0] * len(times),
             names["vpwr"]: [-1e-9 if math.isclose(time, spike_at) else -1e-12 for time in times]}
    return cell, start, table


def test_sample_just_before_the_end_of_the_hold_is_not_judged():
    cell, start, table = sweep_table(1.8, floating.HOLD_S - 1e-3)
    assert floating.judge(cell, start, table, 1.8, 0).current == pytest.approx(1e-12)


def test_sample_just_after_the_end_of_the_hold_is_judged():
    cell, start, table = sweep_table(1.8, floating.HOLD_S + 1e-3)
    sweep = floating.judge(cell, start, table, 1.8, 0)
    assert sweep.current == pytest.approx(1e-9)
    assert sweep.a_at_i == pytest.approx(1.8e-3)


# ----------------------------------------------------------------------------
# Measured resistance: matching plan devices to Magic's
# ----------------------------------------------------------------------------
def pair(dx=0.0, dy=0.0, dw=0.0, dl=0.0):
    schematic = SimpleNamespace(model=NFET, w=0.42, l=0.15)
    # Magic gives a device's corner; the plan its channel centre
    drawn = SimpleNamespace(model=NFET, w=0.42 + dw, l=0.15 + dl, x=1.0 - (0.15 + dl) / 2 + dx,
                            y=0.5 - (0.42 + dw) / 2 + dy, terminals={})
    return measured._pair_devices(SimpleNamespace(devices=[drawn]), {"XM1": (schematic, {}, (1.0, 0.5))})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("axis", ["dx", "dy"])
def test_place_just_inside_the_tolerance_matches(sign, axis):
    assert "XM1" in pair(**{axis: sign * (measured.PLACE_UM - 0.0005)})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("axis", ["dx", "dy"])
def test_place_just_past_the_tolerance_fails(sign, axis):
    with pytest.raises(measured.MatchError, match="has no Magic device"):
        pair(**{axis: sign * (measured.PLACE_UM + 0.0005)})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("axis", ["dw", "dl"])
def test_size_just_inside_the_tolerance_matches(sign, axis):
    assert "XM1" in pair(**{axis: sign * (measured.SIZE_UM - 0.0002)})


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("axis", ["dw", "dl"])
def test_size_just_past_the_tolerance_fails(sign, axis):
    with pytest.raises(measured.MatchError, match="has no Magic device"):
        pair(**{axis: sign * (measured.SIZE_UM + 0.0002)})


# ----------------------------------------------------------------------------
# Characteriser: corners and areas
# ----------------------------------------------------------------------------
def test_incomplete_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match=r"corner tt is incomplete"):
        corners.load(path)


def test_unknown_corner_name_fails(tmp_path, capsys):
    arguments = ["--corner", "nocorner", "--netlists", str(tmp_path), "--lef", str(ROOT / "lef"),
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"),
                 "--verilog", str(tmp_path / "verilog")]
    assert char_main.main(arguments) == 1
    assert "unknown corner ['nocorner']" in capsys.readouterr().err


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "cell.lef").write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(sim.CharError, match="no SIZE statement"):
        char_main.cell_area(tmp_path, "cell")
