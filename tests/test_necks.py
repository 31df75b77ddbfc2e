import klayout.db as db
import pytest

from stilt.build import fill_necks
from stilt.rules import load_rules


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def jog(step_x, step_y):
    """A 160 nm wire ending on a 160 nm strip, offset so that two concave corners face each other."""
    wire = db.Box(2730, 4270 + step_y, 2890, 4800)
    strip = db.Box(2730 + step_x, 4270, 3200, 4430)
    return [("Metal1", wire), ("Metal1", strip)]


def width_errors(rules, shapes, extra):
    region = db.Region()
    for layer, item in shapes:
        region.insert(item)
    for layer, item, net in extra:
        region.insert(item)
    return region.merged().width_check(rules.nm("M1_a")).count()


def test_jog_from_the_router_is_squared_off(rules):
    shapes = jog(40, 80)
    assert width_errors(rules, shapes, []) > 0
    extra = fill_necks(rules, {"VDDH": shapes})
    assert [(layer, net) for layer, _, net in extra] == [("Metal1", "VDDH")]
    assert extra[0][1].bbox() == db.Box(2730, 4270, 2770, 4350)
    assert width_errors(rules, shapes, extra) == 0


@pytest.mark.parametrize("step_x, step_y", [(0, 0), (0, 80), (160, 0)])
def test_straight_joins_get_nothing(rules, step_x, step_y):
    assert fill_necks(rules, {"n1": jog(step_x, step_y)}) == []


def test_neck_just_under_the_width_is_filled(rules):
    # corners 105 and 115 nm apart: 155 nm, 5 nm under M1.a
    shapes = [("Metal1", db.Box(0, 115, 160, 1000)), ("Metal1", db.Box(55, 0, 1000, 230))]
    assert width_errors(rules, shapes, []) > 0
    extra = fill_necks(rules, {"a": shapes})
    assert extra and width_errors(rules, shapes, extra) == 0


def test_neck_at_the_width_is_left_alone(rules):
    # corners 96 and 128 nm apart: exactly 160 nm
    shapes = [("Metal1", db.Box(0, 128, 160, 1000)), ("Metal1", db.Box(64, 0, 1000, 256))]
    assert width_errors(rules, shapes, []) == 0
    assert fill_necks(rules, {"a": shapes}) == []


def test_other_nets_are_not_joined(rules):
    extra = fill_necks(rules, {"a": jog(40, 80)[:1], "b": jog(40, 80)[1:]})
    assert extra == []


def test_fill_keeps_clear_of_other_nets(rules):
    # the smaller corner box would come 163 nm from net b, under M1.b; the other corner is used
    shapes = jog(40, 80)
    other = [("Metal1", db.Box(2400, 3900, 2615, 4155))]
    extra = fill_necks(rules, {"a": shapes, "b": other})
    assert [box.bbox() for _, box, _ in extra] == [db.Box(2890, 4430, 3050, 4590)]
    assert width_errors(rules, shapes, extra) == 0


def test_no_legal_fill_leaves_the_neck(rules):
    shapes = jog(40, 80)
    other = [("Metal1", db.Box(2400, 3900, 2615, 4155)), ("Metal1", db.Box(3150, 4700, 3400, 4900))]
    assert fill_necks(rules, {"a": shapes, "b": other}) == []
