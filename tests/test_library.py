from pathlib import Path

import pytest

from stilt.boolean import BooleanError, evaluate, parse
from stilt.char import liberty as char
from stilt.library import Cell, LibraryError, read_library
from stilt.views import liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "library"
LIBRARY = CASES / "library.toml"


def edited(tmp_path, cell, *changes):
    """The case file with each (old, new) made once inside the table of cell."""
    text = LIBRARY.read_text()
    for old, new in changes:
        place = text.index(old, text.index(f"[{cell}]"))
        text = text[:place] + new + text[place + len(old):]
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


def refused(path, *words):
    with pytest.raises(LibraryError) as caught:
        read_library(path)
    error = caught.value
    assert error.path == path and str(error) == f"{path}: {error.problem}"
    assert "\n" not in str(error)
    for word in words:
        assert word in error.problem, error.problem
    return error.problem


# the files as written

def test_case_file():
    cells = read_library(LIBRARY)
    assert list(cells) == ["iso_and_x1", "lsup_xc_x1"]
    clamp = cells["iso_and_x1"]
    assert clamp == Cell("iso_and_x1", "isolation", "A & EN", {"A": "VDD", "EN": "VDD"}, {"X": "VDD"},
                         ("VDD",), ("VSS",), "A", "EN")
    assert clamp.tree == parse("A & EN")
    assert [evaluate(clamp.tree, {"A": 1, "EN": en}) for en in (0, 1)] == [0, 1]
    assert clamp.pins() == {"A", "EN", "X", "VDD", "VSS"}
    assert cells["lsup_xc_x1"].power == ("VDD", "VDDH") and cells["lsup_xc_x1"].enable == ""


def test_repository_file():
    cells = read_library(ROOT / "cells" / "library.toml")
    assert {name: cell.kind for name, cell in cells.items()} == {
        "iso_and_x1": "isolation", "lsup_xc_x1": "level_up", "lsdn_x1": "level_down", "lsup_ccm_x1": "level_up"}
    assert cells["lsdn_x1"].inputs == {"A": "VDDH"} and cells["lsdn_x1"].power == ("VDD",)


@pytest.mark.parametrize("order", [("VDD", "VDDH"), ("VDDH", "VDD")])
def test_power_kept_in_written_order(tmp_path, order):
    written = ", ".join(f'"{supply}"' for supply in order)
    path = edited(tmp_path, "lsup_xc_x1", ('power = ["VDD", "VDDH"]', f"power = [{written}]"))
    assert read_library(path)["lsup_xc_x1"].power == order


# limits that pass

@pytest.mark.parametrize("cell, old, new", [
    ("lsup_xc_x1", 'kind = "level_up"', 'kind = "level_down"'),
    ("iso_and_x1", 'function = "A & EN"', 'function = "A & !EN"'),
    ("iso_and_x1", 'function = "A & EN"', 'function = "A"'),
    ("iso_and_x1", 'data = "A"\nenable = "EN"', 'data = "EN"\nenable = "A"'),
    ("lsup_xc_x1", 'inputs = { A = "VDD" }', 'inputs = { A = "VDDH" }'),
    ("iso_and_x1", 'power = ["VDD"]', 'power = ["VDD", "VDDH"]'),
    ("iso_and_x1", 'outputs = { X = "VDD" }\npower = ["VDD"]', 'outputs = { X = "VDDH" }\npower = ["VDD", "VDDH"]'),
])
def test_limits_that_pass(tmp_path, cell, old, new):
    assert cell in read_library(edited(tmp_path, cell, (old, new)))


def test_pin_name_that_passes(tmp_path):
    path = edited(tmp_path, "lsup_xc_x1", ('function = "A"', 'function = "_a1"'),
                  ('inputs = { A = "VDD" }', 'inputs = { _a1 = "VDD" }'), ('data = "A"', 'data = "_a1"'))
    assert read_library(path)["lsup_xc_x1"].inputs == {"_a1": "VDD"}


# each rule just past its limit

@pytest.mark.parametrize("cell, old, new, words", [
    # known keys
    ("iso_and_x1", 'enable = "EN"\n', "", ("[iso_and_x1]", "has no enable")),
    ("lsup_xc_x1", 'enable = ""', 'enable = ""\ndrive = 1', ("has the unknown key drive",)),
    # kind
    ("lsup_xc_x1", 'kind = "level_up"', 'kind = "Level_up"', ("kind is 'Level_up'", "level_up, level_down, isolation")),
    ("lsup_xc_x1", 'kind = "level_up"', 'kind = "level_sideways"', ("kind is 'level_sideways'",)),
    # strings
    ("iso_and_x1", 'function = "A & EN"', "function = 1", ("function is not a string",)),
    ("iso_and_x1", 'data = "A"', 'data = ["A"]', ("data is not a string",)),
    ("lsup_xc_x1", 'enable = ""', "enable = false", ("enable is not a string",)),
    # pins
    ("iso_and_x1", 'inputs = { A = "VDD", EN = "VDD" }', 'inputs = ["A", "EN"]', ("inputs is not a table of pins",)),
    ("iso_and_x1", 'outputs = { X = "VDD" }', "outputs = {}", ("outputs is not a table of pins",)),
    ("lsup_xc_x1", 'function = "A"\ninputs = { A = "VDD" }', 'function = "A"\ninputs = { A = "VDD", 1A = "VDD" }',
     ("inputs has the pin name '1A'",)),
    ("iso_and_x1", 'outputs = { X = "VDD" }', 'outputs = { VDD = "VDD" }', ("outputs has the pin name 'VDD'",)),
    ("lsup_xc_x1", 'inputs = { A = "VDD" }', 'inputs = { A = "VSS" }', ("inputs.A swings to 'VSS', which is no power supply",)),
    ("lsup_xc_x1", 'inputs = { A = "VDD" }', 'inputs = { A = "VCC" }', ("inputs.A swings to 'VCC'",)),
    ("lsup_xc_x1", 'outputs = { X = "VDDH" }', "outputs = { X = 3.3 }", ("outputs.X swings to 3.3",)),
    # power and ground names
    ("lsup_xc_x1", 'power = ["VDD", "VDDH"]', 'power = ["VDD", "VCC"]', ("power names VCC, which is none of VDD, VDDH, VSS",)),
    ("lsup_xc_x1", 'power = ["VDD", "VDDH"]', 'power = ["VDD", "VDDH", "VSS"]', ("power names VSS, which is a ground supply",)),
    ("iso_and_x1", 'ground = ["VSS"]', 'ground = ["VDD"]', ("ground names VDD, which is a power supply",)),
    ("iso_and_x1", 'ground = ["VSS"]', 'ground = ["GND"]', ("ground names GND, which is none of",)),
    ("iso_and_x1", 'power = ["VDD"]', 'power = "VDD"', ("power is not a list of supply names",)),
    ("iso_and_x1", 'power = ["VDD"]', "power = [1]", ("power is not a list of supply names",)),
    ("iso_and_x1", 'power = ["VDD"]', "power = []", ("power names no supply",)),
    # one ground
    ("iso_and_x1", 'ground = ["VSS"]', "ground = []", ("ground names no supply",)),
    ("iso_and_x1", 'ground = ["VSS"]', 'ground = ["VSS", "VSS"]', ("ground names 2 supplies, expected one",)),
    # no name twice, and so no pin both input and output
    ("lsup_xc_x1", 'power = ["VDD", "VDDH"]', 'power = ["VDD", "VDDH", "VDD"]', ("lists VDD more than once",)),
    ("iso_and_x1", 'inputs = { A = "VDD", EN = "VDD" }', 'inputs = { A = "VDD", EN = "VDD", X = "VDD" }',
     ("lists X more than once",)),
    # one output, on a supply of the cell
    ("iso_and_x1", 'outputs = { X = "VDD" }', 'outputs = { X = "VDD", Y = "VDD" }', ("has 2 outputs",)),
    ("iso_and_x1", 'outputs = { X = "VDD" }', 'outputs = { X = "VDDH" }',
     ("output X swings to VDDH, which is not a power pin of the cell",)),
    # function
    ("iso_and_x1", 'function = "A & EN"', 'function = "A & "', ("function 'A & ' is not a Liberty expression",)),
    ("iso_and_x1", 'function = "A & EN"', 'function = "A & B"', ("function 'A & B' names B, which is not an input",)),
    ("iso_and_x1", 'function = "A & EN"', 'function = "A & X"', ("names X, which is not an input",)),
    ("iso_and_x1", 'function = "A & EN"', 'function = "A\u00a0& EN"', ("is not ASCII",)),
    # data and enable
    ("iso_and_x1", 'data = "A"', 'data = "X"', ("data is 'X', which is not an input",)),
    ("lsup_xc_x1", 'data = "A"', 'data = ""', ("data is ''",)),
    ("iso_and_x1", 'enable = "EN"', 'enable = "A"', ("enable is 'A'",)),
    ("iso_and_x1", 'enable = "EN"', 'enable = "X"', ("enable is 'X'",)),
    ("lsup_xc_x1", 'enable = ""', 'enable = "EN"', ("enable is 'EN'",)),
    ("iso_and_x1", 'enable = "EN"', 'enable = ""', ("is an isolation cell without an enable pin",)),
])
def test_rule_past_its_limit(tmp_path, cell, old, new, words):
    refused(edited(tmp_path, cell, (old, new)), *words)


# missing and garbled files

def test_missing_file(tmp_path):
    assert refused(tmp_path / "library.toml") == "no such file"


def test_folder_for_a_file(tmp_path):
    assert refused(tmp_path, "cannot read").startswith("cannot read")


@pytest.mark.parametrize("text, words", [
    ("[iso_and_x1\nkind = 1\n", "not TOML"),
    ('[iso_and_x1]\nkind = "isolation"\nkind = "level_up"\n', "not TOML"),
    ("", "holds no cell"),
    ("# nothing but a comment\n", "holds no cell"),
    ('kind = "isolation"\n', "kind is not a table"),
])
def test_garbled_file(tmp_path, text, words):
    path = tmp_path / "library.toml"
    path.write_text(text)
    assert words in refused(path)


def test_cut_short(tmp_path):
    path = tmp_path / "library.toml"
    text = LIBRARY.read_text()
    path.write_text(text[:text.index("enable = ")])
    assert "has no enable" in refused(path)


def test_not_utf8(tmp_path):
    path = tmp_path / "library.toml"
    path.write_bytes(LIBRARY.read_bytes().replace(b"# one clamp", b"# one \xff clamp"))
    assert refused(path).startswith("cannot read")


def test_cell_made_in_code_parses_its_function_when_asked():
    cell = Cell("c", "isolation", "A &", {"A": "VDD"}, {"X": "VDD"}, ("VDD",), ("VSS",), "A", "")
    with pytest.raises(BooleanError):
        cell.tree


# each reader reports the error in its own one-line form

def test_characteriser_form(tmp_path, capsys):
    path = edited(tmp_path, "iso_and_x1", ('function = "A & EN"', 'function = "A & B"'))
    assert char.main(["--corner", "typ", "--library", str(path), "--out", str(tmp_path / "char")]) == 1
    assert capsys.readouterr().err == f"stilt: char: {path}: [iso_and_x1] function 'A & B' names B, which is not an input\n"
    with pytest.raises(char.CharError, match="names B"):
        char.read_library(path)


def test_liberty_form(tmp_path, capsys):
    path = tmp_path / "library.toml"
    path.write_text("[iso_and_x1\n")
    status = liberty.main([str(tmp_path / "none.json"), "--cells", str(path), "--lef-dir", str(tmp_path),
                           "-o", str(tmp_path / "out.lib")])
    error = capsys.readouterr().err
    assert status == 1 and not (tmp_path / "out.lib").exists()
    assert error.startswith(f"stilt: liberty: {path}: not TOML (") and error.count("\n") == 1


def test_verilog_form(tmp_path, capsys):
    path = edited(tmp_path, "lsup_xc_x1", ('data = "A"', 'data = "X"'))
    status = verilog.main(["--cells", str(path), "--lib", str(tmp_path / "none.lib"), "-o", str(tmp_path / "out"),
                           "lsup_xc_x1"])
    assert status == 1 and not (tmp_path / "out").exists()
    assert capsys.readouterr().err == f"stilt: verilog: {path}: [lsup_xc_x1] data is 'X', which is not an input\n"

