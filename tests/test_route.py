import klayout.db as db
import pytest

from stilt.pcells.geometry import via_pad_half
from stilt.route import (Crossing, Grid, RoomError, RouteError, access_footprint, access_nodes, route,
                         route_once, stack_footprint)
from stilt.rules import load_rules

RULES = load_rules()


def grid_with_cut(xs):
    grid = Grid(4000, 4000, RULES, xs, [2000])
    half = RULES.nm("V1_a") // 2
    grid.block_cut(db.Box(1000 - half, 2000 - half, 1000 + half, 2000 + half))
    return grid


@pytest.mark.parametrize("gap, free", [(-5, False), (0, True)])
def test_via_keeps_v1_b_from_a_cut_of_its_own_net(gap, free):
    # centres V1_a + V1_b apart leave exactly V1_b between the cuts
    reach = RULES.nm("V1_a") + RULES.nm("V1_b")
    grid = grid_with_cut([1000, 1000 + reach + gap])
    assert grid.via_ok(1, 0, "A") is free
    assert grid.via_ok(0, 0, "A")


# a free Via1 position on each pin
PAD = db.Box(1850, 1850, 2150, 2150)
BESIDE = {"B": [[("Metal1", db.Box(400, 1900, 700, 2100))], [("Metal1", db.Box(3300, 1900, 3600, 2100))]]}


def route_past_pin(pins, extra=()):
    nets = dict(BESIDE, A=[[("Metal1", PAD)]])
    obstacles = [("Metal1", box, net) for net, groups in nets.items() for group in groups for _, box in group]
    return route(RULES, 4000, 4000, obstacles + list(extra), nets, pins=pins)


def metal2_of(shapes):
    return db.Region([shape.box for shape in shapes if shape.layer == "Metal2"])


def reserved_pad():
    half = via_pad_half(RULES, "Metal2")
    return db.Region(db.Box(2000 - half, 2000 - half, 2000 + half, 2000 + half))


def test_other_net_crosses_pin_without_reservation():
    assert not (metal2_of(route_past_pin(pins=[])) & reserved_pad()).is_empty()


def test_other_net_keeps_spacing_from_reserved_position():
    shapes = route_past_pin(pins=["A"])
    assert shapes
    metal = metal2_of(shapes)
    assert (metal & reserved_pad()).is_empty()
    assert metal.separation_check(reserved_pad(), RULES.nm("Mn_b")).is_empty()


@pytest.mark.parametrize("closer, fails", [(0, False), (5, True)])
def test_pin_without_free_position(closer, fails):
    # Metal2 of another net on both sides, its edge Mn_b plus half the block router's Via1 pad (Mn.a
    # wide) from the pin's centre line
    edge = 2000 + RULES.nm("Mn_b") + RULES.nm("Mn_a") // 2 - closer
    wall = [("Metal2", db.Box(edge, 1000, edge + 200, 3000), "C"),
            ("Metal2", db.Box(2000 - (edge - 2000) - 200, 1000, 2000 - (edge - 2000), 3000), "C")]
    nets = {"A": [[("Metal1", db.Box(1920, 1850, 2080, 2150))]]}
    obstacles = [("Metal1", db.Box(1920, 1850, 2080, 2150), "A")] + wall
    if fails:
        with pytest.raises(RouteError, match="pin A: no Via1 position"):
            route(RULES, 4000, 4000, obstacles, nets, pins=["A"])
    else:
        assert route(RULES, 4000, 4000, obstacles, nets, pins=["A"]) == []


def test_pin_with_access_keeps_the_plain_routing():
    plain = route_past_pin(pins=[])
    assert [(shape.layer, shape.box) for shape in route_past_pin(pins=["B"])] == \
        [(shape.layer, shape.box) for shape in plain]


def test_block_router_via_footprint():
    cut, metal2, metal1 = access_footprint(RULES, 0, 0)
    assert metal2.width() == RULES.nm("Mn_a")
    assert metal2.height() == RULES.nm("V1_a") + 2 * RULES.nm("Mn_c1")
    assert cut.width() == RULES.nm("V1_a")
    assert sorted((pad.width(), pad.height()) for pad in metal1) == sorted(
        [(RULES.nm("V1_a") + 2 * RULES.nm("V1_c1"), RULES.nm("V1_a") + 2 * RULES.nm("V1_c"))] * 1 +
        [(RULES.nm("V1_a") + 2 * RULES.nm("V1_c"), RULES.nm("V1_a") + 2 * RULES.nm("V1_c1"))])


# rail bands and GatPoly crossings of a rail at y = 3780

BAND = (3350, 4210)
CROSS = Crossing(3250, 4310)
RAIL = [("Metal1", db.Box(0, 3560, 3200, 4000), "VDD")]
SPLIT = {"A": [[("Metal1", db.Box(900, 1000, 1300, 1400))], [("Metal1", db.Box(900, 6200, 1300, 6600))]]}


def route_split(crossing=CROSS, extra=(), width=2400):
    obstacles = [("Metal1", box, net) for net, groups in SPLIT.items() for group in groups for _, box in group]
    return route(RULES, width, 7560, obstacles + RAIL + list(extra), SPLIT, bands=[BAND], crossing=crossing)


def test_band_holds_no_metal2_and_the_net_crosses_in_poly():
    shapes = route_split()
    metal2 = metal2_of(shapes)
    assert (metal2 & db.Region(db.Box(0, BAND[0], 2400, BAND[1]))).is_empty()
    poly = db.Region([shape.box for shape in shapes if shape.layer == "GatPoly"])
    assert poly.bbox().bottom < BAND[0] and poly.bbox().top > BAND[1]
    assert len([shape for shape in shapes if shape.layer == "Cont"]) == 2


@pytest.mark.parametrize("inside, free", [(-5, True), (0, True), (5, False)])
def test_band_edge_may_be_touched(inside, free):
    # a Metal2 wire and a via pad whose edges meet the band's lower edge, or lie just inside it
    wire = RULES.nm("Mn_a") // 2
    pad = via_pad_half(RULES, "Metal2")
    grid = Grid(2400, 7560, RULES, [1200], [BAND[0] - wire + inside, BAND[0] - pad + inside], bands=(BAND,))
    assert grid.wire_ok("Metal2", 0, 0, "A") is free
    assert grid.via_ok(0, 1, "A") is free


def test_no_crossing_line_stops_the_net():
    with pytest.raises(RoomError, match="net A: no path"):
        route_split(crossing=None)


@pytest.mark.parametrize("layer, entry", [("Activ", "Gat_d"), ("GatPoly", "Gat_b")])
@pytest.mark.parametrize("closer, crosses", [(0, True), (5, False)])
def test_crossing_keeps_its_spacing(layer, entry, closer, crosses):
    # diffusion or poly over the whole height leaves one lane whose heads just keep the spacing
    half = RULES.nm("Gat_a") // 2
    head = RULES.nm("Cnt_a") // 2 + RULES.nm("Cnt_d")
    x = 1200
    reach = RULES.nm(entry) - closer
    walls = [(layer, db.Box(0, 2000, x - head - reach, 5600), None),
             (layer, db.Box(x + head + reach, 2000, 2400, 5600), None)]
    nets = {"A": [[("Metal1", db.Box(x - 200, 1000, x + 200, 1400))], [("Metal1", db.Box(x - 200, 6200, x + 200, 6600))]]}
    obstacles = [("Metal1", box, "A") for groups in nets.values() for group in groups for _, box in group] + RAIL
    if crosses:
        shapes = route(RULES, 2400, 7560, obstacles + walls, nets, bands=[BAND], crossing=CROSS)
        strip = [shape.box for shape in shapes if shape.layer == "GatPoly" and shape.box.width() == 2 * half]
        assert strip and strip[0].center().x == x
    else:
        with pytest.raises(RoomError):
            route(RULES, 2400, 7560, obstacles + walls, nets, bands=[BAND], crossing=CROSS)


def test_failing_net_is_routed_first_on_the_next_try():
    # B's direct lane is A's only lane; routed first, A takes it and B goes round
    nets = {"A": SPLIT["A"], "B": [[("Metal1", db.Box(1700, 1000, 2100, 1400))],
                                   [("Metal1", db.Box(1700, 6200, 2100, 6600))]]}
    obstacles = [("Metal1", box, net) for net, groups in nets.items() for group in groups for _, box in group] + RAIL
    shapes = route(RULES, 3200, 7560, obstacles, nets, order=["B", "A"], bands=[BAND], crossing=CROSS)
    assert len([shape for shape in shapes if shape.layer == "Cont"]) == 4


def test_block_router_via2_footprint():
    cut, metal3 = stack_footprint(RULES, 0, 0)
    assert cut.width() == RULES.nm("Vn_a")
    assert (metal3.width(), metal3.height()) == (RULES.nm("Vn_a") + 2 * RULES.nm("Mn_c1"), RULES.nm("Mn_a"))


@pytest.mark.parametrize("closer, stacked", [(0, True), (5, False)])
def test_pin_position_with_room_for_a_via2(closer, stacked):
    # a strap of another net on Metal3 above the pin leaves its Via2 pad Mn.b or 5 nm less
    y = 2000
    pin = db.Box(1900, y - 80, 2100, y + 80)
    strap_bottom = y + RULES.nm("Mn_a") // 2 + RULES.nm("Mn_b") - closer
    obstacles = [("Metal1", pin, "A"), ("Metal3", db.Box(0, strap_bottom, 4000, strap_bottom + 440), "VDDH")]
    grid, _ = route_once(RULES, 4000, 4000, obstacles, {"A": [[("Metal1", pin)]]}, None, [])
    assert bool(access_nodes(grid, "A", [[("Metal1", pin)]], stacked=True)) is stacked
    assert access_nodes(grid, "A", [[("Metal1", pin)]])


@pytest.mark.parametrize("closer, crosses", [(0, True), (5, False)])
def test_crossing_keeps_cnt_f_from_contacts(tmp_path, closer, crosses):
    # Cnt_f raised past Cnt_b less Cnt_d, so that the contacts' own spacing does not decide
    margins = tmp_path / "margins.toml"
    margins.write_text("[margin]\nCnt_f = 0.2\n")
    rules = load_rules(margins=margins)
    head = rules.nm("Cnt_a") // 2 + rules.nm("Cnt_d")
    x = 1200
    reach = rules.nm("Cnt_f") - closer
    walls = [("Cont", db.Box(0, 2000, x - head - reach, 5600), None),
             ("Cont", db.Box(x + head + reach, 2000, 2400, 5600), None)]
    nets = {"A": [[("Metal1", db.Box(x - 200, 1000, x + 200, 1400))], [("Metal1", db.Box(x - 200, 6200, x + 200, 6600))]]}
    obstacles = [("Metal1", box, "A") for groups in nets.values() for group in groups for _, box in group] + RAIL
    if crosses:
        assert route(rules, 2400, 7560, obstacles + walls, nets, bands=[BAND], crossing=CROSS)
    else:
        with pytest.raises(RoomError):
            route(rules, 2400, 7560, obstacles + walls, nets, bands=[BAND], crossing=CROSS)
