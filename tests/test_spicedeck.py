# ============================================================================
# test_spicedeck.py
# Reading printed values and failing on simulator errors
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicedeck  # noqa: E402

LOG = """
Circuit: * calibration
code = 1.300000e+01
points = 2.41000e+04
code = 1.400000e+01
idd_a = -4.213e-04
"""


def test_last_value_wins():
    assert spicedeck.value(LOG, "code") == 14


def test_negative_value_keeps_sign():
    assert spicedeck.value(LOG, "idd_a") == pytest.approx(-4.213e-4)


def test_missing_value_fails():
    with pytest.raises(spicedeck.SimulationError):
        spicedeck.value(LOG, "edge")


def test_garbled_value_fails():
    with pytest.raises(spicedeck.SimulationError):
        spicedeck.value("code = 1.3e+01x\n", "code")


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicedeck.SimulationError):
        spicedeck.environment()


def test_simulator_error_fails(tmp_path):
    with pytest.raises(spicedeck.SimulationError):
        spicedeck.run(tmp_path, "broken", "r1 a 0 1k\nx1 a b nosuchcell\n.op")


@pytest.mark.parametrize("code, high", [(14, {1, 2, 3}), (17, {0, 4})])
def test_code_drivers_set_each_bit(code, high):
    lines = spicedeck.code_drivers(1.2, code).split("\n")
    levels = {int(line[2]): float(line.split()[-1]) for line in lines if line.startswith("vb")}
    assert levels == {bit: 1.2 * (bit in high) for bit in range(5)}
