import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.layers import layer_index
from stilt.views.lef import LefError, macro_lef, main, port_directions, site_lef, um, write_atomic

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "lef"
CELL = "lef_demo"
DIRECTIONS = {"X": "OUTPUT", "A": "INPUT", "VDDH": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}

EXPECTED = """\
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lef_demo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lef_demo 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSiteDH ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 0.6 1.64 3.2 ;
      LAYER Metal2 ;
        RECT 1.3 2.4 1.7 2.7 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.5 0.6 2.3 ;
      LAYER Metal2 ;
        RECT 0.25 1.9 0.65 2.5 ;
    END
  END A
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 6.06 1.16 6.36 ;
      LAYER Metal3 ;
        RECT 0 6 1.92 6.42 ;
    END
  END VDDH
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.6 1 3 ;
      RECT 0.8 3 1.2 3.2 ;
    LAYER Metal2 ;
      RECT 0.7 1 1.5 1.2 ;
  END
END lef_demo

END LIBRARY
"""


# synthetic double-height cell
def demo_shapes():
    rails = [db.Box(0, -220, 1920, 220), db.Box(0, 7340, 1920, 7780), db.Box(0, 3560, 1920, 4000)]
    strap = db.Box(0, 6000, 1920, 6420)
    return {
        "prBoundary": [db.Box(0, 0, 1920, 7560)],
        "Metal1": rails + [
            db.Box(300, 1500, 600, 2300),
            db.Box(1400, 600, 1640, 3200),
            db.Box(800, 600, 1000, 3200),
            db.Box(800, 3000, 1200, 3200),
        ],
        "Metal1.pin": rails + [db.Box(300, 1500, 600, 2000), db.Box(1400, 600, 1640, 3200)],
        "Metal1.text": [("VSS", 960, 0), ("VSS", 960, 7560), ("VDD", 960, 3780), ("A", 450, 1750), ("X", 1520, 1900)],
        "Via1": [db.Box(355, 2005, 545, 2195)],
        "Metal2": [db.Box(1300, 2400, 1700, 2700), db.Box(250, 1900, 650, 2500), db.Box(860, 6060, 1160, 6360)],
        "Via2": [db.Box(915, 6115, 1105, 6305)],
        "Metal2.pin": [db.Box(1300, 2400, 1700, 2700)],
        "Metal2.text": [("X", 1500, 2550)],
        "Metal3": [strap],
        "Metal3.pin": [strap],
        "Metal3.text": [("VDDH", 960, 6210)],
    }


def write_gds(path, shapes, name=CELL, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    for layer, items in shapes.items():
        target = top.shapes(layer_index(layout, layer))
        for item in items:
            if isinstance(item, tuple):
                target.insert(db.Text(item[0], db.Trans(db.Vector(item[1], item[2]))))
            else:
                target.insert(item)

    # inner Metal2 wire and a via, one level down
    wire = layout.create_cell(f"{name}_wire")
    wire.shapes(layer_index(layout, "Metal2")).insert(db.Box(0, 0, 800, 200))
    wire.shapes(layer_index(layout, "Via1")).insert(db.Box(10, 10, 200, 200))
    top.insert(db.CellInstArray(wire.cell_index(), db.Trans(db.Vector(700, 1000))))

    layout.write(str(path))
    return path


def demo_gds(tmp_path, change=None, name="demo.gds"):
    shapes = demo_shapes()
    if change:
        change(shapes)
    return write_gds(tmp_path / name, shapes)


# tiny LEF reader, enough for this writer's output
def lef_regions(text):
    regions = {"PIN": {}, "OBS": {}}
    section = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] in regions:
            section = words[0]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            assert words[5] == ";"
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            regions[section].setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))
    return regions


def coverage(gds_path, text):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(CELL)
    regions = lef_regions(text)
    uncovered, invented = {}, {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawn = db.Region(top.begin_shapes_rec(layer_index(layout, metal)))
        labelled = db.Region(top.begin_shapes_rec(layer_index(layout, f"{metal}.pin")))
        pins = regions["PIN"].get(metal, db.Region())
        obstructions = regions["OBS"].get(metal, db.Region())
        assert (pins & obstructions).is_empty()
        uncovered[metal] = drawn - (pins + obstructions)
        invented[metal] = (pins + obstructions) - (drawn + labelled)
    return uncovered, invented


# number format
@pytest.mark.parametrize(
    "value, text",
    [(0, "0"), (1000, "1"), (1920, "1.92"), (7560, "7.56"), (1005, "1.005"), (5, "0.005"),
     (-220, "-0.22"), (-5, "-0.005"), (-2000, "-2"), (123450, "123.45")],
)
def test_um(value, text):
    assert um(value) == text


# cell LEF
def test_demo_cell(tmp_path):
    assert macro_lef(demo_gds(tmp_path), CELL, DIRECTIONS) == EXPECTED


def test_same_bytes_twice(tmp_path):
    gds = demo_gds(tmp_path)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    write_atomic(first, macro_lef(gds, CELL, DIRECTIONS))
    write_atomic(second, macro_lef(gds, CELL, DIRECTIONS))
    assert first.read_bytes() == second.read_bytes() == EXPECTED.encode()


def test_shape_order_and_splits(tmp_path):
    def shuffle(shapes):
        for layer in shapes:
            shapes[layer].reverse()
        shapes["Metal1"] += [db.Box(0, -220, 700, 220), db.Box(700, -220, 1920, 220)]
        shapes["Metal1.pin"] += [db.Box(0, 7340, 960, 7780), db.Box(960, 7340, 1920, 7780)]
        shapes["Metal1"].append(db.Box(800, 600, 1000, 1800))

    gds = demo_gds(tmp_path, shuffle)
    assert macro_lef(gds, CELL, DIRECTIONS) == EXPECTED


def polygon(*points):
    return db.Polygon([db.Point(x, y) for x, y in points])


def test_metal_covered(tmp_path):
    def extra(shapes):
        ring = db.Region(db.Box(200, 4400, 1700, 5400)) - db.Region(db.Box(400, 4600, 1500, 5200))
        shapes["Metal1"] += list(ring.each())
        shapes["Metal2"].append(polygon((100, 5000), (100, 5600), (1800, 5600), (1800, 5300), (600, 5300), (600, 5000)))
        shapes["Metal3"].append(db.Box(1000, 5800, 1200, 6600))

    gds = demo_gds(tmp_path, extra)
    text = macro_lef(gds, CELL, DIRECTIONS)
    uncovered, invented = coverage(gds, text)
    for metal in uncovered:
        assert uncovered[metal].is_empty(), metal
        assert invented[metal].is_empty(), metal

    # the check must see one obstruction left out
    lines = text.splitlines(keepends=True)
    first = lines.index("  OBS\n") + 2
    assert lines[first].startswith("      RECT ")
    uncovered, invented = coverage(gds, "".join(lines[:first] + lines[first + 1:]))
    assert not uncovered["Metal1"].is_empty()


# pins grown through vias
def test_jumper_without_via_is_obstruction(tmp_path):
    def cut_via(shapes):
        shapes["Via1"] = []

    text = macro_lef(demo_gds(tmp_path, cut_via), CELL, DIRECTIONS)
    regions = lef_regions(text)
    jumper = db.Region(db.Box(250, 1900, 650, 2500))
    assert (regions["PIN"]["Metal2"] & jumper).is_empty()
    assert (regions["OBS"]["Metal2"] ^ (jumper + db.Region(db.Box(700, 1000, 1500, 1200)))).is_empty()


def test_pins_joined_by_metal(tmp_path):
    def short(shapes):
        shapes["Metal2"].append(db.Box(600, 2200, 1400, 2500))

    with pytest.raises(LefError, match=r"pins A and X are joined by Metal1 near \(0\.3, 1\.5\)"):
        macro_lef(demo_gds(tmp_path, short), CELL, DIRECTIONS)


# site LEF
def test_site():
    text = site_lef()
    words = [line.split() for line in text.splitlines()]
    assert ["SITE", "CoreSiteDH"] in words
    assert ["CLASS", "CORE", ";"] in words
    assert ["SYMMETRY", "X", "Y", ";"] in words
    assert ["SIZE", "0.48", "BY", "7.56", ";"] in words
    assert text.startswith('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n')
    assert text.endswith("END  CoreSiteDH\n\nEND LIBRARY\n")


def test_site_committed(tmp_path):
    built = tmp_path / "stilt_site.lef"
    assert main(["--site", "-o", str(built)]) == 0
    assert built.read_bytes() == (REPO / "lef" / "stilt_site.lef").read_bytes()


# boundary and layout errors
def boundary(*boxes):
    def change(shapes):
        shapes["prBoundary"] = list(boxes)
    return change


def add(layer, *items):
    def change(shapes):
        shapes[layer] += list(items)
    return change


def drop_label(name):
    def change(shapes):
        shapes["Metal1.text"] = [label for label in shapes["Metal1.text"] if label[0] != name]
    return change


L_SHAPE = polygon((0, 0), (0, 7560), (960, 7560), (960, 3780), (1920, 3780), (1920, 0))
DIAGONAL = polygon((1200, 4400), (1400, 4400), (1600, 4600), (1400, 4600))


@pytest.mark.parametrize(
    "change, message",
    [
        (boundary(), "no prBoundary (189/4) in lef_demo"),
        (boundary(db.Box(0, 0, 1920, 7560), db.Box(0, 0, 1920, 7560)), "2 prBoundary shapes in lef_demo, expected one"),
        (boundary(L_SHAPE), "prBoundary of lef_demo is not a rectangle"),
        (boundary(db.Box(5, 0, 1925, 7560)), "prBoundary of lef_demo starts at (0.005, 0), not (0, 0)"),
        (boundary(db.Box(0, 5, 1920, 7565)), "prBoundary of lef_demo starts at (0, 0.005), not (0, 0)"),
        (boundary(db.Box(-5, 0, 1915, 7560)), "prBoundary of lef_demo starts at (-0.005, 0), not (0, 0)"),
        (boundary(db.Box(0, 0, 1920, 7555)), "prBoundary of lef_demo is 7.555 um high, expected 7.56 um"),
        (boundary(db.Box(0, 0, 1920, 7565)), "prBoundary of lef_demo is 7.565 um high, expected 7.56 um"),
        (boundary(db.Box(0, 0, 1915, 7560)), "prBoundary of lef_demo is 1.915 um wide, not a whole number of 0.48 um sites"),
        (boundary(db.Box(0, 0, 1925, 7560)), "prBoundary of lef_demo is 1.925 um wide, not a whole number of 0.48 um sites"),
        (add("Metal1.text", ("B", 100, 5000)), "Metal1 label B at (0.1, 5) has no pin shape under it"),
        (add("Metal2.text", ("A", 450, 1750)), "Metal2 label A at (0.45, 1.75) has no pin shape under it"),
        (drop_label("A"), "Metal1 pin shape at (0.3, 1.5) has no label"),
        (add("Metal3.pin", db.Box(0, 5000, 400, 5400)), "Metal3 pin shape at (0, 5) has no label"),
        (add("Metal1.text", ("B", 450, 1900)), "Metal1 pin shape at (0.3, 1.5) carries several labels (A, B)"),
        (add("Metal1.text", ("A B", 450, 1900)), "Metal1 label 'A B' at (0.45, 1.9) is not a pin name"),
        (add("Metal1", DIAGONAL), "Metal1 shape near (1.2, 4.4) is not rectilinear"),
        (add("Metal2.pin", DIAGONAL), "Metal2 pin shape near (1.2, 4.4) is not rectilinear"),
    ],
)
def test_layout_errors(tmp_path, change, message):
    gds = demo_gds(tmp_path, change)
    with pytest.raises(LefError) as error:
        macro_lef(gds, CELL, DIRECTIONS)
    assert str(error.value) == f"{gds}: {message}"


def test_boundary_limits_pass(tmp_path):
    gds = demo_gds(tmp_path, boundary(db.Box(0, 0, 2400, 7560)))
    assert "  SIZE 2.4 BY 7.56 ;\n" in macro_lef(gds, CELL, DIRECTIONS)


def test_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    with pytest.raises(LefError) as error:
        macro_lef(gds, CELL, DIRECTIONS)
    assert str(error.value) == f"{gds}: file not found"


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(LefError) as error:
        macro_lef(garbled, CELL, DIRECTIONS)
    assert str(error.value).startswith(f"{garbled}: cannot read layout")


def test_truncated_gds(tmp_path):
    whole = demo_gds(tmp_path).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LefError) as error:
        macro_lef(truncated, CELL, DIRECTIONS)
    assert str(error.value).startswith(f"{truncated}: cannot read layout")


def test_database_unit(tmp_path):
    gds = write_gds(tmp_path / "half.gds", demo_shapes(), dbu=0.0005)
    with pytest.raises(LefError) as error:
        macro_lef(gds, CELL, DIRECTIONS)
    assert str(error.value) == f"{gds}: database unit is 0.0005 um, expected 0.001 um"


@pytest.mark.parametrize("name, problem", [("lsdn_x1", "no cell lsdn_x1"),
                                           ("lef_demo_wire", "lef_demo_wire is not a top cell")])
def test_no_top_cell(tmp_path, name, problem):
    gds = demo_gds(tmp_path)
    with pytest.raises(LefError) as error:
        macro_lef(gds, name, DIRECTIONS)
    assert str(error.value) == f"{gds}: {problem}"


# layout against the CDL
def test_port_without_pin(tmp_path):
    gds = demo_gds(tmp_path)
    with pytest.raises(LefError) as error:
        macro_lef(gds, CELL, {**DIRECTIONS, "EN": "INPUT"})
    assert str(error.value) == f"{gds}: no pin in the layout for CDL port EN"


def test_pin_not_a_port(tmp_path):
    gds = demo_gds(tmp_path)
    directions = {port: direction for port, direction in DIRECTIONS.items() if port != "A"}
    with pytest.raises(LefError) as error:
        macro_lef(gds, CELL, directions)
    assert str(error.value) == f"{gds}: layout pin A is not a port of the CDL"


def test_directions():
    ports = ["X", "A", "VDDH", "VDD", "VSS"]
    pininfo = {"X": "O", "A": "I", "VDDH": "B", "VDD": "B", "VSS": "B"}
    assert port_directions("demo.cdl", ports, pininfo) == DIRECTIONS
    assert list(port_directions("demo.cdl", ports, pininfo)) == ports


@pytest.mark.parametrize(
    "pininfo, message",
    [
        ({"A": "I"}, "demo.cdl: port X has no direction in *.PININFO"),
        ({"X": "Q", "A": "I"}, "demo.cdl: port X has direction 'Q', expected I, O or B"),
        ({"X": "", "A": "I"}, "demo.cdl: port X has direction '', expected I, O or B"),
    ],
)
def test_direction_errors(pininfo, message):
    with pytest.raises(LefError) as error:
        port_directions("demo.cdl", ["X", "A"], pininfo)
    assert str(error.value) == message


# command line
def test_cli_cell(tmp_path):
    gds = demo_gds(tmp_path)
    output = tmp_path / "out" / "lef_demo.lef"
    output.parent.mkdir()
    arguments = [str(gds), "--cdl", str(CASES / "lef_demo.cdl"), "-o", str(output)]
    assert main(arguments) == 0
    first = output.read_bytes()
    assert main(arguments) == 0
    assert output.read_bytes() == first == EXPECTED.encode()
    assert [path.name for path in output.parent.iterdir()] == ["lef_demo.lef"]


def run_cli(tmp_path, cdl_text):
    # a cell's CDL is named as its subcircuit
    name = re.search(r"^\.SUBCKT (\S+)", cdl_text, re.M)[1]
    gds = demo_gds(tmp_path)
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(cdl_text)
    output = tmp_path / "cell.lef"
    output.write_text("stale\n")
    code = main([str(gds), "--cdl", str(cdl), "-o", str(output)])
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted([cdl.name, "demo.gds"])
    return code, gds, cdl


@pytest.mark.parametrize(
    "edits, message",
    [
        ([(".SUBCKT lef_demo", ".SUBCKT lsdn_x1")], "{gds}: no cell lsdn_x1"),
        ([("VDD VSS\n", "VDD VSS EN\n"), ("VSS:B", "VSS:B EN:I")], "{gds}: no pin in the layout for CDL port EN"),
        ([(" A VDDH", " VDDH"), ("A:I ", "")], "{gds}: layout pin A is not a port of the CDL"),
        ([("A:I", "A:Q")], "{cdl}:3: unknown direction Q"),
        ([(".ENDS\n", "")], "{cdl}:2: .SUBCKT lef_demo has no .ENDS"),
    ],
)
def test_cli_cdl_errors(tmp_path, capsys, edits, message):
    text = (CASES / "lef_demo.cdl").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    code, gds, cdl = run_cli(tmp_path, text)
    assert code == 1
    assert message.format(gds=gds, cdl=cdl) in capsys.readouterr().err


def test_write_interrupted(tmp_path, monkeypatch):
    output = tmp_path / "cell.lef"

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr("stilt.views.lef.os.replace", broken)
    with pytest.raises(OSError):
        write_atomic(output, EXPECTED)
    assert list(tmp_path.iterdir()) == []


def test_cli_missing_cdl(tmp_path, capsys):
    gds = demo_gds(tmp_path)
    output = tmp_path / "lef_demo.lef"
    output.write_text("stale\n")
    cdl = tmp_path / "lef_demo.cdl"
    assert main([str(gds), "--cdl", str(cdl), "-o", str(output)]) == 1
    assert f"{cdl}: no such CDL file" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == [gds]


def test_cli_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    output = tmp_path / "absent.lef"
    output.write_text("stale\n")
    command = [sys.executable, "-m", "stilt.views.lef", str(gds), "--cdl", str(CASES / "lef_demo.cdl"), "-o", str(output)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert f"{gds}: file not found" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_layout_error(tmp_path, capsys):
    gds = demo_gds(tmp_path, boundary(db.Box(0, 0, 1920, 7555)))
    output = tmp_path / "lef_demo.lef"
    output.write_text("stale\n")
    assert main([str(gds), "--cdl", str(CASES / "lef_demo.cdl"), "-o", str(output)]) == 1
    assert f"{gds}: prBoundary of lef_demo is 7.555 um high" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == [gds]


def test_cli_site(tmp_path):
    output = tmp_path / "site" / "stilt_site.lef"
    output.parent.mkdir()
    command = [sys.executable, "-m", "stilt.views.lef", "--site", "-o", str(output)]
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == site_lef()
