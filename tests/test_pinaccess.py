import contextlib
import io
import re
import stat
from pathlib import Path

import pytest

from stilt.block.pinaccess import (ORIENTATIONS, PinAccessError, check, judge, kit_lefs, main, read_block,
                             read_lef, read_macro, read_site)

CASES = Path(__file__).parent / "cases" / "pinaccess"
LEF_DIR = CASES / "lef"
CONFIG = CASES / "config.mk"
TRACKS = CASES / "tracks.tcl"


def arguments(out, *cells, config=CONFIG, tracks=TRACKS, lef_dir=LEF_DIR, openroad="openroad"):
    return [*cells, "--lef-dir", str(lef_dir), "--config", str(config), "--tracks", str(tracks),
            "--out", str(out), "--openroad", str(openroad), "--jobs", "3"]


def run_main(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = main(argv)
    return status, output.getvalue().splitlines()


# one OpenROAD run each for pa_open, pa_covered and pa_badlayer
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("pin-access")
    status, lines = run_main(arguments(out, "pa_open", "pa_covered", "pa_badlayer", "pa_garbled", "pa_missing"))
    return out, status, lines


def lines_of(lines, cell):
    return [line for line in lines if line.startswith(f"{cell} ") or line.startswith(f"{cell}:")]


# OpenROAD runs

def test_open_pins_pass_in_every_orientation(cases):
    out, _, lines = cases
    assert lines_of(lines, "pa_open") == [f"pa_open {orientation}: pass, A B X" for orientation in ORIENTATIONS]
    assert (out / "pa_open" / "openroad.log").is_file()
    assert (out / "pa_open" / "run.tcl").is_file()


def test_covered_pins_fail_each_by_name(cases):
    _, _, lines = cases
    expected = [f"pa_covered {orientation} {pin}: no access point (DRT-0073)"
                for orientation in ORIENTATIONS for pin in ("A", "B")]
    assert lines_of(lines, "pa_covered") == expected


def test_layer_unknown_to_the_kit_fails(cases):
    _, _, lines = cases
    found = lines_of(lines, "pa_badlayer")
    assert "pa_badlayer.lef: [WARNING ODB-0176] error: undefined layer (Metal9)" in found[0]
    assert found[1].startswith("pa_badlayer: openroad exited with status 1")
    assert len(found) == 2


def test_garbled_lef_fails(cases):
    _, _, lines = cases
    assert lines_of(lines, "pa_garbled") == [f"pa_garbled: {LEF_DIR / 'pa_garbled.lef'}:25: file ends before END LIBRARY"]


def test_missing_lef_fails(cases):
    _, _, lines = cases
    found = lines_of(lines, "pa_missing")
    assert len(found) == 1 and "pa_missing.lef" in found[0]


def test_run_fails_and_counts_cells(cases):
    _, status, lines = cases
    assert status == 1
    assert lines[-1] == "pin-access: 4 of 5 cells failed, 8 pins without access"


# inputs shared by every cell

def test_config_without_die_area_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path, "pa_open", config=CASES / "config_no_die.mk"))
    assert status == 1
    assert lines == [f"pin-access: {CASES / 'config_no_die.mk'}: no DIE_AREA"]


@pytest.mark.parametrize("text, problem", [
    ("export DIE_AREA = 0 0 152.64\nexport CORE_AREA = 25.92 26.46 126.72 124.74\n", ":1: DIE_AREA is not"),
    ("export DIE_AREA = 0 0 152.64 151.2\nexport CORE_AREA = 25.92 26.46 126.72 $(TOP)\n", ":2: CORE_AREA is not"),
    ("export DIE_AREA = 0 0 152.64 151.2\nexport CORE_AREA = 126.72 26.46 25.92 124.74\n", ":2: CORE_AREA is not"),
    ("export DIE_AREA = 0 0 152.64 151.2\nexport CORE_AREA = 25.92 26.46 152.65 124.74\n", "CORE_AREA is not inside"),
    ("export DIE_AREA = 0 0 152.64 151.2\n", "no CORE_AREA"),
    ("export DIE_AREA = 0 0 152.64 151.2\nexport CORE_AREA = 25.92 26.46 126.72 124.74\n"
     "export MIN_ROUTING_LAYER = Metal2\n", "must be set together"),
])
def test_garbled_config_fails(tmp_path, text, problem):
    config = tmp_path / "config.mk"
    config.write_text(text)
    with pytest.raises(PinAccessError, match=re.escape(problem)):
        read_block(config)


def test_block_settings_are_read():
    block = read_block(CONFIG)
    assert block.die == [0, 0, 152.64, 151.2]
    assert block.core == [25.92, 26.46, 126.72, 124.74]
    assert block.routing_layers == ("Metal2", "Metal5")
    assert block.via_in_pin == ()


def test_core_on_the_die_edge_is_accepted(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DIE_AREA = 0 0 152.64 151.2\nexport CORE_AREA = 0 0 152.64 151.2\n")
    assert read_block(config).core == [0, 0, 152.64, 151.2]


def test_missing_config_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path, "pa_open", config=tmp_path / "config.mk"))
    assert status == 1 and lines[0].startswith("pin-access: ") and "config.mk" in lines[0]


def test_missing_tracks_script_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path, "pa_open", tracks=tmp_path / "tracks.tcl"))
    assert status == 1 and lines == [f"pin-access: {tmp_path / 'tracks.tcl'}: no such file"]


def test_missing_openroad_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path, "pa_open", openroad=tmp_path / "openroad"))
    assert status == 1 and lines == [f"pin-access: {tmp_path / 'openroad'}: not found"]


def test_missing_site_lef_fails(tmp_path):
    (tmp_path / "pa_open.lef").write_text((LEF_DIR / "pa_open.lef").read_text())
    with pytest.raises(PinAccessError, match="stilt_site.lef"):
        check(["pa_open"], tmp_path, CONFIG, TRACKS, tmp_path / "out")


def test_unknown_kit_fails():
    with pytest.raises(PinAccessError, match="nokit"):
        kit_lefs("nokit")


def fake_openroad(folder, body):
    path = folder / "openroad"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


@pytest.mark.parametrize("body, problem", [
    ("exit 0", "openroad printed no end line"),
    ("echo 'pinaccess: done'; exit 0", "no result for R0 A"),
    ("echo 'pinaccess: R0 A 1'; kill -SEGV $$", "openroad exited with status -11"),
    ("echo 'pinaccess: error no macro pa_open in the LEF files read'; exit 1", "no macro pa_open"),
])
def test_crashed_or_silent_run_fails(tmp_path, body, problem):
    openroad = fake_openroad(tmp_path, body)
    status, lines = run_main(arguments(tmp_path / "out", "pa_open", openroad=openroad))
    assert status == 1
    assert any(line.startswith("pa_open: ") and problem in line for line in lines), lines
    assert not any(": pass" in line for line in lines)


# reading the router's result lines

@pytest.fixture(scope="module")
def macro():
    return read_macro(LEF_DIR / "pa_open.lef", "pa_open", read_site(LEF_DIR / "stilt_site.lef"))


def result_lines(**counts):
    lines = [f"pinaccess: {orientation} {pin} {counts.get(f'{orientation}_{pin}', '1')}"
             for orientation in ORIENTATIONS for pin in ("A", "B", "X")]
    return "\n".join([*lines, "pinaccess: done"])


def test_all_pins_with_access_pass(macro):
    result = judge("pa_open", macro, result_lines(), 0, "log")
    assert not result.failed and len(result.passed) == len(ORIENTATIONS)


def test_pin_without_pattern_fails(macro):
    result = judge("pa_open", macro, result_lines(MY_B="0"), 0, "log")
    assert result.failures == ["pa_open MY B: no preferred access point"]
    assert "pa_open MY: pass, A B X" not in result.passed and len(result.passed) == 3


def test_pin_without_access_point_fails(macro):
    result = judge("pa_open", macro, result_lines(R180_X="none DRT-0073"), 0, "log")
    assert result.failures == ["pa_open R180 X: no access point (DRT-0073)"]


def test_unparsed_or_repeated_lines_fail(macro):
    for extra in ("pinaccess: R0 A one", "pinaccess: R0 A 1", "pinaccess: R0 VDD 1"):
        result = judge("pa_open", macro, result_lines() + "\n" + extra, 0, "log")
        assert result.failed and result.problems, extra


def test_lef_reader_keeps_supplies_out_of_the_signal_pins():
    lef = read_lef(LEF_DIR / "pa_covered.lef")
    assert lef.macros["pa_covered"].signal_pins == ["A", "B", "X"]
    assert lef.macros["pa_covered"].pins["VSS"] == "GROUND"


def test_macro_off_the_site_height_fails(tmp_path):
    text = (LEF_DIR / "pa_open.lef").read_text().replace("SIZE 1.44 BY 7.56", "SIZE 1.44 BY 3.78")
    (tmp_path / "pa_open.lef").write_text(text)
    with pytest.raises(PinAccessError, match="3.78 um high"):
        read_macro(tmp_path / "pa_open.lef", "pa_open", (0.48, 7.56))


def test_file_named_after_another_macro_fails(tmp_path):
    with pytest.raises(PinAccessError, match="no MACRO pa_shut"):
        read_macro(LEF_DIR / "pa_open.lef", "pa_shut", (0.48, 7.56))


def test_kit_lefs_come_from_the_kit_without_orfs(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    lefs = kit_lefs()
    assert [path.name for path in lefs] == ["sg13g2_tech.lef", "sg13g2_stdcell.lef"]
    assert lefs[0].parent.parts[-4:] == ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")
