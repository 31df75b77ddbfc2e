import re
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from stilt.boolean import BooleanError, names_in, parse

KEYS = ("kind", "function", "inputs", "outputs", "power", "ground", "data", "enable")
KINDS = ("level_up", "level_down", "isolation")
POWER = ("VDD", "VDDH")
GROUND = ("VSS",)
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibraryError(Exception):

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


def function_tree(text, inputs):
    try:
        tree = parse(text)
    except BooleanError as error:
        raise BooleanError(f"is not a Liberty expression ({error})") from None
    unknown = sorted(names_in(tree) - set(inputs))
    if unknown:
        raise BooleanError(f"names {', '.join(unknown)}, which is not an input")
    return tree


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    function: str
    inputs: dict
    outputs: dict
    power: tuple
    ground: tuple
    data: str
    enable: str

    @cached_property
    def tree(self):
        return function_tree(self.function, self.inputs)

    def pins(self):
        return set(self.inputs) | set(self.outputs) | set(self.power) | set(self.ground)


def read_library(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise LibraryError(path, "no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(path, f"not TOML ({error})") from None
    except UnicodeDecodeError as error:
        raise LibraryError(path, f"cannot read ({error})") from None
    except OSError as error:
        raise LibraryError(path, f"cannot read ({error.strerror or error})") from None

    if not table:
        raise LibraryError(path, "holds no cell")
    cells = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise LibraryError(path, f"{name} is not a table")
        cells[name] = read_cell(path, name, entry)
    return cells


def read_cell(path, name, entry):
    def fail(problem):
        raise LibraryError(path, f"[{name}] {problem}")

    # keys
    missing = [key for key in KEYS if key not in entry]
    if missing:
        fail(f"has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(KEYS))
    if unknown:
        fail(f"has the unknown key {', '.join(unknown)}")
    if entry["kind"] not in KINDS:
        fail(f"kind is {entry['kind']!r}, expected one of {', '.join(KINDS)}")
    for key in ("function", "data", "enable"):
        if not isinstance(entry[key], str):
            fail(f"{key} is not a string")
    if not entry["function"].isascii():
        fail(f"function {entry['function']!r} is not ASCII")

    # pins and supplies
    for key in ("inputs", "outputs"):
        pins = entry[key]
        if not isinstance(pins, dict) or not pins:
            fail(f"{key} is not a table of pins")
        for pin, supply in pins.items():
            if not PIN_NAME.fullmatch(pin) or pin in POWER + GROUND:
                fail(f"{key} has the pin name {pin!r}")
            if supply not in POWER:
                fail(f"{key}.{pin} swings to {supply!r}, which is no power supply")
    for key, own, other in (("power", POWER, "ground"), ("ground", GROUND, "power")):
        supplies = entry[key]
        if not isinstance(supplies, list) or not all(isinstance(supply, str) for supply in supplies):
            fail(f"{key} is not a list of supply names")
        if not supplies:
            fail(f"{key} names no supply")
        for supply in supplies:
            if supply not in POWER + GROUND:
                fail(f"{key} names {supply}, which is none of {', '.join(POWER + GROUND)}")
            if supply not in own:
                fail(f"{key} names {supply}, which is a {other} supply")
    if len(entry["ground"]) != 1:
        fail(f"ground names {len(entry['ground'])} supplies, expected one")
    listed = [*entry["inputs"], *entry["outputs"], *entry["power"], *entry["ground"]]
    repeated = sorted({pin for pin in listed if listed.count(pin) > 1})
    if repeated:
        fail(f"lists {', '.join(repeated)} more than once")
    if len(entry["outputs"]) != 1:
        fail(f"has {len(entry['outputs'])} outputs, and one function can describe only one")
    for pin, supply in entry["outputs"].items():
        if supply not in entry["power"]:
            fail(f"output {pin} swings to {supply}, which is not a power pin of the cell")

    cell = Cell(name, entry["kind"], entry["function"], dict(entry["inputs"]), dict(entry["outputs"]),
                tuple(entry["power"]), tuple(entry["ground"]), entry["data"], entry["enable"])

    # the tree is parsed here and kept on the cell
    try:
        cell.tree
    except BooleanError as error:
        fail(f"function {cell.function!r} {error}")
    if cell.data not in cell.inputs:
        fail(f"data is {cell.data!r}, which is not an input")
    if cell.enable and (cell.enable not in cell.inputs or cell.enable == cell.data):
        fail(f"enable is {cell.enable!r}, which is neither \"\" nor an input other than the data pin")
    if cell.kind == "isolation" and not cell.enable:
        fail("is an isolation cell without an enable pin")
    return cell
