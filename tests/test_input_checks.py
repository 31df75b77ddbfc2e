import functools
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.build import BuildError, build, check_rails, main, write
from stilt.drawable import DeviceError, check_drawable
from stilt.netlist import read_cdl
from stilt.pcells.geometry import Shape
from stilt.place import PlaceError, Placement, chain_devices, read_hint
from stilt.rules import default_deck, load_rules
from stilt.tomlfile import TomlError, load_toml
from stilt.views import lef

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "input_checks"
ONE_LINE = re.compile(r"stilt: [^:]+: [^:]+(:\d+)?: .+")


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture
def root(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    return tmp_path


def stops(capsys, command, arguments, cell, place, *words):
    """One line on stderr, stilt: CELL: FILE[:LINE]: problem, naming every word, and exit status 1."""
    assert command(arguments) == 1
    error = capsys.readouterr().err
    lines = error.splitlines()
    assert len(lines) == 1, error
    assert ONE_LINE.fullmatch(lines[0]), lines[0]
    assert lines[0].startswith(f"stilt: {cell}: {place}: "), lines[0]
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} in {path}"
    path.write_text(text.replace(old, new))


def edit_device(path, device, old, new):
    """Changes one M line and gives its line number."""
    lines = path.read_text().splitlines(keepends=True)
    number = next(k for k, line in enumerate(lines, 1) if line.startswith(f"{device} "))
    assert lines[number - 1].count(old) == 1, lines[number - 1]
    lines[number - 1] = lines[number - 1].replace(old, new)
    path.write_text("".join(lines))
    return number


def device_line(path, device):
    return next(k for k, line in enumerate(path.read_text().splitlines(), 1)
                if line.startswith(f"{device} "))


def builder(root):
    return functools.partial(main, root=root)


# devices of the CDL

DEVICE_STOPS = [
    ("iso_and_x1", "MN2", "l=130.00n", "l=100n", ["l = 100 nm is under Gat_a (130 nm)"]),
    ("iso_and_x1", "MN2", "l=130.00n", "l=125n", ["l = 125 nm is under Gat_a (130 nm)"]),
    ("iso_and_x1", "MN2", "l=130.00n", "l=133n", ["l = 133 nm is off the 5 nm grid"]),
    ("lsup_xc_x1", "MN1", "l=450.00n", "l=130n", ["l = 130 nm is under Gat_a3 (450 nm)"]),
    ("lsup_xc_x1", "MN1", "l=450.00n", "l=445n", ["l = 445 nm is under Gat_a3 (450 nm)"]),
    ("lsup_xc_x1", "MN1", "l=450.00n", "l=430n", ["l = 430 nm is under Gat_a3 (450 nm)"]),
    ("lsup_xc_x1", "MP3", "l=400.00n", "l=395n", ["l = 395 nm is under Gat_a4 (400 nm)"]),
    ("iso_and_x1", "MP2", "ng=1", "ng=3", ["w / ng = 1120 nm / 3 = 373.33 nm is off the 5 nm grid"]),
    ("iso_and_x1", "MN2", "w=740.00n", "w=742n", ["w / ng = 742 nm / 1 = 742 nm is off the 5 nm grid"]),
    ("iso_and_x1", "MN2", "w=740.00n", "w=100n", ["100 nm holds no contact", "Cnt_a + 2 * Cnt_c (300 nm)"]),
    ("iso_and_x1", "MN2", "w=740.00n", "w=295n", ["295 nm holds no contact", "Cnt_a + 2 * Cnt_c (300 nm)"]),
    ("iso_and_x1", "MN2", "VSS VSS sg13_lv_nmos", "VSS VDD sg13_lv_nmos", ["has its bulk on VDD"]),
    ("iso_and_x1", "MN0", "w=640.00n", "w=0.64", ["'w=0.64' on MN0 has no unit", "reads as 0.64 m"]),
]


@pytest.mark.parametrize("cell, device, old, new, words", DEVICE_STOPS,
                         ids=[f"{case[1]} {case[3]}" for case in DEVICE_STOPS])
def test_device_that_cannot_be_drawn_exactly_stops(root, tmp_path, capsys, cell, device, old, new, words):
    cdl = root / "cells" / f"{cell}.cdl"
    line = edit_device(cdl, device, old, new)
    stops(capsys, builder(root), [cell, "--out", str(tmp_path / "gds")], cell, f"{cdl}:{line}",
          device, *words)
    assert not (tmp_path / "gds" / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell, device, old, new", [
    ("iso_and_x1", "MN2", "l=130.00n", "l=135n"),
    ("iso_and_x1", "MP2", "w=1.12u l=130.00n ng=1", "w=1.125u l=130.00n ng=3"),
    ("iso_and_x1", "MN2", "m=1 w=740.00n", "m=2 w=740.00n"),
    ("lsup_xc_x1", "MP3", "l=400.00n", "l=430n"),
    ("lsup_xc_x1", "MN0", "w=300.00n", "w=305n"),
], ids=["lv l 135n", "MP2 3 fingers of 375 nm", "MN2 m=2", "hv PMOS l 430n", "MN0 w 305n"])
def test_device_on_the_grid_and_over_its_minimum_is_drawable(root, rules, cell, device, old, new):
    edit_device(root / "cells" / f"{cell}.cdl", device, old, new)
    check_drawable(rules, read_cdl(root / "cells" / f"{cell}.cdl", cell))


@pytest.mark.parametrize("cell", sorted(path.stem for path in (ROOT / "cells").glob("*.cdl")))
def test_every_cell_is_drawable(rules, cell):
    check_drawable(rules, read_cdl(ROOT / "cells" / f"{cell}.cdl", cell))


def test_cells_hold_devices_at_each_limit(rules):
    # the at-limit half of the cases above: 130, 450 and 400 nm gates and a 300 nm finger
    devices = [device for path in (ROOT / "cells").glob("*.cdl") for device in read_cdl(path).devices]
    lengths = {(device.model, round(device.l * 1000)) for device in devices}
    assert ("sg13_lv_nmos", rules.nm("Gat_a")) in lengths
    assert ("sg13_hv_nmos", rules.nm("Gat_a3")) in lengths
    assert ("sg13_hv_pmos", rules.nm("Gat_a4")) in lengths
    contact = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
    assert contact in {round(device.w * 1000 / device.ng) for device in devices}


def test_drawable_check_runs_before_placement(root, rules):
    # a device that fails both the drawable check and its slot is reported by the drawable check
    edit_device(root / "cells" / "iso_and_x1.cdl", "MN2", "l=130.00n", "l=100n")
    edit(root / "cells" / "iso_and_x1.toml", 'upper_n = ["MN2"]', 'upper_n = ["MN2", "MN9"]')
    with pytest.raises(DeviceError, match="Gat_a"):
        build("iso_and_x1", rules, root)


@pytest.mark.parametrize("fingers, width", [(3, None), (4, 280)])
def test_fingers_are_never_trimmed(root, fingers, width):
    # without the rule table the chain still refuses a finger that is not a whole number of nm
    cdl = root / "cells" / "iso_and_x1.cdl"
    line = edit_device(cdl, "MP2", "ng=1", f"ng={fingers}")
    device = next(device for device in read_cdl(cdl).devices if device.name == "MP2")
    if width is None:
        with pytest.raises(PlaceError, match=re.escape(f"{cdl}:{line}: MP2 has w / ng = 373.333 nm")):
            chain_devices([device], "p", False)
    else:
        segment, = chain_devices([device], "p", False)
        assert segment.widths == [width] * fingers


@pytest.mark.parametrize("margins, cell, device, words", [
    ("cnt_c_raised.toml", "lsup_xc_x1", "MN0", ["w / ng = 300 nm holds no contact", "Cnt_c", "(320 nm)"]),
    ("gat_a_raised.toml", "iso_and_x1", "MN0", ["l = 130 nm is under Gat_a (135 nm)"]),
    ("gat_a3_raised.toml", "lsup_xc_x1", "MN1", ["l = 450 nm is under Gat_a3 (455 nm)"]),
    ("gat_a4_raised.toml", "lsup_xc_x1", "MP3", ["l = 400 nm is under Gat_a4 (405 nm)"]),
])
def test_raised_cdl_set_entry_stops(tmp_path, capsys, margins, cell, device, words):
    cdl = ROOT / "cells" / f"{cell}.cdl"
    arguments = [cell, "--out", str(tmp_path), "--margins", str(CASES / margins)]
    stops(capsys, main, arguments, cell, f"{cdl}:{device_line(cdl, device)}", device, *words)
    assert list(tmp_path.iterdir()) == []


# the cell's CDL as the LEF writer takes it

def other_case(cells):
    text = (cells / "iso_and_x1.cdl").read_text().replace(".SUBCKT iso_and_x1", ".SUBCKT ISO_AND_X1")
    (cells / "iso_and_x1.cdl").write_text(text)
    return "iso_and_x1", ".SUBCKT", ["subcircuit ISO_AND_X1 is not spelled as its file iso_and_x1.cdl"]


def named_in_capitals(cells):
    # the case of the issue, a new cell p07 whose subcircuit is P07
    text = (cells / "iso_and_x1.cdl").read_text().replace(".SUBCKT iso_and_x1", ".SUBCKT P07")
    (cells / "p07.cdl").write_text(text)
    return "p07", ".SUBCKT", ["subcircuit P07 is not spelled as its file p07.cdl"]


def second_subcircuit(cells):
    with (cells / "iso_and_x1.cdl").open("a") as stream:
        stream.write("\n.SUBCKT helper Y A VSS\n*.PININFO A:I Y:O VSS:B\n"
                     "MN0 Y A VSS VSS sg13_lv_nmos w=640n l=130n\n.ENDS\n")
    return "iso_and_x1", ".SUBCKT helper", ["subcircuit helper beside iso_and_x1"]


def hash_in_port(cells):
    text = (cells / "iso_and_x1.cdl").read_text()
    (cells / "iso_and_x1.cdl").write_text(re.sub(r"\bEN\b", "EN#1", text))
    return "iso_and_x1", ".SUBCKT", ["port EN#1 of iso_and_x1 is not a pin name"]


@pytest.mark.parametrize("change", [other_case, named_in_capitals, second_subcircuit, hash_in_port],
                         ids=["other case", "P07 in p07.cdl", "second subcircuit", "port EN#1"])
def test_build_stops_where_the_lef_writer_would(root, gds, tmp_path, capsys, change):
    cell, card, words = change(root / "cells")
    cdl = root / "cells" / f"{cell}.cdl"
    line = next(k for k, text in enumerate(cdl.read_text().splitlines(), 1) if text.startswith(card))
    built = stops(capsys, builder(root), [cell, "--out", str(tmp_path / "gds")], cell, f"{cdl}:{line}", *words)
    assert not (tmp_path / "gds").exists()

    # the LEF writer stops on the same CDL with the same line, even given a good layout
    output = tmp_path / f"{cell}.lef"
    written = stops(capsys, lef.main, [str(gds), "--cdl", str(cdl), "-o", str(output)], cell, f"{cdl}:{line}")
    assert written == built
    assert not output.exists()


# supplies

def test_supply_missing_from_the_ports_stops(root, tmp_path, capsys):
    cdl = root / "cells" / "iso_and_x1.cdl"
    edit(cdl, "A EN X VDD VSS", "A EN X VSS")
    edit(cdl, " VDD:B", "")
    stops(capsys, builder(root), ["iso_and_x1", "--out", str(tmp_path / "gds")], "iso_and_x1",
          f"{cdl}:{device_line(cdl, 'MP0')}", "MP0 uses supply VDD, which is not a port of iso_and_x1")
    assert not (tmp_path / "gds").exists()


def test_hv_supply_missing_from_the_ports_stops(root, tmp_path, capsys):
    cdl = root / "cells" / "lsup_xc_x1.cdl"
    text = cdl.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".SUBCKT"))
    pininfo = next(line for line in text.splitlines() if line.startswith("*.PININFO"))
    edit(cdl, header, header.replace(" VDDH", ""))
    edit(cdl, pininfo, pininfo.replace(" VDDH:B", ""))
    first = next(device.name for device in read_cdl(ROOT / "cells" / "lsup_xc_x1.cdl").devices
                 if "VDDH" in device.terminals())
    stops(capsys, builder(root), ["lsup_xc_x1", "--out", str(tmp_path / "gds")], "lsup_xc_x1",
          f"{cdl}:{device_line(cdl, first)}", f"{first} uses supply VDDH")


@pytest.mark.parametrize("ported", [True, False])
def test_rail_without_devices_is_a_port(tmp_path, capsys, ported):
    cells = tmp_path / "cells"
    cells.mkdir()
    for suffix in (".cdl", ".toml"):
        shutil.copy(CASES / f"hv_inv{suffix}", cells)
    cdl = cells / "hv_inv.cdl"
    arguments = ["hv_inv", "--out", str(tmp_path / "gds")]
    if ported:
        assert builder(tmp_path)(arguments) == 0
        assert (tmp_path / "gds" / "hv_inv.gds").is_file()
        return
    edit(cdl, "A Y VDD VDDH VSS", "A Y VDDH VSS")
    edit(cdl, " VDD:B", "")
    stops(capsys, builder(tmp_path), arguments, "hv_inv", f"{cdl}:{device_line(cdl, '.SUBCKT')}",
          "the template draws the VDD rail, but VDD is not a port of hv_inv")


def rail_frame(*nets):
    rails = [Shape("Metal1", db.Box(0, 0, 1920, 160), f"rail:{net}") for net in nets]
    return Placement(width=1920, shapes=rails + [Shape("Activ", db.Box(0, 0, 10, 10))])


@pytest.mark.parametrize("ports, missing", [
    (["A", "VDD", "VSS", "VDDH"], None),
    (["A", "VDD", "VSS"], "VDDH"),
    (["A", "VDDH", "VSS"], "VDD"),
])
def test_every_drawn_rail_is_a_port(ports, missing):
    subckt = read_cdl(ROOT / "cells" / "iso_and_x1.cdl")
    subckt.ports = ports
    placement = rail_frame("VSS", "VDD", "VDDH")
    if missing is None:
        check_rails(subckt, placement)
        return
    with pytest.raises(BuildError, match=re.escape(f"iso_and_x1.cdl:{subckt.line}: the template draws the "
                                                   f"{missing} rail, but {missing} is not a port")):
        check_rails(subckt, placement)


# placement hint

COLUMN_ADDED = ('upper_n = ["MN2"]', 'upper_n = ["MN2"]\n\n[[column]]\nkind = "hv"\n')

HINT_STOPS = [
    ("iso_and_x1", ('upper_n = ["MN2"]', 'uper_n = ["MN2"]'), ["column 1 (lv) has no slot uper_n"]),
    ("iso_and_x1", ('upper_n = ["MN2"]', 'upper_n = "MN2"'), ["slot upper_n of column 1 is not a list"]),
    ("iso_and_x1", ('upper_n = ["MN2"]', 'upper_n = ["MN2", 2]'), ["slot upper_n of column 1 is not a list"]),
    ("iso_and_x1", (COLUMN_ADDED[0], COLUMN_ADDED[1] + "n = []\np = []\n"), ["column 2 (hv) holds no device"]),
    ("iso_and_x1", COLUMN_ADDED, ["column 2 (hv) holds no device"]),
    ("lsup_xc_x1", ('kind = "hv"\n', ""), ["column 2 has no kind"]),
    ("lsup_xc_x1", ('kind = "hv"', 'kind = "hvx"'), ["column 2 has kind 'hvx'"]),
    ("lsup_xc_x1", ('kind = "hv"', "kind = 2"), ["column 2 has kind 2"]),
    ("iso_and_x1", ("[[column]]", "[[columns]]"), ["unknown key columns"]),
]


@pytest.mark.parametrize("cell, change, words", HINT_STOPS, ids=[
    "misspelled slot", "slot not a list", "slot with a number", "empty hv column", "hv column without slots",
    "kind missing", "kind unknown", "kind not text", "unknown table"])
def test_bad_hint_stops_with_its_path(root, tmp_path, capsys, cell, change, words):
    hint = root / "cells" / f"{cell}.toml"
    edit(hint, *change)
    stops(capsys, builder(root), [cell, "--out", str(tmp_path / "gds")], cell, hint, *words)


@pytest.mark.parametrize("old, new, line, words", [
    ('upper_n = ["MN2"]', 'upper_n = ["MN2"', 6, ["unclosed array at the end of the file"]),
    ('kind = "lv"', 'kind = lv', 2, ["invalid value (column 8)"]),
    ('lower_p = ["MP1", "MP0"]', 'lower_p = ["MP1", "MP0"]\nlower_p = []', 5, ["cannot overwrite a value"]),
], ids=["at the end", "in a line", "key twice"])
def test_garbled_hint_stops_at_its_line(root, tmp_path, capsys, old, new, line, words):
    hint = root / "cells" / "iso_and_x1.toml"
    edit(hint, old, new)
    stops(capsys, builder(root), ["iso_and_x1", "--out", str(tmp_path / "gds")], "iso_and_x1",
          f"{hint}:{line}", *words)


def test_hint_with_a_byte_order_mark_is_read(root):
    hint = root / "cells" / "iso_and_x1.toml"
    hint.write_bytes(b"\xef\xbb\xbf" + hint.read_bytes())
    assert read_hint(hint) == read_hint(ROOT / "cells" / "iso_and_x1.toml")


@pytest.mark.parametrize("data, words", [
    (b"[margin]\nM1_b = 0.2\n\xff\n", "nokit.toml:3: not UTF-8 text (byte 20)"),
    (b"[margin]\nM1_b = \n", "nokit.toml:2: invalid value (column 8)"),
    (b"[margin\nM1_b = 0.2\n", "nokit.toml:1: expected ']' at the end of a table declaration (column 8)"),
    (b"a = [1,\n\n", "nokit.toml:2: invalid value at the end of the file"),
])
def test_toml_error_names_its_line(tmp_path, data, words):
    path = tmp_path / "nokit.toml"
    path.write_bytes(data)
    with pytest.raises(TomlError) as caught:
        load_toml(path)
    assert str(caught.value) == f"{tmp_path}/{words}"


def test_hint_without_columns_stops(root, tmp_path, capsys):
    hint = root / "cells" / "iso_and_x1.toml"
    hint.write_text("")
    stops(capsys, builder(root), ["iso_and_x1", "--out", str(tmp_path / "gds")], "iso_and_x1", hint,
          "no [[column]] table")


# rule table and margins

@pytest.fixture
def deck(tmp_path):
    shutil.copytree(default_deck().parent, tmp_path / "drc")
    return tmp_path / "drc" / default_deck().name


def set_entry(deck, key, value):
    path = deck.parent / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    assert key in data["drc_rules"]
    data["drc_rules"][key] = value
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("key, value, words", [
    ("M1_b", 0, ["entry M1_b = 0.0 is not a positive length"]),
    ("Cnt_a", -0.16, ["entry Cnt_a = -0.16 is not a positive length"]),
    ("Act_d", 0, ["entry Act_d = 0.0 is not a positive area"]),
])
def test_deck_entry_not_positive_stops(deck, tmp_path, capsys, key, value, words):
    path = set_entry(deck, key, value)
    arguments = ["iso_and_x1", "lsdn_x1", "--out", str(tmp_path / "gds"), "--deck", str(deck)]
    stops(capsys, main, arguments, "iso_and_x1", path, *words)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("key, value", [("M1_b", 0.005), ("Act_d", 0.000025)])
def test_least_positive_deck_entry_is_read(deck, key, value):
    set_entry(deck, key, value)
    assert load_rules(deck, used=(key,))[key] == value


@pytest.mark.parametrize("margins, words", [
    ("lu_b_zero.toml", ["entry LU_b = 0.0 is not a positive length"]),
    ("lu_b_negative.toml", ["entry LU_b = -0.5 is not a positive length"]),
    ("empty.toml", ["no [margin] table"]),
])
def test_bad_margins_stop(tmp_path, capsys, margins, words):
    arguments = ["lsup_xc_x1", "iso_and_x1", "--out", str(tmp_path), "--margins", str(CASES / margins)]
    stops(capsys, main, arguments, "lsup_xc_x1", CASES / margins, *words)


@pytest.mark.parametrize("margins, words", [
    ("mn_a_mn_b_raised.toml", ["stops with 'pin EN: no Via1 position", "under the margins Mn_a 0.28 (deck 0.2), "
                               "Mn_b 0.29 (deck 0.21) taken together, and builds with each of them alone and "
                               "with the project's margins"]),
    ("m1_b_mn_b_raised.toml", ["stops with 'the gate heads of MN0", "under the margins M1_b 0.21 (deck 0.18), "
                               "Mn_b 0.23 (deck 0.21), and already under M1_b alone, while it builds with the "
                               "project's margins"]),
    ("m1_b_raised.toml", ["stops with 'the gate heads of MN0", "under the margin M1_b 0.21 (deck 0.18), and "
                          "builds with the project's margins"]),
], ids=["route, only together", "placement, one of two alone", "placement, one entry"])
def test_stop_under_raised_margins_names_them(tmp_path, capsys, margins, words):
    arguments = ["iso_and_x1", "--out", str(tmp_path), "--margins", str(CASES / margins)]
    line = stops(capsys, main, arguments, "iso_and_x1", CASES / margins, *words)
    assert "iso_and_x1.toml" not in line
    assert list(tmp_path.iterdir()) == []


def test_hint_fault_under_raised_margins_blames_the_hint(root, tmp_path, capsys):
    hint = root / "cells" / "iso_and_x1.toml"
    edit(hint, 'upper_n = ["MN2"]', 'upper_n = ["MN2", "MN9"]')
    margins = CASES / "mn_a_mn_b_raised.toml"
    arguments = ["iso_and_x1", "--out", str(tmp_path / "gds"), "--margins", str(margins)]
    line = stops(capsys, builder(root), arguments, "iso_and_x1", hint, "hint names MN9")
    assert margins.name not in line and "under the margin" not in line


def test_least_positive_margin_is_read():
    assert load_rules(margins=CASES / "lu_b_least.toml")["LU_b"] == 0.005


# output folder

def test_out_naming_a_file_stops(tmp_path, capsys):
    out = tmp_path / "gds"
    out.write_text("not a folder\n")
    stops(capsys, main, ["iso_and_x1", "--out", str(out)], "iso_and_x1", out, "not a folder")
    assert out.read_text() == "not a folder\n"


def test_out_naming_a_file_stops_the_command(tmp_path):
    out = tmp_path / "gds"
    out.write_text("not a folder\n")
    command = [sys.executable, "-m", "stilt.build", "iso_and_x1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr == f"stilt: iso_and_x1: {out}: exists and is not a folder\n"


def test_failed_cell_leaves_no_layout_or_temporary(root, tmp_path, capsys):
    out = tmp_path / "gds"
    out.mkdir()
    for name in ("iso_and_x1.gds", "lsup_xc_x1.gds", "lsdn_x1.gds"):
        (out / name).write_text("stale\n")
    cdl = root / "cells" / "lsup_xc_x1.cdl"
    line = edit_device(cdl, "MN0", "w=300.00n", "w=100n")
    stops(capsys, builder(root), ["iso_and_x1", "lsup_xc_x1", "--out", str(out)], "lsup_xc_x1",
          f"{cdl}:{line}", "MN0", "holds no contact")
    assert [path.name for path in out.iterdir()] == ["lsdn_x1.gds"]
    assert capsys.readouterr().out == ""


def test_layout_in_the_way_stops(tmp_path, capsys):
    blocked = tmp_path / "iso_and_x1.gds"
    blocked.mkdir()
    (blocked / "kept").write_text("")
    stops(capsys, main, ["lsdn_x1", "iso_and_x1", "--out", str(tmp_path)], "lsdn_x1", blocked,
          "is in the way of the layout and is not a file")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["iso_and_x1.gds"]
    assert [path.name for path in blocked.iterdir()] == ["kept"]


def test_unremovable_layout_is_named(root, tmp_path, capsys, monkeypatch):
    out = tmp_path / "gds"
    out.mkdir()
    (out / "iso_and_x1.gds").write_text("stale\n")
    edit_device(root / "cells" / "iso_and_x1.cdl", "MN2", "l=130.00n", "l=100n")

    def refused(path, missing_ok=False):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(Path, "unlink", refused)
    line = stops(capsys, builder(root), ["iso_and_x1", "--out", str(out)], "iso_and_x1",
                 f"{root / 'cells' / 'iso_and_x1.cdl'}:{device_line(root / 'cells' / 'iso_and_x1.cdl', 'MN2')}")
    assert line.endswith(f"(left behind, not removable: {out / 'iso_and_x1.gds'} (Permission denied))")


def test_failed_write_leaves_no_temporary(tmp_path):
    layout = db.Layout()
    layout.create_cell("nokit_cell")
    target = tmp_path / "nokit_cell.gds"
    target.mkdir()
    (target / "kept").write_text("")
    with pytest.raises(BuildError, match=re.escape(f"{target}: cannot write the layout")):
        write(layout, target)
    assert [path.name for path in tmp_path.iterdir()] == ["nokit_cell.gds"]


# lef writer

@pytest.fixture(scope="module")
def gds(rules, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "iso_and_x1.gds"
    write(build("iso_and_x1", rules)[0], path)
    return path


def lef_arguments(gds, output):
    return [str(gds), "--cdl", str(ROOT / "cells" / "iso_and_x1.cdl"), "-o", str(output)]


def test_lef_into_a_missing_folder_stops(gds, tmp_path, capsys):
    output = tmp_path / "absent" / "iso_and_x1.lef"
    stops(capsys, lef.main, lef_arguments(gds, output), "iso_and_x1", output, "does not exist")
    assert list(tmp_path.iterdir()) == []

    # the same layout is written where the folder exists
    assert lef.main(lef_arguments(gds, tmp_path / "iso_and_x1.lef")) == 0
    assert (tmp_path / "iso_and_x1.lef").read_text().startswith("VERSION")


def test_site_into_a_missing_folder_stops(tmp_path, capsys):
    output = tmp_path / "absent" / "stilt_site.lef"
    stops(capsys, lef.main, ["--site", "-o", str(output)], lef.SITE, output, "does not exist")
    assert list(tmp_path.iterdir()) == []


def test_lef_onto_a_folder_stops(gds, tmp_path, capsys):
    output = tmp_path / "iso_and_x1.lef"
    output.mkdir()
    stops(capsys, lef.main, lef_arguments(gds, output), "iso_and_x1", output, "is a folder")
    assert [path.name for path in tmp_path.iterdir()] == ["iso_and_x1.lef"]
