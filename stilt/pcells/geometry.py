import math
from dataclasses import dataclass, field

import klayout.db as db


@dataclass
class Shape:
    layer: str
    box: db.Box
    role: str = ""        # "sd", "gate", "head", "tap" or "" for shapes that are not terminals
    index: int = -1


def snap_up(value, grid=5):
    return int(math.ceil(value / grid - 1e-9)) * grid


def pad_size(rules):
    """Metal1 pad over a gate contact: endcap enclosure on every side, and at least M1.d in area."""
    # both sides even on the grid, so a pad centred on a contact stays on it
    side = rules.nm("Cnt_a") + 2 * rules.nm("M1_c1")
    height = max(side, 2 * snap_up(math.sqrt(rules["M1_d"]) * 500))
    width = 2 * snap_up(rules["M1_d"] * 1e6 / height / 2)
    if width * height <= rules["M1_d"] * 1e6:
        width += 10
    return max(width, side), height


def contact_column(rules, x_center, y_low, y_high):
    """Contacts centred in [y_low, y_high] of one diffusion, with the Metal1 strip over them."""
    size = rules.nm("Cnt_a")
    space = rules.nm("Cnt_b")
    enclosure = rules.nm("Cnt_c")
    room = y_high - y_low - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise ValueError(f"diffusion of {y_high - y_low} nm holds no contact")
    span = count * size + (count - 1) * space
    start = y_low + (y_high - y_low - span) // 2
    start -= start % 5
    cuts = []
    for k in range(count):
        y = start + k * (size + space)
        cuts.append(db.Box(x_center - size // 2, y, x_center + size // 2, y + size))
    endcap = rules.nm("M1_c1")
    low, high = start - endcap, start + span + endcap
    width = 2 * snap_up(max(size, rules.nm("M1_a")) / 2)
    strip = db.Box(x_center - width // 2, low, x_center + width - width // 2, high)
    return cuts, strip


@dataclass
class Chain:
    """One diffusion with gates; the base edge is y = 0 and the devices grow towards +y."""
    polarity: str
    thick: bool
    widths: list           # per gate, nm
    lengths: list          # per gate, nm
    contact_y: int = 0     # near edge of the gate contacts; 0 takes the least legal value
    psd: bool = False      # draw the chain's own pSD (hv PMOS in an island)
    shapes: list = field(default_factory=list)
    gate_x: list = field(default_factory=list)
    sd_x: list = field(default_factory=list)
    length_x: int = 0


def sd_widths(rules, count):
    """Widths of the diffusion regions: the two ends, then the inner ones."""
    end = rules.nm("Cnt_c") + rules.nm("Cnt_a") + rules.nm("Cnt_f")
    inner = 2 * rules.nm("Cnt_f") + rules.nm("Cnt_a")
    end = max(end, rules.nm("Act_c"))
    return [end] + [inner] * (count - 1) + [end]


def build_chain(rules, chain):
    gates = len(chain.widths)
    if gates == 0 or len(chain.lengths) != gates:
        raise ValueError("a chain needs one width and one length per gate")
    regions = sd_widths(rules, gates)
    x = 0
    chain.sd_x, chain.gate_x = [], []
    for i in range(gates + 1):
        if i == 0:
            chain.sd_x.append(x + regions[0] - rules.nm("Cnt_f") - rules.nm("Cnt_a") // 2)
        else:
            chain.sd_x.append(x + regions[i] // 2 if i < gates else
                              x + rules.nm("Cnt_f") + rules.nm("Cnt_a") // 2)
        x += regions[i]
        if i < gates:
            chain.gate_x.append(x)
            x += chain.lengths[i]
    chain.length_x = x
    shapes = []

    # diffusion, stepped beside the narrower gate so the wider one keeps its full extension
    extension = rules.nm("Act_c")
    for i in range(gates):
        left = 0
        if i > 0:
            left = chain.sd_x[i]
            if chain.widths[i] > chain.widths[i - 1]:
                left = min(left, chain.gate_x[i] - extension)
        right = chain.length_x
        if i < gates - 1:
            right = chain.sd_x[i + 1]
            if chain.widths[i] > chain.widths[i + 1]:
                right = max(right, chain.gate_x[i] + chain.lengths[i] + extension)
        shapes.append(Shape("Activ", db.Box(left, 0, right, chain.widths[i])))

    # source and drain contacts
    for i in range(gates + 1):
        neighbours = [chain.widths[k] for k in (i - 1, i) if 0 <= k < gates]
        cuts, strip = contact_column(rules, chain.sd_x[i], 0, min(neighbours))
        shapes += [Shape("Cont", cut) for cut in cuts]
        shapes.append(Shape("Metal1", strip, "sd", i))

    # gates, each with its own contact head on the far side
    contact = rules.nm("Cnt_a")
    poly_enclosure = rules.nm("Cnt_d")
    pad_width, pad_height = pad_size(rules)
    strip_top = max(chain.widths) - rules.nm("Cnt_c") + rules.nm("M1_c1")
    least_y = max(max(chain.widths) + rules.nm("Cnt_e"),
                  strip_top + rules.nm("M1_b") + (pad_height - contact) // 2)
    contact_y = chain.contact_y or least_y
    if contact_y < least_y:
        raise ValueError(f"gate contact at {contact_y} nm is closer than Cnt.e to the diffusion")
    chain.contact_y = contact_y
    for i in range(gates):
        left, length = chain.gate_x[i], chain.lengths[i]
        centre = left + length // 2
        head = max(length, contact + 2 * poly_enclosure)
        shapes.append(Shape("GatPoly", db.Box(left, -rules.nm("Gat_c"), left + length, contact_y)))
        shapes.append(Shape("GatPoly", db.Box(centre - head // 2, contact_y - poly_enclosure,
                                              centre + head - head // 2,
                                              contact_y + contact + poly_enclosure), "head", i))
        shapes.append(Shape("Cont", db.Box(centre - contact // 2, contact_y,
                                           centre + contact // 2, contact_y + contact)))
        middle = contact_y + contact // 2
        shapes.append(Shape("Metal1", db.Box(centre - pad_width // 2, middle - pad_height // 2,
                                             centre + pad_width - pad_width // 2,
                                             middle + pad_height - pad_height // 2), "gate", i))

    if chain.psd:
        gate_enclosure = rules.nm("pSD_i1" if chain.thick else "pSD_i")
        side = rules.nm("pSD_c")
        shapes.append(Shape("pSD", db.Box(-side, -gate_enclosure, chain.length_x + side,
                                          max(chain.widths) + gate_enclosure)))
    chain.shapes = shapes
    return chain


def tap_strip(rules, x_low, x_high, y_centre, pitch, p_type):
    """A tap strip: Activ with one contact per pitch, Metal1 over it, and pSD for a p-tap."""
    contact = rules.nm("Cnt_a")
    height = contact + 2 * rules.nm("Cnt_c")
    shapes = [Shape("Activ", db.Box(x_low, y_centre - height // 2, x_high, y_centre + height // 2), "tap")]
    first = x_low + pitch // 2
    x = first
    while x + contact // 2 + rules.nm("Cnt_c") <= x_high:
        if x - contact // 2 - rules.nm("Cnt_c") >= x_low:
            shapes.append(Shape("Cont", db.Box(x - contact // 2, y_centre - contact // 2,
                                               x + contact // 2, y_centre + contact // 2)))
        x += pitch
    if p_type:
        margin = rules.nm("pSD_c1")
        shapes.append(Shape("pSD", db.Box(x_low, y_centre - height // 2 - margin,
                                          x_high, y_centre + height // 2 + margin)))
    return shapes


def via_pad_half(rules, layer):
    """Half the side of a square via pad; the Metal1 pad alone meets M1.d."""
    half = rules.nm("V1_a") // 2
    if layer == "Metal1":
        return max(half + rules.nm("V1_c1"), snap_up(math.sqrt(rules["M1_d"]) * 500) + 5)
    return half + rules.nm("Mn_c1")


def via_stack(rules, x, y, top="Metal2"):
    """Via1 (and Via2 when top is Metal3) centred on (x, y), with square pads."""
    via = rules.nm("V1_a")
    shapes = []
    half = via // 2
    pad1 = via_pad_half(rules, "Metal1")
    pad2 = via_pad_half(rules, "Metal2")
    shapes.append(Shape("Via1", db.Box(x - half, y - half, x + via - half, y + via - half)))
    shapes.append(Shape("Metal1", db.Box(x - pad1, y - pad1, x + pad1, y + pad1)))
    if top == "Metal3":
        # a pad that is only a landing for Via2 must meet the Metal2 area on its own
        along = max(pad2, snap_up(rules["Mn_d"] * 1e6 / (2 * pad2) / 2))
        shapes.append(Shape("Metal2", db.Box(x - along, y - pad2, x + along, y + pad2)))
    else:
        shapes.append(Shape("Metal2", db.Box(x - pad2, y - pad2, x + pad2, y + pad2)))
    if top == "Metal3":
        via2 = rules.nm("Vn_a")
        half2 = via2 // 2
        shapes.append(Shape("Via2", db.Box(x - half2, y - half2, x + via2 - half2, y + via2 - half2)))
    return shapes
