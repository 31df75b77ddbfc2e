import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.build import build, main, write
from stilt.netlist import read_cdl
from stilt.place import PlaceError, chain_devices, place, read_hint
from stilt.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "place"


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def test_failed_build_removes_every_requested_layout(tmp_path, capsys):
    for name in ("iso_and_x1", "nokit_cell", "lsup_xc_x1", "lsdn_x1"):
        (tmp_path / f"{name}.gds").write_text("stale")
    assert main(["iso_and_x1", "nokit_cell", "lsup_xc_x1", "--out", str(tmp_path)]) == 1
    assert "nokit_cell.cdl: no such file" in capsys.readouterr().err

    # iso_and_x1 built before the failing cell is not written either
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lsdn_x1.gds"]


def test_failed_write_leaves_no_layout_of_the_build(tmp_path, capsys, monkeypatch):
    (tmp_path / "lsdn_x1.gds").write_text("stale")
    renamed = []

    def second_refused(source, target):
        if renamed:
            raise OSError(28, "No space left on device")
        renamed.append(target)
        os.rename(source, target)

    monkeypatch.setattr("stilt.build.os.replace", second_refused)
    assert main(["iso_and_x1", "lsdn_x1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error == f"stilt: lsdn_x1: {tmp_path / 'lsdn_x1.gds'}: cannot write the layout (No space left on device)\n"
    assert list(tmp_path.iterdir()) == []


def build_command(*cells, out):
    return [sys.executable, "-m", "stilt.build", *cells, "--out", str(out)]


def read_back(out, cells, expected):
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.gds" for cell in cells)
    for cell in cells:
        layout = db.Layout()
        layout.read(str(out / f"{cell}.gds"))
        assert layout.top_cell().name == cell
        assert (out / f"{cell}.gds").read_bytes() == expected[cell]


def test_concurrent_builds_keep_each_others_layouts(rules, tmp_path):
    cells = ("iso_and_x1", "lsup_ccm_x1")
    expected = {}
    for cell in cells:
        write(build(cell, rules)[0], tmp_path / f"{cell}.gds")
        expected[cell] = (tmp_path / f"{cell}.gds").read_bytes()

    # A second build of the same cells starts as soon as the first reports a cell, and the first
    # must leave its layouts in place when it exits while the second still runs. Two rounds.
    for round in range(2):
        out = tmp_path / f"gds{round}"
        first = subprocess.Popen(build_command(*cells, out=out), cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.PIPE, text=True, env={**os.environ, "PYTHONUNBUFFERED": "1"})
        assert first.stdout.readline().startswith("iso_and_x1: ")
        second = subprocess.Popen(build_command(*reversed(cells), out=out), cwd=ROOT, stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True)
        _, error = first.communicate(timeout=300)
        assert first.returncode == 0, error
        read_back(out, cells, expected)
        _, error = second.communicate(timeout=300)
        assert second.returncode == 0, error
        read_back(out, cells, expected)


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
