import json
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from stilt.block.sta import CORNERS, TimingError, main, parse_output, sha256, slacks_agree, top_module, write_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocksta"
OUTPUT = (CASES / "sta.out").read_text()
CORNER = "typ_1p2V_3p3V_25C"
SLOW = "slow_1p08V_3p0V_125C"
KIT_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
STILT_FILES = {corner: f"stilt_{corner}.lib" for corner in CORNERS}
KIT_FILES = {corner: f"{library}.lib" for corner, library in CORNERS.items()}


def run(tmp_path, capsys, netlist="tiny.v", sdc="tiny.sdc", spef="tiny.spef", **options):
    """main() on the tiny block; returns the status, the report text and stderr."""
    if not shutil.which("sta"):
        pytest.fail("sta must be on PATH")
    report = tmp_path / "timing.rst"
    arguments = ["--netlist", str(CASES / netlist), "--sdc", str(CASES / sdc), "--spef", str(CASES / spef),
                 "--lib-dir", str(options.pop("lib_dir", ROOT / "lib")),
                 "--kit-lib-dir", str(options.pop("kit_dir", KIT_DIR)),
                 "--run-dir", str(tmp_path / "run"), "--report", str(report)]
    for name, value in options.items():
        if value is not None:
            values = value if isinstance(value, list) else [value]
            arguments += [f"--{name.replace('_', '-')}"] + [str(item) for item in values]
    status = main(arguments)
    error = capsys.readouterr().err
    return status, report.read_text() if report.is_file() else "", error


def section(text, header):
    """The body of one "%% header" section of sta output."""
    match = re.search(rf"^%% {re.escape(header)}\n(.*?)(?=^%% )", text, re.M | re.S)
    assert match, header
    return match


def replaced(header, body, text=OUTPUT):
    match = section(text, header)
    return text[:match.start(1)] + body + text[match.end(1):]


def swapped(header, text=OUTPUT):
    """The section with its paths in the opposite order."""
    data = json.loads(section(text, header).group(1))
    data["checks"].reverse()
    return replaced(header, json.dumps(data, indent=2) + "\n", text)


def judged(text, returncode=0, cells=()):
    return parse_output(CORNER, text, returncode, cells)


def failed(text, fragment, returncode=0, cells=()):
    problems = judged(text, returncode, cells).problems
    assert any(fragment in problem for problem in problems), problems
    return problems


def copied(tmp_path, name, source, files, swaps=None, edits=None):
    """Copies of Liberty files in tmp_path/name. swaps[file] is copied in place of a file, and
    edits[file](text) is written in place of its text."""
    folder = tmp_path / name
    folder.mkdir()
    for file in files:
        text = (source / (swaps or {}).get(file, file)).read_text()
        (folder / file).write_text((edits or {}).get(file, lambda text: text)(text))
    return folder


def stilt_copy(tmp_path, **changes):
    return copied(tmp_path, "lib", ROOT / "lib", STILT_FILES.values(), **changes)


def kit_copy(tmp_path, **changes):
    return copied(tmp_path, "kit", KIT_DIR, KIT_FILES.values(), **changes)


def in_cell(cell, edit):
    """An edit confined to one cell group of a Liberty file."""
    def change(text):
        start = text.index(f"\n  cell ({cell}) {{")
        end = text.find("\n  cell (", start + 1)
        end = len(text) if end < 0 else end
        return text[:start] + edit(text[start:end]) + text[end:]
    return change


def netlist_copy(tmp_path, old, new):
    text = (CASES / "tiny.v").read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


# a real OpenSTA run

def test_tiny_block_passes(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys, cells=["lsup_xc_x1"])
    assert status == 0, error
    assert not error
    assert "The run passed" in report
    assert re.search(r"^typ_1p2V_3p3V_25C +setup +\d+\.\d{3} +u_second/Q +q_h$", report, re.M)
    assert re.search(r"^slow_1p08V_3p0V_125C +hold +\d+\.\d{3} +u_first/Q +u_second/D$", report, re.M)
    assert re.search(r"^u_shift +lsup_xc_x1 +u_second/Q +q_h( +\d+\.\d{3}){4}$", report, re.M)
    assert "without a warning" in report
    for corner in ("typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"):
        assert (tmp_path / "run" / f"{corner}.log").is_file()
        assert "u_shift/X" in (tmp_path / "run" / f"{corner}.paths").read_text()


@pytest.mark.parametrize("where", ["stilt", "kit"])
def test_missing_liberty_fails(tmp_path, capsys, where):
    if where == "stilt":
        (tmp_path / "lib").mkdir()
        status, report, error = run(tmp_path, capsys, lib_dir=tmp_path / "lib")
        missing = "stilt_typ_1p2V_3p3V_25C.lib"
    else:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "nokit" / "libs.ref" / "sg13g2_stdcell" / "lib"
        status, report, error = run(tmp_path, capsys, kit_dir=kit)
        missing = "nokit"
    assert status == 1
    assert re.search(rf"stilt: blocksta: no such file: .*{missing}", error)
    assert "OpenSTA did not run." in report and not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", ["netlist", "sdc", "spef"])
def test_missing_design_file_fails(tmp_path, capsys, name):
    status, report, error = run(tmp_path, capsys, **{name: f"none.{name}"})
    assert status == 1
    assert f"no such file: {CASES / f'none.{name}'}" in error
    assert "The run failed" in report


def test_unconstrained_output_fails(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys, sdc="unconstrained.sdc")
    assert status == 1
    assert "checks: Warning: There is 1 output port missing set_output_delay." in error
    assert "checks: Warning: There is 1 unconstrained endpoint." in error
    assert "u_shift (lsup_xc_x1): no timed setup path through it" in error


def test_negative_slack_fails(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys, sdc="negative.sdc")
    assert status == 1
    for corner in ("typ_1p2V_3p3V_25C", "slow_1p08V_3p0V_125C"):
        assert re.search(rf"{corner}: setup slack -\d+\.\d{{3}} ns from u_second/Q to q_h", error)
    assert re.search(r"^typ_1p2V_3p3V_25C +setup +-\d", report, re.M)


def test_unlinked_cell_fails(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys, netlist="unlinked.v")
    assert status == 1
    assert "u_buf: cell sg13g2_bogus_1 is in no Liberty file" in error
    assert "module sg13g2_bogus_1 not found" in error


def test_net_without_parasitics_fails(tmp_path, capsys):
    text = (CASES / "tiny.spef").read_text()
    net = re.search(r"\*D_NET q0 .*?\*END\n", text, re.S).group()
    (tmp_path / "partial.spef").write_text(text.replace(net, ""))
    status, report, error = run(tmp_path, capsys, spef=tmp_path / "partial.spef")
    assert status == 1
    assert "u_first/Q: net without parasitics" in error


def test_missing_sta_fails(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys, sta="nosta")
    assert status == 1 and "nosta: not found on PATH" in error


# stilt cells in the netlist

@pytest.mark.parametrize("cells", [None, ["lsup_xc_x1"]])
def test_netlist_without_stilt_cell_fails(tmp_path, capsys, cells):
    netlist = netlist_copy(tmp_path, "lsup_xc_x1 u_shift", "sg13g2_buf_1 u_shift")
    status, report, error = run(tmp_path, capsys, netlist=netlist, cells=cells)
    assert status == 1
    for corner in CORNERS:
        assert f"{corner}: the netlist holds no STILT cell" in error
        assert (f"{corner}: lsup_xc_x1: no instance in the netlist" in error) == bool(cells)
    assert "STILT cells make up 0 of the netlist's 5 instances." in report


@pytest.mark.parametrize("cells", [["lsup_xc_x1", "iso_and_x1"], ["iso_and_x1", "lsup_xc_x1"]])
def test_drawn_cell_without_instance_fails(tmp_path, capsys, cells):
    status, report, error = run(tmp_path, capsys, cells=cells)
    assert status == 1
    problems = error.splitlines()
    assert problems == [f"stilt: blocksta: {corner}: iso_and_x1: no instance in the netlist" for corner in CORNERS]


# liberty files

def test_liberty_warning_fails(tmp_path, capsys):
    def misnamed(text):
        assert text.count('related_pin : "EN";') == 2
        return text.replace('related_pin : "EN";', 'related_pin : "E";')
    lib = stilt_copy(tmp_path, edits={STILT_FILES[CORNER]: in_cell("iso_and_x1", misnamed)})
    status, report, error = run(tmp_path, capsys, lib_dir=lib)
    assert status == 1
    path = lib / STILT_FILES[CORNER]
    assert re.search(rf"{CORNER}: liberty {path}: Warning 1294: {path} line \d+, port E not found\.", error)
    assert f"{CORNER}: liberty {path}: Warning 1216: " in error
    assert SLOW not in error
    assert "OpenSTA read every Liberty file" not in report and "Warning 1294" in report


def test_kit_liberty_warning_fails(tmp_path, capsys):
    misnamed = in_cell("sg13g2_buf_1", lambda text: text.replace('related_pin : "A";', 'related_pin : "B";', 1))
    kit = kit_copy(tmp_path, edits={KIT_FILES[SLOW]: misnamed})
    status, report, error = run(tmp_path, capsys, kit_dir=kit)
    assert status == 1
    path = kit / KIT_FILES[SLOW]
    assert re.search(rf"{SLOW}: liberty {path}: Warning 1294: {path} line \d+, port B not found\.", error)
    assert CORNER not in error


WRONG_CORNER = {
    "slow stilt is typ": ({STILT_FILES[SLOW]: STILT_FILES[CORNER]}, {},
                          [(SLOW, "stilt", f"stilt_{CORNER}", f"stilt_{SLOW}")]),
    "typ stilt is slow": ({STILT_FILES[CORNER]: STILT_FILES[SLOW]}, {},
                          [(CORNER, "stilt", f"stilt_{SLOW}", f"stilt_{CORNER}")]),
    "both slow files are typ": ({STILT_FILES[SLOW]: STILT_FILES[CORNER]}, {KIT_FILES[SLOW]: KIT_FILES[CORNER]},
                                [(SLOW, "stilt", f"stilt_{CORNER}", f"stilt_{SLOW}"),
                                 (SLOW, "kit", CORNERS[CORNER], CORNERS[SLOW])]),
    "typ kit is slow": ({}, {KIT_FILES[CORNER]: KIT_FILES[SLOW]}, [(CORNER, "kit", CORNERS[SLOW], CORNERS[CORNER])]),
}


@pytest.mark.parametrize("case", WRONG_CORNER)
def test_liberty_of_the_wrong_corner_fails(tmp_path, capsys, case):
    stilt_swaps, kit_swaps, expected = WRONG_CORNER[case]
    lib = stilt_copy(tmp_path, swaps=stilt_swaps)
    kit = kit_copy(tmp_path, swaps=kit_swaps)
    status, report, error = run(tmp_path, capsys, lib_dir=lib, kit_dir=kit)
    assert status == 1
    lines = []
    for corner, role, found, wanted in expected:
        path = (lib / STILT_FILES[corner]) if role == "stilt" else (kit / KIT_FILES[corner])
        lines.append(f"stilt: blocksta: {corner}: {path}: library {found} where the {role} Liberty "
                     f"of corner {corner} is {wanted}")
    assert error.splitlines() == lines


def test_library_name_one_letter_short_fails(tmp_path, capsys):
    def renamed(text):
        assert text.startswith(f"library (stilt_{CORNER}) {{\n")
        return text.replace(f"library (stilt_{CORNER})", f"library (stilt_{CORNER[:-1]})", 1)
    lib = stilt_copy(tmp_path, edits={STILT_FILES[CORNER]: renamed})
    status, report, error = run(tmp_path, capsys, lib_dir=lib)
    assert status == 1
    assert error.splitlines() == [f"stilt: blocksta: {CORNER}: {lib / STILT_FILES[CORNER]}: library "
                                  f"stilt_{CORNER[:-1]} where the stilt Liberty of corner {CORNER} is stilt_{CORNER}"]


GARBLED_LIBRARY = {
    "misspelt": lambda text: text.replace("library (", "librari (", 1),
    "missing": lambda text: text[text.index("\n") + 1:],
    "unnamed": lambda text: text.replace(f"library (stilt_{CORNER})", "library ()", 1),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", GARBLED_LIBRARY)
def test_garbled_library_statement_fails(tmp_path, capsys, case):
    lib = stilt_copy(tmp_path, edits={STILT_FILES[CORNER]: GARBLED_LIBRARY[case]})
    status, report, error = run(tmp_path, capsys, lib_dir=lib)
    assert status == 1
    assert f"{CORNER}: the output stops before its end, in section 'liberty {lib / STILT_FILES[CORNER]}'" in error
    assert SLOW not in error


# netlist warnings

NETLIST_WARNINGS = {
    "undeclared port": (("module tiny (clk, rst_n, d, q_h);", "module tiny (clk, rst_n, d, q_h, spare);"),
                        "netlist: Warning 166: "),
    "port not on the cell": ((".X(q0_buf)", ".Z(q0_buf)"), "link: Warning 201: "),
    "duplicate instance": (("  lsup_xc_x1 u_shift", "  sg13g2_inv_1 u_inv (.A(d), .Y());\n  lsup_xc_x1 u_shift"),
                           "netlist: Warning 1396: "),
}


@pytest.mark.parametrize("case", NETLIST_WARNINGS)
def test_netlist_warning_fails(tmp_path, capsys, case):
    (old, new), fragment = NETLIST_WARNINGS[case]
    status, report, error = run(tmp_path, capsys, netlist=netlist_copy(tmp_path, old, new))
    assert status == 1
    for corner in CORNERS:
        assert f"{corner}: {fragment}{tmp_path / 'edited.v'} line " in error


# the judgement on written sta output

def test_written_output_passes():
    timing = judged(OUTPUT)
    assert timing.problems == []
    assert (timing.worst["setup"].slack, timing.worst["setup"].start) == (pytest.approx(7.221), "u_second/Q")
    assert (timing.worst["hold"].slack, timing.worst["hold"].end) == (pytest.approx(0.2685), "u_second/D")
    assert [(instance, path.check) for instance, _, path in timing.stilt_paths] == [("u_shift", "setup"),
                                                                                    ("u_shift", "hold")]


@pytest.mark.parametrize("order", ["worst last", "worst first"])
def test_worst_slack_in_both_orders(order):
    text = OUTPUT if order == "worst last" else swapped("hold", swapped("setup"))
    for header in ("setup", "hold"):
        slacks = [check["slack"] for check in json.loads(section(text, header).group(1))["checks"]]
        assert slacks == sorted(slacks, reverse=(order == "worst last")) and len(set(slacks)) == 2
    timing = judged(text)
    assert timing.problems == []
    assert (timing.worst["setup"].start, timing.worst["setup"].end) == ("u_second/Q", "q_h")
    assert (timing.worst["hold"].start, timing.worst["hold"].end) == ("u_first/Q", "u_second/D")


def test_slack_limit():
    zero = OUTPUT.replace("2.685e-10", "0.000e+00").replace("worst slack min 0.2685", "worst slack min 0.0000")
    assert judged(zero).problems == []
    below = OUTPUT.replace("2.685e-10", "-1.000e-13").replace("worst slack min 0.2685", "worst slack min -0.0001")
    assert judged(below).problems == ["hold slack -0.000 ns from u_first/Q to u_second/D"]


def test_worst_slack_disagreement_fails():
    failed(OUTPUT.replace("worst slack max 7.2213", "worst slack max 7.2313"),
           "worst setup slack 7.2210 ns in the path report, 7.2313 ns from report_worst_slack")


def test_liberty_warning_is_reported_exactly(tmp_path):
    warning = "Warning 1116: lib/stilt_typ_1p2V_3p3V_25C.lib line 27, voltage_map VDDH not supported."
    timing = judged(replaced("liberty lib/stilt_typ_1p2V_3p3V_25C.lib", warning + "\n"))
    assert timing.problems == [f"liberty lib/stilt_typ_1p2V_3p3V_25C.lib: {warning}"]
    assert timing.warnings["lib/stilt_typ_1p2V_3p3V_25C.lib"] == [warning]
    report = tmp_path / "timing.rst"
    write_report(report, "python3 -m stilt.block.sta", "tiny", [("tiny.v", "0" * 64)], "3.1.0", "run", [timing],
                 timing.problems)
    assert f"\n   {warning}\n" in report.read_text()
    assert f"\n- liberty lib/stilt_typ_1p2V_3p3V_25C.lib: {warning}\n" in report.read_text()


@pytest.mark.parametrize("file", ["lib/stilt_typ_1p2V_3p3V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"])
def test_written_liberty_warning_fails(file):
    warning = f"Warning 1294: {file} line 150, port E not found."
    assert judged(replaced(f"liberty {file}", warning + "\n")).problems == [f"liberty {file}: {warning}"]


STILT_LIBRARY = f"library stilt lib/stilt_{CORNER}.lib"
KIT_LIBRARY = f"library kit {KIT_FILES[CORNER]}"
WHERE_STILT = f"lib/stilt_{CORNER}.lib: {{}} where the stilt Liberty of corner {CORNER} is stilt_{CORNER}"
WHERE_KIT = f"{KIT_FILES[CORNER]}: {{}} where the kit Liberty of corner {CORNER} is {CORNERS[CORNER]}"
ROLE_SWAP = {"stilt": "kit", "kit": "stilt"}

LIBRARY_NAMES = {
    "stilt of the other corner": (lambda text: replaced(STILT_LIBRARY, f"stilt_{SLOW}\n", text),
                                  [WHERE_STILT.format(f"library stilt_{SLOW}")]),
    "kit of the other corner": (lambda text: replaced(KIT_LIBRARY, f"{CORNERS[SLOW]}\n", text),
                                [WHERE_KIT.format(f"library {CORNERS[SLOW]}")]),
    "one letter short": (lambda text: replaced(STILT_LIBRARY, f"stilt_{CORNER[:-1]}\n", text),
                         [WHERE_STILT.format(f"library stilt_{CORNER[:-1]}")]),
    "one letter long": (lambda text: replaced(KIT_LIBRARY, f"{CORNERS[CORNER]}x\n", text),
                        [WHERE_KIT.format(f"library {CORNERS[CORNER]}x")]),
    "no library": (lambda text: replaced(STILT_LIBRARY, "", text), [WHERE_STILT.format("no library")]),
    "two libraries": (lambda text: replaced(KIT_LIBRARY, f"{CORNERS[CORNER]}\n{CORNERS[SLOW]}\n", text),
                      [WHERE_KIT.format(f"library {CORNERS[CORNER]}, {CORNERS[SLOW]}")]),
    "roles swapped": (lambda text: re.sub(r"^%% library (stilt|kit) ",
                                          lambda match: f"%% library {ROLE_SWAP[match[1]]} ", text, flags=re.M),
                      [f"{KIT_FILES[CORNER]}: library {CORNERS[CORNER]} where the stilt Liberty of corner {CORNER} "
                       f"is stilt_{CORNER}",
                       f"lib/stilt_{CORNER}.lib: library stilt_{CORNER} where the kit Liberty of corner {CORNER} "
                       f"is {CORNERS[CORNER]}"]),
    "no kit section": (lambda text: replaced(KIT_LIBRARY, "", text).replace(f"%% {KIT_LIBRARY}\n", ""),
                       ["0 library kit sections instead of one"]),
    "two stilt sections": (lambda text: text.replace(f"%% {KIT_LIBRARY}", f"%% {STILT_LIBRARY}"),
                           ["2 library stilt sections instead of one", "0 library kit sections instead of one",
                            f"lib/stilt_{CORNER}.lib: library {CORNERS[CORNER]} where the stilt Liberty of corner "
                            f"{CORNER} is stilt_{CORNER}"]),
    "unknown role": (lambda text: text.replace(f"%% {KIT_LIBRARY}", f"%% library nokit {KIT_FILES[CORNER]}"),
                     [f"section 'library nokit {KIT_FILES[CORNER]}' not parsed",
                      "0 library kit sections instead of one"]),
}


@pytest.mark.parametrize("case", LIBRARY_NAMES)
def test_library_of_each_file(case):
    change, problems = LIBRARY_NAMES[case]
    assert judged(change(OUTPUT)).problems == problems


def test_written_stilt_cells():
    assert judged(OUTPUT, cells=("lsup_xc_x1",)).problems == []
    for cells in (("lsup_xc_x1", "lsdn_x1"), ("lsdn_x1", "lsup_xc_x1")):
        assert judged(OUTPUT, cells=cells).problems == ["lsdn_x1: no instance in the netlist"]
    text = OUTPUT.replace("stilt u_shift lsup_xc_x1\n", "")
    assert judged(text).problems == ["the netlist holds no STILT cell"]
    assert judged(text, cells=("lsup_xc_x1",)).problems == ["the netlist holds no STILT cell",
                                                            "lsup_xc_x1: no instance in the netlist"]


@pytest.mark.parametrize("value", ["nan", "NaN", "INF", "-INF", "inf", "-inf"])
@pytest.mark.parametrize("delay", ["max", "min"])
def test_worst_slack_not_finite_fails(value, delay):
    reported = {"max": "7.2213", "min": "0.2685"}[delay]
    text = OUTPUT.replace(f"worst slack {delay} {reported}", f"worst slack {delay} {value}")
    assert judged(text).problems == [f"worst {delay}: slack {value} is not a finite number"]


def test_worst_slack_not_a_number_fails():
    text = OUTPUT.replace("worst slack max 7.2213", "worst slack max 7.22.13")
    assert judged(text).problems == ["worst max: slack '7.22.13' is not a number"]


@pytest.mark.parametrize("value, shown", [("NaN", "nan"), ("Infinity", "inf"), ("-Infinity", "-inf")])
@pytest.mark.parametrize("header, label", [("setup", "setup"), ("hold", "hold"),
                                           ("through u_shift lsup_xc_x1 max", "u_shift max"),
                                           ("through u_shift lsup_xc_x1 min", "u_shift min")])
def test_path_slack_not_finite_fails(value, shown, header, label):
    body = re.sub(r'"slack": [^\s,}]+', f'"slack": {value}', section(OUTPUT, header).group(1), count=1)
    failed(replaced(header, body), f"{label}: report not parsed (slack {shown} is not a finite number)")


@pytest.mark.parametrize("reported, agree", [(7.2283, True), (7.2284, False), (7.2138, True), (7.2136, False)])
def test_worst_slack_tolerance(reported, agree):
    assert slacks_agree(7.221, reported) is agree
    text = OUTPUT.replace("worst slack max 7.2213", f"worst slack max {reported:.4f}")
    assert (judged(text).problems == []) is agree


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_worst_slack_not_finite_never_agrees(value):
    assert not slacks_agree(7.221, value)
    assert not slacks_agree(value, 7.221)
    assert not slacks_agree(value, value)


def test_warning_among_floating_pins_fails():
    text = replaced("floating", "u_first/Q_N\nWarning 363: sta.tcl line 1, pin '*' not found.\nu_second/Q_N\n")
    assert judged(text).problems == ["floating: line not parsed: \"Warning 363: sta.tcl line 1, pin '*' not found.\""]


def test_output_cut_in_a_liberty_read_names_the_file():
    text = OUTPUT[:OUTPUT.index("%% library stilt")]
    assert judged(text, returncode=-11).problems == [
        "sta ended on signal 11", f"the output stops before its end, in section 'liberty lib/stilt_{CORNER}.lib'"]


def test_unannotated_net_fails():
    text = replaced("annotation", "Found 3 unannotated drivers.\n u_first/Q_N\n u_second/Q_N\n u_buf/X\n"
                                  "Found 0 partially unannotated drivers.\n")
    assert failed(text, "u_buf/X: net without parasitics") == ["u_buf/X: net without parasitics"]


GARBLED = {
    "truncated json": (lambda text: replaced("setup", section(text, "setup").group(1)[:200]),
                       "setup: report not parsed"),
    "slack not a number": (lambda text: text.replace('"slack": 7.221e-09', '"slack": "7.221e-09"', 1),
                           "setup: report not parsed (slack '7.221e-09' is not a finite number)"),
    "no slack": (lambda text: text.replace('  "slack": 8.882e-09\n', '  "margin": 0\n', 1),
                 "setup: report not parsed (missing 'slack')"),
    "wrong path type": (lambda text: replaced("hold", section(text, "hold").group(1).replace('"min"', '"max"')),
                        "hold: report not parsed (path type 'max' in a min report)"),
    "worst line": (lambda text: text.replace("worst slack max 7.2213", "worst slack 7.2213"),
                   "worst max: report not parsed"),
    "instances line": (lambda text: text.replace("count 5\n", "count 5\nu_shift lsup_xc_x1\n"),
                       "instances: line not parsed"),
    "annotation count": (lambda text: text.replace("Found 2 unannotated", "Found 3 unannotated"),
                         "annotation: 3 unannotated drivers counted but 2 listed"),
    "annotation line": (lambda text: text.replace("Found 0 partially unannotated drivers.", "Found none."),
                        "annotation: line not parsed"),
    "unknown section": (lambda text: text.replace("%% checks", "%% check"), "section 'check' not parsed"),
    "missing section": (lambda text: replaced("hold", "", text).replace("%% hold\n", ""),
                        "0 hold sections instead of one"),
    "missing through": (lambda text: text[:text.index("%% through u_shift lsup_xc_x1 min")] + "%% end\n",
                        "u_shift (lsup_xc_x1): no hold report through it"),
    "through elsewhere": (lambda text: text.replace("%% through u_shift lsup_xc_x1 min",
                                                    "%% through u_inv sg13g2_inv_1 min"),
                          "u_inv min: path from u_second/Q to q_h does not pass it"),
    "no end": (lambda text: text.replace("%% end\n", ""), "the output stops before its end"),
    "line before": (lambda text: "OpenSTA 3.1.0\n" + text, "line before the first section: OpenSTA 3.1.0"),
    "liberty error": (lambda text: replaced("liberty sg13g2_stdcell_typ_1p20V_25C.lib",
                                            "Error: sg13g2_stdcell_typ_1p20V_25C.lib line 3, syntax error\n"),
                      "liberty sg13g2_stdcell_typ_1p20V_25C.lib: Error: "),
    "wrong corner": (lambda text: text.replace("%% corner typ_1p2V_3p3V_25C", "%% corner slow_1p08V_3p0V_125C"),
                     "corner 'slow_1p08V_3p0V_125C' reported for 'typ_1p2V_3p3V_25C'"),
    "sdc warning": (lambda text: replaced("sdc tiny.sdc", "Warning 138: tiny.sdc line 3, clock 'nope' not found.\n"),
                    "sdc: Warning 138"),
    "empty": (lambda text: "", "the output stops before its end"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_output_fails(case):
    change, fragment = GARBLED[case]
    failed(change(OUTPUT), fragment)


def test_sta_exit_status_fails():
    failed(OUTPUT, "sta exited with status 1", returncode=1)


def test_top_module(tmp_path):
    assert top_module(CASES / "tiny.v") == "tiny"
    two = tmp_path / "two.v"
    two.write_text("module a (x);\nendmodule\nmodule b (y);\nendmodule\n")
    with pytest.raises(TimingError, match="2 modules, name the top one with --top"):
        top_module(two)


def test_spef_digest_leaves_out_its_date(tmp_path):
    first, second = tmp_path / "first.spef", tmp_path / "second.spef"
    first.write_text('*SPEF "ieee 1481-1999"\n*DATE "09:34:27 Sunday December 20, 2026"\n*D_NET a 1.0\n')
    second.write_text('*SPEF "ieee 1481-1999"\n*DATE "10:01:15 Sunday December 20, 2026"\n*D_NET a 1.0\n')
    assert sha256(first) == sha256(second)
    second.write_text('*SPEF "ieee 1481-1999"\n*DATE "10:01:15 Sunday December 20, 2026"\n*D_NET a 1.1\n')
    assert sha256(first) != sha256(second)
