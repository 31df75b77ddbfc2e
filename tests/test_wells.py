from itertools import product

import klayout.db as db
import pytest

from stacking import KIT_CELLS, Case, case_at, copy_cell, lay_cases, offsets, place_kit, read_kit
from stilt import template
from stilt.build import build, write
from stilt.layers import layer_index
from stilt.rules import load_rules
from stilt.wells import WellError, check, main

CELLS = ("iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1")

# lower (or left) cell, upper (or right) cell, and how they meet
STACKS = (
    ("lsup_xc_x1", "lsup_xc_x1", "above"),
    ("lsdn_x1", "lsup_xc_x1", "above"),
    ("lsup_xc_x1", "lsdn_x1", "above"),
    ("iso_and_x1", "lsup_xc_x1", "above"),
    ("lsup_ccm_x1", "lsup_ccm_x1", "above"),
    ("lsdn_x1", "lsup_ccm_x1", "above"),
    ("lsup_ccm_x1", "lsdn_x1", "above"),
) + tuple((left, right, "beside") for left, right in product(CELLS, repeat=2)) + tuple(
    (cell, kit, "kit") for cell in CELLS for kit in KIT_CELLS)

KIT_ROWS = (("lower",), ("upper",), ("lower", "upper"))

SIZE = 3000


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def limit(rules):
    return rules["NW_b1"]


@pytest.fixture(scope="module")
def spacing(rules):
    return rules.nm("NW_b1")


@pytest.fixture(scope="module")
def kit():
    return read_kit()


@pytest.fixture(scope="module")
def layouts(rules, kit):
    return {**kit, **{name: build(name, rules)[0] for name in CELLS}}


# drawn wells

def new_layout(name="wells"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw_well(top, outline, net="VDD", tapped=True, metal="Metal1"):
    """An NWell with an n-tap in the middle of its bounding box, contacted up to a labelled Metal1 or Metal3 pad."""
    layout = top.layout()

    def insert(layer, shape):
        top.shapes(layer_index(layout, layer)).insert(shape)

    insert("NWell", outline)
    if not tapped:
        return
    centre = outline.bbox().center()
    insert("Activ", db.Box(centre.x - 200, centre.y - 200, centre.x + 200, centre.y + 200))
    insert("Cont", db.Box(centre.x - 80, centre.y - 80, centre.x + 80, centre.y + 80))
    pad = db.Box(centre.x - 300, centre.y - 300, centre.x + 300, centre.y + 300)
    insert("Metal1", pad)
    if metal == "Metal3":
        cut = db.Box(centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95)
        for layer, shape in (("Via1", cut), ("Metal2", pad), ("Via2", cut), ("Metal3", pad)):
            insert(layer, shape)
    if net is not None:
        insert(f"{metal}.text", db.Text(net, db.Trans(centre.x, centre.y)))


def draw_pmos(top, left, bottom):
    """A p-type transistor whose gate is 130 nm wide from LEFT and 400 nm high from BOTTOM."""
    layout = top.layout()
    for layer, box in (("Activ", db.Box(left - 500, bottom, left + 630, bottom + 400)),
                       ("pSD", db.Box(left - 700, bottom - 200, left + 830, bottom + 600)),
                       ("GatPoly", db.Box(left, bottom - 200, left + 130, bottom + 600))):
        top.shapes(layer_index(layout, layer)).insert(box)


def two_wells(tmp_path, gap, left="VDD", right="VDDH", name="wells", **right_options):
    layout, top = new_layout()
    draw_well(top, db.Box(0, 0, SIZE, SIZE), left)
    draw_well(top, db.Box(SIZE + gap, 0, 2 * SIZE + gap, SIZE), right, **right_options)
    path = tmp_path / f"{name}.gds"
    write(layout, path)
    return path


# spacing

def test_wells_at_nw_b1_pass(tmp_path, spacing, limit):
    result = check(two_wells(tmp_path, spacing), limit)
    assert [well.net for well in result.wells] == ["VDD", "VDDH"]
    assert result.violations == []
    assert result.closest.distance == pytest.approx(limit)


def test_wells_5nm_closer_fail(tmp_path, spacing, limit):
    result = check(two_wells(tmp_path, spacing - 5), limit)
    assert len(result.violations) == 1
    pair = result.violations[0]
    assert (pair.first.net, pair.second.net) == ("VDD", "VDDH")
    assert pair.distance == pytest.approx(limit - 0.005)
    assert (pair.first_point.x, pair.second_point.x) == pytest.approx((3.0, 3.0 + limit - 0.005))


def test_wells_on_one_net_pass(tmp_path, spacing, limit):
    assert check(two_wells(tmp_path, spacing - 5, "VDD", "VDD"), limit).violations == []


def test_wells_joined_by_metal_share_one_label(tmp_path, spacing, limit):
    layout, top = new_layout()
    draw_well(top, db.Box(0, 0, SIZE, SIZE), "VDD")
    draw_well(top, db.Box(SIZE + 1000, 0, 2 * SIZE + 1000, SIZE), None)
    draw_well(top, db.Box(0, SIZE + spacing - 5, 2 * SIZE + 1000, 2 * SIZE + spacing), "VDDH")
    strap = db.Box(SIZE // 2, SIZE // 2 - 100, 3 * SIZE // 2 + 1000, SIZE // 2 + 100)
    top.shapes(layer_index(layout, "Metal1")).insert(strap)
    path = tmp_path / "joined.gds"
    write(layout, path)
    result = check(path, limit)
    assert [well.net for well in result.wells] == ["VDD", "VDD", "VDDH"]
    assert [(pair.first.net, pair.second.net) for pair in result.violations] == [("VDD", "VDDH")] * 2


def test_supply_from_metal3_label(tmp_path, spacing, limit):
    path = two_wells(tmp_path, spacing - 5, "VDD", "VDDH", metal="Metal3")
    assert [pair.second.net for pair in check(path, limit).violations] == ["VDDH"]


@pytest.mark.parametrize("names", [("VDD", "VDDH"), ("VDDH", "VDD")])
@pytest.mark.parametrize("small_first", [False, True])
def test_nearest_pair_of_unequal_wells(tmp_path, limit, names, small_first):
    # a large well and a small one off its corner, so the nearest points are two corners
    layout, top = new_layout()
    big = db.Box(0, 0, 2 * SIZE, 2 * SIZE)
    small = db.Box(2 * SIZE + 1000, 2 * SIZE + 1200, 3 * SIZE + 1000, 3 * SIZE + 1200)
    boxes = (small, big) if small_first else (big, small)
    for box, net in zip(boxes, names):
        draw_well(top, box, net)
    path = tmp_path / "unequal.gds"
    write(layout, path)

    result = check(path, limit)
    assert len(result.violations) == 1
    pair = result.violations[0]
    assert pair.distance == pytest.approx((1.0 ** 2 + 1.2 ** 2) ** 0.5)
    points = {pair.first.net: pair.first_point, pair.second.net: pair.second_point}
    drawn = dict(zip(names, boxes))
    for net, point in points.items():
        expected = db.DPoint(6.0, 6.0) if drawn[net] == big else db.DPoint(7.0, 7.2)
        assert (point.x, point.y) == pytest.approx((expected.x, expected.y)), net


def tabbed_well(body_gap, tab_gap):
    """A VDDH well right of the central one, whose tab 1.5 um above that well's top reaches closer than its body."""
    body = db.Box(SIZE + body_gap, 0, 3 * SIZE + body_gap, 2 * SIZE)
    tab = db.Box(SIZE + tab_gap, SIZE + 1500, SIZE + body_gap, 2 * SIZE)
    (outline,) = (db.Region(body) + db.Region(tab)).merged().each()
    return outline


# each tab lies nearer the central well than its body does, so a pair's box gap is less than its
# distance. The left pair (box gap 1.9 um, distance 2.3 um) is measured first, then the right pair
# (box gap 2.0 um, distance 2.2 or 2.4 um).
@pytest.mark.parametrize("right_gap, closer", [(2200, "right"), (2400, "left")])
@pytest.mark.parametrize("mirrored", [False, True])
def test_closest_of_two_pairs(tmp_path, limit, capsys, right_gap, closer, mirrored):
    flip = db.Trans(db.Trans.M90, SIZE, 0) if mirrored else db.Trans()
    layout, top = new_layout()
    draw_well(top, db.Box(0, 0, SIZE, SIZE).transformed(flip), "VDD")
    draw_well(top, tabbed_well(right_gap, 2000).transformed(flip), "VDDH")
    draw_well(top, tabbed_well(2300, 1900).transformed(db.Trans(db.Trans.M90, SIZE, 0) * flip), "VDDH")
    path = tmp_path / "three.gds"
    write(layout, path)

    result = check(path, limit)
    distance = {"right": 2.2, "left": 2.3}[closer]
    edge = {"right": SIZE + right_gap, "left": -2300}[closer]
    assert result.violations == []
    assert [well.net for well in result.wells] == ["VDD", "VDDH", "VDDH"]
    assert (result.closest.first.net, result.closest.second.net) == ("VDD", "VDDH")
    assert result.closest.distance == pytest.approx(distance)
    assert result.closest.second_point.x == pytest.approx(flip.trans(db.Point(edge, 0)).x / 1000)

    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"{path}: wells, 3 NWell regions on VDD, VDDH, closest {distance:.3f} um", "wells: pass"]


def test_transistor_does_not_join_wells(tmp_path, spacing, limit):
    # an NMOS between the two taps' metal; joined through its channel, both wells would be one net
    path = two_wells(tmp_path, spacing - 5)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    left, right = SIZE // 2, SIZE + spacing - 5 + SIZE // 2
    y = -2000
    for layer, box in (("Activ", db.Box(left - 200, y - 200, right + 200, y + 200)),
                       ("GatPoly", db.Box(SIZE + 500, y - 400, SIZE + 630, y + 400)),
                       ("Cont", db.Box(left - 80, y - 80, left + 80, y + 80)),
                       ("Cont", db.Box(right - 80, y - 80, right + 80, y + 80)),
                       ("Metal1", db.Box(left - 300, y - 300, left + 300, SIZE // 2)),
                       ("Metal1", db.Box(right - 300, y - 300, right + 300, SIZE // 2))):
        top.shapes(layer_index(layout, layer)).insert(box)
    write(layout, path)
    assert [(pair.first.net, pair.second.net) for pair in check(path, limit).violations] == [("VDD", "VDDH")]


# wells the check cannot decide

def test_well_without_tap_fails(tmp_path, limit):
    with pytest.raises(WellError, match=r"NWell at \(4\.800, 0\.000\) um has no n-tap"):
        check(two_wells(tmp_path, 1800, tapped=False), limit)


def test_well_with_unlabelled_tap_fails(tmp_path, limit):
    with pytest.raises(WellError, match="carries no label"):
        check(two_wells(tmp_path, 1800, "VDD", None), limit)


def test_well_on_two_supplies_fails(tmp_path, limit):
    layout, top = new_layout()
    draw_well(top, db.Box(0, 0, 2 * SIZE, SIZE), "VDD")
    draw_well(top, db.Box(SIZE, 0, 2 * SIZE, SIZE), "VDDH")
    path = tmp_path / "short.gds"
    write(layout, path)
    with pytest.raises(WellError, match=r"on two labelled nets \(VDD, VDDH\)"):
        check(path, limit)


# wells of one supply, and none

def test_one_supply_has_nothing_to_space(tmp_path, spacing, limit, capsys):
    path = two_wells(tmp_path, spacing - 5, "VDD", "VDD")
    assert main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"{path}: wells, 2 NWell regions on VDD only, so no two supplies to space",
                       "wells: pass, 1 of 1 files have one supply and nothing to space"]


@pytest.mark.parametrize("shift", [0, 5])
def test_pmos_at_the_well_edge(tmp_path, limit, capsys, shift):
    # the gate's right edge on the well's right edge, or 5 nm past it
    layout, top = new_layout()
    draw_well(top, db.Box(0, 0, SIZE, SIZE), "VDD")
    draw_pmos(top, SIZE - 130 + shift, 2200)
    path = tmp_path / "pmos.gds"
    write(layout, path)

    result = check(path, limit)
    corners = [value for box in result.stray for value in (box.left, box.bottom, box.right, box.top)]
    assert corners == pytest.approx([3.0, 2.2, 3.005, 2.6] if shift else [])
    assert main([str(path)]) == bool(shift)
    printed = capsys.readouterr().out.splitlines()
    assert (f"{path}: p-type gate at (3.000, 2.200) um lies in no NWell" in printed) is bool(shift)


def test_pmos_without_nwell_fails(tmp_path, limit, capsys):
    # a layer map that writes NWell elsewhere leaves the PMOS of a cell without a well
    layout, top = new_layout()
    draw_pmos(top, 1000, 1000)
    draw_pmos(top, 3000, 1000)
    top.shapes(layer_index(layout, "Metal1")).insert(db.Box(0, 0, 4000, 300))
    path = tmp_path / "no_nwell.gds"
    write(layout, path)
    with pytest.raises(WellError, match=r"p-type gate at \(1\.000, 1\.000\) um and 1 more but no NWell in cell wells"):
        check(path, limit)

    assert main([str(path)]) == 1
    printed = capsys.readouterr()
    assert "but no NWell" in printed.err
    assert printed.out.splitlines() == ["wells: 1 of 1 files failed"]


def test_layout_without_nwell_fails(tmp_path, limit, capsys):
    layout, top = new_layout()
    top.shapes(layer_index(layout, "Metal1")).insert(db.Box(0, 0, 4000, 300))
    path = tmp_path / "metal1.gds"
    write(layout, path)
    with pytest.raises(WellError, match="no NWell in cell wells, so there is no well to check"):
        check(path, limit)
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == ["wells: 1 of 1 files failed"]


# inputs

def test_unreadable_rules_fail(tmp_path, spacing, monkeypatch, capsys):
    path = two_wells(tmp_path, spacing)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main([str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith(f"wells: {tmp_path / 'nokit'}/") and "not found" in printed.err


def test_missing_file_fails(tmp_path, limit):
    with pytest.raises(WellError, match="file not found"):
        check(tmp_path / "nothing.gds", limit)


def test_garbled_file_fails(tmp_path, limit):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    with pytest.raises(WellError, match="cannot read layout"):
        check(path, limit)


def test_missing_cell_fails(tmp_path, spacing, limit):
    path = two_wells(tmp_path, spacing)
    assert check(path, limit, "wells").cell == "wells"
    with pytest.raises(WellError, match="no cell other"):
        check(path, limit, "other")


def test_file_without_cell_fails(tmp_path, limit):
    path = tmp_path / "empty.gds"
    write(db.Layout(), path)
    with pytest.raises(WellError, match=r"\(top cells: none\)"):
        check(path, limit)


def test_two_top_cells_need_a_name(tmp_path, limit):
    layout, top = new_layout("first")
    layout.create_cell("second")
    draw_well(top, db.Box(0, 0, SIZE, SIZE))
    path = tmp_path / "two.gds"
    write(layout, path)
    with pytest.raises(WellError, match=r"needs exactly one top cell or --cell \(top cells: first, second\)"):
        check(path, limit)
    assert check(path, limit, "first").violations == []


def test_command_line(tmp_path, spacing, limit, capsys):
    good = two_wells(tmp_path, spacing)
    assert main([str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "wells: pass"

    bad = two_wells(tmp_path, spacing - 5, name="bad")
    assert main([str(good), str(bad), str(tmp_path / "nothing.gds")]) == 1
    printed = capsys.readouterr()
    assert f"are {limit - 0.005:.3f} um apart, under NW.b1" in printed.out
    assert "file not found" in printed.err
    assert printed.out.splitlines()[-1] == "wells: 2 of 3 files failed"


# built cells, alone and stacked

@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(tmp_path, layouts, limit, name):
    path = tmp_path / f"{name}.gds"
    write(layouts[name], path)
    result = check(path, limit)
    assert result.cell == name
    assert result.violations == [], "\n".join(map(str, result.violations))
    assert result.stray == []


def stacked(layouts, first, second, how, reach):
    turns = (False, True)
    if how == "beside":
        return [Case(first, second, how, mirrored, first_mirrored=turned) for turned in turns for mirrored in turns]
    if how == "kit":
        return [Case(first, second, how, mirrored, first_mirrored=turned, side=side, rows=rows)
                for turned in turns for mirrored in turns for side in ("left", "right") for rows in KIT_ROWS]
    steps = offsets(layouts[first].top_cell(), layouts[second].top_cell(), reach)
    return [Case(first, second, how, mirrored, offset) for mirrored in (False, True) for offset in steps]


@pytest.mark.parametrize("first, second, how", STACKS)
def test_stack_passes(tmp_path, layouts, spacing, limit, first, second, how):
    cases = stacked(layouts, first, second, how, spacing)
    layout, top, extents = lay_cases(cases, layouts)
    path = tmp_path / "stacked.gds"
    write(layout, path)
    result = check(path, limit)
    assert len(result.wells) >= len(cases)
    failed = [f"{case_at(extents, pair.first_point, layout.dbu).name}: {pair}" for pair in result.violations]
    failed += [f"{case_at(extents, box.p1, layout.dbu).name}: p-type gate outside NWell" for box in result.stray]
    assert failed == [], "\n".join(failed)


def test_stack_too_close_fails(tmp_path, layouts, rules, spacing, limit):
    # the upper row pulled down until lsdn_x1's band is 5 nm short of NW.b1 above lsup_xc_x1's island
    island_top = template.derive(rules).island_top
    drop = template.CELL_HEIGHT + template.BAND[0] - island_top - spacing + 5
    cases = [Case("lsup_xc_x1", "lsdn_x1", "above", drop=drop)]
    layout, top, extents = lay_cases(cases, layouts)
    path = tmp_path / "low.gds"
    write(layout, path)
    pairs = check(path, limit).violations
    assert [(pair.first.net, pair.second.net) for pair in pairs] == [("VDD", "VDDH")]
    assert pairs[0].distance == pytest.approx(limit - 0.005)
    assert pairs[0].second_point.y == pytest.approx(island_top / 1000)


# kit cells beside ours

# the kit's cells tap their well under the VDD rail and label VDD on Metal1.text (8/25), so the
# check finds their supply from their own tap and needs no rail of ours to give it
@pytest.mark.parametrize("name", KIT_CELLS)
@pytest.mark.parametrize("row", ["lower", "upper"])
def test_kit_cell_well_is_vdd(tmp_path, kit, limit, name, row):
    layout, top = new_layout()
    place_kit(top, copy_cell(layout, kit[name], name), 0, 0, row, False)
    path = tmp_path / f"{name}.gds"
    write(layout, path)
    assert [well.net for well in check(path, limit).wells] == ["VDD"]


@pytest.mark.parametrize("shift, found", [(0, 0), (5, 1)])
def test_island_near_kit_neighbour(tmp_path, rules, kit, limit, shift, found):
    # an island held island_side from the right edge, or 5 nm closer, with inv_1 MX abutted in the upper row
    edges = template.derive(rules)
    edge = 10 * template.SITE_WIDTH
    island_right = edge - edges.island_side + shift
    layout, top = new_layout()
    draw_well(top, db.Box(island_right - SIZE, edges.island_top - SIZE, island_right, edges.island_top), "VDDH")
    place_kit(top, copy_cell(layout, kit["sg13g2_inv_1"], "sg13g2_inv_1"), edge, 0, "upper", False)
    path = tmp_path / "island.gds"
    write(layout, path)

    result = check(path, limit)
    assert result.closest.distance == pytest.approx(limit - shift / 1000)
    assert (result.closest.first.net, result.closest.second.net) == ("VDD", "VDDH")
    assert result.closest.first_point.x == pytest.approx((edge - template.BAND_OVERHANG) / 1000)
    assert len(result.violations) == found
