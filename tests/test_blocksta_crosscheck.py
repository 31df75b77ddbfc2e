import bisect
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from stilt.block.sta import CORNERS, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocksta"
CORNER = "typ_1p2V_3p3V_25C"
KIT_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_LIBERTY = KIT_DIR / f"{CORNERS[CORNER]}.lib"
STILT_LIBERTY = ROOT / "lib" / f"stilt_{CORNER}.lib"
TOLERANCE = 0.02

# block/sta.tcl is run unchanged by main(), and the extra report goes to a file so that the
# judgement of its output stays the same.
WRAPPER = """source {%s}
report_checks -path_delay max -fields {slew cap input_pins} -digits 5 > [file join $run_dir $corner.worst]
"""


# liberty

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]


TOKEN = re.compile(r'\s*(?:(?P<close>\})|(?P<key>[\w.]+)\s*(?:\((?P<args>[^)]*)\)\s*(?P<end>[{;])'
                   r'|:\s*(?P<value>"[^"]*"|[^;"]*?)\s*;))')


def read_liberty(path):
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    root = Group("file", str(path))
    stack = [root]
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"{path}: not parsed at {text[position:position + 60]!r}")
        position = match.end()
        if match["close"]:
            if len(stack) == 1:
                raise ValueError(f"{path}: unbalanced braces")
            stack.pop()
        elif match["end"] == "{":
            group = Group(match["key"], match["args"].strip().strip('"'))
            stack[-1].groups.append(group)
            stack.append(group)
        elif match["end"] == ";":
            stack[-1].attributes[match["key"]] = match["args"]
        else:
            stack[-1].attributes[match["key"]] = match["value"].strip('"')
    if len(stack) != 1 or len(root.groups) != 1:
        raise ValueError(f"{path}: not one library group")
    return root.groups[0]


def numbers(text):
    return [float(word) for word in re.split(r'[\s,"]+', text) if word]


def delay_table(library, cell, related, output, kind):
    """(slews, loads, rows) of the cell_rise or cell_fall table of one arc."""
    (pin,) = library.find("cell", cell)[0].find("pin", output)
    arcs = [timing for timing in pin.find("timing")
            if timing.attributes.get("related_pin") == related and timing.find(kind)]
    assert len(arcs) == 1, f"{cell} {related}->{output}: {len(arcs)} {kind} tables"
    (table,) = arcs[0].find(kind)
    (template,) = library.find("lu_table_template", table.name)
    assert (template.attributes["variable_1"], template.attributes["variable_2"]) == \
        ("input_net_transition", "total_output_net_capacitance"), f"{cell}: template {table.name}"
    slews = numbers(table.attributes.get("index_1", template.attributes.get("index_1", "")))
    loads = numbers(table.attributes.get("index_2", template.attributes.get("index_2", "")))
    rows = [numbers(row) for row in re.findall(r'"([^"]*)"', table.attributes["values"])]
    assert len(rows) == len(slews) >= 2 and all(len(row) == len(loads) >= 2 for row in rows), f"{cell}: {kind}"
    return slews, loads, rows


def segment(axis, value):
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


def bilinear(table, slew, load):
    """Table value at (slew, load), extrapolated linearly outside the index like OpenSTA does."""
    slews, loads, rows = table
    i, x = segment(slews, slew)
    j, y = segment(loads, load)
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


# path report

@dataclass
class Step:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    load: float


ROW = re.compile(r"\s*(?P<numbers>(?:-?\d+\.\d+\s+)*)(?:(?P<edge>[\^v])\s+)?(?P<text>\S.*?)\s*")
LABEL = re.compile(r"clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)"
                   r"|(input|output) external delay|data (arrival|required) time|clock reconvergence pessimism"
                   r"|library (setup|hold|recovery|removal) time|slack \((MET|VIOLATED)\)")


def read_report(text):
    """Every path of a report_checks -fields {slew cap input_pins} report."""
    paths = []
    for line in text.splitlines():
        if not line.strip() or re.fullmatch(r"-+|\s*Cap\s+Slew\s+Delay\s+Time\s+Description", line):
            continue
        header = re.fullmatch(r"(Startpoint|Endpoint|Path Group|Path Type): (\S+).*", line)
        if header:
            if header[1] == "Startpoint":
                paths.append({"steps": [], "arrival": None})
            paths[-1][header[1]] = header[2]
            continue
        if not paths:
            raise ValueError(f"line before the first path: {line!r}")
        path = paths[-1]
        row = ROW.fullmatch(line)
        values = [float(value) for value in row["numbers"].split()]
        pin = re.fullmatch(r"(\S+) \((\S+)\)", row["text"])
        if row["edge"] and pin and path["arrival"] is None:
            if len(values) not in (3, 4):
                raise ValueError(f"pin line not parsed: {line!r}")
            load = values[0] if len(values) == 4 else None
            path["steps"].append(Step(pin[1], pin[2], row["edge"], *values[-3:], load))
        elif LABEL.fullmatch(row["text"]) or (row["edge"] and pin):
            if row["text"] == "data arrival time" and path["arrival"] is None:
                path["arrival"] = values[-1]
            elif row["text"].startswith("slack"):
                path["slack"] = values[-1]
        else:
            raise ValueError(f"line not parsed: {line!r}")
    return paths


def split_pin(pin):
    return pin.rsplit("/", 1) if "/" in pin else (None, pin)


# own computation of the worst setup path

@pytest.fixture(scope="module")
def crosscheck(tmp_path_factory):
    if not shutil.which("sta"):
        pytest.fail("sta must be on PATH")
    folder = tmp_path_factory.mktemp("blocksta-crosscheck")
    script = folder / "sta.tcl"
    script.write_text(WRAPPER % (ROOT / "block" / "sta.tcl"))
    report = folder / "timing.rst"
    status = main(["--netlist", str(CASES / "tiny.v"), "--sdc", str(CASES / "tiny.sdc"),
                   "--spef", str(CASES / "tiny.spef"), "--lib-dir", str(ROOT / "lib"),
                   "--kit-lib-dir", str(KIT_DIR), "--script", str(script),
                   "--run-dir", str(folder / "run"), "--report", str(report)])
    assert status == 0, (folder / "run" / f"{CORNER}.log").read_text()
    reported = re.search(rf"^{CORNER} +setup +(-?\d+\.\d{{3}}) +(\S+) +(\S+)$", report.read_text(), re.M)
    assert reported, "no typical setup row in timing.rst"

    paths = read_report((folder / "run" / f"{CORNER}.worst").read_text())
    assert paths and all(path["Path Type"] == "max" and "slack" in path for path in paths)
    worst = min(paths, key=lambda path: path["slack"])
    steps = worst["steps"]

    libraries = [read_liberty(KIT_LIBERTY), read_liberty(STILT_LIBERTY)]
    arcs = []
    wires = 0.0
    for before, after in zip(steps, steps[1:]):
        instance, related = split_pin(before.pin)
        other, output = split_pin(after.pin)
        if instance is None or instance != other:
            wires += after.delay
            continue
        (library,) = [candidate for candidate in libraries if candidate.find("cell", after.cell)]
        # The report gives the total net load, while OpenSTA looks the table up at the effective
        # load of the RC net, about 1.5 % lower here, so own delays come out about 0.2 % high.
        kind = "cell_rise" if after.edge == "^" else "cell_fall"
        opposite = "cell_fall" if kind == "cell_rise" else "cell_rise"
        assert after.load is not None, f"{after.pin}: no load in the report"
        arcs.append({
            "instance": instance, "cell": after.cell, "arc": f"{related}->{output}", "edge": after.edge,
            "slew": before.slew, "load": after.load, "reported": after.delay,
            "stilt": library.name.startswith("stilt_"),
            "own": bilinear(delay_table(library, after.cell, related, output, kind), before.slew, after.load),
            "opposite": bilinear(delay_table(library, after.cell, related, output, opposite),
                                 before.slew, after.load),
        })

    sdc = (CASES / "tiny.sdc").read_text()
    (period,) = re.findall(r"create_clock\b.*-period\s+(\S+)", sdc)
    output_delays = dict((port, float(value)) for value, port in
                         re.findall(r"set_output_delay\s+(\S+)\s.*\[get_ports (\S+)\]", sdc))
    assert worst["Endpoint"] in output_delays, f"{worst['Endpoint']}: not an output port with an output delay"
    launch = steps[0].time
    cells = sum(arc["own"] for arc in arcs)
    arrival = launch + wires + cells
    required = float(period) - output_delays[worst["Endpoint"]]
    return {"reported": reported, "path": worst, "arcs": arcs, "wires": wires, "launch": launch,
            "cells": cells, "arrival": arrival, "required": required, "slack": required - arrival}


def off(value, reference):
    return abs(value - reference) / abs(reference)


def test_worst_path_is_the_one_reported(crosscheck):
    path = crosscheck["path"]
    _, start, end = crosscheck["reported"].groups()
    assert (start, end) == ("u_second/Q", "q_h")
    assert path["Startpoint"] == start.split("/")[0] and path["Endpoint"] == end
    assert [step.pin for step in path["steps"]][1:] == [start, "u_shift/A", "u_shift/X", end]
    assert [(arc["instance"], arc["arc"]) for arc in crosscheck["arcs"]] == [("u_second", "CLK->Q"),
                                                                             ("u_shift", "A->X")]
    assert [arc["stilt"] for arc in crosscheck["arcs"]] == [False, True]


def test_cell_delays_match_opensta(crosscheck):
    for arc in crosscheck["arcs"]:
        assert off(arc["own"], arc["reported"]) < TOLERANCE, arc


def test_slack_matches_block_sta(crosscheck):
    reported = float(crosscheck["reported"][1])
    assert off(crosscheck["arrival"], crosscheck["path"]["arrival"]) < TOLERANCE
    assert off(crosscheck["slack"], reported) < TOLERANCE
    assert off(crosscheck["slack"], crosscheck["path"]["slack"]) < TOLERANCE


def test_swapped_edge_is_seen(crosscheck):
    # A swapped edge moves the slack by only 1.99 % of its 7.2 ns, so it is caught on the arc and
    # the arrival time.
    (arc,) = [arc for arc in crosscheck["arcs"] if arc["stilt"]]
    assert off(arc["opposite"], arc["reported"]) > TOLERANCE
    swapped = crosscheck["arrival"] - arc["own"] + arc["opposite"]
    assert off(swapped, crosscheck["path"]["arrival"]) > TOLERANCE


def test_doubled_delay_is_seen(crosscheck):
    for arc in crosscheck["arcs"]:
        assert off(2 * arc["own"], arc["reported"]) > TOLERANCE
    doubled = crosscheck["required"] - crosscheck["arrival"] - crosscheck["cells"]
    assert off(doubled, float(crosscheck["reported"][1])) > TOLERANCE
