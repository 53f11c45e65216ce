# ----------------------------------------------------------------------------
# test_second_sim.py  independent decks against generated figures
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from sleepshift.compare import kit as compare_kit
from sleepshift.compare import report as compare_report
from sleepshift.compare.report import read_csv

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "tests" / "cases" / "second_sim" / "iso0p_1.sp"
CELL    = "sleepshift__iso0p_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = "sleepshift__tt_025C_1v80.lib"

# conditions written into the deck
PORTS   = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
VDD     = 1.8       # V
SLEW    = 0.08      # ns, 20% to 80%
LOAD    = 0.006     # pF
WINDOW  = 4e-9      # s, integration after each edge
WHEN    = "A&!SLEEP"
SHARE   = 0.10


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    folder = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    assert (folder / "sky130.lib.spice").is_file(), f"{folder}: no combined models"
    assert (folder / "spinit").is_file(), f"{folder}: no spinit"
    return folder


def require_inputs():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"{NETLIST}: no extracted netlist (make lib writes it)"


# ----------------------------------------------------------------------------
# Characteriser run, iso0p_1 at tt only
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    require_inputs()
    work = tmp_path_factory.mktemp("char")
    command = [sys.executable, "-m", "sleepshift.char", "--corner", "tt", "--jobs", "2",
               "--netlists", str(NETLIST.parent), "--lef", str(ROOT / "lef"), "--work", str(work / "runs"),
               "--out", str(work / "lib"), "--verilog", str(work / "verilog"), CELL]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    return (work / "lib" / LIBRARY).read_text()


def cell_text(text):
    start = text.index(f'cell ("{CELL}")')
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0 and text[position] == "}":
            return text[start:position + 1]
    raise AssertionError(f"{CELL} is not closed")


def liberty_leakage(text):
    """VPWR plus VPB leakage for the state WHEN, in nW."""
    found = re.findall(r'leakage_power \(\) \{\s*value : ([-0-9.eE+]+);\s*when : "' + re.escape(WHEN)
                       + r'";\s*related_pg_pin : "(\w+)";', cell_text(text))
    values = {pg: float(value) for value, pg in found}
    assert sorted(values) == ["VPB", "VPWR"] and len(found) == 2, found
    return values["VPWR"] + values["VPB"]


def liberty_rise_power(text):
    """rise_power of related pin A at the deck's slew and load, in pJ."""
    template = re.search(r'power_lut_template \("energy_7x7"\) \{[^}]*index_1 \("([^"]+)"\);\s*'
                         r'index_2 \("([^"]+)"\);', text)
    assert template, "no energy_7x7 template"
    slews = [float(value) for value in template.group(1).split(",")]
    loads = [float(value) for value in template.group(2).split(",")]
    i, j = slews.index(SLEW), loads.index(LOAD)

    groups = re.findall(r'internal_power \(\) \{\s*related_pin : "A";\s*rise_power \("energy_7x7"\) \{\s*'
                        r'values \(([^;]*)\);', cell_text(text))
    assert len(groups) == 1, groups
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', groups[0])]
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows)
    return rows[i][j]


# ----------------------------------------------------------------------------
# Independent deck
# ----------------------------------------------------------------------------
def netlist_ports():
    match = re.search(r"^\.subckt\s+" + CELL + r"\s+(.*)$", NETLIST.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, f"{NETLIST}: no subcircuit {CELL}"
    return match.group(1).split()


def run_deck(folder, kit, deck, netlist):
    """One ngspice run of a hand-written deck; returns its log."""
    # the kit's start-up file goes beside the deck, as the kit asks and as sign-off runs
    (folder / ".spiceinit").write_text((kit / "spinit").read_text() + "set num_threads=1\n")
    text = deck.read_text()
    for name, value in (("$PDK_ROOT", os.environ["PDK_ROOT"]), ("$PDK", os.environ.get("PDK", "sky130A")),
                        ("$NETLIST", str(netlist))):
        assert name in text, name
        text = text.replace(name, value)
    (folder / "deck.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, log[-3000:]
    assert not re.search(r"(?i)error|failed", log), log[-3000:]
    return log


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    require_inputs()
    kit = kit_folder()
    assert netlist_ports() == PORTS, "the deck's instance line assumes another port order"

    log = run_deck(tmp_path_factory.mktemp("second_sim"), kit, DECK, NETLIST)

    values = {}
    for line in log.splitlines():
        if line.startswith(("static ", "edges ")):
            for word in line.split()[1:]:
                pair = re.fullmatch(r"(\w+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", word)
                assert pair, f"unread value '{word}' in: {line}"
                values[pair.group(1)] = float(pair.group(2))
    wanted = {"power_low", "nwell_low", "power_high", "nwell_high", "power_rise", "nwell_rise",
              "power_fall", "nwell_fall", "out_rise", "out_fall"}
    assert set(values) == wanted, log[-3000:]
    return values


def figures(values):
    """Static power (W) and internal energies (pJ) from the deck's readings."""
    static_high = -VDD * (values["power_high"] + values["nwell_high"])
    static_low  = -VDD * (values["power_low"] + values["nwell_low"])
    rise = -VDD * (values["power_rise"] + values["nwell_rise"]) - LOAD * 1e-12 * VDD ** 2 - static_high * WINDOW
    fall = -VDD * (values["power_fall"] + values["nwell_fall"]) - static_low * WINDOW
    return static_high, rise * 1e12, fall * 1e12


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
def test_deck_output_settles(deck):
    assert deck["out_rise"] > (1 - SHARE) * VDD
    assert deck["out_fall"] < SHARE * VDD


def test_leakage_matches(deck, library):
    static_high, _, _ = figures(deck)
    ours, theirs = static_high * 1e9, liberty_leakage(library)
    print(f"leakage {WHEN}: deck {ours:.6g} nW, Liberty {theirs:.6g} nW")
    assert ours == pytest.approx(theirs, rel=SHARE)


def test_rise_energy_matches(deck, library):
    _, rise, _ = figures(deck)
    theirs = liberty_rise_power(library)
    print(f"rise_power A at {SLEW} ns, {LOAD} pF: deck {rise:.6g} pJ, Liberty {theirs:.6g} pJ")
    assert rise == pytest.approx(theirs, rel=SHARE)


def test_swapped_edge_would_be_caught(deck, library):
    # The falling edge's energy must lie more than 10% from the Liberty rise_power, or the
    # comparison above could not tell a table written on the wrong edge.
    _, _, fall = figures(deck)
    theirs = liberty_rise_power(library)
    print(f"A falling: deck {fall:.6g} pJ against Liberty rise_power {theirs:.6g} pJ")
    assert abs(fall - theirs) > SHARE * theirs


# ----------------------------------------------------------------------------
# lsup_1 input load against the committed table
# ----------------------------------------------------------------------------
LOAD_DECK    = ROOT / "tests" / "cases" / "second_sim" / "lsup_input_load.sp"
LOAD_CELL    = "sleepshift__lsup_1"
LOAD_NETLIST = ROOT / "build" / "extracted" / f"{LOAD_CELL}.spice"
LOAD_TABLE   = ROOT / "doc" / "input_load.rst"
LOAD_SPEC    = ROOT / "signoff" / "sleepshift.limits.toml"

# conditions written into the deck
LOAD_PORTS   = ["A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
LOAD_CORNER  = "tt"
LOAD_SLEW    = 1.5       # ns, 20% to 80%
LOAD_RAMP    = 2.5e-9    # s, 0% to 100%
LOAD_VDD     = 1.8       # V
LOAD_SWING   = 1.2       # V, VPWRIN
LOAD_SHARE   = 0.05
QUIET_SHARE  = 0.01

LOAD_KEYS  = {"load":  ["charge_rise", "charge_fall", "quiet_high", "quiet_low"],
              "nodes": ["out_rise", "high_rise", "bar_rise", "out_fall", "high_fall", "bar_fall"]}
LOAD_VALUE = re.compile(r"(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def read_measure_lines(log, keys):
    """Measures of a deck by line; a missing, doubled or garbled line fails."""
    values, seen = {}, []
    for line in log.splitlines():
        head, _, rest = line.strip().partition(" ")
        if head not in keys:
            continue
        if head in seen:
            raise ValueError(f"line '{head}' is printed twice")
        seen.append(head)
        names = []
        for word in rest.split():
            pair = LOAD_VALUE.fullmatch(word)
            if not pair:
                raise ValueError(f"unread measure '{word}' in: {line.strip()}")
            names.append(pair.group(1))
            values[pair.group(1)] = float(pair.group(2))
        if names != keys[head]:
            raise ValueError(f"line '{head}' holds {names}, not {keys[head]}")
    missing = [head for head in keys if head not in seen]
    if missing:
        raise ValueError(f"no line {missing} in the deck's output")
    return values


def read_load_output(log):
    return read_measure_lines(log, LOAD_KEYS)


def read_load_table(text, cell, corner, pin, slew):
    """(rising, falling) in fF of one row of the generated input-load table."""
    title = f"{cell}, {corner}"
    match = re.search(r"^" + re.escape(title) + r"\n-+\n\n(=[= ]+\n.*?\n=[= ]+\n)(.*?)\n=[= ]+$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no table '{title}'")
    rows = []
    for line in match.group(2).splitlines():
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"{title}: unread row '{line}'")
        if words[0] == pin and float(words[1]) == slew:
            rows.append((float(words[2]), float(words[3])))
    if len(rows) != 1:
        raise ValueError(f"{title}: {len(rows)} rows for {pin} at {slew} ns")
    return rows[0]


def lsup_ports():
    match = re.search(r"^\.subckt\s+" + LOAD_CELL + r"\s+(.*)$", LOAD_NETLIST.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    assert match, f"{LOAD_NETLIST}: no subcircuit {LOAD_CELL}"
    return match.group(1).split()


@pytest.fixture(scope="module")
def load_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LOAD_NETLIST.is_file(), f"{LOAD_NETLIST}: no extracted netlist (signoff extract writes it)"
    kit = kit_folder()
    assert lsup_ports() == LOAD_PORTS, "the deck's instance line assumes another port order"

    return read_load_output(run_deck(tmp_path_factory.mktemp("second_sim_load"), kit, LOAD_DECK, LOAD_NETLIST))


def deck_loads(values):
    """Rising and falling input load in fF from the deck's charges."""
    return (-values["charge_rise"] / LOAD_SWING * 1e15, values["charge_fall"] / LOAD_SWING * 1e15)


def table_loads():
    assert LOAD_TABLE.is_file(), f"{LOAD_TABLE}: no input-load table"
    return read_load_table(LOAD_TABLE.read_text(), LOAD_CELL, LOAD_CORNER, "A", LOAD_SLEW)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
GOOD_LOAD_LOG = """\
load charge_rise=-8.02771E-15 charge_fall=2.08457E-14 quiet_high=3.53955E-22 quiet_low=5.03937E-21
nodes out_rise=1.8 high_rise=1.8 bar_rise=2.7752E-09 out_fall=1.44887E-09 high_fall=2.85182E-09 bar_fall=1.8
"""


def test_load_output_reads_every_measure():
    values = read_load_output(GOOD_LOAD_LOG)
    assert values["charge_rise"] == pytest.approx(-8.02771e-15)
    assert values["charge_fall"] == pytest.approx(2.08457e-14)
    assert len(values) == sum(len(keys) for keys in LOAD_KEYS.values())


@pytest.mark.parametrize("log", [
    GOOD_LOAD_LOG.replace("out_fall=1.44887E-09", "out_fall="),
    GOOD_LOAD_LOG.replace("charge_fall=2.08457E-14", "charge_fall=$&charge_fall"),
    GOOD_LOAD_LOG.replace(" quiet_low=5.03937E-21", ""),
    GOOD_LOAD_LOG.replace("charge_rise=", "charge_rose="),
    GOOD_LOAD_LOG.splitlines()[1],
    GOOD_LOAD_LOG + GOOD_LOAD_LOG.splitlines()[0],
    "",
], ids=["failed_measure", "unexpanded", "missing", "renamed", "no_load_line", "doubled", "empty"])
def test_load_output_missing_or_garbled_fails(log):
    with pytest.raises(ValueError):
        read_load_output(log)


def test_load_table_reads_one_row():
    rise, fall = table_loads()
    assert rise < fall


@pytest.mark.parametrize("cell, corner, pin, slew", [
    (LOAD_CELL, "nokit", "A", LOAD_SLEW), (LOAD_CELL, LOAD_CORNER, "SLEEP", LOAD_SLEW),
    (LOAD_CELL, LOAD_CORNER, "A", 1.2)])
def test_load_table_without_the_row_fails(cell, corner, pin, slew):
    with pytest.raises(ValueError):
        read_load_table(LOAD_TABLE.read_text(), cell, corner, pin, slew)


def test_load_deck_conditions_match_the_spec():
    corners = {entry["name"]: entry for entry in tomllib.loads(LOAD_SPEC.read_text())["corner"]}
    corner = corners[LOAD_CORNER]
    assert (corner["vdd"], corner["params"]["vpwrin"]) == (LOAD_VDD, LOAD_SWING)
    assert LOAD_RAMP == pytest.approx(LOAD_SLEW * 1e-9 / 0.6)

    text = LOAD_DECK.read_text()
    assert re.search(r"^vpower\s+power\s+0\s+" + str(LOAD_VDD) + r"$", text, re.MULTILINE)
    assert re.search(r"^vlow_rail\s+low_rail\s+0\s+" + str(LOAD_SWING) + r"$", text, re.MULTILINE)
    assert re.search(r"^cload\s+out\s+0\s+0\.5f$", text, re.MULTILINE)
    assert "pwl(0 0 1n 0 3.5n 1.2 21n 1.2 23.5n 0)" in text


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------
def test_load_deck_settles_in_each_window(load_run):
    share = 0.1 * LOAD_VDD
    assert load_run["out_rise"] > LOAD_VDD - share and load_run["high_rise"] > LOAD_VDD - share
    assert load_run["bar_rise"] < share
    assert load_run["out_fall"] < share and load_run["high_fall"] < share
    assert load_run["bar_fall"] > LOAD_VDD - share

    # the last 5 ns of each window must carry under 1% of its edge's charge
    assert abs(load_run["quiet_high"]) < QUIET_SHARE * abs(load_run["charge_rise"])
    assert abs(load_run["quiet_low"]) < QUIET_SHARE * abs(load_run["charge_fall"])


def test_load_rising_matches_table(load_run):
    ours, (theirs, _) = deck_loads(load_run)[0], table_loads()
    print(f"A rising at {LOAD_SLEW} ns: deck {ours:.4f} fF, table {theirs:.3f} fF")
    assert ours == pytest.approx(theirs, rel=LOAD_SHARE)


def test_load_falling_matches_table(load_run):
    ours, (_, theirs) = deck_loads(load_run)[1], table_loads()
    print(f"A falling at {LOAD_SLEW} ns: deck {ours:.4f} fF, table {theirs:.3f} fF")
    assert ours == pytest.approx(theirs, rel=LOAD_SHARE)


def test_load_swapped_edge_would_be_caught(load_run):
    # Each edge of the deck must lie more than 5% from the table's other edge, or
    # the comparisons above could not tell a table with rising and falling swapped.
    rise, fall = deck_loads(load_run)
    table_rise, table_fall = table_loads()
    assert abs(rise - table_fall) > LOAD_SHARE * table_fall
    assert abs(fall - table_rise) > LOAD_SHARE * table_rise


# ----------------------------------------------------------------------------
# Kit shifter of the comparison against the committed CSV
# ----------------------------------------------------------------------------
KIT_DECK    = ROOT / "tests" / "cases" / "second_sim" / "kit_lsbuf.sp"
KIT_CELL    = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1"
KIT_CSV     = ROOT / "doc" / "comparison.csv"
KIT_OURS    = "sleepshift__lsup_1"

# conditions written into the deck
KIT_PORTS   = ["A", "LOWLVPWR", "VGND", "VPB", "VPWR", "X"]
KIT_VDD     = 1.8       # V
KIT_SWING   = 1.2       # V, LOWLVPWR
KIT_LOAD    = 6e-15     # F, copy 1
KIT_POINT   = "tt_25C slew_0.08ns load_6fF"
KIT_STATE   = "tt_25C A_high domain_on"
KIT_KEYS    = {"static": ["hold_power", "hold_out"],
               "edges":  ["a_rise", "x_rise", "x_rise20", "x_rise80", "a_fall", "x_fall", "x_fall80", "x_fall20"],
               "energy": ["power_rise", "low_rise", "power_fall", "low_fall", "end_rise", "end_fall"],
               "load":   ["a_charge_rise", "a_charge_fall"]}
TIME_SHARE  = 0.05
OTHER_SHARE = 0.10


def read_kit_output(log):
    return read_measure_lines(log, KIT_KEYS)


def kit_figures(values):
    """Figures of the deck in the CSV's units: ns, fJ, fF and pA."""
    static_power = -(values["hold_power"]) * KIT_VDD
    rise = (-KIT_VDD * values["power_rise"] - KIT_SWING * values["low_rise"] - KIT_LOAD * KIT_VDD ** 2
            - static_power * 8e-9)
    # the leakage of the A-low state over the window is below 1e-19 J and is left in
    fall = -KIT_VDD * values["power_fall"] - KIT_SWING * values["low_fall"]
    return {
        "delay_rise_ns":  (values["x_rise"] - values["a_rise"]) * 1e9,
        "delay_fall_ns":  (values["x_fall"] - values["a_fall"]) * 1e9,
        "slew_rise_ns":   (values["x_rise80"] - values["x_rise20"]) * 1e9,
        "slew_fall_ns":   (values["x_fall20"] - values["x_fall80"]) * 1e9,
        "energy_rise_fj": rise * 1e15,
        "energy_fall_fj": fall * 1e15,
        "cap_rise_ff":    -values["a_charge_rise"] / KIT_SWING * 1e15,
        "cap_fall_ff":    values["a_charge_fall"] / KIT_SWING * 1e15,
        "static_pa":      -values["hold_power"] * 1e12,
    }


def kit_row(cell, figure, condition):
    found = [row.kit for row in read_csv(KIT_CSV) if (row.cell, row.figure, row.condition) == (cell, figure, condition)]
    assert len(found) == 1 and found[0] is not None, (cell, figure, condition)
    return found[0]


def kit_rows():
    rows = read_csv(KIT_CSV)
    wanted = {(figure, KIT_POINT) for figure in ("delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns",
                                                  "energy_rise_fj", "energy_fall_fj")}
    wanted |= {("cap_rise_ff", "tt_25C pin_A"), ("cap_fall_ff", "tt_25C pin_A"), ("static_pa", KIT_STATE)}
    found = {(row.figure, row.condition): row.kit for row in rows if row.cell == KIT_OURS
             and (row.figure, row.condition) in wanted}
    assert set(found) == wanted, sorted(wanted - set(found))
    return {figure: value for (figure, _), value in found.items()}


@pytest.fixture(scope="module")
def kit_netlists(tmp_path_factory):
    """The kit shifters extracted with capacitors only and the kit clamp as sign-off's configuration extracts it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work = tmp_path_factory.mktemp("kit_extract")
    config = compare_kit.c_only_config(work / "compare_c.toml")
    found = compare_kit.extract(config, [KIT_CELL, compare_kit.SHIFTER2], work / "c", work / "extract_c")
    found |= compare_kit.extract(compare_kit.CONFIG, [compare_kit.CLAMP0], work / "rc", work / "extract_rc")
    return found


@pytest.fixture(scope="module")
def kit_deck(tmp_path_factory, kit_netlists):
    work = tmp_path_factory.mktemp("kit_lsbuf")
    netlist = kit_netlists[KIT_CELL]
    ports = re.search(r"^\.subckt\s+" + KIT_CELL + r"\s+(.*)$", netlist.read_text(), re.MULTILINE)
    assert ports and ports.group(1).split() == KIT_PORTS, "the deck's instance lines assume another port order"
    assert compare_kit.resistors(netlist) == 0, f"{netlist} is not a capacitor-only extraction"
    log = run_deck(work, kit_folder(), KIT_DECK, netlist)
    values = read_kit_output(log)
    assert values["end_rise"] > (1 - SHARE) * KIT_VDD and values["end_fall"] < SHARE * KIT_VDD, values
    assert values["hold_out"] > (1 - SHARE) * KIT_VDD, values
    return kit_figures(values)


@pytest.mark.parametrize("figure", ["delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns"])
def test_kit_times_match(kit_deck, figure):
    theirs = kit_rows()[figure]
    print(f"{KIT_CELL} {figure} at {KIT_POINT}: deck {kit_deck[figure]:.6g}, comparison {theirs:.6g}")
    assert kit_deck[figure] == pytest.approx(theirs, rel=TIME_SHARE)


@pytest.mark.parametrize("figure", ["energy_rise_fj", "energy_fall_fj", "cap_rise_ff", "cap_fall_ff", "static_pa"])
def test_kit_energy_load_and_static_match(kit_deck, figure):
    theirs = kit_rows()[figure]
    print(f"{KIT_CELL} {figure}: deck {kit_deck[figure]:.6g}, comparison {theirs:.6g}")
    assert kit_deck[figure] == pytest.approx(theirs, rel=OTHER_SHARE)


@pytest.mark.parametrize("first,second", [("delay_rise_ns", "delay_fall_ns"), ("slew_rise_ns", "slew_fall_ns"),
                                          ("energy_rise_fj", "energy_fall_fj")])
def test_kit_swapped_edges_would_be_caught(kit_deck, first, second):
    # each edge's deck figure must lie outside the tolerance of the other edge's row, or a
    # comparison written on the wrong edge would pass
    rows = kit_rows()
    share = TIME_SHARE if first.endswith("_ns") else OTHER_SHARE
    assert abs(kit_deck[first] - rows[second]) > share * rows[second]
    assert abs(kit_deck[second] - rows[first]) > share * rows[first]


def test_kit_output_garbled_fails():
    good = ("static hold_power=-3.5e-12 hold_out=1.8\n"
            "edges a_rise=1e-9 x_rise=1.3e-9 x_rise20=1.2e-9 x_rise80=1.4e-9 a_fall=1.1e-8 x_fall=1.15e-8 "
            "x_fall80=1.14e-8 x_fall20=1.16e-8\n"
            "energy power_rise=-1e-14 low_rise=-1e-15 power_fall=-2e-14 low_fall=-1e-15 end_rise=1.8 end_fall=0\n"
            "load a_charge_rise=-8e-15 a_charge_fall=8e-15\n")
    assert read_kit_output(good)["x_rise"] == 1.3e-9
    with pytest.raises(ValueError):
        read_kit_output(good.replace("x_rise=1.3e-9", "x_rise=failed"))
    with pytest.raises(ValueError):
        read_kit_output(good.replace("load a_charge_rise=-8e-15 a_charge_fall=8e-15\n", ""))
    with pytest.raises(ValueError):
        read_kit_output(good + "load a_charge_rise=-8e-15 a_charge_fall=8e-15\n")


# ----------------------------------------------------------------------------
# lsup_2 and the double-drive kit shifter at the shifters' delay point
# ----------------------------------------------------------------------------
SHIFT_OURS   = "sleepshift__lsup_2"
SHIFT_KEYS   = {"edges":  ["a_rise", "x_rise", "x_rise20", "x_rise80", "a_fall", "x_fall", "x_fall80", "x_fall20"],
                "levels": ["start", "end_rise", "end_fall"]}
SHIFT_SWING  = 1.2        # V, VPWRIN
SHIFT_RAMP   = 0.1        # ns, 0% to 100% of each edge of A
SHIFT_LOAD   = 20e-15     # F
SHIFT_TIMES  = ["delay_rise_ns", "delay_fall_ns", "slew_rise_ns", "slew_fall_ns"]
SHIFT_DELAYS = ["delay_rise_ns", "delay_fall_ns"]

# each side's deck, cell, instance line and comparison column
SHIFT_DECKS = {
    "kit":  (ROOT / "tests" / "cases" / "second_sim" / "kit_lsbuf2.sp", compare_kit.SHIFTER2,
             r"xdut\s+a\s+low\s+0\s+power\s+power\s+x", KIT_PORTS),
    "ours": (ROOT / "tests" / "cases" / "second_sim" / "lsup_2_delay.sp", SHIFT_OURS,
             r"xdut\s+a\s+0\s+0\s+power\s+power\s+low\s+x", ["A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]),
}
SHIFT_NETLIST = ROOT / "build" / "extracted" / f"{SHIFT_OURS}.spice"


def read_shift_output(log):
    return read_measure_lines(log, SHIFT_KEYS)


def shift_figures(values):
    """Delays and 20% to 80% times of X in ns."""
    return {
        "delay_rise_ns": (values["x_rise"] - values["a_rise"]) * 1e9,
        "delay_fall_ns": (values["x_fall"] - values["a_fall"]) * 1e9,
        "slew_rise_ns":  (values["x_rise80"] - values["x_rise20"]) * 1e9,
        "slew_fall_ns":  (values["x_fall20"] - values["x_fall80"]) * 1e9,
    }


def shift_rows(side):
    """One side of lsup_2's rows at the shifters' point: {figure: ns}."""
    found = {row.figure: row.kit if side == "kit" else row.ours for row in read_csv(KIT_CSV)
             if row.cell == SHIFT_OURS and row.condition == compare_report.SHIFTER_POINT
             and row.kit_cell == compare_kit.SHIFTER2}
    assert set(SHIFT_TIMES) <= set(found), sorted(set(SHIFT_TIMES) - set(found))
    return found


@pytest.mark.parametrize("side", sorted(SHIFT_DECKS))
def test_shift_deck_conditions_match_the_point(side):
    deck, cell, instance, _ = SHIFT_DECKS[side]
    text = deck.read_text()
    edges = re.search(r"^va\s+a\s+0\s+pwl\(0 0 (\S+)n 0 (\S+)n (\S+) (\S+)n \S+ (\S+)n 0\)$", text, re.MULTILINE)
    assert edges, "no pwl source on A"
    rise, rise_end, swing, fall, fall_end = (float(value) for value in edges.groups())
    assert (rise_end - rise, fall_end - fall) == pytest.approx((SHIFT_RAMP, SHIFT_RAMP))
    assert swing == SHIFT_SWING and SHIFT_RAMP == compare_report.SHIFTER_RAMP_NS
    assert re.search(r"^vlow\s+low\s+0\s+1.2$", text, re.MULTILINE)
    assert re.search(r"^vpower\s+power\s+0\s+1.8$", text, re.MULTILINE)
    assert re.search(r"^cx\s+x\s+0\s+20f$", text, re.MULTILINE)
    assert SHIFT_LOAD == pytest.approx(compare_report.SHIFTER_LOAD_PF * 1e-12)
    assert re.search(r"^" + instance + r"\s+" + cell + "$", text, re.MULTILINE)
    assert ".lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt" in text and ".temp    25" in text


def shift_run(work, side, netlist):
    deck, cell, _, ports = SHIFT_DECKS[side]
    found = re.search(r"^\.subckt\s+" + cell + r"\s+(.*)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    assert found and found.group(1).split() == ports, "the deck's instance line assumes another port order"
    values = read_shift_output(run_deck(work, kit_folder(), deck, netlist))
    assert values["start"] < SHARE * KIT_VDD and values["end_fall"] < SHARE * KIT_VDD, values
    assert values["end_rise"] > (1 - SHARE) * KIT_VDD, values
    return shift_figures(values)


@pytest.fixture(scope="module")
def shift_deck(tmp_path_factory, kit_netlists):
    """Figures of one side's deck, run once: the kit's on its capacitor-only extraction, ours on the sign-off
    extraction."""
    found = {}

    def figures(side):
        if side not in found:
            if side == "kit":
                netlist = kit_netlists[compare_kit.SHIFTER2]
                assert compare_kit.resistors(netlist) == 0, f"{netlist} is not a capacitor-only extraction"
            else:
                netlist = SHIFT_NETLIST
                assert netlist.is_file(), f"{netlist}: no extracted netlist (make lib writes it)"
            found[side] = shift_run(tmp_path_factory.mktemp(f"shift_{side}"), side, netlist)
        return found[side]

    return figures


@pytest.mark.parametrize("side", sorted(SHIFT_DECKS))
@pytest.mark.parametrize("figure", SHIFT_TIMES)
def test_shift_times_match(shift_deck, side, figure):
    theirs = shift_rows(side)[figure]
    ours = shift_deck(side)[figure]
    print(f"{SHIFT_DECKS[side][1]} {figure} at {compare_report.SHIFTER_POINT}: deck {ours:.6g}, comparison {theirs:.6g}")
    assert ours == pytest.approx(theirs, rel=TIME_SHARE)


@pytest.mark.parametrize("side", sorted(SHIFT_DECKS))
@pytest.mark.parametrize("change", [lambda rows: {edge: 2 * value for edge, value in rows.items()},
                                    lambda rows: {edge: value / 2 for edge, value in rows.items()},
                                    lambda rows: {"delay_rise_ns": rows["delay_fall_ns"],
                                                  "delay_fall_ns": rows["delay_rise_ns"]}],
                         ids=["doubled", "halved", "swapped"])
def test_shift_wrong_delays_would_be_caught(shift_deck, side, change):
    rows = shift_rows(side)
    wrong = change({figure: rows[figure] for figure in SHIFT_DELAYS})
    for figure, value in wrong.items():
        assert shift_deck(side)[figure] != pytest.approx(value, rel=TIME_SHARE), (figure, value)


def test_shift_output_garbled_fails():
    good = ("edges a_rise=2.05e-9 x_rise=2.35e-9 x_rise20=2.30e-9 x_rise80=2.42e-9 a_fall=1.205e-8 x_fall=1.259e-8 "
            "x_fall80=1.256e-8 x_fall20=1.262e-8\n"
            "levels start=2e-9 end_rise=1.8 end_fall=2e-9\n")
    assert shift_figures(read_shift_output(good))["delay_rise_ns"] == pytest.approx(0.3)
    assert shift_figures(read_shift_output(good))["delay_fall_ns"] == pytest.approx(0.54)
    with pytest.raises(ValueError):
        read_shift_output(good.replace("x_fall=1.259e-8", "x_fall=failed"))
    with pytest.raises(ValueError):
        read_shift_output(good.replace("levels start=2e-9 end_rise=1.8 end_fall=2e-9\n", ""))
    with pytest.raises(ValueError):
        read_shift_output(good + "edges a_rise=2.05e-9\n")


# ----------------------------------------------------------------------------
# Kit clamp's floating input and kit shifter's input floor against the CSV
# ----------------------------------------------------------------------------
FLOAT_DECK  = ROOT / "tests" / "cases" / "second_sim" / "kit_floating.sp"
FLOOR_DECK  = ROOT / "tests" / "cases" / "second_sim" / "kit_floor.sp"
FLOOR_VDD   = 1.6       # V, written into the floor deck
FLOOR_STEP  = 0.010     # V
QUIET_X     = 1e-3      # V


def measures(log, head, names):
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(head + " ")]
    assert len(lines) == 1, f"{len(lines)} lines '{head}' in the deck's output"
    values = {}
    for word in lines[0].split()[1:]:
        pair = LOAD_VALUE.fullmatch(word)
        assert pair, f"unread measure '{word}' in: {lines[0]}"
        values[pair.group(1)] = float(pair.group(2))
    assert sorted(values) == sorted(names), lines[0]
    return values


def filled_deck(folder, deck, values):
    text = deck.read_text()
    for name, value in values.items():
        assert name in text, name
        text = text.replace(name, value)
    path = Path(folder) / deck.name
    path.write_text(text)
    return path


def test_kit_floating_current_matches(tmp_path, kit_netlists):
    log = run_deck(tmp_path, kit_folder(), FLOAT_DECK, kit_netlists[compare_kit.CLAMP0])
    values = measures(log, "floating", ["most", "least", "out_high"])
    theirs = kit_row("sleepshift__iso0p_1", "floating_i_max_pa", "tt_25C")
    print(f"{compare_kit.CLAMP0} floating at tt 25 C: deck {values['most'] * 1e12:.6g} pA, comparison {theirs:.6g} pA")
    assert values["most"] * 1e12 == pytest.approx(theirs, rel=OTHER_SHARE)
    assert values["least"] > 0
    assert values["out_high"] < QUIET_X
    assert kit_row("sleepshift__iso0p_1", "floating_x_error_v", "tt_25C") < QUIET_X


def test_kit_floor_passes_at_its_figure_and_fails_a_step_below(tmp_path, kit_netlists):
    at = kit_row("sleepshift__lsup_1", "vpwrin_min_ideal_v", "ss_-40C")
    deck = filled_deck(tmp_path, FLOOR_DECK, {"$AT": f"{at:.3f}", "$BELOW": f"{at - FLOOR_STEP:.3f}"})
    log = run_deck(tmp_path, kit_folder(), deck, kit_netlists[KIT_CELL])
    values = measures(log, "floor", ["at_1", "at_2", "at_3", "below_1", "below_2", "below_3"])
    high, low = (1 - SHARE) * FLOOR_VDD, SHARE * FLOOR_VDD

    def passes(prefix):
        return values[f"{prefix}_1"] >= high and values[f"{prefix}_2"] <= low and values[f"{prefix}_3"] >= high

    print(f"{KIT_CELL} floor {at:.3f} V: {values}")
    assert passes("at")
    assert not passes("below")


# ----------------------------------------------------------------------------
# isolatch_1 setup of both D edges against the characterised Liberty
# ----------------------------------------------------------------------------
LATCH_DECK    = ROOT / "tests" / "cases" / "second_sim" / "isolatch_1_setup.sp"
LATCH_CELL    = "sleepshift__isolatch_1"
LATCH_NETLIST = ROOT / "build" / "extracted" / f"{LATCH_CELL}.spice"

# conditions written into the deck
LATCH_PORTS   = ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
ENABLE_SLEW   = 0.01      # ns, 20% to 80%, the related pin
DATA_SLEW     = 0.2       # ns, the constrained pin
SETUP_SHARE   = 0.10      # offsets lie this share of the figure before and after it
SETUP_VALUE   = re.compile(r"(\w+)=([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


@pytest.fixture(scope="module")
def latch_library(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert LATCH_NETLIST.is_file(), f"{LATCH_NETLIST}: no extracted netlist (make lib writes it)"
    work = tmp_path_factory.mktemp("latch_char")
    command = [sys.executable, "-m", "sleepshift.char", "--corner", "tt", "--jobs", "2",
               "--netlists", str(LATCH_NETLIST.parent), "--lef", str(ROOT / "lef"),
               "--work", str(work / "runs"), "--out", str(work / "lib"), "--verilog", str(work / "verilog"),
               LATCH_CELL]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr
    return (work / "lib" / LIBRARY).read_text()


def read_setup(text, cell, edge, related, constrained):
    """setup_falling of D against SLEEP_B at one entry of its table, in ns."""
    start = text.index(f'cell ("{cell}")')
    pin = re.search(r'pin \("D"\) \{(.*?)\n        \}', text[start:], re.DOTALL)
    assert pin, f"{cell}: no pin D"
    group = re.search(r'related_pin : "SLEEP_B";\s*timing_type : "setup_falling";(.*?)\n            \}',
                      pin.group(1), re.DOTALL)
    assert group, f"{cell}: D has no setup_falling against SLEEP_B"
    table = re.search(edge + r'_constraint \("(\w+)"\) \{\s*values \(([^;]*)\);', group.group(1))
    assert table, f"{cell}: the setup has no {edge}_constraint"
    template = re.search(r'lu_table_template \("' + table.group(1) + r'"\) \{\s*variable_1 : "related_pin_transition";'
                         r'\s*variable_2 : "constrained_pin_transition";\s*index_1 \("([^"]+)"\);\s*'
                         r'index_2 \("([^"]+)"\);', text)
    assert template, f"no template {table.group(1)} over the related and the constrained transition"
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', table.group(2))]
    index_1, index_2 = ([float(value) for value in index.split(",")] for index in template.groups())
    assert related in index_1 and constrained in index_2, (index_1, index_2)
    return rows[index_1.index(related)][index_2.index(constrained)]


def read_setup_output(log):
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith("setup ")]
    assert len(lines) == 1, f"{len(lines)} lines 'setup' in the deck's output"
    values = {}
    for word in lines[0].split()[1:]:
        pair = SETUP_VALUE.fullmatch(word)
        assert pair, f"unread measure '{word}' in: {lines[0]}"
        values[pair.group(1)] = float(pair.group(2))
    assert sorted(values) == ["fall_early", "fall_late", "rise_early", "rise_late"], lines[0]
    return values


SMALL_LATCH = '''
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.2");
        index_2 ("0.01, 0.2");
    }
    cell ("sleepshift__isolatch_1") {
        pin ("D") {
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    values ( \\
                    "0.100000, 0.110000", \\
                    "0.120000, 0.130000");
                }
                fall_constraint ("constraint_2x2") {
                    values ( \\
                    "0.200000, 0.210000", \\
                    "0.220000, 0.230000");
                }
            }
        }
    }
'''


def test_setup_reader_takes_the_related_slew_as_row():
    assert read_setup(SMALL_LATCH, LATCH_CELL, "rise", 0.2, 0.01) == 0.12
    assert read_setup(SMALL_LATCH, LATCH_CELL, "fall", 0.01, 0.2) == 0.21


@pytest.mark.parametrize("text", [SMALL_LATCH.replace("fall_constraint", "fall_limit"),
                                  SMALL_LATCH.replace('"setup_falling"', '"hold_falling"'),
                                  SMALL_LATCH.replace('index_1 ("0.01, 0.2")', 'index_1 ("0.01, 0.3")')],
                         ids=["no-fall-table", "no-setup", "no-such-slew"])
def test_setup_reader_without_the_entry_fails(text):
    with pytest.raises(AssertionError):
        read_setup(text, LATCH_CELL, "fall", 0.2, 0.01)


@pytest.mark.parametrize("log", ["", "setup rise_early=1.8 rise_late=0 fall_early=0\n",
                                 "setup rise_early=1.8 rise_late=0 fall_early=0 fall_late=1.8x\n"],
                         ids=["empty", "missing", "garbled"])
def test_setup_output_missing_or_garbled_fails(log):
    with pytest.raises(AssertionError):
        read_setup_output(log)


def latch_setup_deck(folder, figures):
    """Q of the four latches with the offsets set about the given figures (ns)."""
    offsets = {f"${edge.upper()}_{side.upper()}": f"{figure + sign * SETUP_SHARE * abs(figure):.6f}"
               for edge, figure in figures.items() for side, sign in (("early", 1), ("late", -1))}
    deck = filled_deck(folder, LATCH_DECK, offsets)
    return read_setup_output(run_deck(folder, kit_folder(), deck, LATCH_NETLIST))


def setup_holds(values):
    """Whether each latch took or kept what its offset calls for."""
    return (values["rise_early"] > (1 - SHARE) * VDD and values["fall_early"] < SHARE * VDD
            and values["rise_late"] < SHARE * VDD and values["fall_late"] > (1 - SHARE) * VDD)


@pytest.fixture(scope="module")
def setup_run(tmp_path_factory, latch_library):
    match = re.search(r"^\.subckt\s+" + LATCH_CELL + r"\s+(.*)$", LATCH_NETLIST.read_text(),
                      re.MULTILINE | re.IGNORECASE)
    assert match and match.group(1).split() == LATCH_PORTS, "the deck's instance lines assume another port order"
    figures = {edge: read_setup(latch_library, LATCH_CELL, edge, ENABLE_SLEW, DATA_SLEW) for edge in ("rise", "fall")}
    return figures, latch_setup_deck(tmp_path_factory.mktemp("latch_setup"), figures)


def test_setup_takes_the_new_level_just_before_its_figure(setup_run):
    figures, values = setup_run
    print(f"setup at SLEEP_B {ENABLE_SLEW} ns, D {DATA_SLEW} ns: Liberty {figures}, Q {values}")
    assert values["rise_early"] > (1 - SHARE) * VDD
    assert values["fall_early"] < SHARE * VDD


def test_setup_keeps_the_old_level_just_after_its_figure(setup_run):
    _, values = setup_run
    assert values["rise_late"] < SHARE * VDD
    assert values["fall_late"] > (1 - SHARE) * VDD


def test_setup_edges_lie_apart_enough_to_catch_a_swap(setup_run):
    # with the edges swapped, one edge's offsets would both lie on one side of its true figure
    figures, _ = setup_run
    assert abs(figures["rise"] - figures["fall"]) > SETUP_SHARE * max(figures.values())


@pytest.mark.parametrize("change", [lambda f: {edge: 2 * value for edge, value in f.items()},
                                    lambda f: {edge: value / 2 for edge, value in f.items()},
                                    lambda f: {"rise": f["fall"], "fall": f["rise"]}],
                         ids=["doubled", "halved", "swapped"])
def test_wrong_figures_would_be_caught(tmp_path, setup_run, change):
    figures, _ = setup_run
    wrong = change(figures)
    values = latch_setup_deck(tmp_path, wrong)
    print(f"setup figures {wrong}: Q {values}")
    assert not setup_holds(values)
