import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from stilt.char import corners, liberty
from stilt.layers import layer_index
from stilt.template import CELL_HEIGHT, SITE_WIDTH
from stilt.views import liberty as liberty_view

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TYP = corners.CORNERS["typ"]
PROBE = liberty.read_library(CASES / "library.toml")["switch_probe"]
(PROBE_ARC,) = liberty.arcs(PROBE)
SLEW = liberty.SLEWS[1]
LOAD = liberty.LOADS[1]
OR_PROBE = liberty.Cell("or_probe", "isolation", "A | !EN", {"A": "VDD", "EN": "VDD"}, {"X": "VDD"},
                        ("VDD",), ("VSS",), "A", "EN")


def values(name):
    text = (CASES / name).read_text()
    return liberty.measured(text, liberty.point_names(PROBE))


def figures(found):
    return liberty.point_figures(PROBE, PROBE_ARC, SLEW, LOAD, TYP, found)


def environment(**extra):
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return {**os.environ, "PDK_ROOT": str(kit), "PDK": "ihp-sg13g2", **extra}


def boundary_gds(folder, cell, sites):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layer_index(layout, "prBoundary")).insert(db.Box(0, 0, sites * SITE_WIDTH, CELL_HEIGHT))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))


def probe_inputs(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "switch_probe.spice").write_text((CASES / "switch_probe.spice").read_text())
    boundary_gds(tmp_path / "gds", "switch_probe", 4)
    return ["--library", str(CASES / "library.toml"), "--netlists", str(netlists),
            "--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "char")]


def run(arguments, env):
    return subprocess.run([sys.executable, "-m", "stilt.char.liberty", *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# measure parser

def test_point_output_read():
    found = values("point_pass.out")
    assert found["d1"] == pytest.approx(3.432799e-10)
    assert found["q1_vddh"] == pytest.approx(-2.48986e-13)
    result = figures(found)
    assert result["cell_rise"] == pytest.approx(0.3432799)
    assert result["cell_fall"] == pytest.approx(0.689861)
    assert result["rise_transition"] == pytest.approx(0.6931446)
    assert result["fall_transition"] == pytest.approx(1.386285)
    assert result["rise_capacitance"] == pytest.approx(0.002)
    assert result["fall_capacitance"] == pytest.approx(0.002)


@pytest.mark.parametrize("name", ["point_missing.out", "point_failed.out", "point_garbled.out"])
def test_unreadable_point_output(name):
    with pytest.raises(liberty.CharError):
        values(name)


def test_failed_measure_is_named():
    with pytest.raises(liberty.CharError, match="no value for s2"):
        values("point_failed.out")


# limits of one point

@pytest.mark.parametrize("name, share, high", [
    ("v0", 0.1, False),
    ("v1", 0.9, True),
    ("v2", 0.1, False),
])
def test_settling_limit(name, share, high):
    found = values("point_pass.out")
    limit = share * TYP.vddh
    inside, outside = (limit + 1e-3, limit - 1e-3) if high else (limit - 1e-3, limit + 1e-3)
    figures({**found, name: inside})
    with pytest.raises(liberty.CharError, match="not settled"):
        figures({**found, name: outside})


@pytest.mark.parametrize("name", ["d1", "d2"])
def test_delay_limit(name):
    # a delay may be negative down to half the input ramp, where the input starts to move
    found = values("point_pass.out")
    half_ramp = liberty.timing(SLEW)[0] / 2
    assert figures({**found, name: -half_ramp + 1e-13})
    with pytest.raises(liberty.CharError, match="before the input began to move"):
        figures({**found, name: -half_ramp - 1e-13})


@pytest.mark.parametrize("name", ["s1", "s2"])
def test_transition_limit(name):
    found = values("point_pass.out")
    assert figures({**found, name: 1e-13})
    with pytest.raises(liberty.CharError, match="not positive"):
        figures({**found, name: 0.0})


@pytest.mark.parametrize("name, sign", [("qin1", -1), ("qin2", 1)])
def test_capacitance_limit(name, sign):
    found = values("point_pass.out")
    assert figures({**found, name: sign * 1e-19})
    with pytest.raises(liberty.CharError, match="not a positive capacitance"):
        figures({**found, name: -sign * 1e-19})


# 2.4 fC and 3.6 fC on a 1.2 V input
@pytest.mark.parametrize("rise_charge, fall_charge", [(2.4e-15, 3.6e-15), (3.6e-15, 2.4e-15)])
def test_unequal_input_charge(rise_charge, fall_charge):
    result = figures({**values("point_pass.out"), "qin1": -rise_charge, "qin2": fall_charge})
    assert result["rise_capacitance"] == pytest.approx(rise_charge / 1.2 * 1e12)
    assert result["fall_capacitance"] == pytest.approx(fall_charge / 1.2 * 1e12)


def test_negative_unate_edges():
    inverter = liberty.Cell("inv", "isolation", "!A", {"A": "VDD"}, {"X": "VDD"}, ("VDD",), ("VSS",), "A", "")
    (arc,) = liberty.arcs(inverter)
    assert arc.sense == "negative_unate"
    found = {"d1": 1e-10, "d2": 2e-10, "s1": 3e-10, "s2": 4e-10, "v0": 1.2, "v1": 0.0, "v2": 1.2,
             "qin1": -1.2e-15, "qin2": 1.2e-15, "q1_vdd": -1e-15, "q2_vdd": -1.2 * LOAD - 2e-15}
    result = liberty.point_figures(inverter, arc, SLEW, LOAD, TYP, found)
    assert result["cell_fall"] == pytest.approx(0.1)
    assert result["cell_rise"] == pytest.approx(0.2)
    assert result["fall_transition"] == pytest.approx(0.3)
    assert result["rise_transition"] == pytest.approx(0.4)
    # the load's charge is taken off the rising output's window only
    assert result["energy"]["VDD"]["fall"] == pytest.approx(1.2e-3)
    assert result["energy"]["VDD"]["rise"] == pytest.approx(2.4e-3)
    assert result["windows"]["fall"][1] == "A" and result["windows"]["rise"][1] == "!A"
    with pytest.raises(liberty.CharError, match="not settled"):
        liberty.point_figures(inverter, arc, SLEW, LOAD, TYP, {**found, "v0": 0.0})


# negative-unate arc of an isolation OR

def test_negative_unate_deck():
    # EN rises with A held low, so X falls in the first window and rises in the second
    a_arc, en_arc = liberty.arcs(OR_PROBE)
    ports = ["A", "EN", "X", "VDD", "VSS"]
    assert liberty.point_deck(OR_PROBE, ports, en_arc, SLEW, LOAD, TYP) == (CASES / "or_probe_en_deck.sp").read_text()

    deck = liberty.point_deck(OR_PROBE, ports, a_arc, SLEW, LOAD, TYP).splitlines()
    assert "vside_en side_en 0 1.2" in deck and "x0 in side_en out vdd 0 or_probe" in deck
    assert ".meas tran d1 trig v(in) val=0.6 td=0 rise=1 targ v(out) val=0.6 td=5e-10 rise=1" in deck


# the stand-in pulls X up through 10k and down through 20k into 50 fF, so a rise is a 0.5 ns RC
# step and a fall a 1 ns one, whichever input moves
@pytest.mark.parametrize("pin, first, first_state, second_state", [
    ("A", "rise", "A & EN", "!A & EN"),
    ("EN", "fall", "!A & EN", "!A & !EN"),
])
def test_isolation_or_point_through_ngspice(tmp_path, pin, first, first_state, second_state):
    (arc,) = [arc for arc in liberty.arcs(OR_PROBE) if arc.pin == pin]
    ports, netlist = corners.read_netlist(CASES / "or_probe.spice", "or_probe")
    folder = liberty.prepare_folder(tmp_path / "run")
    (folder / "or_probe.spice").write_text(netlist)
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice not found on PATH"
    job = liberty.Job(OR_PROBE, ports, TYP, arc, 0, 1, 1)
    result = liberty.run_job(job, folder, ngspice)

    second = "fall" if first == "rise" else "rise"
    step = {"rise": 10e3 * LOAD * 1e9, "fall": 20e3 * LOAD * 1e9}
    for edge in ("rise", "fall"):
        assert result[f"cell_{edge}"] == pytest.approx(math.log(2) * step[edge], rel=0.01, abs=5e-3), edge
        assert result[f"{edge}_transition"] == pytest.approx(math.log(4) * step[edge], rel=0.01, abs=1e-3), edge
    assert result["windows"][first][1] == first_state
    assert result["windows"][second][1] == second_state
    capacitance = {"A": 0.002, "EN": 0.003}[pin]
    assert result["rise_capacitance"] == pytest.approx(capacitance, rel=0.01)
    assert result["fall_capacitance"] == pytest.approx(capacitance, rel=0.01)


# leakage

def leakage_values(low_vdd, high_vdd):
    return {"l0_vdd": -low_vdd, "l0_vddh": -1e-9, "o0_x": 0.0,
            "l1_vdd": -high_vdd, "l1_vddh": -1e-9, "o1_x": TYP.vddh}


def test_leakage_output_read():
    found = liberty.measured((CASES / "leakage_pass.out").read_text(), liberty.leakage_names(PROBE))
    states = liberty.leakage_figures(PROBE, TYP, found)
    assert states[1]["by_supply_pw"]["VDD"] == pytest.approx(1.2e6, rel=1e-3)
    with pytest.raises(liberty.CharError, match="no value for l0_vdd"):
        liberty.measured((CASES / "point_pass.out").read_text(), liberty.leakage_names(PROBE))


def test_leakage_states():
    states = liberty.leakage_figures(PROBE, TYP, leakage_values(0.0, 1e-9))
    assert [state["when"] for state in states] == ["!A", "A"]
    assert states[0]["power_pw"] == pytest.approx(3300)
    assert states[1]["by_supply_pw"] == pytest.approx({"VDD": 1200, "VDDH": 3300})


@pytest.mark.parametrize("first, second", [(100.0, 300.0), (300.0, 100.0)])
def test_leakage_default_is_the_mean(first, second):
    states = [{"when": "!A", "power_pw": first}, {"when": "A", "power_pw": second}]
    assert liberty.leakage_default(states) == pytest.approx(200.0)
    assert liberty.leakage_default(list(reversed(states))) == pytest.approx(200.0)


def test_leakage_default_needs_states():
    with pytest.raises(liberty.CharError):
        liberty.leakage_default([])


def test_negative_leakage_limit():
    # 3.3 V x 1 nA from VDDH against 1.2 V x 2.75 nA returned into VDD
    assert liberty.leakage_figures(PROBE, TYP, leakage_values(0.0, -2.74e-9))
    with pytest.raises(liberty.CharError, match="negative leakage"):
        liberty.leakage_figures(PROBE, TYP, leakage_values(0.0, -2.76e-9))


@pytest.mark.parametrize("current, kept", [(-0.99e-15, 0.0), (0.99e-15, 0.0), (-1.01e-15, -1.01e-15), (1.01e-15, 1.01e-15)])
def test_leakage_current_floor(current, kept):
    states = liberty.leakage_figures(PROBE, TYP, leakage_values(0.0, current))
    assert states[1]["by_supply_pw"]["VDD"] == pytest.approx(kept * TYP.vdd * 1e12, abs=1e-9)


def test_leakage_output_level_limit():
    found = leakage_values(0.0, 0.0)
    assert liberty.leakage_figures(PROBE, TYP, {**found, "o1_x": 0.9 * TYP.vddh + 1e-3})
    with pytest.raises(liberty.CharError, match="not the level"):
        liberty.leakage_figures(PROBE, TYP, {**found, "o1_x": 0.9 * TYP.vddh - 1e-3})
    with pytest.raises(liberty.CharError, match="not the level"):
        liberty.leakage_figures(PROBE, TYP, {**found, "o0_x": 0.1 * TYP.vddh + 1e-3})


def test_leakage_taken_off_over_the_window():
    result = figures(values("point_pass.out"))
    length, when = result["windows"]["rise"]
    assert when == "A" and length == pytest.approx(SLEW / liberty.RAMP_SHARE + liberty.HOLD)
    states = [{"when": "!A", "by_supply_pw": {"VDD": 0.0, "VDDH": 1e3}},
              {"when": "A", "by_supply_pw": {"VDD": 2e3, "VDDH": 5e3}}]
    for order in (states, list(reversed(states))):
        energy = liberty.internal_energy(result, "VDDH", "rise", order)
        assert energy == pytest.approx(result["energy"]["VDDH"]["rise"] - 5e3 * length)
    with pytest.raises(liberty.CharError, match="no leakage state"):
        liberty.internal_energy(result, "VDDH", "rise", states[:1])


def test_load_charge_follows_the_measured_swing():
    found = values("point_pass.out")
    full = figures(found)["energy"]["VDDH"]["rise"]
    short = figures({**found, "v1": 0.95 * TYP.vddh})["energy"]["VDDH"]["rise"]
    assert short - full == pytest.approx(LOAD * 0.05 * TYP.vddh ** 2 * 1e12)


# capacitance pick

@pytest.mark.parametrize("rise, fall", [(2.0, 3.0), (3.0, 2.0)])
def test_capacitance_is_the_greater_edge(rise, fall):
    assert liberty.pin_capacitance([(rise, fall)])["capacitance_pf"] == 3.0


def test_capacitance_greatest_over_arcs():
    points = [(2.0, 1.0), (1.5, 2.5)]
    for order in (points, list(reversed(points))):
        result = liberty.pin_capacitance(order)
        assert result == {"capacitance_pf": 2.5, "rise_capacitance_pf": 2.0, "fall_capacitance_pf": 2.5}


# functions, arcs and the library table

def test_arcs_of_the_isolation_and():
    cell = liberty.read_library(ROOT / "cells" / "library.toml")["iso_and_x1"]
    found = [(arc.pin, arc.output, arc.sense, arc.when) for arc in liberty.arcs(cell)]
    assert found == [("A", "X", "positive_unate", "EN"), ("EN", "X", "positive_unate", "A")]


def test_arcs_of_an_isolation_or():
    cell = liberty.Cell("or", "isolation", "A | !EN", {"A": "VDD", "EN": "VDD"}, {"X": "VDD"},
                        ("VDD",), ("VSS",), "A", "EN")
    found = [(arc.pin, arc.sense, arc.when) for arc in liberty.arcs(cell)]
    assert found == [("A", "positive_unate", "EN"), ("EN", "negative_unate", "!A")]


@pytest.mark.parametrize("text, state, value", [
    ("A & EN", {"A": 1, "EN": 0}, 0),
    ("A EN", {"A": 1, "EN": 1}, 1),
    ("A * !EN + B'", {"A": 1, "EN": 0, "B": 1}, 1),
    ("A + B & EN", {"A": 1, "EN": 0, "B": 1}, 1),
    ("(A + B) & EN", {"A": 1, "EN": 0, "B": 1}, 0),
    ("A ^ B", {"A": 1, "EN": 0, "B": 1}, 0),
    ("!(A | B)", {"A": 0, "EN": 0, "B": 0}, 1),
])
def test_function(text, state, value):
    assert liberty.Function(text, state)(state) == value


@pytest.mark.parametrize("text", ["", "A &", "A & Q", "(A | B", "A ) B", "A $ B", "1"])
def test_bad_function(text):
    with pytest.raises(liberty.CharError):
        cell = liberty.Cell("c", "isolation", text, {"A": "VDD", "B": "VDD"}, {"X": "VDD"},
                            ("VDD",), ("VSS",), "A", "")
        liberty.arcs(cell)


def test_library_matches_the_schematics():
    cells = liberty.read_library(ROOT / "cells" / "library.toml")
    assert list(cells) == ["iso_and_x1", "lsup_xc_x1", "lsdn_x1", "lsup_ccm_x1"]
    for name, cell in cells.items():
        ports, _ = corners.read_netlist(ROOT / "cells" / f"{name}.cdl", name)
        liberty.check_ports(cell, ports)
    assert cells["lsdn_x1"].inputs == {"A": "VDDH"} and cells["lsdn_x1"].power == ("VDD",)


@pytest.mark.parametrize("name, message", [
    ("no_library.toml", "no such file"),
    ("garbled_library.toml", "not TOML"),
    ("missing_key_library.toml", "no ground"),
    ("output_supply_library.toml", "not a power pin"),
])
def test_bad_library(name, message):
    with pytest.raises(liberty.CharError, match=message):
        liberty.read_library(CASES / name)


def test_port_not_in_library():
    with pytest.raises(liberty.CharError, match="no port VDDH"):
        liberty.check_ports(PROBE, ["A", "X", "VDD", "VSS"])
    with pytest.raises(liberty.CharError, match="not in the library"):
        liberty.check_ports(PROBE, ["A", "X", "VDD", "VDDH", "VSS", "B"])


# command line, with a stand-in for ngspice

def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + script + "\n")
    fake.chmod(0o755)
    return folder


def replay(point):
    # prints the stored leakage output for the leakage deck and POINT for every other deck
    return (f'case "$2" in *leakage*) /bin/cat {CASES / "leakage_pass.out"} ;; '
            f'*) /bin/cat {CASES / point} ;; esac')


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exited with 3"),
    ("exit 0", "no measurements"),
    (f"/bin/cat {CASES / 'point_failed.out'}", "no value for l0_vdd"),
    (replay("point_failed.out"), "no value for s2"),
])
def test_failed_run_writes_nothing(tmp_path, script, message):
    arguments = probe_inputs(tmp_path)
    target = tmp_path / "char" / f"{TYP.name}.json"
    target.parent.mkdir()
    target.write_text("{}")
    bin_folder = fake_ngspice(tmp_path, script)
    result = run(["--corner", "typ", "--workers", "2", *arguments], environment(PATH=str(bin_folder)))
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert lines[0].startswith(f"stilt: char: switch_probe {TYP.name} ")
    assert not target.exists()
    assert not target.with_name(target.name + ".tmp").exists()


# 3.6 fC against 2.4 fC on a 1.2 V input, in both orders
@pytest.mark.parametrize("point, rise, fall", [
    ("point_rise_charge_greater.out", 0.003, 0.002),
    ("point_fall_charge_greater.out", 0.002, 0.003),
])
def test_unequal_charge_reaches_liberty(tmp_path, point, rise, fall):
    arguments = probe_inputs(tmp_path)
    bin_folder = fake_ngspice(tmp_path, replay(point))
    result = run(["--corner", "typ", "--workers", "2", *arguments], environment(PATH=str(bin_folder)))
    assert result.returncode == 0, result.stderr
    characterised = tmp_path / "char" / f"{TYP.name}.json"
    pin = json.loads(characterised.read_text())["cells"]["switch_probe"]["inputs"]["A"]
    assert pin == pytest.approx({"capacitance_pf": 0.003, "rise_capacitance_pf": rise, "fall_capacitance_pf": fall})

    written = tmp_path / "probe.lib"
    assert liberty_view.main([str(characterised), "--cells", str(CASES / "library.toml"),
                              "--lef-dir", str(CASES / "lef"), "-o", str(written)]) == 0
    text = written.read_text()
    block = text[text.index("pin (A) {"):]
    block = block[:block.index("}")]
    for key, value in (("capacitance", 0.003), ("rise_capacitance", rise), ("fall_capacitance", fall)):
        assert f"      {key} : {value:g};" in block.splitlines(), key


def test_point_named_in_failure(tmp_path):
    arguments = probe_inputs(tmp_path)
    bin_folder = fake_ngspice(tmp_path, replay("point_garbled.out"))
    result = run(["--corner", "slow", "--workers", "1", "--cells", "switch_probe", *arguments],
                 environment(PATH=str(bin_folder)))
    assert result.returncode == 1
    # one worker runs the leakage deck first, then the first point
    assert result.stderr.startswith(
        "stilt: char: switch_probe slow_1p08V_3p0V_125C A->X slew 0.02 ns load 5 fF: cannot read")


def test_time_out_fails(tmp_path, monkeypatch, capsys):
    arguments = probe_inputs(tmp_path)
    bin_folder = fake_ngspice(tmp_path, "exec /bin/sleep 5")
    monkeypatch.setattr(liberty, "TIMEOUT", 1)
    monkeypatch.setenv("PATH", str(bin_folder))
    assert liberty.main(["--corner", "typ", "--workers", "4", *arguments]) == 1
    assert "ran past 1 s" in capsys.readouterr().err
    assert not (tmp_path / "char" / f"{TYP.name}.json").exists()


@pytest.mark.parametrize("extra, message", [
    (["--cells", "nocell"], "nocell not in"),
    (["--workers", "0"], "at least 1"),
])
def test_bad_arguments(tmp_path, extra, message):
    result = run(["--corner", "typ", *probe_inputs(tmp_path), *extra], environment())
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_kit(tmp_path):
    result = run(["--corner", "typ", *probe_inputs(tmp_path)], environment(PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 1
    assert ".spiceinit not found" in result.stderr


def test_missing_netlist(tmp_path):
    arguments = probe_inputs(tmp_path)
    (tmp_path / "netlists" / "switch_probe.spice").unlink()
    result = run(["--corner", "typ", *arguments], environment())
    assert result.returncode == 1
    assert "not found" in result.stderr


def test_missing_layout(tmp_path):
    arguments = probe_inputs(tmp_path)
    (tmp_path / "gds" / "switch_probe.gds").unlink()
    result = run(["--corner", "typ", *arguments], environment())
    assert result.returncode == 1
    assert "switch_probe.gds: file not found" in result.stderr


# cross-check against a hand calculation, through ngspice

def test_switch_probe_matches_hand_calculation(tmp_path):
    result = run(["--corner", "typ", *probe_inputs(tmp_path)], environment())
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"switch_probe {TYP.name}: 17 simulations" in result.stdout
    data = json.loads((tmp_path / "char" / f"{TYP.name}.json").read_text())
    cell = data["cells"]["switch_probe"]
    assert cell["area_um2"] == pytest.approx(4 * 0.48 * 7.56)

    # the switch flips at the input's 50 % point, so each edge is a plain RC step; it flips inside
    # one time step, which puts up to half the 10 ps maximum step on a delay
    (arc,) = cell["arcs"]
    for s, slew in enumerate(data["slews_ns"]):
        for l, load in enumerate(data["loads_pf"]):
            rise, fall = 10e3 * load * 1e-3, 20e3 * load * 1e-3
            point = f"slew {slew} ns, load {load} pF"
            assert arc["cell_rise"][s][l] == pytest.approx(math.log(2) * rise, rel=0.01, abs=5e-3), point
            assert arc["cell_fall"][s][l] == pytest.approx(math.log(2) * fall, rel=0.01, abs=5e-3), point
            assert arc["rise_transition"][s][l] == pytest.approx(math.log(4) * rise, rel=0.01, abs=1e-3), point
            assert arc["fall_transition"][s][l] == pytest.approx(math.log(4) * fall, rel=0.01, abs=1e-3), point

            # 10 fF to 3.3 V from VDDH on a rise and 20 fF to 1.2 V from VDD on a fall; the 1 uA
            # that VDD draws while A is high starts and stops half a ramp after the windows do
            ramp = slew / liberty.RAMP_SHARE
            late = 1.2e-6 * ramp * 1e-9 / 2 * 1e12
            energy = arc["internal_power"]
            assert energy["VDDH"]["rise"][s][l] == pytest.approx(10e-3 * 3.3 ** 2, rel=0.04), point
            assert energy["VDDH"]["fall"][s][l] == pytest.approx(0, abs=1e-3), point
            assert energy["VDD"]["fall"][s][l] == pytest.approx(20e-3 * 1.2 ** 2 + late, rel=0.04), point
            assert energy["VDD"]["rise"][s][l] == pytest.approx(-late, abs=1e-4), point

    assert cell["inputs"]["A"] == pytest.approx(
        {"capacitance_pf": 0.002, "rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.002}, rel=0.01)
    low, high = cell["leakage"]
    assert low["when"] == "!A" and high["when"] == "A"
    assert low["by_supply_pw"] == pytest.approx({"VDD": 0, "VDDH": 3.3e6}, rel=0.01, abs=10)
    assert high["by_supply_pw"] == pytest.approx({"VDD": 1.2e6, "VDDH": 3.3e6}, rel=0.01)
    assert cell["leakage_default_pw"] == pytest.approx(3.9e6, rel=0.01)
