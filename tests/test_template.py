import pytest

from stilt import template
from stilt.fidelity import raised_value
from stilt.rules import RuleError, load_rules, sweep_lists

RULES = load_rules()
SWEPT = sweep_lists(RULES)["swept"]


def raised(tmp_path, key, value=None):
    value = raised_value(RULES.entry(key), RULES.grid_nm) if value is None else value
    margins = tmp_path / f"{key}.toml"
    margins.write_text(f"[margin]\n{key} = {value:g}\n")
    return load_rules(margins=margins)


@pytest.mark.parametrize("key", SWEPT)
def test_template_derives_with_each_swept_entry_raised(tmp_path, key):
    edges = template.derive(raised(tmp_path, key))
    assert edges.lv_n_top < edges.lv_contact < edges.lv_p_low
    assert edges.strap_y % template.STRAP_PITCH == 0
    assert edges.island_p_base < edges.hv_p_top


def test_kit_rows_and_strap_track():
    edges = template.derive(RULES)
    assert (edges.lv_n_top, edges.lv_p_low) == (template.KIT_N_TOP, template.KIT_P_LOW)
    assert edges.lv_contact == 1700
    assert edges.strap_y == 4620
    assert edges.hv_p_top - edges.island_p_base == 1350


@pytest.mark.parametrize("value, fits", [(0.24, True), (0.245, False)])
def test_lv_contact_room(tmp_path, value, fits):
    # the kit's rows leave 745 nm; each side needs half a contact (80 nm) and M1_b + 50 nm
    rules = raised(tmp_path, "M1_b", value)
    if fits:
        template.derive(rules)
    else:
        with pytest.raises(RuleError, match="M1_b.*between the lv rows"):
            template.derive(rules)


@pytest.mark.parametrize("value, overhang", [(0.24, 240), (0.245, 245), (0.265, 265)])
def test_band_overhang_meets_nw_e(tmp_path, value, overhang):
    rules = raised(tmp_path, "NW_e", value)
    edges = template.derive(rules)
    shapes = template.frame_shapes(rules, edges, 1920, (0, 1920))
    wells = [shape.box for shape in shapes if shape.layer == "NWell"]
    taps = [shape.box for shape in shapes if shape.layer == "Activ" and shape.box.left == 0
            and shape.box.bottom > 0 and shape.box.top < template.CELL_HEIGHT]
    assert len(wells) == 1 and taps
    assert (wells[0].left, wells[0].right) == (-overhang, 1920 + overhang)
    assert edges.island_side == rules.nm("NW_b1") + overhang
    assert edges.neighbour_n == rules.nm("NW_d1") + overhang
