import argparse
import json
import math
import os
import re
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from stilt.tomlfile import TomlError, load_toml

USED = (
    "NW_a", "NW_b1", "NW_c", "NW_c1", "NW_d", "NW_d1", "NW_e", "NW_e1", "NW_f",
    "TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1",
    "pSD_i", "pSD_i1", "pSD_j", "pSD_j1", "pSD_k",
    "Gat_a", "Gat_a3", "Gat_a4", "Gat_b", "Gat_b1", "Gat_c", "Gat_d", "Gat_e",
    "Act_a", "Act_b", "Act_c", "Act_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_c1", "Mn_d",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
    "LU_a", "LU_b",
)

# the deck's JSON has no Mn_c1. Its endcap rule is only in the extra deck,
# which hard-codes 0.05 in M2.c1 to M5.c1, so the value comes from the M2.c1 text.
TEXT_VALUES = {"Mn_c1": "M2.c1"}

# what each entry that the generator reads sets in a cell
SETS = {
    "NW_b1": "island from the cell's own VDD band and from a side edge",
    "NW_c": "VDD band past the lv PMOS; lv PMOS row bottom",
    "NW_c1": "island and HV-in band past the hv PMOS",
    "NW_d": "lv NMOS row top below the band",
    "NW_d1": "hv NMOS from the band, the island and a side edge",
    "NW_e": "band past the end of an n-tap strip",
    "NW_e1": "island past its n-tap strip",
    "NW_f": "island top below the upper p-tap strip",
    "TGO_a": "ThickGateOx past the hv diffusion",
    "TGO_b": "ThickGateOx from thin-oxide Activ; oxide inset from the p-tap strips",
    "TGO_c": "lowest hv NMOS diffusion inside the oxide",
    "TGO_e": "ThickGateOx inset from the top, bottom and side edges",
    "pSD_b": "pSD bridges between the island's PMOS diffusions",
    "pSD_c": "pSD past a PMOS diffusion and past a side edge",
    "pSD_c1": "pSD over the p-tap strips",
    "pSD_d1": "pSD edge below the n-tap; island PMOS above its n-tap",
    "pSD_i": "pSD around the lv PMOS gates",
    "pSD_i1": "pSD around the hv PMOS gates",
    "pSD_j": "lv NMOS from the p-tap's pSD and the band's pSD",
    "pSD_j1": "hv NMOS from the p-tap's pSD",
    "Gat_a": "lv gate length (from the CDL); the poly of a rail crossing",
    "Gat_a3": "hv NMOS gate length (from the CDL)",
    "Gat_a4": "hv PMOS gate length (from the CDL)",
    "Gat_b": "gate heads of two nets on one contact line; rail crossings from other poly",
    "Gat_d": "rail crossings from diffusion; the gap in the n-tap strip under a crossing",
    "Gat_c": "gate end cap past the diffusion",
    "Act_a": "the narrowest piece of n-tap strip left beside a rail crossing",
    "Act_b": "diffusion from the side edges, between diffusions of a row, from the tap strips",
    "Act_c": "end source and drain regions",
    "Act_d": "the smallest piece of n-tap strip left beside a rail crossing",
    "Cnt_a": "every contact",
    "Cnt_b": "contacts of a tap strip and a contact column; gate contacts of one net",
    "Cnt_c": "diffusion around contacts; tap strip height; the narrowest device",
    "Cnt_d": "poly around a gate contact and a rail crossing's contacts",
    "Cnt_e": "gate and rail-crossing contacts from the diffusion; the room between the lv rows",
    "Cnt_f": "source and drain contacts from the gates and from rail crossings",
    "M1_a": "Metal1 routes",
    "M1_b": "Metal1 spacing of routes, pads and strips; gate and crossing pads from the VDD rail",
    "M1_c1": "Metal1 end cap over contact columns and tap strips",
    "M1_d": "gate pads and via pads on Metal1",
    "V1_a": "every Via1",
    "V1_b": "Via1 spacing of routes and of the Via1 kept on each pin",
    "V1_c": "Metal1 pad of the Via1 kept on each pin, across Metal1",
    "V1_c1": "Metal1 pad around a Via1; the Via1 kept on each pin, along Metal1",
    "Vn_a": "every Via2; the Via2 that the block router may put on a pin",
    "Vn_b": "the block router's Via2 on a pin, from the strap's Via2",
    "Mn_a": "Metal2 routes; Metal2 pad of the Via1 kept on each pin",
    "Mn_b": "Metal2 spacing; the rail bands beside each rail; a pin's Via2 pad from the strap",
    "Mn_c1": "Metal2 pad around a Via1 and Via2, and of the Via1 kept on each pin",
    "Mn_d": "Metal2 pad of the strap's via stacks",
    "LU_a": "nothing: every row has its own n-tap, far inside the maximum",
    "LU_b": "nothing: every row has its own p-tap, far inside the maximum",
}

# fixed by the CDL for the central cells: the gate lengths, and Cnt_c where a device is one contact wide
CDL_SET = ("Gat_a", "Gat_a3", "Gat_a4", "Cnt_c")
LISTS = ("swept", "CDL-set", "not movable")
TABLE_BEGIN = ".. rule table begin"
TABLE_END = ".. rule table end"

MARGINS = Path(__file__).resolve().parent.parent / "rules" / "margins.toml"
EXTRA_DECK = "rule_decks/sg13g2_maximal.drc"

JSON_REFERENCE = re.compile(
    r"""\$drc_json_default\s*=.*?File\.join\(\s*script_dir\s*,\s*(['"])([^'"\n]+?\.json)\1\s*\)""")
INCLUDE = re.compile(r"^[ \t]*#[ \t]*%include[ \t]+(\S+)", re.M)
RULE_COMMENT = re.compile(r"#[ \t]*Rule[ \t]+([A-Za-z][\w.]*?)[ \t]*:[ \t]*(.+)")
RULE_OUTPUT = re.compile(
    r"""output\(\s*(['"])([^'"\n]+)\1\s*,\s*("(?:[^"\\]|\\.)*"|'(?:[^'\\]|\\.)*')""")
STATED_VALUE = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*$")
EXACT = re.compile(r"\bmin\.\s*and\s*max\.", re.I)
MINIMUM = re.compile(r"\bmin\.", re.I)
MAXIMUM = re.compile(r"\bmax\.", re.I)
AREA = re.compile(r"µm²|um2|um\^2|µm\^2|\barea\b", re.I)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    key: str
    value: float
    deck_value: float
    kind: str
    sense: str
    text: str
    source: Path
    name: str = ""


class Rules(Mapping):
    def __init__(self, deck, json_path, margins, entries, grid_nm):
        self.deck = deck
        self.json_path = json_path
        self.margins = margins
        self.grid_nm = grid_nm
        self._entries = entries

    def __getitem__(self, key):
        return self.entry(key).value

    def __iter__(self):
        return iter(self._entries)

    def __len__(self):
        return len(self._entries)

    def entry(self, key):
        try:
            return self._entries[key]
        except KeyError:
            raise KeyError(f"{key} is not a rule entry read from {self.json_path}") from None

    def nm(self, key):
        rule = self.entry(key)
        if rule.kind != "length":
            kind = "an area" if rule.kind == "area" else "a count"
            raise RuleError(f"{self.json_path}: entry {key} is {kind}, not a length in nm")
        return round(rule.value * 1000)


def kit_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def default_deck():
    return kit_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"


def deck_files(deck=None):
    """The deck's main file, its rule JSON and the extra deck, as load_rules finds them."""
    deck = Path(deck if deck is not None else default_deck()).absolute()
    main_text = _read(deck, deck, "deck main file")
    return deck, _json_path(deck, main_text), deck.parent / EXTRA_DECK


def load_rules(deck=None, margins=None, used=USED):
    deck = Path(deck if deck is not None else default_deck()).absolute()
    main_text = _read(deck, deck, "deck main file")

    # rule values
    json_path = _json_path(deck, main_text)
    values = _read_json(json_path, deck)
    grid_nm = _grid(values, json_path)

    # rule texts
    texts = _rule_texts(deck, main_text)

    entries = {}
    for key in used:
        text, source, kind, sense, name = _classify(key, texts, deck)
        if key in values:
            value = _number(values[key], key, json_path)
            origin = json_path
        elif key in TEXT_VALUES:
            value, origin = _stated_value(key, texts, json_path)
        else:
            raise RuleError(f"{json_path}: entry {key} is missing from drc_rules")
        _units(value, kind, grid_nm, key, origin)
        entries[key] = Rule(key, value, value, kind, sense, text, source, name)

    margins_path = MARGINS if margins is None else Path(margins).absolute()
    if margins is not None or margins_path.exists():
        _apply_margins(entries, margins_path, grid_nm)
    else:
        margins_path = None

    return Rules(deck, json_path, margins_path, entries, grid_nm)


def _json_path(deck, main_text):
    reference = JSON_REFERENCE.search(main_text)
    if reference is None:
        raise RuleError(f"{deck}: names no rule JSON (no File.join(script_dir, '....json') "
                        f"assigned to $drc_json_default)")
    return deck.parent / reference.group(2)


def _read(path, deck, what):
    where = "" if path == deck else f" (deck {deck})"
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleError(f"{path}: {what} not found{where}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: cannot read {what}{where}: {error}") from None


def _read_json(json_path, deck):
    text = _read(json_path, deck, "rule JSON")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"{json_path}: garbled rule JSON named by {deck}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"{json_path}: no drc_rules object (JSON named by {deck})")
    return data["drc_rules"]


def _grid(values, json_path):
    if "grid" not in values:
        raise RuleError(f"{json_path}: entry grid is missing from drc_rules")
    grid = _number(values["grid"], "grid", json_path)
    grid_nm = round(grid * 1000)
    if grid_nm <= 0 or abs(grid * 1000 - grid_nm) > 1e-3:
        raise RuleError(f"{json_path}: entry grid = {grid} um is not a positive whole number of nm")
    return grid_nm


def _number(value, key, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{path}: entry {key} = {value!r} is not a number")
    return float(value)


def _rule_texts(deck, main_text):
    files = []
    _collect_includes(deck, main_text, deck, files)
    extra = deck.parent / EXTRA_DECK
    if extra.exists() and extra.resolve() not in {path.resolve() for path in files}:
        files.append(extra)

    texts = {}
    for path in files:
        text = main_text if path == deck else _read(path, deck, "rule file")
        found = [(match.start(), match.group(1), match.group(2).strip())
                 for match in RULE_COMMENT.finditer(text)]
        found += [(match.start(), match.group(2), match.group(3)[1:-1].strip())
                  for match in RULE_OUTPUT.finditer(text)]
        for _, name, rule_text in sorted(found):
            texts.setdefault(name, []).append((rule_text, path))
    return texts


def _collect_includes(path, text, deck, files):
    files.append(path)
    for match in INCLUDE.finditer(text):
        included = path.parent / match.group(1)
        if included in files:
            continue
        _collect_includes(included, _read(included, deck, f"rule file included by {path}"), deck, files)


def _rule_names(key):
    prefix, _, suffix = key.partition("_")
    suffix = suffix.removesuffix("_nr")
    names = [f"{prefix}.{suffix}"]

    # the extra deck spells Metaln and Vian rules per layer (M2.c to M5.c), so M2 stands in
    if prefix in ("Mn", "Vn"):
        names.append(f"{prefix[0]}2.{suffix}")
    return names


def _classify(key, texts, deck):
    names = _rule_names(key)
    name = next((name for name in names if name in texts), None)
    found = texts.get(name)
    if found is None:
        raise RuleError(f"{deck}: entry {key} has no rule text ({' or '.join(names)}) "
                        f"in the deck's rule files")

    kinds = set()
    senses = set()
    for text, source in found:
        if key.endswith("_nr"):
            kind = "count"
        elif AREA.search(text):
            kind = "area"
        else:
            kind = "length"
        if EXACT.search(text):
            sense = "exact"
        elif MINIMUM.search(text) and not MAXIMUM.search(text):
            sense = "minimum"
        elif MAXIMUM.search(text) and not MINIMUM.search(text):
            sense = "maximum"
        else:
            raise RuleError(f"{source}: entry {key} has a rule text that cannot be "
                            f"classified: {text!r}")
        kinds.add(kind)
        senses.add(sense)
    if len(kinds) > 1 or len(senses) > 1:
        sources = ", ".join(sorted({str(source) for _, source in found}))
        raise RuleError(f"{sources}: entry {key} has rule texts that disagree "
                        f"({'/'.join(sorted(kinds))}, {'/'.join(sorted(senses))})")

    text, source = found[0]
    return text, source, kinds.pop(), senses.pop(), name


def _stated_value(key, texts, json_path):
    name = TEXT_VALUES[key]
    for text, source in texts.get(name, []):
        match = STATED_VALUE.search(text)
        if match:
            return float(match.group(1)), source
    raise RuleError(f"{json_path}: entry {key} is missing from drc_rules and no {name} "
                    f"text in the deck states its value")


def _units(value, kind, grid_nm, key, path):
    if kind == "count":
        if not float(value).is_integer():
            raise RuleError(f"{path}: entry {key} = {value} is a count but not a whole number")
        return int(value)

    if value <= 0:
        raise RuleError(f"{path}: entry {key} = {value} is not a positive {kind}")

    if kind == "length":
        units = round(value * 1e3)
        off = abs(value * 1e3 - units) > 1e-3 or units % grid_nm
        grid = f"{grid_nm} nm grid"
    else:
        units = round(value * 1e6)
        off = abs(value * 1e6 - units) > 1e-3 or units % grid_nm ** 2
        grid = f"{grid_nm} nm by {grid_nm} nm grid"
    if off:
        article = "an" if kind == "area" else "a"
        raise RuleError(f"{path}: entry {key} = {value} is {article} {kind} off the {grid}")
    return units


def _apply_margins(entries, path, grid_nm):
    try:
        data = load_toml(path)
    except FileNotFoundError:
        raise RuleError(f"{path}: margins file not found") from None
    except OSError as error:
        raise RuleError(f"{path}: cannot read margins: {error.strerror or error}") from None
    except TomlError as error:
        raise RuleError(str(error)) from None

    extra = sorted(set(data) - {"margin"})
    if extra:
        raise RuleError(f"{path}: unexpected table or key {', '.join(extra)} (only [margin])")
    table = data.get("margin")
    if not isinstance(table, dict):
        raise RuleError(f"{path}: no [margin] table")

    for key, value in table.items():
        rule = entries.get(key)
        if rule is None:
            raise RuleError(f"{path}: margin on {key}, which is not a rule entry in use")
        if rule.sense == "exact":
            raise RuleError(f"{path}: margin on {key}, which is exact ({rule.text!r})")
        value = _number(value, key, path)
        new = _units(value, rule.kind, grid_nm, key, path)
        old = _units(rule.deck_value, rule.kind, grid_nm, key, path)
        if rule.sense == "minimum" and new < old:
            raise RuleError(f"{path}: margin {key} = {value} lowers a minimum "
                            f"(deck {rule.deck_value})")
        if rule.sense == "maximum" and new > old:
            raise RuleError(f"{path}: margin {key} = {value} raises a maximum "
                            f"(deck {rule.deck_value})")
        entries[key] = Rule(key, value, rule.deck_value, rule.kind, rule.sense, rule.text,
                            rule.source, rule.name)


def sweep_lists(rules):
    """The entries that the generator reads, by how a raised value must come out."""
    lists = {name: [] for name in LISTS}
    for key in SETS:
        rule = rules.entry(key)
        if key in CDL_SET:
            lists["CDL-set"].append(key)
        elif rule.sense != "minimum":
            lists["not movable"].append(key)
        else:
            lists["swept"].append(key)
    return lists


def reference_table(rules):
    lists = sweep_lists(rules)
    listed = {key: name for name, keys in lists.items() for key in keys}
    header = ["entry", "rule", "value", "kind", "sense", "list", "sets", "rule text"]
    rows = []
    for key in SETS:
        rule = rules.entry(key)
        unit = {"length": "um", "area": "um2", "count": ""}[rule.kind]
        rows.append([key, rule.name, f"{rule.deck_value:g} {unit}".strip(), rule.kind, rule.sense,
                     listed[key], SETS[key], " ".join(rule.text.split())])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_between(path, begin, end, lines):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RuleError(f"{path}: needs one '{begin}' line before one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the rule entries that STILT reads from the kit's deck")
    parser.add_argument("--table", required=True, help="document to write the reference table into")
    parser.add_argument("--deck")
    arguments = parser.parse_args(argv)
    try:
        write_between(arguments.table, TABLE_BEGIN, TABLE_END,
                      reference_table(load_rules(deck=arguments.deck, margins=MARGINS)))
    except RuleError as error:
        print(f"stilt: rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
