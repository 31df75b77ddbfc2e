import klayout.db as db
import pytest

from stilt import build as build_module
from stilt import template
from stilt.build import BuildError, MAX_WIDENINGS, build, open_ntap
from stilt.layers import layer_index
from stilt.pcells.geometry import Shape, tap_strip
from stilt.route import RoomError, RouteError
from stilt.rules import load_rules


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layer_index(layout, layer))).merged()


@pytest.mark.parametrize("cell", ["iso_and_x1", "lsup_xc_x1", "lsup_ccm_x1"])
def test_nets_cross_the_vdd_rail_in_poly(rules, cell):
    layout, placement = build(cell, rules)
    rail = db.Region(db.Box(0, template.ROW_HEIGHT - 1, placement.width, template.ROW_HEIGHT + 1))
    crossings = region(layout, "GatPoly").interacting(rail)
    assert crossings.count() > 0

    # the n-tap strip, where there is one, keeps Gat.d from each crossing and its contacts
    ntap = region(layout, "Activ").interacting(rail)
    assert ntap.separation_check(crossings, rules.nm("Gat_d")).is_empty()
    if not ntap.is_empty():
        assert not region(layout, "Cont").interacting(ntap).is_empty()


def strip_at(x, rules):
    half = rules.nm("Gat_a") // 2
    return Shape("GatPoly", db.Box(x - half, 3000, x + half, 4500))


def ntap(rules, width):
    return tap_strip(rules, 0, width, template.ROW_HEIGHT, template.SITE_WIDTH, False)


def test_open_ntap_keeps_gat_d_and_moves_contacts(rules):
    shapes = open_ntap(rules, ntap(rules, 1920), [strip_at(960, rules)], "case")
    activ = db.Region([s.box for s in shapes if s.layer == "Activ"])
    gap = rules.nm("Gat_d") + rules.nm("Gat_a") // 2
    assert [p.bbox() for p in activ.each()] == [db.Box(0, 3630, 960 - gap, 3930),
                                                  db.Box(960 + gap + (rules.nm("Gat_a") % 2), 3630, 1920, 3930)]
    cuts = [s.box for s in shapes if s.layer == "Cont"]
    assert cuts and all(activ.interacting(db.Region(cut)).count() == 1 for cut in cuts)
    assert all((db.Region(cut).sized(rules.nm("Cnt_c")) - activ).is_empty() for cut in cuts)


@pytest.mark.parametrize("offset, pieces", [(0, 1), (5, 2)])
def test_open_ntap_drops_a_piece_under_act_d(rules, offset, pieces):
    # the strip's left piece meets Act.d (and Act.a) when the strip sits 5 nm further right
    height = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
    least = max(rules.nm("Act_a"), -(-round(rules["Act_d"] * 1e6) // height))
    least += (-least) % 5
    left = least + rules.nm("Gat_d") + rules.nm("Gat_a") // 2 - 5 + offset
    shapes = open_ntap(rules, ntap(rules, 1920), [strip_at(left, rules)], "case")
    assert len([s for s in shapes if s.layer == "Activ"]) == pieces


def test_open_ntap_without_a_contact_stops(rules):
    strips = [strip_at(x, rules) for x in (150, 500)]
    with pytest.raises(BuildError, match="case: the rail crossings leave the n-tap strip"):
        open_ntap(rules, ntap(rules, 700), strips, "case")


def test_widening_is_bounded_and_named(rules, monkeypatch):
    rooms = []
    real_place = build_module.place

    def place(*arguments):
        rooms.append(dict(arguments[4]))
        return real_place(*arguments)

    def wire(*arguments):
        raise RoomError("net nx: no path between its terminal groups", 0, "nx")

    monkeypatch.setattr(build_module, "place", place)
    monkeypatch.setattr(build_module, "wire", wire)
    with pytest.raises(RouteError, match=f"net nx: no path .* \\(after {MAX_WIDENINGS} sites of room\\)"):
        build("iso_and_x1", rules)
    assert rooms == [{}] + [{0: k * template.SITE_WIDTH} for k in range(1, MAX_WIDENINGS + 1)]


def test_widening_goes_to_the_blocked_column(rules, monkeypatch):
    rooms = []
    real_place = build_module.place
    real_wire = build_module.wire

    def place(*arguments):
        rooms.append(dict(arguments[4]))
        return real_place(*arguments)

    def wire(rules, placement, *rest):
        if not rooms[-1]:
            raise RoomError("pin X: no Via1 position", placement.spans[1][0] + 100, None)
        return real_wire(rules, placement, *rest)

    monkeypatch.setattr(build_module, "place", place)
    monkeypatch.setattr(build_module, "wire", wire)
    _, placement = build("lsup_xc_x1", rules)
    assert rooms == [{}, {1: template.SITE_WIDTH}]
    assert placement.width == 21 * template.SITE_WIDTH


def test_order_of_names_is_tried_before_room(rules, monkeypatch):
    orders = []
    real_route = build_module.route

    def route(*arguments, **options):
        orders.append(list(arguments[5]))
        if len(orders) == 1:
            raise RoomError("net qb: no path between its terminal groups", 0, "qb")
        return real_route(*arguments, **options)

    monkeypatch.setattr(build_module, "route", route)
    _, placement = build("lsup_xc_x1", rules)
    assert orders == [["VDD", "VDDH", "VSS", "ab", "q", "qb", "A", "X"],
                      ["A", "VDD", "VDDH", "VSS", "X", "ab", "q", "qb"]]
    assert placement.width == 20 * template.SITE_WIDTH
