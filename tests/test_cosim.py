# ============================================================================
# test_cosim.py
# Tuning logic in ngspice co-simulation, three fixed oscillators
# ============================================================================
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def figures():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "smoke"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert found, "the smoke deck printed no figure"
    return {name: float(value) for name, value in found.items()}


def test_fast_master_keeps_every_bit(figures):
    assert (figures["fast_code"], figures["fast_done"]) == (31, 1)
    assert figures["fast_cal_us"] == pytest.approx(48.85, abs=0.2)


def test_slow_master_clears_every_bit(figures):
    assert (figures["slow_code"], figures["slow_done"]) == (0, 1)
    assert figures["slow_cal_us"] == pytest.approx(51.41, abs=0.2)


def test_stuck_master_trips_watchdog(figures):
    assert (figures["stuck_code"], figures["stuck_done"], figures["stuck_osc_en"]) == (14, 0, 0)
    assert figures["stuck_watchdog_us"] == pytest.approx(24.16, abs=0.2)
