import argparse
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from stilt import template, wells
from stilt.gdsfile import LayoutFileError, read_layout as read_gds
from stilt.layers import LAYERS
from stilt.rules import (EXTRA_DECK, INCLUDE, TEXT_VALUES, RuleError, default_deck, deck_files, kit_root,
                         load_rules, sweep_lists)

ROOT = Path(__file__).resolve().parent.parent
CENTRAL = ("iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1")
# one entry each for well, thick oxide, diffusion, poly, contact and metal
CI_SIX = ("NW_b1", "TGO_b", "Act_b", "Gat_b", "Cnt_b", "M1_b")
SIGNOFF_CHECKS = ("drc", "lvs", "lef")
CHECKS = SIGNOFF_CHECKS + ("raised",)
BEGIN = ".. sweep table begin"
END = ".. sweep table end"
DIGEST_BEGIN = ".. sweep digest begin"
DIGEST_END = ".. sweep digest end"

# seconds allowed to each tool run of a variant
TIME_LIMIT = 1800
SIGNOFF = ("signoff",)
KLAYOUT = ("klayout",)
# signoff's exit status and the verdicts that go with it
SIGNOFF_VERDICTS = {0: ("PASS", "OPEN", "PARTIAL"), 1: ("FAIL",)}

# the kit's deck as signoff runs it
TOP = "checked"
DECK_SWITCHES = ("thr=1", "threads=1", "log=/dev/null", "no_recommended=false")
FRONT = ("run_mode=deep", "no_beol=true", "no_offgrid=true", "no_angle=true", "no_pin=true", "no_forbidden=true")
BACK = ("run_mode=flat", "no_feol=true")
EXTRA = ("run_mode=flat",)
ONE_TABLE = ("no_feol=true", "no_beol=true", "no_offgrid=true", "no_angle=true", "no_pin=true",
             "no_forbidden=true")
# nm between the cells of the layout that the raised deck reads
GAP = 20000
DONE = re.compile(r"DRC run for .* completed in")
READS = r"""drc_rules\[\s*['"]{}['"]\s*\]"""
TABLE_SWITCH = re.compile(r"""^if\s+TABLES\.include\?\(\s*['"](\w+)['"]\s*\)\s*\|\|\s*(FEOL|BEOL)\b""", re.M)
LITERAL = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\.(um2?)\b")
STATED = re.compile(r"(=\s*)(\d+(?:\.\d+)?)(\s*['\"])")
ASSIGNED = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
NAME = re.compile(r"[A-Za-z_]\w*")
NUMBER = re.compile(r"\d+(?:\.\d+)?")

# files that decide a verdict
SWEEP_MODULES = ("stilt.build", "stilt.views.lef", "stilt.fidelity")
HASHED_FOLDERS = ("cells", "rules")
SIGNOFF_CONFIG = "signoff/stilt.toml"
KIT = "$PDK_ROOT"
# folders of the kit's deck that no run reads
DECK_SKIPPED = ("images", "docs")

# runs in a fresh interpreter, so modules that this process already holds do not count
IMPORTED = """
import importlib, sys
from pathlib import Path
root = Path.cwd().resolve()
for name in sys.argv[1:]:
    importlib.import_module(name)
for name, module in sorted(sys.modules.items()):
    if name != "stilt" and not name.startswith("stilt."):
        continue
    source = getattr(module, "__file__", None)
    if not source:
        sys.exit(f"{name} has no source file")
    path = Path(source).resolve()
    if not path.is_relative_to(root):
        sys.exit(f"{name} is imported from {path}, outside {root}")
    print(path.relative_to(root).as_posix())
"""
DIGEST_HEADER = [".. list-table::", "   :header-rows: 1", "   * - file", "     - SHA-256"]
COMBINED = re.compile(r"Combined SHA-256 of the (\d+) files below: ``([0-9a-f]{64})``")
ROW_FILE = re.compile(r"   \* - ``([^`]+)``")
ROW_HASH = re.compile(r"     - ``([0-9a-f]{64})``")


class SweepError(Exception):
    pass


@dataclass
class Variant:
    entry: str
    deck: float = 0.0
    raised: float = 0.0
    unit: str = "um"
    sites: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)     # cell -> {check: status}
    stop: str = ""
    seconds: float = 0.0
    problems: list = field(default_factory=list)
    judged_by: str = ""


@dataclass
class DeckRun:
    name: str
    deck: Path
    switches: tuple
    rules: tuple        # report categories that must state the raised value


@dataclass
class RaisedDeck:
    folder: Path
    json: Path
    runs: list
    kit_value: float
    wells: bool = False

    def label(self):
        return ", ".join([run.name for run in self.runs] + (["wells"] if self.wells else []))


def raised_value(rule, grid_nm):
    """10 % more, rounded up to the grid and at least 10 nm; an area on the grid squared."""
    if rule.kind == "area":
        step = (grid_nm / 1000) ** 2
        units = round(rule.value / step)
        return round((units + math.ceil(units / 10 - 1e-9)) * step, 9)
    value = round(rule.value * 1000)
    extra = max(10, math.ceil(value / 10 / grid_nm - 1e-9) * grid_nm)
    return (value + extra) / 1000


def read_layout(gds):
    try:
        return read_gds(gds)
    except LayoutFileError as error:
        raise SweepError(str(error)) from None


def width_in_sites(gds):
    layout, top = read_layout(gds)
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise SweepError(f"{gds}: no prBoundary")
    width = boundary.bbox().width()
    if width % template.SITE_WIDTH:
        raise SweepError(f"{gds}: width {width} nm is not a whole number of sites")
    return width // template.SITE_WIDTH


def run(command, log, cwd=ROOT, name=None):
    """The exit status of one tool run, its output in log; a run past TIME_LIMIT raises."""
    name = name or Path(str(command[0])).name
    with open(log, "w") as handle:
        try:
            return subprocess.run([str(part) for part in command], cwd=cwd, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIME_LIMIT).returncode
        except subprocess.TimeoutExpired:
            raise SweepError(f"{name} timed out after {TIME_LIMIT} s (log {log})") from None
        except OSError as error:
            raise SweepError(f"{name}: cannot run {command[0]} ({error.strerror or error})") from None


def last_line(log):
    lines = [line for line in Path(log).read_text().splitlines() if line.strip()]
    return lines[-1] if lines else ""


def build_variant(variant, cells, folder, margins, deck=None):
    """Builds GDS and LEF of the cells into folder, judges them and fills the variant."""
    started = time.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        gds, lef = folder / "gds", folder / "lef"
        command = [sys.executable, "-m", "stilt.build", *cells, "--out", gds]
        if margins is not None:
            command += ["--margins", margins]
        if run(command, folder / "build.log", name="stilt.build") != 0:
            variant.stop = last_line(folder / "build.log")
            return variant

        lef.mkdir(exist_ok=True)
        for cell in cells:
            variant.sites[cell] = width_in_sites(gds / f"{cell}.gds")
            command = [sys.executable, "-m", "stilt.views.lef", gds / f"{cell}.gds",
                       "--cdl", ROOT / "cells" / f"{cell}.cdl", "-o", lef / f"{cell}.lef"]
            if run(command, folder / f"lef_{cell}.log", name="stilt.views.lef") != 0:
                raise SweepError(f"LEF of {cell}: {last_line(folder / f'lef_{cell}.log')}")
        command = [sys.executable, "-m", "stilt.views.lef", "--site", "-o", lef / "stilt_site.lef"]
        if run(command, folder / "lef_site.log", name="stilt.views.lef") != 0:
            raise SweepError(f"site LEF: {last_line(folder / 'lef_site.log')}")

        variant.results = signed_off(cells, gds, lef, folder)
        if deck is not None:
            judge_raised(variant, deck, cells, gds, folder / "raised")
    except SweepError as error:
        variant.problems.append(str(error))
    finally:
        variant.seconds = time.monotonic() - started
    return variant


def signed_off(cells, gds, lef, folder):
    """signoff's drc, lvs and lef of the cells, with its exit status matched to its verdict."""
    out = folder / "signoff"
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = [*SIGNOFF, "run", "signoff/stilt.toml", "--only", ",".join(SIGNOFF_CHECKS),
               "-D", f"gds={gds}", "-D", f"lef={lef}", "--out", out]
    status = run(command, folder / "signoff.log", name="signoff")
    if status not in SIGNOFF_VERDICTS:
        raise SweepError(f"signoff exited {status}: {last_line(folder / 'signoff.log')}")
    found = read_report(report).get("verdict")
    if found not in SIGNOFF_VERDICTS[status]:
        raise SweepError(f"{report}: verdict {found!r} with exit status {status}")
    results = judged(report, cells)

    # a FAIL with every item of the cells passing is explained only by library cells left out of the sweep
    if status == 1 and all(value == "pass" for checks in results.values() for value in checks.values()):
        library = library_cells()
        failed = {item_cell(item["name"]) for check in read_report(report)["checks"].values()
                  for item in check.get("items", []) if item.get("status") != "pass" and not item.get("pending")}
        unexplained = sorted(name for name in failed if name in cells or name not in library)
        if unexplained or not failed:
            raise SweepError(f"signoff failed outside the items of the cells ({', '.join(unexplained) or 'no item'}"
                             f", see {folder / 'signoff.log'})")
    return results


def item_cell(name):
    return re.split(r"[/:]", name)[0]


def library_cells(root=ROOT):
    try:
        cells = tomllib.loads((root / SIGNOFF_CONFIG).read_text())["library"]["cells"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SweepError(f"{SIGNOFF_CONFIG}: no [library] cells ({error})") from None
    return set(cells)


def read_report(report):
    try:
        data = json.loads(Path(report).read_text())
        data["checks"].items()
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SweepError(f"{report}: no readable signoff report ({error})") from None
    return data


def judged(report, cells):
    """Each cell's status per check: pass only where every item of the cell passed."""
    checks = read_report(report)["checks"]
    results = {}
    for cell in cells:
        results[cell] = {}
        for check in SIGNOFF_CHECKS:
            if check not in checks:
                raise SweepError(f"{report}: no {check} check")
            statuses = [item["status"] for item in checks[check]["items"] if item_cell(item["name"]) == cell]
            if not statuses:
                raise SweepError(f"{report}: {check} has no item for {cell}")
            results[cell][check] = "pass" if all(s == "pass" for s in statuses) else "fail"
    return results


def rule_names(entry):
    """Report categories of an entry; the Metaln and Vian entries stand for each of their layers."""
    prefix, _, suffix = entry.partition("_")
    if prefix == "Mn":
        return tuple(f"M{n}.{suffix}" for n in range(2, 6))
    if prefix == "Vn":
        return tuple(f"V{n}.{suffix}" for n in range(2, 5))
    return (f"{prefix}.{suffix}",)


def literal_lines(lines, indices, value, unit):
    return [index for index in indices
            if any(math.isclose(float(number), value, abs_tol=1e-9) and found == unit
                   for number, found in LITERAL.findall(lines[index]))]


def raise_extra(text, entry, unit, value, raised, path):
    """The extra deck with the entry's value raised, and the rules that changed."""
    lines = text.split("\n")
    assignments = {}
    for index, line in enumerate(lines):
        match = ASSIGNED.match(line)
        if match:
            assignments.setdefault(match.group(1), []).append(index)
    new = repr(round(raised, 9))

    changed = []
    for name in rule_names(entry):
        outputs = [index for index, line in enumerate(lines)
                   if re.search(r"""output\(\s*["']{}["']""".format(re.escape(name)), line)]
        for end in outputs:
            start = end
            while start >= 0 and not lines[start].lstrip().startswith("->"):
                start -= 1
            if start < 0:
                raise SweepError(f"{path}:{end + 1}: {name} is not inside a rule block")
            targets = literal_lines(lines, range(start, end + 1), value, unit)

            # some blocks only use a definition made earlier, named after the rule (TGO_b, Act_d)
            if not targets:
                tag = re.compile(r"(?:^|_){}(?:_|$)".format(re.escape(name.replace(".", "_"))))
                seen = set()
                pending = [word for index in range(start, end + 1) for word in NAME.findall(lines[index])
                           if tag.search(word)]
                while pending:
                    word = pending.pop()
                    if word in seen:
                        continue
                    seen.add(word)
                    for index in assignments.get(word, []):
                        targets += literal_lines(lines, [index], value, unit)
                        pending += [other for other in NAME.findall(lines[index]) if tag.search(other)]
            if not targets:
                raise SweepError(f"{path}:{end + 1}: {name} checks no {value:g} {unit} that can be raised")
            for index in sorted(set(targets)):
                lines[index] = LITERAL.sub(
                    lambda match: f"{new}.{unit}" if match.group(2) == unit and
                    math.isclose(float(match.group(1)), value, abs_tol=1e-9) else match.group(0), lines[index])
            lines[end], count = STATED.subn(
                lambda match: match.group(1) + new + match.group(3)
                if math.isclose(float(match.group(2)), value, abs_tol=1e-9) else match.group(0), lines[end])
            if count == 0:
                raise SweepError(f"{path}:{end + 1}: {name} states no value in its report text")
        if outputs:
            changed.append(name)
    return "\n".join(lines), tuple(changed)


def raised_deck(variant, rule, folder, six=False):
    """A copy of the kit's deck folder with the variant's entry raised, and the runs that judge it."""
    kit = default_deck()
    try:
        json_path = deck_files(kit)[1]
    except RuleError as error:
        raise SweepError(str(error)) from None
    shutil.rmtree(folder, ignore_errors=True)
    try:
        shutil.copytree(kit.parent, folder, ignore=shutil.ignore_patterns(*DECK_SKIPPED))
    except OSError as error:
        raise SweepError(f"{kit.parent}: cannot copy the deck ({error})") from None
    main = folder / kit.name
    copy = folder / json_path.relative_to(kit.parent)
    extra = folder / EXTRA_DECK
    entry = variant.entry
    unit = "um2" if rule.kind == "area" else "um"

    # the JSON copy holds the raised entry and nothing else changed
    try:
        original = json.loads(json_path.read_text())["drc_rules"]
        data = json.loads(copy.read_text())
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError(f"{json_path}: cannot read the rule JSON ({error})") from None
    rules = data["drc_rules"]
    if entry in rules:
        rules[entry] = variant.raised
    elif entry not in TEXT_VALUES:
        raise SweepError(f"{entry} is not in {json_path}, so no copy of the deck can hold its raised value")
    copy.write_text(json.dumps(data, indent=2) + "\n")
    written = json.loads(copy.read_text())["drc_rules"]
    differing = sorted(key for key in original.keys() | written.keys() if original.get(key) != written.get(key))
    expected = [entry] if entry in original else []
    if differing != expected or (expected and written[entry] != variant.raised):
        raise SweepError(f"{copy}: raised {', '.join(differing) or 'nothing'} instead of {entry} = "
                         f"{variant.raised:g}")

    # rule files of the main deck that read the entry
    reads = re.compile(READS.format(re.escape(entry)))
    tables = []
    for match in INCLUDE.finditer(main.read_text()):
        path = main.parent / match.group(1)
        text = path.read_text() if path.is_file() else ""
        if reads.search(text):
            switch = TABLE_SWITCH.search(text)
            if switch is None:
                raise SweepError(f"{path}: reads {entry} outside a table that can be selected")
            tables.append((switch.group(1), switch.group(2)))
    runs = []
    names = rule_names(entry)
    switches = DECK_SWITCHES + (f"drc_json={copy.absolute()}",)
    if tables and six:
        for table, side in tables:
            mode = "run_mode=deep" if side == "FEOL" else "run_mode=flat"
            runs.append(DeckRun(f"table {table}", main, switches + ONE_TABLE + (f"tables={table}", mode), names))
    elif tables:
        runs += [DeckRun("front", main, switches + FRONT, names), DeckRun("back", main, switches + BACK, names)]

    # the extra deck states its values in its own text
    text, changed = raise_extra(extra.read_text(), entry, unit, rule.deck_value, variant.raised, extra)
    if changed:
        extra.write_text(text)
        runs.append(DeckRun("extra", extra, DECK_SWITCHES + EXTRA, changed))
    if not runs:
        raise SweepError(f"{entry}: no rule of the kit's deck reads it, so no raised deck can judge it")
    deck = RaisedDeck(folder, copy, runs, rule.deck_value, wells=entry == "NW_b1")
    variant.judged_by = deck.label()
    return deck


def placed(cells, gds_dir, path):
    """One layout with every cell flat under its own name, GAP apart, and each cell's extent in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    boxes = {}
    x = 0
    for cell in cells:
        source, source_top = read_layout(Path(gds_dir) / f"{cell}.gds")
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise SweepError(f"{gds_dir}/{cell}.gds: database unit {source.dbu} um, expected {layout.dbu}")
        target = layout.create_cell(cell)
        target.copy_tree(source_top)
        target.flatten(-1, True)
        extent = target.bbox()
        shift = db.Trans(x - extent.left, 0)
        top.insert(db.CellInstArray(target.cell_index(), shift))
        boxes[cell] = extent.transformed(shift).to_dtype(layout.dbu)
        x += extent.width() + GAP
    layout.write(str(path))
    return boxes


def items_by_cell(report, cells, boxes):
    """Marker counts per cell and the category descriptions of a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise SweepError(f"{report}: no report")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise SweepError(f"{report}: garbled report ({str(error).splitlines()[0]})") from None
    categories = {category.name(): category.description for category in database.each_category()}
    if database.top_cell_name != TOP or not categories:
        raise SweepError(f"{report}: garbled report (top cell {database.top_cell_name!r}, "
                         f"{len(categories)} categories)")

    counts = {cell: 0 for cell in cells}
    margin = GAP / 2000
    for item in database.each_item():
        owner = database.cell_by_id(item.cell_id()).name()
        if owner in counts:
            counts[owner] += 1
            continue
        where = db.DBox()
        for value in item.each_value():
            for test, shape in (("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"), ("is_edge", "edge"),
                                ("is_box", "box"), ("is_path", "path")):
                if getattr(value, test)():
                    where += getattr(value, shape)().bbox()
        inside = [cell for cell, box in boxes.items() if box.enlarged(margin, margin).contains(where.p1)
                  and box.enlarged(margin, margin).contains(where.p2)] if not where.empty() else []
        for cell in inside if len(inside) == 1 else cells:
            counts[cell] += 1
    return counts, categories


def states(description, value):
    return any(math.isclose(float(number), value, abs_tol=1e-9) for number in NUMBER.findall(description))


def judge_raised(variant, deck, cells, gds_dir, folder):
    """Each cell's status in the raised deck: pass only with no marker in any run and a clean well check."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / f"{TOP}.gds"
    boxes = placed(cells, gds_dir, layout)
    failing = set()
    for cell in cells:
        variant.results.setdefault(cell, {})["raised"] = "error"

    stated = {}
    for deck_run in deck.runs:
        name = deck_run.name.replace(" ", "_")
        report = folder / f"{name}.lyrdb"
        log = folder / f"{name}.log"
        report.unlink(missing_ok=True)
        command = [*KLAYOUT, "-b", "-r", deck_run.deck.absolute(), "-rd", f"input={layout.absolute()}",
                   "-rd", f"report={report.absolute()}", "-rd", f"top_cell={TOP}", "-rd", f"topcell={TOP}"]
        command += [part for switch in deck_run.switches for part in ("-rd", switch)]
        status = run(command, log, cwd=folder, name=f"klayout ({deck_run.name})")
        if status != 0:
            raise SweepError(f"raised deck, {deck_run.name}: klayout exited {status}: {last_line(log)}")
        if not any(DONE.search(line) for line in log.read_text(errors="replace").splitlines()):
            raise SweepError(f"raised deck, {deck_run.name}: {log} has no line saying that the run completed")
        counts, found = items_by_cell(report, cells, boxes)
        failing |= {cell for cell, count in counts.items() if count}
        rules, descriptions = stated.setdefault(deck_run.deck, (deck_run.rules, {}))
        descriptions.update({rule: (found[rule], report) for rule in rules if rule in found})

    # each deck's reports must show the raised value, or the copy was not what ran
    for path, (rules, descriptions) in stated.items():
        if not descriptions:
            raise SweepError(f"raised deck: no report of {path.name} has a category {' or '.join(rules)}")
        for rule, (description, report) in descriptions.items():
            if not states(description, variant.raised) or states(description, deck.kit_value):
                raise SweepError(f"raised deck: {rule} in {report} does not state {variant.raised:g} "
                                 f"({description!r})")

    if deck.wells:
        for cell in cells:
            try:
                result = wells.check(gds_dir / f"{cell}.gds", variant.raised)
            except wells.WellError as error:
                raise SweepError(f"well check at {variant.raised:g} um: {error}") from None
            if result.violations:
                failing.add(cell)
    for cell in cells:
        variant.results[cell]["raised"] = "fail" if cell in failing else "pass"


def verdict(variant, base):
    """clean and wider, clean and equal, narrower, failing, or stopped."""
    if variant.stop:
        return "stopped"
    checks = SIGNOFF_CHECKS if variant is base else CHECKS
    if variant.problems or any(variant.results.get(cell, {}).get(check) != "pass"
                               for cell in base.sites for check in checks):
        return "fails"
    if any(variant.sites[cell] < base.sites[cell] for cell in base.sites):
        return "narrower"
    if any(variant.sites[cell] > base.sites[cell] for cell in base.sites):
        return "wider"
    return "equal"


def sweep(entries, cells, out, workers, margins_dir, six=False):
    rules = load_rules()
    out.mkdir(parents=True, exist_ok=True)
    margins_dir.mkdir(parents=True, exist_ok=True)

    # every deck copy is made before the first build, so an entry that cannot be raised stops the sweep
    variants = []
    for key in entries:
        rule = rules.entry(key)
        variant = Variant(key, rule.value, raised_value(rule, rules.grid_nm),
                          "um2" if rule.kind == "area" else "um")
        margins = margins_dir / f"{key}.toml"
        margins.write_text(f"[margin]\n{key} = {variant.raised:g}\n")
        shutil.rmtree(out / key, ignore_errors=True)
        deck = raised_deck(variant, rule, out / key / "deck", six)
        variants.append((variant, margins, deck))

    base = Variant("base")
    shutil.rmtree(out / "base", ignore_errors=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(build_variant, base, cells, out / "base", None)]
        jobs += [pool.submit(build_variant, variant, cells, out / variant.entry, margins, deck)
                 for variant, margins, deck in variants]
        for job in jobs:
            job.result()
    if base.stop or verdict(base, base) == "fails":
        raise SweepError(f"the base build is not clean: {base.stop or '; '.join(base.problems) or base.results}")
    return base, [variant for variant, _, _ in variants]


def table(base, variants, cells):
    header = ["entry", "deck", "raised"] + list(cells) + list(SIGNOFF_CHECKS) + ["raised deck", "raised in", "result"]
    rows = [["base", "", ""] + [str(base.sites[c]) for c in cells] + ["pass"] * len(SIGNOFF_CHECKS) + ["", "", ""]]
    for variant in variants:
        state = verdict(variant, base)
        if variant.stop:
            widths = ["stop"] * len(cells)
            checks = [""] * len(CHECKS)
        else:
            widths = [f"{variant.sites[c]}" if c in variant.sites else "?" for c in cells]
            checks = [column(variant, cells, check) for check in CHECKS]
        rows.append([variant.entry, f"{variant.deck:g}", f"{variant.raised:g}"] + widths + checks
                    + [variant.judged_by, state])
    return header, rows


def column(variant, cells, check):
    statuses = {cell: variant.results.get(cell, {}).get(check, "error") for cell in cells}
    if all(status == "pass" for status in statuses.values()):
        return "pass"
    if any(status == "error" for status in statuses.values()):
        return "error"
    return "fail " + " ".join(cell for cell in cells if statuses[cell] != "pass")


def rst_table(header, rows):
    widths = [max(len(str(line[k])) for line in [header] + rows) for k in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    lines = [rule, " ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(" ".join((cell or "..").ljust(w) for cell, w in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    name = result.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty else "")


def read_doc(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read ({error})") from None


def between(text, begin, end, lines):
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def with_digest(text, files, path):
    if BEGIN not in text or END not in text:
        raise SweepError(f"{path}: no '{BEGIN}' and '{END}' lines to put the digest beside")
    if DIGEST_BEGIN not in text and DIGEST_END not in text:
        head, tail = text.split(END, 1)
        text = head + END + "\n\n" + DIGEST_BEGIN + "\n" + DIGEST_END + tail
    if text.count(DIGEST_BEGIN) != 1 or text.count(DIGEST_END) != 1 \
            or text.index(DIGEST_BEGIN) > text.index(DIGEST_END):
        raise SweepError(f"{path}: needs one '{DIGEST_BEGIN}' line before one '{DIGEST_END}' line")
    return between(text, DIGEST_BEGIN, DIGEST_END, digest_lines(files))


def write_doc(path, lines, files=None):
    text = read_doc(path)
    if BEGIN not in text or END not in text:
        raise SweepError(f"{path}: no '{BEGIN}' and '{END}' lines to put the table between")
    text = between(text, BEGIN, END, lines)
    if files is not None:
        text = with_digest(text, files, path)
    Path(path).write_text(text)


def write_digest(path, root=ROOT):
    files = current_digest(root)
    Path(path).write_text(with_digest(read_doc(path), files, path))
    return files


def imported_modules(root):
    """The project's own modules that the build, the LEF writer and the sweep import."""
    paths = os.environ.get("PYTHONPATH")
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(root)] + ([paths] if paths else [])))
    result = subprocess.run([sys.executable, "-c", IMPORTED, *SWEEP_MODULES], cwd=root,
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        problem = result.stderr.strip().splitlines() or [f"exit status {result.returncode}"]
        raise SweepError(f"{root}: cannot import {', '.join(SWEEP_MODULES)}: {problem[-1]}")
    return sorted(set(result.stdout.split("\n")) - {""})


def signoff_files(root):
    """The sign-off configuration and every file that it includes, by name from the root."""
    names = []
    pending = [SIGNOFF_CONFIG]
    while pending:
        name = pending.pop(0)
        if name in names:
            continue
        path = root / name
        try:
            data = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise SweepError(f"{name}: not found{f' (included by {names[-1]})' if names else ''}") from None
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise SweepError(f"{name}: cannot read ({error})") from None
        names.append(name)

        included = data.get("include", [])
        if isinstance(included, str):
            included = [included]
        if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
            raise SweepError(f"{name}: include is neither a path nor a list of paths")
        for item in included:
            # a variable or wildcard would need signoff's own expansion to name the file
            target = (root / item).resolve()
            if "$" in item or "*" in item or not target.is_relative_to(root):
                raise SweepError(f"{name}: include {item!r} is not a file inside the repository")
            pending.append(target.relative_to(root).as_posix())
    return names


def kit_files():
    """The deck files that the rule reader opens and the raised copies take, named from $PDK_ROOT."""
    kit = kit_root().absolute()
    try:
        paths = list(deck_files())
    except RuleError as error:
        raise SweepError(str(error)) from None
    folder = paths[0].parent
    if folder.is_dir():
        paths += [path for path in folder.rglob("*")
                  if path.is_file() and path.relative_to(folder).parts[0] not in DECK_SKIPPED]
    names = {}
    for path in paths:
        if not path.is_relative_to(kit):
            raise SweepError(f"{path}: deck file outside {KIT} ({kit})")
        names[f"{KIT}/{path.relative_to(kit).as_posix()}"] = path
    return dict(sorted(names.items()))


def current_digest(root=ROOT):
    """SHA-256 of each file that decides a verdict: repository files first, then the kit's."""
    root = Path(root).resolve()
    names = imported_modules(root) + signoff_files(root)
    for folder in HASHED_FOLDERS:
        if not (root / folder).is_dir():
            raise SweepError(f"{folder}/: no such folder under {root}")
        names += [path.relative_to(root).as_posix() for path in (root / folder).rglob("*") if path.is_file()]
    paths = {name: root / name for name in sorted(set(names))}
    paths.update(kit_files())

    files = {}
    for name, path in paths.items():
        try:
            files[name] = hashlib.sha256(path.read_bytes()).hexdigest()
        except OSError as error:
            raise SweepError(f"{name}: cannot read ({error.strerror or error})") from None
    return files


def combined_digest(files):
    """SHA-256 of the lines 'SHA-256, two spaces, file', each ending in a newline, in table order."""
    listing = "".join(f"{digest}  {name}\n" for name, digest in files.items())
    return hashlib.sha256(listing.encode()).hexdigest()


def digest_lines(files):
    lines = [f"Combined SHA-256 of the {len(files)} files below: ``{combined_digest(files)}``", ""]
    lines += DIGEST_HEADER[:2] + [""] + DIGEST_HEADER[2:]
    for name, digest in files.items():
        lines += [f"   * - ``{name}``", f"     - ``{digest}``"]
    return lines


def read_digest(path):
    """The files and their SHA-256 as the document lists them."""
    text = read_doc(path)
    if DIGEST_BEGIN not in text and DIGEST_END not in text:
        raise SweepError(f"{path}: no sweep digest ('{DIGEST_BEGIN}' to '{DIGEST_END}')")
    if text.count(DIGEST_BEGIN) != 1 or text.count(DIGEST_END) != 1 \
            or text.index(DIGEST_BEGIN) > text.index(DIGEST_END):
        raise SweepError(f"{path}: needs one '{DIGEST_BEGIN}' line before one '{DIGEST_END}' line")
    first = text[:text.index(DIGEST_BEGIN)].count("\n") + 2
    block = text.split(DIGEST_BEGIN, 1)[1].split(DIGEST_END, 1)[0]
    lines = [(number, line.rstrip()) for number, line in enumerate(block.splitlines()[1:], first)
             if line.strip()]
    if not lines:
        raise SweepError(f"{path}: the sweep digest is empty")

    def garbled(number, line, problem):
        return SweepError(f"{path}:{number}: garbled sweep digest, {problem}: {line!r}")

    number, line = lines[0]
    combined = COMBINED.fullmatch(line)
    if combined is None:
        raise garbled(number, line, "no combined SHA-256")
    for (number, line), expected in zip(lines[1:5], DIGEST_HEADER):
        if line != expected:
            raise garbled(number, line, f"expected {expected.strip()!r}")
    if len(lines) < 5:
        raise SweepError(f"{path}: garbled sweep digest, the table has no header")

    files = {}
    rows = iter(lines[5:])
    for number, line in rows:
        name = ROW_FILE.fullmatch(line)
        if name is None:
            raise garbled(number, line, "not a file row")
        if name.group(1) in files:
            raise garbled(number, line, "file listed twice")
        number, line = next(rows, (number, line))
        digest = ROW_HASH.fullmatch(line)
        if digest is None:
            raise garbled(number, line, "not a SHA-256")
        files[name.group(1)] = digest.group(1)

    if int(combined.group(1)) != len(files):
        raise SweepError(f"{path}: garbled sweep digest, {combined.group(1)} files stated "
                         f"but {len(files)} listed")
    if combined.group(2) != combined_digest(files):
        raise SweepError(f"{path}: garbled sweep digest, the combined SHA-256 does not match the "
                         f"listed files")
    return files


def digest_differences(path, root=ROOT):
    """Every file whose SHA-256 differs from the digest in the document, or that is added or missing."""
    listed = read_digest(path)
    current = current_digest(root)
    return ([f"changed: {name}" for name in listed if name in current and listed[name] != current[name]]
            + [f"added: {name}" for name in current if name not in listed]
            + [f"missing: {name}" for name in listed if name not in current])


def main(argv=None):
    parser = argparse.ArgumentParser(description="raise each swept rule entry and judge the cells")
    parser.add_argument("entries", nargs="*", help="entries to raise (default: every swept entry)")
    parser.add_argument("--six", action="store_true", help="only the six entries that CI runs")
    parser.add_argument("--cells", default=",".join(CENTRAL))
    parser.add_argument("--out", default=str(ROOT / "build" / "fidelity"))
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) // 4))
    parser.add_argument("--doc", help="rules document to write the table into")
    parser.add_argument("--digest-only", metavar="DOC",
                        help="write only the digest of the files that decide a verdict into DOC")
    arguments = parser.parse_args(argv)

    if arguments.digest_only:
        try:
            files = write_digest(arguments.digest_only)
        except SweepError as error:
            print(f"stilt: fidelity: {error}", file=sys.stderr)
            return 1
        print(f"{arguments.digest_only}: digest of {len(files)} files, {combined_digest(files)}")
        return 0

    try:
        # the digest is taken before and after, so a file edited during the sweep stops it
        before = current_digest() if arguments.doc else None
        swept = sweep_lists(load_rules())["swept"]
        entries = list(CI_SIX) if arguments.six else (arguments.entries or swept)
        unknown = [e for e in entries if e not in swept]
        if unknown:
            raise SweepError(f"not swept entries: {', '.join(unknown)}")
        cells = [c for c in arguments.cells.split(",") if c]
        out = Path(arguments.out)
        started = time.monotonic()
        base, variants = sweep(entries, cells, out, arguments.workers, out / "margins", arguments.six)
        seconds = time.monotonic() - started
    except (SweepError, RuleError) as error:
        print(f"stilt: fidelity: {error}", file=sys.stderr)
        return 1

    header, rows = table(base, variants, cells)
    lines = rst_table(header, rows)
    counts = {}
    for variant in variants:
        counts[verdict(variant, base)] = counts.get(verdict(variant, base), 0) + 1
    one = sorted(v.seconds for v in variants)[len(variants) // 2] if variants else 0
    summary = (f"Run of {datetime.date.today().isoformat()} at commit {commit()}: {len(variants)} "
               f"entries on {', '.join(cells)}; " +
               ", ".join(f"{counts.get(k, 0)} {k}" for k in ("wider", "equal", "stopped", "narrower", "fails")) +
               f". One variant took {one:.0f} s (median), the whole sweep {seconds:.0f} s with "
               f"{arguments.workers} workers.")
    print("\n".join(lines))
    print(summary)
    for variant in variants:
        for problem in [variant.stop] + variant.problems:
            if problem:
                print(f"{variant.entry}: {problem}")
    if arguments.doc:
        try:
            after = current_digest()
            edited = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
            if edited:
                raise SweepError(f"files changed during the sweep, {arguments.doc} left as it was: "
                                 f"{', '.join(edited)}")
            write_doc(arguments.doc, [summary, ""] + lines, before)
        except SweepError as error:
            print(f"stilt: fidelity: {error}", file=sys.stderr)
            return 1

    ok = all(verdict(v, base) in ("wider", "equal") for v in variants)
    if arguments.entries or arguments.six:
        return 0 if ok else 1
    return 0 if ok and counts.get("wider", 0) > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
