"""STILT cells placed beside and above one another as a placer puts them in a block."""

from dataclasses import dataclass

import klayout.db as db

from stilt import template

APART = 20000


@dataclass(frozen=True)
class Case:
    first: str
    second: str
    how: str
    mirrored: bool = False
    offset: int = 0
    drop: int = 0

    @property
    def name(self):
        orientation = "MY" if self.mirrored else "R0"
        where = f"{self.second} {orientation} {self.how} {self.first}"
        if self.how == "above":
            where += f" at {self.offset:+d} sites"
        return where + (f", {self.drop} nm low" if self.drop else "")


def copy_cell(target, source, name):
    existing = target.cell(name)
    if existing is not None:
        return existing
    cell = target.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def width(cell):
    index = cell.layout().find_layer(189, 0)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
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


def lay(case, top, layouts, x, y):
    """One case with its first cell at (x, y); returns its extent."""
    layout = top.layout()
    first = copy_cell(layout, layouts[case.first], case.first)
    second = copy_cell(layout, layouts[case.second], case.second)
    place(top, first, x, y, False)
    if case.how == "beside":
        place(top, second, x + width(first), y, case.mirrored)
        return db.Box(x, y, x + width(first) + width(second), y + template.CELL_HEIGHT)
    if case.how != "above":
        raise ValueError(f"{case.how}: a case is 'beside' or 'above'")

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
