import os
import shutil
import subprocess
from pathlib import Path

import pytest

from stilt.block.judge import (BlockError, Folders, check_pdn, check_routing, check_stacks, check_supply, collect,
                         flow_errors, main, read_report, route_counts, stage_times, summary, write_report)
from stilt.block.place import Fixed, PlaceError, read_plan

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


# rail stacks over the fixed instances

def stacks(name, plan="stacks_plan.tcl"):
    return check_stacks(read_report(CASES / name), read_plan(CASES / plan))


def one_cut(report, net, box, layer="Via1"):
    report.cuts = [cut for cut in report.cuts if cut[0] != net] + [(net, layer, box)]
    return report


def test_instances_with_their_stacks_pass():
    problems, lines = stacks("stacks_clean.rpt")
    assert problems == []
    assert lines == [
        "reset_clamp (iso_and_x1) under the VDD stripe: 5 VDD Via1 on its middle rail at y = 60.480 um, "
        "x 76.405 to 78.235 um",
        "enable_clamp (iso_and_x1) under the VSS stripe: 5 VSS Via1 on its bottom rail at y = 64.260 um, "
        "x 38.605 to 40.435 um",
        "enable_clamp (iso_and_x1) under the VSS stripe: 5 VSS Via1 on its top rail at y = 71.820 um, "
        "x 38.605 to 40.435 um"]


def test_instance_without_its_stack_fails():
    assert stacks("stacks_no_top.rpt")[0] == [
        "enable_clamp (iso_and_x1) under the VSS stripe: no VSS Via1 on its top rail at y = 71.820 um"]


def test_stack_on_the_other_nets_rail_does_not_count():
    assert stacks("stacks_other_net.rpt")[0] == [
        "reset_clamp (iso_and_x1) under the VDD stripe: no VDD Via1 on its middle rail at y = 60.480 um"]


def test_cut_of_the_other_net_on_the_rail_does_not_count():
    report = read_report(CASES / "stacks_clean.rpt")
    report.cuts = [("VSS" if net == "VDD" else net, layer, box) for net, layer, box in report.cuts]
    assert check_stacks(report, read_plan(CASES / "stacks_plan.tcl"))[0] == [
        "reset_clamp (iso_and_x1) under the VDD stripe: no VDD Via1 on its middle rail at y = 60.480 um"]


def test_missing_fixed_instance_fails():
    assert stacks("stacks_no_instance.rpt")[0] == ["enable_clamp (iso_and_x1): not in the final database"]


# reset_clamp spans x 76.320 to 78.240 um, its VDD rail lies at y = 60.480 um
@pytest.mark.parametrize("box, passes", [
    ((76.130, 60.385, 76.320, 60.575), False),
    ((76.135, 60.385, 76.325, 60.575), True),
    ((78.240, 60.385, 78.430, 60.575), False),
    ((78.235, 60.385, 78.425, 60.575), True),
    ((77.225, 60.480, 77.415, 60.670), False),
    ((77.225, 60.475, 77.415, 60.665), True),
    ((77.225, 60.290, 77.415, 60.480), False),
    ((77.225, 60.295, 77.415, 60.485), True),
])
def test_cut_just_on_and_just_off_the_instances_rail(box, passes):
    report = one_cut(read_report(CASES / "stacks_clean.rpt"), "VDD", box)
    problems = check_stacks(report, read_plan(CASES / "stacks_plan.tcl"))[0]
    assert problems == ([] if passes else [
        "reset_clamp (iso_and_x1) under the VDD stripe: no VDD Via1 on its middle rail at y = 60.480 um"])


def test_cut_of_another_layer_does_not_count():
    report = one_cut(read_report(CASES / "stacks_clean.rpt"), "VDD", (77.225, 60.385, 77.415, 60.575), "Via2")
    assert len(check_stacks(report, read_plan(CASES / "stacks_plan.tcl"))[0]) == 1


@pytest.mark.parametrize("change, message", [
    ({"status": "PLACED"}, "reset_clamp (iso_and_x1): PLACED R0 at (76.320, 56.700), not FIRM R0 at (76.320, 56.700)"),
    ({"x": 76.8}, "reset_clamp (iso_and_x1): FIRM R0 at (76.800, 56.700), not FIRM R0 at (76.320, 56.700)"),
    ({"orientation": "MY"}, "reset_clamp (iso_and_x1): FIRM MY at (76.320, 56.700), not FIRM R0 at (76.320, 56.700)"),
    ({"master": "lsdn_x1"}, "reset_clamp (iso_and_x1): is a lsdn_x1 in the final database"),
])
def test_moved_or_swapped_instance_fails(change, message):
    report = read_report(CASES / "stacks_clean.rpt")
    fields = ("name", "master", "type", "orientation", "x", "y", "status")
    report.instances = [tuple(change.get(key, value) for key, value in zip(fields, instance))
                        if instance[0] == "reset_clamp" else instance for instance in report.instances]
    assert check_stacks(report, read_plan(CASES / "stacks_plan.tcl"))[0] == [message]


def test_master_without_size_fails():
    report = read_report(CASES / "stacks_clean.rpt")
    del report.masters["iso_and_x1"]
    assert check_stacks(report, read_plan(CASES / "stacks_plan.tcl"))[0] == [
        "reset_clamp (iso_and_x1): no size of iso_and_x1 in the block report",
        "enable_clamp (iso_and_x1): no size of iso_and_x1 in the block report"]


def test_garbled_or_missing_plan_fails(tmp_path):
    with pytest.raises(PlaceError, match="stacks_plan_garbled.tcl:2: unreadable line"):
        read_plan(CASES / "stacks_plan_garbled.tcl")
    with pytest.raises(PlaceError, match="fixed_cells.tcl: No such file"):
        read_plan(tmp_path / "fixed_cells.tcl")


@pytest.mark.parametrize("line", ["cut VDD Via1 77.225 60.385 77.415", "inst reset_clamp iso_and_x1 CORE R0 1 2",
                                  "master iso_and_x1 1.920", "cut VDD Via1 77.225 60.385 77.415 wide"])
def test_garbled_cut_instance_or_master_line_fails(tmp_path, line):
    path = tmp_path / "block.rpt"
    path.write_text((CASES / "stacks_clean.rpt").read_text() + line + "\n")
    with pytest.raises(BlockError, match="unreadable line"):
        read_report(path)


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


def database(tmp_path, routes, design=DEF):
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF}: missing"
    (tmp_path / "demo.def").write_text(design.format(routes=routes))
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


STACKS = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stack_demo ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 12480 15120 ) ;
ROW row_0 CoreSiteDH 0 0 N DO 26 BY 1 STEP 480 0 ;
ROW row_1 CoreSiteDH 0 7560 FS DO 26 BY 1 STEP 480 0 ;
VIAS 1 ;
- rail_via1 + RECT Metal1 ( -965 -220 ) ( 965 220 ) + RECT Via1 ( -915 -95 ) ( -725 95 )
  + RECT Via1 ( -95 -95 ) ( 95 95 ) + RECT Via1 ( 725 -95 ) ( 915 95 ) + RECT Metal2 ( -920 -145 ) ( 920 145 ) ;
END VIAS
COMPONENTS 2 ;
- under_vdd lsup_xc_x1 + FIXED ( 960 0 ) N ;
- under_vss lsup_xc_x1 + FIXED ( 1440 7560 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
- VDD ( under_vdd VDD ) ( under_vss VDD ) + USE POWER
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 12480 3780 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 11340 ) ( 12480 11340 )
    NEW Metal1 0 + SHAPE STRIPE ( 6000 3780 ) rail_via1 ;
- VSS ( under_vdd VSS ) ( under_vss VSS ) + USE GROUND
  + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 12480 0 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 12480 7560 )
    NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 15120 ) ( 12480 15120 )
{routes} ;
END SPECIALNETS
END DESIGN
"""

PLAN = [Fixed("under_vdd", "lsup_xc_x1", "VDD", "R0", 0.96, 0.0),
        Fixed("under_vss", "lsup_xc_x1", "VSS", "MX", 1.44, 7.56)]


def test_database_with_stacks_on_every_rail_passes(tmp_path):
    routes = "    NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) rail_via1\n" \
             "    NEW Metal1 0 + SHAPE STRIPE ( 6000 15120 ) rail_via1"
    report = database(tmp_path, routes, STACKS)
    assert report.masters["lsup_xc_x1"] == (9.6, 7.56)
    assert ("under_vss", "lsup_xc_x1", "CORE", "MX", 1.44, 7.56, "FIRM") in report.instances
    assert ("VDD", "Via1", (5.085, 3.685, 5.275, 3.875)) in report.cuts
    problems, lines = check_stacks(report, PLAN)
    assert problems == []
    assert len(lines) == 3


def test_database_without_the_top_stack_fails(tmp_path):
    report = database(tmp_path, "    NEW Metal1 0 + SHAPE STRIPE ( 6000 7560 ) rail_via1", STACKS)
    assert check_stacks(report, PLAN)[0] == [
        "under_vss (lsup_xc_x1) under the VSS stripe: no VSS Via1 on its top rail at y = 15.120 um"]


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
    assert main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"), "--flow-status", "2",
                 "--fixed", str(CASES / "stacks_plan.tcl")]) == 1
    printed = capsys.readouterr().out
    assert "ORFS stopped with status 2" in printed
    assert "[ERROR GRT-0118]" in printed
    assert "[ERROR DRT-0073]" in printed
    assert printed.rstrip().endswith("problems")
    assert flow_errors(folders.logs) == [f"{folders.logs / '5_1_grt.log'}:1: [ERROR GRT-0118] Routing congestion "
                                         "too high."]


def test_run_without_its_plan_fails(tmp_path, capsys):
    make_run(tmp_path)
    plan = tmp_path / "fixed_cells.tcl"
    assert main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"), "--fixed", str(plan)]) == 1
    assert f"block: {plan}: No such file or directory" in capsys.readouterr().out.splitlines()
