import json
import shutil
from pathlib import Path

import pytest

from stilt.rules import USED, RuleError, default_deck, load_rules

CASES = Path(__file__).resolve().parent / "cases" / "rules"
DECK = CASES / "deck" / "ihp-sg13g2.drc"
MARGINS = CASES / "margins"
SMALL = ("NW_b1", "Gat_b", "Cnt_a", "LU_b", "Act_d", "Mn_d", "Mn_c1", "V1_b1_nr")


def listing(folder):
    return sorted((str(path.relative_to(folder)), path.stat().st_size, path.stat().st_mtime_ns)
                  for path in Path(folder).rglob("*"))


def copy_deck(tmp_path):
    shutil.copytree(DECK.parent, tmp_path / "deck")
    return tmp_path / "deck" / DECK.name


def edit_json(deck, **changes):
    path = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del data["drc_rules"][key]
        else:
            data["drc_rules"][key] = value
    path.write_text(json.dumps(data))
    return path


def stops(folder, *names, **arguments):
    before = listing(folder)
    with pytest.raises(RuleError) as caught:
        load_rules(**arguments)
    assert listing(folder) == before
    message = str(caught.value)
    for name in names:
        assert str(name) in message, message
    return message


def passes(folder, **arguments):
    before = listing(folder)
    rules = load_rules(**arguments)
    assert listing(folder) == before
    return rules


# installed deck

def test_installed_deck_reads_cleanly():
    drc = default_deck().parent
    rules = passes(drc, margins=MARGINS / "none.toml")
    assert tuple(rules) == USED
    assert rules.json_path == drc / "rule_decks" / "sg13g2_tech_default.json"
    assert rules.entry("Mn_d").kind == "area"
    assert rules.entry("Act_d").kind == "area"
    assert rules["Mn_d"] == 0.144 and rules["Act_d"] == 0.122
    assert rules.entry("Cnt_a").sense == "exact"
    assert rules.entry("V1_a").sense == "exact"
    assert rules.entry("Vn_a").sense == "exact"
    assert rules.entry("LU_b").sense == "maximum"
    assert rules.entry("NW_b1").sense == "minimum"
    assert rules.nm("NW_b1") == 1800
    assert rules["Mn_c1"] == 0.05
    assert rules.entry("Mn_c1").source.name == "sg13g2_maximal.drc"
    for key in USED:
        assert rules[key] == rules.entry(key).deck_value


def test_area_has_no_nm():
    rules = load_rules(DECK, used=SMALL)
    with pytest.raises(RuleError, match="Act_d"):
        rules.nm("Act_d")


def test_default_deck_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert default_deck() == Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc")

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    stops(tmp_path, tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech", margins=None)


# small deck

def test_small_deck():
    rules = passes(CASES, deck=DECK, used=SMALL)
    assert rules.json_path == DECK.parent / "rule_decks" / "sg13g2_tech_default.json"
    assert [rules.entry(key).kind for key in SMALL] == [
        "length", "length", "length", "length", "area", "area", "length", "count"]
    assert [rules.entry(key).sense for key in ("NW_b1", "Cnt_a", "LU_b")] == [
        "minimum", "exact", "maximum"]
    assert rules["V1_b1_nr"] == 3
    assert rules.nm("Gat_b") == 180


def test_missing_deck(tmp_path):
    deck = tmp_path / "nokit" / "ihp-sg13g2.drc"
    stops(tmp_path, deck, deck=deck, used=SMALL)


def test_main_file_names_no_json():
    deck = CASES / "nojson" / "ihp-sg13g2.drc"
    stops(CASES, deck, "names no rule JSON", deck=deck, used=SMALL)


def test_garbled_json(tmp_path):
    deck = copy_deck(tmp_path)
    path = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    path.write_text(path.read_text()[:-20])
    stops(tmp_path, path, deck, "garbled", deck=deck, used=SMALL)


def test_json_without_drc_rules(tmp_path):
    deck = copy_deck(tmp_path)
    path = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    path.write_text(json.dumps({"rules": {"Gat_b": 0.18}}))
    stops(tmp_path, path, "drc_rules", deck=deck, used=SMALL)


def test_missing_grid(tmp_path):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, grid=None)
    stops(tmp_path, path, "grid", deck=deck, used=SMALL)


@pytest.mark.parametrize("value, reason", [
    (0, "entry grid = 0.0 um is not a positive whole number of nm"),
    (0.0, "entry grid = 0.0 um is not a positive whole number of nm"),
    (-0.005, "entry grid = -0.005 um is not a positive whole number of nm"),
    (0.0055, "entry grid = 0.0055 um is not a positive whole number of nm"),
    (0.0051, "entry grid = 0.0051 um is not a positive whole number of nm"),
    ("0.005", "entry grid = '0.005' is not a number"),
])
def test_garbled_grid(tmp_path, value, reason):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, grid=value)
    stops(tmp_path, path, reason, deck=deck, used=SMALL)


def test_missing_entry(tmp_path):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, Gat_b=None)
    stops(tmp_path, path, "Gat_b", "missing", deck=deck, used=SMALL)


def test_missing_text_value(tmp_path):
    deck = copy_deck(tmp_path)
    extra = deck.parent / "rule_decks" / "sg13g2_maximal.drc"
    extra.write_text(extra.read_text().replace("can be applied.) = 0.05", "can be applied.)"))
    stops(tmp_path, "Mn_c1", "M2.c1", deck=deck, used=SMALL)


@pytest.mark.parametrize("value", ["0.18", "No value", True, None, [0.18]])
def test_non_numeric_entry(tmp_path, value):
    deck = copy_deck(tmp_path)
    path = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    data["drc_rules"]["Gat_b"] = value
    path.write_text(json.dumps(data))
    stops(tmp_path, path, "Gat_b", "not a number", deck=deck, used=SMALL)


@pytest.mark.parametrize("value", [0.181, 0.179, 0.1804])
def test_length_off_grid(tmp_path, value):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, Gat_b=value)
    stops(tmp_path, path, "Gat_b", "off the 5 nm grid", deck=deck, used=SMALL)


# 0.1 + 0.2 and 1.005 carry float noise in nm (300.00000000000006, 1004.9999999999999)
@pytest.mark.parametrize("value", [0.185, 0.175, 0.1 + 0.2, 1.005])
def test_length_on_grid(tmp_path, value):
    deck = copy_deck(tmp_path)
    edit_json(deck, Gat_b=value)
    assert passes(tmp_path, deck=deck, used=SMALL).nm("Gat_b") == round(value * 1000)


@pytest.mark.parametrize("value", [0.122001, 0.12201, 0.12199])
def test_area_off_grid(tmp_path, value):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, Act_d=value)
    stops(tmp_path, path, "Act_d", "5 nm by 5 nm grid", deck=deck, used=SMALL)


@pytest.mark.parametrize("value", [0.122025, 0.1251])
def test_area_on_grid(tmp_path, value):
    deck = copy_deck(tmp_path)
    edit_json(deck, Act_d=value)
    assert passes(tmp_path, deck=deck, used=SMALL)["Act_d"] == value


def test_fractional_count(tmp_path):
    deck = copy_deck(tmp_path)
    path = edit_json(deck, V1_b1_nr=3.5)
    stops(tmp_path, path, "V1_b1_nr", "whole number", deck=deck, used=SMALL)


def test_whole_count_as_float(tmp_path):
    deck = copy_deck(tmp_path)
    edit_json(deck, V1_b1_nr=4.0)
    assert passes(tmp_path, deck=deck, used=SMALL)["V1_b1_nr"] == 4


def test_entry_without_text(tmp_path):
    deck = copy_deck(tmp_path)
    edit_json(deck, Gat_e=0.09)
    stops(tmp_path, deck, "Gat_e", "no rule text", deck=deck, used=SMALL + ("Gat_e",))


def test_text_not_classified(tmp_path):
    deck = copy_deck(tmp_path)
    rules = deck.parent / "rule_decks" / "rules.drc"
    rules.write_text(rules.read_text().replace("Min. and max. Cont width is", "Cont width is"))
    stops(tmp_path, rules, "Cnt_a", "cannot be classified", deck=deck, used=SMALL)


@pytest.mark.parametrize("comment, output", [("Min.", "Max."), ("Max.", "Min.")])
def test_texts_disagree(tmp_path, comment, output):
    deck = copy_deck(tmp_path)
    rules = deck.parent / "rule_decks" / "rules.drc"
    text = rules.read_text()
    text = text.replace("# Rule Gat.b: Min.", f"# Rule Gat.b: {comment}")
    text = text.replace("Gat.b :Min.", f"Gat.b :{output}")
    rules.write_text(text)
    stops(tmp_path, rules, "Gat_b", "disagree", deck=deck, used=SMALL)


def test_missing_included_file(tmp_path):
    deck = copy_deck(tmp_path)
    rules = deck.parent / "rule_decks" / "rules.drc"
    rules.unlink()
    stops(tmp_path, rules, deck, deck=deck, used=SMALL)


# margins

def test_project_margins_file_is_read():
    project = Path(__file__).resolve().parent.parent / "rules" / "margins.toml"
    rules = load_rules(DECK, used=SMALL)
    assert rules.margins == project


def test_margin_raises_minimum():
    rules = passes(CASES, deck=DECK, margins=MARGINS / "raise_minimum.toml", used=SMALL)
    entry = rules.entry("Gat_b")
    assert rules["Gat_b"] == 0.20 and entry.deck_value == 0.18
    assert rules.nm("Gat_b") == 200


def test_margin_equal_to_deck():
    rules = passes(CASES, deck=DECK, margins=MARGINS / "equal.toml", used=SMALL)
    assert rules["Gat_b"] == 0.18


def test_margin_equal_to_deck_maximum():
    rules = passes(CASES, deck=DECK, margins=MARGINS / "equal_maximum.toml", used=SMALL)
    assert rules["LU_b"] == 20.0 and rules.entry("LU_b").sense == "maximum"


def test_margin_lowers_maximum():
    rules = passes(CASES, deck=DECK, margins=MARGINS / "lower_maximum.toml", used=SMALL)
    assert rules["LU_b"] == 19.5 and rules.entry("LU_b").deck_value == 20.0


@pytest.mark.parametrize("name, key, reason", [
    ("lower_minimum", "Gat_b", "lowers a minimum"),
    ("exact", "Cnt_a", "exact"),
    ("raise_maximum", "LU_b", "raises a maximum"),
    ("unknown", "Gat_e", "not a rule entry"),
    ("text", "Gat_b", "not a number"),
    ("off_grid", "Gat_b", "off the 5 nm grid"),
])
def test_margin_stops(name, key, reason):
    path = MARGINS / f"{name}.toml"
    stops(CASES, path, key, reason, deck=DECK, margins=path, used=SMALL)


@pytest.mark.parametrize("name", ["garbled", "wrong_table", "absent"])
def test_margins_file_unreadable(name):
    path = MARGINS / f"{name}.toml"
    stops(CASES, path, deck=DECK, margins=path, used=SMALL)


def test_margin_on_exact_equal_value(tmp_path):
    path = tmp_path / "margins.toml"
    path.write_text("[margin]\nCnt_a = 0.16\n")
    stops(tmp_path, path, "Cnt_a", "exact", deck=DECK, margins=path, used=SMALL)


def test_garbled_margins_name_their_line():
    path = MARGINS / "garbled.toml"
    message = stops(CASES, deck=DECK, margins=path, used=SMALL)
    assert message.startswith(f"{path}:3: "), message


def test_margins_with_a_byte_order_mark(tmp_path):
    path = tmp_path / "margins.toml"
    path.write_bytes(b"\xef\xbb\xbf" + (MARGINS / "raise_minimum.toml").read_bytes())
    rules = passes(tmp_path, deck=DECK, margins=path, used=SMALL)
    assert rules["Gat_b"] == 0.20


def test_margins_not_utf8(tmp_path):
    path = tmp_path / "margins.toml"
    path.write_bytes(b"[margin]\nGat_b = 0.20 # \xff\n")
    message = stops(tmp_path, deck=DECK, margins=path, used=SMALL)
    assert message.startswith(f"{path}:2: not UTF-8"), message
