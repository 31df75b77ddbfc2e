"""The corner runner and the sizing testbenches against a hand calculation.

The probes drive the 50 fF load through 10k on a rising edge and 20k on a falling one, so the
two edges differ by a factor of two and a swapped edge or a wrong threshold shows. For a 100 ps
input ramp of length T into a time constant tau, the output after the ramp is
1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau), with t from the start of the ramp. The switch
probe instead steps its output at the input's 50 % point.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "cases" / "crosscheck" / "rc_probe.spice"
SWITCH = ROOT / "tests" / "cases" / "crosscheck" / "switch_probe.spice"
RAMP = 100e-12
LOAD = 50e-15


def crossing(fraction, resistance):
    """Time from the input's 50 % point to the output reaching `fraction` of its step."""
    tau = resistance * LOAD
    scale = tau / RAMP * (math.exp(RAMP / tau) - 1)
    return tau * math.log(scale / (1 - fraction)) - RAMP / 2


def environment():
    kit = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return dict(os.environ, PDK_ROOT=str(kit), PDK="ihp-sg13g2")


def test_corner_runner_matches_hand_calculation(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "stilt.char.corners", str(PROBE), "--cell", "lsup_xc_x1",
         "--run-dir", str(tmp_path), "--corners", "typ"],
        cwd=ROOT, capture_output=True, text=True, env=environment())
    assert result.returncode == 0, result.stdout + result.stderr
    times = dict(re.findall(r"X (rise|fall) from A\s+([0-9.]+) ns", result.stdout))
    assert set(times) == {"rise", "fall"}, result.stdout
    assert float(times["rise"]) == pytest.approx(crossing(0.9, 10e3) * 1e9, rel=0.02)
    assert float(times["fall"]) == pytest.approx(crossing(0.9, 20e3) * 1e9, rel=0.02)


def run_bench(tmp_path, probe, cell, bench):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copyfile(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copyfile(probe, tmp_path / f"{cell}.spice")
    shutil.copyfile(ROOT / "benches" / bench, tmp_path / "deck.sp")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=environment())
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)}


def test_sizing_testbench_matches_hand_calculation(tmp_path):
    values = run_bench(tmp_path, PROBE, "lsup_xc_x1", "lsup_xc_x1_sizing.sp")
    assert values["delay_rise"] == pytest.approx(crossing(0.5, 10e3) * 1e9, rel=0.02)
    assert values["delay_fall"] == pytest.approx(crossing(0.5, 20e3) * 1e9, rel=0.02)
    # 3.3 V across 3.3 G, drawn from VDDH in both input states
    assert values["ivddh_a_low"] == pytest.approx(1e-9, rel=0.01)
    assert values["ivddh_a_high"] == pytest.approx(1e-9, rel=0.01)


def test_ccm_testbench_matches_hand_calculation(tmp_path):
    values = run_bench(tmp_path, SWITCH, "lsup_ccm_x1", "lsup_ccm_x1_sizing.sp")
    rise, fall = 10e3 * LOAD, 20e3 * LOAD
    assert values["delay_rise"] == pytest.approx(rise * math.log(2) * 1e9, rel=0.03)
    assert values["delay_fall"] == pytest.approx(fall * math.log(2) * 1e9, rel=0.03)
    assert values["ivddh_a_high"] == pytest.approx(1e-9, rel=0.01)

    # one full rise charges the load from VDDH, the fall returns it to VSS
    assert values["energy_vddh"] == pytest.approx(LOAD * 3.3 ** 2 * 1e12, rel=0.02)
    assert values["energy_vdd"] == pytest.approx(0, abs=1e-6)

    # 400 MHz: the first high half starts from 0 V, the lows settle to a periodic level
    half = 1.25e-9
    first_high = 1 - math.exp(-half / rise)
    settled_high = first_high / (1 - math.exp(-half / rise - half / fall))
    assert values["toggle_high"] == pytest.approx(first_high, abs=0.01)
    assert values["toggle_low"] == pytest.approx(settled_high * math.exp(-half / fall), abs=0.01)
