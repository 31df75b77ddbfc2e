import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.layers import LAYERS
from stilt.block.pinaccess import PinAccessError, read_block
from stilt.rules import RuleError, load_rules

# Metal2 pad of the platform's rail stack, five Via1 cuts under a 2.2 um TopMetal1 stripe
PAD = 1.84
FIRST_ROW = 4
NETS = ("VDD", "VSS")
NM = 1000

INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(")
PLAN_LINE = re.compile(r"^fix_cell (\S+) (\S+) (VDD|VSS) (R0|MX|MY|R180) (-?\d+\.\d{3}) (-?\d+\.\d{3})$")


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    layer: str
    x1: float
    x2: float


@dataclass
class Cell:
    name: str
    width: float
    crossings: list = field(default_factory=list)


@dataclass(frozen=True)
class Fixed:
    instance: str
    master: str
    net: str
    orientation: str
    x: float
    y: float


@dataclass
class Placement:
    fixed: Fixed
    covered: list


def nm(value):
    return round(value * NM)


# rail crossings of a built cell

def read_cell(path, name, band):
    """band: the VDD rail's band (low, high) in nm, as the generator keeps it."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlaceError(f"{path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(name)
    if top is None:
        raise PlaceError(f"{path}: no cell {name}")

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise PlaceError(f"{path}: {name} has no prBoundary")
    scale = layout.dbu
    if (boundary.left, boundary.bottom) != (0, 0) \
            or abs(boundary.height() * scale - template.CELL_HEIGHT / NM) > 1e-6:
        raise PlaceError(f"{path}: {name} does not span one double-height row from (0, 0)")

    rail = round(template.ROW_HEIGHT / NM / scale)
    band = db.Region(db.Box(boundary.left, round(band[0] / NM / scale),
                            boundary.right, round(band[1] / NM / scale)))
    found = []
    for piece in (region("Metal2") & band).each():
        box = piece.bbox()
        found.append(Crossing("Metal2", box.left * scale, box.right * scale))
    for piece in (region("GatPoly") & band).each():
        box = piece.bbox()
        if box.bottom < rail < box.top:
            found.append(Crossing("GatPoly", box.left * scale, box.right * scale))
    found.sort(key=lambda crossing: (crossing.x1, crossing.x2, crossing.layer))
    return Cell(name, boundary.width() * scale, found)


# placement

def spans(cell, orientation):
    if orientation in ("MY", "R180"):
        return [(cell.width - crossing.x2, cell.width - crossing.x1) for crossing in cell.crossings]
    return [(crossing.x1, crossing.x2) for crossing in cell.crossings]


def choose_x(cell, orientation, stripe, core_left, core_right):
    """The site that puts the stripe's pad over the most crossings, then over the most of their
    length, then nearest the cell's centre; the stripe always lies over the cell."""
    width = nm(cell.width)
    site = template.SITE_WIDTH
    left, right = nm(core_left), nm(core_right)
    pad = (nm(stripe) - nm(PAD) // 2, nm(stripe) + nm(PAD) // 2)
    placed = [(nm(x1), nm(x2)) for x1, x2 in spans(cell, orientation)]

    best = None
    for index in range((right - left - width) // site + 1):
        x = left + index * site
        if not x < nm(stripe) < x + width:
            continue
        overlaps = [min(x + x2, pad[1]) - max(x + x1, pad[0]) for x1, x2 in placed]
        covered = [number for number, overlap in enumerate(overlaps) if overlap > 0]
        key = (-len(covered), -sum(overlaps[number] for number in covered),
               abs(2 * x + width - 2 * nm(stripe)), index)
        if best is None or key < best[0]:
            best = (key, x, covered)
    if best is None:
        raise PlaceError(f"{cell.name}: no site in the core puts the stripe at x = {stripe:.3f} um over it")
    return best[1] / NM, [cell.crossings[number] for number in best[2]]


def read_instances(path, cells):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlaceError(f"{path}: {error.strerror}") from None
    found = {cell: [] for cell in cells}
    for line in text.splitlines():
        match = INSTANCE.match(line.split("//", 1)[0])
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    for cell, names in found.items():
        if len(names) < len(NETS):
            raise PlaceError(f"{path}: {len(names)} instance{'s' if len(names) != 1 else ''} of {cell}, "
                             f"{len(NETS)} needed")
    return {cell: names[:len(NETS)] for cell, names in found.items()}


def place(cells, instances, stripes, core):
    """Each cell's first instance under the VDD stripe and its second under the VSS stripe. Each
    cell gets one even and one odd row, so it is placed in R0 once and in MX once."""
    rows = int(round((core[3] - core[1]) * NM)) // template.CELL_HEIGHT
    needed = FIRST_ROW + len(cells) + len(cells) % 2
    if rows < needed:
        raise PlaceError(f"the core holds {rows} double-height rows, {needed} needed")

    placements = []
    for index, cell in enumerate(cells):
        for net, instance, row in zip(NETS, instances[cell.name], (index, index ^ 1)):
            row += FIRST_ROW
            orientation = "MX" if row % 2 else "R0"
            x, covered = choose_x(cell, orientation, stripes[net], core[0], core[2])
            y = (nm(core[1]) + row * template.CELL_HEIGHT) / NM
            placements.append(Placement(Fixed(instance, cell.name, net, orientation, x, y), covered))

    widths = {cell.name: cell.width for cell in cells}
    for number, first in enumerate(placements):
        for second in placements[number + 1:]:
            a, b = first.fixed, second.fixed
            if a.y == b.y and a.x < b.x + widths[b.master] and b.x < a.x + widths[a.master]:
                raise PlaceError(f"{a.instance} and {b.instance} overlap")
    return placements


# the plan, sourced by block/fixed_cells.tcl and read back by stilt.block.judge

def plan_text(placements):
    return "".join(f"fix_cell {p.fixed.instance} {p.fixed.master} {p.fixed.net} {p.fixed.orientation} "
                   f"{p.fixed.x:.3f} {p.fixed.y:.3f}\n" for p in placements)


def read_plan(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlaceError(f"{path}: {error.strerror}") from None
    plan = []
    for number, line in enumerate(lines, 1):
        match = PLAN_LINE.match(line.strip())
        if not match:
            raise PlaceError(f"{path}:{number}: unreadable line: {line.strip()}")
        instance, master, net, orientation, x, y = match.groups()
        if any(fixed.instance == instance for fixed in plan):
            raise PlaceError(f"{path}:{number}: {instance} is fixed twice")
        plan.append(Fixed(instance, master, net, orientation, float(x), float(y)))
    if not plan:
        raise PlaceError(f"{path}: no fixed instance")
    return plan


def stripe(text):
    net, _, value = text.partition("=")
    try:
        return net, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=X") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="fix two instances of each drawn cell under the block's stripes")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--netlist", default="block/stilt_block.v")
    parser.add_argument("--config", default="block/config.mk")
    parser.add_argument("--stripe", type=stripe, action="append", default=[],
                        help="NET=X, the centre of one TopMetal1 stripe of VDD or VSS in um")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)

    stripes = dict(arguments.stripe)
    output = Path(arguments.output)
    output.unlink(missing_ok=True)
    try:
        if sorted(stripes) != sorted(NETS) or len(arguments.stripe) != len(NETS):
            raise PlaceError(f"one --stripe each for {' and '.join(NETS)} is needed")
        core = read_block(arguments.config).core
        band = template.rail_bands(load_rules())[1]
        cells = [read_cell(Path(arguments.gds_dir) / f"{name}.gds", name, band) for name in arguments.cells]
        instances = read_instances(arguments.netlist, arguments.cells)
        placements = place(cells, instances, stripes, core)
    except (PlaceError, PinAccessError, RuleError) as error:
        print(f"blockplace: {error}", file=sys.stderr)
        return 1

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(plan_text(placements))
    crossings = {cell.name: len(cell.crossings) for cell in cells}
    for placement in placements:
        fixed = placement.fixed
        covered = ", ".join(f"{crossing.x1:.3f}..{crossing.x2:.3f} {crossing.layer}"
                            for crossing in placement.covered)
        print(f"blockplace: {fixed.instance} ({fixed.master}) {fixed.orientation} at ({fixed.x:.3f}, "
              f"{fixed.y:.3f}) under the {fixed.net} stripe at x = {stripes[fixed.net]:.3f} um, pad over "
              f"{len(placement.covered)} of {crossings[fixed.master]} crossings"
              f"{' (cell x ' + covered + ')' if covered else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
