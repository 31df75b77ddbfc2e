from pathlib import Path

import klayout.db as db


class LayoutFileError(Exception):
    pass


def read_layout(path, name=None, choice=""):
    """A GDS file's layout and its one top cell, or its cell called name.

    choice names how a caller lets the user pick a cell when there are several top cells.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutFileError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutFileError(f"{path}: cannot read layout: {str(error).splitlines()[0]}") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutFileError(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LayoutFileError(f"{path}: needs exactly one top cell{choice} (top cells: {found})")
    return layout, tops[0]
