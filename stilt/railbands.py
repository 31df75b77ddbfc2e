import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from stilt.gdsfile import LayoutFileError, read_layout
from stilt.layers import LAYERS
from stilt.rules import RuleError, load_rules
from stilt.template import CELL_HEIGHT, RAIL_WIDTH, ROW_HEIGHT

RAILS = (("lower VSS rail (y = 0)", 0),
         ("VDD rail (y = 3.78 um)", ROW_HEIGHT),
         ("upper VSS rail (y = 7.56 um)", CELL_HEIGHT))
BANDED = ("Metal2", "Metal3")
ABOVE = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")


class BandError(Exception):
    pass


@dataclass(frozen=True)
class Fault:
    layer: str
    source: str
    rail: int | None
    left: float
    right: float

    def __str__(self):
        place = "away from the rail bands"
        if self.rail is not None:
            place = f"in the band of the {RAILS[self.rail][0]}"
        text = f"{self.layer} ({self.source}) {place}, x {self.left:.3f} to {self.right:.3f} um"
        return text + (" (no Metal4 or above in a cell)" if self.layer in ABOVE else "")


def band_half(rules):
    return RAIL_WIDTH // 2 + rules.nm("Mn_b")


def units(nm, dbu, path):
    exact = nm * 1e-3 / dbu
    if abs(exact - round(exact)) > 1e-6:
        raise BandError(f"{path}: {nm} nm is off the file's {dbu * 1000:g} nm grid")
    return round(exact)


def read_cell(path):
    try:
        layout, cell = read_layout(path)
    except LayoutFileError as error:
        raise BandError(str(error)) from None
    cell.flatten(-1, True)
    if cell.bbox().empty():
        raise BandError(f"{path}: cell {cell.name} is empty")

    # the bands sit on the template's rails, so the cell must have the template's height
    boundary = db.Region(cell.shapes(layout.layer(*LAYERS["prBoundary"]))).bbox()
    height = units(CELL_HEIGHT, layout.dbu, path)
    if boundary.empty():
        raise BandError(f"{path}: cell {cell.name} has no prBoundary, so its rails cannot be placed")
    if boundary.bottom != 0 or boundary.top != height:
        raise BandError(f"{path}: cell {cell.name} has its prBoundary from y = "
                        f"{boundary.bottom * layout.dbu:.3f} to {boundary.top * layout.dbu:.3f} um, "
                        f"not 0 to {CELL_HEIGHT / 1000:.2f} um")
    return layout, cell


def metal_layers(layout):
    """Every layer index of the checked metals, whatever its datatype."""
    names = {LAYERS[name][0]: name for name in BANDED + ABOVE}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in names:
            found.append((index, names[info.layer], f"{info.layer}/{info.datatype}"))
    return found


def check(path, half_nm):
    layout, cell = read_cell(path)
    dbu = layout.dbu
    half = units(half_nm, dbu, path)
    span = cell.bbox()
    centres = [units(y, dbu, path) for _, y in RAILS]
    bands = [db.Region(db.Box(span.left, centre - half, span.right, centre + half)) for centre in centres]

    faults = []
    for index, name, source in metal_layers(layout):
        for shape in cell.shapes(index).each():
            polygon = None if shape.is_text() else shape.polygon
            area = db.Region() if polygon is None else db.Region(polygon)
            box = shape.bbox()
            rails = [rail for rail, band in enumerate(bands) if not (area & band).is_empty()]
            if name in ABOVE and not rails:
                rails = [None]
            faults += [Fault(name, source, rail, box.left * dbu, box.right * dbu) for rail in rails]

    order = BANDED + ABOVE
    faults.sort(key=lambda fault: (order.index(fault.layer), fault.source,
                                   -1 if fault.rail is None else fault.rail, fault.left, fault.right))
    return cell.name, faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail bands free of Metal2 and Metal3, no Metal4 or above")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--deck")
    parser.add_argument("--margins")
    arguments = parser.parse_args(argv)

    try:
        half = band_half(load_rules(deck=arguments.deck, margins=arguments.margins))
    except RuleError as error:
        print(f"rail-bands: {error}", file=sys.stderr)
        return 1

    failed = 0
    for path in arguments.gds:
        try:
            name, faults = check(path, half)
        except BandError as error:
            print(f"rail-bands: {error}", file=sys.stderr)
            failed += 1
            continue
        for fault in faults:
            print(f"{path}: {name}: {fault}")
        if not faults:
            print(f"{path}: {name}: pass, no Metal2 or Metal3 within {half / 1000:.3f} um of a rail's "
                  f"centre line and no Metal4 or above")
        failed += bool(faults)

    if failed:
        print(f"rail-bands: {failed} of {len(arguments.gds)} files failed")
        return 1
    print("rail-bands: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
