"""STILT cells placed beside and above one another as a placer puts them in a block."""

import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from stilt import template

APART = 20000
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1")

BOUNDARIES = ((189, 4),)


@dataclass(frozen=True)
class Case:
    first: str
    second: str
    how: str
    mirrored: bool = False
    offset: int = 0
    drop: int = 0
    first_mirrored: bool = False
    side: str = "right"
    rows: tuple = ()

    @property
    def name(self):
        orientation = "MY" if self.mirrored else "R0"
        first = " MY" if self.first_mirrored else ""
        if self.how == "kit":
            turns = {"lower": ("R0", "MY"), "upper": ("MX", "R180")}
            placed = " and ".join(f"{turns[row][self.mirrored]} in the {row} row" for row in self.rows)
            return f"{self.second} {placed}, {self.side} of {self.first}{first}"
        where = f"{self.second} {orientation} {self.how} {self.first}{first}"
        if self.how == "above":
            where += f" at {self.offset:+d} sites"
        return where + (f", {self.drop} nm low" if self.drop else "")


def kit_path():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def read_kit(names=KIT_CELLS):
    """The named kit cells, each mapped to the layout read from the kit's standard-cell GDS."""
    path = kit_path()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the kit's standard-cell GDS is missing")
    layout = db.Layout()
    layout.read(str(path))
    missing = [name for name in names if layout.cell(name) is None]
    if missing:
        raise ValueError(f"{path}: no cell {', '.join(missing)}")
    return {name: layout for name in names}


def copy_cell(target, source, name):
    existing = target.cell(name)
    if existing is not None:
        return existing
    cell = target.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def width(cell):
    region = db.Region()
    for layer, datatype in BOUNDARIES:
        index = cell.layout().find_layer(layer, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise ValueError(f"{cell.name} has no prBoundary")
    return region.bbox().width()


def place(top, cell, x, y, mirrored):
    """The cell's boundary from x to x + its width, R0 or mirrored about its vertical axis (MY)."""
    if mirrored:
        transform = db.Trans(db.Trans.M90, x + width(cell), y)
    else:
        transform = db.Trans(x, y)
    top.insert(db.CellInstArray(cell.cell_index(), transform))


def place_kit(top, cell, x, y, row, mirrored):
    """A single-height kit cell in the lower row (R0, VDD on top) or the upper row (MX, VDD below)."""
    if row == "lower":
        transform = db.Trans(db.Trans.M90, x + width(cell), y) if mirrored else db.Trans(x, y)
    elif row == "upper":
        high = y + template.CELL_HEIGHT
        transform = db.Trans(db.Trans.R180, x + width(cell), high) if mirrored else db.Trans(db.Trans.M0, x, high)
    else:
        raise ValueError(f"{row}: a kit row is 'lower' or 'upper'")
    top.insert(db.CellInstArray(cell.cell_index(), transform))


def lay(case, top, layouts, x, y):
    """One case with its leftmost cell at x and its lower row at y; returns its extent."""
    layout = top.layout()
    first = copy_cell(layout, layouts[case.first], case.first)
    second = copy_cell(layout, layouts[case.second], case.second)
    if case.how == "kit":
        if case.side not in ("left", "right"):
            raise ValueError(f"{case.side}: a kit cell is placed 'left' or 'right'")
        origin = x + width(second) if case.side == "left" else x
        place(top, first, origin, y, case.first_mirrored)
        kit_x = x if case.side == "left" else x + width(first)
        for row in case.rows:
            place_kit(top, second, kit_x, y, row, case.mirrored)
        return db.Box(x, y, x + width(first) + width(second), y + template.CELL_HEIGHT)

    place(top, first, x, y, case.first_mirrored)
    if case.how == "beside":
        place(top, second, x + width(first), y, case.mirrored)
        return db.Box(x, y, x + width(first) + width(second), y + template.CELL_HEIGHT)
    if case.how != "above":
        raise ValueError(f"{case.how}: a case is 'beside', 'above' or 'kit'")

    # the upper row shares the VSS rail on the lower row's top edge
    shift = case.offset * template.SITE_WIDTH
    place(top, second, x + shift, y + template.CELL_HEIGHT - case.drop, case.mirrored)
    left = min(x, x + shift)
    right = max(x + width(first), x + shift + width(second))
    return db.Box(left, y, right, y + 2 * template.CELL_HEIGHT)


def lay_cases(cases, layouts, name="stacked"):
    """Every case in one flat layout, APART from each other: (layout, top, [(case, extent)])."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    extents = []
    x = 0
    for case in cases:
        extent = lay(case, top, layouts, x, 0)
        extents.append((case, extent))
        x = extent.right + APART
    top.flatten(-1, True)
    return layout, top, extents


def case_at(extents, point, dbu):
    """The case whose extent holds a point given in um."""
    spot = db.Point(round(point.x / dbu), round(point.y / dbu))
    for case, extent in extents:
        if extent.enlarged(APART // 2, APART // 2).contains(spot):
            return case
    raise ValueError(f"no case at {point}")


def offsets(lower, upper, reach):
    """Every site offset of the upper cell that brings its wells within reach of the lower cell's."""
    # wells reach past both cells' side edges
    sites = -(-(reach + 2 * template.BAND_OVERHANG) // template.SITE_WIDTH)
    return range(-(width(upper) // template.SITE_WIDTH) - sites, width(lower) // template.SITE_WIDTH + sites + 1)
