import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
SITE = "CoreSiteDH"
CLASS = "CORE"
ORIENTATIONS = ("R0", "MX", "MY", "R180")
SUPPLY_USES = ("POWER", "GROUND")
SCRIPT = Path(__file__).with_name("pinaccess.tcl")
# MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the ORFS platform, unless the block sets its own
ROUTING_LAYERS = ("Metal2", "Metal5")
RUN_LIMIT_S = 600
MASTER = re.compile(r"^pinaccess: master (\S+) (\S+) (\d+) (\d+) (\d+)$")
MASTER_SITE = re.compile(r"^pinaccess: site (\S+) (\d+) (\d+)$")
PIN = re.compile(r"^pinaccess: pin (\S+) (\S+) (\d+)$")
RESULT = re.compile(r"^pinaccess: (R0|MX|MY|R180) (\S+) (?:(\d+)|none (DRT-\d+)((?: \S+)*))$")
ASSIGNMENT = re.compile(r"^(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*)$")


class PinAccessError(Exception):
    pass


# block settings

def read_config(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PinAccessError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        match = ASSIGNMENT.match(line.split("#", 1)[0].strip())
        if not match:
            continue
        name, operator, value = match.groups()
        if operator == "?=" and name in values:
            continue
        if operator == "+=":
            value = f"{values[name][0]} {value}" if name in values else value
        values[name] = (value.strip(), number)
    return values


def area(values, name, path):
    if name not in values:
        raise PinAccessError(f"{path}: no {name}")
    text, number = values[name]
    try:
        box = [float(word) for word in text.split()]
    except ValueError:
        box = []
    if len(box) != 4 or box[0] >= box[2] or box[1] >= box[3]:
        raise PinAccessError(f"{path}:{number}: {name} is not x1 y1 x2 y2 with x1 < x2 and y1 < y2: {text!r}")
    return box


def layer_pair(values, first, second, path, default=None):
    if first not in values and second not in values:
        return default
    pair = []
    for name in (first, second):
        if name not in values:
            raise PinAccessError(f"{path}: {first} and {second} must be set together")
        text, number = values[name]
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text):
            raise PinAccessError(f"{path}:{number}: {name} is not a layer name: {text!r}")
        pair.append(text)
    return tuple(pair)


@dataclass
class Block:
    die: list
    core: list
    routing_layers: tuple
    via_in_pin: tuple


def read_block(path):
    values = read_config(path)
    die = area(values, "DIE_AREA", path)
    core = area(values, "CORE_AREA", path)
    if core[0] < die[0] or core[1] < die[1] or core[2] > die[2] or core[3] > die[3]:
        raise PinAccessError(f"{path}: CORE_AREA is not inside DIE_AREA")
    routing = layer_pair(values, "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER", path, ROUTING_LAYERS)
    via_in_pin = layer_pair(values, "VIA_IN_PIN_MIN_LAYER", "VIA_IN_PIN_MAX_LAYER", path, ())
    return Block(die, core, routing, via_in_pin)


def kit_lefs(flow_home, kit=KIT):
    # the block is routed by ORFS, whose platform LEF differs from the kit's own tech LEF in the
    # Metal2 wire extension, the TopMetal1 pitch and the via rules, so no other LEF will do
    if not flow_home:
        raise PinAccessError("FLOW_HOME is not set: the check reads the tech and cell LEF of the "
                             f"ORFS platform {kit} (give --flow-home or set FLOW_HOME)")
    folder = Path(flow_home) / "platforms" / kit / "lef"
    lefs = [folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"]
    for path in lefs:
        if not path.is_file():
            raise PinAccessError(f"{path}: no such file")
    return lefs


# one OpenROAD run per cell

@dataclass
class Master:
    name: str
    kind: str
    width: int
    height: int
    dbu: int
    site: str = None
    site_width: int = 0
    site_height: int = 0
    pins: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return [pin for pin, (use, _) in self.pins.items() if use not in SUPPLY_USES]

    def microns(self, value):
        return f"{value / self.dbu:g}"


@dataclass
class CellResult:
    cell: str
    problems: list = field(default_factory=list)
    passed: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems or self.failures)


def tcl_list(items):
    return "{" + " ".join(str(item) for item in items) + "}"


def write_script(folder, cell, lefs, tracks, block):
    lines = [
        "array set pinaccess {",
        f"  cell {cell}",
        f"  lefs {tcl_list(Path(lef).resolve() for lef in lefs)}",
        f"  tracks {Path(tracks).resolve()}",
        f"  die {tcl_list(block.die)}",
        f"  core {tcl_list(block.core)}",
        f"  routing_layers {tcl_list(block.routing_layers)}",
        f"  via_in_pin {tcl_list(block.via_in_pin)}",
        "}",
        f"source {SCRIPT.resolve()}",
    ]
    for path in [*lefs, tracks, SCRIPT]:
        if re.search(r'[\s{}"\\$\[\]]', str(Path(path).resolve())):
            raise PinAccessError(f"{path}: a path with spaces or Tcl special characters")
    script = folder / "run.tcl"
    script.write_text("\n".join(lines) + "\n")
    return script


def master_problems(cell, master, log):
    problems = []
    if master.name != cell:
        problems.append(f"openroad reports master {master.name}, not {cell}, see {log}")
    if master.kind != CLASS:
        problems.append(f"{cell} is of class {master.kind}, not {CLASS}, "
                        "so the router makes no access pattern for it")
    if master.site != SITE:
        problems.append(f"{cell} is on site {master.site}, not {SITE}")
    if master.height != master.site_height:
        problems.append(f"{cell} is {master.microns(master.height)} um high, the site "
                        f"{master.microns(master.site_height)} um")
    if master.site_width <= 0:
        problems.append(f"site {master.site} has a width of {master.site_width}, see {log}")
    elif master.width <= 0:
        problems.append(f"{cell} has a width of {master.microns(master.width)} um")
    elif master.width % master.site_width:
        problems.append(f"{cell} is {master.microns(master.width)} um wide, "
                        f"{master.width / master.site_width:g} sites of {master.microns(master.site_width)} um, "
                        "not a whole number")
    if not master.signal_pins:
        problems.append(f"{cell} has no signal pin")
    for pin in master.signal_pins:
        if master.pins[pin][1] == 0:
            problems.append(f"{cell} pin {pin} has no shape")
    return problems


def judge(cell, output, returncode, log):
    result = CellResult(cell)
    master = None
    found = {}
    done = False
    for line in output.splitlines():
        if not line.startswith("pinaccess: "):
            continue
        if line == "pinaccess: done":
            done = True
            continue
        if line.startswith("pinaccess: error "):
            result.problems.append(line[len("pinaccess: error "):])
            continue

        match = MASTER.match(line)
        if match:
            if master is not None:
                result.problems.append(f"master reported twice in {log}")
            name, kind, width, height, dbu = match.groups()
            master = Master(name, kind, int(width), int(height), int(dbu))
            continue
        match = MASTER_SITE.match(line)
        if match:
            if master is None or master.site is not None:
                result.problems.append(f"site line out of place in {log}")
            else:
                master.site, master.site_width, master.site_height = match[1], int(match[2]), int(match[3])
            continue
        match = PIN.match(line)
        if match:
            if master is None or match[1] in master.pins:
                result.problems.append(f"pin line {line!r} out of place or repeated in {log}")
            else:
                master.pins[match[1]] = (match[2], int(match[3]))
            continue

        match = RESULT.match(line)
        if not match or (match[5] and match[4] != "DRT-0087"):
            result.problems.append(f"unparsed line {line!r} in {log}")
            continue
        orientation, pin, count, code, others = match.groups()
        if (orientation, pin) in found:
            result.problems.append(f"{orientation} {pin} reported twice in {log}")
        found[(orientation, pin)] = (count, code, (others or "").split())

    if returncode != 0:
        result.problems.append(f"openroad exited with status {returncode}, see {log}")
    elif not done:
        result.problems.append(f"openroad printed no end line, see {log}")
    if master is None:
        if not result.problems:
            result.problems.append(f"openroad printed no master of {cell}, see {log}")
        return result
    if master.dbu == 0:
        result.problems.append(f"openroad reports 0 database units per micron, see {log}")
        return result
    expected = {(orientation, pin) for orientation in ORIENTATIONS for pin in master.signal_pins}
    for orientation, pin in sorted(set(found) - expected):
        result.problems.append(f"{orientation} {pin} is not a signal pin of the master, see {log}")
    stopped = bool(result.problems)
    if master.site is not None:
        result.problems.extend(master_problems(cell, master, log))
    elif not stopped:
        result.problems.append(f"openroad printed no site of {cell}, see {log}")
    if stopped:
        return result

    clean = []
    for orientation in ORIENTATIONS:
        missing = [pin for pin in master.signal_pins if (orientation, pin) not in found]
        for pin in missing:
            result.problems.append(f"no result for {orientation} {pin}, see {log}")
        failures = len(result.failures)
        for pin in master.signal_pins:
            count, code, others = found.get((orientation, pin), ("", None, []))
            if code == "DRT-0087":
                beside = f" with {' '.join(others)}" if others else ""
                result.failures.append(f"{cell} {orientation} {pin}: "
                                       f"access points but no access pattern{beside} ({code})")
            elif code:
                result.failures.append(f"{cell} {orientation} {pin}: no access point ({code})")
            elif count == "0":
                result.failures.append(f"{cell} {orientation} {pin}: no preferred access point")
        if not missing and len(result.failures) == failures:
            clean.append(orientation)
    if not result.problems:
        result.passed = [f"{cell} {orientation}: pass, {' '.join(master.signal_pins)}" for orientation in clean]
    return result


def run_cell(cell, lefs, tracks, block, out, openroad):
    folder = Path(out) / cell
    folder.mkdir(parents=True)
    log = folder / "openroad.log"
    try:
        script = write_script(folder, cell, lefs, tracks, block)
    except PinAccessError as error:
        return CellResult(cell, problems=[str(error)])
    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", script.name]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        log.write_text((error.stdout or b"").decode(errors="replace"))
        return CellResult(cell, problems=[f"openroad took longer than {RUN_LIMIT_S} s, see {log}"])
    except OSError as error:
        return CellResult(cell, problems=[f"{openroad}: {error.strerror}"])
    log.write_text(run.stdout + run.stderr)
    return judge(cell, run.stdout, run.returncode, log)


def check(cells, lef_dir, config, tracks, out, openroad="openroad", jobs=3, flow_home=None):
    tool = shutil.which(openroad)
    if tool is None:
        raise PinAccessError(f"{openroad}: not found")
    if not Path(tracks).is_file():
        raise PinAccessError(f"{tracks}: no such file")
    block = read_block(config)
    kit = kit_lefs(flow_home)
    site_lef = Path(lef_dir) / "stilt_site.lef"
    if not site_lef.is_file():
        raise PinAccessError(f"{site_lef}: no such file")

    results = {}
    runs = {}
    for cell in cells:
        shutil.rmtree(Path(out) / cell, ignore_errors=True)
        lef = Path(lef_dir) / f"{cell}.lef"
        if lef.is_file():
            runs[cell] = [*kit, site_lef, lef]
        else:
            results[cell] = CellResult(cell, problems=[f"{lef}: no such file"])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(run_cell, cell, lefs, tracks, block, out, tool)
                   for cell, lefs in runs.items()}
        for cell, future in futures.items():
            results[cell] = future.result()
    return [results[cell] for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(description="detailed-router pin access of each cell in every orientation")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--config", default="block/config.mk")
    parser.add_argument("--tracks", default="block/tracks.tcl")
    parser.add_argument("--out", default="build/pin-access")
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME"),
                        help="OpenROAD-flow-scripts, whose platform LEF is read (default $FLOW_HOME)")
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--jobs", type=int, default=min(3, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.cells, arguments.lef_dir, arguments.config, arguments.tracks,
                        arguments.out, arguments.openroad, arguments.jobs, arguments.flow_home)
    except PinAccessError as error:
        print(f"pin-access: {error}", file=sys.stderr)
        return 1

    for result in results:
        for line in result.passed + result.failures:
            print(line)
        for problem in result.problems:
            print(f"{result.cell}: {problem}")

    failed = [result for result in results if result.failed]
    pins = sum(len(result.failures) for result in results)
    if failed:
        print(f"pin-access: {len(failed)} of {len(results)} cells failed, {pins} pins without access")
        return 1
    print(f"pin-access: pass, {len(results)} cells in {len(ORIENTATIONS)} orientations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
