# ----------------------------------------------------------------------------
# test_rules.py  rule table and template loader
# ----------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT, drop_rule, set_value
from sleepshift import rules


def load_text(tmp_path, text):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    return rules.load(path)


# ----------------------------------------------------------------------------
# The committed table
# ----------------------------------------------------------------------------
def test_committed_table_loads():
    table = rules.load()
    assert table["poly.1a"] == 0.15
    assert table.layer("areaid_sc") == (81, 4)
    assert table.layer("prboundary") == (236, 0)
    assert table.devices["width_floor"] == 0.42
    assert table["ct.1"] == 0.17


def test_table_holds_exactly_the_drawn_rules():
    assert sorted(rules.load().rules) == sorted(rules.DRAWN)


@pytest.mark.parametrize("name", rules.DRAWN)
def test_table_without_a_drawn_rule_is_refused(tmp_path, rule_text, name):
    with pytest.raises(rules.RuleError, match=rf"rule {re.escape(name)} is missing, and the drawing reads it"):
        load_text(tmp_path, drop_rule(rule_text, name))


def test_rule_asked_for_but_absent_is_named():
    with pytest.raises(rules.RuleError, match=r"rule poly\.7 is missing"):
        rules.load()["poly.7"]


def test_garbled_value_is_named(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match=r"rule licon\.11: value '0.055um' is not a number"):
        load_text(tmp_path, set_value(rule_text, "licon.11", '"0.055um"'))


def test_unknown_layer_is_named(tmp_path, rule_text):
    text = rule_text.replace('layers = ["poly"]\nabout  = "poly spacing"',
                             'layers = ["polly"]\nabout  = "poly spacing"')
    with pytest.raises(rules.RuleError, match=r"rule poly\.2: unknown layer polly"):
        load_text(tmp_path, text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.load(tmp_path / "absent.toml")


def test_broken_toml_fails(tmp_path, rule_text):
    with pytest.raises(rules.RuleError):
        load_text(tmp_path, rule_text + "\n[rules.\n")


# ----------------------------------------------------------------------------
# Values just inside and just past the table's bounds
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value", ["0.005", "10.0"])
def test_values_at_the_bounds_pass(tmp_path, rule_text, value):
    assert load_text(tmp_path, set_value(rule_text, "poly.2", value))["poly.2"] == float(value)


@pytest.mark.parametrize("value, message", [
    ("0.0", "outside"),
    ("-0.21", "outside"),
    ("10.005", "outside"),
    ("0.2125", "off the 0.005 um grid"),
    ("true", "not a number"),
    ("nan", "not finite"),
])
def test_values_past_the_bounds_fail(tmp_path, rule_text, value, message):
    with pytest.raises(rules.RuleError, match=r"rule poly\.2: .*" + message):
        load_text(tmp_path, set_value(rule_text, "poly.2", value))


def test_layer_number_past_255_fails(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match="layer poly: 256 is outside"):
        load_text(tmp_path, rule_text.replace("poly        = [66, 20]", "poly        = [256, 20]"))


# ----------------------------------------------------------------------------
# Device floors and the forbidden window
# ----------------------------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.mark.parametrize("model, w, l", [
    (NFET, 0.42, 0.15), (PFET, 0.42, 0.61), (PFET, 0.42, 0.33), (PFET, 0.44, 0.5), (NFET, 0.42, 0.5),
])
def test_device_sizes_accepted(model, w, l):
    rules.load().check_device(model, w, l)


@pytest.mark.parametrize("model, w, l, message", [
    (NFET, 0.415, 0.15, "under the floor"),
    (NFET, 0.36, 0.15, "under the floor"),
    (NFET, 0.42, 0.145, "under the floor"),
    (PFET, 0.42, 0.5, "forbidden window"),
    (PFET, 0.43, 0.34, "forbidden window"),
    (PFET, 0.42, 0.6, "forbidden window"),
])
def test_device_sizes_refused(model, w, l, message):
    with pytest.raises(rules.RuleError, match=message):
        rules.load().check_device(model, w, l)


@pytest.mark.parametrize("w, l, rule", [(0.415, 0.15, "width_floor"), (0.42, 0.145, "length_floor")])
def test_floor_refusal_names_rule_and_table(w, l, rule):
    with pytest.raises(rules.RuleError, match=rf"cell XM1: .* under the floor devices\.{rule} = .* of .*sky130\.toml \("):
        rules.load().check_device(NFET, w, l, "cell XM1")


def floors(rule_text, **values):
    text = rule_text
    for key, value in values.items():
        pattern = re.compile(rf"^{key}\s*=.*$", re.M)
        text, count = pattern.subn("" if value is None else f"{key} = {value}", text)
        assert count == 1, key
    return text


@pytest.mark.parametrize("key", ["width_floor", "length_floor"])
@pytest.mark.parametrize("value", ["-0.42", "0.0"])
def test_floor_not_positive_is_refused(tmp_path, rule_text, key, value):
    with pytest.raises(rules.RuleError, match=rf"devices\.{key} .* is outside \(0, 10"):
        load_text(tmp_path, floors(rule_text, **{key: value}))


@pytest.mark.parametrize("key", ["width_floor", "length_floor"])
def test_floor_just_above_zero_loads(tmp_path, rule_text, key):
    assert load_text(tmp_path, floors(rule_text, **{key: "0.005"})).devices[key] == 0.005


@pytest.mark.parametrize("value", [None, '""', '"  "'])
def test_floor_without_reason_is_refused(tmp_path, rule_text, value):
    with pytest.raises(rules.RuleError, match=r"devices\.floor_reason is missing or empty"):
        load_text(tmp_path, floors(rule_text, floor_reason=value))


def test_forbidden_window_without_reason_is_refused(tmp_path, rule_text):
    with pytest.raises(rules.RuleError, match=r"forbidden window of sky130_fd_pr__pfet_01v8_hvt: reason is missing"):
        load_text(tmp_path, floors(rule_text, reason=None))


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def test_template_loads():
    template = rules.load_template(rules.load())
    assert template["site"]["name"] == "unithd"
    assert template["nwell"]["bottom"] == 1.305
    assert template.double["name"] == "unithd_sleepshift_dbl"


def test_template_missing_key_fails(tmp_path):
    text = (ROOT / "rules" / "template.toml").read_text().replace("pdiff_top    = 2.485\n", "")
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(rules.RuleError, match=r"devices\.pdiff_top is missing"):
        rules.load_template(rules.load(), path)


def test_template_off_grid_fails(tmp_path):
    text = (ROOT / "rules" / "template.toml").read_text().replace("top      = 2.91", "top      = 2.912")
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(rules.RuleError, match=r"nwell\.top: value 2.912 is off"):
        rules.load_template(rules.load(), path)


def test_template_document_states_every_number():
    text = (ROOT / "doc" / "template.rst").read_text()
    template = rules.load_template(rules.load())
    for section, values in template.data.items():
        for key, value in values.items():
            if key == "name":
                assert value in text, f"{section}.{key}"
                continue
            shown = f"{value:g}"
            assert shown in text, f"{section}.{key} = {shown}"
