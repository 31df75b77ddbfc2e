import argparse
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.layers import LAYERS
from stilt.rules import RuleError, deck_files, kit_root, load_rules, sweep_lists

ROOT = Path(__file__).resolve().parent.parent
CENTRAL = ("iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1")
# one entry each for well, thick oxide, diffusion, poly, contact and metal
CI_SIX = ("NW_b1", "TGO_b", "Act_b", "Gat_b", "Cnt_b", "M1_b")
CHECKS = ("drc", "lvs", "lef")
BEGIN = ".. sweep table begin"
END = ".. sweep table end"
DIGEST_BEGIN = ".. sweep digest begin"
DIGEST_END = ".. sweep digest end"

# files that decide a verdict
SWEEP_MODULES = ("stilt.build", "stilt.views.lef", "stilt.fidelity")
HASHED_FOLDERS = ("cells", "rules")
SIGNOFF_CONFIG = "signoff/stilt.toml"
KIT = "$PDK_ROOT"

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
    """The deck files that the rule reader opens, named from $PDK_ROOT."""
    kit = kit_root().absolute()
    try:
        paths = deck_files()
    except RuleError as error:
        raise SweepError(str(error)) from None
    names = {}
    for path in paths:
        if not path.is_relative_to(kit):
            raise SweepError(f"{path}: deck file outside {KIT} ({kit})")
        names[f"{KIT}/{path.relative_to(kit).as_posix()}"] = path
    return names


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
