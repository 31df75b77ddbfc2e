import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stilt.views import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
CELLS = CASES / "library.toml"
LEF = CASES / "lef"
FIXTURE = json.loads((CASES / "typ.json").read_text())


def write_json(tmp_path, data, name="char.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=1))
    return path


def changed(tmp_path, change):
    data = copy.deepcopy(FIXTURE)
    change(data)
    return write_json(tmp_path, data)


def build(tmp_path, json_path, cells=CELLS, lef=LEF, name="out.lib"):
    output = tmp_path / name
    status = liberty.main([str(json_path), "--cells", str(cells), "--lef-dir", str(lef), "-o", str(output)])
    return status, output


def built_text(tmp_path, json_path=CASES / "typ.json", **kwargs):
    status, output = build(tmp_path, json_path, **kwargs)
    assert status == 0
    return output.read_text()


def refused(tmp_path, capsys, json_path, culprit, **kwargs):
    status, output = build(tmp_path, json_path, name="refused.lib", **kwargs)
    message = capsys.readouterr().err
    assert status == 1
    assert not output.exists()
    assert message.endswith("\n") and "\n" not in message[:-1]
    assert message.startswith(f"stilt: liberty: {culprit}: ")
    return message


def group(text, kind, name=""):
    start = re.search(rf"\b{kind} \({name if name is not None else '[^)]*'}\) {{", text).start()
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if text[position] == "}" and depth == 0:
            return text[start:position + 1]
    raise AssertionError(f"{kind} ({name}) is not closed")


def groups(text, kind, name=""):
    found, rest = [], text
    while re.search(rf"\b{kind} \({name}\) {{", rest):
        found.append(group(rest, kind, name))
        rest = rest[rest.index(found[-1]) + len(found[-1]):]
    return found


def attribute(text, key):
    return re.findall(rf"^\s*{key} : (.*);$", text, re.M)


def values(text, kind):
    rows = re.findall(r'"([^"]*)"', group(text, kind, None).split("values")[1])
    return [[float(value) for value in row.split(",")] for row in rows]


def arc_of(cell, related):
    return next(arc for arc in FIXTURE["cells"][cell]["arcs"] if arc["related_pin"] == related)


# written library

def test_header(tmp_path):
    text = built_text(tmp_path)
    assert text.startswith("library (stilt_typ_1p2V_3p3V_25C) {\n")
    for line in ('time_unit : "1ns";', "capacitive_load_unit (1, pf);", 'voltage_unit : "1V";', 'current_unit : "1uA";',
                 'leakage_power_unit : "1pW";', "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;", "nom_voltage : 1.2;",
                 "nom_temperature : 25;", "nom_process : 1;", "default_operating_conditions : stilt_typ_1p2V_3p3V_25C;",
                 "voltage_map (VDD, 1.2);", "voltage_map (VDDH, 3.3);", "voltage_map (VSS, 0);"):
        assert f"\n  {line}\n" in text
    conditions = group(text, "operating_conditions", "stilt_typ_1p2V_3p3V_25C")
    assert attribute(conditions, "voltage") == ["1.2"] and attribute(conditions, "temperature") == ["25"]
    for kind, name, first in (("lu_table_template", "delay_4x4", "input_net_transition"),
                              ("power_lut_template", "energy_4x4", "input_transition_time")):
        template = group(text, kind, name)
        assert attribute(template, "variable_1") == [first]
        assert attribute(template, "variable_2") == ["total_output_net_capacitance"]
        assert 'index_1 ("0.02, 0.1, 0.4, 1.2");' in template
        assert 'index_2 ("0.005, 0.05, 0.15, 0.6");' in template


def test_level_up(tmp_path):
    cell = group(built_text(tmp_path), "cell", "lsup_xc_x1")
    assert attribute(cell, "area") == ["72.576"]
    assert attribute(cell, "is_level_shifter") == ["true"]
    assert attribute(cell, "level_shifter_type") == ["LH"]
    assert "input_voltage_range (1.08, 1.32);" in cell and "output_voltage_range (3, 3.6);" in cell
    assert attribute(cell, "cell_leakage_power") == ["56.58"]
    for supply, kind in (("VDD", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground")):
        pg = group(cell, "pg_pin", supply)
        assert attribute(pg, "voltage_name") == [supply] and attribute(pg, "pg_type") == [kind]
    leakage = [(attribute(one, "when")[0], attribute(one, "related_pg_pin")[0], float(attribute(one, "value")[0]))
               for one in groups(cell, "leakage_power")]
    assert leakage == [('"!A"', "VDD", 61.2), ('"!A"', "VDDH", 4.75), ('"A"', "VDD", 44.9), ('"A"', "VDDH", 2.31)]

    pin = group(cell, "pin", "A")
    assert attribute(pin, "direction") == ["input"]
    assert attribute(pin, "related_power_pin") == ["VDD"] and attribute(pin, "related_ground_pin") == ["VSS"]
    assert attribute(pin, "input_signal_level") == ["VDD"]
    assert attribute(pin, "level_shifter_data_pin") == ["true"]
    assert [attribute(pin, key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")] == [
        ["0.00412"], ["0.00431"], ["0.00393"]]

    pin = group(cell, "pin", "X")
    assert attribute(pin, "direction") == ["output"]
    assert attribute(pin, "function") == ['"A"']
    assert attribute(pin, "power_down_function") == ['"!VDD + !VDDH + VSS"']
    assert attribute(pin, "related_power_pin") == ["VDDH"] and attribute(pin, "output_signal_level") == ["VDDH"]
    timing = group(pin, "timing")
    assert attribute(timing, "related_pin") == ['"A"'] and attribute(timing, "when") == []
    assert attribute(timing, "timing_sense") == ["positive_unate"]
    assert attribute(timing, "timing_type") == ["combinational"]
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert len(values(timing, kind)) == 4 and all(len(row) == 4 for row in values(timing, kind))
    energy = groups(pin, "internal_power")
    assert [attribute(one, "related_pg_pin") for one in energy] == [["VDD"], ["VDDH"]]
    assert all(attribute(one, "related_pin") == ['"A"'] for one in energy)


def test_level_down_input_without_its_supply(tmp_path):
    cell = group(built_text(tmp_path), "cell", "lsdn_x1")
    assert attribute(cell, "level_shifter_type") == ["HL"]
    assert "input_voltage_range (3, 3.6);" in cell and "output_voltage_range (1.08, 1.32);" in cell
    assert "pg_pin (VDDH)" not in cell
    pin = group(cell, "pin", "A")
    assert attribute(pin, "related_power_pin") == ["VDD"]
    assert attribute(pin, "input_signal_level") == ["VDDH"]
    assert attribute(group(cell, "pin", "X"), "power_down_function") == ['"!VDD + VSS"']


def test_isolation(tmp_path):
    cell = group(built_text(tmp_path), "cell", "iso_and_x1")
    assert attribute(cell, "area") == ["14.5152"]
    assert attribute(cell, "is_isolation_cell") == ["true"] and attribute(cell, "is_level_shifter") == []
    assert attribute(group(cell, "pin", "A"), "isolation_cell_data_pin") == ["true"]
    assert attribute(group(cell, "pin", "EN"), "isolation_cell_enable_pin") == ["true"]
    pin = group(cell, "pin", "X")
    assert attribute(pin, "function") == ['"A & EN"']
    timings = groups(pin, "timing")
    assert [(attribute(one, "related_pin"), attribute(one, "when")) for one in timings] == [
        (['"A"'], ['"EN"']), (['"EN"'], ['"A"'])]
    assert [attribute(one, "when") for one in groups(pin, "internal_power")] == [['"EN"'], ['"A"']]
    assert len(groups(cell, "leakage_power")) == 4


def test_tables_in_place(tmp_path):
    pin = group(group(built_text(tmp_path), "cell", "iso_and_x1"), "pin", "X")
    timing, energy = groups(pin, "timing")[1], groups(pin, "internal_power")[1]
    arc = arc_of("iso_and_x1", "EN")

    # rise against fall, and rows per slew against columns per load
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert values(timing, kind) == [pytest.approx(row, rel=1e-5) for row in arc[kind]]
    assert arc["cell_rise"] != arc["cell_fall"] and arc["cell_rise"][1][0] != arc["cell_rise"][0][1]
    assert values(energy, "rise_power") == [pytest.approx(row, rel=1e-5) for row in arc["internal_power"]["VDD"]["rise"]]
    assert values(energy, "fall_power") == [pytest.approx(row, rel=1e-5) for row in arc["internal_power"]["VDD"]["fall"]]


def test_same_file_in_any_order(tmp_path):
    first = built_text(tmp_path)
    assert built_text(tmp_path) == first

    def reverse(data):
        data["cells"] = dict(reversed(data["cells"].items()))
        for cell in data["cells"].values():
            cell["arcs"].reverse()
            cell["leakage"].reverse()
            cell["inputs"] = dict(reversed(cell["inputs"].items()))
            for arc in cell["arcs"]:
                arc["internal_power"] = dict(reversed(arc["internal_power"].items()))

    assert built_text(tmp_path, changed(tmp_path, reverse)) == first


def test_opensta_and_yosys_read_it(tmp_path):
    text_path = tmp_path / "out.lib"
    built_text(tmp_path)
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    if not (sta and yosys):
        pytest.fail("sta and yosys must be on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {text_path}\nputs "CELLS [llength [get_lib_cells */*]]"\nexit\n')
    said = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = said.stdout + said.stderr
    assert said.returncode == 0 and "CELLS 3" in output
    assert not re.search(r"(?im)^\[?(warning|error)", output), output
    said = subprocess.run([yosys, "-q", "-p", f'read_liberty -lib "{text_path}"'], capture_output=True, text=True, timeout=60)
    assert said.returncode == 0 and not said.stdout.strip() and not said.stderr.strip()


def test_command_line(tmp_path):
    output = tmp_path / "lib" / "stilt_typ_1p2V_3p3V_25C.lib"
    command = [sys.executable, "-m", "stilt.views.liberty", str(CASES / "typ.json"), "--cells", str(CELLS),
               "--lef-dir", str(LEF), "-o", str(output)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and output.is_file() and not done.stderr
    done = subprocess.run(command[:3] + [str(tmp_path / "none.json")] + command[4:], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr == f"stilt: liberty: {tmp_path / 'none.json'}: no such file\n"


# refused characterisation

def test_missing_json(tmp_path, capsys):
    refused(tmp_path, capsys, tmp_path / "none.json", tmp_path / "none.json")


def test_garbled_json(tmp_path, capsys):
    assert "not JSON" in refused(tmp_path, capsys, CASES / "garbled.json", CASES / "garbled.json")


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity", "1e999"])
def test_non_finite(tmp_path, capsys, text):
    path = write_json(tmp_path, FIXTURE)
    path.write_text(path.read_text().replace('"leakage_default_pw": 56.58', f'"leakage_default_pw": {text}', 1))
    refused(tmp_path, capsys, path, path)


def drop(*keys):
    def change(data):
        place = data
        for key in keys[:-1]:
            place = place[key]
        del place[keys[-1]]
    return change


def put(value, *keys):
    def change(data):
        place = data
        for key in keys[:-1]:
            place = place[key]
        place[keys[-1]] = value
    return change


XC = ("cells", "lsup_xc_x1")
ISO = ("cells", "iso_and_x1")
XC_ARC = (*XC, "arcs", 0)

INCOMPLETE = {
    "no cell_rise": (drop(*XC_ARC, "cell_rise"), "has no cell_rise"),
    "no fall_transition": (drop(*XC_ARC, "fall_transition"), "has no fall_transition"),
    "no VDDH energy": (drop(*XC_ARC, "internal_power", "VDDH"), "internal_power has VDD"),
    "no rise energy": (drop(*XC_ARC, "internal_power", "VDD", "rise"), "has no rise"),
    "three rows": (put([[0.1] * 4] * 3, *XC_ARC, "cell_rise"), "3 rows, expected 4"),
    "five columns": (put([[0.1] * 4] * 3 + [[0.1] * 5], *XC_ARC, "cell_fall"), "5 entries, expected 4"),
    "row not a list": (put([[0.1] * 4] * 3 + [0.1], *XC_ARC, "cell_fall"), "no entries, expected 4"),
    "text entry": (put([[0.1] * 4] * 3 + [[0.1, 0.1, "0.1", 0.1]], *XC_ARC, "cell_rise"), "not a number"),
    "true entry": (put([[0.1] * 4] * 3 + [[0.1, 0.1, True, 0.1]], *XC_ARC, "cell_rise"), "not a number"),
    "zero slew": (put([[0.1] * 4] * 3 + [[0.1, 0.1, 0, 0.1]], *XC_ARC, "rise_transition"), "positive"),
    "negative leakage": (put(-0.01, *XC, "leakage", 0, "by_supply_pw", "VDDH"), "non-negative"),
    "zero capacitance": (put(0, *XC, "inputs", "A", "fall_capacitance_pf"), "positive"),
    "no capacitance": (drop(*XC, "inputs", "A", "capacitance_pf"), "inputs.A has no capacitance_pf"),
    "no arcs": (put([], *XC, "arcs"), "no arc from A to X"),
    "no arc from EN": (lambda data: data["cells"]["iso_and_x1"]["arcs"].pop(0), "no arc from EN to X"),
    "arc twice": (lambda data: data["cells"]["lsdn_x1"]["arcs"].append(data["cells"]["lsdn_x1"]["arcs"][0]), "repeats"),
    "arc from output": (put("X", *XC_ARC, "related_pin"), "not an input"),
    "arc to input": (put("A", *XC_ARC, "pin"), "not the output"),
    "unknown sense": (put("positive", *XC_ARC, "timing_sense"), "timing_sense"),
    "when on own pin": (put("EN", *ISO, "arcs", 0, "when"), "names EN"),
    "garbled when": (put("A &", *ISO, "arcs", 0, "when"), "not a Liberty expression"),
    "no leakage": (put([], *XC, "leakage"), "leakage is empty"),
    "state missing": (lambda data: data["cells"]["iso_and_x1"]["leakage"].pop(), "0 states for A=1 EN=1"),
    "state twice": (put("!A & !EN | A & EN", *ISO, "leakage", 0, "when"), "2 states for A=1 EN=1"),
    "supply missing": (drop(*XC, "leakage", 0, "by_supply_pw", "VDDH"), "by_supply_pw has VDD"),
    "no default": (drop(*XC, "leakage_default_pw"), "has no leakage_default_pw"),
    "no area": (drop(*XC, "area_um2"), "has no area_um2"),
    "no corner": (drop("corner"), "has no corner"),
    "no vddh": (drop("corner", "vddh"), "has no vddh"),
    "no temperature": (drop("corner", "temp"), "temp is missing"),
    "three slews": (put([0.02, 0.1, 0.4], "slews_ns"), "3 points, expected at least 4"),
    "slews fall": (put([0.02, 0.4, 0.1, 1.2], "slews_ns"), "does not rise"),
    "zero load": (put([0, 0.05, 0.15, 0.6], "loads_pf"), "positive"),
}


@pytest.mark.parametrize("case", INCOMPLETE)
def test_incomplete(tmp_path, capsys, case):
    change, words = INCOMPLETE[case]
    path = changed(tmp_path, change)
    assert words in refused(tmp_path, capsys, path, path)


def test_negative_delay_is_written(tmp_path, capsys):
    path = changed(tmp_path, put([[0.1] * 4] * 3 + [[0.1, 0.1, -0.138, 0.1]], *XC_ARC, "cell_rise"))
    output = tmp_path / "out.lib"
    assert liberty.main([str(path), "--cells", str(CELLS), "--lef-dir", str(LEF), "-o", str(output)]) == 0
    assert "-0.138" in output.read_text()


def test_supply_taking_charge_back_is_written(tmp_path, capsys):
    # a rising input pushes charge back into VDD through the gates it drives
    path = changed(tmp_path, put([[-0.0004] * 4] * 4, *XC_ARC, "internal_power", "VDD", "rise"))
    output = tmp_path / "out.lib"
    assert liberty.main([str(path), "--cells", str(CELLS), "--lef-dir", str(LEF), "-o", str(output)]) == 0
    assert "-0.0004" in output.read_text()


def test_existing_output_kept(tmp_path, capsys):
    output = tmp_path / "out.lib"
    output.write_text("previous\n")
    refused_path = changed(tmp_path, drop(*XC_ARC, "cell_rise"))
    assert liberty.main([str(refused_path), "--cells", str(CELLS), "--lef-dir", str(LEF), "-o", str(output)]) == 1
    assert output.read_text() == "previous\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["char.json", "out.lib"]
    capsys.readouterr()


def test_limits_that_pass(tmp_path):
    def widen(table):
        rows = [row + [row[-1] * 2] for row in table]
        return rows + [[value * 2 for value in rows[-1]]]

    def change(data):
        data["slews_ns"] = data["slews_ns"] + [2.4]
        data["loads_pf"] = data["loads_pf"] + [1.2]
        for cell in data["cells"].values():
            for arc in cell["arcs"]:
                for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    arc[key] = widen(arc[key])
                for energy in arc["internal_power"].values():
                    for edge in ("rise", "fall"):
                        energy[edge] = [[0.0] * 5 for _ in range(5)]
        data["cells"]["lsup_xc_x1"]["arcs"][0]["cell_rise"][0][0] = 0.0
        data["cells"]["lsdn_x1"]["leakage"][0]["by_supply_pw"]["VDD"] = 0.0
        data["cells"]["lsdn_x1"]["leakage"][0]["power_pw"] = 0.0
        data["cells"]["lsdn_x1"]["leakage_default_pw"] = 0.0

    text = built_text(tmp_path, changed(tmp_path, change))
    assert "lu_table_template (delay_5x5)" in text
    timing = group(group(group(text, "cell", "lsup_xc_x1"), "pin", "X"), "timing")
    assert values(timing, "cell_rise")[0][0] == 0 and len(values(timing, "cell_rise")) == 5


# leakage checks

def test_leakage_sum(tmp_path, capsys):
    near = changed(tmp_path, put(65.95 * (1 + 0.9e-3), *XC, "leakage", 0, "power_pw"))
    built_text(tmp_path, near)
    far = changed(tmp_path, put(65.95 * (1 + 1.1e-3), *XC, "leakage", 0, "power_pw"))
    assert "add up to" in refused(tmp_path, capsys, far, far)


@pytest.mark.parametrize("reverse", [False, True])
def test_leakage_default_range(tmp_path, capsys, reverse):
    # states of lsdn_x1 are 83.7 pW (!A) and 152.6 pW (A)
    def states(value):
        def change(data):
            cell = data["cells"]["lsdn_x1"]
            if reverse:
                cell["leakage"].reverse()
            cell["leakage_default_pw"] = value
        return change

    for value in (83.7, 152.6):
        built_text(tmp_path, changed(tmp_path, states(value)))
    for value in (83.7 * (1 - 2e-6), 152.6 * (1 + 2e-6)):
        path = changed(tmp_path, states(value))
        assert "outside its states' 83.7 to 152.6 pW" in refused(tmp_path, capsys, path, path)


# cells against library.toml and the LEF

def test_cell_not_in_library_toml(tmp_path, capsys):
    def change(data):
        data["cells"]["lsup_ccm_x1"] = data["cells"]["lsup_xc_x1"]

    path = changed(tmp_path, change)
    assert "cell lsup_ccm_x1 is not in library.toml" in refused(tmp_path, capsys, path, path)


def test_cell_not_in_json(tmp_path, capsys):
    path = changed(tmp_path, drop("cells", "lsdn_x1"))
    assert "has no cell lsdn_x1 of library.toml" in refused(tmp_path, capsys, path, path)


def test_input_not_in_library_toml(tmp_path, capsys):
    path = changed(tmp_path, put({"capacitance_pf": 0.001, "rise_capacitance_pf": 0.001, "fall_capacitance_pf": 0.001},
                                 *XC, "inputs", "EN"))
    assert "inputs has A, EN" in refused(tmp_path, capsys, path, path)


def test_area_against_lef(tmp_path, capsys):
    exact = 9.6 * 7.56
    built_text(tmp_path, changed(tmp_path, put(exact + 0.4e-6, *XC, "area_um2")))
    for area in (exact + 0.6e-6, exact - 0.6e-6, 72.58):
        path = changed(tmp_path, put(area, *XC, "area_um2"))
        assert "gives 9.6 by 7.56 = 72.576 um2" in refused(tmp_path, capsys, path, path)


def lef_copy(tmp_path, name, edit):
    folder = tmp_path / "lef"
    shutil.copytree(LEF, folder, dirs_exist_ok=True)
    path = folder / f"{name}.lef"
    path.write_text(edit(path.read_text()))
    return folder, path


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("  PIN VDDH\n    DIRECTION INOUT ;\n  END VDDH\n", ""), "lacks VDDH"),
    (lambda text: text.replace("END VSS\n", "END VSS\n  PIN EN\n    DIRECTION INPUT ;\n  END EN\n"), "has EN too"),
    (lambda text: text.replace("DIRECTION OUTPUT", "DIRECTION INOUT"), "pin X of lsup_xc_x1 is INOUT"),
    (lambda text: text.replace("SIZE 9.6 BY 7.56", "SIZE 9.6 BY"), "has no SIZE"),
    (lambda text: text.replace("SIZE 9.6 BY 7.56", "SIZE 9.6 BY 7,56"), "is not two numbers"),
    (lambda text: text.replace("SIZE 9.6 BY 7.56", "SIZE 0 BY 7.56"), "is not positive"),
    (lambda text: text.replace("lsup_xc_x1", "lsup_xc_x2"), "no MACRO lsup_xc_x1"),
    (lambda text: text[:40], "no MACRO lsup_xc_x1"),
])
def test_lef_problems(tmp_path, capsys, edit, words):
    folder, path = lef_copy(tmp_path, "lsup_xc_x1", edit)
    assert words in refused(tmp_path, capsys, CASES / "typ.json", path, lef=folder)


def test_missing_lef(tmp_path, capsys):
    folder, path = lef_copy(tmp_path, "lsup_xc_x1", lambda text: text)
    path.unlink()
    assert "no such LEF file" in refused(tmp_path, capsys, CASES / "typ.json", path, lef=folder)


# library.toml

def test_repository_cells_agree_with_their_lef():
    cells = liberty.read_cells(ROOT / "cells" / "library.toml")
    for name, cell in cells.items():
        width, height = liberty.read_lef(ROOT / "lef" / f"{name}.lef", name, cell)
        assert width > 0 and height > 0


def toml_copy(tmp_path, edit):
    path = tmp_path / "library.toml"
    path.write_text(edit(CELLS.read_text()))
    return path


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace('kind = "level_down"', 'kind = "level_sideways"'), "kind is 'level_sideways'"),
    (lambda text: text.replace('function = "A & EN"', 'function = "A & "'), "not a Liberty expression"),
    (lambda text: text.replace('function = "A & EN"', 'function = "A & B"'), "names B"),
    (lambda text: text.replace('outputs = { X = "VDD" }\npower = ["VDD"]', 'outputs = { X = "VDDH" }\npower = ["VDD"]', 1),
     "output X swings to VDDH, which is not a power pin"),
    (lambda text: text.replace('power = ["VDD", "VDDH"]', 'power = ["VDD", "VSS"]'), "VSS, which is a ground supply"),
    (lambda text: text.replace('ground = ["VSS"]', 'ground = ["VDD"]', 1), "VDD, which is a power supply"),
    (lambda text: text.replace('ground = ["VSS"]', 'ground = ["VSS", "VSS"]', 1), "ground names 2 supplies, expected one"),
    (lambda text: text.replace('inputs = { A = "VDD" }', 'inputs = { A = "VCC" }'), "no power supply"),
    (lambda text: text.replace('enable = "EN"', 'enable = ""'), "isolation cell without an enable pin"),
    (lambda text: text.replace('data = "A"', 'data = "X"', 1), "data is 'X'"),
    (lambda text: text.replace('enable = "EN"', 'enable = "A"'), "enable is 'A'"),
    (lambda text: text.replace('outputs = { X = "VDD" }', 'outputs = { X = "VDD", Y = "VDD" }', 1), "has 2 outputs"),
    (lambda text: text.replace('[lsdn_x1]', '[lsdn_x1'), "not TOML"),
    (lambda text: "", "holds no cell"),
])
def test_library_toml_problems(tmp_path, capsys, edit, words):
    path = toml_copy(tmp_path, edit)
    assert words in refused(tmp_path, capsys, CASES / "typ.json", path, cells=path)


def test_missing_library_toml(tmp_path, capsys):
    path = tmp_path / "library.toml"
    assert "no such file" in refused(tmp_path, capsys, CASES / "typ.json", path, cells=path)


# corner and direction of the shifters

@pytest.mark.parametrize("key, value, passes", [
    ("vdd", 1.08, True), ("vdd", 1.32, True), ("vdd", 1.07, False), ("vdd", 1.33, False),
    ("vddh", 3.0, True), ("vddh", 3.6, True), ("vddh", 2.99, False), ("vddh", 3.61, False),
])
def test_supply_range(tmp_path, capsys, key, value, passes):
    path = changed(tmp_path, put(value, "corner", key))
    if passes:
        built_text(tmp_path, path)
    else:
        assert f"corner.{key} is {value:g} V, outside the" in refused(tmp_path, capsys, path, path)


def test_shifter_direction(tmp_path, capsys):
    path = toml_copy(tmp_path, lambda text: text.replace('kind = "level_up"', 'kind = "level_down"'))
    assert "is level_down, and its data input swings to VDD" in refused(tmp_path, capsys, CASES / "typ.json", path, cells=path)


# expressions

@pytest.mark.parametrize("text, names, table", [
    ("A & EN", {"A", "EN"}, [0, 0, 0, 1]),
    ("A | !EN", {"A", "EN"}, [1, 1, 0, 1]),
    ("A EN'", {"A", "EN"}, [0, 1, 0, 0]),
    ("(A + EN) * !(A ^ EN)", {"A", "EN"}, [0, 0, 0, 1]),
    ("!A & 1", {"A"}, [1, 0, 1, 0]),
])
def test_expressions(text, names, table):
    tree = liberty.parse_expression(text)
    assert liberty.names_in(tree) == names
    assert [liberty.evaluate(tree, {"A": a, "EN": en}) for en in (0, 1) for a in (0, 1)] == table


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ EN", "& A"])
def test_garbled_expressions(text):
    with pytest.raises(ValueError):
        liberty.parse_expression(text)
