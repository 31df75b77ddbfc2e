import klayout.db as db

from stilt.layers import LAYERS
from stilt.pcells.geometry import Chain, build_chain, tap_strip, via_stack

LIBRARY_NAME = "STILT"
_rules = {}


def library_rules(deck="", margins=""):
    # the build passes its own deck and margins; the GUI leaves both empty for the kit's defaults
    key = (deck, margins)
    if key not in _rules:
        from stilt.rules import load_rules
        _rules[key] = load_rules(deck=deck or None, margins=margins or None)
    return _rules[key]


def rule_parameters(declaration):
    declaration.param("deck", declaration.TypeString, "DRC deck (empty: the kit's)", default="",
                      hidden=True)
    declaration.param("margins", declaration.TypeString, "Margins file (empty: the project's)",
                      default="", hidden=True)


def to_nm(value):
    return int(round(float(value) * 1000))


def nm_list(text):
    try:
        values = [to_nm(part) for part in str(text).replace(";", ",").split(",") if part.strip()]
    except ValueError:
        raise ValueError(f"not a list of numbers in um: {text!r}") from None
    if not values:
        raise ValueError("an empty list of sizes")
    return values


def draw(cell, layout, shapes):
    for shape in shapes:
        cell.shapes(layout.layer(*LAYERS[shape.layer])).insert(shape.box)


class MOSChain(db.PCellDeclarationHelper):
    """Gates on one diffusion, each with its contact head on the far side from the base edge."""

    def __init__(self):
        super().__init__()
        self.param("polarity", self.TypeString, "Polarity (n or p)", default="n")
        self.param("thick", self.TypeBoolean, "Thick gate oxide (sg13_hv)", default=False)
        self.param("widths", self.TypeString, "Finger widths in um", default="0.74")
        self.param("lengths", self.TypeString, "Gate lengths in um", default="0.13")
        self.param("contact_y", self.TypeDouble, "Gate contact from the base edge in um (0: least)",
                   default=0.0)
        self.param("psd", self.TypeBoolean, "Own pSD", default=False)
        rule_parameters(self)

    def display_text_impl(self):
        kind = ("hv" if self.thick else "lv") + ("p" if self.polarity == "p" else "n")
        return f"MOSChain {kind} w={self.widths} l={self.lengths}"

    def produce_impl(self):
        rules = library_rules(self.deck, self.margins)
        chain = chain_of(rules, self.polarity, self.thick, self.widths, self.lengths, self.contact_y,
                         self.psd)
        draw(self.cell, self.layout, chain.shapes)


def chain_of(rules, polarity, thick, widths, lengths, contact_y, psd):
    return build_chain(rules, Chain(polarity, bool(thick), nm_list(widths), nm_list(lengths),
                                    to_nm(contact_y), bool(psd)))


class Tap(db.PCellDeclarationHelper):
    """A tap strip with one contact per site."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length in um", default=1.92)
        self.param("p_type", self.TypeBoolean, "Substrate tap (pSD)", default=True)
        rule_parameters(self)

    def display_text_impl(self):
        return f"Tap {'p' if self.p_type else 'n'} {self.length}"

    def produce_impl(self):
        draw(self.cell, self.layout, tap_strip(library_rules(self.deck, self.margins), 0, to_nm(self.length), 0, 480,
                                               bool(self.p_type)))


class ViaStack(db.PCellDeclarationHelper):
    """Via1, and Via2 when it reaches Metal3, with pads."""

    def __init__(self):
        super().__init__()
        self.param("top", self.TypeString, "Top metal (Metal2 or Metal3)", default="Metal2")
        rule_parameters(self)

    def display_text_impl(self):
        return f"ViaStack to {self.top}"

    def produce_impl(self):
        draw(self.cell, self.layout, via_stack(library_rules(self.deck, self.margins), 0, 0, self.top))


class Strap(db.PCellDeclarationHelper):
    """The horizontal VDDH strap on Metal3."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length in um", default=1.92)
        self.param("width", self.TypeDouble, "Width in um", default=0.44)

    def display_text_impl(self):
        return f"Strap {self.length} x {self.width}"

    def produce_impl(self):
        half = to_nm(self.width) // 2
        self.cell.shapes(self.layout.layer(*LAYERS["Metal3"])).insert(
            db.Box(0, -half, to_nm(self.length), to_nm(self.width) - half))


class StiltLibrary(db.Library):
    def __init__(self):
        self.description = "STILT devices for IHP SG13G2"
        for name, declaration in (("MOSChain", MOSChain()), ("Tap", Tap()),
                                  ("ViaStack", ViaStack()), ("Strap", Strap())):
            self.layout().register_pcell(name, declaration)
        self.register(LIBRARY_NAME)


def register():
    """Registers the library once per process and returns it."""
    existing = db.Library.library_by_name(LIBRARY_NAME)
    return existing if existing is not None else StiltLibrary()
