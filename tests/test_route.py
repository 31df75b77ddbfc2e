import klayout.db as db
import pytest

from stilt.pcells.geometry import via_pad_half
from stilt.route import Grid, RouteError, route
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
    # Metal2 of another net right of the pad, its edge Mn_b plus a pad's half from the pad's centre line
    edge = 2000 + RULES.nm("Mn_b") + via_pad_half(RULES, "Metal2") - closer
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
