import shutil
from pathlib import Path

import klayout.db as db
import pytest

from stilt import template
from stilt.build import ROOT, build, write
from stilt.netlist import read_cdl
from stilt.place import PlaceError, place, read_hint
from stilt.rules import load_rules

CASES = Path(__file__).parent / "cases" / "place"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_same_source_gives_same_gds(rules, tmp_path):
    first = tmp_path / "first.gds"
    second = tmp_path / "second.gds"
    write(build("iso_and_x1", rules)[0], first)
    write(build("iso_and_x1", rules)[0], second)
    assert first.read_bytes() == second.read_bytes()


def test_cell_fits_its_sites(rules):
    layout, placement = build("iso_and_x1", rules)
    assert placement.width == 4 * template.SITE_WIDTH
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 0)))
    assert boundary.bbox() == db.Box(0, 0, 4 * 480, 7560)


def test_cell_is_flat_and_labelled(rules):
    layout, _ = build("iso_and_x1", rules)
    assert [cell.name for cell in layout.each_cell()] == ["iso_and_x1"]
    labels = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(8, 25)).each()}
    assert labels == {"A", "EN", "X", "VDD", "VSS"}


@pytest.mark.parametrize("case, words", [
    ("unknown_device", "MN9"),
    ("missing_device", "leaves out MN2"),
    ("wrong_slot", "does not belong"),
    ("twice", "twice"),
])
def test_bad_hint_stops(rules, case, words):
    subckt = read_cdl(ROOT / "cells" / "iso_and_x1.cdl")
    with pytest.raises(PlaceError, match=words):
        place(rules, subckt, read_hint(CASES / f"{case}.toml"))


@pytest.mark.parametrize("case, cell", [("hv_before_lv", "lsup_xc_x1"), ("unknown_kind", "iso_and_x1")])
def test_unsupported_columns_stop(rules, case, cell):
    subckt = read_cdl(ROOT / "cells" / f"{cell}.cdl")
    with pytest.raises(PlaceError, match="the template places"):
        place(rules, subckt, read_hint(CASES / f"{case}.toml"))


def test_garbled_hint_stops():
    with pytest.raises(PlaceError, match="garbled.toml"):
        read_hint(CASES / "garbled.toml")


def test_missing_hint_stops(rules):
    subckt = read_cdl(ROOT / "cells" / "iso_and_x1.cdl")
    with pytest.raises(PlaceError, match="no placement hint"):
        place(rules, subckt, read_hint(CASES / "absent.toml"))


def test_failed_build_leaves_no_gds(rules, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "iso_and_x1.cdl", cells)
    shutil.copy(CASES / "missing_device.toml", cells / "iso_and_x1.toml")
    with pytest.raises(PlaceError):
        build("iso_and_x1", rules, root=tmp_path)
    assert not list(tmp_path.rglob("*.gds"))
