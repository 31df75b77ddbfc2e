import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from stilt import fidelity
from stilt.fidelity import (CHECKS, RaisedDeck, SweepError, Variant, judge_raised, judged, raise_extra,
                            raised_deck, raised_value, signed_off, verdict, width_in_sites)
from stilt.rules import SETS, USED, Rule, default_deck, load_rules, sweep_lists

CASES = Path(__file__).resolve().parent / "cases" / "fidelity"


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
    return Variant("base", sites=sites, results={c: {check: "pass" for check in CHECKS} for c in sites})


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


@pytest.mark.parametrize("edit", [
    lambda variant: variant.results["b"].update(raised="fail"),
    lambda variant: variant.results["a"].pop("raised"),
    lambda variant: variant.results.pop("b"),
    lambda variant: variant.problems.append("raised deck, front: klayout exited 1"),
])
def test_variant_fails_without_a_clean_raised_deck(edit):
    variant = base(a=5, b=21)
    variant.entry = "X"
    edit(variant)
    assert verdict(variant, base(a=4, b=20)) == "fails"


def test_base_needs_only_the_signoff_checks():
    reference = base(a=4)
    for cell in reference.results.values():
        cell.pop("raised")
    assert verdict(reference, reference) == "equal"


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


# missing and garbled layouts

def test_width_of_a_missing_or_garbled_gds_names_the_file(tmp_path):
    missing = tmp_path / "none.gds"
    with pytest.raises(SweepError, match=re.escape(f"{missing}: file not found")):
        width_in_sites(missing)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(SweepError, match=re.escape(f"{garbled}: cannot read layout")):
        width_in_sites(garbled)


# tool runs

def test_hung_run_fails_after_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(fidelity, "TIME_LIMIT", 0.5)
    with pytest.raises(SweepError, match=r"sleeper timed out after 0.5 s"):
        fidelity.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path / "hung.log",
                     name="sleeper")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(SweepError, match="nokit-klayout: cannot run"):
        fidelity.run(["nokit-klayout", "-b"], tmp_path / "missing.log", name="nokit-klayout")


def stand_in_signoff(monkeypatch, mode, cells):
    monkeypatch.setattr(fidelity, "SIGNOFF", (sys.executable, CASES / "signoff_stand_in.py", mode, ",".join(cells)))


def test_signoff_pass_and_failing_cell(tmp_path, monkeypatch):
    stand_in_signoff(monkeypatch, "pass", ["a", "b"])
    assert signed_off(["a", "b"], tmp_path, tmp_path, tmp_path)["b"] == {"drc": "pass", "lvs": "pass", "lef": "pass"}
    stand_in_signoff(monkeypatch, "fail", ["a", "b"])
    results = signed_off(["a", "b"], tmp_path, tmp_path, tmp_path)
    assert results["a"]["drc"] == "fail" and results["b"]["drc"] == "pass"


def test_signoff_fail_from_a_cell_left_out_is_accepted(tmp_path, monkeypatch):
    stand_in_signoff(monkeypatch, "fail-elsewhere", ["iso_and_x1"])
    assert signed_off(["iso_and_x1"], tmp_path, tmp_path, tmp_path)["iso_and_x1"]["lvs"] == "pass"


@pytest.mark.parametrize("mode, message", [
    ("error", "signoff exited 2: SIGNOFF ERROR"),
    ("wrong-verdict", "verdict 'FAIL' with exit status 0"),
    ("fail-clean", r"signoff failed outside the items of the cells \(no item"),
    ("fail-pending", r"signoff failed outside the items of the cells \(no item"),
    ("silent", "no readable signoff report"),
])
def test_signoff_without_a_verdict_fails(tmp_path, monkeypatch, mode, message):
    stand_in_signoff(monkeypatch, mode, ["iso_and_x1"])
    with pytest.raises(SweepError, match=message):
        signed_off(["iso_and_x1"], tmp_path, tmp_path, tmp_path)


def test_stale_signoff_report_is_not_read(tmp_path, monkeypatch):
    stand_in_signoff(monkeypatch, "pass", ["iso_and_x1"])
    signed_off(["iso_and_x1"], tmp_path, tmp_path, tmp_path)
    assert (tmp_path / "signoff" / "report.json").is_file()
    stand_in_signoff(monkeypatch, "silent", ["iso_and_x1"])
    with pytest.raises(SweepError, match="no readable signoff report"):
        signed_off(["iso_and_x1"], tmp_path, tmp_path, tmp_path)


def test_hung_signoff_fails_the_variant(tmp_path, monkeypatch):
    monkeypatch.setattr(fidelity, "TIME_LIMIT", 0.5)
    stand_in_signoff(monkeypatch, "hang", ["iso_and_x1"])
    with pytest.raises(SweepError, match="signoff timed out after 0.5 s"):
        signed_off(["iso_and_x1"], tmp_path, tmp_path, tmp_path)


# the command's exit status

def swept(monkeypatch, *variants, reference=None):
    reference = reference or base(iso_and_x1=4)
    monkeypatch.setattr(fidelity, "sweep", lambda *arguments: (reference, list(variants)))


def clean(entry, sites=4):
    variant = base(iso_and_x1=sites)
    variant.entry = entry
    return variant


@pytest.mark.parametrize("arguments", [["M1_b", "Cnt_b"], ["--six"], []])
def test_failing_variant_makes_the_command_fail(tmp_path, monkeypatch, capsys, arguments):
    failing = clean("Cnt_b")
    failing.problems.append("raised deck, front: klayout exited 1: error")
    swept(monkeypatch, clean("M1_b", 5), failing)
    assert fidelity.main(arguments + ["--cells", "iso_and_x1", "--out", str(tmp_path)]) == 1
    assert "Cnt_b: raised deck, front: klayout exited 1: error" in capsys.readouterr().out

    swept(monkeypatch, clean("M1_b", 5), clean("Cnt_b"))
    assert fidelity.main(arguments + ["--cells", "iso_and_x1", "--out", str(tmp_path)]) == 0


def test_full_sweep_with_no_wider_variant_fails(tmp_path, monkeypatch):
    swept(monkeypatch, clean("M1_b"), clean("Cnt_b"))
    assert fidelity.main(["--cells", "iso_and_x1", "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("failure", ["stop", "problem", "check"])
def test_base_that_fails_stops_the_sweep(tmp_path, monkeypatch, capsys, failure):
    def build(variant, cells, folder, margins, deck=None):
        variant.sites = {cell: 4 for cell in cells}
        variant.results = {cell: {check: "pass" for check in CHECKS} for cell in cells}
        if variant.entry == "base" and failure == "stop":
            variant.stop = "stilt: iso_and_x1: cells/iso_and_x1.toml: cannot place"
        if variant.entry == "base" and failure == "problem":
            variant.problems.append("signoff exited 2: SIGNOFF ERROR")
        if variant.entry == "base" and failure == "check":
            variant.results["iso_and_x1"]["lvs"] = "fail"
        return variant

    monkeypatch.setattr(fidelity, "build_variant", build)
    assert fidelity.main(["M1_b", "--cells", "iso_and_x1", "--out", str(tmp_path)]) == 1
    assert "the base build is not clean" in capsys.readouterr().err


# the deck copy

def test_copy_raises_exactly_the_entry(tmp_path):
    rules = load_rules()
    rule = rules.entry("Cnt_b")
    variant = Variant("Cnt_b", rule.value, raised_value(rule, rules.grid_nm))
    deck = raised_deck(variant, rule, tmp_path / "deck")
    kit = json.loads((default_deck().parent / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    copy = json.loads(deck.json.read_text())["drc_rules"]
    assert {key for key in kit.keys() | copy.keys() if kit.get(key) != copy.get(key)} == {"Cnt_b"}
    assert copy["Cnt_b"] == 0.2
    assert [run.name for run in deck.runs] == ["front", "back"]
    assert all(f"drc_json={deck.json.absolute()}" in run.switches for run in deck.runs)
    assert deck.label() == "front, back"


def test_ci_copy_runs_only_the_table_of_the_entry(tmp_path):
    rules = load_rules()
    rule = rules.entry("M1_b")
    deck = raised_deck(Variant("M1_b", 0.18, 0.2), rule, tmp_path / "deck", six=True)
    assert [(run.name, run.rules) for run in deck.runs] == [("table metal1", ("M1.b",))]
    assert {"tables=metal1", "no_feol=true", "no_beol=true", "run_mode=flat"} <= set(deck.runs[0].switches)


def kit_copy(tmp_path, monkeypatch, edit):
    drc = default_deck().parent
    root = tmp_path / "kit"
    target = root / drc.relative_to(fidelity.kit_root().absolute())
    shutil.copytree(drc, target, ignore=shutil.ignore_patterns("images", "docs"))
    edit(target)
    monkeypatch.setenv("PDK_ROOT", str(root))


def test_entry_missing_from_the_json_stops_the_sweep(tmp_path, monkeypatch):
    def drop(drc):
        path = drc / "rule_decks" / "sg13g2_tech_default.json"
        data = json.loads(path.read_text())
        del data["drc_rules"]["Cnt_b"]
        path.write_text(json.dumps(data))

    rule = load_rules().entry("Cnt_b")
    kit_copy(tmp_path, monkeypatch, drop)
    with pytest.raises(SweepError, match=r"Cnt_b is not in .*sg13g2_tech_default.json, so no copy"):
        raised_deck(Variant("Cnt_b", 0.18, 0.2), rule, tmp_path / "deck")


def test_entry_that_no_rule_reads_stops_the_sweep(tmp_path, monkeypatch):
    def unread(drc):
        path = drc / "rule_decks" / "feol" / "5_14_cont.drc"
        path.write_text(path.read_text().replace("drc_rules['Cnt_b']", "0.18"))

    rule = load_rules().entry("Cnt_b")
    kit_copy(tmp_path, monkeypatch, unread)
    with pytest.raises(SweepError, match="Cnt_b: no rule of the kit's deck reads it"):
        raised_deck(Variant("Cnt_b", 0.18, 0.2), rule, tmp_path / "deck")


def test_sweep_stops_before_any_build_on_an_entry_it_cannot_raise(tmp_path, monkeypatch):
    built = []
    monkeypatch.setattr(fidelity, "build_variant", lambda *arguments: built.append(arguments))
    monkeypatch.setattr(fidelity, "raised_deck", lambda variant, *arguments: (_ for _ in ()).throw(
        SweepError(f"{variant.entry} is not in the JSON")))
    with pytest.raises(SweepError, match="Cnt_b is not in the JSON"):
        fidelity.sweep(["Cnt_b"], ["iso_and_x1"], tmp_path, 1, tmp_path / "margins")
    assert built == []


# the extra deck

def test_extra_rule_raised_where_it_is_checked():
    text = (CASES / "extra.drc").read_text()
    raised, changed = raise_extra(text, "Cnt_f", "um", 0.11, 0.125, "extra.drc")
    assert changed == ("Cnt.f",)
    lines = [line for line in raised.splitlines() if line not in text.splitlines()]
    assert lines == ["    Cont_Act.ext_separation(GatPoly, 0.125.um)",
                     'end.().output("Cnt.f", "Min. Cont on Activ space to GatPoly = 0.125")']

    # a block that only uses a definition named after the rule
    raised, changed = raise_extra(text, "TGO_b", "um", 0.27, 0.3, "extra.drc")
    lines = [line for line in raised.splitlines() if line not in text.splitlines()]
    assert lines == ["ThickGateOx_TGO_b_sep_tmp1 = ThickGateOx.ext_separation(Activ, 0.3.um)",
                     'end.().output("TGO.b", "Min. space between ThickGateOx and Activ = 0.3")']

    # the Via1 check beside the endcap keeps its own value
    raised, _ = raise_extra(text, "V1_c1", "um", 0.05, 0.06, "extra.drc")
    assert "enclosed(Metal1) < 0.01.um, enclosed(Metal1, projection) < 0.06.um" in raised

    # every Metaln layer, and an area
    raised, changed = raise_extra(text, "Mn_d", "um2", 0.144, 0.1584, "extra.drc")
    assert changed == ("M2.d", "M3.d")
    assert raised.count("0.1584.um2") == 2 and "0.144" not in raised


def test_extra_rule_without_a_value_to_raise_stops():
    text = (CASES / "extra.drc").read_text()
    with pytest.raises(SweepError, match=r"extra.drc:\d+: NW.c checks no 0.31 um that can be raised"):
        raise_extra(text, "NW_c", "um", 0.31, 0.345, "extra.drc")
    assert raise_extra(text, "Act_b", "um", 0.21, 0.235, "extra.drc") == (text, ())


def test_kit_extra_deck_raises_the_definition_of_tgo_b(tmp_path):
    rules = load_rules()
    rule = rules.entry("TGO_b")
    deck = raised_deck(Variant("TGO_b", 0.27, 0.3), rule, tmp_path / "deck", six=True)
    assert [(run.name, run.rules) for run in deck.runs] == [("extra", ("TGO.b",))]
    kit = (default_deck().parent / "rule_decks" / "sg13g2_maximal.drc").read_text().splitlines()
    copy = (tmp_path / "deck" / "rule_decks" / "sg13g2_maximal.drc").read_text().splitlines()
    changed = [(old, new) for old, new in zip(kit, copy) if old != new]
    assert len(kit) == len(copy) and len(changed) == 2
    assert changed[0][0].startswith("ThickGateOx_Act_out_ThickGateOx_TGO_b_sep_tmp1 = ")
    assert "0.27.um" in changed[0][0] and "0.3.um" in changed[0][1]


# reports of the raised deck

def report_database(path, items, description="5.14. Cnt.b : Min. Cont space: 0.2 µm"):
    database = rdb.ReportDatabase("raised")
    database.top_cell_name = fidelity.TOP
    category = database.create_category("Cnt.b")
    category.description = description
    cells = {}
    for owner, box in items:
        if owner not in cells:
            cells[owner] = database.create_cell(owner)
        item = database.create_item(cells[owner].rdb_id(), category.rdb_id())
        item.add_value(db.DPolygon(db.DBox(*box)))
    database.save(str(path))
    return path


BOXES = {"a": db.DBox(0, 0, 2, 7.56), "b": db.DBox(22, 0, 30, 7.56)}


def test_markers_are_counted_per_cell(tmp_path):
    items = [("a", (0, 0, 1, 1)), ("checked", (23, 1, 24, 2)), ("checked", (23, 3, 24, 4)), ("b", (1, 1, 2, 2))]
    counts, categories = fidelity.items_by_cell(report_database(tmp_path / "r.lyrdb", items), ["a", "b"], BOXES)
    assert counts == {"a": 1, "b": 3}
    assert categories == {"Cnt.b": "5.14. Cnt.b : Min. Cont space: 0.2 µm"}


def test_marker_between_cells_counts_for_every_cell(tmp_path):
    items = [("checked", (1, 1, 25, 2))]
    counts, _ = fidelity.items_by_cell(report_database(tmp_path / "r.lyrdb", items), ["a", "b"], BOXES)
    assert counts == {"a": 1, "b": 1}


def test_missing_or_garbled_raised_report_fails(tmp_path):
    with pytest.raises(SweepError, match="none.lyrdb: no report"):
        fidelity.items_by_cell(tmp_path / "none.lyrdb", ["a"], BOXES)
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text('<?xml version="1.0"?>\n<report-database>\n <categories>\n  <category><name>Cnt.b')
    with pytest.raises(SweepError, match="garbled.lyrdb: garbled report"):
        fidelity.items_by_cell(garbled, ["a"], BOXES)
    empty = tmp_path / "empty.lyrdb"
    database = rdb.ReportDatabase("raised")
    database.top_cell_name = fidelity.TOP
    database.save(str(empty))
    with pytest.raises(SweepError, match=r"empty.lyrdb: garbled report \(top cell 'checked', 0 categories\)"):
        fidelity.items_by_cell(empty, ["a"], BOXES)


@pytest.mark.parametrize("description, stated", [
    ("5.14. Cnt.b : Min. Cont space: 0.2 µm", True),
    ("5.14. Cnt.b : Min. Cont space: 0.18 µm", False),
    ("5.14. Cnt.b : Min. Cont space: 0.21 µm", False),
])
def test_report_states_the_raised_value(description, stated):
    assert fidelity.states(description, 0.2) is stated


# the raised deck on built cells

@pytest.fixture(scope="session")
def unraised(tmp_path_factory):
    """iso_and_x1 and lsup_xc_x1 built at the kit's values."""
    out = tmp_path_factory.mktemp("unraised")
    result = subprocess.run([sys.executable, "-m", "stilt.build", "iso_and_x1", "lsup_xc_x1", "--out", str(out)],
                            cwd=fidelity.ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return out


def judge(entry, gds, folder, six=True, cells=("iso_and_x1",)):
    rules = load_rules()
    rule = rules.entry(entry)
    variant = Variant(entry, rule.value, raised_value(rule, rules.grid_nm))
    deck = raised_deck(variant, rule, folder / "deck", six)
    judge_raised(variant, deck, list(cells), gds, folder / "raised")
    return variant, deck


def test_cells_without_their_margin_fail_the_raised_deck(unraised, tmp_path):
    variant, deck = judge("Cnt_b", unraised, tmp_path)
    assert deck.label() == "table cont"
    assert variant.results["iso_and_x1"]["raised"] == "fail"
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "raised" / "table_cont.lyrdb"))
    assert sum(1 for _ in database.each_item()) == 12


def test_cells_without_their_margin_fail_the_raised_extra_deck(unraised, tmp_path):
    variant, deck = judge("Cnt_f", unraised, tmp_path)
    assert deck.label() == "extra"
    assert variant.results["iso_and_x1"]["raised"] == "fail"


def test_cell_without_its_margin_fails_the_well_check(unraised, tmp_path):
    variant = Variant("NW_b1", 1.8, 1.98)
    deck = RaisedDeck(tmp_path, tmp_path / "none.json", [], 1.8, wells=True)
    judge_raised(variant, deck, ["iso_and_x1", "lsup_xc_x1"], unraised, tmp_path / "raised")
    assert variant.results == {"iso_and_x1": {"raised": "pass"}, "lsup_xc_x1": {"raised": "fail"}}


def test_deck_copy_that_does_not_run_fails(unraised, tmp_path, monkeypatch):
    rules = load_rules()
    rule = rules.entry("Cnt_b")
    variant = Variant("Cnt_b", 0.18, 0.2)
    deck = raised_deck(variant, rule, tmp_path / "deck", six=True)
    (tmp_path / "deck" / "ihp-sg13g2.drc").write_text("raise 'no deck here'\n")
    with pytest.raises(SweepError, match="raised deck, table cont: klayout exited"):
        judge_raised(variant, deck, ["iso_and_x1"], unraised, tmp_path / "raised")
    assert variant.results["iso_and_x1"]["raised"] == "error"


@pytest.mark.parametrize("mode, message", [
    ("no-report", "table_cont.lyrdb: no report"),
    ("garbled", "table_cont.lyrdb: garbled report"),
    ("hang", r"klayout \(table cont\) timed out after 0.5 s"),
])
def test_raised_deck_without_a_readable_report_fails(unraised, tmp_path, monkeypatch, mode, message):
    monkeypatch.setattr(fidelity, "TIME_LIMIT", 0.5)
    monkeypatch.setattr(fidelity, "KLAYOUT", (sys.executable, CASES / "klayout_stand_in.py", mode))
    rules = load_rules()
    variant = Variant("Cnt_b", 0.18, 0.2)
    deck = raised_deck(variant, rules.entry("Cnt_b"), tmp_path / "deck", six=True)

    # a report left by an earlier run must not be read
    (tmp_path / "raised").mkdir()
    report_database(tmp_path / "raised" / "table_cont.lyrdb", [])
    with pytest.raises(SweepError, match=message):
        judge_raised(variant, deck, ["iso_and_x1"], unraised, tmp_path / "raised")


@pytest.mark.parametrize("mode, message", [
    ("kit-value", r"Cnt.b in .*table_cont.lyrdb does not state 0.2"),
    ("unfinished", "table_cont.log has no line saying that the run completed"),
    ("other-rule", "no report of ihp-sg13g2.drc has a category Cnt.b"),
])
def test_report_of_another_deck_fails(unraised, tmp_path, monkeypatch, mode, message):
    monkeypatch.setattr(fidelity, "KLAYOUT", (sys.executable, CASES / "klayout_stand_in.py", mode))
    rules = load_rules()
    variant = Variant("Cnt_b", 0.18, 0.2)
    deck = raised_deck(variant, rules.entry("Cnt_b"), tmp_path / "deck", six=True)
    with pytest.raises(SweepError, match=message):
        judge_raised(variant, deck, ["iso_and_x1"], unraised, tmp_path / "raised")


def test_clean_report_at_the_raised_value_passes(unraised, tmp_path, monkeypatch):
    monkeypatch.setattr(fidelity, "KLAYOUT", (sys.executable, CASES / "klayout_stand_in.py", "clean"))
    rules = load_rules()
    variant = Variant("Cnt_b", 0.18, 0.2)
    deck = raised_deck(variant, rules.entry("Cnt_b"), tmp_path / "deck", six=True)
    judge_raised(variant, deck, ["iso_and_x1"], unraised, tmp_path / "raised")
    assert variant.results == {"iso_and_x1": {"raised": "pass"}}


def test_variant_whose_signoff_errs_fails_and_the_sweep_goes_on(tmp_path, monkeypatch):
    stand_in_signoff(monkeypatch, "error", ["iso_and_x1"])
    variant = Variant("Cnt_b", 0.18, 0.2)
    fidelity.build_variant(variant, ["iso_and_x1"], tmp_path / "Cnt_b", None)
    assert variant.problems == ["signoff exited 2: SIGNOFF ERROR stilt: cannot read signoff/stilt.toml"]
    assert variant.sites == {"iso_and_x1": 4} and variant.seconds > 0
    assert verdict(variant, base(iso_and_x1=4)) == "fails"
