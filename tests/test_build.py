import shutil
from pathlib import Path

import klayout.db as db
import pytest

from stilt import template
from stilt.build import ROOT, build, write
from stilt.layers import layer_index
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
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 4)))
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


# hv_in column

def lsdn_case(rules, cdl, hint="cells/lsdn_x1.toml"):
    hint_path = ROOT / hint if hint.startswith("cells/") else CASES / hint
    return place(rules, read_cdl(CASES / cdl if not cdl.startswith("cells/") else ROOT / cdl),
                 read_hint(hint_path), hint_path)


def boxes(layout, layer):
    region = db.Region(layout.top_cell().begin_shapes_rec(layer_index(layout, layer)))
    return [polygon.bbox() for polygon in region.merged().each()]


def test_hv_in_column_width_and_edges(rules):
    edges = template.derive(rules)
    layout, placement = build("lsdn_x1", rules)
    width = placement.width
    assert width == 13 * template.SITE_WIDTH

    oxide = boxes(layout, "ThickGateOx")
    wells = boxes(layout, "NWell")
    assert len(oxide) == 1 and len(wells) == 1
    oxide, band = oxide[0], wells[0]
    assert (oxide.bottom, oxide.top) == (edges.oxide_inset, template.CELL_HEIGHT - edges.oxide_inset)
    assert oxide.right == width - edges.oxide_inset
    assert (band.left, band.bottom, band.top) == (-template.BAND_OVERHANG, *template.BAND)

    activ = boxes(layout, "Activ")
    thick = [box for box in activ if oxide.contains(box.p1) and oxide.contains(box.p2)]
    thin = [box for box in activ if not box.overlaps(oxide)]
    assert len(thick) + len(thin) == len(activ)
    hv_p = [box for box in thick if box.overlaps(band)]
    hv_n = [box for box in thick if not box.overlaps(band)]
    assert len(hv_p) == 1 and len(hv_n) == 1
    hv_p, hv_n = hv_p[0], hv_n[0]

    # oxide keeps TGO.b from the LV column's diffusion and n-tap, and TGO.a over its own
    assert oxide.left == max(box.right for box in thin if box.width() < width) + rules.nm("TGO_b")
    assert hv_p.left - oxide.left == rules.nm("TGO_a")
    ntap = [box for box in thin if box.bottom < template.ROW_HEIGHT < box.top]
    assert len(ntap) == 1 and oxide.left - ntap[0].right >= rules.nm("TGO_b")

    # hv PMOS in its band slot, hv NMOS beside the band and clear of a neighbour's band
    assert hv_p.top == edges.hv_in_p_top and hv_p.bottom >= edges.hv_in_p_low
    assert band.right - hv_p.right == rules.nm("NW_c1")
    assert hv_n.left - band.right == rules.nm("NW_d1")
    assert hv_n.bottom == edges.hv_n_base
    need = hv_n.right + rules.nm("NW_d1") + template.BAND_OVERHANG
    assert width == -(-need // template.SITE_WIDTH) * template.SITE_WIDTH


def test_hv_in_slot_edges(rules):
    edges = template.derive(rules)
    assert edges.hv_in_p_low == template.BAND[0] + rules.nm("NW_c1")
    assert edges.hv_in_p_top == edges.band_psd[1] - rules.nm("pSD_i1")
    assert edges.hv_in_p_top - edges.hv_in_p_low == 830


def test_hv_in_fingers_at_their_slots_fit(rules):
    lsdn_case(rules, "lsdn_p_at_slot.cdl")
    lsdn_case(rules, "lsdn_n_at_slot.cdl")


@pytest.mark.parametrize("cdl, words", [
    ("lsdn_p_past_slot.cdl", r"lsdn_x1.toml: MP0 finger of 835 nm exceeds the 830 nm of slot p"),
    ("lsdn_n_past_slot.cdl", r"lsdn_x1.toml: MN0 is too wide for the hv NMOS row"),
    ("lsdn_p_bulk_vddh.cdl", r"lsdn_p_bulk_vddh.cdl:6: MP0 has its bulk on VDDH, .* hv_in column sits on VDD"),
    ("lsdn_n_bulk_vdd.cdl", r"lsdn_n_bulk_vdd.cdl:5: MN0 has its bulk on VDD, .* hv_in column sits on VSS"),
    ("lsdn_narrow.cdl", r"MN1 cannot be drawn"),
])
def test_bad_hv_in_device_stops(rules, cdl, words):
    with pytest.raises(PlaceError, match=words):
        lsdn_case(rules, cdl)


@pytest.mark.parametrize("hint, words", [
    ("hv_in_unknown_slot.toml", r"hv_in_unknown_slot.toml: column 2 \(hv_in\) has no slot upper_p"),
    ("hv_in_wrong_slot.toml", r"hv_in_wrong_slot.toml: MP0 \(sg13_hv_pmos\) does not belong in slot n"),
    ("hv_in_lv_device.toml", r"hv_in_lv_device.toml: MN0 \(sg13_hv_nmos\) does not belong in slot lower_n"),
    ("hv_in_alone.toml", r"hv_in_alone.toml: columns \['hv_in'\]: the template places"),
])
def test_bad_hv_in_hint_stops(rules, hint, words):
    with pytest.raises(PlaceError, match=words):
        lsdn_case(rules, "cells/lsdn_x1.cdl", hint)



# oxide inset

BUILT = tuple(sorted(path.stem for path in (ROOT / "cells").glob("*.cdl")))


@pytest.fixture(scope="module")
def oxide_inset(rules):
    half = -(-rules.nm("TGO_e") // 2)
    return -(-half // 5) * 5


def oxide_faults(layout, inset):
    """ThickGateOx within inset of an edge of the boundary, or past it; a side edge may be reached."""
    top = layout.top_cell()
    frame = db.Region(top.begin_shapes_rec(layer_index(layout, "prBoundary"))).bbox()
    if frame.empty():
        raise ValueError(f"{top.name} has no prBoundary")
    oxide = db.Region(top.begin_shapes_rec(layer_index(layout, "ThickGateOx"))).merged()
    faults = [f"{top.name}: ThickGateOx {polygon.bbox()} lies outside the boundary"
              for polygon in (oxide - db.Region(frame)).each()]

    # oxide that reaches a side edge fills the whole strip there, so a mirrored neighbour's meets it
    strips = {
        "bottom": db.Box(frame.left, frame.bottom, frame.right, frame.bottom + inset),
        "top": db.Box(frame.left, frame.top - inset, frame.right, frame.top),
        "left": db.Box(frame.left, frame.bottom, frame.left + inset, frame.top),
        "right": db.Box(frame.right - inset, frame.bottom, frame.right, frame.top),
    }
    for edge, strip in strips.items():
        for polygon in (oxide & db.Region(strip)).each():
            box = polygon.bbox()
            if edge in ("left", "right") and polygon.is_box() and box.width() == strip.width():
                continue
            faults.append(f"{top.name}: ThickGateOx {box} comes within {inset} nm of the {edge} edge")
    return faults


def test_every_cell_has_its_oxide_checked(oxide_inset):
    assert {"iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1"} <= set(BUILT)
    assert oxide_inset == 430


@pytest.mark.parametrize("name", BUILT)
def test_oxide_keeps_its_inset(rules, oxide_inset, name):
    layout = build(name, rules)[0]
    if name.startswith("ls"):
        assert boxes(layout, "ThickGateOx"), f"{name} has no ThickGateOx"
    assert oxide_faults(layout, oxide_inset) == []


def oxide_frame(oxide, boundary=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("frame")
    if boundary:
        top.shapes(layer_index(layout, "prBoundary")).insert(db.Box(0, 0, 4800, template.CELL_HEIGHT))
    for box in oxide:
        top.shapes(layer_index(layout, "ThickGateOx")).insert(box)
    return layout


@pytest.mark.parametrize("edge, gap, fault", [
    ("top", lambda inset: inset, None),
    ("top", lambda inset: inset - 5, "top edge"),
    ("bottom", lambda inset: inset - 5, "bottom edge"),
    ("left", lambda inset: inset - 5, "left edge"),
    ("right", lambda inset: inset - 5, "right edge"),
    ("top", lambda inset: 0, "top edge"),
    ("left", lambda inset: 0, None),
    ("right", lambda inset: 0, None),
    ("left", lambda inset: -5, "outside"),
], ids=["top at inset", "top 5 nm in", "bottom 5 nm in", "left 5 nm in", "right 5 nm in",
        "top reached", "left reached", "right reached", "past left"])
def test_oxide_near_an_edge(oxide_inset, edge, gap, fault):
    gaps = dict.fromkeys(("left", "bottom", "right", "top"), oxide_inset)
    gaps[edge] = gap(oxide_inset)
    box = db.Box(gaps["left"], gaps["bottom"], 4800 - gaps["right"], template.CELL_HEIGHT - gaps["top"])
    faults = oxide_faults(oxide_frame([box]), oxide_inset)
    assert [fault in found for found in faults] == ([] if fault is None else [True])


@pytest.mark.parametrize("short, found", [(0, 0), (5, 1)])
def test_oxide_reaching_a_side_edge_in_part(oxide_inset, short, found):
    # a tab reaches the left edge while the rest of that side keeps the inset, or stands 5 nm short of it
    body = db.Box(oxide_inset - short, oxide_inset, 4800 - oxide_inset, template.CELL_HEIGHT - oxide_inset)
    tab = db.Box(0, oxide_inset, oxide_inset, 3000)
    faults = oxide_faults(oxide_frame([body, tab]), oxide_inset)
    assert ["left edge" in fault for fault in faults] == [True] * found


def test_oxide_without_boundary_fails(oxide_inset):
    with pytest.raises(ValueError, match="frame has no prBoundary"):
        oxide_faults(oxide_frame([db.Box(500, 500, 1000, 1000)], boundary=False), oxide_inset)
