import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.drawable import DeviceError, check_drawable
from stilt.layers import layer_index
from stilt.netlist import NetlistError, read_cell
from stilt.pcells.geometry import Shape, via_stack
from stilt.pcells.library import LIBRARY_NAME, register
from stilt.place import PlaceError, absolute, column_at, place, read_hint
from stilt.route import Crossing, RoomError, RouteError, route
from stilt.rules import RuleError, load_rules
from stilt.tomlfile import load_toml

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = ("VSS", "VDD", "VDDH")
MAX_WIDENINGS = 4
CUTS = ({"Via1", "Metal1"}, {"Via1", "Metal2"}, {"Via2", "Metal2"}, {"Via2", "Metal3"})


class BuildError(Exception):
    pass


def terminal_shapes(placement):
    """Each Metal1, Metal2 and Metal3 shape with the net it belongs to."""
    owned = []
    for shape in placement.shapes:
        if shape.role.startswith("rail:"):
            owned.append((shape, shape.role[5:], "rail"))
        elif shape.role == "island_tap":
            owned.append((shape, "VDDH", "tap"))
    for segment in placement.segments:
        for shape in segment.chain.shapes:
            if shape.role not in ("sd", "gate"):
                continue
            net = segment.sd_nets[shape.index] if shape.role == "sd" else segment.gate_nets[shape.index]
            owned.append((Shape(shape.layer, absolute(segment, shape.box), shape.role), net, shape.role))
    return owned


def supply_ties(rules, placement, owned, source):
    """Straight Metal1 from each source or drain to the supply beside its row, and the strap's vias."""
    ties = []
    strap_x = []
    for segment in placement.segments:
        if segment.supply is None:
            continue
        net, level = segment.supply
        for shape in segment.chain.shapes:
            if shape.role != "sd" or segment.sd_nets[shape.index] != net:
                continue
            box = absolute(segment, shape.box)
            low, high = min(box.bottom, level), max(box.top, level)
            ties.append((Shape("Metal1", db.Box(box.left, low, box.right, high)), net, "tie"))
            if net == "VDDH":
                strap_x.append((box.left + box.right) // 2)

    # the strap's via stacks land on the island tap, under each VDDH tie
    if placement.strap_y is not None:
        taps = [shape.box for shape, net, role in owned if role == "tap"]
        if not taps:
            raise BuildError(f"{source}: the VDDH strap has no island tap to land on")
        if not strap_x:
            strap_x = [(taps[0].left + taps[0].right) // 2]
        for x in strap_x:
            ties += [(piece, "VDDH", "strap") for piece in via_stack(rules, x, placement.strap_y, "Metal3")]
    return ties


def components(items):
    """Groups of (layer, box) that touch on one layer, or through a via stack's pads."""
    parent = list(range(len(items)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for i, (layer_i, box_i) in enumerate(items):
        for j in range(i + 1, len(items)):
            layer_j, box_j = items[j]
            if not box_i.touches(box_j):
                continue
            if layer_i == layer_j or {layer_i, layer_j} in CUTS:
                parent[find(j)] = find(i)
    groups = {}
    for k in range(len(items)):
        groups.setdefault(find(k), []).append(items[k])
    return [groups[key] for key in sorted(groups)]


def is_rail(net, group, width):
    if net == "VDDH":
        return any(layer == "Metal3" for layer, _ in group)
    return any(layer == "Metal1" and box.width() == width for layer, box in group)


def supply_groups(source, net, groups, width):
    """A supply's rails count as one group, so pieces are joined to a rail and never rail to rail."""
    rails = [g for g in groups if is_rail(net, g, width)]
    others = [g for g in groups if not is_rail(net, g, width)]
    if not rails:
        raise BuildError(f"{source}: supply {net} has no rail or strap")
    return [[item for g in rails for item in g]] + others


def close_gaps(rules, shapes_by_net):
    """Fills gaps and notches narrower than the spacing between shapes of one net."""
    extra = []
    for net in sorted(shapes_by_net):
        for layer, space in (("Metal1", rules.nm("M1_b")), ("Metal2", rules.nm("Mn_b"))):
            region = db.Region()
            for shape_layer, box in shapes_by_net[net]:
                if shape_layer == layer:
                    region.insert(box)
            if region.is_empty():
                continue
            region.merge()
            half = (space + 1) // 2
            closed = region.sized(half).sized(-half)
            added = closed - region
            for polygon in added.each():
                extra.append((layer, polygon, net))
    return extra


def fill_necks(rules, shapes_by_net):
    """Fills one outer corner of each concave jog where a net's metal is narrower than its width rule.

    A fill that would come closer than the spacing rule to another net is not drawn, and the neck is
    left for the kit's DRC to report.
    """
    extra = []
    for layer, entry, space_entry in (("Metal1", "M1_a", "M1_b"), ("Metal2", "Mn_a", "Mn_b")):
        width, space = rules.nm(entry), rules.nm(space_entry)
        regions = {}
        for net in sorted(shapes_by_net):
            region = db.Region()
            for shape_layer, item in shapes_by_net[net]:
                if shape_layer == layer:
                    region.insert(item)
            regions[net] = region
        for net in sorted(regions):
            region = regions[net]
            others = db.Region()
            for other in sorted(regions):
                if other != net:
                    others += regions[other]
            for _ in range(4):
                region.merge()
                fills = db.Region()
                for pair in region.width_check(width).each():
                    ends = {pair.first.p1, pair.first.p2, pair.second.p1, pair.second.p2}
                    boxes = [box for box in corner_fills(region, ends, width)
                             if db.Region(box).separation_check(others, space).is_empty()]
                    if boxes:
                        fills.insert(min(boxes, key=lambda box: (box.area(), box.left, box.bottom)))
                fills -= region
                if fills.is_empty():
                    break
                for polygon in fills.merged().each():
                    extra.append((layer, polygon, net))
                region += fills
    return extra


def corner_fills(region, points, width):
    """For each concave hull corner among `points`, the box that squares it off, at most `width` deep."""
    for polygon in region.each():
        hull = list(polygon.each_point_hull())
        for k, corner in enumerate(hull):
            if corner not in points:
                continue
            before, after = hull[k - 1], hull[(k + 1) % len(hull)]
            turn = (corner.x - before.x) * (after.y - corner.y) - (corner.y - before.y) * (after.x - corner.x)
            if turn <= 0:
                continue
            xs = [corner.x] + [corner.x + max(-width, min(width, p.x - corner.x)) for p in (before, after)]
            ys = [corner.y] + [corner.y + max(-width, min(width, p.y - corner.y)) for p in (before, after)]
            yield db.Box(min(xs), min(ys), max(xs), max(ys))


def is_ntap(shape):
    """Activ and contacts of the VDD band's n-tap strip, which lies centred on the VDD rail."""
    box = shape.box
    return shape.layer in ("Activ", "Cont") and box.bottom < template.ROW_HEIGHT < box.top \
        and box.center().y == template.ROW_HEIGHT


def open_ntap(rules, shapes, routed, source):
    """Cuts the n-tap strip where a crossing's poly passes, keeping Gat.d, and moves its contacts.

    A piece narrower than Act.a or smaller than Act.d goes, and each piece left gets one contact per
    site where its contact fits.
    """
    strips = [s for s in routed if s.layer == "GatPoly" and s.box.bottom < template.ROW_HEIGHT < s.box.top]
    taps = [s for s in shapes if s.layer == "Activ" and is_ntap(s)]
    if not strips or not taps:
        return shapes
    kept = [s for s in shapes if not is_ntap(s)]
    contact = rules.nm("Cnt_a")
    enclosure = rules.nm("Cnt_c")
    gaps = db.Region()
    for strip in strips:
        gaps.insert(strip.box.enlarged(rules.nm("Gat_d"), 0))
    pieces = db.Region()
    for tap in taps:
        pieces.insert(tap.box)
    pieces = pieces.merged() - gaps.extents()
    count = 0
    for polygon in sorted(pieces.each(), key=lambda p: p.bbox().left):
        box = polygon.bbox()
        if box.width() < rules.nm("Act_a") or box.area() < rules["Act_d"] * 1e6:
            continue
        kept.append(Shape("Activ", box, "tap"))
        centres = [x for x in range(template.SITE_WIDTH // 2, box.right, template.SITE_WIDTH)
                   if box.left + enclosure + contact // 2 <= x <= box.right - enclosure - contact // 2]
        if not centres and box.width() >= contact + 2 * enclosure:
            middle = box.center().x
            centres = [middle - middle % 5]
        for x in centres:
            kept.append(Shape("Cont", db.Box(x - contact // 2, template.ROW_HEIGHT - contact // 2,
                                             x + contact // 2, template.ROW_HEIGHT + contact // 2)))
            count += 1
    if count == 0:
        raise BuildError(f"{source}: the rail crossings leave the n-tap strip under the VDD rail "
                         "without a contact")
    return kept


def wire(rules, placement, hint_path, ports=()):
    """Terminal metal of each net, and the routes between its pieces."""
    owned = terminal_shapes(placement)
    owned += supply_ties(rules, placement, owned, hint_path)

    by_net = {}
    for shape, net, role in owned:
        if shape.layer in ("Metal1", "Metal2", "Metal3", "Via1", "Via2"):
            by_net.setdefault(net, []).append((shape.layer, shape.box))
    obstacles = [(layer, box, net) for net, items in by_net.items() for layer, box in items]

    # diffusion, poly and contacts bound the rail crossings; the VDD band's n-tap strip is opened
    # under each crossing afterwards, so it does not count
    for shape in placement.shapes:
        if shape.layer in ("Activ", "GatPoly", "Cont") and not is_ntap(shape):
            obstacles.append((shape.layer, shape.box, None))
    for segment in placement.segments:
        for shape in segment.chain.shapes:
            if shape.layer in ("Activ", "GatPoly", "Cont"):
                obstacles.append((shape.layer, absolute(segment, shape.box), None))

    nets = {}
    for net in sorted(by_net):
        groups = components(by_net[net])
        if net in SUPPLIES:
            groups = supply_groups(hint_path, net, groups, placement.width)
        nets[net] = [[(layer, box) for layer, box in g if layer in ("Metal1", "Metal2")]
                     for g in groups]
    try:
        pins = [port for port in ports if port not in SUPPLIES]
        edges = template.derive(rules)
        # inner nets first, so that the pins' routes lie outside theirs and stay reachable; the
        # order of names is the fallback before the cell gets more room
        first = None
        for order in (sorted(nets, key=lambda net: (net in pins, net)), sorted(nets)):
            try:
                routed = route(rules, placement.width, template.CELL_HEIGHT, obstacles, nets, order,
                               pins=pins, bands=template.rail_bands(rules),
                               crossing=Crossing(edges.cross_low, edges.cross_high))
                break
            except RoomError as error:
                first = first or error
        else:
            raise first
    except RoomError as error:
        raise RoomError(f"{hint_path}: {error}", error.x) from None
    except RouteError as error:
        raise RouteError(f"{hint_path}: {error}") from None
    return owned, by_net, routed


def check_supplies(subckt):
    """A supply that a device uses is a port, or its rail would have no pin in the LEF."""
    for device in subckt.devices:
        for net in device.terminals():
            if net in SUPPLIES and net not in subckt.ports:
                raise BuildError(f"{subckt.path}:{device.line}: {device.name} uses supply {net}, which is "
                                 f"not a port of {subckt.name}, so the {net} rail would carry no pin")


def check_rails(subckt, placement):
    """Every rail and strap that the template draws belongs to a port."""
    drawn = sorted({shape.role[5:] for shape in placement.shapes if shape.role.startswith("rail:")})
    for net in drawn:
        if net not in subckt.ports:
            raise BuildError(f"{subckt.path}:{subckt.line}: the template draws the {net} rail, but {net} "
                             f"is not a port of {subckt.name}, so the rail would carry no pin")


def build(cell, rules, root=ROOT):
    subckt = read_cell(root / "cells" / f"{cell}.cdl")
    check_supplies(subckt)
    check_drawable(rules, subckt)
    hint_path = root / "cells" / f"{cell}.toml"
    hint = read_hint(hint_path)

    # a net or pin that finds no way through gets a site of room beside it, a bounded number of times
    room = {}
    while True:
        placement = place(rules, subckt, hint, hint_path, room)
        check_rails(subckt, placement)
        try:
            owned, by_net, routed = wire(rules, placement, hint_path, subckt.ports)
            break
        except RoomError as error:
            if sum(room.values()) >= MAX_WIDENINGS * template.SITE_WIDTH:
                raise RouteError(f"{error} (after {MAX_WIDENINGS} sites of room)") from None
            column = column_at(placement, error.x)
            room[column] = room.get(column, 0) + template.SITE_WIDTH
    placement.shapes = open_ntap(rules, placement.shapes, routed, hint_path)

    for shape in routed:
        net = shape.role[6:]
        by_net.setdefault(net, []).append((shape.layer, shape.box))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def insert(layer, item):
        top.shapes(layer_index(layout, layer)).insert(item)

    for shape in placement.shapes:
        insert(shape.layer, shape.box)
    instance_chains(layout, top, placement, rules, subckt.path)
    for shape, net, role in owned:
        if role in ("tie", "strap"):
            insert(shape.layer, shape.box)
    for shape in routed:
        insert(shape.layer, shape.box)
    for layer, polygon, net in close_gaps(rules, by_net):
        insert(layer, polygon)
        by_net[net].append((layer, polygon))
    for layer, polygon, net in fill_necks(rules, by_net):
        insert(layer, polygon)
        by_net[net].append((layer, polygon))

    for layer, box, net in grow_small_pieces(rules, by_net, placement.width):
        insert(layer, box)
        by_net[net].append((layer, box))

    check_areas(rules, hint_path, by_net)

    # pins: the whole metal of each port on its pin layer, rails and strap for supplies
    for port in subckt.ports:
        if port in SUPPLIES:
            layer = "Metal3" if port == "VDDH" else "Metal1"
            pieces = [db.Region(box) for shape_layer, box in by_net.get(port, [])
                      if shape_layer == layer and isinstance(box, db.Box) and box.width() == placement.width]
        else:
            layer = "Metal1"
            region = db.Region()
            for shape_layer, item in by_net.get(port, []):
                if shape_layer == layer:
                    region.insert(item)
            pieces = [db.Region(polygon) for polygon in region.merged().each()]
        if not pieces:
            raise BuildError(f"{subckt.path}: port {port} has no metal to carry its pin")
        for piece in pieces:
            for polygon in piece.each():
                insert(layer + ".pin", polygon)
            anchor = max(piece.each(), key=lambda p: (p.area(), p.bbox().left, p.bbox().bottom))
            label = label_point(anchor)
            insert(layer + ".text", db.Text(port, db.Trans(label.x, label.y)))
    return layout, placement


def grow_small_pieces(rules, by_net, width):
    """Widens or lengthens each piece of Metal1 or Metal2 short of its area, keeping the spacing.

    A grown piece keeps half the spacing from the side edges, for the cell beside it. A piece that
    cannot grow is left for check_areas to report.
    """
    extra = []
    for layer, area_entry, space_entry in (("Metal1", "M1_d", "M1_b"), ("Metal2", "Mn_d", "Mn_b")):
        area, space = rules[area_entry] * 1e6, rules.nm(space_entry)
        inside = db.Box((space + 1) // 2, -template.CELL_HEIGHT, width - (space + 1) // 2, 2 * template.CELL_HEIGHT)
        regions = {}
        for net in sorted(by_net):
            regions[net] = db.Region([item for shape_layer, item in by_net[net] if shape_layer == layer])
            regions[net].merge()
        for net in sorted(regions):
            others = db.Region()
            for other in sorted(regions):
                if other != net:
                    others += regions[other]
            for polygon in list(regions[net].each()):
                if polygon.area() >= area:
                    continue
                box = polygon.bbox()
                for step in range(5, 2 * space + 5, 5):
                    candidates = [db.Box(box.left - step, box.bottom, box.right + step, box.top),
                                  db.Box(box.left, box.bottom - step, box.right, box.top + step)]
                    legal = [c for c in candidates
                             if inside.contains(c.p1) and inside.contains(c.p2)
                             and (db.Region(polygon) + db.Region(c)).merged().area() >= area
                             and (db.Region(c) & others).is_empty()
                             and db.Region(c).separation_check(others, space).is_empty()]
                    if legal:
                        extra.append((layer, legal[0], net))
                        break
    return extra


def check_areas(rules, source, by_net):
    """Every piece of Metal1 and Metal2 must meet its minimum area (M1.d, M2.d)."""
    for net in sorted(by_net):
        for layer, entry in (("Metal1", "M1_d"), ("Metal2", "Mn_d")):
            region = db.Region()
            for shape_layer, item in by_net[net]:
                if shape_layer == layer:
                    region.insert(item)
            for polygon in region.merged().each():
                if polygon.area() < rules[entry] * 1e6:
                    raise BuildError(f"{source}: {layer} of net {net} at {polygon.bbox()} has "
                                     f"{polygon.area() / 1e6:.4f} um2, under {entry}")


def label_point(polygon):
    """A point well inside the polygon: the centre of its widest horizontal or vertical piece."""
    region = db.Region(polygon)
    best = None
    for trapezoid in region.decompose_trapezoids_to_region().each():
        box = trapezoid.bbox()
        key = (min(box.width(), box.height()), box.area(), -box.left, -box.bottom)
        if best is None or key > best[0]:
            best = (key, box)
    return best[1].center()


def instance_chains(layout, top, placement, rules, source):
    """Each diffusion as an instance of the library's MOSChain, flattened into the cell."""
    register()
    for segment in placement.segments:
        chain = segment.chain
        parameters = {
            "polarity": chain.polarity, "thick": chain.thick,
            "widths": ",".join(f"{w / 1000:g}" for w in chain.widths),
            "lengths": ",".join(f"{l / 1000:g}" for l in chain.lengths),
            "contact_y": chain.contact_y / 1000, "psd": chain.psd,
            "deck": str(rules.deck), "margins": str(rules.margins or "")}
        variant = layout.create_cell("MOSChain", LIBRARY_NAME, parameters)
        if variant is None:
            raise BuildError(f"{source}: the STILT library has no MOSChain")

        # klayout only logs an error raised inside a pcell, so its shapes are compared with the chain's
        devices = ", ".join(dict.fromkeys(segment.devices))
        for name in sorted({shape.layer for shape in chain.shapes} | {"Activ", "GatPoly", "Cont"}):
            drawn = db.Region(variant.begin_shapes_rec(layer_index(layout, name)))
            wanted = db.Region([shape.box for shape in chain.shapes if shape.layer == name])
            if not (drawn ^ wanted).is_empty():
                raise BuildError(f"{source}: {devices}: the MOSChain PCell drew {name} other than "
                                 "the build's rule table gives")

        x, y = segment.origin
        transform = db.Trans(db.Trans.M0, x, y) if segment.downward else db.Trans(x, y)
        top.insert(db.CellInstArray(variant.cell_index(), transform))
    top.flatten(-1, True)

    contacts = top.shapes(layer_index(layout, "Cont"))
    for cut in placement.dropped_cuts:
        found = [shape for shape in contacts.each_overlapping(cut) if shape.box == cut]
        if len(found) != 1:
            raise BuildError(f"{source}: no gate contact at {cut} to leave out")
        contacts.erase(found[0])


def stage(layout, path):
    """Writes the layout beside path under a name of this run's own, to be renamed onto path."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=".tmp")
        os.close(handle)
        temporary = Path(name)
        layout.write(name, options)
        temporary.chmod(0o644)
    except (OSError, RuntimeError) as error:
        if temporary is not None:
            temporary.unlink(missing_ok=True)
        reason = getattr(error, "strerror", None) or error
        raise BuildError(f"{path}: cannot write the layout ({reason})") from None
    return temporary


def publish(temporary, path):
    try:
        os.replace(temporary, path)
    except OSError as error:
        raise BuildError(f"{path}: cannot write the layout ({error.strerror or error})") from None


def write(layout, path):
    temporary = stage(layout, path)
    try:
        publish(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def margin_note(error, cell, rules, root, deck, margins):
    """The error again, charged to the margins file when the cell builds with the project's margins.

    A route that fails only under raised entries would otherwise blame the hint. With several
    entries raised, each is tried alone on top of the project's margins to tell which stop the cell.
    """
    project = load_rules(deck=deck)
    if not builds(cell, project, root):
        return error
    changed = [key for key in rules if rules[key] != project[key]]
    entries = ", ".join(f"{key} {rules[key]:g} (deck {rules.entry(key).deck_value:g})" for key in changed)
    problem = str(error).removeprefix(f"{root / 'cells' / cell}.toml: ")
    stopped = f"{margins}: {cell} stops with '{problem}'"
    if len(changed) == 1:
        return BuildError(f"{stopped} under the margin {entries}, and builds with the project's margins")
    alone = [key for key in changed if not builds_with_one(cell, project, rules, key, root, deck)]
    if not alone:
        return BuildError(f"{stopped} under the margins {entries} taken together, and builds with each "
                          "of them alone and with the project's margins")
    return BuildError(f"{stopped} under the margins {entries}, and already under {', '.join(alone)} "
                      "alone, while it builds with the project's margins")


def builds(cell, rules, root):
    try:
        build(cell, rules, root)
    except (RuleError, NetlistError, DeviceError, PlaceError, RouteError, BuildError):
        return False
    return True


def builds_with_one(cell, project, rules, key, root, deck):
    # the PCells read the margins file again, so the single entry goes through a file of its own
    table = load_toml(project.margins).get("margin", {}) if project.margins else {}
    table[key] = rules[key]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "margins.toml"
        path.write_text("[margin]\n" + "".join(f"{name} = {value!r}\n" for name, value in table.items()))
        return builds(cell, load_rules(deck=deck, margins=path), root)


def blocked(out, cells):
    for cell in cells:
        path = out / f"{cell}.gds"
        if path.exists() and not path.is_file():
            raise BuildError(f"{path}: is in the way of the layout and is not a file")


def remove_layouts(out, cells):
    """Removes the layout of every cell asked for, and tells which could not be removed."""
    left = []
    for cell in cells:
        path = out / f"{cell}.gds"
        if path.is_dir():
            continue
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            left.append(f"{path} ({error.strerror or error})")
    return left


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description="build STILT cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--deck")
    parser.add_argument("--margins")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    # errors before the first cell is built are charged to it
    current = arguments.cells[0]
    built = []
    try:
        if out.exists() and not out.is_dir():
            raise BuildError(f"{out}: exists and is not a folder")
        blocked(out, arguments.cells)
        rules = load_rules(deck=arguments.deck, margins=arguments.margins)
        for current in arguments.cells:
            try:
                layout, placement = build(current, rules, root)
            except (PlaceError, RouteError, BuildError) as error:
                if arguments.margins is None:
                    raise
                raise margin_note(error, current, rules, root, arguments.deck, arguments.margins) from None
            built.append((current, layout, placement))

        # Nothing is written until every cell is built, and each run writes under names of its own
        # before it renames, so that two builds into one folder never clobber each other's layouts.
        staged = []
        try:
            for current, layout, _ in built:
                staged.append((current, stage(layout, out / f"{current}.gds")))
            for current, temporary in staged:
                publish(temporary, out / f"{current}.gds")
        finally:
            for _, temporary in staged:
                temporary.unlink(missing_ok=True)
    except (RuleError, NetlistError, DeviceError, PlaceError, RouteError, BuildError) as error:
        message = f"stilt: {current}: {error}"
        if out.is_dir():
            left = remove_layouts(out, arguments.cells)
            if left:
                message += f" (left behind, not removable: {', '.join(left)})"
        print(message, file=sys.stderr)
        return 1
    for cell, _, placement in built:
        print(f"{cell}: {placement.width / template.SITE_WIDTH:.0f} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
