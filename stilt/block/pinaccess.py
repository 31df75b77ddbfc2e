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
ORIENTATIONS = ("R0", "MX", "MY", "R180")
SUPPLY_USES = ("POWER", "GROUND")
SCRIPT = Path(__file__).with_name("pinaccess.tcl")
# MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the ORFS platform, unless the block sets its own
ROUTING_LAYERS = ("Metal2", "Metal5")
RUN_LIMIT_S = 600
RESULT = re.compile(r"^pinaccess: (\S+) (\S+) (\d+|none)(?: (\S+))?$")
ASSIGNMENT = re.compile(r"^(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*)$")
TOKEN = re.compile(r'"[^"]*"|;|[^\s;]+')


class PinAccessError(Exception):
    pass


# LEF reading

@dataclass
class Macro:
    name: str
    width: float
    height: float
    site: str
    pins: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return [pin for pin, use in self.pins.items() if use not in SUPPLY_USES]


class LefReader:
    def __init__(self, path):
        self.path = path
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise PinAccessError(f"{path}: {error.strerror}") from None
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for match in TOKEN.finditer(line.split("#", 1)[0]):
                self.tokens.append((match.group(), number))
        self.position = 0
        self.sites = {}
        self.macros = {}

    def fail(self, message):
        number = self.tokens[min(self.position, len(self.tokens) - 1)][1] if self.tokens else 1
        raise PinAccessError(f"{self.path}:{number}: {message}")

    def next(self):
        if self.position >= len(self.tokens):
            self.fail("file ends before END LIBRARY")
        token = self.tokens[self.position][0]
        self.position += 1
        return token

    def statement(self, first):
        words = [first]
        while True:
            token = self.next()
            if token == ";":
                return words
            words.append(token)

    def end(self, name=None):
        token = self.next()
        if name is not None and token != name:
            self.fail(f"END {token} closes {name}")

    def number(self, text):
        try:
            return float(text)
        except ValueError:
            self.fail(f"{text!r} is not a number")

    def size(self, words):
        if len(words) != 4 or words[2] != "BY":
            self.fail("SIZE is not of the form SIZE w BY h")
        width, height = self.number(words[1]), self.number(words[3])
        if width <= 0 or height <= 0:
            self.fail("SIZE is not positive")
        return width, height

    def read(self):
        while True:
            token = self.next()
            if token == "END":
                self.end("LIBRARY")
                break
            if token == "SITE":
                self.read_site(self.next())
            elif token == "MACRO":
                self.read_macro(self.next())
            elif token in ("UNITS", "PROPERTYDEFINITIONS"):
                self.read_until_end(token)
            else:
                self.statement(token)
        if self.position != len(self.tokens):
            self.fail("text after END LIBRARY")
        return self

    def read_until_end(self, name):
        while True:
            token = self.next()
            if token == "END":
                self.end(name)
                return
            self.statement(token)

    def read_site(self, name):
        size = None
        while True:
            token = self.next()
            if token == "END":
                self.end(name)
                break
            words = self.statement(token)
            if token == "SIZE":
                size = self.size(words)
        if size is None:
            self.fail(f"site {name} has no SIZE")
        self.sites[name] = size

    def read_macro(self, name):
        size = None
        site = None
        pins = {}
        while True:
            token = self.next()
            if token == "END":
                self.end(name)
                break
            if token == "PIN":
                pin = self.next()
                if pin in pins:
                    self.fail(f"pin {pin} of {name} is defined twice")
                pins[pin] = self.read_pin(pin)
            elif token == "OBS":
                self.read_geometry()
            else:
                words = self.statement(token)
                if token == "SIZE":
                    size = self.size(words)
                elif token == "SITE":
                    site = words[1] if len(words) == 2 else self.fail("SITE takes one name")
        if size is None:
            self.fail(f"macro {name} has no SIZE")
        if not pins:
            self.fail(f"macro {name} has no pins")
        self.macros[name] = Macro(name, size[0], size[1], site, pins)

    def read_pin(self, name):
        use = "SIGNAL"
        ports = 0
        while True:
            token = self.next()
            if token == "END":
                self.end(name)
                break
            if token == "PORT":
                ports += self.read_geometry()
            else:
                words = self.statement(token)
                if token == "USE":
                    use = words[1] if len(words) == 2 else self.fail("USE takes one value")
        if not ports:
            self.fail(f"pin {name} has no port shape")
        return use

    def read_geometry(self):
        layer = None
        shapes = 0
        while True:
            token = self.next()
            if token == "END":
                return shapes
            words = self.statement(token)
            if token == "LAYER":
                layer = words[1] if len(words) >= 2 else self.fail("LAYER takes a name")
            elif token in ("RECT", "POLYGON"):
                if layer is None:
                    self.fail(f"{token} before any LAYER")
                values = words[3:] if words[1:2] == ["MASK"] else words[1:]
                if token == "RECT":
                    wrong = len(values) != 4
                else:
                    wrong = len(values) < 6 or len(values) % 2 == 1
                if wrong:
                    self.fail(f"{token} has {len(values)} coordinates")
                for value in values:
                    self.number(value)
                shapes += 1
            elif token == "VIA":
                shapes += 1


def read_lef(path):
    return LefReader(path).read()


def read_site(path):
    lef = read_lef(path)
    if SITE not in lef.sites:
        raise PinAccessError(f"{path}: no SITE {SITE}")
    return lef.sites[SITE]


def read_macro(path, cell, site):
    lef = read_lef(path)
    if cell not in lef.macros:
        raise PinAccessError(f"{path}: no MACRO {cell}")
    macro = lef.macros[cell]
    if macro.site != SITE:
        raise PinAccessError(f"{path}: {cell} is on site {macro.site}, not {SITE}")
    if abs(macro.height - site[1]) > 1e-6:
        raise PinAccessError(f"{path}: {cell} is {macro.height} um high, the site {site[1]} um")
    if not macro.signal_pins:
        raise PinAccessError(f"{path}: {cell} has no signal pin")
    return macro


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


def kit_lefs(kit=KIT):
    # the block is run by ORFS, which reads the platform's copies of the kit's LEF
    if os.environ.get("FLOW_HOME"):
        folder = Path(os.environ["FLOW_HOME"]) / "platforms" / kit / "lef"
    else:
        folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.ref" / "sg13g2_stdcell" / "lef"
    lefs = [folder / "sg13g2_tech.lef", folder / "sg13g2_stdcell.lef"]
    for path in lefs:
        if not path.is_file():
            raise PinAccessError(f"{path}: no such file")
    return lefs


# one OpenROAD run per cell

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


def judge(cell, macro, output, returncode, log):
    result = CellResult(cell)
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
        match = RESULT.match(line)
        if not match:
            result.problems.append(f"unparsed line {line!r} in {log}")
            continue
        orientation, pin, count, code = match.groups()
        if (orientation, pin) in found:
            result.problems.append(f"{orientation} {pin} reported twice in {log}")
        found[(orientation, pin)] = (count, code)

    if returncode != 0:
        result.problems.append(f"openroad exited with status {returncode}, see {log}")
    elif not done:
        result.problems.append(f"openroad printed no end line, see {log}")
    expected = {(orientation, pin) for orientation in ORIENTATIONS for pin in macro.signal_pins}
    for orientation, pin in sorted(set(found) - expected):
        result.problems.append(f"{orientation} {pin} is not a signal pin of the LEF, see {log}")
    if result.problems:
        return result

    for orientation in ORIENTATIONS:
        missing = [pin for pin in macro.signal_pins if (orientation, pin) not in found]
        for pin in missing:
            result.problems.append(f"no result for {orientation} {pin}, see {log}")
        failures = len(result.failures)
        for pin in macro.signal_pins:
            count, code = found.get((orientation, pin), ("", None))
            if count == "none":
                result.failures.append(f"{cell} {orientation} {pin}: no access point ({code})")
            elif count == "0":
                result.failures.append(f"{cell} {orientation} {pin}: no preferred access point")
        if not missing and len(result.failures) == failures:
            result.passed.append(f"{cell} {orientation}: pass, {' '.join(macro.signal_pins)}")
    return result


def run_cell(cell, macro, lefs, tracks, block, out, openroad):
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
    return judge(cell, macro, run.stdout, run.returncode, log)


def check(cells, lef_dir, config, tracks, out, openroad="openroad", jobs=3):
    tool = shutil.which(openroad)
    if tool is None:
        raise PinAccessError(f"{openroad}: not found")
    if not Path(tracks).is_file():
        raise PinAccessError(f"{tracks}: no such file")
    block = read_block(config)
    kit = kit_lefs()
    site_lef = Path(lef_dir) / "stilt_site.lef"
    site = read_site(site_lef)

    results = {}
    runs = {}
    for cell in cells:
        shutil.rmtree(Path(out) / cell, ignore_errors=True)
        lef = Path(lef_dir) / f"{cell}.lef"
        try:
            runs[cell] = read_macro(lef, cell, site), [*kit, site_lef, lef]
        except PinAccessError as error:
            results[cell] = CellResult(cell, problems=[str(error)])

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {cell: pool.submit(run_cell, cell, macro, lefs, tracks, block, out, tool)
                   for cell, (macro, lefs) in runs.items()}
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
    parser.add_argument("--openroad", default="openroad")
    parser.add_argument("--jobs", type=int, default=min(3, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.cells, arguments.lef_dir, arguments.config, arguments.tracks,
                        arguments.out, arguments.openroad, arguments.jobs)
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
