import functools
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.build import BuildError, build, main, write
from stilt.drawable import DeviceError, check_drawable
from stilt.netlist import read_cdl
from stilt.place import PlaceError, chain_devices
from stilt.rules import default_deck, load_rules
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
    ("iso_and_x1", ('upper_n = ["MN2"]', 'upper_n = ["MN2"'), []),
]


@pytest.mark.parametrize("cell, change, words", HINT_STOPS, ids=[
    "misspelled slot", "slot not a list", "slot with a number", "empty hv column", "hv column without slots",
    "kind missing", "kind unknown", "kind not text", "unknown table", "garbled"])
def test_bad_hint_stops_with_its_path(root, tmp_path, capsys, cell, change, words):
    hint = root / "cells" / f"{cell}.toml"
    edit(hint, *change)
    stops(capsys, builder(root), [cell, "--out", str(tmp_path / "gds")], cell, hint, *words)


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
    for name in ("iso_and_x1.gds", "iso_and_x1.tmp", "lsup_xc_x1.gds", "lsup_xc_x1.tmp"):
        (out / name).write_text("stale\n")
    cdl = root / "cells" / "lsup_xc_x1.cdl"
    line = edit_device(cdl, "MN0", "w=300.00n", "w=100n")
    stops(capsys, builder(root), ["iso_and_x1", "lsup_xc_x1", "--out", str(out)], "lsup_xc_x1",
          f"{cdl}:{line}", "MN0", "holds no contact")
    assert [path.name for path in out.iterdir()] == ["iso_and_x1.gds"]
    assert (out / "iso_and_x1.gds").read_bytes()[:4] != b"stal"


def test_layout_in_the_way_stops(tmp_path, capsys):
    blocked = tmp_path / "iso_and_x1.gds"
    blocked.mkdir()
    (blocked / "kept").write_text("")
    stops(capsys, main, ["iso_and_x1", "--out", str(tmp_path)], "iso_and_x1", blocked, "cannot remove")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["iso_and_x1.gds"]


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
