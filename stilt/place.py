"""Devices of a CDL subcircuit into the rows of each column, diffusion shared along the given order."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from stilt import template
from stilt.pcells.geometry import Chain, Shape, build_chain, pad_size, tap_strip, via_pad_half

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


def read_hint(path):
    path = Path(path)
    if not path.exists():
        return None
    with path.open("rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PlaceError(f"{path}: {error}") from None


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
        width = round(device.w * 1000 / device.ng)
        width -= width % 5
        length = round(device.l * 1000)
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
    for number, column in enumerate(columns, 1):
        kind = column["kind"]
        for slot, names in column.items():
            if slot == "kind":
                continue
            if slot not in SLOTS[kind]:
                raise PlaceError(f"{source}: column {number} ({kind}) has no slot {slot}; "
                                 f"its slots are {', '.join(SLOTS[kind])}")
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


def absolute(segment, box):
    x, y = segment.origin
    if segment.downward:
        return db.Box(x + box.left, y - box.top, x + box.right, y - box.bottom)
    return box.moved(x, y)


def place(rules, subckt, hint, source="placement hint"):
    edges = template.derive(rules)
    columns = (hint or {}).get("column")
    if not columns:
        raise PlaceError(f"{subckt.name} has no placement hint with columns")
    kinds = [column.get("kind") for column in columns]
    if kinds not in COLUMN_ORDERS:
        raise PlaceError(f"{source}: columns {kinds}: the template places an lv column, an hv "
                         "column, or an lv column left of an hv or hv_in column")
    named = check_devices(subckt, columns, source)
    margin = (rules.nm("Act_b") + 1) // 2
    margin += (-margin) % 10

    placement_segments = []
    x = 0
    band_x = None
    island = None
    oxide_x = None
    strap_y = None
    extra = []
    width_needs = []
    lv_right = 0
    ntap_right = None
    band_psd_right = None

    for column in columns:
        kind = column.get("kind")
        if kind == "lv":
            rows = {}
            for slot in LV_SLOTS:
                devices = [named[name] for name in column.get(slot, [])]
                expect(devices, "n" if slot.endswith("_n") else "p", False, kind, slot, subckt, source)
                rows[slot] = chain_devices(devices, "n" if slot.endswith("_n") else "p", False)
            lower_n = edges.lv_contact - rules.nm("Cnt_a") // 2 - edges.lv_n_base
            lower_p = edges.lv_p_base - (edges.lv_contact + rules.nm("Cnt_a") // 2)
            for slot, contact_y in (("lower_n", lower_n), ("upper_n", lower_n),
                                    ("lower_p", lower_p), ("upper_p", lower_p)):
                build_segments(rules, rows[slot], contact_y)
            for slot, limit in (("lower_n", edges.lv_n_top - edges.lv_n_base),
                                ("upper_n", edges.lv_n_top - edges.lv_n_base),
                                ("lower_p", edges.lv_p_base - edges.lv_p_low),
                                ("upper_p", edges.lv_p_base - edges.lv_p_low)):
                too_wide(rows[slot], limit, slot, source)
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
            lv_right = left + length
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
            n_top = edges.hv_n_base + max((max(s.widths) for s in n_row), default=0)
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
            p_left = oxide_left + rules.nm("TGO_a")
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
            width_needs += [n_right + edges.neighbour_n,
                            n_right + rules.nm("TGO_a") + edges.oxide_inset]
            x = n_right

        elif kind == "hv":
            # island: n-tap strip along its bottom, above the VDD rail
            rail_clear = template.ROW_HEIGHT + template.RAIL_WIDTH // 2 + rules.nm("M1_b")
            tap_low = rail_clear - (rules.nm("M1_c1") - rules.nm("Cnt_c"))
            tap_low = max(tap_low, n_top + rules.nm("NW_d1") + rules.nm("NW_e1"))
            tap_high = tap_low + 2 * edges.tap_half
            p_base = tap_high + rules.nm("pSD_d1") + rules.nm("pSD_i1")
            build_segments(rules, p_row, psd=True)
            too_wide(p_row, edges.hv_p_top - p_base, "p", source)

            n_length = row_length(rules, n_row)
            p_length = row_length(rules, p_row)
            island_left = x + (edges.island_band if band_x else edges.island_side)
            p_left = island_left + rules.nm("NW_c1")
            n_left = max(x + rules.nm("NW_d1"), lv_right + rules.nm("TGO_b") + rules.nm("TGO_a"))
            if not band_x:
                n_left = max(n_left, edges.neighbour_n, edges.oxide_inset + rules.nm("TGO_a"))
            tap_y = (tap_low + tap_high) // 2
            lay_row(rules, n_row, n_left, edges.hv_n_base, False, ("VSS", 0))
            lay_row(rules, p_row, p_left, p_base, False, ("VDDH", tap_y))
            placement_segments += n_row + p_row
            p_right = p_left + p_length
            island_right = p_right + rules.nm("NW_c1")
            island_low = tap_low - rules.nm("NW_e1")
            island = db.Box(island_left, island_low, island_right, edges.island_top)
            tap_left = island_left + rules.nm("NW_e1")
            tap_right = island_right - rules.nm("NW_e1")
            extra += island_tap(rules, tap_left, tap_right, tap_y)
            oxide_left = min(n_left, p_left) - rules.nm("TGO_a")
            oxide_x = [oxide_left, None]
            width_needs += [island_right + edges.island_side,
                            n_left + n_length + edges.neighbour_n]

            # strap over the island, low enough to keep its via pads clear of the gate pads
            via_half = via_pad_half(rules, "Metal1")
            lowest_pad = min(p_base + s.chain.contact_y + rules.nm("Cnt_a") // 2 - pad_half
                             for s in p_row if "VDDH" in s.sd_nets)
            high = lowest_pad - rules.nm("M1_b") - via_half
            strap_y = (high // template.STRAP_PITCH) * template.STRAP_PITCH
            if strap_y - via_half < tap_high:
                raise PlaceError("no Metal3 track over the island clears the hv PMOS gate pads")
            x = island_right

    sites = -(-max(width_needs) // template.SITE_WIDTH)
    width = sites * template.SITE_WIDTH
    if band_x is not None and len(columns) == 1:
        band_x = (0, width)
    if oxide_x is not None:
        oxide_x[1] = width - edges.oxide_inset

    placement = Placement(width=width, segments=placement_segments, strap_y=strap_y)
    placement.shapes = template.frame_shapes(rules, edges, width, band_x, island, oxide_x, strap_y,
                                              margin, ntap_right, band_psd_right)
    placement.shapes += extra
    return placement


def island_tap(rules, left, right, y_centre):
    """The island's n-tap strip with Metal1 along its contacts."""
    shapes = tap_strip(rules, left, right, y_centre, template.SITE_WIDTH, False)
    contact = rules.nm("Cnt_a")
    endcap = rules.nm("M1_c1")
    cuts = [s.box for s in shapes if s.layer == "Cont"]
    if cuts:
        low = min(c.left for c in cuts) - endcap
        high = max(c.right for c in cuts) + endcap
        shapes.append(Shape("Metal1", db.Box(low, y_centre - contact // 2, high,
                                             y_centre + contact // 2), "island_tap"))
    return shapes
