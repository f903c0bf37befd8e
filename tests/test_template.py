import json
import tomllib

import pytest

from conftest import CASES
from meso import template
from meso.template import RuleError

KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_with_rules(root, text):
    path = root / KIT_RULES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


# RULE LOOKUP

def test_kit_rule_found_by_name():
    assert template.rule("Act.b") == pytest.approx(0.21)
    assert template.rule("grid") == pytest.approx(0.005)


def test_hardening_rule_found_by_name():
    assert template.rule("HG.a") == pytest.approx(0.36)
    assert template.rule("HG.e") == pytest.approx(0.40)


@pytest.mark.parametrize("name", ["HG.z", "HW.b", "Act.zz", "NW.q9"])
def test_missing_rule_is_named(name):
    with pytest.raises(RuleError, match=rf"rule {name} is missing"):
        template.rule(name)


def test_rule_without_length_fails():
    with pytest.raises(RuleError, match="HG.c has no length value"):
        template.rule("HG.c")


# RULE FILES

def test_missing_hardening_table_fails(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setattr(template, "HARDENING", tmp_path / "hardening.toml")
    with pytest.raises(RuleError, match="hardening rule table not found"):
        template.rule("HG.a")


def test_hardening_rule_without_reason_fails(fresh_rules, monkeypatch):
    monkeypatch.setattr(template, "HARDENING", CASES / "hardening" / "no_reason.toml")
    with pytest.raises(RuleError, match="HG.a has no reason"):
        template.rule("HG.a")


def test_garbled_hardening_table_fails(fresh_rules, monkeypatch):
    monkeypatch.setattr(template, "HARDENING", CASES / "hardening" / "garbled.toml")
    with pytest.raises(RuleError, match="unreadable hardening rule table .*garbled.toml"):
        template.rule("HG.a")


def test_missing_kit_rules_fail(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match="kit rule values not found"):
        template.rule("Act.b")


def test_garbled_kit_rules_fail(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(kit_with_rules(tmp_path, (CASES / "kit" / "garbled.json").read_text())))
    with pytest.raises(RuleError, match="unreadable kit rule values"):
        template.rule("Act.b")


def test_kit_rules_without_table_fail(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(kit_with_rules(tmp_path, (CASES / "kit" / "no_table.json").read_text())))
    with pytest.raises(RuleError, match="unreadable kit rule values.*drc_rules"):
        template.rule("Act.b")


# GRID

@pytest.mark.parametrize("value, units", [(0.005, 5), (0.21, 210), (5.04, 5040), (-0.18, -180)])
def test_on_grid_value_converts(value, units):
    assert template.nm(value) == units


@pytest.mark.parametrize("value", [0.001, 0.004, 0.206, 0.209, 5.041, -0.181])
def test_off_grid_value_is_refused(value):
    with pytest.raises(RuleError, match="off the 5 nm grid"):
        template.nm(value)


# TRACKS

def test_tracks_of_the_block():
    found = template.tracks()
    assert (found["Metal1"].pitch, found["Metal1"].offset) == (0.42, 0.21)
    assert (found["Metal2"].pitch, found["Metal2"].offset) == (0.48, 0.24)
    assert template.track("Metal2", 3) == 1.68


def test_tracks_with_metal1_and_metal2_only(fresh_rules, monkeypatch):
    monkeypatch.setattr(template, "TRACKS", CASES / "tracks" / "minimal.tcl")
    assert sorted(template.tracks()) == ["Metal1", "Metal2"]


@pytest.mark.parametrize("case, message", [
    ("no_metal1.tcl", "has no Metal1 tracks"),
    ("no_metal2.tcl", "has no Metal2 tracks"),
    ("bad_pitch.tcl", "unreadable track line in bad_pitch.tcl: make_tracks Metal1"),
    ("no_offset.tcl", "unreadable track line in no_offset.tcl: make_tracks Metal2"),
])
def test_bad_tracks_file_fails(fresh_rules, monkeypatch, case, message):
    monkeypatch.setattr(template, "TRACKS", CASES / "tracks" / case)
    with pytest.raises(RuleError, match=message):
        template.tracks()


def test_missing_tracks_file_fails(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setattr(template, "TRACKS", tmp_path / "tracks.tcl")
    with pytest.raises(RuleError, match="track file not found"):
        template.tracks()


# WIDTH CHECK

def test_width_one_site_short_fails():
    needed = 5 * template.SITE_WIDTH
    with pytest.raises(RuleError, match="LSUP_X1: drawn width 1.920 um is narrower than the 2.400 um"):
        template.check_width("LSUP_X1", needed - template.SITE_WIDTH, needed)


def test_width_one_grid_step_short_fails():
    with pytest.raises(RuleError, match="INV_X1"):
        template.check_width("INV_X1", 1.915, 1.92)


@pytest.mark.parametrize("drawn", [1.92, 1.925, 2.40])
def test_width_at_or_above_need_passes(drawn):
    template.check_width("INV_X1", drawn, 1.92)
