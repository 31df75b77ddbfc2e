import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from stilt.block.place import (Cell, Crossing, Fixed, PlaceError, Placement, choose_x, main, place, plan_text,
                              read_cell, read_instances, read_plan)
from stilt.layers import LAYERS

CASES = Path(__file__).parent / "cases" / "blockplace"
CORE = (25.92, 26.46, 126.72, 124.74)

# the VDD rail's band at the deck's values
BAND = (3350, 4210)


def write_cell(path, name, shapes, width=4800, height=7560):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if height:
        cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(0, 0, width, height))
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
    layout.write(str(path))
    return path


# crossings in the VDD rail band, y 3.35 to 4.21 um
SHAPES = [
    ("Metal2", (1000, 3000, 1200, 4500)),     # across the band
    ("Metal2", (1400, 4210, 1600, 5000)),     # just above it
    ("Metal2", (1800, 4205, 2000, 5000)),     # just inside its top edge
    ("Metal2", (2200, 2500, 2400, 3350)),     # just below it
    ("Metal2", (2600, 2500, 2800, 3355)),     # just inside its bottom edge
    ("GatPoly", (3000, 3000, 3300, 4600)),    # across the rail
    ("GatPoly", (3500, 2000, 3700, 3780)),    # up to the rail's centre line only
    ("GatPoly", (3900, 2000, 4100, 3785)),    # just past it
    ("Metal1", (4300, 3000, 4500, 4600)),
]


def test_crossings_just_inside_and_outside_the_band(tmp_path):
    cell = read_cell(write_cell(tmp_path / "demo.gds", "demo", SHAPES), "demo", BAND)
    assert cell.width == pytest.approx(4.8)
    assert [(crossing.layer, round(crossing.x1, 3), round(crossing.x2, 3)) for crossing in cell.crossings] == [
        ("Metal2", 1.0, 1.2), ("Metal2", 1.8, 2.0), ("Metal2", 2.6, 2.8), ("GatPoly", 3.0, 3.3),
        ("GatPoly", 3.9, 4.1)]


def test_cell_without_crossings(tmp_path):
    assert read_cell(write_cell(tmp_path / "demo.gds", "demo", []), "demo", BAND).crossings == []


def test_unreadable_cell_fails(tmp_path):
    with pytest.raises(PlaceError, match="demo.gds"):
        read_cell(tmp_path / "demo.gds", "demo", BAND)
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(PlaceError, match="garbled.gds"):
        read_cell(tmp_path / "garbled.gds", "demo", BAND)
    with pytest.raises(PlaceError, match="no cell other"):
        read_cell(write_cell(tmp_path / "demo.gds", "demo", SHAPES), "other", BAND)
    with pytest.raises(PlaceError, match="no prBoundary"):
        read_cell(write_cell(tmp_path / "bare.gds", "demo", SHAPES, height=0), "demo", BAND)
    with pytest.raises(PlaceError, match="double-height row"):
        read_cell(write_cell(tmp_path / "single.gds", "demo", SHAPES, height=3780), "demo", BAND)


# the pad spans the stripe's centre +- 0.92 um, so at 10.0 um it covers x 9.08 to 10.92 um
PAIR = [Crossing("Metal2", 3.0, 3.2), Crossing("Metal2", 3.4, 3.6)]
SINGLE = [Crossing("GatPoly", 0.5, 0.7)]


@pytest.mark.parametrize("crossings", [SINGLE + PAIR, PAIR + SINGLE])
def test_pad_goes_over_the_most_crossings_in_either_order(crossings):
    x, covered = choose_x(Cell("demo", 4.8, crossings), "R0", 10.0, 0.0, 30.0)
    assert x == pytest.approx(7.2)
    assert sorted(covered, key=lambda crossing: crossing.x1) == PAIR


def test_mirrored_cell_takes_its_mirrored_crossings():
    x, covered = choose_x(Cell("demo", 4.8, SINGLE + PAIR), "MY", 10.0, 0.0, 30.0)
    assert x == pytest.approx(8.16)
    assert covered == PAIR


# no position puts the pad over the long crossing and one of the short ones
LONG = [Crossing("Metal2", 3.0, 4.7)]
SHORT_PAIR = [Crossing("GatPoly", 0.3, 0.4), Crossing("GatPoly", 0.6, 0.7)]


@pytest.mark.parametrize("crossings", [LONG + SHORT_PAIR, SHORT_PAIR + LONG])
def test_more_crossings_win_over_more_overlap(crossings):
    x, covered = choose_x(Cell("demo", 4.8, crossings), "R0", 10.0, 0.0, 30.0)
    assert sorted(covered, key=lambda crossing: crossing.x1) == SHORT_PAIR


# at 8.64 um the pad covers 0.16 um of the crossing, nearer the cell's centre; at 9.12 um all of it
def test_more_overlap_wins_over_a_nearer_centre():
    crossings = [Crossing("Metal2", 0.4, 0.6)]
    x, covered = choose_x(Cell("demo", 4.8, crossings), "R0", 10.0, 0.0, 30.0)
    assert x == pytest.approx(9.12)
    assert covered == crossings


def test_cell_without_crossings_is_centred_on_the_stripe():
    x, covered = choose_x(Cell("demo", 4.8), "R0", 10.0, 0.0, 30.0)
    assert x == pytest.approx(7.68)
    assert covered == []


def test_position_is_on_the_site_grid_from_the_cores_edge():
    x, covered = choose_x(Cell("iso", 1.92, [Crossing("Metal2", 0.67, 0.87)]), "R0", 77.32, 25.92, 126.72)
    assert x == pytest.approx(76.32)
    assert len(covered) == 1


def test_stripe_outside_the_core_fails():
    with pytest.raises(PlaceError, match="no site in the core"):
        choose_x(Cell("demo", 4.8), "R0", 130.0, 25.92, 126.72)


# instances in the netlist

def test_first_two_instances_of_each_cell():
    assert read_instances(CASES / "two_each.v", ["demo_a", "demo_b"]) == {
        "demo_a": ["first_a", "second_a"], "demo_b": ["first_b", "second_b"]}


def test_cell_used_once_fails(tmp_path):
    with pytest.raises(PlaceError, match="one_each.v: 1 instance of demo_a, 2 needed"):
        read_instances(CASES / "one_each.v", ["demo_a", "demo_b"])
    with pytest.raises(PlaceError, match="No such file"):
        read_instances(tmp_path / "missing.v", ["demo_a"])


# rows and orientations

CELLS = [Cell("demo_a", 4.8), Cell("demo_b", 9.6)]
INSTANCES = {"demo_a": ["first_a", "second_a"], "demo_b": ["first_b", "second_b"]}
STRIPES = {"VDD": 77.32, "VSS": 39.52}


def test_each_cell_once_in_an_even_and_once_in_an_odd_row():
    fixed = [placement.fixed for placement in place(CELLS, INSTANCES, STRIPES, CORE)]
    assert [(f.instance, f.net, f.orientation, round(f.y, 3)) for f in fixed] == [
        ("first_a", "VDD", "R0", 56.7), ("second_a", "VSS", "MX", 64.26),
        ("first_b", "VDD", "MX", 64.26), ("second_b", "VSS", "R0", 56.7)]


def test_core_one_row_short_fails():
    enough = (25.92, 26.46, 126.72, 26.46 + 6 * 7.56)
    assert len(place(CELLS, INSTANCES, STRIPES, enough)) == 4
    with pytest.raises(PlaceError, match="the core holds 5 double-height rows, 6 needed"):
        place(CELLS, INSTANCES, STRIPES, (25.92, 26.46, 126.72, 26.46 + 5 * 7.56))


def test_overlapping_instances_fail():
    with pytest.raises(PlaceError, match="first_a and second_b overlap"):
        place(CELLS, INSTANCES, {"VDD": 50.0, "VSS": 52.0}, CORE)


# the plan

def test_plan_line_format():
    placements = [Placement(Fixed("first_a", "demo_a", "VDD", "R0", 76.32, 56.7), []),
                  Placement(Fixed("second_a", "demo_a", "VSS", "MX", 38.4, 64.26), [])]
    text = plan_text(placements)
    assert text.splitlines()[0] == "fix_cell first_a demo_a VDD R0 76.320 56.700"


def test_plan_round_trip(tmp_path):
    placements = place(CELLS, INSTANCES, STRIPES, CORE)
    path = tmp_path / "fixed_cells.tcl"
    path.write_text(plan_text(placements))
    assert read_plan(path) == [placement.fixed for placement in placements]


@pytest.mark.parametrize("text, message", [
    ("", "no fixed instance"),
    ("fix_cell a demo_a VDD R0 1.000 2.000\nfix_cell a demo_a VSS MX 1.000 9.560\n", ":2: a is fixed twice"),
    ("fix_cell a demo_a VDDH R0 1.000 2.000\n", ":1: unreadable line"),
    ("fix_cell a demo_a VDD R90 1.000 2.000\n", ":1: unreadable line"),
    ("fix_cell a demo_a VDD R0 1.0 2.000\n", ":1: unreadable line"),
])
def test_bad_plan_fails(tmp_path, text, message):
    path = tmp_path / "fixed_cells.tcl"
    path.write_text(text)
    with pytest.raises(PlaceError, match=message):
        read_plan(path)


# the command

def command(tmp_path, *stripes, netlist="two_each.v"):
    for name in ("demo_a", "demo_b"):
        write_cell(tmp_path / f"{name}.gds", name, SHAPES)
    output = tmp_path / "out" / "fixed_cells.tcl"
    status = main(["demo_a", "demo_b", "--gds-dir", str(tmp_path), "--netlist", str(CASES / netlist),
                   "--config", str(CASES / "config.mk"), *(f"--stripe={stripe}" for stripe in stripes),
                   "-o", str(output)])
    return status, output


def test_command_writes_the_plan(tmp_path, capsys):
    status, output = command(tmp_path, "VDD=77.32", "VSS=39.52")
    assert status == 0
    assert len(read_plan(output)) == 4
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("blockplace: first_a (demo_a) R0 at (")
    assert "under the VDD stripe at x = 77.320 um, pad over" in printed[0]


@pytest.mark.parametrize("stripes", [("VDD=77.32",), ("VDD=77.32", "VDD=39.52"), ("VDD=77.32", "VDDH=39.52")])
def test_command_without_both_stripes_fails(tmp_path, capsys, stripes):
    status, output = command(tmp_path, *stripes)
    assert status == 1
    assert not output.exists()
    assert "one --stripe each for VDD and VSS is needed" in capsys.readouterr().err


def test_command_with_a_cell_used_once_leaves_no_plan(tmp_path, capsys):
    output = tmp_path / "out" / "fixed_cells.tcl"
    output.parent.mkdir()
    output.write_text("fix_cell stale demo_a VDD R0 1.000 2.000\n")
    status, output = command(tmp_path, "VDD=77.32", "VSS=39.52", netlist="one_each.v")
    assert status == 1
    assert not output.exists()


# the floorplan hook on a small database

HOOK = Path(__file__).resolve().parents[1] / "block" / "fixed_cells.tcl"
LEF_DIR = Path(__file__).resolve().parents[1] / "lef"

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN hook_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24000 15120 ) ;
ROW row_0 CoreSiteDH 960 0 N DO 40 BY 1 STEP 480 0 ;
ROW row_1 CoreSiteDH 960 7560 FS DO 40 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- first lsup_xc_x1 ;
- second lsup_xc_x1 ;
END COMPONENTS
END DESIGN
"""


def hook(tmp_path, plan):
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    tech = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    assert tech.is_file(), f"{tech}: missing"
    (tmp_path / "demo.def").write_text(DEF)
    (tmp_path / "plan.tcl").write_text(plan)
    script = tmp_path / "demo.tcl"
    script.write_text(
        f"read_lef {tech}\nread_lef {LEF_DIR / 'stilt_site.lef'}\nread_lef {LEF_DIR / 'lsup_xc_x1.lef'}\n"
        f"read_def {tmp_path / 'demo.def'}\nsource {HOOK}\n"
        "foreach inst [[ord::get_db_block] getInsts] {\n"
        "  puts \"placed [$inst getName] [$inst getPlacementStatus] [$inst getOrient] [$inst getLocation]\"\n"
        "}\n")
    run = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, STILT_FIXED_CELLS=str(tmp_path / "plan.tcl")))
    return run.returncode, run.stdout + run.stderr


# the rows run from x 0.96 to 20.16 um and lsup_xc_x1 is 9.6 um wide
def test_hook_fixes_instances_in_legal_rows(tmp_path):
    status, output = hook(tmp_path, "fix_cell first lsup_xc_x1 VDD R0 1.440 0.000\n"
                                    "fix_cell second lsup_xc_x1 VSS R180 10.560 7.560\n")
    assert status == 0, output
    assert "placed first FIRM R0 1440 0" in output
    assert "placed second FIRM R180 10560 7560" in output


@pytest.mark.parametrize("line, message", [
    ("fix_cell first lsup_xc_x1 VDD MX 1.440 0.000", "first in MX on row_0, which is R0"),
    ("fix_cell second lsup_xc_x1 VSS R0 1.440 7.560", "second in R0 on row_1, which is MX"),
    ("fix_cell first lsup_xc_x1 VDD R0 1.680 0.000", "first at x = 1.68 um is off the sites of row_0"),
    ("fix_cell first lsup_xc_x1 VDD R0 1.440 3.780", "no CoreSiteDH row holds first at (1.44, 3.78) um"),
    ("fix_cell first lsup_xc_x1 VDD R0 11.040 0.000", "no CoreSiteDH row holds first at (11.04, 0.0) um"),
    ("fix_cell first lsup_xc_x1 VDD R0 0.480 0.000", "no CoreSiteDH row holds first at (0.48, 0.0) um"),
    ("fix_cell third lsup_xc_x1 VDD R0 1.440 0.000", "no instance third"),
    ("fix_cell first lsdn_x1 VDD R0 1.440 0.000", "first is a lsup_xc_x1, not a lsdn_x1"),
])
def test_hook_stops_on_an_illegal_position(tmp_path, line, message):
    status, output = hook(tmp_path, line + "\n")
    assert status != 0
    assert f"fixed cells: {message}" in output
