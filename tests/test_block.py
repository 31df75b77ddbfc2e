import os
import shutil
import subprocess
from pathlib import Path

import pytest

from stilt.block import (BlockError, Folders, check_pdn, check_routing, check_supply, collect, flow_errors,
                         main, read_report, route_counts, stage_times, summary, write_report)

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


# detailed routing

def test_clean_route_lists_every_iteration():
    routing = check_routing(CASES / "route_clean.txt", CASES / "drc_clean.rpt")
    assert routing.problems == []
    assert routing.iterations == [(0, 9), (1, 1), (2, 1), (3, 0)]
    assert routing.final == 0


def test_one_violation_left_fails():
    routing = check_routing(CASES / "route_one.txt", CASES / "drc_one.rpt")
    assert routing.final == 1
    assert any("1 routing violations left" in problem for problem in routing.problems)
    assert any("drc_one.rpt: 1 routing violations listed" in problem for problem in routing.problems)


def test_report_with_a_violation_fails_a_clean_log():
    routing = check_routing(CASES / "route_clean.txt", CASES / "drc_one.rpt")
    assert [problem.split(": ", 1)[1] for problem in routing.problems] == ["1 routing violations listed"]


def test_garbled_count_fails():
    routing = check_routing(CASES / "route_garbled.txt", CASES / "drc_clean.rpt")
    assert len(routing.problems) == 1
    assert "route_garbled.txt:28: unreadable violation count" in routing.problems[0]
    with pytest.raises(BlockError, match="unreadable violation count"):
        route_counts((CASES / "route_garbled.txt").read_text(), "route")


def test_stopped_route_names_the_error():
    routing = check_routing(CASES / "route_stopped.txt", CASES / "drc_clean.rpt")
    assert routing.iterations == []
    assert any("[ERROR DRT-0073] No access point for enable_clamp/A" in problem for problem in routing.problems)


def test_missing_route_log_and_report_fail(tmp_path):
    routing = check_routing(tmp_path / "5_2_route.log", CASES / "drc_clean.rpt")
    assert routing.problems == [f"{tmp_path / '5_2_route.log'}: the detailed routing log is missing"]

    routing = check_routing(CASES / "route_clean.txt", tmp_path / "5_route_drc.rpt")
    assert routing.problems == [f"{tmp_path / '5_route_drc.rpt'}: the detailed routing report is missing"]


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    assert check_routing(log, CASES / "drc_clean.rpt").problems == [f"{log}: no violation count"]


# power grid log

def test_clean_pdn_log_passes():
    assert check_pdn(CASES / "pdn_clean.txt") == []


@pytest.mark.parametrize("message", ["PDN-0200", "PDN-0213"])
def test_pdn_message_fails(message):
    problems = check_pdn(CASES / f"pdn_{message[4:]}.txt")
    assert len(problems) == 1
    assert message in problems[0]


def test_missing_pdn_log_fails(tmp_path):
    assert check_pdn(tmp_path / "pdn.log") == [f"{tmp_path / 'pdn.log'}: the power grid log is missing"]


# VDDH straps and stripes

def test_every_strap_covered_passes():
    report = read_report(CASES / "block_clean.rpt")
    assert check_supply(report) == []
    assert report.die == (0.0, 0.0, 152.64, 151.2)
    assert len(report.pins) == 4


def test_no_metal3_on_vddh_fails():
    assert check_supply(read_report(CASES / "block_no_metal3.rpt")) == [
        "VDDH has no Metal3 shape in the final database"]


def test_stripe_off_its_strap_fails():
    problems = check_supply(read_report(CASES / "block_strap_off.rpt"))
    assert len(problems) == 1
    assert problems[0].startswith("out3 (lsup_ccm_x1): VDDH strap at y = 61.320 um")


def test_garbled_block_report_fails():
    with pytest.raises(BlockError, match="block_garbled.rpt:31: unreadable line"):
        read_report(CASES / "block_garbled.rpt")


def test_missing_block_report_fails(tmp_path):
    with pytest.raises(BlockError, match="the block report is missing"):
        read_report(tmp_path / "block.rpt")


def test_summary_counts_cells():
    lines = summary(read_report(CASES / "block_clean.rpt"))
    assert lines[0] == "die 152.64 x 151.20 um, core 100.80 x 98.28 um at (25.92, 26.46)"
    assert lines[1] == "instances 10: 6 STILT, 2 kit logic, 2 kit fill and decap"


# a small database through the report script

DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN strap_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12480 15120 ) ;
ROW row_0 CoreSiteDH 0 0 N DO 26 BY 1 STEP 480 0 ;
ROW row_1 CoreSiteDH 0 7560 FS DO 26 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
- even lsup_xc_x1 + PLACED ( 960 0 ) N ;
- odd lsup_xc_x1 + PLACED ( 1440 7560 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
- VDDH ( even VDDH ) ( odd VDDH ) + USE POWER
{routes} ;
END SPECIALNETS
END DESIGN
"""

STRIPES = "  + ROUTED Metal3 440 + SHAPE STRIPE ( 0 4620 ) ( 12480 4620 )\n" \
          "    NEW Metal3 440 + SHAPE STRIPE ( 0 {odd} ) ( 12480 {odd} )"


def database(tmp_path, routes):
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF}: missing"
    (tmp_path / "demo.def").write_text(DEF.format(routes=routes))
    script = tmp_path / "demo.tcl"
    script.write_text(f"read_lef {TECH_LEF}\nread_lef {REPO / 'lef' / 'stilt_site.lef'}\n"
                      f"read_lef {REPO / 'lef' / 'lsup_xc_x1.lef'}\nread_def {tmp_path / 'demo.def'}\n"
                      f"write_db {tmp_path / 'demo.odb'}\n")
    subprocess.run([openroad, "-no_init", "-exit", str(script)], check=True, capture_output=True, timeout=120)
    write_report(tmp_path / "demo.odb", tmp_path / "demo.rpt")
    return read_report(tmp_path / "demo.rpt")


def test_database_with_straps_on_stripes_passes(tmp_path):
    report = database(tmp_path, STRIPES.format(odd=10500))
    straps = sorted((pin[0], pin[5]) for pin in report.pins)
    assert straps == [("even", (0.96, 4.4, 10.56, 4.84)), ("odd", (1.44, 10.28, 11.04, 10.72))]
    assert check_supply(report) == []


def test_database_with_a_stripe_one_track_off_fails(tmp_path):
    problems = check_supply(database(tmp_path, STRIPES.format(odd=10920)))
    assert len(problems) == 1
    assert problems[0].startswith("odd (lsup_xc_x1): VDDH strap at y = 10.500 um")


def test_database_without_vddh_metal3_fails(tmp_path):
    routes = "  + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 6000 0 ) ( 6000 15120 )"
    assert check_supply(database(tmp_path, routes)) == ["VDDH has no Metal3 shape in the final database"]


# the run as a whole

def make_run(tmp_path, route="route_clean.txt", report="drc_clean.rpt", pdn="pdn_clean.txt"):
    folders = Folders.of(tmp_path / "work")
    for folder in (folders.logs, folders.reports, folders.results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / route, folders.logs / "5_2_route.log")
    shutil.copy(CASES / report, folders.reports / "5_route_drc.rpt")
    shutil.copy(CASES / pdn, folders.logs / "2_4_floorplan_pdn.log")
    (folders.logs / "4_1_cts.log").write_text(
        "Elapsed time: 0:03.97[h:]min:sec. CPU time: user 3.79 sys 0.19 (100%). Peak memory: 131236KB.\n")
    return folders


def test_stage_times_read_every_log(tmp_path):
    folders = make_run(tmp_path)
    times = dict(stage_times(folders.logs))
    assert times["4_1_cts"] == pytest.approx(3.97)
    assert times["5_2_route"] is None


def test_collect_copies_results_and_parasitics(tmp_path):
    folders = make_run(tmp_path)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc", "6_final.spef"):
        (folders.results / name).write_text(name)
    out = tmp_path / "block"
    problems, parasitics = collect(folders, out, tmp_path / "work")
    assert problems == []
    assert parasitics == folders.results / "6_final.spef"
    assert sorted(path.name for path in out.iterdir()) == [
        "6_final.gds", "6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"]


def test_collect_reports_missing_results_and_drops_stale_copies(tmp_path):
    folders = make_run(tmp_path)
    out = tmp_path / "block"
    out.mkdir()
    (out / "6_final.odb").write_text("stale")
    problems, parasitics = collect(folders, out, tmp_path / "work")
    assert len(problems) == 4
    assert parasitics is None
    assert not (out / "6_final.odb").exists()


def test_stopped_flow_fails_with_its_errors(tmp_path, capsys):
    folders = make_run(tmp_path, route="route_stopped.txt")
    (folders.logs / "5_1_grt.log").write_text("[ERROR GRT-0118] Routing congestion too high.\n")
    assert main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"), "--flow-status", "2"]) == 1
    printed = capsys.readouterr().out
    assert "ORFS stopped with status 2" in printed
    assert "[ERROR GRT-0118]" in printed
    assert "[ERROR DRT-0073]" in printed
    assert printed.rstrip().endswith("problems")
    assert flow_errors(folders.logs) == [f"{folders.logs / '5_1_grt.log'}:1: [ERROR GRT-0118] Routing congestion "
                                         "too high."]
