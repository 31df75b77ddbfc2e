import klayout.db as db
import pytest

from stilt.build import grow_small_pieces
from stilt.rules import load_rules

WIDTH = 4800


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def strip(left, height, bottom=500):
    return db.Box(left, bottom, left + 160, bottom + height)


def grown_area(piece, extra):
    region = db.Region(piece)
    for _, box, _ in extra:
        region.insert(box)
    return region.merged().area()


@pytest.mark.parametrize("height, grows", [(560, True), (565, False)])
def test_strip_grows_only_under_m1_d(rules, height, grows):
    # 160 nm by 565 nm is 0.0904 um2, just over M1_d; 560 nm is just under
    piece = strip(2000, height)
    extra = grow_small_pieces(rules, {"a": [("Metal1", piece)]}, WIDTH)
    assert bool(extra) is grows
    if grows:
        assert grown_area(piece, extra) >= rules["M1_d"] * 1e6


def test_growth_keeps_the_spacing_to_other_nets(rules):
    piece = strip(2000, 260)
    neighbours = [("Metal1", strip(2000 + 160 + 180, 2000, 0)), ("Metal1", strip(2000 - 180 - 160, 2000, 0))]
    extra = grow_small_pieces(rules, {"a": [("Metal1", piece)], "b": neighbours}, WIDTH)
    for _, box, net in extra:
        assert net == "a"
        assert db.Region(box).separation_check(db.Region([b for _, b in neighbours]), rules.nm("M1_b")).is_empty()


def test_boxed_in_piece_is_left_for_the_area_check(rules):
    piece = strip(2000, 260)
    ring = db.Region(db.Box(1000, -1000, 3500, 2000)) - db.Region(piece.enlarged(180, 180))
    others = [("Metal1", polygon.bbox()) for polygon in ring.decompose_trapezoids_to_region().each()]
    assert grow_small_pieces(rules, {"a": [("Metal1", piece)], "b": others}, WIDTH) == []


def test_growth_keeps_half_the_spacing_from_the_side_edges(rules):
    # a short strip against the left edge may not grow past half of M1.b from it
    piece = strip(90, 260)
    extra = grow_small_pieces(rules, {"a": [("Metal1", piece)]}, WIDTH)
    assert extra
    assert all(box.left >= 90 for _, box, _ in extra)
