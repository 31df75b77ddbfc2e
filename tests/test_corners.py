import os
import subprocess
import sys
from pathlib import Path

import pytest

from stilt.char import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
CELL = "lsup_xc_x1"
STIMULUS = corners.STIMULI[CELL]
SKEW_SF = corners.CORNERS["skew_sf"]


def judged(name):
    text = (CASES / name).read_text()
    values = corners.parse(text, corners.measure_names(STIMULUS))
    return corners.judge(CELL, STIMULUS, SKEW_SF, values)


def run(*args, env=None):
    return subprocess.run(
        [sys.executable, "-m", "stilt.char.corners", *args],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


# parsing and judging

def test_pass():
    edges = judged("pass.out")
    assert [e.passed for e in edges] == [True, True]
    assert edges[0].time == pytest.approx(1.56855e-9)
    assert edges[1].time == pytest.approx(1.44124e-9)


@pytest.mark.parametrize("name, passed", [
    ("rise_below_limit.out", True),
    ("rise_past_limit.out", False),
    ("fall_below_limit.out", True),
    ("fall_past_limit.out", False),
])
def test_limit(name, passed):
    assert all(e.passed for e in judged(name)) is passed


# the input's 50 % point is at 1.05 ns for the rise and 6.05 ns for the fall
@pytest.mark.parametrize("name, passed", [
    ("rise_before_input.out", False),
    ("rise_after_input.out", True),
    ("fall_before_input.out", False),
    ("fall_after_input.out", True),
])
def test_crossing_before_the_input(name, passed):
    edges = judged(name)
    assert all(e.passed for e in edges) is passed
    assert [e.note for e in edges if not e.passed] == ([] if passed else ["crossing before the input"])
    assert min(e.time for e in edges) == pytest.approx(1e-13 if passed else -1e-13, abs=1e-16)


@pytest.mark.parametrize("name, passed", [
    ("settled_inside.out", True),
    ("rise_left_rail.out", False),
    ("fall_left_rail.out", False),
])
def test_settled_level(name, passed):
    assert all(e.passed for e in judged(name)) is passed


def test_failed_measure():
    rise, fall = judged("failed_meas.out")
    assert rise.passed
    assert not fall.passed and fall.time is None and fall.note == "measure failed"


@pytest.mark.parametrize("name", ["garbled.out", "empty.out", "cut_short.out", "printed_twice_unequal.out"])
def test_unreadable_output(name):
    with pytest.raises(corners.CornerError):
        judged(name)


@pytest.mark.parametrize("name, value", [("rise_nan.out", "nan"), ("fall_inf.out", "inf")])
def test_non_finite_measure(name, value):
    with pytest.raises(corners.CornerError, match=f"cannot read 'c0_\\w+_time += +{value}'"):
        judged(name)


def test_printed_twice():
    assert all(e.passed for e in judged("printed_twice.out"))


def test_worst_edge_either_order():
    rise_worst = judged("worst_rise.out")
    fall_worst = judged("worst_fall.out")
    assert corners.worst(rise_worst).edge == "X rise from A"
    assert corners.worst(list(reversed(rise_worst))).edge == "X rise from A"
    assert corners.worst(fall_worst).edge == "X fall from A"
    assert corners.worst(list(reversed(fall_worst))).edge == "X fall from A"
    assert corners.worst(rise_worst).time == pytest.approx(2.5e-9)


def test_worst_prefers_failure():
    late = judged("worst_rise.out")[0]
    missing = judged("failed_meas.out")[1]
    assert corners.worst([late, missing]) is missing
    assert corners.worst([missing, late]) is missing


# netlist and deck

def test_cdl_conversion():
    ports, text = corners.read_netlist(CASES / "iso_and_x1.spice", "iso_and_x1")
    assert ports == ["EN", "VSS", "X", "A", "VDD"]
    assert "XM0 X nx VSS VSS sg13_lv_nmos" in text
    assert "XR0 VSS sub! ptap1" in text
    assert "\nM" not in text


def test_port_order_from_subckt():
    ports, _ = corners.read_netlist(CASES / "iso_and_x1.spice", "iso_and_x1")
    stimulus = corners.STIMULI["iso_and_x1"]
    deck = corners.write_deck("iso_and_x1", ports, stimulus, corners.CORNERS["fast"])
    assert "x0 vdd 0 out0 in0 vdd iso_and_x1" in deck
    assert "x1 in1 0 out1 vdd vdd iso_and_x1" in deck
    assert "when v(out0)=1.188 cross=last" in deck


def test_missing_subckt():
    with pytest.raises(corners.CornerError):
        corners.read_netlist(CASES / "iso_and_x1.spice", CELL)


def test_missing_port():
    with pytest.raises(corners.CornerError):
        corners.write_deck(CELL, ["A", "X", "VDD", "VSS"], STIMULUS, SKEW_SF)


# command line

def test_missing_netlist(tmp_path):
    result = run(str(tmp_path / "none.spice"), "--cell", CELL, "--run-dir", str(tmp_path))
    assert result.returncode == 1
    assert "not found" in result.stderr


def test_missing_ngspice(tmp_path):
    env = dict(os.environ, PATH="")
    result = run("cells/lsup_xc_x1.cdl", "--cell", CELL, "--run-dir", str(tmp_path), env=env)
    assert result.returncode == 1
    assert "ngspice not found" in result.stderr


def fake_ngspice(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    return fake


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exited with 3"),
    ("exit 0", "no measurements"),
])
def test_ngspice_failure(tmp_path, script, message):
    fake = fake_ngspice(tmp_path, script)
    env = dict(os.environ, PATH=str(fake.parent))
    result = run("cells/lsup_xc_x1.cdl", "--cell", CELL, "--run-dir", str(tmp_path / "run"),
                 "--corners", "skew_sf", env=env)
    assert result.returncode == 1
    assert message in result.stdout


def test_ngspice_time_out(tmp_path, monkeypatch):
    fake = fake_ngspice(tmp_path, "exec /bin/sleep 5")
    monkeypatch.setattr(corners, "TIMEOUT", 1)
    ports, netlist = corners.read_netlist(ROOT / "cells" / "lsup_xc_x1.cdl", CELL)
    (edge,) = corners.run_corner(CELL, ports, netlist, STIMULUS, "skew_sf", tmp_path / "run", str(fake))
    assert not edge.passed
    assert "ran past" in edge.note


def test_unknown_cell(tmp_path):
    result = run("cells/lsup_xc_x1.cdl", "--cell", "nocell", "--run-dir", str(tmp_path / "run"))
    assert result.returncode == 1
    assert result.stderr == "corners: no stimulus for cell nocell\n"
    assert not (tmp_path / "run").exists()


def test_missing_spiceinit(tmp_path):
    fake = fake_ngspice(tmp_path, "exit 3")
    env = dict(os.environ, PATH=str(fake.parent), PDK_ROOT=str(tmp_path / "nokit"))
    result = run("cells/lsup_xc_x1.cdl", "--cell", CELL, "--run-dir", str(tmp_path / "run"), env=env)
    assert result.returncode == 1
    spiceinit = tmp_path / "nokit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert result.stderr == f"corners: {spiceinit} not found\n"
    assert not (tmp_path / "run").exists()


def test_unknown_corner(tmp_path):
    result = run("cells/lsup_xc_x1.cdl", "--cell", CELL, "--run-dir", str(tmp_path), "--corners", "nocorner")
    assert result.returncode == 1


def test_schematic_skew_sf(tmp_path):
    result = run("cells/lsup_xc_x1.cdl", "--cell", CELL, "--run-dir", str(tmp_path), "--corners", "skew_sf")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2 of 2 edges pass" in result.stdout
    assert (tmp_path / "skew_sf" / "ngspice.out").is_file()
