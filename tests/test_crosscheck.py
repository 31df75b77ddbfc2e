"""The corner runner and the sizing testbench against a hand calculation.

The probe drives the 50 fF load through 10k on a rising edge and 20k on a falling one, so the
two edges differ by a factor of two and a swapped edge or a wrong threshold shows. For a 100 ps
input ramp of length T into a time constant tau, the output after the ramp is
1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau), with t from the start of the ramp.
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


def test_sizing_testbench_matches_hand_calculation(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    kit = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copyfile(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    shutil.copyfile(PROBE, tmp_path / "lsup_xc_x1.spice")
    shutil.copyfile(ROOT / "benches" / "lsup_xc_x1_sizing.sp", tmp_path / "deck.sp")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=environment())
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)}
    assert values["delay_rise"] == pytest.approx(crossing(0.5, 10e3) * 1e9, rel=0.02)
    assert values["delay_fall"] == pytest.approx(crossing(0.5, 20e3) * 1e9, rel=0.02)
    # 3.3 V across 3.3 G, drawn from VDDH in both input states
    assert values["ivddh_a_low"] == pytest.approx(1e-9, rel=0.01)
    assert values["ivddh_a_high"] == pytest.approx(1e-9, rel=0.01)
