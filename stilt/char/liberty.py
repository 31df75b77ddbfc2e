import argparse
import itertools
import json
import math
import os
import queue
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from stilt import boolean
from stilt.char.corners import (
    CORNERS, SPICEINIT, CornerError, deck_control, deck_header, kit_root, number, parse,
    prepare_folder, read_netlist, run_ngspice,
)
from stilt.library import Cell, LibraryError, function_tree, read_library as read_cell_list
from stilt.template import CELL_HEIGHT
from stilt.views.lef import LefError, cell_width, load_cell

LIBERTY_CORNERS = ("typ", "slow")
SLEWS = (0.02e-9, 0.1e-9, 0.4e-9, 1.2e-9)
LOADS = (5e-15, 50e-15, 150e-15, 600e-15)

# 20 % to 80 % of a straight ramp is 0.6 of its length
RAMP_SHARE = 0.6
START = 0.5e-9
# lsdn_x1 at the slow corner with 600 fF reaches 99 % of its rise about 36 ns after the input edge
HOLD = 50e-9
MAX_STEP = 10e-12
SETTLE = 0.1
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# the leakage states are read as the mean over the last nanosecond of a short transient
QUIET = 1e-9
LEAKAGE_STOP = 2e-9
# a supply with no device on it reads about 1e-20 A of either sign, which is solver noise, not a current
CURRENT_FLOOR = 1e-15
TIMEOUT = 300

# the input capacitance is taken at the second slew and 50 fF
CAPACITANCE_POINT = (1, 1)

DIGITS = 6


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side: tuple

    @property
    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    @property
    def label(self):
        text = f"{self.pin}->{self.output}"
        return f"{text} when {self.when}" if self.side else text


# liberty boolean functions

class Function:

    def __init__(self, text, names):
        self.text = text
        try:
            self.tree = function_tree(text, names)
        except boolean.BooleanError as error:
            raise CharError(f"the function {text!r} {error}") from None

    def __call__(self, state):
        try:
            return boolean.evaluate(self.tree, state)
        except boolean.BooleanError as error:
            raise CharError(f"cannot evaluate the function {self.text!r}: {error}") from None


# cells

def read_library(path):
    try:
        return read_cell_list(path)
    except LibraryError as error:
        raise CharError(str(error)) from None


def arcs(cell):
    function = Function(cell.function, cell.inputs)
    (output,) = cell.outputs
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            low = function({**dict(side), pin: 0})
            high = function({**dict(side), pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(Arc(pin, output, sense, side))
    if not found:
        raise CharError(f"{cell.name}: the function {cell.function!r} depends on no input")
    return found


def states(cell):
    names = list(cell.inputs)
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def state_when(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())


def supply_voltage(corner, supply):
    try:
        return corner.rail(supply.lower())
    except KeyError:
        raise CharError(f"supply {supply} has no voltage at a corner") from None


def check_ports(cell, ports):
    port_names = set(ports)
    missing = cell.pins() - port_names
    extra = port_names - cell.pins()
    if missing:
        raise CharError(f"{cell.name}: the netlist has no port {', '.join(sorted(missing))}")
    if extra:
        raise CharError(f"{cell.name}: port {', '.join(sorted(extra))} is not in the library table")


def cell_area(gds_folder, cell):
    try:
        path = Path(gds_folder) / f"{cell}.gds"
        layout, top = load_cell(path, cell)
        width = cell_width(path, layout, top)
    except LefError as error:
        raise CharError(str(error)) from None
    return round(width * CELL_HEIGHT * 1e-6, 6)


# decks

def timing(slew):
    ramp = slew / RAMP_SHARE
    first = START
    second = first + ramp + HOLD
    stop = second + ramp + HOLD
    return ramp, first, second, stop


def supply_node(supply):
    return supply.lower()


def instance(name, cell, ports, nodes):
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell.name}"


def point_names(cell):
    names = ["d1", "d2", "s1", "s2", "v0", "v1", "v2", "qin1", "qin2"]
    for supply in cell.power:
        key = supply.lower()
        names += [f"q1_{key}", f"q2_{key}"]
    return names


def point_deck(cell, ports, arc, slew, load, corner):
    ramp, first, second, stop = timing(slew)
    high = supply_voltage(corner, cell.inputs[arc.pin])
    swing = supply_voltage(corner, cell.outputs[arc.output])
    out_first = "rise" if arc.sense == "positive_unate" else "fall"
    out_second = "fall" if out_first == "rise" else "rise"

    lines = deck_header(f"{cell.name} {arc.label}, slew {slew * 1e9:g} ns, load {load * 1e15:g} fF, "
                        f"{corner.name}", cell.name, corner)

    nodes = {}
    for supply in cell.power:
        nodes[supply] = supply_node(supply)
        lines.append(f"v{supply_node(supply)} {supply_node(supply)} 0 {number(supply_voltage(corner, supply))}")
    for ground in cell.ground:
        nodes[ground] = "0"
    side = dict(arc.side)
    for pin in cell.inputs:
        if pin == arc.pin:
            nodes[pin] = "in"
            continue
        nodes[pin] = f"side_{pin.lower()}"
        level = supply_voltage(corner, cell.inputs[pin]) if side[pin] else 0
        lines.append(f"vside_{pin.lower()} side_{pin.lower()} 0 {number(level)}")
    for pin in cell.outputs:
        nodes[pin] = "out" if pin == arc.output else f"open_{pin.lower()}"

    corners_of_ramp = [(0, 0), (first, 0), (first + ramp, high), (second, high), (second + ramp, 0)]
    pwl = " ".join(f"{number(t)} {number(v)}" for t, v in corners_of_ramp)
    lines += [
        f"vin in 0 pwl({pwl})",
        instance("x0", cell, ports, nodes),
        f"cload out 0 {number(load)}",
        "",
    ]

    def cross(level, sense, after):
        return f"val={number(level)} td={number(after)} {sense}=1"

    lines += [
        f".meas tran d1 trig v(in) {cross(DELAY_LEVEL * high, 'rise', 0)}"
        f" targ v(out) {cross(DELAY_LEVEL * swing, out_first, first)}",
        f".meas tran d2 trig v(in) {cross(DELAY_LEVEL * high, 'fall', 0)}"
        f" targ v(out) {cross(DELAY_LEVEL * swing, out_second, second)}",
    ]
    for name, sense, after in (("s1", out_first, first), ("s2", out_second, second)):
        start, end = (SLEW_LOW, SLEW_HIGH) if sense == "rise" else (SLEW_HIGH, SLEW_LOW)
        lines.append(f".meas tran {name} trig v(out) {cross(start * swing, sense, after)}"
                     f" targ v(out) {cross(end * swing, sense, after)}")
    for name, at in (("v0", first), ("v1", second), ("v2", stop)):
        lines.append(f".meas tran {name} find v(out) at={number(at)}")
    for name, begin, end in (("1", first, second), ("2", second, stop)):
        lines.append(f".meas tran qin{name} integ i(vin) from={number(begin)} to={number(end)}")
        for supply in cell.power:
            key = supply.lower()
            lines.append(f".meas tran q{name}_{key} integ i(v{key}) from={number(begin)} to={number(end)}")

    lines += deck_control(f"tran {number(MAX_STEP)} {number(stop)} 0 {number(MAX_STEP)}")
    return "\n".join(lines) + "\n"


def leakage_names(cell):
    names = []
    for index, _ in enumerate(states(cell)):
        names += [f"l{index}_{supply.lower()}" for supply in cell.power]
        names += [f"o{index}_{pin.lower()}" for pin in cell.outputs]
    return names


def leakage_deck(cell, ports, corner):
    lines = deck_header(f"{cell.name} leakage, {corner.name}", cell.name, corner)
    for index, state in enumerate(states(cell)):
        nodes = {}
        lines.append(f"* {state_when(state)}")
        for supply in cell.power:
            node = f"{supply.lower()}_{index}"
            nodes[supply] = node
            lines.append(f"v{node} {node} 0 {number(supply_voltage(corner, supply))}")
        for ground in cell.ground:
            nodes[ground] = "0"
        for pin, level in state.items():
            node = f"{pin.lower()}_{index}"
            nodes[pin] = node
            voltage = supply_voltage(corner, cell.inputs[pin]) if level else 0
            lines.append(f"v{node} {node} 0 {number(voltage)}")
        for pin in cell.outputs:
            nodes[pin] = f"out_{pin.lower()}_{index}"
        lines.append(instance(f"x{index}", cell, ports, nodes))
        for supply in cell.power:
            node = f"{supply.lower()}_{index}"
            lines.append(f".meas tran l{index}_{supply.lower()} avg i(v{node})"
                         f" from={number(LEAKAGE_STOP - QUIET)} to={number(LEAKAGE_STOP)}")
        for pin in cell.outputs:
            lines.append(f".meas tran o{index}_{pin.lower()} find v(out_{pin.lower()}_{index})"
                         f" at={number(LEAKAGE_STOP)}")
        lines.append("")
    lines += deck_control(f"tran {number(MAX_STEP)} {number(LEAKAGE_STOP)} 0 {number(MAX_STEP)}")
    return "\n".join(lines) + "\n"


# measures

def measured(text, names):
    try:
        values = parse(text, names)
    except CornerError as error:
        raise CharError(str(error)) from None
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise CharError(f"no value for {', '.join(missing)}")
    return values


def settled(level, high, swing):
    if high:
        return level >= (1 - SETTLE) * swing
    return level <= SETTLE * swing


def point_figures(cell, arc, slew, load, corner, values):
    ramp, first, second, stop = timing(slew)
    high = supply_voltage(corner, cell.inputs[arc.pin])
    swing = supply_voltage(corner, cell.outputs[arc.output])
    rises_first = arc.sense == "positive_unate"
    edges = ("rise", "fall") if rises_first else ("fall", "rise")

    for name, at, want_high in (("v0", first, not rises_first), ("v1", second, rises_first),
                                ("v2", stop, not rises_first)):
        if not settled(values[name], want_high, swing):
            limit = (1 - SETTLE) * swing if want_high else SETTLE * swing
            relation = "below" if want_high else "above"
            raise CharError(f"{arc.output} is {values[name]:.4g} V at {at * 1e9:.4g} ns, "
                            f"{relation} {limit:.4g} V, so it has not settled")
    # an output may cross its 50 % before the input does (a level-down input is timed at half of
    # VDDH, while its first stage switches near half of VDD), but not before the input starts
    for name, edge in (("d1", edges[0]), ("d2", edges[1])):
        if values[name] < -ramp / 2:
            raise CharError(f"cell_{edge} = {values[name] * 1e9:.4g} ns, before the input began to move")
    for name, edge in (("s1", edges[0]), ("s2", edges[1])):
        if values[name] <= 0:
            raise CharError(f"{edge}_transition = {values[name] * 1e9:.4g} ns is not positive")

    side = dict(arc.side)
    figures = {
        f"cell_{edges[0]}": values["d1"] * 1e9,
        f"cell_{edges[1]}": values["d2"] * 1e9,
        f"{edges[0]}_transition": values["s1"] * 1e9,
        f"{edges[1]}_transition": values["s2"] * 1e9,
        "energy": {},
        "windows": {},
    }

    # the load's own charge is taken over the swing the output made inside the window, so a
    # tail left after it is not counted against the cell
    windows = (("1", edges[0], first, second, values["v1"] - values["v0"], 1),
               ("2", edges[1], second, stop, values["v2"] - values["v1"], 0))
    for name, edge, begin, end, step, level in windows:
        state = {pin: level if pin == arc.pin else side[pin] for pin in cell.inputs}
        figures["windows"][edge] = (end - begin, state_when(state))
    for supply in cell.power:
        voltage = supply_voltage(corner, supply)
        energy = {}
        for name, edge, begin, end, step, level in windows:
            # a supply's own current is negative while it delivers charge
            drawn = -values[f"q{name}_{supply.lower()}"] * voltage
            if edge == "rise" and supply == cell.outputs[arc.output]:
                drawn -= load * step * voltage
            energy[edge] = drawn * 1e12
        figures["energy"][supply] = energy

    rise_capacitance = -values["qin1"] / high * 1e12
    fall_capacitance = values["qin2"] / high * 1e12
    for edge, value in (("rise", rise_capacitance), ("fall", fall_capacitance)):
        if value <= 0:
            raise CharError(f"{arc.pin} takes {value:.4g} pF on its {edge}, not a positive capacitance")
    figures["rise_capacitance"] = rise_capacitance
    figures["fall_capacitance"] = fall_capacitance
    return figures


def leakage_figures(cell, corner, values):
    function = Function(cell.function, cell.inputs)
    (output,) = cell.outputs
    swing = supply_voltage(corner, cell.outputs[output])
    found = []
    for index, state in enumerate(states(cell)):
        when = state_when(state)
        level = values[f"o{index}_{output.lower()}"]
        if not settled(level, function(state), swing):
            raise CharError(f"{output} is {level:.4g} V with {when}, not the level of {cell.function}")
        by_supply = {}
        for supply in cell.power:
            current = -values[f"l{index}_{supply.lower()}"]
            if abs(current) < CURRENT_FLOOR:
                current = 0.0
            by_supply[supply] = current * supply_voltage(corner, supply) * 1e12
        power = sum(by_supply.values())
        if power < 0:
            raise CharError(f"negative leakage {power:.4g} pW with {when}")
        found.append({"when": when, "power_pw": power, "by_supply_pw": by_supply})
    return found


def internal_energy(figures, supply, edge, leakage):
    # energy in pJ less the leakage, in pW, of the state after the edge over the window
    length, when = figures["windows"][edge]
    by_when = {state["when"]: state for state in leakage}
    if when not in by_when:
        raise CharError(f"no leakage state {when!r}")
    return figures["energy"][supply][edge] - by_when[when]["by_supply_pw"][supply] * length


def leakage_default(leakage):
    # the mean over the input states, as in the kit's standard cells
    if not leakage:
        raise CharError("no leakage states")
    return sum(state["power_pw"] for state in leakage) / len(leakage)


def pin_capacitance(points):
    # points: (rise, fall) in pF from each arc of the pin; the greatest of all is kept
    if not points:
        raise CharError("no capacitance measured")
    rise = max(point[0] for point in points)
    fall = max(point[1] for point in points)
    return {"capacitance_pf": max(rise, fall), "rise_capacitance_pf": rise, "fall_capacitance_pf": fall}


def rounded(value):
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CharError(f"non-finite value {value}")
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    return value


# runs

@dataclass
class Job:
    cell: Cell
    ports: list
    corner: object
    arc: Arc | None = None
    arc_index: int = 0
    slew_index: int = 0
    load_index: int = 0

    @property
    def stem(self):
        if self.arc is None:
            return f"{self.cell.name}_leakage"
        return f"{self.cell.name}_arc{self.arc_index}_s{self.slew_index}_l{self.load_index}"

    @property
    def where(self):
        if self.arc is None:
            return f"{self.cell.name} {self.corner.name} leakage"
        return (f"{self.cell.name} {self.corner.name} {self.arc.label} "
                f"slew {SLEWS[self.slew_index] * 1e9:g} ns load {LOADS[self.load_index] * 1e15:g} fF")

    def deck(self):
        if self.arc is None:
            return leakage_deck(self.cell, self.ports, self.corner)
        return point_deck(self.cell, self.ports, self.arc, SLEWS[self.slew_index],
                          LOADS[self.load_index], self.corner)

    def names(self):
        return leakage_names(self.cell) if self.arc is None else point_names(self.cell)

    def figures(self, values):
        if self.arc is None:
            return leakage_figures(self.cell, self.corner, values)
        return point_figures(self.cell, self.arc, SLEWS[self.slew_index], LOADS[self.load_index],
                             self.corner, values)


def run_job(job, folder, ngspice):
    deck = f"{job.stem}.sp"
    (folder / deck).write_text(job.deck())
    try:
        output = run_ngspice(ngspice, folder, deck, job.stem, TIMEOUT)
    except CornerError as error:
        raise CharError(str(error)) from None
    try:
        return job.figures(measured(output, job.names()))
    except CharError as error:
        raise CharError(f"{error} (see {folder / (job.stem + '.out')})") from None


class Runner:
    """Runs each job in a free worker folder; a failed job gives its message instead of figures."""

    def __init__(self, folders, ngspice):
        self.free = queue.Queue()
        for folder in folders:
            self.free.put(folder)
        self.ngspice = ngspice

    def __call__(self, job):
        folder = self.free.get()
        began = time.monotonic()
        try:
            return run_job(job, folder, self.ngspice), time.monotonic() - began
        except (CharError, OSError) as error:
            return f"{job.where}: {error}"
        finally:
            self.free.put(folder)


def cell_jobs(cell, ports, corner):
    jobs = [Job(cell, ports, corner)]
    for index, arc in enumerate(arcs(cell)):
        for slew_index in range(len(SLEWS)):
            for load_index in range(len(LOADS)):
                jobs.append(Job(cell, ports, corner, arc, index, slew_index, load_index))
    return jobs


def assemble(cell, area, jobs, results):
    tables = {}
    capacitance = {pin: [] for pin in cell.inputs}
    leakage = None
    for job, (figures, _) in zip(jobs, results):
        if job.arc is None:
            leakage = figures
            continue
        arc = tables.setdefault(job.arc_index, {"arc": job.arc, "points": {}})
        arc["points"][(job.slew_index, job.load_index)] = figures
        if (job.slew_index, job.load_index) == CAPACITANCE_POINT:
            capacitance[job.arc.pin].append((figures["rise_capacitance"], figures["fall_capacitance"]))

    entries = []
    for index in sorted(tables):
        arc, points = tables[index]["arc"], tables[index]["points"]

        def table(pick):
            return [[pick(points[(s, l)]) for l in range(len(LOADS))] for s in range(len(SLEWS))]

        entry = {"related_pin": arc.pin, "pin": arc.output, "timing_sense": arc.sense, "when": arc.when}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            entry[name] = table(lambda figures, name=name: figures[name])
        entry["internal_power"] = {
            supply: {edge: table(lambda figures, s=supply, e=edge: internal_energy(figures, s, e, leakage))
                     for edge in ("rise", "fall")}
            for supply in cell.power
        }
        entries.append(entry)

    return {
        "area_um2": area,
        "inputs": {pin: pin_capacitance(points) for pin, points in capacitance.items()},
        "arcs": entries,
        "leakage": leakage,
        "leakage_default_pw": leakage_default(leakage),
    }


def write_json(path, data):
    path = Path(path)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


def default_workers():
    return max(1, (os.cpu_count() or 1) // 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stilt.char.liberty")
    parser.add_argument("--corner", required=True, choices=LIBERTY_CORNERS)
    parser.add_argument("--cells", help="comma-separated cells of the library table (default: all)")
    parser.add_argument("--library", default="cells/library.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=default_workers())
    args = parser.parse_args(argv)

    corner = CORNERS[args.corner]
    out = Path(args.out)
    target = out / f"{corner.name}.json"
    try:
        if args.workers < 1:
            raise CharError("--workers must be at least 1")
        library = read_library(args.library)
        names = list(library) if args.cells is None else [n.strip() for n in args.cells.split(",") if n.strip()]
        unknown = [name for name in names if name not in library]
        if not names or unknown:
            raise CharError(f"{', '.join(unknown) or 'no cell'} not in {args.library}")
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise CharError("ngspice not found on PATH")
        if not (kit_root() / SPICEINIT).is_file():
            raise CharError(f"{kit_root() / SPICEINIT} not found")

        cells = {}
        for name in names:
            cell = library[name]
            try:
                ports, netlist = read_netlist(Path(args.netlists) / f"{name}.spice", name)
            except CornerError as error:
                raise CharError(str(error)) from None
            check_ports(cell, ports)
            cells[name] = (cell, ports, netlist, cell_area(args.gds, name))

        out.mkdir(parents=True, exist_ok=True)
        target.unlink(missing_ok=True)
        runs = out / "runs" / corner.name
        shutil.rmtree(runs, ignore_errors=True)
        folders = []
        for index in range(args.workers):
            folder = prepare_folder(runs / f"worker{index}")
            for name, (_, _, netlist, _) in cells.items():
                (folder / f"{name}.spice").write_text(netlist)
            folders.append(folder)
    except (CharError, OSError) as error:
        print(f"stilt: char: {error}", file=sys.stderr)
        return 1

    jobs = {name: cell_jobs(cell, ports, corner) for name, (cell, ports, _, _) in cells.items()}
    runner = Runner(folders, ngspice)
    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = {name: [pool.submit(runner, job) for job in queued] for name, queued in jobs.items()}
        results = {name: [future.result() for future in queued] for name, queued in futures.items()}

    # every job runs, so the failure reported is the first in job order, whatever finished first
    failures = [result for name in results for result in results[name] if isinstance(result, str)]
    if failures:
        more = f" ({len(failures) - 1} more runs failed)" if len(failures) > 1 else ""
        print(f"stilt: char: {failures[0]}{more}", file=sys.stderr)
        return 1

    data = {
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "vddh": corner.vddh, "temp": corner.temp},
        "slews_ns": [rounded(slew * 1e9) for slew in SLEWS],
        "loads_pf": [rounded(load * 1e12) for load in LOADS],
        "cells": {},
    }
    try:
        for name, (cell, _, _, area) in cells.items():
            data["cells"][name] = rounded(assemble(cell, area, jobs[name], results[name]))
            # the area is the LEF's exactly, not a figure rounded to DIGITS
            data["cells"][name]["area_um2"] = round(area, 6)
            seconds = sum(result[1] for result in results[name])
            print(f"{name} {corner.name}: {len(jobs[name])} simulations, {seconds:.0f} s")
        write_json(target, data)
    except (CharError, OSError) as error:
        print(f"stilt: char: {error}", file=sys.stderr)
        return 1

    total = sum(len(queued) for queued in jobs.values())
    print(f"{corner.name}: {total} simulations in {time.monotonic() - began:.0f} s on {args.workers} workers, "
          f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
