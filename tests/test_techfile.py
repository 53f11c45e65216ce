# ----------------------------------------------------------------------------
# test_techfile.py  contact and sheet resistance from the Magic tech file
# ----------------------------------------------------------------------------
import pytest

from conftest import ROOT
from sleepshift.contacts import techfile

CASES = ROOT / "tests" / "cases" / "techfile"
STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")


@pytest.fixture(scope="module")
def kit():
    return techfile.load()


def case(name):
    return techfile.load(CASES / name)


# ----------------------------------------------------------------------------
# The installed file
# ----------------------------------------------------------------------------
# Expected values were read from the extract section of the installed tech
# file (version 1.0.493), in the blocks `variants (),(orig),(si)` (lines
# 4967-5009), `variants (hrhc),(hrlc)` (5013-5057) and `variants
# (lrhc),(lrlc)` (5061-5105).  The contact lines are mcon 5004/5052/5100,
# pc,xpc 5003/5051/5099, ndc,nsc 4997/5045/5093, pdc,psc 4999/5047/5095, and
# the resist lines are (allli)/locali 4989/5037/5085, (allm1)/metal1
# 4990/5038/5086 and (*ndiff,nsd)/active 4973/5021/5069.
EXPECTED = {
    #                 mcon    pc       ndc      pdc      li1    met1  ndiff
    "ngspice()":     (9300,   152000,  185000,  585000,  12800, 125,  120000),
    "ngspice(hrhc)": (23000,  252000,  280000,  840000,  17000, 145,  132000),
    "ngspice(lrlc)": (1600,   52000,   95000,   345000,  10500, 105,  108000),
}


def test_installed_styles_are_all_variants(kit):
    assert set(STYLES) <= set(kit)
    assert set(kit) == {f"ngspice({name})" for name in ("", "orig", "si", "hrhc", "lrhc",
                                                        "hrlc", "lrlc")}


@pytest.mark.parametrize("name", STYLES)
def test_installed_values(kit, name):
    mcon, pc, ndc, pdc, li1, met1, ndiff = EXPECTED[name]
    style = kit[name]
    assert style.contacts["mcon"] == mcon
    assert style.contacts["pc"] == pc
    assert style.contacts["ndc"] == ndc
    assert style.contacts["pdc"] == pdc
    assert style.sheet("li1") == li1
    assert style.sheet("met1") == met1
    assert style.sheet("ndiff") == ndiff


@pytest.mark.parametrize("name", STYLES)
def test_installed_line_numbers(kit, name):
    lines = {"ngspice()": (5004, 4989), "ngspice(hrhc)": (5052, 5037),
             "ngspice(lrlc)": (5100, 5085)}[name]
    style = kit[name]
    assert (style.contact_lines["mcon"], style.sheet_rule("li1").line) == lines


def test_sheet_lookup_names(kit):
    style = kit["ngspice()"]
    assert style.sheet_rule("allli").text == "(allli)/locali"
    assert style.sheet_rule("locali").text == "(allli)/locali"
    assert style.sheet_rule("ndiff").text == "(*ndiff,nsd)/active"
    assert style.sheet_rule("ndc").text == "(*ndiff,nsd)/active"
    assert style.sheet_rule("ndc/locali").text == "(allli)/locali"
    assert style.sheet_rule("pdiff").text == "(*pdiff,*psd)/active"
    assert style.sheet_rule("rpw").factor == 0.5


def test_contact_lookup_by_synonym(kit):
    assert kit["ngspice(hrhc)"].contact("viali") == kit["ngspice(hrhc)"].contacts["mcon"]
    assert kit["ngspice(hrhc)"].contact("ndcontact") == kit["ngspice(hrhc)"].contacts["ndc"]


def test_variants_share_blocks(kit):
    assert kit["ngspice(si)"].contacts == kit["ngspice()"].contacts
    assert kit["ngspice(hrlc)"].contacts == kit["ngspice(hrhc)"].contacts
    assert kit["ngspice(lrhc)"].contacts == kit["ngspice(lrlc)"].contacts


def test_not_a_node_is_an_error(kit):
    with pytest.raises(techfile.TechError, match=r"'obsli' is not an electrical node"):
        kit["ngspice()"].sheet("obsli")


def test_helpers_in_ohm(kit):
    assert techfile.ohms_per_cut("ngspice(lrlc)", "mcon") == kit["ngspice(lrlc)"].contacts["mcon"] / 1000
    assert techfile.ohms_per_square(kit["ngspice()"], "li1") == kit["ngspice()"].sheet("li1") / 1000


# mcon figures of "Contact resistance in SkyWater layouts" (one cut from li1 to
# met1 is 9.3 ohm, and a 3 x 3 array brings a terminal to about 1 ohm), from
# the parsed nominal value
def test_mcon_single_cut_and_array(kit):
    single = techfile.ohms_per_cut(kit["ngspice()"], "mcon")
    array = single / 9
    assert single == pytest.approx(9.3)
    assert array == pytest.approx(1.033, abs=0.001)


# ----------------------------------------------------------------------------
# Small hand-written files
# ----------------------------------------------------------------------------
def test_small_file_resolves_variants():
    styles = case("small.tech")
    assert list(styles) == list(STYLES)
    assert [styles[name].contacts["mcon"] for name in STYLES] == [9300, 23000, 1600]
    assert [styles[name].sheet("li1") for name in STYLES] == [12800, 17000, 10500]
    assert styles["ngspice(hrhc)"].sheet("ndcontact") == 132000
    assert styles["ngspice(lrlc)"].sheet("ndc/li") == 10500


def test_least_value_loads():
    assert case("least_value.tech")["ngspice(lrlc)"].contacts["mcon"] == 0.001


def test_deepest_alias_loads():
    assert case("alias_depth_16.tech")["ngspice"].sheet("li1") == 12800


def test_ambiguous_sheet_is_named():
    style = case("ambiguous_sheet.tech")["ngspice()"]
    with pytest.raises(techfile.TechError, match=r"'ndcontact' is ambiguous, resist lines 43, 45"):
        style.sheet("ndcontact")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_unknown_variant_asked_for():
    with pytest.raises(techfile.TechError, match=r"style ngspice \(line 34\) has no variant '\(hrlc\)'"):
        case("small.tech")["ngspice(hrlc)"]


def test_unknown_style_asked_for(kit):
    with pytest.raises(techfile.TechError, match=r"no extraction style 'nokit'"):
        kit.style("nokit")


@pytest.mark.parametrize("name, message", [
    ("contact_no_value.tech",    r"line 55 \(style ngspice\(hrhc\)\): contact line has no value"),
    ("garbled_number.tech",      r"line 55 \(style ngspice\(hrhc\)\): value '23k0' is not a number"),
    ("garbled_sheet.tech",       r"line 52 \(style ngspice\(hrhc\)\): value '17.0.0' is not a number"),
    ("zero_value.tech",          r"line 63 \(style ngspice\(lrlc\)\): value '0' is not above zero"),
    ("no_resistance_block.tech", r"style ngspice\(hrlc\) \(line 34\) has no resistance block"),
    ("undeclared_variant.tech",  r"line 57: style ngspice declares no variant \(lrhc\)"),
    ("duplicate_contact.tech",   r"line 55 .*contact ndc already set for ngspice\(hrhc\) on line 54"),
    ("no_extract.tech",          r"no_extract.tech: no extract section"),
    ("alias_depth_17.tech",      r"aliases nested deeper than 16"),
])
def test_fault_is_named(name, message):
    with pytest.raises(techfile.TechError, match=message):
        case(name)


def test_missing_file(tmp_path):
    with pytest.raises(techfile.TechError, match=r"no Magic tech file at .*absent.tech"):
        techfile.load(tmp_path / "absent.tech")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(techfile.TechError, match=r"PDK_ROOT is not set"):
        techfile.load()


def test_missing_kit_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(techfile.TechError, match=r"no kit at .*nokit \(PDK_ROOT=.*, PDK=nokit\)"):
        techfile.load()
