import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from stilt import fidelity
from stilt.fidelity import SweepError, Variant, judged, raised_value, verdict, width_in_sites
from stilt.rules import SETS, USED, Rule, load_rules, sweep_lists


def rule(value, kind="length"):
    return Rule("X", value, value, kind, "minimum", "", None)


@pytest.mark.parametrize("value, raised", [
    (0.18, 0.2),      # 18 nm, up to 20
    (0.07, 0.08),     # 7 nm, at least 10
    (0.1, 0.11),      # exactly 10 nm
    (0.105, 0.12),    # 10.5 nm, up to 15
    (0.62, 0.685),
    (1.8, 1.98),
])
def test_raised_length(value, raised):
    assert raised_value(rule(value), 5) == pytest.approx(raised, abs=1e-9)


@pytest.mark.parametrize("value, raised", [
    (0.09, 0.099),
    (0.144, 0.1584),
    (0.000025, 0.00005),   # one grid square rises by one
])
def test_raised_area(value, raised):
    assert raised_value(rule(value, "area"), 5) == pytest.approx(raised, abs=1e-12)


def base(**sites):
    return Variant("base", sites=sites, results={c: {"drc": "pass", "lvs": "pass", "lef": "pass"}
                                                 for c in sites})


@pytest.mark.parametrize("sites, expected", [
    ({"a": 4, "b": 20}, "equal"),
    ({"a": 4, "b": 21}, "wider"),
    ({"a": 5, "b": 20}, "wider"),
    ({"a": 5, "b": 19}, "narrower"),
    ({"a": 3, "b": 21}, "narrower"),
])
def test_verdict_widths(sites, expected):
    variant = base(**sites)
    variant.entry = "X"
    assert verdict(variant, base(a=4, b=20)) == expected


def test_verdict_failing_check_and_stop():
    variant = base(a=5, b=21)
    variant.results["b"]["lvs"] = "fail"
    assert verdict(variant, base(a=4, b=20)) == "fails"
    assert verdict(Variant("X", stop="stilt: a: m.toml: X cannot be honoured"), base(a=4)) == "stopped"


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {check: {"items": items.get(check, [])}
                                           for check in ("drc", "lvs", "lef")}}))
    return path


def test_judged_takes_every_item_of_a_cell(tmp_path):
    items = {"drc": [{"name": "a", "status": "pass"}, {"name": "ab", "status": "fail"}],
             "lvs": [{"name": "a", "status": "pass"}, {"name": "a/port_order", "status": "fail"}],
             "lef": [{"name": "a:size", "status": "pass"}]}
    assert judged(report(tmp_path, items), ["a"]) == {"a": {"drc": "pass", "lvs": "fail", "lef": "pass"}}


def test_judged_cell_without_items_fails(tmp_path):
    items = {"drc": [{"name": "a", "status": "pass"}], "lvs": [{"name": "a", "status": "pass"}]}
    with pytest.raises(SweepError, match="lef has no item for a"):
        judged(report(tmp_path, items), ["a"])


def test_judged_missing_or_garbled_report(tmp_path):
    with pytest.raises(SweepError, match="no readable signoff report"):
        judged(tmp_path / "none.json", ["a"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"drc"')
    with pytest.raises(SweepError, match="no readable signoff report"):
        judged(garbled, ["a"])
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"checks": {"drc": {"items": []}}}))
    with pytest.raises(SweepError, match="no lvs check|drc has no item"):
        judged(partial, ["a"])


def boundary_gds(tmp_path, width):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("c")
    if width:
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, 7560))
    path = tmp_path / f"c{width}.gds"
    layout.write(str(path))
    return path


def test_width_from_the_boundary(tmp_path):
    assert width_in_sites(boundary_gds(tmp_path, 1920)) == 4
    with pytest.raises(SweepError, match="not a whole number of sites"):
        width_in_sites(boundary_gds(tmp_path, 1925))
    with pytest.raises(SweepError, match="no prBoundary"):
        width_in_sites(boundary_gds(tmp_path, 0))


def test_doc_without_markers_fails(tmp_path):
    doc = tmp_path / "rules.rst"
    doc.write_text("Rules\n=====\n")
    with pytest.raises(SweepError, match="no '.. sweep table begin'"):
        fidelity.write_doc(doc, ["x"])


def test_ci_six_are_swept_and_one_per_group():
    swept = sweep_lists(load_rules())["swept"]
    assert all(entry in swept for entry in fidelity.CI_SIX)
    assert [entry.split("_")[0] for entry in fidelity.CI_SIX] == ["NW", "TGO", "Act", "Gat", "Cnt", "M1"]


def test_rule_table_lists_exactly_what_the_generator_reads():
    # every entry key quoted in the generator's sources, against the reference table's rows
    sources = [path for path in Path(fidelity.ROOT, "stilt").rglob("*.py")
               if path.name not in ("rules.py", "fidelity.py")]
    quoted = set()
    for path in sources:
        quoted |= set(re.findall(r"""["']([A-Za-z][A-Za-z0-9]*_[a-z0-9]+)["']""", path.read_text()))
    read = quoted & set(USED)
    assert read == set(SETS) - {"LU_a", "LU_b"}
