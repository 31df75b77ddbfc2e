import contextlib
import io
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from stilt.block.pinaccess import ORIENTATIONS, PinAccessError, check, judge, kit_lefs, main, read_block

CASES = Path(__file__).parent / "cases" / "pinaccess"
LEF_DIR = CASES / "lef"
CONFIG = CASES / "config.mk"
TRACKS = CASES / "tracks.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_LEF = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef"


def arguments(out, *cells, config=CONFIG, tracks=TRACKS, lef_dir=LEF_DIR, openroad="openroad",
              flow_home=FLOW_HOME):
    return [*cells, "--lef-dir", str(lef_dir), "--config", str(config), "--tracks", str(tracks),
            "--out", str(out), "--openroad", str(openroad), "--jobs", "3", f"--flow-home={flow_home}"]


def run_main(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        status = main(argv)
    return status, output.getvalue().splitlines()


def lines_of(lines, cell):
    return [line for line in lines if line.startswith(f"{cell} ") or line.startswith(f"{cell}:")]


# one OpenROAD run for each committed case
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("pin-access")
    status, lines = run_main(arguments(out, "pa_open", "pa_covered", "pa_badlayer", "pa_garbled", "pa_missing",
                                       "pa_nopattern", "pa_halfsite", "pa_block"))
    return out, status, lines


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


def test_pins_without_a_joint_access_pattern_fail_by_name(cases):
    out, _, lines = cases
    expected = [f"pa_nopattern {orientation} B: access points but no access pattern with A (DRT-0087)"
                for orientation in ORIENTATIONS]
    assert lines_of(lines, "pa_nopattern") == expected
    log = (out / "pa_nopattern" / "openroad.log").read_text()
    assert "[WARNING DRT-0087] No valid pattern for unique instance R0, master is pa_nopattern." in log


def test_cell_of_a_fractional_site_count_fails(cases):
    _, _, lines = cases
    assert lines_of(lines, "pa_halfsite") == ["pa_halfsite: pa_halfsite is 1.2 um wide, 2.5 sites of 0.48 um, "
                                              "not a whole number"]


def test_block_class_fails_and_its_pins_have_no_preferred_access_point(cases):
    _, _, lines = cases
    expected = [f"pa_block {orientation} {pin}: no preferred access point"
                for orientation in ORIENTATIONS for pin in ("A", "B", "X")]
    expected.append("pa_block: pa_block is of class BLOCK, not CORE, so the router makes no access pattern for it")
    assert lines_of(lines, "pa_block") == expected


def test_layer_unknown_to_the_kit_fails(cases):
    _, _, lines = cases
    found = lines_of(lines, "pa_badlayer")
    assert "pa_badlayer.lef: [WARNING ODB-0176] error: undefined layer (Metal9)" in found[0]
    assert found[1].startswith("pa_badlayer: openroad exited with status 1")
    assert len(found) == 2


def test_garbled_lef_fails_before_pin_access(cases):
    out, _, lines = cases
    found = lines_of(lines, "pa_garbled")
    assert "pa_garbled.lef: [WARNING ODB-0219]" in found[0] and "at line 26, on token 0.88" in found[0]
    assert found[1].startswith("pa_garbled: openroad exited with status 1")
    assert len(found) == 2
    assert "Start pin access" not in (out / "pa_garbled" / "openroad.log").read_text()


def test_missing_lef_fails(cases):
    _, _, lines = cases
    assert lines_of(lines, "pa_missing") == [f"pa_missing: {LEF_DIR / 'pa_missing.lef'}: no such file"]


def test_run_fails_and_counts_cells(cases):
    _, status, lines = cases
    assert status == 1
    assert lines[-1] == "pin-access: 7 of 8 cells failed, 24 pins without access"


def test_run_reads_the_platform_lef(cases):
    out, _, _ = cases
    script = (out / "pa_open" / "run.tcl").read_text()
    lefs = re.search(r"^  lefs \{(.*)\}$", script, re.M).group(1).split()
    assert lefs == [str((PLATFORM_LEF / name).resolve()) for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef")] + [
        str((LEF_DIR / name).resolve()) for name in ("stilt_site.lef", "pa_open.lef")]


# copies of pa_open edited at run time, one OpenROAD run each
EDITS = {
    "pa_low": ("SIZE 1.44 BY 7.56", "SIZE 1.44 BY 3.78"),
    "pa_nosize": ("  SIZE 1.44 BY 7.56 ;\n", ""),
    "pa_coresite": ("SITE CoreSiteDH ;", "SITE CoreSite ;"),
    "pa_nosite": ("  SITE CoreSiteDH ;\n", ""),
    "pa_noport": ("    PORT\n      LAYER Metal1 ;\n        RECT 0.72 1 0.88 2.2 ;\n    END\n", ""),
}


@pytest.fixture(scope="module")
def edited(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edited")
    shutil.copy(LEF_DIR / "stilt_site.lef", folder)
    source = (LEF_DIR / "pa_open.lef").read_text()
    for cell, (old, new) in EDITS.items():
        assert old in source
        (folder / f"{cell}.lef").write_text(source.replace(old, new).replace("pa_open", cell))
    text = re.sub(r"  PIN .*?  END (A|B|X|VDD|VSS)\n", "", source, flags=re.S)
    (folder / "pa_nopins.lef").write_text(text.replace("pa_open", "pa_nopins"))
    (folder / "pa_shut.lef").write_text(source)
    twice = source.replace("  PIN B\n", "  PIN A\n").replace("  END B\n", "  END A\n")
    (folder / "pa_twice.lef").write_text(twice.replace("pa_open", "pa_twice"))
    status, lines = run_main(arguments(folder / "out", *EDITS, "pa_nopins", "pa_shut", "pa_twice", lef_dir=folder))
    return status, lines


@pytest.mark.parametrize("cell, expected", [
    ("pa_low", ["pa_low: pa_low is 3.78 um high, the site 7.56 um"]),
    ("pa_nosize", ["pa_nosize: pa_nosize is 0 um high, the site 7.56 um", "pa_nosize: pa_nosize has a width of 0 um"]),
    ("pa_coresite", ["pa_coresite: pa_coresite is on site CoreSite, not CoreSiteDH",
                     "pa_coresite: pa_coresite is 7.56 um high, the site 3.78 um"]),
    ("pa_noport", ["pa_noport: pa_noport pin B has no shape"]),
    ("pa_nopins", ["pa_nopins: pa_nopins has no signal pin"]),
])
def test_master_off_the_site_or_without_pins_fails(edited, cell, expected):
    status, lines = edited
    assert status == 1
    found = lines_of(lines, cell)
    assert [line for line in found if ": pass" in line] == []
    assert [line for line in found if line.startswith(f"{cell}: {cell} ")] == expected


def test_master_without_site_fails(edited):
    _, lines = edited
    found = lines_of(lines, "pa_nosite")
    assert found[0] == "pa_nosite: pa_nosite has no SITE"
    assert found[1].startswith("pa_nosite: openroad exited with status 1") and len(found) == 2


def test_file_named_after_another_macro_fails(edited):
    _, lines = edited
    found = lines_of(lines, "pa_shut")
    assert found[0] == "pa_shut: no macro pa_shut in the LEF files read" and len(found) == 2


# listed miss: OpenDB merges a second PIN A into the first without a warning, so the check sees
# pins A and X and passes, where the Python LEF reader failed the repeated pin
@pytest.mark.xfail(strict=True, reason="a PIN defined twice is merged by the database and passes")
def test_pin_defined_twice_fails(edited):
    _, lines = edited
    found = lines_of(lines, "pa_twice")
    assert found and not [line for line in found if ": pass" in line]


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
    with pytest.raises(PinAccessError, match="stilt_site.lef: no such file"):
        check(["pa_open"], tmp_path, CONFIG, TRACKS, tmp_path / "out", flow_home=FLOW_HOME)


def test_unset_flow_home_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    argv = arguments(tmp_path / "out", "pa_open")
    status, lines = run_main(argv[:-1])
    assert status == 1
    assert lines == ["pin-access: FLOW_HOME is not set: the check reads the tech and cell LEF of the ORFS "
                     "platform ihp-sg13g2 (give --flow-home or set FLOW_HOME)"]
    assert not (tmp_path / "out").exists()


def test_empty_flow_home_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path / "out", "pa_open", flow_home=""))
    assert status == 1 and "FLOW_HOME is not set" in lines[0]


def test_flow_home_without_the_platform_fails(tmp_path):
    status, lines = run_main(arguments(tmp_path / "out", "pa_open", flow_home=tmp_path))
    tech = tmp_path / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    assert status == 1 and lines == [f"pin-access: {tech}: no such file"]


def test_unknown_kit_fails():
    with pytest.raises(PinAccessError, match="nokit"):
        kit_lefs(FLOW_HOME, "nokit")


def test_platform_lefs_are_taken_from_flow_home():
    assert kit_lefs(FLOW_HOME) == [PLATFORM_LEF / "sg13g2_tech.lef", PLATFORM_LEF / "sg13g2_stdcell.lef"]


# output of a crashed or silent OpenROAD

def fake_openroad(folder, body):
    path = folder / "openroad"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


MASTER_ECHO = ("echo 'pinaccess: master pa_open CORE 1440 7560 1000'; echo 'pinaccess: site CoreSiteDH 480 7560'; "
               "echo 'pinaccess: pin A SIGNAL 1'")


@pytest.mark.parametrize("body, problem", [
    ("exit 0", "openroad printed no end line"),
    ("echo 'pinaccess: done'; exit 0", "openroad printed no master of pa_open"),
    (f"{MASTER_ECHO}; echo 'pinaccess: done'; exit 0", "no result for R0 A"),
    (f"{MASTER_ECHO}; echo 'pinaccess: R0 A 1'; kill -SEGV $$", "openroad exited with status -11"),
    ("echo 'pinaccess: error no macro pa_open in the LEF files read'; exit 1", "no macro pa_open"),
])
def test_crashed_or_silent_run_fails(tmp_path, body, problem):
    openroad = fake_openroad(tmp_path, body)
    status, lines = run_main(arguments(tmp_path / "out", "pa_open", openroad=openroad))
    assert status == 1
    assert any(line.startswith("pa_open: ") and problem in line for line in lines), lines
    assert not any(": pass" in line for line in lines)


# judging the master and the router's result lines

PINS = (("A", "SIGNAL", 1), ("B", "SIGNAL", 1), ("X", "SIGNAL", 1), ("VDD", "POWER", 1), ("VSS", "GROUND", 2))


def run_output(results=None, cell="pa_open", kind="CORE", width=1440, height=7560, site="CoreSiteDH",
               site_width=480, site_height=7560, pins=PINS, extra=()):
    lines = [f"pinaccess: master {cell} {kind} {width} {height} 1000",
             f"pinaccess: site {site} {site_width} {site_height}"]
    lines += [f"pinaccess: pin {name} {use} {shapes}" for name, use, shapes in pins]
    results = results or {}
    signal = [name for name, use, _ in pins if use not in ("POWER", "GROUND")]
    lines += [f"pinaccess: {orientation} {pin} {results.get(f'{orientation}_{pin}', '1')}"
              for orientation in ORIENTATIONS for pin in signal]
    return "\n".join([*lines, *extra, "pinaccess: done"])


def test_all_pins_with_access_pass():
    result = judge("pa_open", run_output(), 0, "log")
    assert not result.failed
    assert result.passed == [f"pa_open {orientation}: pass, A B X" for orientation in ORIENTATIONS]


@pytest.mark.parametrize("width, sites", [(1441, "3.00208"), (1439, "2.99792"), (1200, "2.5")])
def test_width_off_the_site_grid_fails(width, sites):
    result = judge("pa_open", run_output(width=width), 0, "log")
    assert result.problems == [f"pa_open is {width / 1000:g} um wide, {sites} sites of 0.48 um, not a whole number"]
    assert result.passed == []


@pytest.mark.parametrize("width", [480, 1440, 1920])
def test_width_of_whole_sites_passes(width):
    assert not judge("pa_open", run_output(width=width), 0, "log").failed


def test_zero_width_fails():
    assert judge("pa_open", run_output(width=0), 0, "log").problems == ["pa_open has a width of 0 um"]


@pytest.mark.parametrize("height", [7561, 7559, 3780])
def test_height_other_than_the_site_fails(height):
    result = judge("pa_open", run_output(height=height), 0, "log")
    assert result.problems == [f"pa_open is {height / 1000:g} um high, the site 7.56 um"]


def test_site_other_than_the_double_height_site_fails():
    result = judge("pa_open", run_output(site="CoreSite"), 0, "log")
    assert result.problems == ["pa_open is on site CoreSite, not CoreSiteDH"]


@pytest.mark.parametrize("kind", ["BLOCK", "CORE_SPACER", "PAD"])
def test_class_other_than_core_fails(kind):
    result = judge("pa_open", run_output(kind=kind), 0, "log")
    assert result.problems == [f"pa_open is of class {kind}, not CORE, so the router makes no access pattern for it"]
    assert result.passed == []


def test_pin_without_shape_fails():
    pins = (("A", "SIGNAL", 1), ("B", "SIGNAL", 0), ("X", "SIGNAL", 1), ("VDD", "POWER", 1))
    assert judge("pa_open", run_output(pins=pins), 0, "log").problems == ["pa_open pin B has no shape"]


def test_supply_pins_need_no_result():
    pins = (("A", "CLOCK", 1), ("VDD", "POWER", 0), ("VSS", "GROUND", 0))
    result = judge("pa_open", run_output(pins=pins), 0, "log")
    assert not result.failed and result.passed[0] == "pa_open R0: pass, A"


def test_master_without_signal_pin_fails():
    pins = (("VDD", "POWER", 1), ("VSS", "GROUND", 1))
    assert judge("pa_open", run_output(pins=pins), 0, "log").problems == ["pa_open has no signal pin"]


def test_master_of_another_name_fails():
    result = judge("pa_open", run_output(cell="pa_shut"), 0, "log")
    assert result.problems == ["openroad reports master pa_shut, not pa_open, see log"]


def test_master_without_database_units_fails():
    text = run_output().replace(" 7560 1000\n", " 7560 0\n", 1)
    assert judge("pa_open", text, 0, "log").problems == ["openroad reports 0 database units per micron, see log"]


def test_missing_site_line_fails():
    text = "\n".join(line for line in run_output().splitlines() if not line.startswith("pinaccess: site "))
    assert judge("pa_open", text, 0, "log").problems == ["openroad printed no site of pa_open, see log"]


@pytest.mark.parametrize("extra", [
    "pinaccess: master pa_open CORE 1440 7560 1000",
    "pinaccess: site CoreSiteDH 480 7560",
    "pinaccess: pin A SIGNAL 1",
    "pinaccess: R0 A one",
    "pinaccess: R0 A 1",
    "pinaccess: R0 VDD 1",
    "pinaccess: R90 A 1",
    "pinaccess: R0 C 1",
    "pinaccess: R0 A none DRT-0073 B",
    "pinaccess: R0 A none",
])
def test_unparsed_or_repeated_lines_fail(extra):
    result = judge("pa_open", run_output(extra=[extra]), 0, "log")
    assert result.failed and result.problems and result.passed == []


def test_pin_without_preferred_access_point_fails():
    result = judge("pa_open", run_output({"MY_B": "0"}), 0, "log")
    assert result.failures == ["pa_open MY B: no preferred access point"]
    assert "pa_open MY: pass, A B X" not in result.passed and len(result.passed) == 3


def test_pin_without_access_point_fails():
    result = judge("pa_open", run_output({"R180_X": "none DRT-0073"}), 0, "log")
    assert result.failures == ["pa_open R180 X: no access point (DRT-0073)"]


@pytest.mark.parametrize("line, failure", [
    ("none DRT-0087 A", "access points but no access pattern with A (DRT-0087)"),
    ("none DRT-0087 A B", "access points but no access pattern with A B (DRT-0087)"),
    ("none DRT-0087", "access points but no access pattern (DRT-0087)"),
])
def test_pin_without_access_pattern_fails(line, failure):
    result = judge("pa_open", run_output({"MX_X": line}), 0, "log")
    assert result.failures == [f"pa_open MX X: {failure}"]


def test_class_failure_still_lists_the_pins():
    result = judge("pa_open", run_output({"R0_A": "0"}, kind="BLOCK"), 0, "log")
    assert result.failures == ["pa_open R0 A: no preferred access point"] and result.passed == []
