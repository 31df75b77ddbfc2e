import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

LOAD = 50e-15
RAMP = 100e-12
START = 1e-9
HALF_PERIOD = 5e-9
MAX_STEP = 10e-12
LIMIT = 3.0e-9
SETTLE = 0.1
TIMEOUT = 600

KIT = "ihp-sg13g2"
SPICEINIT = "libs.tech/ngspice/.spiceinit"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float

    @property
    def label(self):
        if self.name.startswith("skew"):
            return f"{self.name} ({self.process})"
        return self.name

    def rail(self, name):
        return {"vdd": self.vdd, "vddh": self.vddh}[name]


CORNERS = {
    "typ": Corner("typ_1p2V_3p3V_25C", "tt", 1.20, 3.30, 25),
    "slow": Corner("slow_1p08V_3p0V_125C", "ss", 1.08, 3.00, 125),
    "fast": Corner("fast_1p32V_3p6V_m40C", "ff", 1.32, 3.60, -40),
    "skew_sf": Corner("skew_1p08V_3p6V_m40C", "sf", 1.08, 3.60, -40),
    "skew_fs": Corner("skew_1p08V_3p6V_m40C", "fs", 1.08, 3.60, -40),
}
DEFAULT_CORNERS = "fast,skew_sf,skew_fs"


@dataclass(frozen=True)
class Case:
    toggled: str
    held: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Stimulus:
    supplies: dict
    input_rail: str
    output: str
    output_rail: str
    cases: tuple


LEVEL_UP = Stimulus(
    supplies={"VDD": "vdd", "VDDH": "vddh", "VSS": "0"},
    input_rail="vdd",
    output="X",
    output_rail="vddh",
    cases=(Case("A"),),
)

# every cell is non-inverting, so an output edge follows the input edge of the same sense
STIMULI = {
    "lsup_xc_x1": LEVEL_UP,
    "lsdn_x1": Stimulus(
        supplies={"VDD": "vdd", "VSS": "0"},
        input_rail="vddh",
        output="X",
        output_rail="vdd",
        cases=(Case("A"),),
    ),
    "lsup_ccm_x1": LEVEL_UP,
    "iso_and_x1": Stimulus(
        supplies={"VDD": "vdd", "VSS": "0"},
        input_rail="vdd",
        output="X",
        output_rail="vdd",
        cases=(Case("A", {"EN": "vdd"}), Case("EN", {"A": "vdd"})),
    ),
}


@dataclass
class Edge:
    cell: str
    corner: str
    edge: str
    time: float | None
    passed: bool
    note: str = ""


# netlist

def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"netlist {path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"cannot read {path}: {error}") from None

    ports = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt" or tokens[1].lower() != cell.lower():
            continue
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            tokens += more[1:].split()
        ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
        break
    if not ports:
        raise CornerError(f"no .subckt {cell} with ports in {path}")

    return ports, spice_from_cdl("\n".join(lines) + "\n")


def spice_from_cdl(text):
    # the kit's MOS models are subcircuits, so CDL M lines become X lines,
    # and the CDL's "/" before a subcircuit name is dropped
    converted = []
    for line in text.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line
        if line[:1] in ("X", "x"):
            line = re.sub(r"\s/(?=\s)", "", line)
        converted.append(line)
    return "\n".join(converted) + "\n"


# deck

def measure_names(stimulus):
    names = []
    for index in range(len(stimulus.cases)):
        for sense in ("rise", "fall"):
            names += [f"c{index}_{sense}_time", f"c{index}_{sense}_level"]
    return names


def instance_nodes(cell, ports, stimulus, case, index):
    wanted = set(stimulus.supplies) | {case.toggled, stimulus.output} | set(case.held)
    missing = wanted - {port.upper() for port in ports}
    if missing:
        raise CornerError(f"{cell} has no port {', '.join(sorted(missing))}")

    nodes = []
    for port in ports:
        key = port.upper()
        if key in stimulus.supplies:
            nodes.append(stimulus.supplies[key])
        elif key == case.toggled:
            nodes.append(f"in{index}")
        elif key in case.held:
            nodes.append(case.held[key])
        elif key == stimulus.output:
            nodes.append(f"out{index}")
        else:
            raise CornerError(f"port {port} of {cell} has no stimulus")
    return nodes


def number(value):
    return f"{value:.6g}"


def deck_header(title, cell, corner):
    return [
        title,
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".include {cell}.spice",
        f".temp {number(corner.temp)}",
        "",
    ]


def deck_control(analysis):
    return [
        "",
        ".control",
        "set num_threads=1",
        analysis,
        "quit",
        ".endc",
        ".end",
    ]


def write_deck(cell, ports, stimulus, corner):
    stop = START + 2 * HALF_PERIOD + RAMP
    lines = deck_header(f"{cell} corner test, {corner.label}", cell, corner)

    rails = sorted({rail for rail in stimulus.supplies.values() if rail != "0"})
    for rail in rails:
        lines.append(f"v{rail} {rail} 0 {number(corner.rail(rail))}")

    high = corner.rail(stimulus.input_rail)
    swing = corner.rail(stimulus.output_rail)
    for index, case in enumerate(stimulus.cases):
        nodes = " ".join(instance_nodes(cell, ports, stimulus, case, index))
        pulse = " ".join(number(v) for v in (0, high, START, RAMP, RAMP, HALF_PERIOD - RAMP, 2 * HALF_PERIOD))
        lines += [
            "",
            f"vin{index} in{index} 0 pulse({pulse})",
            f"x{index} {nodes} {cell}",
            f"cl{index} out{index} 0 {number(LOAD)}",
        ]

        # the last crossing of the 90 % (10 %) level in the half period, together with the
        # level at its end, shows when the edge got there and that it stayed
        for sense, level, begin in (
            ("rise", (1 - SETTLE) * swing, START),
            ("fall", SETTLE * swing, START + HALF_PERIOD),
        ):
            end = begin + HALF_PERIOD
            lines += [
                f".meas tran c{index}_{sense}_time when v(out{index})={number(level)} cross=last"
                f" from={number(begin + RAMP / 2)} to={number(end)}",
                f".meas tran c{index}_{sense}_level find v(out{index}) at={number(end)}",
            ]

    lines += deck_control(f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}")
    return "\n".join(lines) + "\n"


# output

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def parse(text, names):
    if "Measurements for Transient Analysis" not in text:
        raise CornerError("no measurements in the ngspice output")

    wanted = {name.lower() for name in names}
    values = {}
    for line in text.splitlines():
        found = MEASURE.match(line)
        if not found or found.group(1).lower() not in wanted:
            continue
        name = found.group(1).lower()
        try:
            value = float(found.group(2))
        except ValueError:
            raise CornerError(f"cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CornerError(f"cannot read {line.strip()!r}")
        # batch ngspice may print the block twice, which is fine if the values agree
        if name in values and values[name] != value:
            raise CornerError(f"{name} printed twice with different values")
        values[name] = value
    return values


def judge(cell, stimulus, corner, values):
    swing = corner.rail(stimulus.output_rail)
    edges = []
    for index, case in enumerate(stimulus.cases):
        for sense, begin in (("rise", START), ("fall", START + HALF_PERIOD)):
            label = f"{stimulus.output} {sense} from {case.toggled}"
            time = values.get(f"c{index}_{sense}_time")
            level = values.get(f"c{index}_{sense}_level")
            if time is None or level is None:
                edges.append(Edge(cell, corner.label, label, None, False, "measure failed"))
                continue

            delay = time - (begin + RAMP / 2)
            if sense == "rise":
                settled = level >= (1 - SETTLE) * swing
            else:
                settled = level <= SETTLE * swing
            notes = []
            if delay < 0:
                notes.append("crossing before the input")
            if delay > LIMIT:
                notes.append(f"later than {LIMIT * 1e9:.1f} ns")
            if not settled:
                notes.append(f"left the rail, {level:.3f} V at the half period's end")
            edges.append(Edge(cell, corner.label, label, delay, not notes, ", ".join(notes)))
    return edges


def worst(edges):
    # a failed edge ranks above any passing one, then the later edge
    return max(edges, key=lambda e: (not e.passed, math.inf if e.time is None else e.time))


# runs

def kit_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit_root() / SPICEINIT, folder / ".spiceinit")
    return folder


def run_ngspice(ngspice, folder, deck, log, timeout):
    # the output goes to LOG.out and LOG.err in the folder, and only a clean exit returns it
    folder = Path(folder)
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT)
    try:
        result = subprocess.run(
            [ngspice, "-b", deck], cwd=folder, env=environment,
            capture_output=True, text=True, errors="replace", timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise CornerError(f"ngspice ran past {timeout} s") from None
    (folder / f"{log}.out").write_text(result.stdout)
    (folder / f"{log}.err").write_text(result.stderr)
    if result.returncode != 0:
        raise CornerError(f"ngspice exited with {result.returncode}, see {folder / (log + '.err')}")
    return result.stdout


def run_corner(cell, ports, netlist, stimulus, key, run_dir, ngspice):
    corner = CORNERS[key]
    try:
        folder = prepare_folder(Path(run_dir) / key)
        (folder / f"{cell}.spice").write_text(netlist)
        (folder / "deck.sp").write_text(write_deck(cell, ports, stimulus, corner))

        output = run_ngspice(ngspice, folder, "deck.sp", "ngspice", TIMEOUT)
        values = parse(output, measure_names(stimulus))
        return judge(cell, stimulus, corner, values)
    except (CornerError, OSError) as error:
        return [Edge(cell, corner.label, "-", None, False, str(error))]


def table(edges):
    rows = [("cell", "corner", "edge", "time to 10/90 %", "result", "note")]
    for e in edges:
        time = "-" if e.time is None else f"{e.time * 1e9:.3f} ns"
        rows.append((e.cell, e.corner, e.edge, time, "pass" if e.passed else "FAIL", e.note))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(v.ljust(w) for v, w in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stilt.char.corners")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--run-dir", required=True)
    parser.add_argument("--corners", default=DEFAULT_CORNERS)
    args = parser.parse_args(argv)

    try:
        if args.cell not in STIMULI:
            raise CornerError(f"no stimulus for cell {args.cell}")
        keys = [key.strip() for key in args.corners.split(",") if key.strip()]
        unknown = [key for key in keys if key not in CORNERS]
        if not keys or unknown:
            raise CornerError(f"corners must be among {', '.join(CORNERS)}")
        ports, netlist = read_netlist(args.netlist, args.cell)
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise CornerError("ngspice not found on PATH")
        if not (kit_root() / SPICEINIT).is_file():
            raise CornerError(f"{kit_root() / SPICEINIT} not found")
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1

    stimulus = STIMULI[args.cell]
    with ThreadPoolExecutor(max_workers=min(len(keys), os.cpu_count() or 1)) as pool:
        runs = pool.map(
            lambda key: run_corner(args.cell, ports, netlist, stimulus, key, args.run_dir, ngspice), keys
        )
        edges = [edge for run in runs for edge in run]

    print(table(edges))
    slowest = worst(edges)
    time = "-" if slowest.time is None else f"{slowest.time * 1e9:.3f} ns"
    print(f"worst: {slowest.corner} {slowest.edge} {time}")
    failed = [e for e in edges if not e.passed]
    print(f"{len(edges) - len(failed)} of {len(edges)} edges pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
