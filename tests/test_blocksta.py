import json
import os
import re
import shutil
from pathlib import Path

import pytest

from stilt.block.sta import TimingError, main, parse_output, sha256, top_module, write_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocksta"
OUTPUT = (CASES / "sta.out").read_text()
CORNER = "typ_1p2V_3p3V_25C"
KIT_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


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
        arguments += [f"--{name.replace('_', '-')}", str(value)]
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


def judged(text, returncode=0):
    return parse_output(CORNER, text, returncode)


def failed(text, fragment, returncode=0):
    problems = judged(text, returncode).problems
    assert any(fragment in problem for problem in problems), problems
    return problems


# a real OpenSTA run

def test_tiny_block_passes(tmp_path, capsys):
    status, report, error = run(tmp_path, capsys)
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
    assert timing.problems == []
    assert timing.warnings["lib/stilt_typ_1p2V_3p3V_25C.lib"] == [warning]
    report = tmp_path / "timing.rst"
    write_report(report, "python3 -m stilt.block.sta", "tiny", [("tiny.v", "0" * 64)], "3.1.0", "run", [timing], [])
    assert f"\n   {warning}\n" in report.read_text()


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
