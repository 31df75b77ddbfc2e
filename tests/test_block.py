import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.block.judge import (BlockError, Folders, antenna_counts, check_cells, check_database, check_gds,
                               check_pdn, check_routing, check_stacks, check_supply, collect, flow_errors, main,
                               read_report, route_counts, stage_times, summary, write_report)
from stilt.block.place import Fixed, PlaceError, read_plan
from stilt.layers import LAYERS

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "block"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
KIT_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"
CELLS = ["iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1"]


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


def test_final_count_is_the_last_not_the_least():
    routing = check_routing(CASES / "route_zero_then_one.txt", CASES / "drc_clean.rpt")
    assert routing.iterations == [(0, 9), (1, 1), (2, 0), (3, 1)]
    assert routing.final == 1
    assert [problem.split(": ", 1)[1] for problem in routing.problems] == [
        "1 routing violations left after detailed routing"]


def route_problems(tmp_path, text):
    log = tmp_path / "5_2_route.log"
    log.write_text(text)
    return [problem.split(": ", 1)[1] for problem in check_routing(log, CASES / "drc_clean.rpt").problems]


INCOMPLETE = "detailed routing did not complete, no '[INFO DRT-0198] Complete detail routing.' after its last " \
             "iteration"


def test_log_cut_after_a_clean_count_fails():
    routing = check_routing(CASES / "route_cut.txt", CASES / "drc_clean.rpt")
    assert routing.final == 0
    assert [problem.split(": ", 1)[1] for problem in routing.problems] == [
        INCOMPLETE, "no ANT-0001 antenna count", "no ANT-0002 antenna count"]


def test_log_cut_inside_an_iteration_fails(tmp_path):
    text = (CASES / "route_clean.txt").read_text()
    cut = text[:text.index("[INFO DRT-0195] Start 3rd")] + "[INFO DRT-0195] Start 3rd guides tiles iteration.\n"
    assert route_problems(tmp_path, cut) == ["1 routing violations left after detailed routing", INCOMPLETE,
                                              "no ANT-0001 antenna count", "no ANT-0002 antenna count"]


def test_iteration_after_the_completion_fails(tmp_path):
    text = (CASES / "route_clean.txt").read_text()
    again = "[INFO DRT-0195] Start 4th optimization iteration.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert route_problems(tmp_path, text + again) == [INCOMPLETE]


def test_completion_without_a_count_before_it_fails(tmp_path):
    text = (CASES / "route_cut.txt").read_text()
    assert route_problems(tmp_path, "[INFO DRT-0198] Complete detail routing.\n" + text)[0] == INCOMPLETE


# antenna counts of the last check

def test_antenna_violations_of_the_last_check_fail():
    routing = check_routing(CASES / "route_antenna.txt", CASES / "drc_clean.rpt")
    assert routing.antennas == {"ANT-0001": 3, "ANT-0002": 3}
    assert [problem.split(": ", 1)[1] for problem in routing.problems] == [
        "ANT-0001 found 3 antenna violations in the last check",
        "ANT-0002 found 3 antenna violations in the last check"]


@pytest.mark.parametrize("message, noun", [("ANT-0001", "pin"), ("ANT-0002", "net")])
def test_one_antenna_violation_fails(tmp_path, message, noun):
    text = (CASES / "route_clean.txt").read_text() + f"[INFO {message}] Found 1 {noun} violations.\n"
    assert route_problems(tmp_path, text) == [f"{message} found 1 antenna violations in the last check"]


@pytest.mark.parametrize("message, noun", [("ANT-0001", "pin"), ("ANT-0002", "net")])
def test_violations_of_an_earlier_antenna_check_are_replaced(tmp_path, message, noun):
    clean = (CASES / "route_clean.txt").read_text()
    earlier = clean.replace(f"[INFO {message}] Found 0", f"[INFO {message}] Found 3")
    assert route_problems(tmp_path, earlier + f"[INFO {message}] Found 0 {noun} violations.\n") == []


@pytest.mark.parametrize("message", ["ANT-0001", "ANT-0002"])
def test_missing_antenna_count_fails(tmp_path, message):
    text = "".join(line for line in (CASES / "route_clean.txt").read_text().splitlines(keepends=True)
                   if message not in line)
    assert route_problems(tmp_path, text) == [f"no {message} antenna count"]


@pytest.mark.parametrize("line", ["[INFO ANT-0001] Found l pin violations.", "[WARNING ANT-0002] Found 0 net violations.",
                                  "[INFO ANT-0002] Found 0 net violations"])
def test_garbled_antenna_count_fails(tmp_path, line):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "route_clean.txt").read_text() + line + "\n")
    assert check_routing(log, CASES / "drc_clean.rpt").problems == [f"{log}:60: unreadable antenna count: {line}"]
    text = log.read_text()
    with pytest.raises(BlockError, match="unreadable antenna count"):
        antenna_counts(text, "route")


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


def with_stripe(report, old, new):
    report.shapes = [(net, layer, new if (net, layer, box) == ("VDDH", "Metal3", old) else box)
                     for net, layer, box in report.shapes]
    return report


# out3's strap runs from x = 95.04 to 106.56 um at y = 61.32 um
STRIPE = (2.42, 61.1, 150.22, 61.54)


@pytest.mark.parametrize("stripe, passes", [
    ((2.42, 61.1, 100.0, 61.54), False),
    ((100.0, 61.1, 150.22, 61.54), False),
    ((95.04, 61.1, 106.56, 61.54), True),
    ((95.045, 61.1, 106.56, 61.54), False),
    ((95.04, 61.1, 106.555, 61.54), False),
    ((2.42, 61.105, 150.22, 61.54), False),
])
def test_stripe_shorter_than_its_strap_fails(stripe, passes):
    problems = check_supply(with_stripe(read_report(CASES / "block_clean.rpt"), STRIPE, stripe))
    assert problems == ([] if passes else [
        "out3 (lsup_ccm_x1): VDDH strap at y = 61.320 um, from x = 95.040 to 106.560 um, has no Metal3 stripe "
        "on its centre line"])


def test_vddh_pin_joined_to_another_net_fails():
    report = read_report(CASES / "block_clean.rpt")
    report.pins = [pin[:3] + ("VDD",) + pin[4:] if pin[0] == "out3" else pin for pin in report.pins]
    assert check_supply(report) == ["out3 (lsup_ccm_x1): pin VDDH is on net VDD, not VDDH"]


def test_garbled_block_report_fails():
    with pytest.raises(BlockError, match="block_garbled.rpt:31: unreadable line"):
        read_report(CASES / "block_garbled.rpt")


def test_missing_block_report_fails(tmp_path):
    with pytest.raises(BlockError, match="the block report is missing"):
        read_report(tmp_path / "block.rpt")


def test_summary_counts_cells():
    lines = summary(read_report(CASES / "block_clean.rpt"), CELLS)
    assert lines[0] == "die 152.64 x 151.20 um, core 100.80 x 98.28 um at (25.92, 26.46)"
    assert lines[1] == "instances 10: 6 STILT, 2 kit logic, 2 kit fill and decap"


# drawn cells in the block

def test_every_drawn_cell_placed_passes():
    assert check_cells(read_report(CASES / "run_clean.rpt"), CELLS) == []


def test_drawn_cell_without_an_instance_fails():
    report = read_report(CASES / "run_clean.rpt")
    report.instances = [instance for instance in report.instances if instance[1] != "lsdn_x1"]
    assert check_cells(report, CELLS) == ["lsdn_x1: no instance in the final database"]
    report.instances = [instance for instance in report.instances if instance[1] not in CELLS]
    assert check_cells(report, CELLS) == [f"{cell}: no instance in the final database" for cell in CELLS]


# the routed database

def test_routed_database_passes():
    report = read_report(CASES / "run_clean.rpt")
    assert report.signals[0] == ("_00_", 2, 8)
    assert check_database(report) == []


def test_signal_net_without_wire_fails():
    report = read_report(CASES / "run_clean.rpt")
    report.signals = [(name, terminals, 0 if name == "clk" else entries) for name, terminals, entries in report.signals]
    assert check_database(report) == ["1 of 4 signal nets have no wire in the final database: clk"]
    report.signals = [(name, terminals, 0) for name, terminals, _ in report.signals] * 2
    assert check_database(report) == [
        "8 of 8 signal nets have no wire in the final database: _00_, clk, iso_en, clknet_0_clk, _00_, ..."]


def test_net_of_one_terminal_needs_no_wire():
    report = read_report(CASES / "run_clean.rpt")
    report.signals.append(("count_h[0]", 1, 0))
    assert check_database(report) == []
    report.signals = [("count_h[0]", 1, 0)]
    assert check_database(report) == ["no signal net of two or more terminals in the final database"]


def test_database_without_signal_nets_fails():
    report = read_report(CASES / "run_clean.rpt")
    report.signals = []
    assert check_database(report) == ["no signal net of two or more terminals in the final database"]


@pytest.mark.parametrize("kind, status", [("CORE", "PLACED"), ("CORE_SPACER", "UNPLACED"), ("CORE_SPACER", "NONE")])
def test_database_without_placed_fill_fails(kind, status):
    report = read_report(CASES / "run_clean.rpt")
    report.instances = [instance[:2] + (kind,) + instance[3:6] + (status,) if instance[2] == "CORE_SPACER" else instance
                        for instance in report.instances]
    assert check_database(report) == ["no placed fill instance (CORE_SPACER) in the final database"]


def test_database_of_another_design_fails():
    report = read_report(CASES / "run_clean.rpt")
    report.design = "counter"
    assert check_database(report) == ["the final database holds counter, not stilt_block"]


# the GDS

def write_gds(path, report, top="stilt_block", layer="Metal3", stripes=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    index = layout.layer(*LAYERS[layer])
    if stripes is None:
        stripes = [box for net, on, box in report.shapes if net == "VDDH" and on == "Metal3"]
    for box in stripes:
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def test_gds_with_stripes_over_every_strap_passes(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    assert check_gds(write_gds(tmp_path / "6_final.gds", report), report) == []


@pytest.mark.parametrize("data", [b"", b"not a stream file\n"])
def test_empty_or_garbled_gds_fails(tmp_path, data):
    path = tmp_path / "6_final.gds"
    path.write_bytes(data)
    problems = check_gds(path, read_report(CASES / "run_clean.rpt"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{path}: unreadable GDS: ")


def test_missing_gds_fails(tmp_path):
    problems = check_gds(tmp_path / "6_final.gds", read_report(CASES / "run_clean.rpt"))
    assert len(problems) == 1
    assert problems[0].startswith(f"{tmp_path / '6_final.gds'}: unreadable GDS: Unable to open file")


def test_gds_of_another_top_cell_fails(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report, top="counter")
    assert check_gds(path, report) == [f"{path}: top cell counter, not stilt_block"]


def test_gds_with_two_top_cells_fails(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare")
    layout.write(str(path))
    assert check_gds(path, report) == [f"{path}: top cell spare, stilt_block, not stilt_block"]


def uncovered(path, instance, master, strap):
    return (f"{path}: {instance} ({master}): VDDH strap from x = {strap[0]:.3f} to {strap[2]:.3f} um at "
            f"y = {(strap[1] + strap[3]) / 2:.3f} um is not covered by Metal3 of stilt_block")


def test_gds_without_metal3_fails(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report, stripes=[])
    assert check_gds(path, report) == [uncovered(path, "out0", "lsup_xc_x1", (70.08, 66.98, 79.68, 67.42)),
                                       uncovered(path, "out2", "lsup_ccm_x1", (75.84, 82.1, 87.36, 82.54))]


def test_gds_stripes_on_the_metal3_pin_layer_do_not_count(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report, layer="Metal3.pin")
    assert len(check_gds(path, report)) == 2


@pytest.mark.parametrize("stripe, passes", [
    ((2.42, 66.98, 75.0, 67.42), False),
    ((75.0, 66.98, 150.22, 67.42), False),
    ((70.08, 66.98, 79.68, 67.42), True),
    ((70.085, 66.98, 79.68, 67.42), False),
    ((70.08, 66.985, 79.68, 67.42), False),
])
def test_gds_stripe_shorter_than_its_strap_fails(tmp_path, stripe, passes):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report, stripes=[stripe, (2.42, 82.1, 150.22, 82.54)])
    assert check_gds(path, report) == ([] if passes else [
        uncovered(path, "out0", "lsup_xc_x1", (70.08, 66.98, 79.68, 67.42))])


def test_gds_stripe_in_two_abutting_pieces_covers(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    stripes = [(2.42, 66.98, 75.0, 67.42), (75.0, 66.98, 150.22, 67.42), (2.42, 82.1, 150.22, 82.54)]
    assert check_gds(write_gds(tmp_path / "6_final.gds", report, stripes=stripes), report) == []


def test_metal3_of_a_cell_under_the_strap_does_not_count(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stilt_block")
    strap = layout.create_cell("lsup_xc_x1")
    strap.shapes(layout.layer(*LAYERS["Metal3"])).insert(db.DBox(0, 2.72, 9.6, 3.16))
    top.insert(db.DCellInstArray(strap.cell_index(), db.DTrans(70.08, 64.26)))
    path = tmp_path / "6_final.gds"
    layout.write(str(path))
    assert check_gds(path, report)[0] == uncovered(path, "out0", "lsup_xc_x1", (70.08, 66.98, 79.68, 67.42))


def test_gds_check_without_straps_fails(tmp_path):
    report = read_report(CASES / "run_clean.rpt")
    path = write_gds(tmp_path / "6_final.gds", report)
    report.pins = []
    assert check_gds(path, report) == [f"{path}: no VDDH strap on Metal3 in the block report to look for"]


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

def head(design):
    return (f"VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN {design} ;\n"
            "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 12480 15120 ) ;\n"
            "ROW row_0 CoreSiteDH 0 0 N DO 26 BY 1 STEP 480 0 ;\n"
            "ROW row_1 CoreSiteDH 0 7560 FS DO 26 BY 1 STEP 480 0 ;\n")


DEF = head("strap_demo") + """\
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


def database(tmp_path, routes, design=DEF, *lefs):
    openroad = shutil.which("openroad")
    assert openroad is not None, "openroad is not on PATH"
    for lef in (TECH_LEF,) + lefs:
        assert lef.is_file(), f"{lef}: missing"
    (tmp_path / "demo.def").write_text(design.format(routes=routes))
    script = tmp_path / "demo.tcl"
    script.write_text(f"read_lef {TECH_LEF}\n" + "".join(f"read_lef {lef}\n" for lef in lefs)
                      + f"read_lef {REPO / 'lef' / 'stilt_site.lef'}\n"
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


ROUTED = head("strap_demo") + """\
COMPONENTS 3 ;
- even lsup_xc_x1 + PLACED ( 960 0 ) N ;
- odd lsup_xc_x1 + PLACED ( 1440 7560 ) FS ;
- spacer sg13g2_fill_1 + PLACED ( 11520 0 ) N ;
END COMPONENTS
PINS 1 ;
- lonely + NET lonely + DIRECTION INPUT + USE SIGNAL ;
END PINS
SPECIALNETS 1 ;
- VDDH ( even VDDH ) ( odd VDDH ) + USE POWER
{routes} ;
END SPECIALNETS
NETS 3 ;
- routed ( even X ) ( odd A ) + USE SIGNAL
  + ROUTED Metal2 ( 5000 2000 ) ( 5000 9000 ) ;
- open ( odd X ) ( even A ) + USE SIGNAL ;
- lonely ( PIN lonely ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def test_database_signal_nets_through_the_report(tmp_path):
    report = database(tmp_path, STRIPES.format(odd=10500), ROUTED, KIT_LEF)
    entries = {name: (terminals, entries) for name, terminals, entries in report.signals}
    assert entries.keys() == {"routed", "open", "lonely"}
    assert entries["routed"][0] == 2 and entries["routed"][1] > 0
    assert entries["open"] == (2, 0)
    assert entries["lonely"] == (1, 0)
    assert ("spacer", "sg13g2_fill_1", "CORE_SPACER", "R0", 11.52, 0.0, "PLACED") in report.instances
    assert check_database(report, "strap_demo") == ["1 of 2 signal nets have no wire in the final database: open"]


STACKS = head("stack_demo") + """\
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
    assert collect(folders, out) == []
    assert sorted(path.name for path in out.iterdir()) == [
        "6_final.gds", "6_final.odb", "6_final.sdc", "6_final.spef", "6_final.v"]
    assert (out / "6_final.spef").read_text() == "6_final.spef"


def test_collect_reports_missing_results_and_drops_stale_copies(tmp_path):
    folders = make_run(tmp_path)
    out = tmp_path / "block"
    out.mkdir()
    (out / "6_final.odb").write_text("stale")
    problems = collect(folders, out)
    assert problems == [f"{folders.results / name}: missing"
                        for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc", "6_final.spef")]
    assert not (out / "6_final.odb").exists()


def test_collect_takes_no_other_spef(tmp_path):
    folders = make_run(tmp_path)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.sdc"):
        (folders.results / name).write_text(name)
    (tmp_path / "work" / "objects").mkdir()
    (tmp_path / "work" / "objects" / "other.spef").write_text("*SPEF")
    out = tmp_path / "block"
    assert collect(folders, out) == [f"{folders.results / '6_final.spef'}: missing"]
    assert not (out / "6_final.spef").exists()


def test_stopped_flow_fails_with_its_errors(tmp_path, capsys):
    folders = make_run(tmp_path, route="route_stopped.txt")
    (folders.logs / "5_1_grt.log").write_text("[ERROR GRT-0118] Routing congestion too high.\n")
    assert main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"), "--flow-status", "2",
                 "--fixed", str(CASES / "stacks_plan.tcl"), *CELLS]) == 1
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
    assert main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"), "--fixed", str(plan), *CELLS]) == 1
    assert f"block: {plan}: No such file or directory" in capsys.readouterr().out.splitlines()


# one judgement of the whole run at a time, with a stand-in for openroad that writes a given report

def run_of(tmp_path, report="run_clean.rpt", edit=None, gds=None, openroad_status=0):
    folders = make_run(tmp_path)
    for name in ("6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef"):
        (folders.results / name).write_text(name)
    text = (CASES / report).read_text()
    if edit is not None:
        text = edit(text)
    case = tmp_path / "case.rpt"
    case.write_text(text)
    write_gds(folders.results / "6_final.gds", read_report(CASES / report), **(gds or {}))

    openroad = tmp_path / "openroad"
    openroad.write_text(f"#!{sys.executable}\nimport os, shutil, sys\n"
                        f"shutil.copy({str(case)!r}, os.environ['BLOCK_REPORT'])\nsys.exit({openroad_status})\n")
    openroad.chmod(openroad.stat().st_mode | stat.S_IEXEC)
    return folders, openroad


def judge(tmp_path, capsys, openroad, *extra):
    status = main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"),
                   "--fixed", str(CASES / "stacks_plan.tcl"), "--openroad", str(openroad), *CELLS, *extra])
    printed = capsys.readouterr().out.splitlines()
    return status, [line[len("block: "):] for line in printed if line.startswith("block: ")]


def test_clean_run_passes(tmp_path, capsys):
    _, openroad = run_of(tmp_path)
    status, printed = judge(tmp_path, capsys, openroad)
    assert printed[-1] == "pass"
    assert status == 0
    assert "antenna violations in the last check: ANT-0001 0, ANT-0002 0" in printed
    assert "  STILT: iso_and_x1 2, lsdn_x1 1, lsup_ccm_x1 1, lsup_xc_x1 1" in printed


def test_run_without_cells_named_is_an_error(tmp_path, capsys):
    _, openroad = run_of(tmp_path)
    with pytest.raises(SystemExit) as stopped:
        main(["--work", str(tmp_path / "work"), "--out", str(tmp_path / "block"),
              "--fixed", str(CASES / "stacks_plan.tcl"), "--openroad", str(openroad)])
    assert stopped.value.code == 2
    assert "no drawn cells named" in capsys.readouterr().err


def failed(status, printed):
    assert status == 1
    assert printed[-1].endswith((" problem", " problems"))
    return printed


def test_run_with_flow_status_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path)
    printed = failed(*judge(tmp_path, capsys, openroad, "--flow-status", "2"))
    assert printed[-2:] == ["ORFS stopped with status 2", "1 problem"]


@pytest.mark.parametrize("route, problem", [
    ("route_one.txt", "1 routing violations left after detailed routing"),
    ("route_zero_then_one.txt", "1 routing violations left after detailed routing"),
    ("route_antenna.txt", "ANT-0001 found 3 antenna violations in the last check"),
    ("route_cut.txt", INCOMPLETE),
])
def test_run_with_a_bad_route_log_fails(tmp_path, capsys, route, problem):
    folders, openroad = run_of(tmp_path)
    shutil.copy(CASES / route, folders.logs / "5_2_route.log")
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert f"{folders.logs / '5_2_route.log'}: {problem}" in printed


def test_run_with_a_routing_report_violation_fails(tmp_path, capsys):
    folders, openroad = run_of(tmp_path)
    shutil.copy(CASES / "drc_one.rpt", folders.reports / "5_route_drc.rpt")
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == [f"{folders.reports / '5_route_drc.rpt'}: 1 routing violations listed", "1 problem"]


def test_run_with_a_pdn_warning_fails(tmp_path, capsys):
    folders, openroad = run_of(tmp_path)
    shutil.copy(CASES / "pdn_0200.txt", folders.logs / "2_4_floorplan_pdn.log")
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2].startswith(f"{folders.logs / '2_4_floorplan_pdn.log'}:11: [WARNING PDN-0200]")


def test_run_with_a_result_missing_fails(tmp_path, capsys):
    folders, openroad = run_of(tmp_path)
    (folders.results / "6_final.sdc").unlink()
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == [f"{folders.results / '6_final.sdc'}: missing", "1 problem"]


def test_run_without_its_gds_fails_once(tmp_path, capsys):
    folders, openroad = run_of(tmp_path)
    (folders.results / "6_final.gds").unlink()
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == [f"{folders.results / '6_final.gds'}: missing", "1 problem"]


def test_run_without_its_own_spef_fails_and_copies_no_other(tmp_path, capsys):
    folders, openroad = run_of(tmp_path)
    (folders.results / "6_final.spef").unlink()
    foreign = tmp_path / "work" / "objects" / "ihp-sg13g2" / "stilt_block" / "base" / "other.spef"
    foreign.parent.mkdir(parents=True)
    foreign.write_text("*SPEF")
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == [f"{folders.results / '6_final.spef'}: missing", "1 problem"]
    assert not (tmp_path / "block" / "6_final.spef").exists()


def test_run_whose_report_fails_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, openroad_status=1)
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2] == f"{tmp_path / 'block' / '6_final.odb'}: the block report failed: 1"


def test_run_with_a_garbled_report_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=lambda text: text + "signal clk 2\n")
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2] == f"{tmp_path / 'block' / 'block.rpt'}:55: unreadable line: signal clk 2"


def drop(*starts):
    return lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith(starts))


def test_run_without_an_instance_of_a_drawn_cell_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=drop("inst reset_down "))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["lsdn_x1: no instance in the final database", "1 problem"]


def test_run_with_an_unrouted_net_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=lambda text: text.replace("signal clk 2 9", "signal clk 2 0"))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["1 of 4 signal nets have no wire in the final database: clk", "1 problem"]


def test_run_without_fill_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=drop("inst FILLER_"))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["no placed fill instance (CORE_SPACER) in the final database", "1 problem"]


def test_run_with_a_strap_off_its_stripe_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=lambda text: text.replace("shape VDDH Metal3 2.420 66.980 150.220 67.420",
                                                                  "shape VDDH Metal3 2.420 66.980 75.000 67.420"))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["out0 (lsup_xc_x1): VDDH strap at y = 67.200 um, from x = 70.080 to 79.680 um, has no "
                            "Metal3 stripe on its centre line", "1 problem"]


def test_run_with_a_vddh_pin_on_another_net_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=lambda text: text.replace("pin out2 lsup_ccm_x1 VDDH VDDH",
                                                                  "pin out2 lsup_ccm_x1 VDDH VDD"))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["out2 (lsup_ccm_x1): pin VDDH is on net VDD, not VDDH", "1 problem"]


def test_run_without_metal3_in_the_gds_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, gds={"stripes": []})
    printed = failed(*judge(tmp_path, capsys, openroad))
    gds = tmp_path / "block" / "6_final.gds"
    assert printed[-3:] == [uncovered(gds, "out0", "lsup_xc_x1", (70.08, 66.98, 79.68, 67.42)),
                            uncovered(gds, "out2", "lsup_ccm_x1", (75.84, 82.1, 87.36, 82.54)), "2 problems"]


def test_run_without_a_stack_of_the_plan_fails(tmp_path, capsys):
    _, openroad = run_of(tmp_path, edit=drop("cut VSS Via1 38.605 71.725", "cut VSS Via1 39.015 71.725",
                                             "cut VSS Via1 39.425 71.725", "cut VSS Via1 39.835 71.725",
                                             "cut VSS Via1 40.245 71.725"))
    printed = failed(*judge(tmp_path, capsys, openroad))
    assert printed[-2:] == ["enable_clamp (iso_and_x1) under the VSS stripe: no VSS Via1 on its top rail at "
                            "y = 71.820 um", "1 problem"]
