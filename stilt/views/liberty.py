import argparse
import json
import math
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from stilt.boolean import BooleanError, evaluate, names_in, parse as parse_expression
from stilt.library import LibraryError, read_library
from stilt.views.lef import write_atomic

SHIFTER_TYPES = {"level_up": "LH", "level_down": "HL"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
INPUT_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
LEAST_POINTS = 4
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")

# supply name -> key of its voltage in the corner, None for ground
SUPPLIES = {"VDD": "vdd", "VDDH": "vddh", "VSS": None}

# Shifters are specified from the slow to the fast corner (1.08 to 1.32 V and 3.0 to 3.6 V), so both
# Liberty files state the same voltage ranges.
SUPPLY_RANGES = {"VDD": (1.08, 1.32), "VDDH": (3.0, 3.6)}

# as in the header of the kit's sg13g2_stdcell Liberty files
HEADER = """\
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;"""


class LibertyError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def decimal_text(value):
    return format(value.normalize(), "f")


# boolean expressions

def expression(path, where, text, allowed):
    if not isinstance(text, str) or not text.isascii():
        raise LibertyError(path, f"{where} is not an ASCII string")
    try:
        tree = parse_expression(text)
    except BooleanError as exc:
        raise LibertyError(path, f"{where} {text!r} is not a Liberty expression ({exc})") from None
    unknown = sorted(names_in(tree) - set(allowed))
    if unknown:
        raise LibertyError(path, f"{where} {text!r} names {', '.join(unknown)}, which is not among {', '.join(sorted(allowed))}")
    return tree


# library.toml

def read_cells(path):
    try:
        return read_library(path)
    except LibraryError as error:
        raise LibertyError(error.path, error.problem) from None


# LEF

def read_lef(path, name, cell):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(path, "no such LEF file")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyError(path, f"cannot read ({exc})") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*\n(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise LibertyError(path, f"no MACRO {name}")
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise LibertyError(path, f"MACRO {name} has no SIZE")
    try:
        width, height = Decimal(size.group(1)), Decimal(size.group(2))
    except InvalidOperation:
        raise LibertyError(path, f"SIZE {size.group(1)} BY {size.group(2)} of {name} is not two numbers") from None
    if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise LibertyError(path, f"SIZE {size.group(1)} BY {size.group(2)} of {name} is not positive")

    # pins against library.toml
    pins = {pin: re.search(r"^\s*DIRECTION\s+(\w+)\s*;", block, re.M)
            for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", body, re.M | re.S)}
    wanted = {**{pin: "INPUT" for pin in cell.inputs}, **{pin: "OUTPUT" for pin in cell.outputs}}
    supplies = set(cell.power) | set(cell.ground)
    if set(pins) != set(wanted) | supplies:
        missing = sorted((set(wanted) | supplies) - set(pins))
        extra = sorted(set(pins) - set(wanted) - supplies)
        problems = [f"lacks {', '.join(missing)}"] * bool(missing) + [f"has {', '.join(extra)} too"] * bool(extra)
        raise LibertyError(path, f"MACRO {name} {' and '.join(problems)}, against library.toml")
    for pin, direction in wanted.items():
        found = pins[pin].group(1) if pins[pin] else "no DIRECTION"
        if found != direction:
            raise LibertyError(path, f"pin {pin} of {name} is {found}, and library.toml has it as {direction}")
    return width, height


# characterisation JSON

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(path, "no such file")

    def refuse(constant):
        raise ValueError(f"{constant} is not a number")

    try:
        return json.loads(path.read_text(encoding="utf-8"), parse_constant=refuse)
    except (json.JSONDecodeError, ValueError) as exc:
        raise LibertyError(path, f"not JSON ({exc})") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise LibertyError(path, f"cannot read ({exc})") from None


class Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, where, problem):
        raise LibertyError(self.path, f"{where} {problem}")

    def field(self, mapping, key, where, kind=dict, positive=False):
        if not isinstance(mapping, dict) or key not in mapping:
            self.fail(where, f"has no {key}")
        value = mapping[key]
        if kind is float:
            return self.value(value, f"{where}.{key}", positive)
        if not isinstance(value, kind):
            self.fail(f"{where}.{key}", f"is not {'an object' if kind is dict else 'a list' if kind is list else 'a string'}")
        return value

    def value(self, value, where, positive=False, signed=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(where, f"is {json.dumps(value)[:40]}, not a number")
        if not math.isfinite(value):
            self.fail(where, "is not finite")
        if signed:
            return float(value)
        if value < 0 or (positive and value == 0):
            self.fail(where, f"is {number(value)}, expected a {'positive' if positive else 'non-negative'} number")
        return float(value)

    def axis(self, data, key):
        values = self.field(data, key, "the file", list)
        if len(values) < LEAST_POINTS:
            self.fail(key, f"has {len(values)} points, expected at least {LEAST_POINTS}")
        values = [self.value(value, f"{key}[{index}]", positive=True) for index, value in enumerate(values)]
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            self.fail(key, "does not rise")
        return values

    def table(self, mapping, key, where, shape, positive=False, signed=False):
        rows = self.field(mapping, key, where, list)
        where = f"{where}.{key}"
        if len(rows) != shape[0]:
            self.fail(where, f"has {len(rows)} rows, expected {shape[0]} (one per slew)")
        checked = []
        for row_index, row in enumerate(rows):
            if not isinstance(row, list) or len(row) != shape[1]:
                size = len(row) if isinstance(row, list) else "no"
                self.fail(f"{where}[{row_index}]", f"has {size} entries, expected {shape[1]} (one per load)")
            checked.append([self.value(value, f"{where}[{row_index}][{column}]", positive, signed)
                            for column, value in enumerate(row)])
        return checked


def read_corner(checker, data):
    corner = checker.field(data, "corner", "the file")
    name = checker.field(corner, "name", "corner", str)
    if not CORNER_NAME.fullmatch(name):
        checker.fail("corner.name", f"{name!r} is not a corner name")
    process = checker.field(corner, "process", "corner", str)
    if not process:
        checker.fail("corner.process", "is empty")
    temperature = corner.get("temp")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        checker.fail("corner.temp", "is not a finite number" if "temp" in corner else "is missing")
    volts = {supply: 0.0 if key is None else checker.field(corner, key, "corner", float) for supply, key in SUPPLIES.items()}
    for supply, key in SUPPLIES.items():
        if key and volts[supply] == 0:
            checker.fail(f"corner.{key}", "is 0 V")
    return {"name": name, "temp": float(temperature), "volts": volts}


def read_cell(checker, name, cell, data, shape):
    where = f"cells.{name}"
    inputs = checker.field(data, "inputs", where)
    if set(inputs) != set(cell.inputs):
        checker.fail(f"{where}.inputs", f"has {', '.join(sorted(inputs)) or 'no pin'}, "
                     f"and library.toml {', '.join(sorted(cell.inputs))}")
    capacitances = {}
    for pin in sorted(inputs):
        entry = checker.field(inputs, pin, f"{where}.inputs")
        capacitances[pin] = {key: checker.field(entry, f"{key}_pf", f"{where}.inputs.{pin}", float, positive=True)
                             for key in INPUT_CAPACITANCES}

    # arcs
    output = next(iter(cell.outputs))
    arcs, seen = [], set()
    for index, arc in enumerate(checker.field(data, "arcs", where, list)):
        place = f"{where}.arcs[{index}]"
        related = checker.field(arc, "related_pin", place, str)
        pin = checker.field(arc, "pin", place, str)
        if related not in cell.inputs:
            checker.fail(f"{place}.related_pin", f"is {related!r}, not an input of {name}")
        if pin != output:
            checker.fail(f"{place}.pin", f"is {pin!r}, not the output of {name}")
        if related not in names_in(cell.tree):
            checker.fail(place, f"times {related}, which the function {cell.function!r} does not depend on")
        sense = checker.field(arc, "timing_sense", place, str)
        if sense not in SENSES:
            checker.fail(f"{place}.timing_sense", f"is {sense!r}, expected one of {', '.join(SENSES)}")
        when = checker.field(arc, "when", place, str)
        if when:
            expression(checker.path, f"{place}.when", when, set(cell.inputs) - {related})
        if (related, when) in seen:
            checker.fail(place, f"repeats the arc from {related}" + f" when {when}" * bool(when))
        seen.add((related, when))
        # a level-down input is timed at half of VDDH, so a slow input edge can give a negative delay
        tables = {key: checker.table(arc, key, place, shape, signed=True) for key in DELAY_TABLES}
        tables |= {key: checker.table(arc, key, place, shape, positive=True) for key in SLEW_TABLES}
        energy = checker.field(arc, "internal_power", place)
        if set(energy) != set(cell.power):
            checker.fail(f"{place}.internal_power", f"has {', '.join(sorted(energy)) or 'no supply'}, "
                         f"and the cell's power pins are {', '.join(sorted(cell.power))}")
        # the input's driver can push charge back into a supply through the gates it drives, so an
        # edge may take slightly less than nothing from the cell's supplies
        power = {supply: {edge: checker.table(energy[supply], edge, f"{place}.internal_power.{supply}", shape,
                                              signed=True)
                          for edge in ("rise", "fall")} for supply in sorted(energy)}
        arcs.append({"related": related, "when": when, "sense": sense, "tables": tables, "power": power})
    missing = sorted(names_in(cell.tree) - {arc["related"] for arc in arcs})
    if missing:
        checker.fail(f"{where}.arcs", f"has no arc from {', '.join(missing)} to {output}")
    arcs.sort(key=lambda arc: (arc["related"], arc["when"]))

    # leakage
    states = []
    for index, state in enumerate(checker.field(data, "leakage", where, list)):
        place = f"{where}.leakage[{index}]"
        when = checker.field(state, "when", place, str)
        tree = expression(checker.path, f"{place}.when", when, cell.inputs)
        total = checker.field(state, "power_pw", place, float)
        parts = checker.field(state, "by_supply_pw", place)
        if set(parts) != set(cell.power):
            checker.fail(f"{place}.by_supply_pw", f"has {', '.join(sorted(parts)) or 'no supply'}, "
                         f"and the cell's power pins are {', '.join(sorted(cell.power))}")
        parts = {supply: checker.value(parts[supply], f"{place}.by_supply_pw.{supply}") for supply in sorted(parts)}
        if abs(sum(parts.values()) - total) > 1e-3 * total + 1e-6:
            checker.fail(place, f"gives {number(total)} pW in all, and its supplies add up to {number(sum(parts.values()))} pW")
        states.append({"when": when, "tree": tree, "total": total, "parts": parts})
    if not states:
        checker.fail(f"{where}.leakage", "is empty")
    pins = sorted(cell.inputs)
    for levels in range(2 ** len(pins)):
        vector = {pin: (levels >> bit) & 1 for bit, pin in enumerate(pins)}
        matched = [state["when"] for state in states if evaluate(state["tree"], vector)]
        if len(matched) != 1:
            text = " ".join(f"{pin}={level}" for pin, level in vector.items())
            checker.fail(f"{where}.leakage", f"has {len(matched)} states for {text}" + f" ({', '.join(matched)})" * bool(matched))
    default = checker.field(data, "leakage_default_pw", where, float)
    least, most = min(state["total"] for state in states), max(state["total"] for state in states)
    if not least * (1 - 1e-6) <= default <= most * (1 + 1e-6):
        checker.fail(f"{where}.leakage_default_pw",
                     f"is {number(default)} pW, outside its states' {number(least)} to {number(most)} pW")
    states.sort(key=lambda state: state["when"])

    area = checker.field(data, "area_um2", where, float)
    return {"area": area, "capacitances": capacitances, "arcs": arcs, "leakage": states, "default": default}


def read_characterisation(path, cells):
    path = Path(path)
    checker = Checker(path)
    data = read_json(path)
    if not isinstance(data, dict):
        raise LibertyError(path, "is not a JSON object")
    corner = read_corner(checker, data)
    slews, loads = checker.axis(data, "slews_ns"), checker.axis(data, "loads_pf")
    found = checker.field(data, "cells", "the file")
    unlisted = sorted(set(found) - set(cells))
    if unlisted:
        raise LibertyError(path, f"cell {', '.join(unlisted)} is not in library.toml")
    missing = sorted(set(cells) - set(found))
    if missing:
        raise LibertyError(path, f"has no cell {', '.join(missing)} of library.toml")
    measured = {name: read_cell(checker, name, cells[name], found[name], (len(slews), len(loads))) for name in sorted(cells)}
    return corner, slews, loads, measured


# Liberty text

def quoted_row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, template, rows, slews, loads, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({quoted_row(slews)});", f"{pad}  index_2 ({quoted_row(loads)});"]
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {quoted_row(row)}{', ' if index < len(rows) - 1 else ' '}\\" for index, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def signal_pins(cell):
    pins = {pin: ("input", supply) for pin, supply in cell.inputs.items()}
    pins |= {pin: ("output", supply) for pin, supply in cell.outputs.items()}
    return dict(sorted(pins.items()))


def power_pin_of(cell, supply):
    return supply if supply in cell.power else sorted(cell.power)[0]


def shifter_supplies(cell):
    return cell.inputs[cell.data], next(iter(cell.outputs.values()))


def check_shifters(json_path, cells_path, cells, corner):
    volts = corner["volts"]
    for name, cell in sorted(cells.items()):
        if cell.kind not in SHIFTER_TYPES:
            continue
        source, target = shifter_supplies(cell)
        if (volts[source] < volts[target]) != (cell.kind == "level_up"):
            raise LibertyError(cells_path, f"[{name}] is {cell.kind}, and its data input swings to {source} "
                               f"({number(volts[source])} V) while its output swings to {target} ({number(volts[target])} V)")
        for supply in (source, target):
            low, high = SUPPLY_RANGES[supply]
            if not low <= volts[supply] <= high:
                raise LibertyError(json_path, f"corner.{SUPPLIES[supply]} is {number(volts[supply])} V, outside the "
                                   f"{number(low)} to {number(high)} V that the shifter {name} is specified for")


def voltage_range(supply):
    low, high = SUPPLY_RANGES[supply]
    return f"({number(low)}, {number(high)})"


def cell_lines(name, cell, measured, templates, slews, loads):
    lines = [f"  cell ({name}) {{", f"    area : {decimal_text(measured['area'])};"]

    # level shifter or clamp
    kind = cell.kind
    if kind in SHIFTER_TYPES:
        source, target = shifter_supplies(cell)
        lines += [
            "    is_level_shifter : true;",
            f"    level_shifter_type : {SHIFTER_TYPES[kind]};",
            f"    input_voltage_range {voltage_range(source)};",
            f"    output_voltage_range {voltage_range(target)};",
        ]
    else:
        lines.append("    is_isolation_cell : true;")

    # supplies and leakage
    lines.append(f"    cell_leakage_power : {number(measured['default'])};")
    power, ground = sorted(cell.power), sorted(cell.ground)
    for supply in power + ground:
        pg_type = "primary_power" if supply in power else "primary_ground"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {pg_type};", "    }"]
    for state in measured["leakage"]:
        for supply, value in state["parts"].items():
            lines += [
                "    leakage_power () {",
                f"      when : \"{state['when']}\";",
                f"      related_pg_pin : {supply};",
                f"      value : {number(value)};",
                "    }",
            ]

    # pins
    prefix = "level_shifter" if kind in SHIFTER_TYPES else "isolation_cell"
    down = " + ".join([f"!{supply}" for supply in power] + ground)
    for pin, (direction, supply) in signal_pins(cell).items():
        lines += [
            f"    pin ({pin}) {{",
            f"      direction : {direction};",
            f"      related_power_pin : {power_pin_of(cell, supply)};",
            f"      related_ground_pin : {ground[0]};",
        ]
        if direction == "input":
            lines.append(f"      input_signal_level : {supply};")
            if pin == cell.data:
                lines.append(f"      {prefix}_data_pin : true;")
            if pin == cell.enable:
                lines.append(f"      {prefix}_enable_pin : true;")
            lines += [f"      {key} : {number(value)};" for key, value in measured["capacitances"][pin].items()]
            lines += [f"      max_transition : {number(slews[-1])};", "    }"]
            continue
        lines += [
            f"      output_signal_level : {supply};",
            f"      function : \"{cell.function}\";",
            f"      power_down_function : \"{down}\";",
            f"      max_capacitance : {number(loads[-1])};",
        ]
        for arc in measured["arcs"]:
            lines += ["      timing () {", f"        related_pin : \"{arc['related']}\";"]
            if arc["when"]:
                lines.append(f"        when : \"{arc['when']}\";")
            lines += [f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table_lines(key, templates[0], arc["tables"][key], slews, loads, 8)
            lines.append("      }")
        for arc in measured["arcs"]:
            for supply, energy in arc["power"].items():
                lines += ["      internal_power () {", f"        related_pin : \"{arc['related']}\";"]
                if arc["when"]:
                    lines.append(f"        when : \"{arc['when']}\";")
                lines.append(f"        related_pg_pin : {supply};")
                for edge in ("rise", "fall"):
                    lines += table_lines(f"{edge}_power", templates[1], energy[edge], slews, loads, 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, slews, loads, cells, measured):
    name = f"stilt_{corner['name']}"
    volts = corner["volts"]
    templates = (f"delay_{len(slews)}x{len(loads)}", f"energy_{len(slews)}x{len(loads)}")
    lines = [f"library ({name}) {{", HEADER]

    # the kit states process 1 at every corner, whatever its process name
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner['temp'])};",
        f"  nom_voltage : {number(volts['VDD'])};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner['temp'])};",
        f"    voltage : {number(volts['VDD'])};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    lines += [f"  voltage_map ({supply}, {number(volts[supply])});" for supply in SUPPLIES]
    for kind, template, first in (("lu_table_template", templates[0], "input_net_transition"),
                                  ("power_lut_template", templates[1], "input_transition_time")):
        lines += [
            f"  {kind} ({template}) {{",
            f"    variable_1 : {first};",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({quoted_row(slews)});",
            f"    index_2 ({quoted_row(loads)});",
            "  }",
        ]
    for cell in sorted(cells):
        lines += cell_lines(cell, cells[cell], measured[cell], templates, slews, loads)
    lines += ["}", ""]
    return "\n".join(lines)


def build(json_path, cells_path, lef_dir):
    cells = read_cells(cells_path)
    corner, slews, loads, measured = read_characterisation(json_path, cells)
    check_shifters(json_path, cells_path, cells, corner)
    for name in sorted(cells):
        lef_path = Path(lef_dir) / f"{name}.lef"
        width, height = read_lef(lef_path, name, cells[name])
        area = width * height
        if abs(float(area) - measured[name]["area"]) >= 0.5e-6:
            raise LibertyError(json_path, f"cells.{name}.area_um2 is {measured[name]['area']!r}, and {lef_path} gives "
                               f"{decimal_text(width)} by {decimal_text(height)} = {decimal_text(area)} um2")
        measured[name]["area"] = area
    return library_text(corner, slews, loads, cells, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stilt.views.liberty",
                                     description="Write the Liberty file of one corner from its characterisation.")
    parser.add_argument("json", help="characterisation of the corner (build/char/CORNER.json)")
    parser.add_argument("--cells", required=True, help="facts of each cell (cells/library.toml)")
    parser.add_argument("--lef-dir", required=True, help="folder of the cells' LEF, which gives each area")
    parser.add_argument("-o", "--output", required=True, help="Liberty file to write")
    args = parser.parse_args(argv)

    output = Path(args.output)
    try:
        if output.is_dir():
            raise LibertyError(output, "is a folder, not a file")
        text = build(args.json, args.cells, args.lef_dir)
        try:
            write_atomic(output, text)
        except OSError as exc:
            raise LibertyError(output, f"cannot write ({exc.strerror or exc})") from None
    except LibertyError as exc:
        message = " ".join(str(exc).splitlines())
        print(f"stilt: liberty: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
