from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.pcells.geometry import (Chain, Shape, build_chain, pad_size, sd_widths, snap_up, tap_strip,
                                   via_pad_half)
from stilt.tomlfile import TomlError, load_toml

LV_SLOTS = ("lower_n", "lower_p", "upper_p", "upper_n")
HV_SLOTS = ("n", "p")
SLOTS = {"lv": LV_SLOTS, "hv": HV_SLOTS, "hv_in": HV_SLOTS}
COLUMN_ORDERS = (["lv"], ["hv"], ["lv", "hv"], ["lv", "hv_in"])

# supply of the well or substrate under each slot: (kind, polarity) -> bulk net
BULKS = {("lv", "n"): "VSS", ("lv", "p"): "VDD", ("hv", "n"): "VSS", ("hv", "p"): "VDDH",
         ("hv_in", "n"): "VSS", ("hv_in", "p"): "VDD"}


class PlaceError(Exception):
    pass


@dataclass
class Segment:
    """One diffusion: nets of its source/drain regions and, per gate, net, device, width and length."""
    polarity: str
    thick: bool
    sd_nets: list
    gate_nets: list
    devices: list
    widths: list
    lengths: list
    chain: Chain = None
    origin: tuple = (0, 0)
    downward: bool = False
    supply: tuple = None       # (net, y): a source or drain on this net is tied straight to y


@dataclass
class Placement:
    width: int
    shapes: list = field(default_factory=list)        # Shape with absolute boxes
    terminals: dict = field(default_factory=dict)     # net -> list of (layer, box)
    segments: list = field(default_factory=list)
    strap_y: int = None
    dropped_cuts: list = field(default_factory=list)
    spans: list = field(default_factory=list)         # (left, right) of each column


def read_hint(path):
    path = Path(path)
    if not path.exists():
        return None
    try:
        hint = load_toml(path)
    except TomlError as error:
        raise PlaceError(str(error)) from None
    except OSError as error:
        raise PlaceError(f"{path}: cannot read the hint ({error.strerror})") from None

    # columns and their slots
    extra = sorted(set(hint) - {"column"})
    if extra:
        raise PlaceError(f"{path}: unknown key {', '.join(extra)} (a hint holds only [[column]] tables)")
    columns = hint.get("column")
    if not columns:
        raise PlaceError(f"{path}: no [[column]] table")
    if not isinstance(columns, list) or not all(isinstance(column, dict) for column in columns):
        raise PlaceError(f"{path}: column must be an array of tables, written [[column]]")
    for number, column in enumerate(columns, 1):
        kind = column.get("kind")
        if kind is None:
            raise PlaceError(f"{path}: column {number} has no kind")
        if not isinstance(kind, str) or kind not in SLOTS:
            raise PlaceError(f"{path}: column {number} has kind {kind!r}, but the template places "
                             f"only {', '.join(SLOTS)} columns")
        for slot, names in column.items():
            if slot == "kind":
                continue
            if slot not in SLOTS[kind]:
                raise PlaceError(f"{path}: column {number} ({kind}) has no slot {slot}; "
                                 f"its slots are {', '.join(SLOTS[kind])}")
            if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
                raise PlaceError(f"{path}: slot {slot} of column {number} is not a list of device "
                                 f"names, such as {slot} = [\"M1\"]")
        if not any(column.get(slot) for slot in SLOTS[kind]):
            raise PlaceError(f"{path}: column {number} ({kind}) holds no device")
    return hint


def fingers(device):
    """m copies of ng fingers each, drawn as one row of fingers."""
    return device.m * device.ng


def finger_nets(device, flipped):
    first, second = (device.drain, device.source) if flipped else (device.source, device.drain)
    return [first if k % 2 == 0 else second for k in range(fingers(device) + 1)]


def chain_devices(devices, polarity, thick):
    """Shares diffusion between neighbours in the given order; a device is flipped where that helps."""
    segments = []
    current = None
    for position, device in enumerate(devices):
        options = [finger_nets(device, False), finger_nets(device, True)]
        following = devices[position + 1] if position + 1 < len(devices) else None
        choice = None
        if current is not None:
            for nets in options:
                if nets[0] == current.sd_nets[-1]:
                    choice = nets
                    break
        if choice is None:
            choice = options[0]
            if following is not None:
                ends = {following.source, following.drain}
                for nets in options:
                    if nets[-1] in ends:
                        choice = nets
                        break
            current = Segment(polarity, thick, [choice[0]], [], [], [], [])
            segments.append(current)
        exact_width, exact_length = device.w * 1000 / device.ng, device.l * 1000
        width, length = round(exact_width), round(exact_length)
        if abs(exact_width - width) > 1e-6 or abs(exact_length - length) > 1e-6:
            raise PlaceError(f"{device.path}:{device.line}: {device.name} has w / ng = {exact_width:g} nm "
                             f"and l = {exact_length:g} nm, not whole numbers of nm")
        for k in range(fingers(device)):
            current.sd_nets.append(choice[k + 1])
            current.gate_nets.append(device.gate)
            current.devices.append(device.name)
            current.widths.append(width)
            current.lengths.append(length)
    return segments


def check_devices(subckt, columns, source):
    named = {device.name: device for device in subckt.devices}
    seen = set()
    for column in columns:
        for slot, names in column.items():
            if slot == "kind":
                continue
            for name in names:
                if name not in named:
                    raise PlaceError(f"{source}: hint names {name}, which is not a device of {subckt.name}")
                if name in seen:
                    raise PlaceError(f"{source}: hint places {name} twice")
                seen.add(name)
    missing = sorted(set(named) - seen)
    if missing:
        raise PlaceError(f"{source}: hint leaves out {', '.join(missing)} of {subckt.name}")
    return named


def expect(devices, polarity, thick, kind, slot, subckt, source):
    """Each device must suit its slot, and its bulk must be the supply of the well under it."""
    for device in devices:
        if device.polarity != polarity or device.thick != thick:
            raise PlaceError(f"{source}: {device.name} ({device.model}) does not belong in slot "
                             f"{slot} of the {kind} column")
        bulk = BULKS[(kind, polarity)]
        if device.bulk != bulk:
            raise PlaceError(f"{subckt.path}:{device.line}: {device.name} has its bulk on "
                             f"{device.bulk}, but slot {slot} of the {kind} column sits on {bulk}")


def too_wide(segments, limit, slot, source):
    for segment in segments:
        widest = max(segment.widths)
        if widest > limit:
            device = segment.devices[segment.widths.index(widest)]
            raise PlaceError(f"{source}: {device} finger of {widest} nm exceeds the {limit} nm "
                             f"of slot {slot}")


def build_segments(rules, segments, contact_y=0, psd=False):
    for segment in segments:
        try:
            segment.chain = build_chain(rules, Chain(segment.polarity, segment.thick, segment.widths,
                                                     segment.lengths, contact_y, psd))
        except ValueError as error:
            raise PlaceError(f"{', '.join(dict.fromkeys(segment.devices))} cannot be drawn: {error}") from None


def row_length(rules, segments):
    gap = rules.nm("Act_b")
    return sum(s.chain.length_x for s in segments) + gap * max(0, len(segments) - 1)


def lay_row(rules, segments, x, base, downward, supply=None):
    gap = rules.nm("Act_b")
    for segment in segments:
        segment.origin = (x, base)
        segment.downward = downward
        segment.supply = supply
        x += segment.chain.length_x + gap


def psd_bridges(rules, segments):
    """pSD between neighbouring diffusions of a row whose own pSD would leave a gap under pSD.b."""
    bridges = []
    boxes = []
    for segment in segments:
        boxes += [absolute(segment, shape.box) for shape in segment.chain.shapes if shape.layer == "pSD"]
    boxes.sort(key=lambda box: box.left)
    for left, right in zip(boxes, boxes[1:]):
        if 0 < right.left - left.right < rules.nm("pSD_b"):
            bridges.append(Shape("pSD", db.Box(left.right, max(left.bottom, right.bottom),
                                               right.left, min(left.top, right.top))))
    return bridges


def join_heads(rules, segments, source):
    """Gate heads on one contact line may meet only where they carry the same net.

    Returns the poly that closes a gap under Gat.b between heads of one net, and the gate contacts
    to leave out where two of one net come closer than Cnt.b; their heads share the other's contact.
    """
    heads = []
    for segment in segments:
        for shape in segment.chain.shapes:
            if shape.role in ("gate", "head"):
                heads.append((shape.layer, absolute(segment, shape.box), segment.gate_nets[shape.index],
                              segment.devices[shape.index]))
    space = {"Metal1": rules.nm("M1_b"), "GatPoly": rules.nm("Gat_b")}
    fills = []
    for k, (layer, box, net, device) in enumerate(heads):
        for other_layer, other_box, other_net, other_device in heads[k + 1:]:
            if other_layer != layer or not box.enlarged(space[layer] - 1, space[layer] - 1).touches(other_box):
                continue
            if other_net != net:
                raise PlaceError(f"{source}: the gate heads of {device} (net {net}) and "
                                 f"{other_device} (net {other_net}) meet on the lv gate-contact line")
            if layer == "GatPoly" and not box.touches(other_box):
                low, high = sorted((box, other_box), key=lambda b: b.left)
                fills.append(Shape("GatPoly", db.Box(low.right, max(low.bottom, high.bottom),
                                                     high.left, min(low.top, high.top))))

    kept, dropped = [], []
    contact = rules.nm("Cnt_a")
    for layer, box, net, device in heads:
        if layer != "GatPoly":
            continue
        centre = box.center()
        cut = db.Box(centre.x - contact // 2, box.bottom + rules.nm("Cnt_d"),
                     centre.x - contact // 2 + contact, box.bottom + rules.nm("Cnt_d") + contact)
        if any(cut != other and cut.enlarged(rules.nm("Cnt_b") - 1, rules.nm("Cnt_b") - 1).touches(other)
               for other in kept):
            dropped.append(cut)
        else:
            kept.append(cut)
    return fills, dropped


def absolute(segment, box):
    x, y = segment.origin
    if segment.downward:
        return db.Box(x + box.left, y - box.top, x + box.right, y - box.bottom)
    return box.moved(x, y)


def column_at(placement, x):
    """Index of the column that holds x, or of the nearest one."""
    return min(range(len(placement.spans)),
               key=lambda k: (max(placement.spans[k][0] - x, 0, x - placement.spans[k][1]), k))


def place(rules, subckt, hint, source="placement hint", room=None):
    """room: extra nm per column, at the LV column's right or at an HV column's right edge."""
    edges = template.derive(rules)
    columns = (hint or {}).get("column")
    if not columns:
        raise PlaceError(f"{source}: no placement hint with columns for {subckt.name}")
    kinds = [column.get("kind") for column in columns]
    if kinds not in COLUMN_ORDERS:
        raise PlaceError(f"{source}: columns {kinds}: the template places an lv column, an hv "
                         "column, or an lv column left of an hv or hv_in column")
    named = check_devices(subckt, columns, source)
    # diffusion keeps half of Act.b from a side edge, and the end contact column room for a Via1
    # whose Metal2 pad keeps half of Mn.b
    end_contact = sd_widths(rules, 1)[0] - rules.nm("Cnt_f") - rules.nm("Cnt_a") // 2
    margin = max((rules.nm("Act_b") + 1) // 2,
                 (rules.nm("Mn_b") + 1) // 2 + via_pad_half(rules, "Metal2") - end_contact)
    margin += (-margin) % 10

    placement_segments = []
    x = 0
    band_x = None
    island = None
    oxide_x = None
    strap_y = None
    extra = []
    dropped_cuts = []
    width_needs = []
    lv_right = 0
    ntap_right = None
    band_psd_right = None
    spans = []

    for index, column in enumerate(columns):
        kind = column.get("kind")
        extra_room = (room or {}).get(index, 0)
        column_left = x
        if kind == "lv":
            rows = {}
            for slot in LV_SLOTS:
                devices = [named[name] for name in column.get(slot, [])]
                expect(devices, "n" if slot.endswith("_n") else "p", False, kind, slot, subckt, source)
                rows[slot] = chain_devices(devices, "n" if slot.endswith("_n") else "p", False)
            lower_n = edges.lv_contact - rules.nm("Cnt_a") // 2 - edges.lv_n_base
            lower_p = edges.lv_p_base - (edges.lv_contact + rules.nm("Cnt_a") // 2)
            for slot, limit in (("lower_n", edges.lv_n_top - edges.lv_n_base),
                                ("upper_n", edges.lv_n_top - edges.lv_n_base),
                                ("lower_p", edges.lv_p_base - edges.lv_p_low),
                                ("upper_p", edges.lv_p_base - edges.lv_p_low)):
                too_wide(rows[slot], limit, slot, source)
            for slot, contact_y in (("lower_n", lower_n), ("upper_n", lower_n),
                                    ("lower_p", lower_p), ("upper_p", lower_p)):
                build_segments(rules, rows[slot], contact_y)
            length = max(row_length(rules, rows[slot]) for slot in LV_SLOTS)
            left = x + margin
            for slot in LV_SLOTS:
                start = left + (length - row_length(rules, rows[slot])) // 2
                start -= start % 5
                if slot == "lower_n":
                    lay_row(rules, rows[slot], start, edges.lv_n_base, False, ("VSS", 0))
                elif slot == "lower_p":
                    lay_row(rules, rows[slot], start, edges.lv_p_base, True,
                            ("VDD", template.ROW_HEIGHT))
                elif slot == "upper_p":
                    lay_row(rules, rows[slot], start, template.CELL_HEIGHT - edges.lv_p_base, False,
                            ("VDD", template.ROW_HEIGHT))
                else:
                    lay_row(rules, rows[slot], start, template.CELL_HEIGHT - edges.lv_n_base, True,
                            ("VSS", template.CELL_HEIGHT))
                placement_segments += rows[slot]
            for first, second in (("lower_n", "lower_p"), ("upper_n", "upper_p")):
                fills, dropped = join_heads(rules, rows[first] + rows[second], source)
                extra += fills
                dropped_cuts += dropped
            lv_right = left + length + extra_room
            band_x = (x, lv_right + rules.nm("NW_c"))
            x = band_x[1]
            width_needs.append(lv_right + margin)

        else:
            n_devices = [named[name] for name in column.get("n", [])]
            p_devices = [named[name] for name in column.get("p", [])]
            expect(n_devices, "n", True, kind, "n", subckt, source)
            expect(p_devices, "p", True, kind, "p", subckt, source)
            n_row = chain_devices(n_devices, "n", True)
            p_row = chain_devices(p_devices, "p", True)
            build_segments(rules, n_row)
            pad_half = pad_size(rules)[1] // 2
            for segment in n_row:
                pad_top = edges.hv_n_base + segment.chain.contact_y + rules.nm("Cnt_a") // 2 + pad_half
                if pad_top > edges.hv_pad_top:
                    raise PlaceError(f"{source}: {segment.devices[0]} is too wide for the hv NMOS "
                                     f"row (gate pad top {pad_top} nm, above {edges.hv_pad_top} nm)")

        if kind == "hv_in":
            # hv PMOS hangs below the VDD rail; the band is tapped in the LV column
            build_segments(rules, p_row)
            too_wide(p_row, edges.hv_in_p_top - edges.hv_in_p_low, "p", source)
            oxide_left = lv_right + rules.nm("TGO_b")
            p_left = max(oxide_left + rules.nm("TGO_a"), lv_right + rules.nm("Act_b"))
            lay_row(rules, p_row, p_left, edges.hv_in_p_top, True, ("VDD", template.ROW_HEIGHT))
            band_right = band_x[1]
            if p_row:
                p_right = p_left + row_length(rules, p_row)
                band_right = max(band_right, p_right + rules.nm("NW_c1"))
                band_psd_right = p_right + rules.nm("pSD_c")
            n_left = max(band_right + rules.nm("NW_d1"), oxide_left + rules.nm("TGO_a"))
            lay_row(rules, n_row, n_left, edges.hv_n_base, False, ("VSS", 0))
            n_right = n_left + row_length(rules, n_row)
            placement_segments += p_row + n_row
            ntap_right = lv_right
            band_x = (band_x[0], band_right)
            oxide_x = [oxide_left, None]
            width_needs += [n_right + edges.neighbour_n + extra_room,
                            n_right + rules.nm("TGO_a") + edges.oxide_inset + extra_room]
            x = n_right

        elif kind == "hv":
            if not p_row:
                raise PlaceError(f"{source}: the hv column has no hv PMOS to hold its VDDH island")

            # island: n-tap strip along its bottom, centred on the strap track
            tap_y = edges.strap_y
            tap_low, tap_high = tap_y - edges.tap_half, tap_y + edges.tap_half
            island_low = tap_low - rules.nm("NW_e1")
            for segment in n_row:
                top = edges.hv_n_base + max(segment.widths)
                if top + rules.nm("NW_d1") > island_low:
                    device = segment.devices[segment.widths.index(max(segment.widths))]
                    raise PlaceError(f"{source}: {device} reaches {top} nm, closer than NW_d1 to the "
                                     f"island, whose tap sits on the strap track at {tap_y} nm")
            p_base = edges.island_p_base
            build_segments(rules, p_row, psd=True)
            too_wide(p_row, edges.hv_p_top - p_base, "p", source)

            n_length = row_length(rules, n_row)
            p_length = row_length(rules, p_row)
            island_left = x + (edges.island_band if band_x else edges.island_side)
            p_left = island_left + rules.nm("NW_c1")
            n_left = max(x + rules.nm("NW_d1"), lv_right + rules.nm("TGO_b") + rules.nm("TGO_a"))
            if not band_x:
                n_left = max(n_left, edges.neighbour_n, edges.oxide_inset + rules.nm("TGO_a"))
            lay_row(rules, n_row, n_left, edges.hv_n_base, False, ("VSS", 0))
            lay_row(rules, p_row, p_left, p_base, False, ("VDDH", tap_y))
            placement_segments += n_row + p_row
            extra += psd_bridges(rules, p_row)
            p_right = p_left + p_length
            island_right = p_right + rules.nm("NW_c1")
            island = db.Box(island_left, island_low, island_right, edges.island_top)
            tap_left = island_left + rules.nm("NW_e1")
            tap_right = island_right - rules.nm("NW_e1")
            extra += island_tap(rules, tap_left, tap_right, tap_y)
            oxide_left = min(n_left, p_left) - rules.nm("TGO_a")
            oxide_x = [oxide_left, None]
            width_needs += [island_right + edges.island_side + extra_room,
                            n_left + n_length + edges.neighbour_n + extra_room]
            strap_y = tap_y
            x = island_right
        spans.append((column_left, max([x] + width_needs)))

    sites = -(-max(width_needs) // template.SITE_WIDTH)
    width = sites * template.SITE_WIDTH
    if band_x is not None and len(columns) == 1:
        band_x = (0, width)
    if oxide_x is not None:
        oxide_x[1] = width - edges.oxide_inset

    placement = Placement(width=width, segments=placement_segments, strap_y=strap_y,
                          dropped_cuts=dropped_cuts, spans=spans)
    placement.shapes = template.frame_shapes(rules, edges, width, band_x, island, oxide_x, strap_y,
                                              margin, ntap_right, band_psd_right)
    placement.shapes += extra
    return placement


def island_tap(rules, left, right, y_centre):
    """The island's n-tap strip with Metal1 along its contacts."""
    shapes = tap_strip(rules, left, right, y_centre, template.SITE_WIDTH, False)
    half = snap_up(max(rules.nm("Cnt_a"), rules.nm("M1_a")) / 2)
    endcap = rules.nm("M1_c1")
    cuts = [s.box for s in shapes if s.layer == "Cont"]
    if cuts:
        low = min(c.left for c in cuts) - endcap
        high = max(c.right for c in cuts) + endcap
        shapes.append(Shape("Metal1", db.Box(low, y_centre - half, high, y_centre + half), "island_tap"))
    return shapes
