import re
import shutil
import subprocess

import klayout.db as db
import pytest

from stilt.block.judge import Folders, main
from stilt.block.place import read_plan
from stilt.layers import layer_index


def cells_of(block_run):
    return sorted({fixed.master for fixed in read_plan(block_run.fixed)})


@pytest.fixture
def work(block_run, tmp_path):
    copy = tmp_path / "work"
    shutil.copytree(block_run.work, copy, symlinks=True)
    return copy


def judge(block_run, work, tmp_path, capsys):
    status = main([*cells_of(block_run), "--work", str(work), "--out", str(tmp_path / "block"),
                   "--fixed", str(block_run.fixed)])
    printed = [line[len("block: "):] for line in capsys.readouterr().out.splitlines() if line.startswith("block: ")]
    return status, printed


def failed(status, printed):
    assert status == 1
    assert printed[-1].endswith((" problem", " problems"))
    return printed


def test_untouched_run_passes(block_run, tmp_path, capsys):
    status, printed = judge(block_run, block_run.work, tmp_path, capsys)
    assert printed[-1] == "pass"
    assert status == 0


def test_run_without_stilt_instances_fails(block_run, work, tmp_path, capsys):
    cells = cells_of(block_run)
    odb = Folders.of(work).results / "6_final.odb"
    # block/dont_touch.tcl marks the STILT instances and their 3.3 V nets, and OpenDB refuses to
    # destroy those or to disconnect from them
    script = tmp_path / "strip.tcl"
    script.write_text(f"read_db {odb}\n"
                      "foreach net [[ord::get_db_block] getNets] {\n"
                      "  $net setDoNotTouch 0\n"
                      "}\n"
                      "foreach inst [[ord::get_db_block] getInsts] {\n"
                      f"  if {{ [[$inst getMaster] getName] in {{{' '.join(cells)}}} }} {{\n"
                      "    $inst setDoNotTouch 0\n"
                      "    odb::dbInst_destroy $inst\n"
                      "  }\n"
                      "}\n"
                      f"write_db {odb}\n")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, capture_output=True, timeout=120)
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    assert any(re.fullmatch(r"instances \d+: 0 STILT, .*", line) for line in printed)
    for cell in cells:
        assert f"{cell}: no instance in the final database" in printed


def test_gds_without_metal3_fails(block_run, work, tmp_path, capsys):
    gds = Folders.of(work).results / "6_final.gds"
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layer_index(layout, "Metal3"))
    layout.write(str(gds))
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    uncovered = [line for line in printed if "is not covered by Metal3 of stilt_block" in line]
    assert len(uncovered) == 4
    assert all(line.startswith(f"{tmp_path / 'block' / '6_final.gds'}: out") for line in uncovered)


def test_empty_gds_fails(block_run, work, tmp_path, capsys):
    (Folders.of(work).results / "6_final.gds").write_bytes(b"")
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    assert printed[-2].startswith(f"{tmp_path / 'block' / '6_final.gds'}: unreadable GDS: ")
    assert printed[-1] == "1 problem"


def test_placed_database_in_place_of_the_routed_one_fails(block_run, work, tmp_path, capsys):
    results = Folders.of(work).results
    shutil.copy(results / "3_place.odb", results / "6_final.odb")
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    unrouted = [line for line in printed if re.fullmatch(r"(\d+) of \1 signal nets have no wire in the final "
                                                          r"database: .*", line)]
    assert len(unrouted) == 1
    assert "no placed fill instance (CORE_SPACER) in the final database" in printed


def test_antenna_violations_fail(block_run, work, tmp_path, capsys):
    log = Folders.of(work).logs / "5_2_route.log"
    lines = log.read_text().splitlines(keepends=True)
    for message, noun in (("ANT-0001", "pin"), ("ANT-0002", "net")):
        last = max(number for number, line in enumerate(lines) if f"[INFO {message}]" in line)
        assert lines[last] == f"[INFO {message}] Found 0 {noun} violations.\n"
        lines[last] = f"[INFO {message}] Found 3 {noun} violations.\n"
    log.write_text("".join(lines))
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    assert printed[-3:] == [f"{log}: ANT-0001 found 3 antenna violations in the last check",
                            f"{log}: ANT-0002 found 3 antenna violations in the last check", "2 problems"]


def test_route_log_cut_after_a_clean_count_fails(block_run, work, tmp_path, capsys):
    log = Folders.of(work).logs / "5_2_route.log"
    text = log.read_text()
    count = "Number of violations = 0.\n"
    log.write_text(text[:text.rindex(count) + len(count)])
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    assert f"{log}: detailed routing did not complete, no '[INFO DRT-0198] Complete detail routing.' after its " \
           "last iteration" in printed


def test_missing_spef_fails_and_no_foreign_one_is_copied(block_run, work, tmp_path, capsys):
    spef = Folders.of(work).results / "6_final.spef"
    foreign = work / "objects" / "ihp-sg13g2" / "stilt_block" / "base" / "foreign.spef"
    foreign.parent.mkdir(parents=True, exist_ok=True)
    shutil.move(spef, foreign)
    printed = failed(*judge(block_run, work, tmp_path, capsys))
    assert printed[-2:] == [f"{spef}: missing", "1 problem"]
    assert not (tmp_path / "block" / "6_final.spef").exists()
