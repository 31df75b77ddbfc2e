import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from stilt.boolean import BooleanError, evaluate, names_in, parse as parse_function
from stilt.library import LibraryError, read_library
from stilt.netlist import NetlistError, read_cell

# Every specify delay is the cell_rise or cell_fall entry at the second input slew of the
# table's index_1 and at the 50 fF load of its index_2. Both are grid points, so the delay is
# one of the table's own values and lies within its range.
SLEW_POSITION = 1
LOAD_PF = 0.05

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
TIME_UNITS_NS = {"ps": Decimal("0.001"), "ns": Decimal(1), "us": Decimal(1000)}
CAPACITANCE_UNITS_PF = {"ff": Decimal("0.001"), "pf": Decimal(1)}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
POWER_MACRO = "USE_POWER_PINS"


class VerilogError(Exception):
    pass


# liberty reader

@dataclass
class Group:
    kind: str
    args: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


_LIBERTY_TOKEN = re.compile(r'"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


def _liberty_tokens(path, text):
    # comments and line continuations are dropped, keeping the line count
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"\\[ \t]*\n", "\n", text)
    tokens = []
    line = 1
    position = 0
    for match in _LIBERTY_TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise VerilogError(f"{path}:{line + gap.count(chr(10))}: cannot read '{gap.strip()[:20]}'")
        line += gap.count("\n")
        word = match.group()
        tokens.append((word[1:-1] if word.startswith('"') else word, word.startswith('"'), line))
        line += word.count("\n")
        position = match.end()
    if text[position:].strip():
        raise VerilogError(f"{path}:{line}: cannot read '{text[position:].strip()[:20]}'")
    return tokens


class _LibertyParser:
    def __init__(self, path, tokens):
        self.path = path
        self.tokens = tokens
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[max(self.index - 1, 0)][2] if self.tokens else 1
        raise VerilogError(f"{self.path}:{line}: {message}")

    def next(self, what):
        if self.index >= len(self.tokens):
            self.fail(f"file ends where {what} is expected")
        token = self.tokens[self.index]
        self.index += 1
        return token

    def statements(self, group):
        while True:
            if self.index >= len(self.tokens):
                if group.kind != "":
                    self.fail(f"group {group.kind} from line {group.line} is not closed")
                return
            word, quoted, line = self.next("a statement")
            if word == "}" and not quoted:
                if group.kind == "":
                    self.fail("'}' without an open group", line)
                return
            if quoted or word in "(){}:;,":
                self.fail(f"expected an attribute or group name, found '{word}'", line)
            self.statement(group, word, line)

    def statement(self, group, name, line):
        mark, quoted, _ = self.next(f"':' or '(' after {name}")
        if mark == ":" and not quoted:
            # a simple attribute ends at its ';' or, as some kit files have it, at the line's end
            values = []
            while True:
                if values and self.index < len(self.tokens) and self.tokens[self.index][2] > line:
                    break
                word, quoted, _ = self.next(f"';' after {name}")
                if word == ";" and not quoted:
                    break
                if not quoted and word in "(){}:,":
                    self.fail(f"unexpected '{word}' in the value of {name}")
                values.append(word)
            if not values:
                self.fail(f"attribute {name} has no value", line)
            if name in group.simple:
                self.fail(f"attribute {name} is given twice in {group.kind}")
            group.simple[name] = " ".join(values)
        elif mark == "(" and not quoted:
            args = self.arguments(name)
            word, quoted, _ = self.next(f"'{{' or ';' after {name} (...)")
            if word == "{" and not quoted:
                child = Group(name, args, line)
                self.statements(child)
                group.groups.append(child)
            elif word == ";" and not quoted:
                group.complex.setdefault(name, []).append(args)
            else:
                self.fail(f"expected '{{' or ';' after {name} (...), found '{word}'")
        else:
            self.fail(f"expected ':' or '(' after {name}, found '{mark}'")

    def arguments(self, name):
        args = []
        expect_value = True
        glue = False
        while True:
            word, quoted, _ = self.next(f"')' closing {name} (")
            if not quoted and word == ")":
                return args
            # bus ranges such as A[9:0]
            if not quoted and word == ":" and args and not expect_value:
                args[-1] += ":"
                glue = True
                continue
            if glue:
                args[-1] += word
                glue = False
                continue
            if not quoted and word == ",":
                if expect_value:
                    self.fail(f"empty argument in {name} (...)")
                expect_value = True
                continue
            if not quoted and word in "(){}:;":
                self.fail(f"unexpected '{word}' in {name} (...)")
            if not expect_value:
                args[-1] = f"{args[-1]} {word}"
            else:
                args.append(word)
            expect_value = False


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise VerilogError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise VerilogError(f"{path}: cannot read the Liberty file ({error})") from None

    top = Group("", [], 1)
    _LibertyParser(path, _liberty_tokens(path, text)).statements(top)
    if top.simple or top.complex or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise VerilogError(f"{path}: expected exactly one library group and nothing outside it")
    return top.groups[0]


def _number(path, text, where):
    try:
        value = float(text)
    except ValueError:
        raise VerilogError(f"{path}: {where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise VerilogError(f"{path}: {where}: '{text}' is not a finite number")
    return value


def _numbers(path, text, where):
    return [_number(path, item.strip(), where) for item in text.split(",")]


def _unit(path, library, name, units):
    if name == "capacitive_load_unit":
        entries = library.complex.get(name)
        if not entries or len(entries) > 1 or len(entries[0]) != 2:
            raise VerilogError(f"{path}: library needs one capacitive_load_unit (VALUE, UNIT)")
        scale, unit = entries[0]
    else:
        match = re.fullmatch(r"\s*(\d+)\s*([a-z]+)\s*", library.simple.get(name, ""), re.I)
        if not match:
            raise VerilogError(f"{path}: library needs a {name} such as \"1ns\"")
        scale, unit = match.groups()
    if unit.lower() not in units or not re.fullmatch(r"\d+(\.\d*)?", scale):
        raise VerilogError(f"{path}: {name} '{scale}{unit}' is not one of {', '.join(units)}")
    return Decimal(scale) * units[unit.lower()]


def _find_cell(path, library, name):
    cells = [cell for cell in library.children("cell") if cell.args == [name]]
    if not cells:
        raise VerilogError(f"{path}: no cell {name}")
    if len(cells) > 1:
        raise VerilogError(f"{path}: cell {name} is defined {len(cells)} times")
    return cells[0]


def _find_pins(path, cell):
    pins = {}
    for group in cell.children("pin"):
        for name in group.args:
            if name in pins:
                raise VerilogError(f"{path}: cell {cell.args[0]} has pin {name} twice")
            pins[name] = group
    return pins


def _grid_value(path, library, table, where):
    """Entry of a delay table at the grid point above, as [slew][load] in the library's units."""
    template_name = table.args[0] if table.args else ""
    if template_name in ("", "scalar"):
        raise VerilogError(f"{path}: {where} is a scalar, not a slew by load table")
    templates = [group for group in library.children("lu_table_template") if group.args == [template_name]]
    if len(templates) != 1:
        raise VerilogError(f"{path}: {where} uses template {template_name}, which the library does not define once")
    template = templates[0]
    for number, variable in ((1, SLEW_VARIABLE), (2, LOAD_VARIABLE)):
        if template.simple.get(f"variable_{number}") != variable:
            raise VerilogError(
                f"{path}: template {template_name} has variable_{number} "
                f"'{template.simple.get(f'variable_{number}', '')}', expected {variable}")
    if "variable_3" in template.simple:
        raise VerilogError(f"{path}: template {template_name} has a variable_3")

    # the table's own index overrides the template's
    indices = []
    for name in ("index_1", "index_2"):
        entries = table.complex.get(name) or template.complex.get(name)
        if not entries or len(entries) != 1 or len(entries[0]) != 1:
            raise VerilogError(f"{path}: {where} has no single {name}")
        index = _numbers(path, entries[0][0], f"{where} {name}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])) or index[0] < 0:
            raise VerilogError(f"{path}: {where} {name} is not ascending or has a negative entry")
        indices.append(index)
    slews, loads = indices

    rows = table.complex.get("values")
    if not rows or len(rows) != 1:
        raise VerilogError(f"{path}: {where} has no single values")
    values = [_numbers(path, row, f"{where} values") for row in rows[0]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise VerilogError(f"{path}: {where} values do not fill its {len(slews)} by {len(loads)} index")

    if len(slews) <= SLEW_POSITION:
        raise VerilogError(f"{path}: {where} has {len(slews)} input slew, at least {SLEW_POSITION + 1} are needed")
    load_unit = float(_unit(path, library, "capacitive_load_unit", CAPACITANCE_UNITS_PF))
    columns = [column for column, load in enumerate(loads) if math.isclose(load * load_unit, LOAD_PF, abs_tol=1e-9)]
    if not columns:
        raise VerilogError(f"{path}: {where} has no {LOAD_PF} pF load in its index_2")
    value = values[SLEW_POSITION][columns[0]]
    if value < 0:
        raise VerilogError(f"{path}: {where} has a negative delay ({value}) at the chosen entry")
    return value


# boolean functions

def truth_table(node, names):
    table = []
    for number in range(2 ** len(names)):
        values = {name: (number >> bit) & 1 for bit, name in enumerate(names)}
        table.append(evaluate(node, values))
    return table


def primitives(node, output):
    """Gate primitives that drive output, with the wires they need."""
    wires = []
    gates = []
    inverted = {"and": "nand", "or": "nor", "xor": "xnor"}

    def terminal(item):
        if item[0] == "var":
            return item[1]
        if item[0] == "const":
            return f"1'b{item[1]}"
        wire = f"int_fwire_{len(wires)}"
        wires.append(wire)
        drive(item, wire)
        return wire

    def drive(item, target):
        kind = item[0]
        if kind in ("var", "const"):
            gate, operands = "buf", [item]
        elif kind == "not" and item[1][0] in inverted:
            gate, operands = inverted[item[1][0]], item[1][1]
        elif kind == "not":
            gate, operands = "not", [item[1]]
        else:
            gate, operands = kind, item[1]
        names = [terminal(operand) for operand in operands]
        gates.append(f"{gate} ({target}, {', '.join(names)});")

    drive(node, output)
    return wires, gates


# cell description

@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    supplies: list
    inputs: list
    output: str
    function: object
    function_text: str


def read_cell_list(path):
    try:
        return read_library(path)
    except LibraryError as error:
        raise VerilogError(str(error)) from None


def describe_cell(library_path, cells, cdl_dir, name):
    if name not in cells:
        raise VerilogError(f"{library_path}: no table [{name}]")
    facts = cells[name]
    inputs, outputs = list(facts.inputs), list(facts.outputs)
    supplies = [*facts.power, *facts.ground]
    listed = inputs + outputs + supplies

    cdl_path = Path(cdl_dir) / f"{name}.cdl"
    try:
        subckt = read_cell(cdl_path)
    except NetlistError as error:
        raise VerilogError(str(error)) from None
    missing = [pin for pin in listed if pin not in subckt.ports]
    if missing:
        raise VerilogError(f"{cdl_path}: .SUBCKT {name} has no port {', '.join(missing)}, which {library_path} lists")
    extra = [port for port in subckt.ports if port not in listed]
    if extra:
        raise VerilogError(
            f"{cdl_path}: port {', '.join(extra)} of {name} is in neither inputs, outputs, power nor ground "
            f"of {library_path}")
    for pins, code in ((inputs, "I"), (outputs, "O")):
        for pin in pins:
            if subckt.pininfo[pin] != code:
                raise VerilogError(f"{cdl_path}: *.PININFO gives {pin} direction {subckt.pininfo[pin]}, "
                                   f"but {library_path} lists it as {DIRECTIONS[code]}")

    return Cell(
        name=name,
        ports=subckt.ports,
        directions={port: DIRECTIONS[subckt.pininfo[port]] for port in subckt.ports},
        supplies=supplies,
        inputs=[port for port in subckt.ports if port in inputs],
        output=outputs[0],
        function=facts.tree,
        function_text=facts.function,
    )


# paths from the liberty file

def cell_paths(path, library, cell):
    """(input, rise ns, fall ns) for every input that the function depends on, in port order."""
    time_unit = _unit(path, library, "time_unit", TIME_UNITS_NS)
    group = _find_cell(path, library, cell.name)
    pins = _find_pins(path, group)
    for port in cell.ports:
        if port not in cell.supplies and port not in pins:
            raise VerilogError(f"{path}: cell {cell.name} has no pin {port}")
    output = pins[cell.output]

    # the liberty function must be the one the model is built from
    text = output.simple.get("function")
    if text is None:
        raise VerilogError(f"{path}: pin {cell.name}/{cell.output} has no function")
    try:
        function = parse_function(text)
    except BooleanError as error:
        raise VerilogError(
            f"{path}: pin {cell.name}/{cell.output} function \"{text}\" cannot be read: {error}") from None
    if not names_in(function) <= set(cell.inputs) or (
            truth_table(function, cell.inputs) != truth_table(cell.function, cell.inputs)):
        raise VerilogError(f"{path}: pin {cell.name}/{cell.output} function \"{text}\" differs from "
                           f"\"{cell.function_text}\" in the cell list")

    arcs = {}
    for timing in output.children("timing"):
        timing_type = timing.simple.get("timing_type", "combinational")
        if timing_type != "combinational":
            raise VerilogError(
                f"{path}: {cell.name}/{cell.output} has a {timing_type} arc, and only combinational ones are taken")
        related = timing.simple.get("related_pin", "").split()
        if not related:
            raise VerilogError(
                f"{path}:{timing.line}: a timing group of {cell.name}/{cell.output} has no related_pin")
        for pin in related:
            if pin not in cell.inputs:
                raise VerilogError(f"{path}: {cell.name}/{cell.output} has an arc from {pin}, which is not an input")
            if pin in arcs:
                raise VerilogError(f"{path}: {cell.name}/{cell.output} has more than one arc from {pin}")
            arcs[pin] = timing

    paths = []
    for pin in cell.inputs:
        if pin not in names_in(cell.function):
            continue
        if pin not in arcs:
            raise VerilogError(f"{path}: {cell.name}/{cell.output} has no timing arc from {pin}")
        delays = []
        for kind in ("cell_rise", "cell_fall"):
            tables = arcs[pin].children(kind)
            where = f"{kind} of {cell.name} {pin} to {cell.output}"
            if len(tables) != 1:
                raise VerilogError(f"{path}: {'no' if not tables else 'more than one'} {where}")
            delays.append(Decimal(repr(_grid_value(path, library, tables[0], where))) * time_unit)
        paths.append((pin, *delays))
    return paths


# verilog text

def delay_text(value):
    text = format(value.normalize(), "f")
    return text if "." in text else f"{text}.0"


def port_list(cell):
    signals = [port for port in cell.ports if port not in cell.supplies]
    last = signals[-1]
    runs = []
    for port in cell.ports:
        supply = port in cell.supplies
        if runs and runs[-1][0] == supply:
            runs[-1][1].append(port)
        else:
            runs.append((supply, [port]))

    # supplies before the last signal carry a trailing comma, the others a leading one
    lines = []
    current = f"module {cell.name} ("
    for supply, ports in runs:
        if supply:
            before_last = cell.ports.index(ports[-1]) < cell.ports.index(last)
            text = ", ".join(ports) + "," if before_last else ", " + ", ".join(ports)
            if current is not None:
                lines.append(current)
                current = None
            lines += [f"`ifdef {POWER_MACRO}", f"\t{text}", "`endif"]
        else:
            text = ", ".join(ports) + ("" if last in ports else ",")
            current = ("\t" if current is None else current) + text
    if current is None:
        lines.append("\t);")
    else:
        lines.append(f"{current});")
    return lines


def declarations(cell, ports):
    lines = []
    for direction in dict.fromkeys(cell.directions[port] for port in ports):
        names = [port for port in ports if cell.directions[port] == direction]
        lines.append(f"\t{direction} {', '.join(names)};")
    return lines


def module_text(cell, paths, library_name):
    signals = [port for port in cell.ports if port not in cell.supplies]
    supplies = [port for port in cell.ports if port in cell.supplies]
    lines = ["`timescale 1ns/10ps", "`celldefine"]
    lines += port_list(cell)
    lines.append("")
    lines += declarations(cell, signals)
    if supplies:
        lines += [f"`ifdef {POWER_MACRO}", *declarations(cell, supplies), "`endif"]
    lines.append("")

    wires, gates = primitives(cell.function, cell.output)
    lines += [f"\twire {wire};" for wire in wires]
    if wires:
        lines.append("")
    lines += [f"\t{gate}" for gate in gates]
    lines.append("")

    lines.append(f"\t// cell_rise, cell_fall of {library_name} at the second input slew and {LOAD_PF} pF")
    lines.append("\tspecify")
    for pin, rise, fall in paths:
        for edge in ("posedge", "negedge"):
            lines.append(f"\t\t({edge} {pin} => ({cell.output} : {pin})) = ({delay_text(rise)}, {delay_text(fall)});")
    lines.append("\tendspecify")
    lines += ["", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def build_models(library_path, liberty_path, cdl_dir, names):
    cells = read_cell_list(library_path)
    liberty = read_liberty(liberty_path)
    library_name = liberty.args[0] if len(liberty.args) == 1 else Path(liberty_path).stem
    models = {}
    for name in names:
        cell = describe_cell(library_path, cells, cdl_dir, name)
        models[name] = module_text(cell, cell_paths(liberty_path, liberty, cell), library_name)
    return models


def write_atomic(path, text):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stilt.views.verilog",
                                     description="Write the Verilog model of STILT cells.")
    parser.add_argument("cells", nargs="+", metavar="NAME", help="cell to write")
    parser.add_argument("--cells", dest="library", required=True, help="cell list (cells/library.toml)")
    parser.add_argument("--lib", required=True, help="typical Liberty file that gives the specify delays")
    parser.add_argument("--cdl-dir", help="folder of NAME.cdl (default: the folder of the cell list)")
    parser.add_argument("-o", "--output", required=True, help="folder for NAME.v")
    args = parser.parse_args(argv)

    output = Path(args.output)
    cdl_dir = Path(args.cdl_dir) if args.cdl_dir else Path(args.library).parent
    targets = [output / f"{name}.v" for name in args.cells]
    try:
        if output.exists() and not output.is_dir():
            raise VerilogError(f"{output}: is not a folder")
        models = build_models(args.library, args.lib, cdl_dir, args.cells)
        output.mkdir(parents=True, exist_ok=True)
        for target in targets:
            write_atomic(target, models[target.stem])
    except VerilogError as error:
        message = str(error)
    except OSError as error:
        message = f"{output}: cannot write the models ({error.strerror or error})"
    else:
        return 0

    # A failed run leaves no model of the cells asked for, so a stale one is never taken as rebuilt.
    for target in targets:
        if target.is_file():
            target.unlink()
    print(f"stilt: verilog: {message}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
