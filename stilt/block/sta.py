import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "sta.tcl"
KIT_LIBERTY_DIR = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"

# kit library of each corner, in the file of the same name
CORNERS = {
    "typ_1p2V_3p3V_25C": "sg13g2_stdcell_typ_1p20V_25C",
    "slow_1p08V_3p0V_125C": "sg13g2_stdcell_slow_1p08V_125C",
}
CHECKS = {"max": "setup", "min": "hold"}
STA_TIMEOUT_S = 1800
SINGLE_SECTIONS = ("corner", "library stilt", "library kit", "netlist", "link", "instances", "sdc", "spef",
                   "annotation", "floating", "checks", "setup", "worst max", "hold", "worst min", "end")


class TimingError(Exception):
    pass


@dataclass
class TimedPath:
    check: str
    group: str
    start: str
    end: str
    slack: float
    instances: tuple = ()


@dataclass
class CornerTiming:
    name: str
    warnings: dict = field(default_factory=dict)
    libraries: dict = field(default_factory=dict)
    cells: int = 0
    stilt_cells: dict = field(default_factory=dict)
    floating: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)
    stilt_paths: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def fail(self, message):
        self.problems.append(message)


# sta output

def split_sections(text):
    """(header, lines) for every "%% " header line; lines before the first header go under None."""
    sections = [(None, [])]
    for line in text.splitlines():
        if line.startswith("%% "):
            sections.append((line[3:].strip(), []))
        elif line.strip():
            sections[-1][1].append(line)
    return sections


def slack_ns(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"slack {value!r} is not a finite number")
    return value * 1e9


def read_worst(lines, delay):
    """Slack in ns of one report_worst_slack section."""
    match = len(lines) == 1 and re.fullmatch(rf"worst slack {delay} (\S+)", lines[0].strip())
    if not match:
        raise ValueError(f"worst {delay}: report not parsed")
    try:
        slack = float(match.group(1))
    except ValueError:
        raise ValueError(f"worst {delay}: slack {match.group(1)!r} is not a number") from None
    if not math.isfinite(slack):
        raise ValueError(f"worst {delay}: slack {match.group(1)} is not a finite number")
    return slack


def slacks_agree(path, reported):
    """Worst slack of the path report against report_worst_slack's, both in ns."""
    if not (math.isfinite(path) and math.isfinite(reported)):
        return False
    # the path report gives four significant digits, report_worst_slack four decimals
    return abs(path - reported) <= 1e-3 * abs(reported) + 1e-4


def read_paths(lines, delay, label):
    """Paths of one report_checks -format json section, slack in ns."""
    try:
        data = json.loads("\n".join(lines))
        checks = data["checks"]
        if not isinstance(checks, list):
            raise ValueError("checks is not a list")
        paths = []
        for check in checks:
            if check["path_type"] != delay:
                raise ValueError(f"path type {check['path_type']!r} in a {delay} report")
            instances = tuple(step["instance"] for step in check["source_path"] if step["instance"])
            paths.append(TimedPath(CHECKS[delay], str(check["path_group"]), str(check["startpoint"]),
                                   str(check["endpoint"]), slack_ns(check["slack"]), instances))
    except (ValueError, KeyError, TypeError) as error:
        detail = f"missing {error}" if isinstance(error, KeyError) else str(error)
        raise ValueError(f"{label}: report not parsed ({detail})") from None
    return paths


def read_annotation(lines):
    """Driver pins without parasitics, from report_parasitic_annotation -report_unannotated."""
    pins = {"unannotated": [], "partially unannotated": []}
    counts = {}
    current = None
    for line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            current = match.group(2)
            if current in counts:
                raise ValueError(f"annotation: {line.strip()!r} twice")
            counts[current] = int(match.group(1))
        elif current and line.startswith(" ") and line.strip():
            pins[current].append(line.strip())
        else:
            raise ValueError(f"annotation: line not parsed: {line!r}")
    for kind in pins:
        if kind not in counts:
            raise ValueError(f"annotation: no count of {kind} drivers")
        if counts[kind] != len(pins[kind]):
            raise ValueError(f"annotation: {counts[kind]} {kind} drivers counted but {len(pins[kind])} listed")
    return pins


def library_names(corner):
    """The library that each Liberty file read at a corner must hold."""
    return {"stilt": f"stilt_{corner}", "kit": CORNERS[corner]}


def parse_output(corner, text, returncode=0, cells=()):
    """Judge the output of block/sta.tcl at one corner. Every problem is listed in timing.problems.

    Every cell named in cells must have an instance in the netlist."""
    timing = CornerTiming(corner)
    if returncode < 0:
        timing.fail(f"sta ended on signal {-returncode}")
    elif returncode != 0:
        timing.fail(f"sta exited with status {returncode}")

    sections = split_sections(text)
    for line in sections[0][1]:
        timing.fail(f"line before the first section: {line.strip()}")
    seen = {}
    reported_through = set()
    pins = None
    worst_reported = {}

    for header, lines in sections[1:]:
        kind, _, argument = header.partition(" ")
        if kind == "worst":
            key = header
        elif kind == "library":
            key = f"library {argument.partition(' ')[0]}"
        else:
            key = kind
        if key in SINGLE_SECTIONS:
            seen[key] = seen.get(key, 0) + 1
        try:
            if kind == "error":
                timing.fail(argument)
            elif kind == "corner":
                if argument != corner:
                    timing.fail(f"corner {argument!r} reported for {corner!r}")
                for line in lines:
                    timing.fail(f"corner: line not parsed: {line.strip()}")
            elif kind == "liberty":
                timing.warnings[argument] = []
                for line in lines:
                    if re.match(r"Warning( \d+)?: ", line):
                        timing.warnings[argument].append(line.rstrip())
                    timing.fail(f"liberty {argument}: {line.strip()}")
            elif kind == "library":
                role, _, path = argument.partition(" ")
                if role not in ("stilt", "kit") or not path:
                    raise ValueError(f"section {header!r} not parsed")
                timing.libraries[role] = (path, [line.strip() for line in lines])
            elif kind in ("netlist", "link", "sdc", "spef", "checks"):
                for line in lines:
                    timing.fail(f"{kind}: {line.strip()}")
            elif kind == "instances":
                read_instances(lines, timing)
            elif kind == "annotation":
                pins = read_annotation(lines)
            elif kind == "floating":
                for line in lines:
                    if len(line.split()) == 1:
                        timing.floating.append(line.strip())
                    else:
                        timing.fail(f"floating: line not parsed: {line!r}")
            elif kind in ("setup", "hold"):
                delay = "max" if kind == "setup" else "min"
                paths = read_paths(lines, delay, kind)
                if not paths:
                    timing.fail(f"{kind}: no timed path")
                else:
                    timing.worst[kind] = min(paths, key=lambda path: path.slack)
            elif kind == "worst":
                worst_reported[argument] = read_worst(lines, argument)
            elif kind == "through":
                parts = argument.rsplit(" ", 2)
                if len(parts) != 3 or parts[2] not in CHECKS:
                    raise ValueError(f"section {header!r} not parsed")
                instance, cell, delay = parts
                reported_through.add((instance, delay))
                read_through(lines, instance, cell, delay, timing)
            elif kind == "end":
                for line in lines:
                    timing.fail(f"after the end: {line.strip()}")
            else:
                raise ValueError(f"section {header!r} not parsed")
        except ValueError as error:
            timing.fail(str(error))

    # sections missing after a cut are left out, because the cut is the problem
    stopped = sections[-1][0] != "end"
    for name in SINGLE_SECTIONS:
        if seen.get(name, 0) > 1 or (seen.get(name, 0) == 0 and not stopped):
            timing.fail(f"{seen.get(name, 0)} {name} sections instead of one")
    if sections[-1][0] is None:
        timing.fail("the output stops before its end, with no section")
    elif stopped:
        timing.fail(f"the output stops before its end, in section {sections[-1][0]!r}")
    if not timing.warnings:
        timing.fail("no Liberty file was read")

    for role, expected in library_names(corner).items():
        if role not in timing.libraries:
            continue
        path, names = timing.libraries[role]
        if names != [expected]:
            found = f"library {', '.join(names)}" if names else "no library"
            timing.fail(f"{path}: {found} where the {role} Liberty of corner {corner} is {expected}")

    linked = set(timing.stilt_cells.values())
    if seen.get("instances") and not linked:
        timing.fail("the netlist holds no STILT cell")
    for cell in dict.fromkeys(cells):
        if seen.get("instances") and cell not in linked:
            timing.fail(f"{cell}: no instance in the netlist")

    if pins is not None:
        floating = set(timing.floating)
        for pin in pins["unannotated"]:
            if pin not in floating:
                timing.fail(f"{pin}: net without parasitics")
        for pin in pins["partially unannotated"]:
            timing.fail(f"{pin}: net with partial parasitics")

    for instance, cell in timing.stilt_cells.items():
        for delay in CHECKS:
            if (instance, delay) not in reported_through:
                timing.fail(f"{instance} ({cell}): no {CHECKS[delay]} report through it")

    for delay, check in CHECKS.items():
        path = timing.worst.get(check)
        reported = worst_reported.get(delay)
        if path is None or reported is None:
            continue
        if not slacks_agree(path.slack, reported):
            timing.fail(f"worst {check} slack {path.slack:.4f} ns in the path report, "
                        f"{reported:.4f} ns from report_worst_slack")

    negative = [path for path in list(timing.worst.values()) + [path for _, _, path in timing.stilt_paths]
                if path.slack < 0]
    for message in dict.fromkeys(f"{path.check} slack {path.slack:.3f} ns from {path.start} to {path.end}"
                                 for path in negative):
        timing.fail(message)
    return timing


def read_instances(lines, timing):
    count = None
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == "stilt":
            timing.stilt_cells[words[1]] = words[2]
        elif len(words) == 3 and words[0] == "unlinked":
            timing.fail(f"{words[1]}: cell {words[2]} is in no Liberty file")
        elif len(words) == 2 and words[0] == "count" and words[1].isdigit():
            count = int(words[1])
        else:
            raise ValueError(f"instances: line not parsed: {line!r}")
    if count is None:
        raise ValueError("instances: no count")
    timing.cells = count


def read_through(lines, instance, cell, delay, timing):
    paths = read_paths(lines, delay, f"{instance} {delay}")
    if not paths:
        timing.fail(f"{instance} ({cell}): no timed {CHECKS[delay]} path through it")
    for path in paths:
        if instance not in path.instances:
            raise ValueError(f"{instance} {delay}: path from {path.start} to {path.end} does not pass it")
        timing.stilt_paths.append((instance, cell, path))


# inputs

def top_module(netlist):
    names = re.findall(r"^\s*module\s+(\\\S+|[A-Za-z_][\w$]*)", netlist.read_text(errors="replace"), re.M)
    if len(names) != 1:
        raise TimingError(f"{netlist}: {len(names)} modules, name the top one with --top")
    return names[0].lstrip("\\")


def liberty_files(corner, kit_dir, lib_dir):
    return Path(kit_dir) / f"{CORNERS[corner]}.lib", Path(lib_dir) / f"stilt_{corner}.lib"


def check_inputs(paths):
    missing = [str(path) for path in paths if not Path(path).is_file()]
    if missing:
        raise TimingError(f"no such file: {', '.join(missing)}")


def run_corner(corner, files, sta, run_dir, cells=()):
    kit, stilt = liberty_files(corner, files["kit_dir"], files["lib_dir"])
    environment = dict(os.environ, STA_CORNER=corner, STA_STILT_LIBERTY=str(stilt), STA_KIT_LIBERTY=str(kit),
                       STA_NETLIST=str(files["netlist"]), STA_TOP=files["top"], STA_SDC=str(files["sdc"]),
                       STA_SPEF=str(files["spef"]), STA_RUN_DIR=str(run_dir))
    command = [sta, "-no_init", "-no_splash", "-exit", str(files["script"])]
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        timing = CornerTiming(corner)
        timing.fail(f"sta did not end within {STA_TIMEOUT_S} s")
        return timing
    (Path(run_dir) / f"{corner}.log").write_text(done.stdout + done.stderr)
    timing = parse_output(corner, done.stdout, done.returncode, cells)
    for line in done.stderr.splitlines():
        if line.strip():
            timing.fail(f"sta: {line.strip()}")
    return timing


def sha256(path):
    # the SPEF's *DATE line changes on every extraction, so it is left out of the digest
    data = Path(path).read_bytes()
    if Path(path).suffix == ".spef":
        data = b"".join(line for line in data.splitlines(keepends=True) if not line.startswith(b"*DATE"))
    return hashlib.sha256(data).hexdigest()


def sta_version(sta):
    try:
        done = subprocess.run([sta, "-version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() or "unknown"


# report

def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def literal(text):
    return f"``{text}``"


def shown(path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/")
    return "$PDK_ROOT" + path[len(pdk_root):] if path.startswith(pdk_root + "/") else path


def stilt_rows(timings):
    """One row per STILT instance, startpoint and endpoint, with its slack at every corner and check."""
    rows = {}
    for column, timing in enumerate(timings):
        for instance, cell, path in timing.stilt_paths:
            key = (instance, cell, path.start, path.end)
            slots = rows.setdefault(key, ["-"] * (2 * len(timings)))
            slots[2 * column + (0 if path.check == "setup" else 1)] = f"{path.slack:.3f}"
    return [list(key) + slots for key, slots in sorted(rows.items())]


def write_report(path, command, top, inputs, version, run_dir, timings, problems):
    lines = ["Block timing", "============", ""]
    lines += [f"The routed block {literal(top)} is timed by OpenSTA with its own SDC and SPEF at both Liberty",
              "corners, on the kit's standard-cell Liberty and STILT's. Slacks are in ns.", ""]
    if problems:
        lines += ["The run failed for the reasons listed under Failures.", ""]
    else:
        lines += ["The run passed, so at both corners:", "",
                  "- each Liberty file holds the library of its corner, and OpenSTA read it and the netlist",
                  "  without a warning",
                  "- every instance is linked to a Liberty cell, and each STILT cell named by ``--cells`` has an",
                  "  instance",
                  "- every connected net has parasitics, and check_setup finds nothing unconstrained",
                  "- every slack is a finite number and none is negative", ""]
    lines += [f"This file is written by {literal('make block-sta')} and is not edited by hand. Its run was::", "",
              f"   {command}", ""]
    lines += simple_table(["input", "sha256"], [[literal(shown(name)), digest[:16]] for name, digest in inputs])
    lines.append("")
    if timings:
        lines += [f"OpenSTA {version} timed the block. Its logs and full path reports are in {literal(run_dir)}.", ""]
        lines += slack_lines(timings) + stilt_lines(timings) + warning_lines(timings)
    else:
        lines += ["OpenSTA did not run.", ""]
    if problems:
        lines += ["Failures", "--------", ""] + [f"- {problem}" for problem in problems] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


def slack_lines(timings):
    rows = []
    for timing in timings:
        for check in CHECKS.values():
            worst = timing.worst.get(check)
            if worst:
                rows.append([timing.name, check, f"{worst.slack:.3f}", worst.start, worst.end])
            else:
                rows.append([timing.name, check, "-", "-", "-"])
    lines = ["Slack", "-----", ""]
    lines += simple_table(["corner", "check", "slack", "startpoint", "endpoint"], rows) + [""]
    timing = timings[0]
    if timing.cells:
        lines += [f"STILT cells make up {len(timing.stilt_cells)} of the netlist's {timing.cells} instances.",
                  f"{len(timing.floating)} output pins are left unconnected and carry no parasitics.", ""]
    return lines


def stilt_lines(timings):
    lines = ["Paths through STILT cells", "-------------------------", ""]
    rows = stilt_rows(timings)
    if not rows:
        return lines + ["No path through a STILT cell was timed.", ""]
    header = ["instance", "cell", "startpoint", "endpoint"]
    for timing in timings:
        short = timing.name.split("_")[0]
        header += [f"{short} setup", f"{short} hold"]
    lines += ["The worst path to each endpoint that passes through a STILT cell:", ""]
    return lines + simple_table(header, rows) + [""]


def warning_lines(timings):
    lines = ["Liberty warnings", "----------------", ""]
    warned = False
    for timing in timings:
        for file, warnings in timing.warnings.items():
            if warnings:
                warned = True
                lines += [f"{literal(shown(file))} at {timing.name}::", ""]
                lines += [f"   {warning}" for warning in warnings] + [""]
    if not warned:
        read = sum(len(timing.warnings) for timing in timings)
        lines += [f"OpenSTA read every Liberty file of the run ({read} reads) without a warning.", ""]
    return lines


# command line

def main(argv=None):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(prog="python3 -m stilt.block.sta",
                                     description="Time the routed block at both Liberty corners with OpenSTA.")
    parser.add_argument("--netlist", required=True, help="routed netlist (6_final.v)")
    parser.add_argument("--sdc", required=True, help="constraints (6_final.sdc)")
    parser.add_argument("--spef", required=True, help="parasitics (6_final.spef)")
    parser.add_argument("--top", help="top module (default: the only module of the netlist)")
    parser.add_argument("--cells", nargs="+", default=[], metavar="CELL",
                        help="STILT cells that must have an instance in the netlist")
    parser.add_argument("--kit-lib-dir", default=str(pdk_root / KIT_LIBERTY_DIR), help="kit standard-cell Liberty")
    parser.add_argument("--lib-dir", default="lib", help="folder of stilt_CORNER.lib")
    parser.add_argument("--script", default=str(SCRIPT), help="OpenSTA script")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary")
    parser.add_argument("--run-dir", required=True, help="folder for the logs")
    parser.add_argument("--report", required=True, help="report to write (block/timing.rst)")
    args = parser.parse_args(argv)

    command = " ".join(["python3 -m stilt.block.sta"] + (argv if argv is not None else sys.argv[1:]))
    files = {"netlist": Path(args.netlist), "sdc": Path(args.sdc), "spef": Path(args.spef),
             "kit_dir": args.kit_lib_dir, "lib_dir": args.lib_dir, "script": Path(args.script)}
    liberty = [file for corner in CORNERS for file in liberty_files(corner, args.kit_lib_dir, args.lib_dir)]
    inputs = [files["netlist"], files["sdc"], files["spef"]] + liberty
    timings = []
    problems = []
    top = args.top or "-"
    version = "-"
    try:
        sta = shutil.which(args.sta)
        if not sta:
            raise TimingError(f"{args.sta}: not found on PATH")
        check_inputs(inputs + [files["script"]])
        top = files["top"] = args.top or top_module(files["netlist"])
        version = sta_version(sta)
        Path(args.run_dir).mkdir(parents=True, exist_ok=True)
        for corner in CORNERS:
            timing = run_corner(corner, files, sta, args.run_dir, args.cells)
            timings.append(timing)
            problems += [f"{corner}: {problem}" for problem in timing.problems]
    except TimingError as error:
        problems.append(str(error))
    except OSError as error:
        problems.append(f"{error.filename or args.run_dir}: {error.strerror or error}")

    hashes = [(str(path), sha256(path) if Path(path).is_file() else "missing") for path in inputs]
    try:
        write_report(args.report, command, top, hashes, version, args.run_dir, timings, problems)
    except OSError as error:
        problems.append(f"{args.report}: cannot write the report ({error.strerror or error})")

    for timing in timings:
        for check in CHECKS.values():
            worst = timing.worst.get(check)
            if worst:
                print(f"{timing.name} {check} {worst.slack:.3f} ns {worst.start} -> {worst.end}")
    for problem in problems:
        print(f"stilt: blocksta: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
