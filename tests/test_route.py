import klayout.db as db
import pytest

from stilt.route import Grid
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
