"""NWell spacing between supplies (NW.b1), with each well's net found from its taps and labels."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from stilt.gdsfile import LayoutFileError, read_layout
from stilt.layers import layer_index
from stilt.rules import RuleError, load_rules

CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
TEXTS = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}


class WellError(Exception):
    pass


@dataclass(frozen=True)
class Well:
    net: str
    polygon: db.Polygon


@dataclass(frozen=True)
class Pair:
    first: Well
    second: Well
    distance: float
    first_point: db.DPoint
    second_point: db.DPoint

    def __str__(self):
        return (f"{self.first.net} well at ({self.first_point.x:.3f}, {self.first_point.y:.3f}) and "
                f"{self.second.net} well at ({self.second_point.x:.3f}, {self.second_point.y:.3f}) "
                f"are {self.distance:.3f} um apart")


def read_cell(path, name=None):
    try:
        layout, cell = read_layout(path, name, " or --cell")
    except LayoutFileError as error:
        raise WellError(str(error)) from None
    cell.flatten(-1, True)
    return layout, cell


def stray_gates(layout, cell):
    """The p-type gates that no NWell covers, as boxes in um."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layer_index(layout, name)))

    gates = region("GatPoly") & region("Activ") & region("pSD")
    stray = (gates - region("NWell")).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in stray.each()),
                  key=lambda box: (box.left, box.bottom))


def gate_place(box):
    return f"p-type gate at ({box.left:.3f}, {box.bottom:.3f}) um"


def find_wells(layout, cell, where="layout"):
    """Every merged NWell region with the supply name that its taps carry."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layer_index(layout, name), name)
              for name in ("NWell", "Activ", "pSD", "GatPoly") + CONDUCTORS}
    texts = [l2n.make_text_layer(layer_index(layout, text), text) for text in TEXTS.values()]

    # the gate comes off the diffusion, so a transistor never joins its source and drain
    tap = layers["Activ"] & layers["NWell"]
    tap -= layers["pSD"]
    tap -= layers["GatPoly"]
    l2n.register(tap, "ntap")

    # connectivity
    chain = [layers["NWell"], tap] + [layers[name] for name in CONDUCTORS]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for metal, text in zip(TEXTS, texts):
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()

    wells = []
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net() if circuit is not None else ():
        region = l2n.shapes_of_net(net, layers["NWell"], True).merged()
        if region.is_empty():
            continue
        names = {label.string for text in texts for label in l2n.shapes_of_net(net, text, True).each()}
        taps = l2n.shapes_of_net(net, tap, True)
        for polygon in region.each():
            wells.append(Well(well_net(polygon, names, taps, layout.dbu, where), polygon))
    return sorted(wells, key=lambda well: (well.net, well.polygon.bbox().left, well.polygon.bbox().bottom))


def well_net(polygon, names, taps, dbu, where):
    corner = polygon.bbox().p1.to_dtype(dbu)
    place = f"{where}: NWell at ({corner.x:.3f}, {corner.y:.3f}) um"
    if taps.interacting(db.Region(polygon)).is_empty():
        raise WellError(f"{place} has no n-tap, so its supply is unknown")
    if not names:
        raise WellError(f"{place} is tapped to a net that carries no label, so its supply is unknown")
    if len(names) > 1:
        raise WellError(f"{place} is on two labelled nets ({', '.join(sorted(names))})")
    return min(names)


def nearest(first, second, dbu):
    """The distance in um between two disjoint polygons, and their closest points."""
    best = None
    for one in first.to_dtype(dbu).each_edge():
        for other in second.to_dtype(dbu).each_edge():
            for point, edge, flip in ((one.p1, other, False), (one.p2, other, False),
                                      (other.p1, one, True), (other.p2, one, True)):
                foot = closest_on(edge, point)
                length = point.distance(foot)
                if best is None or length < best[0]:
                    best = (length, foot, point) if flip else (length, point, foot)
    return best


def closest_on(edge, point):
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    if span == 0:
        return edge.p1
    share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span
    share = min(1.0, max(0.0, share))
    return db.DPoint(edge.p1.x + share * dx, edge.p1.y + share * dy)


def box_gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def pairs(wells, limit_um, dbu):
    """The pairs of wells on different supplies closer than the limit, and the closest pair of all."""
    # the gap between bounding boxes bounds a pair's distance from below, so most pairs are never measured
    limit = round(limit_um / dbu)
    candidates = sorted((box_gap(first.polygon.bbox(), second.polygon.bbox()), index, other)
                        for index, first in enumerate(wells)
                        for other, second in enumerate(wells[index + 1:], index + 1)
                        if first.net != second.net)
    closest = None
    found = []
    for gap, index, other in candidates:
        if gap >= limit and closest is not None and gap >= closest.distance / dbu:
            break
        pair = Pair(wells[index], wells[other], *nearest(wells[index].polygon, wells[other].polygon, dbu))
        if closest is None or pair.distance < closest.distance:
            closest = pair
        if round(pair.distance / dbu, 3) < limit:
            found.append(pair)
    return sorted(found, key=lambda pair: (pair.first.net, pair.second.net, pair.distance)), closest


@dataclass
class Result:
    cell: str
    wells: list
    closest: Pair | None
    violations: list
    stray: list

    @property
    def failed(self):
        return bool(self.violations or self.stray)


def check(path, limit_um, name=None):
    layout, cell = read_cell(path, name)
    stray = stray_gates(layout, cell)
    wells = find_wells(layout, cell, str(path))

    # a cell without NWell has a wrong layer map, whether or not its PMOS give it away
    if not wells:
        if stray:
            more = f" and {len(stray) - 1} more" if len(stray) > 1 else ""
            raise WellError(f"{path}: {gate_place(stray[0])}{more} but no NWell in cell {cell.name}, "
                            f"so NWell is missing or read from another layer")
        raise WellError(f"{path}: no NWell in cell {cell.name}, so there is no well to check")

    found, closest = pairs(wells, limit_um, layout.dbu)
    return Result(cell.name, wells, closest, found, stray)


def summary(result):
    nets = sorted({well.net for well in result.wells})
    regions = f"{len(result.wells)} NWell region" + ("" if len(result.wells) == 1 else "s")
    if result.closest is None:
        return f"{result.cell}, {regions} on {nets[0]} only, so no two supplies to space"
    return f"{result.cell}, {regions} on {', '.join(nets)}, closest {result.closest.distance:.3f} um"


def main(argv=None):
    parser = argparse.ArgumentParser(description="NWell spacing between supplies (NW.b1)")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        limit = load_rules()["NW_b1"]
    except RuleError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1

    failed = 0
    single = 0
    for path in arguments.gds:
        try:
            result = check(path, limit, arguments.cell)
        except WellError as error:
            print(f"wells: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path}: {summary(result)}")
        for pair in result.violations:
            print(f"{path}: {pair}, under NW.b1 ({limit:.3f} um)")
        for box in result.stray:
            print(f"{path}: {gate_place(box)} lies in no NWell")
        failed += result.failed
        single += result.closest is None

    if failed:
        print(f"wells: {failed} of {len(arguments.gds)} files failed")
        return 1
    if single:
        print(f"wells: pass, {single} of {len(arguments.gds)} files have one supply and nothing to space")
        return 0
    print("wells: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
