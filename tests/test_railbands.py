from pathlib import Path

import klayout.db as db
import pytest

from stilt.layers import LAYERS
from stilt.railbands import band_half, main
from stilt.rules import load_rules
from stilt.template import CELL_HEIGHT, ROW_HEIGHT

CASES = Path(__file__).resolve().parent / "cases" / "railbands"
WIDTH = 2400
HALF = band_half(load_rules())


def write_cell(path, shapes=(), height=CELL_HEIGHT, tops=("bands",), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    if height:
        shapes = [("prBoundary", db.Box(0, 0, WIDTH, height)), *shapes]
    for name in tops:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box.to_dtype(0.001))
    layout.write(str(path))
    return str(path)


def run(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return status, out + err


def near(rail, side, gap, layer="Metal2"):
    """A 0.2 um square `gap` nm outside the band's edge on one side of a rail (negative is inside)."""
    edge = rail + side * (HALF + gap)
    return layer, db.Box(1000, min(edge, edge + side * 200), 1200, max(edge, edge + side * 200))


def test_band_is_kit_value():
    assert HALF == 430


@pytest.mark.parametrize("rail, side, name", [(0, 1, "lower VSS"), (ROW_HEIGHT, -1, "VDD"),
                                              (ROW_HEIGHT, 1, "VDD"), (CELL_HEIGHT, -1, "upper VSS")])
@pytest.mark.parametrize("gap, status", [(-5, 1), (0, 0), (5, 0)])
def test_band_edge(tmp_path, capsys, rail, side, name, gap, status):
    result, out = run(capsys, write_cell(tmp_path / "cell.gds", [near(rail, side, gap)]))
    assert result == status
    assert (f"bands: Metal2 (10/0) in the band of the {name} rail" in out) == bool(status)
    assert (", x 1.000 to 1.200 um" in out) == bool(status)


@pytest.mark.parametrize("layer, source", [("Metal2.pin", "10/2"), ("Metal3", "30/0")])
def test_every_banded_layer(tmp_path, capsys, layer, source):
    result, out = run(capsys, write_cell(tmp_path / "cell.gds", [near(ROW_HEIGHT, 1, -5, layer)]))
    assert result == 1 and f"({source}) in the band of the VDD rail" in out


@pytest.mark.parametrize("layer", ["Metal4", "Metal5", "TopMetal1", "TopMetal2"])
def test_above_metal3_anywhere(tmp_path, capsys, layer):
    shape = (layer, db.Box(500, ROW_HEIGHT + 450, 1500, ROW_HEIGHT + 1070))
    result, out = run(capsys, write_cell(tmp_path / "cell.gds", [shape]))
    assert result == 1
    assert f"bands: {layer} ({LAYERS[layer][0]}/0) away from the rail bands, x 0.500 to 1.500 um" in out


def test_two_faults_reported(tmp_path, capsys):
    shapes = [near(0, 1, -5), near(CELL_HEIGHT, -1, -5, "Metal3")]
    result, out = run(capsys, write_cell(tmp_path / "cell.gds", shapes))
    assert result == 1
    assert "Metal2 (10/0) in the band of the lower VSS rail" in out
    assert "Metal3 (30/0) in the band of the upper VSS rail" in out


def test_subcell_flattened(tmp_path, capsys):
    layout = db.Layout()
    top, via = layout.create_cell("bands"), layout.create_cell("via")
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, WIDTH, CELL_HEIGHT))
    via.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(0, 0, 200, 200))
    top.insert(db.CellInstArray(via.cell_index(), db.Trans(1000, ROW_HEIGHT + HALF - 5)))
    layout.write(str(tmp_path / "cell.gds"))
    result, out = run(capsys, tmp_path / "cell.gds")
    assert result == 1 and "in the band of the VDD rail (y = 3.78 um), x 1.000 to 1.200 um" in out


def test_margin_widens_band(tmp_path, capsys):
    path = write_cell(tmp_path / "cell.gds", [near(ROW_HEIGHT, 1, 5)])
    assert run(capsys, path)[0] == 0
    result, out = run(capsys, "--margins", CASES / "mn_b_250.toml", path)
    assert result == 1 and "Metal2 (10/0) in the band of the VDD rail" in out


def test_clean_cell_passes(tmp_path, capsys):
    result, out = run(capsys, write_cell(tmp_path / "cell.gds", [("Metal1", db.Box(0, -220, WIDTH, 220))]))
    assert result == 0
    assert "bands: pass, no Metal2 or Metal3 within 0.430 um" in out and out.endswith("rail-bands: pass\n")


def garbled(path):
    data = Path(write_cell(path, [near(0, 1, 50)])).read_bytes()
    path.write_bytes(data[:len(data) // 2])


@pytest.mark.parametrize("make, message", [
    (lambda path: None, "file not found"),
    (lambda path: path.write_text("not a layout\n"), "cannot read layout"),
    (garbled, "cannot read layout"),
    (lambda path: path.write_bytes(b""), "cannot read layout"),
    (lambda path: write_cell(path, tops=()), "top cells: none"),
    (lambda path: write_cell(path, tops=("one", "two")), "top cells: one, two"),
    (lambda path: write_cell(path, height=0), "is empty"),
    (lambda path: write_cell(path, [near(0, 1, 50)], height=0), "has no prBoundary"),
    (lambda path: write_cell(path, height=ROW_HEIGHT), "prBoundary from y = 0.000 to 3.780 um, not 0 to 7.56"),
    (lambda path: write_cell(path, dbu=0.02), "430 nm is off the file's 20 nm grid"),
])
def test_bad_layout_fails(tmp_path, capsys, make, message):
    path = tmp_path / "cell.gds"
    make(path)
    clean = write_cell(tmp_path / "clean.gds")
    result, out = run(capsys, path, clean)
    assert result == 1
    assert message in out and "rail-bands: 1 of 2 files failed" in out


def test_garbled_rule_table_fails(tmp_path, capsys):
    result, out = run(capsys, "--margins", CASES / "garbled.toml", write_cell(tmp_path / "cell.gds"))
    assert result == 1 and f"{CASES / 'garbled.toml'}:2: " in out
