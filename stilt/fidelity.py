import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.layers import LAYERS
from stilt.rules import RuleError, load_rules, sweep_lists

ROOT = Path(__file__).resolve().parent.parent
CENTRAL = ("iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1")
# one entry each for well, thick oxide, diffusion, poly, contact and metal
CI_SIX = ("NW_b1", "TGO_b", "Act_b", "Gat_b", "Cnt_b", "M1_b")
CHECKS = ("drc", "lvs", "lef")
BEGIN = ".. sweep table begin"
END = ".. sweep table end"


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


def raised_value(rule, grid_nm):
    """10 % more, rounded up to the grid and at least 10 nm; an area on the grid squared."""
    if rule.kind == "area":
        step = (grid_nm / 1000) ** 2
        units = round(rule.value / step)
        return round((units + math.ceil(units / 10 - 1e-9)) * step, 9)
    value = round(rule.value * 1000)
    extra = max(10, math.ceil(value / 10 / grid_nm - 1e-9) * grid_nm)
    return (value + extra) / 1000


def width_in_sites(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise SweepError(f"{gds}: no prBoundary")
    width = boundary.bbox().width()
    if width % template.SITE_WIDTH:
        raise SweepError(f"{gds}: width {width} nm is not a whole number of sites")
    return width // template.SITE_WIDTH


def run(command, log):
    with open(log, "w") as handle:
        return subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode


def last_line(log):
    lines = [line for line in Path(log).read_text().splitlines() if line.strip()]
    return lines[-1] if lines else ""


def build_variant(variant, cells, folder, margins):
    """Builds GDS and LEF of the cells into folder, judges them and fills the variant."""
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    gds, lef = folder / "gds", folder / "lef"
    command = [sys.executable, "-m", "stilt.build", *cells, "--out", str(gds)]
    if margins is not None:
        command += ["--margins", str(margins)]
    if run(command, folder / "build.log") != 0:
        variant.stop = last_line(folder / "build.log")
        variant.seconds = time.monotonic() - started
        return variant

    lef.mkdir(exist_ok=True)
    for cell in cells:
        variant.sites[cell] = width_in_sites(gds / f"{cell}.gds")
        command = [sys.executable, "-m", "stilt.views.lef", str(gds / f"{cell}.gds"),
                   "--cdl", str(ROOT / "cells" / f"{cell}.cdl"), "-o", str(lef / f"{cell}.lef")]
        if run(command, folder / f"lef_{cell}.log") != 0:
            raise SweepError(f"{variant.entry}: LEF of {cell}: {last_line(folder / f'lef_{cell}.log')}")
    command = [sys.executable, "-m", "stilt.views.lef", "--site", "-o", str(lef / "stilt_site.lef")]
    if run(command, folder / "lef_site.log") != 0:
        raise SweepError(f"{variant.entry}: site LEF: {last_line(folder / 'lef_site.log')}")

    report = folder / "signoff" / "report.json"
    command = ["signoff", "run", "signoff/stilt.toml", "--only", ",".join(CHECKS),
               "-D", f"gds={gds}", "-D", f"lef={lef}", "--out", str(folder / "signoff")]
    run(command, folder / "signoff.log")
    variant.results = judged(report, cells)
    variant.seconds = time.monotonic() - started
    return variant


def judged(report, cells):
    """Each cell's status per check: pass only where every item of the cell passed."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise SweepError(f"{report}: no readable signoff report ({error})") from None
    results = {}
    for cell in cells:
        results[cell] = {}
        for check in CHECKS:
            if check not in checks:
                raise SweepError(f"{report}: no {check} check")
            statuses = [item["status"] for item in checks[check]["items"]
                        if re.split(r"[/:]", item["name"])[0] == cell]
            if not statuses:
                raise SweepError(f"{report}: {check} has no item for {cell}")
            results[cell][check] = "pass" if all(s == "pass" for s in statuses) else "fail"
    return results


def verdict(variant, base):
    """clean and wider, clean and equal, narrower, failing, or stopped."""
    if variant.stop:
        return "stopped"
    if any(status != "pass" for cell in variant.results.values() for status in cell.values()):
        return "fails"
    if any(variant.sites[cell] < base.sites[cell] for cell in base.sites):
        return "narrower"
    if any(variant.sites[cell] > base.sites[cell] for cell in base.sites):
        return "wider"
    return "equal"


def sweep(entries, cells, out, workers, margins_dir):
    rules = load_rules()
    out.mkdir(parents=True, exist_ok=True)
    margins_dir.mkdir(parents=True, exist_ok=True)
    variants = []
    for key in entries:
        rule = rules.entry(key)
        variant = Variant(key, rule.value, raised_value(rule, rules.grid_nm),
                          "um2" if rule.kind == "area" else "um")
        margins = margins_dir / f"{key}.toml"
        margins.write_text(f"[margin]\n{key} = {variant.raised:g}\n")
        variants.append((variant, margins))

    base = Variant("base")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(build_variant, base, cells, out / "base", None)]
        jobs += [pool.submit(build_variant, variant, cells, out / variant.entry, margins)
                 for variant, margins in variants]
        for job in jobs:
            job.result()
    if base.stop or verdict(base, base) == "fails":
        raise SweepError(f"the base build is not clean: {base.stop or base.results}")
    return base, [variant for variant, _ in variants]


def table(base, variants, cells):
    header = ["entry", "deck", "raised"] + list(cells) + ["drc", "lvs", "lef", "result"]
    rows = [["base", "", ""] + [str(base.sites[c]) for c in cells] + ["pass", "pass", "pass", ""]]
    for variant in variants:
        state = verdict(variant, base)
        if variant.stop:
            widths = ["stop"] * len(cells)
            checks = ["", "", ""]
        else:
            widths = [f"{variant.sites[c]}" for c in cells]
            checks = ["pass" if all(variant.results[c][k] == "pass" for c in cells) else
                      "fail " + " ".join(c for c in cells if variant.results[c][k] != "pass")
                      for k in CHECKS]
        rows.append([variant.entry, f"{variant.deck:g}", f"{variant.raised:g}"] + widths + checks + [state])
    return header, rows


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


def write_doc(path, lines):
    text = Path(path).read_text()
    if BEGIN not in text or END not in text:
        raise SweepError(f"{path}: no '{BEGIN}' and '{END}' lines to put the table between")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    Path(path).write_text(head + BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="raise each swept rule entry and judge the cells")
    parser.add_argument("entries", nargs="*", help="entries to raise (default: every swept entry)")
    parser.add_argument("--six", action="store_true", help="only the six entries that CI runs")
    parser.add_argument("--cells", default=",".join(CENTRAL))
    parser.add_argument("--out", default=str(ROOT / "build" / "fidelity"))
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) // 4))
    parser.add_argument("--doc", help="rules document to write the table into")
    arguments = parser.parse_args(argv)

    try:
        swept = sweep_lists(load_rules())["swept"]
        entries = list(CI_SIX) if arguments.six else (arguments.entries or swept)
        unknown = [e for e in entries if e not in swept]
        if unknown:
            raise SweepError(f"not swept entries: {', '.join(unknown)}")
        cells = [c for c in arguments.cells.split(",") if c]
        out = Path(arguments.out)
        started = time.monotonic()
        base, variants = sweep(entries, cells, out, arguments.workers, out / "margins")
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
        if variant.stop:
            print(f"{variant.entry}: {variant.stop}")
    if arguments.doc:
        write_doc(arguments.doc, [summary, ""] + lines)

    ok = all(verdict(v, base) in ("wider", "equal") for v in variants)
    if arguments.entries or arguments.six:
        return 0 if ok else 1
    return 0 if ok and counts.get("wider", 0) > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
