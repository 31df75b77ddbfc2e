import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from stilt.gdsfile import LayoutFileError, read_layout
from stilt.layers import layer_index
from stilt.netlist import PORT_NAME, NetlistError, read_cell
from stilt.template import CELL_HEIGHT, SITE_WIDTH

SITE = "CoreSiteDH"
DBU = 0.001
METALS = ("Metal1", "Metal2", "Metal3")
CUTS = (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"))
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
ABUTMENT = ("VDD", "VSS")
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def um(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction:
        return f"{sign}{whole}.{fraction:03d}".rstrip("0")
    return f"{sign}{whole}"


def point_text(point):
    return f"({um(point.x)}, {um(point.y)})"


def site_lef():
    return (
        f"{HEADER}\n"
        f"SITE  {SITE}\n"
        f"    CLASS       CORE ;\n"
        f"    SYMMETRY    X Y ;\n"
        f"    SIZE        {um(SITE_WIDTH)} BY {um(CELL_HEIGHT)} ;\n"
        f"END  {SITE}\n"
        f"\nEND LIBRARY\n"
    )


def port_directions(cdl_path, ports, pininfo):
    directions = {}
    for port in ports:
        if port not in pininfo:
            raise LefError(f"{cdl_path}: port {port} has no direction in *.PININFO")
        code = pininfo[port]
        if code not in DIRECTIONS:
            raise LefError(f"{cdl_path}: port {port} has direction {code!r}, expected I, O or B")
        directions[port] = DIRECTIONS[code]
    return directions


def load_cell(gds_path, cell_name):
    try:
        layout, cell = read_layout(gds_path, cell_name)
    except LayoutFileError as error:
        raise LefError(str(error)) from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{gds_path}: database unit is {layout.dbu:g} um, expected {DBU:g} um")
    if not cell.is_top():
        raise LefError(f"{gds_path}: {cell_name} is not a top cell")
    return layout, cell


def flat_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name)))


def cell_width(gds_path, layout, cell):
    boundaries = list(flat_region(layout, cell, "prBoundary").each())
    if not boundaries:
        raise LefError(f"{gds_path}: no prBoundary (189/4) in {cell.name}")
    if len(boundaries) > 1:
        raise LefError(f"{gds_path}: {len(boundaries)} prBoundary shapes in {cell.name}, expected one")
    boundary = boundaries[0]
    box = boundary.bbox()
    if not boundary.is_box():
        raise LefError(f"{gds_path}: prBoundary of {cell.name} is not a rectangle")
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary of {cell.name} starts at {point_text(box.p1)}, not (0, 0)")
    if box.height() != CELL_HEIGHT:
        raise LefError(
            f"{gds_path}: prBoundary of {cell.name} is {um(box.height())} um high, expected {um(CELL_HEIGHT)} um"
        )
    if box.width() % SITE_WIDTH:
        raise LefError(
            f"{gds_path}: prBoundary of {cell.name} is {um(box.width())} um wide, "
            f"not a whole number of {um(SITE_WIDTH)} um sites"
        )
    return box.width()


def check_rectilinear(gds_path, name, region):
    odd = region.non_rectilinear()
    if not odd.is_empty():
        corner = next(iter(odd.each())).bbox().p1
        raise LefError(f"{gds_path}: {name} shape near {point_text(corner)} is not rectilinear")


def read_pins(gds_path, layout, cell):
    pins = {}
    for metal in METALS:
        shapes = flat_region(layout, cell, f"{metal}.pin")
        check_rectilinear(gds_path, f"{metal} pin", shapes)
        polygons = sorted(shapes.merged().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        names = [set() for _ in polygons]
        labels = db.Texts(cell.begin_shapes_rec(layer_index(layout, f"{metal}.text")))

        for label in sorted(labels.each(), key=lambda text: (text.y, text.x, text.string)):
            point = db.Point(label.x, label.y)
            if not PORT_NAME.fullmatch(label.string):
                raise LefError(f"{gds_path}: {metal} label {label.string!r} at {point_text(point)} is not a pin name")
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(
                    f"{gds_path}: {metal} label {label.string} at {point_text(point)} has no pin shape under it"
                )
            for index in hits:
                names[index].add(label.string)

        for polygon, found in zip(polygons, names):
            corner = point_text(polygon.bbox().p1)
            if not found:
                raise LefError(f"{gds_path}: {metal} pin shape at {corner} has no label")
            if len(found) > 1:
                raise LefError(
                    f"{gds_path}: {metal} pin shape at {corner} carries several labels ({', '.join(sorted(found))})"
                )
            name = found.pop()
            pins.setdefault(name, {}).setdefault(metal, db.Region()).insert(polygon)
    return pins


def joined_pins(gds_path, layout, cell, pins, drawn):
    """Each pin grown by the metal that touches it or that a via stack joins to it.

    A pin left as its labelled shape alone would put a same-net jumper over it into OBS, and the
    router would then find no way onto the pin.
    """
    conductors = {metal: drawn[metal].merged() for metal in METALS}
    cuts = {cut: flat_region(layout, cell, cut) for cut, _, _ in CUTS}
    grown = {}
    for name in sorted(pins):
        found = {metal: conductors[metal].interacting(pins[name].get(metal, db.Region())) for metal in METALS}
        while True:
            before = sum(found[metal].count() for metal in METALS)
            for cut, lower, upper in CUTS:
                found[upper] = (found[upper] + conductors[upper].interacting(
                    cuts[cut].interacting(found[lower]))).merged()
                found[lower] = (found[lower] + conductors[lower].interacting(
                    cuts[cut].interacting(found[upper]))).merged()
            if sum(found[metal].count() for metal in METALS) == before:
                break
        grown[name] = {}
        for metal in METALS:
            region = (found[metal] + pins[name].get(metal, db.Region())).merged()
            if not region.is_empty():
                grown[name][metal] = region

    # metal of two pins joined is a short in the layout
    names = sorted(grown)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for metal in METALS:
                common = grown[first].get(metal, db.Region()) & grown[second].get(metal, db.Region())
                if not common.is_empty():
                    corner = point_text(common.bbox().p1)
                    raise LefError(f"{gds_path}: pins {first} and {second} are joined by {metal} near {corner}")
    return grown


def rectangles(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = sorted((box.bottom, box.left, box.top, box.right) for box in (piece.bbox() for piece in pieces.each()))
    return [f"RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;" for bottom, left, top, right in boxes]


def macro_lef(gds_path, cell_name, directions):
    gds_path = Path(gds_path)
    layout, cell = load_cell(gds_path, cell_name)
    width = cell_width(gds_path, layout, cell)
    pins = read_pins(gds_path, layout, cell)

    # layout against the CDL
    missing = [port for port in directions if port not in pins]
    if missing:
        raise LefError(f"{gds_path}: no pin in the layout for CDL port {', '.join(missing)}")
    extra = sorted(name for name in pins if name not in directions)
    if extra:
        raise LefError(f"{gds_path}: layout pin {', '.join(extra)} is not a port of the CDL")

    drawn = {}
    for metal in METALS:
        drawn[metal] = flat_region(layout, cell, metal)
        check_rectilinear(gds_path, metal, drawn[metal])
    pins = joined_pins(gds_path, layout, cell, pins, drawn)

    # obstructions
    obstructions = {}
    for metal in METALS:
        covered = db.Region()
        for shapes in pins.values():
            covered += shapes.get(metal, db.Region())
        obstructions[metal] = rectangles(drawn[metal] - covered)

    lines = [
        HEADER,
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(CELL_HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    for port, direction in directions.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if port in ABUTMENT:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect}" for rect in rectangles(pins[port][metal])]
        lines += ["    END", f"  END {port}"]
    if any(obstructions.values()):
        lines.append("  OBS")
        for metal in METALS:
            if obstructions[metal]:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      {rect}" for rect in obstructions[metal]]
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read_ports(cdl_path):
    if not cdl_path.is_file():
        raise LefError(f"{cdl_path}: no such CDL file")
    try:
        subcircuit = read_cell(cdl_path)
    except NetlistError as exc:
        raise LefError(str(exc)) from exc
    return subcircuit.name, port_directions(cdl_path, subcircuit.ports, subcircuit.pininfo)


def cell_lef(gds_path, cdl_path):
    cell_name, directions = read_ports(Path(cdl_path))
    return macro_lef(gds_path, cell_name, directions)


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stilt.views.lef", description="Write the LEF of a STILT cell.")
    parser.add_argument("gds", nargs="?", help="layout of the cell")
    parser.add_argument("--cdl", help="CDL of the cell, which names it and gives the port order and directions")
    parser.add_argument("--site", action="store_true", help=f"write the {SITE} site instead of a cell")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    args = parser.parse_args(argv)
    if args.site and (args.gds or args.cdl):
        parser.error("--site takes no GDS or CDL")
    if not args.site and not (args.gds and args.cdl):
        parser.error("a GDS and --cdl are needed unless --site is given")

    output = Path(args.output)
    cell = SITE if args.site else Path(args.cdl).stem
    try:
        if not output.parent.is_dir():
            raise LefError(f"{output}: folder {output.parent} does not exist")
        if output.is_dir():
            raise LefError(f"{output}: is a folder, not a file")
        if args.site:
            text = site_lef()
        else:
            cell, directions = read_ports(Path(args.cdl))
            text = macro_lef(args.gds, cell, directions)
        write_atomic(output, text)
    except LefError as exc:
        message = str(exc)
    except OSError as exc:
        message = f"{output}: cannot write the LEF ({exc.strerror or exc})"
    else:
        return 0

    # A failed run removes the previous output, so that a stale view is never compared as if rebuilt.
    if output.is_file():
        output.unlink()
    print(f"stilt: {cell}: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
