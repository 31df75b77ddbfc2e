from dataclasses import dataclass

import klayout.db as db

from stilt.pcells.geometry import Shape, pad_size, tap_strip, via_pad_half
from stilt.rules import RuleError

SITE_WIDTH = 480
CELL_HEIGHT = 7560
ROW_HEIGHT = 3780
RAIL_WIDTH = 440
BAND = (1750, 5810)
BAND_OVERHANG = 240
STRAP_WIDTH = 440
STRAP_PITCH = 420

# the kit's lv rows: NMOS diffusion top and PMOS diffusion bottom (sg13g2_inv_1)
KIT_N_TOP = 1330
KIT_P_LOW = 2075


@dataclass
class Edges:
    """Derived edges of the frame, in nm; each comment names the entries that set it."""
    tap_half: int            # Cnt.a, Cnt.c
    ptap_psd_top: int        # pSD.c1
    ntap_low: int            # tap height about the VDD rail
    band_psd: tuple          # NW.c, pSD.i below; pSD.d1 above
    lv_n_base: int           # pSD.j
    lv_n_top: int            # NW.d
    lv_p_base: int           # pSD.i, pSD.d1 (a top edge in the lower row)
    lv_p_low: int            # NW.c
    lv_contact: int          # gate contact centre between the lv rows
    oxide_inset: int         # TGO.e / 2, TGO.b
    hv_n_base: int           # TGO.c, pSD.j1
    hv_pad_top: int          # M1.b under the VDD rail
    island_top: int          # NW.f
    hv_p_top: int            # NW.c1
    island_side: int         # NW.b1 + the band's overhang (no NWell at the edge)
    island_band: int         # NW.b1 (own band)
    neighbour_n: int         # NW.d1 + the band's overhang
    hv_in_p_top: int         # pSD.i1 below the band's pSD edge, M1.b under the VDD rail
    hv_in_p_low: int         # NW.c1 inside the band
    strap_y: int             # lowest Metal3 track whose via pad on the island tap keeps M1.b from the VDD rail
    island_p_base: int       # pSD.d1 + pSD.i1, Act.b from the island tap
    cross_low: int           # rail crossing's lower contact: M1.b from the VDD rail to its pad
    cross_high: int          # and its upper contact


def derive(rules):
    tap_half = (rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")) // 2
    ptap_psd_top = tap_half + rules.nm("pSD_c1")
    ntap_low = ROW_HEIGHT - tap_half
    band_psd_high = ntap_low - rules.nm("pSD_d1")
    lv_p_low = max(KIT_P_LOW, BAND[0] + rules.nm("NW_c"))
    band_psd_low = lv_p_low - rules.nm("pSD_i")
    lv_n_top = min(KIT_N_TOP, BAND[0] - rules.nm("NW_d"), band_psd_low - rules.nm("pSD_j"))
    lv_n_base = max(ptap_psd_top + rules.nm("pSD_j"), tap_half + rules.nm("Act_b"))
    lv_p_base = min(band_psd_high - rules.nm("pSD_i"), ntap_low - rules.nm("Act_b"))

    # shared gate contacts: Cnt.e to each row, M1.b from its pads to the source and drain strips
    pad_height = pad_size(rules)[1]
    contact = rules.nm("Cnt_a")
    reach = contact // 2 + max(rules.nm("Cnt_e"), rules.nm("M1_c1") - rules.nm("Cnt_c")
                               + rules.nm("M1_b") + (pad_height - contact) // 2)
    least, most = lv_n_top + reach, lv_p_low - reach
    if least > most:
        raise RuleError(f"{rule_source(rules)}: Cnt_e, M1_b, M1_c1 and the pad for M1_d need "
                        f"{2 * reach} nm between the lv rows, and the kit's rows leave "
                        f"{lv_p_low - lv_n_top} nm (the cell can grow wider, never taller)")
    lv_contact = (least + most) // 2
    lv_contact -= lv_contact % 5

    oxide_inset = max((rules.nm("TGO_e") + 1) // 2, tap_half + rules.nm("TGO_b"))
    oxide_inset += (-oxide_inset) % 5
    hv_n_base = max(oxide_inset + rules.nm("TGO_c"), ptap_psd_top + rules.nm("pSD_j1"),
                    tap_half + rules.nm("Act_b"))
    hv_pad_top = ROW_HEIGHT - RAIL_WIDTH // 2 - rules.nm("M1_b")
    island_top = CELL_HEIGHT - tap_half - rules.nm("NW_f")
    hv_in_p_top = min(band_psd_high - rules.nm("pSD_i1"),
                      hv_pad_top + rules.nm("Cnt_c") - rules.nm("M1_c1"))
    hv_in_p_top -= hv_in_p_top % 5
    hv_p_top = min(island_top - rules.nm("NW_c1"), CELL_HEIGHT - tap_half - rules.nm("Act_b"))

    # one strap track for every cell: the island tap sits on it, under its own via stack
    rail_clear = ROW_HEIGHT + RAIL_WIDTH // 2 + rules.nm("M1_b")
    metal_half = max(contact // 2, via_pad_half(rules, "Metal1"))
    strap_y = -(-(rail_clear + metal_half) // STRAP_PITCH) * STRAP_PITCH
    island_p_base = strap_y + tap_half + max(rules.nm("pSD_d1") + rules.nm("pSD_i1"),
                                             rules.nm("Act_b"))
    if island_p_base >= hv_p_top:
        raise RuleError(f"{rule_source(rules)}: an island tap on the strap track at {strap_y} nm "
                        f"leaves no room for hv PMOS below NW_c1 from the island top")

    # a crossing's contact pads keep M1.b from the VDD rail
    cross_reach = RAIL_WIDTH // 2 + rules.nm("M1_b") + contact // 2 + rules.nm("M1_c1")

    return Edges(
        tap_half=tap_half, ptap_psd_top=ptap_psd_top, ntap_low=ntap_low,
        band_psd=(band_psd_low, band_psd_high), lv_n_base=lv_n_base,
        lv_n_top=lv_n_top, lv_p_base=lv_p_base, lv_p_low=lv_p_low, lv_contact=lv_contact,
        oxide_inset=oxide_inset, hv_n_base=hv_n_base, hv_pad_top=hv_pad_top,
        island_top=island_top, hv_p_top=hv_p_top,
        island_side=rules.nm("NW_b1") + band_overhang(rules), island_band=rules.nm("NW_b1"),
        neighbour_n=rules.nm("NW_d1") + band_overhang(rules),
        hv_in_p_top=hv_in_p_top, hv_in_p_low=BAND[0] + rules.nm("NW_c1"),
        strap_y=strap_y, island_p_base=island_p_base,
        cross_low=ROW_HEIGHT - cross_reach, cross_high=ROW_HEIGHT + cross_reach)


def band_overhang(rules):
    """NWell of the band past a side edge, where its n-tap strip runs to the edge.

    The kit's cells overhang by 240 nm, which is NW.e. A raised NW_e widens it, because the deck
    judges a cell on its own and the tap then ends at the edge.
    """
    return max(BAND_OVERHANG, rules.nm("NW_e"))


def rail_bands(rules):
    """y ranges about each rail that hold no metal above Metal1: the rail's width plus M2.b each side."""
    reach = RAIL_WIDTH // 2 + rules.nm("Mn_b")
    return tuple((y - reach, y + reach) for y in (0, ROW_HEIGHT, CELL_HEIGHT))


def rule_source(rules):
    """The margins file when it moves an entry, else the deck's JSON."""
    moved = any(rules.entry(key).value != rules.entry(key).deck_value for key in rules)
    return rules.margins if moved else rules.json_path


def mirror(box):
    """The same box in the upper row, mirrored about the VDD rail."""
    return db.Box(box.left, CELL_HEIGHT - box.top, box.right, CELL_HEIGHT - box.bottom)


def psd_overhang(rules, activ_margin):
    """pSD past a side edge, enough to enclose a PMOS or tap at the cell's own margin."""
    return max(rules.nm("pSD_c1"), rules.nm("pSD_c") - activ_margin)


def frame_shapes(rules, edges, width, band_x, island=None, oxide_x=None, strap_y=None,
                 activ_margin=0, ntap_right=None, band_psd_right=None):
    """Rails, taps, band, pSD and optional island, oxide and strap of a cell `width` nm wide.

    band_x is (left, right) of the VDD band inside the cell, or None; an edge of the band at a
    side edge of the cell reaches the kit's overhang past it. ntap_right and band_psd_right end the
    n-tap strip and the band's pSD short of the band's right edge (an HV-in column).
    """
    shapes = []
    half = RAIL_WIDTH // 2
    for y, net in ((0, "VSS"), (ROW_HEIGHT, "VDD"), (CELL_HEIGHT, "VSS")):
        shapes.append(Shape("Metal1", db.Box(0, y - half, width, y + half), "rail:" + net))
    pitch = SITE_WIDTH
    overhang = psd_overhang(rules, activ_margin)
    for y in (0, CELL_HEIGHT):
        for shape in tap_strip(rules, 0, width, y, pitch, True):
            if shape.layer == "pSD":
                shape = Shape("pSD", db.Box(-overhang, shape.box.bottom, width + overhang, shape.box.top))
            shapes.append(shape)

    if band_x is not None:
        left, right = band_x
        well_left = -band_overhang(rules) if left == 0 else left
        well_right = width + band_overhang(rules) if right == width else right
        shapes.append(Shape("NWell", db.Box(well_left, BAND[0], well_right, BAND[1])))
        tap_right = right if right == width else right - rules.nm("NW_e")
        if ntap_right is not None:
            tap_right = ntap_right
        shapes += [s for s in tap_strip(rules, 0, tap_right, ROW_HEIGHT, pitch, False)]
        psd_left = -overhang if left == 0 else left
        psd_right = width + overhang if right == width else right - rules.nm("NW_c") + rules.nm("pSD_c")
        if band_psd_right is not None:
            psd_right = band_psd_right
        low, high = edges.band_psd
        shapes.append(Shape("pSD", db.Box(psd_left, low, psd_right, high)))
        shapes.append(Shape("pSD", mirror(db.Box(psd_left, low, psd_right, high))))

    if island is not None:
        shapes.append(Shape("NWell", island))
    if oxide_x is not None:
        shapes.append(Shape("ThickGateOx", db.Box(oxide_x[0], edges.oxide_inset,
                                                  oxide_x[1], CELL_HEIGHT - edges.oxide_inset)))
    if strap_y is not None:
        shapes.append(Shape("Metal3", db.Box(0, strap_y - STRAP_WIDTH // 2, width,
                                             strap_y + STRAP_WIDTH // 2), "rail:VDDH"))
    shapes.append(Shape("prBoundary", db.Box(0, 0, width, CELL_HEIGHT)))
    return shapes
