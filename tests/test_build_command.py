from pathlib import Path

import pytest

from stilt.build import main
from stilt.netlist import read_cdl
from stilt.place import PlaceError, chain_devices, place, read_hint
from stilt.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "place"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_failed_build_removes_every_requested_layout(tmp_path, capsys):
    for name in ("iso_and_x1", "nokit_cell", "lsup_xc_x1"):
        (tmp_path / f"{name}.gds").write_text("stale")
    assert main(["iso_and_x1", "nokit_cell", "lsup_xc_x1", "--out", str(tmp_path)]) == 1
    assert "nokit_cell.cdl: no such file" in capsys.readouterr().err
    assert (tmp_path / "iso_and_x1.gds").read_bytes()[:2] != b"st"
    assert not (tmp_path / "nokit_cell.gds").exists()
    assert not (tmp_path / "lsup_xc_x1.gds").exists()


def test_copies_become_fingers():
    subckt = read_cdl(CASES / "copies.cdl")
    named = {device.name: device for device in subckt.devices}
    segment, = chain_devices([named["MN0"]], "n", False)
    assert segment.widths == [320, 320, 320, 320]
    assert segment.sd_nets == ["VSS", "nx", "VSS", "nx", "VSS"]
    assert segment.devices == ["MN0"] * 4


def test_copies_are_placed_like_fingers(rules):
    copies = place(rules, read_cdl(CASES / "copies.cdl"), read_hint(CASES / "copies.toml"))
    fingers = place(rules, read_cdl(CASES / "fingers.cdl"), read_hint(CASES / "copies.toml"))
    assert [s.widths for s in copies.segments] == [s.widths for s in fingers.segments]
    assert copies.width == fingers.width


def test_finger_wider_than_the_island_stops(rules):
    subckt = read_cdl(CASES / "xc_wide_island_p.cdl")
    with pytest.raises(PlaceError, match=r"lsup_xc_x1.toml: MP3 finger of 3000 nm exceeds the \d+ nm of slot p"):
        place(rules, subckt, read_hint(ROOT / "cells" / "lsup_xc_x1.toml"), ROOT / "cells" / "lsup_xc_x1.toml")
