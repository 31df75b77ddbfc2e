import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt.block.place import PlaceError, nm, read_plan
from stilt.layers import layer_index

ROOT = Path(__file__).resolve().parents[2]
REPORT_SCRIPT = ROOT / "block" / "report.tcl"

DESIGN = "stilt_block"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"

ODB = "6_final.odb"
GDS = "6_final.gds"
RESULTS = (ODB, GDS, "6_final.v", "6_final.sdc", "6_final.spef")
BLOCK_REPORT = "block.rpt"
ROUTE_LOG = "5_2_route.log"
ROUTE_REPORT = "5_route_drc.rpt"
PDN_LOG = "2_4_floorplan_pdn.log"
PDN_MESSAGES = ("PDN-0200", "PDN-0213")
SUPPLY = "VDDH"
STRAP_LAYER = "Metal3"
STACK_CUT = "Via1"
FIXED = "FIRM"    # OpenDB's name for DEF's FIXED
PLACED = ("PLACED", "FIRM", "LOCKED", "COVER")
FILL = "CORE_SPACER"
LISTED = 5
# rails of a double-height cell, as a fraction of its height, by net
RAILS = {"VSS": (("bottom", 0.0), ("top", 1.0)), "VDD": (("middle", 0.5),)}

COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ITERATION = re.compile(r"Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_MESSAGES = ("ANT-0001", "ANT-0002")
ANTENNA_LINE = re.compile(r"\b(ANT-000[12])\b")
ANTENNA = re.compile(r"^\[INFO (ANT-000[12])\] Found (\d+) (?:pin|net) violations\.\s*$")
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\]|^Error:")
ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec")
TOLERANCE = 0.0005


class BlockError(Exception):
    pass


@dataclass
class Folders:
    logs: Path
    reports: Path
    results: Path

    @classmethod
    def of(cls, work, platform=PLATFORM, design=DESIGN, variant=VARIANT):
        work = Path(work)
        return cls(*(work / kind / platform / design / variant for kind in ("logs", "reports", "results")))


@dataclass
class Routing:
    iterations: list = field(default_factory=list)   # (iteration, violations)
    final: int | None = None
    antennas: dict = field(default_factory=dict)    # message -> violations of the last check
    problems: list = field(default_factory=list)


@dataclass
class Report:
    design: str = ""
    die: tuple = ()
    core: tuple = ()
    instances: list = field(default_factory=list)    # (name, master, type, orient, x, y, status)
    masters: dict = field(default_factory=dict)      # master -> (width, height)
    nets: dict = field(default_factory=dict)         # net -> signal type
    shapes: list = field(default_factory=list)       # (net, layer, box)
    cuts: list = field(default_factory=list)         # (net, layer, box)
    pins: list = field(default_factory=list)         # (instance, master, pin, net, layer, box)
    signals: list = field(default_factory=list)      # (net, terminals, wire entries)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: {what} is missing")
    return path.read_text(errors="replace")


# detailed routing

def route_counts(text, where):
    """The violation count after each optimization iteration, in the order of the log."""
    counts = []
    iteration = None
    for number, line in enumerate(text.splitlines(), 1):
        started = ITERATION.search(line)
        if started:
            iteration = int(started.group(1))
            continue
        if "Number of violations" not in line:
            continue
        found = COUNT.search(line)
        if not found:
            raise BlockError(f"{where}:{number}: unreadable violation count: {line.strip()}")
        counts.append((iteration, int(found.group(1))))
    return counts


def completed(text):
    """Whether DRT-0198 follows the last iteration's count, with no iteration started after it."""
    last = None
    for line in text.splitlines():
        if ITERATION.search(line) or "Number of violations" in line:
            last = "iteration"
        elif COMPLETE in line and last is not None:
            last = "complete"
    return last == "complete"


def antenna_counts(text, where):
    """The violations of the last ANT-0001 and ANT-0002 lines of the log."""
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not ANTENNA_LINE.search(line):
            continue
        found = ANTENNA.search(line.strip())
        if not found:
            raise BlockError(f"{where}:{number}: unreadable antenna count: {line.strip()}")
        counts[found.group(1)] = int(found.group(2))
    return counts


def report_violations(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def check_routing(log, report):
    routing = Routing()
    try:
        text = read_text(log, "the detailed routing log")
    except BlockError as error:
        routing.problems.append(str(error))
        return routing

    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    routing.problems += [f"{log}: detailed routing stopped: {line}" for line in errors]
    try:
        routing.iterations = route_counts(text, log)
    except BlockError as error:
        routing.problems.append(str(error))
        return routing
    if errors:
        return routing

    if not routing.iterations:
        routing.problems.append(f"{log}: no violation count")
        return routing
    routing.final = routing.iterations[-1][1]
    if routing.final:
        routing.problems.append(f"{log}: {routing.final} routing violations left after detailed routing")
    if not completed(text):
        routing.problems.append(f"{log}: detailed routing did not complete, no '{COMPLETE}' after its last "
                                f"iteration")

    try:
        routing.antennas = antenna_counts(text, log)
    except BlockError as error:
        routing.problems.append(str(error))
    else:
        for message in ANTENNA_MESSAGES:
            if message not in routing.antennas:
                routing.problems.append(f"{log}: no {message} antenna count")
            elif routing.antennas[message]:
                routing.problems.append(f"{log}: {message} found {routing.antennas[message]} antenna "
                                        f"violations in the last check")

    try:
        listed = report_violations(read_text(report, "the detailed routing report"))
    except BlockError as error:
        routing.problems.append(str(error))
        return routing
    if listed:
        routing.problems.append(f"{report}: {listed} routing violations listed")
    return routing


# power grid

def check_pdn(log):
    try:
        text = read_text(log, "the power grid log")
    except BlockError as error:
        return [str(error)]
    return [f"{log}:{number}: {line.strip()}"
            for number, line in enumerate(text.splitlines(), 1)
            if any(message in line for message in PDN_MESSAGES)]


def read_report(path):
    report = Report()
    text = read_text(path, "the block report")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "design":
                report.design = words[1]
            elif kind in ("die", "core"):
                setattr(report, kind, box(words[1:5]))
            elif kind == "inst":
                if len(words) != 8:
                    raise ValueError(words)
                report.instances.append((words[1], words[2], words[3], words[4],
                                         float(words[5]), float(words[6]), words[7]))
            elif kind == "master":
                if len(words) != 4:
                    raise ValueError(words)
                report.masters[words[1]] = (float(words[2]), float(words[3]))
            elif kind == "net":
                report.nets[words[1]] = words[2]
            elif kind == "shape":
                report.shapes.append((words[1], words[2], box(words[3:7])))
            elif kind == "cut":
                report.cuts.append((words[1], words[2], box(words[3:7])))
            elif kind == "pin":
                report.pins.append((words[1], words[2], words[3], words[4], words[5], box(words[6:10])))
            elif kind == "signal":
                if len(words) != 4:
                    raise ValueError(words)
                report.signals.append((words[1], int(words[2]), int(words[3])))
            else:
                raise ValueError(kind)
        except (IndexError, ValueError):
            raise BlockError(f"{path}:{number}: unreadable line: {line.strip()}") from None
    if not report.die or not report.core:
        raise BlockError(f"{path}: no die or core area")
    return report


def box(words):
    if len(words) != 4:
        raise ValueError(words)
    return tuple(float(word) for word in words)


def check_supply(report, net=SUPPLY, layer=STRAP_LAYER):
    """The supply net has shapes on the strap layer, and one of them covers each strap exactly."""
    if net not in report.nets:
        return [f"no {net} net in the final database"]
    stripes = [shape for name, on, shape in report.shapes if name == net and on == layer]
    if not stripes:
        return [f"{net} has no {layer} shape in the final database"]

    problems = []
    for instance, master, pin, joined, on, strap in report.pins:
        if pin != net or on != layer:
            continue
        if joined != net:
            problems.append(f"{instance} ({master}): pin {pin} is on net {joined}, not {net}")
        elif not any(covers(stripe, strap) for stripe in stripes):
            centre = (strap[1] + strap[3]) / 2
            problems.append(f"{instance} ({master}): {net} strap at y = {centre:.3f} um, from x = "
                            f"{strap[0]:.3f} to {strap[2]:.3f} um, has no {layer} stripe on its centre line")
    return problems


def covers(stripe, strap):
    same_line = abs((stripe[1] + stripe[3]) - (strap[1] + strap[3])) / 2 <= TOLERANCE
    return (same_line and stripe[3] - stripe[1] >= strap[3] - strap[1] - TOLERANCE
            and stripe[0] <= strap[0] + TOLERANCE and stripe[2] >= strap[2] - TOLERANCE)


def straps(report, net=SUPPLY, layer=STRAP_LAYER):
    return [(instance, master, strap) for instance, master, pin, _, on, strap in report.pins
            if pin == net and on == layer]


def check_gds(path, report, design=DESIGN, net=SUPPLY, layer=STRAP_LAYER):
    """The GDS opens, its only top cell is the design, and Metal3 of that cell covers each supply strap."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: unreadable GDS: {error}"]
    tops = sorted(cell.name for cell in layout.top_cells())
    if tops != [design]:
        return [f"{path}: top cell {', '.join(tops) or 'none'}, not {design}"]
    wanted = straps(report, net, layer)
    if not wanted:
        return [f"{path}: no {net} strap on {layer} in the block report to look for"]

    # only the top cell's own shapes count, because every strap is drawn on Metal3 in its cell
    top = layout.cell(design)
    metal = db.Region(top.shapes(layer_index(layout, layer)))
    problems = []
    for instance, master, strap in wanted:
        area = db.Region(db.DBox(*strap).to_itype(layout.dbu))
        if not (area - metal).is_empty():
            problems.append(f"{path}: {instance} ({master}): {net} strap from x = {strap[0]:.3f} to "
                            f"{strap[2]:.3f} um at y = {(strap[1] + strap[3]) / 2:.3f} um is not covered by "
                            f"{layer} of {design}")
    return problems


# the routed database

def check_database(report, design=DESIGN):
    """The final database holds the design, a wire on every signal net of two or more terminals, and
    placed fill."""
    problems = []
    if report.design != design:
        problems.append(f"the final database holds {report.design or 'no design'}, not {design}")

    routable = [name for name, terminals, _ in report.signals if terminals > 1]
    unrouted = [name for name, terminals, entries in report.signals if terminals > 1 and entries == 0]
    if not routable:
        problems.append("no signal net of two or more terminals in the final database")
    elif unrouted:
        listed = ", ".join(unrouted[:LISTED]) + (", ..." if len(unrouted) > LISTED else "")
        problems.append(f"{len(unrouted)} of {len(routable)} signal nets have no wire in the final database: "
                        f"{listed}")

    if not any(kind == FILL and status in PLACED for _, _, kind, *_, status in report.instances):
        problems.append(f"no placed fill instance ({FILL}) in the final database")
    return problems


def check_cells(report, cells):
    used = {master for _, master, *_ in report.instances}
    return [f"{cell}: no instance in the final database" for cell in cells if cell not in used]


# rail stacks over the fixed instances

def check_stacks(report, plan):
    """Every fixed instance sits where the plan put it and has a stack's Via1 of its stripe's net on
    each of its rails of that net. Returns the problems and a line for each rail."""
    problems = []
    lines = []
    placed = {instance[0]: instance for instance in report.instances}
    for fixed in plan:
        title = f"{fixed.instance} ({fixed.master})"
        if fixed.instance not in placed:
            problems.append(f"{title}: not in the final database")
            continue
        _, master, _, orientation, x, y, status = placed[fixed.instance]
        if master != fixed.master:
            problems.append(f"{title}: is a {master} in the final database")
            continue
        if (status != FIXED or orientation != fixed.orientation or abs(x - fixed.x) > TOLERANCE
                or abs(y - fixed.y) > TOLERANCE):
            problems.append(f"{title}: {status} {orientation} at ({x:.3f}, {y:.3f}), not {FIXED} "
                            f"{fixed.orientation} at ({fixed.x:.3f}, {fixed.y:.3f})")
            continue
        if master not in report.masters:
            problems.append(f"{title}: no size of {master} in the block report")
            continue
        width, height = report.masters[master]

        left, right = nm(x), nm(x + width)
        for rail, fraction in RAILS[fixed.net]:
            level = y + fraction * height
            cuts = [cut for net, layer, cut in report.cuts
                    if net == fixed.net and layer == STACK_CUT and nm(cut[1]) < nm(level) < nm(cut[3])
                    and nm(cut[0]) < right and nm(cut[2]) > left]
            where = f"{fixed.net} {STACK_CUT} on its {rail} rail at y = {level:.3f} um"
            if cuts:
                lines.append(f"{title} under the {fixed.net} stripe: {len(cuts)} {where}, "
                             f"x {min(cut[0] for cut in cuts):.3f} to {max(cut[2] for cut in cuts):.3f} um")
            else:
                problems.append(f"{title} under the {fixed.net} stripe: no {where}")
    return problems, lines


# results

def collect(folders, out):
    """Copies the final results of the run's own results folder and lists those missing."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in RESULTS + (BLOCK_REPORT,):
        (out / name).unlink(missing_ok=True)
    problems = []
    for name in RESULTS:
        source = folders.results / name
        if source.is_file():
            shutil.copy2(source, out / name)
        else:
            problems.append(f"{source}: missing")
    return problems


def write_report(odb, path, openroad="openroad"):
    environment = dict(os.environ, BLOCK_ODB=str(odb), BLOCK_REPORT=str(path))
    try:
        run = subprocess.run([openroad, "-no_init", "-exit", str(REPORT_SCRIPT)], env=environment,
                             capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BlockError(f"{odb}: cannot run {openroad}: {error}") from None
    if run.returncode != 0 or not Path(path).is_file():
        lines = (run.stdout + run.stderr).strip().splitlines()
        raise BlockError(f"{odb}: the block report failed: {lines[-1] if lines else run.returncode}")


def flow_errors(logs, skip=(ROUTE_LOG,)):
    """The error lines of the ORFS steps, for a flow that stopped; detailed routing has its own check."""
    found = []
    for log in sorted(Path(logs).glob("*.log")):
        if log.name in skip:
            continue
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            if ERROR.search(line):
                found.append(f"{log}:{number}: {line.strip()}")
    return found


def stage_times(logs):
    """The elapsed time of every ORFS step that wrote a log, in the order of the flow."""
    times = []
    for log in sorted(Path(logs).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            found = ELAPSED.match(line)
            if found:
                hours, minutes, seconds = found.groups()
                times.append((log.stem, int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)))
                break
        else:
            times.append((log.stem, None))
    return times


def summary(report, cells):
    lines = []
    width = report.die[2] - report.die[0]
    height = report.die[3] - report.die[1]
    lines.append(f"die {width:.2f} x {height:.2f} um, core {report.core[2] - report.core[0]:.2f} x "
                 f"{report.core[3] - report.core[1]:.2f} um at ({report.core[0]:.2f}, {report.core[1]:.2f})")

    masters = Counter(master for _, master, *_ in report.instances)
    stilt = {name: count for name, count in masters.items() if name in cells}
    filler = {name: count for name, count in masters.items()
              if name.startswith(("sg13g2_fill", "sg13g2_decap"))}
    logic = {name: count for name, count in masters.items() if name not in stilt and name not in filler}
    lines.append(f"instances {len(report.instances)}: {sum(stilt.values())} STILT, {sum(logic.values())} kit "
                 f"logic, {sum(filler.values())} kit fill and decap")
    for title, group in (("STILT", stilt), ("kit logic", logic), ("kit fill", filler)):
        listed = ", ".join(f"{name} {count}" for name, count in sorted(group.items()))
        lines.append(f"  {title}: {listed or 'none'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="judge an ORFS run of the routed block")
    parser.add_argument("cells", nargs="*", help="drawn cells of the library, each placed in the block")
    parser.add_argument("--work", required=True, help="ORFS WORK_HOME of the run")
    parser.add_argument("--out", required=True, help="folder for the final results")
    parser.add_argument("--fixed", required=True, help="instances fixed under the stripes, from stilt.block.place")
    parser.add_argument("--flow-status", type=int, default=0, help="exit status of the ORFS make")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--platform", default=PLATFORM)
    parser.add_argument("--openroad", default="openroad")
    arguments = parser.parse_args(argv)
    if not arguments.cells:
        parser.error("no drawn cells named")

    folders = Folders.of(arguments.work, arguments.platform, arguments.design)
    out = Path(arguments.out)
    problems = []
    try:
        plan = read_plan(arguments.fixed)
    except PlaceError as error:
        problems.append(str(error))
        plan = None

    print("block: ORFS steps")
    for step, seconds in stage_times(folders.logs):
        print(f"  {step:<24} {'unfinished' if seconds is None else f'{seconds:7.2f} s'}")
    if arguments.flow_status:
        problems.append(f"ORFS stopped with status {arguments.flow_status}")
        problems += flow_errors(folders.logs)

    routing = check_routing(folders.logs / ROUTE_LOG, folders.reports / ROUTE_REPORT)
    if routing.iterations:
        counts = ", ".join(f"{iteration}: {count}" for iteration, count in routing.iterations)
        print(f"block: detailed routing violations after each iteration: {counts}")
    if routing.antennas:
        counts = ", ".join(f"{message} {count}" for message, count in sorted(routing.antennas.items()))
        print(f"block: antenna violations in the last check: {counts}")
    problems += routing.problems
    problems += check_pdn(folders.logs / PDN_LOG)

    copied = collect(folders, out)
    problems += copied

    odb = out / ODB
    if odb.is_file():
        try:
            write_report(odb, out / BLOCK_REPORT, arguments.openroad)
            report = read_report(out / BLOCK_REPORT)
        except BlockError as error:
            problems.append(str(error))
        else:
            for line in summary(report, arguments.cells):
                print(f"block: {line}")
            problems += check_database(report, arguments.design)
            problems += check_cells(report, arguments.cells)
            problems += check_supply(report)
            if (out / GDS).is_file():
                problems += check_gds(out / GDS, report, arguments.design)
            if plan is not None:
                stacks, lines = check_stacks(report, plan)
                for line in lines:
                    print(f"block: {line}")
                problems += stacks

    for problem in problems:
        print(f"block: {problem}")
    if problems:
        print(f"block: {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print("block: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
