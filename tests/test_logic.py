# ============================================================================
# test_logic.py
# Log readers of the logic bench and the reset test
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- logic bench
def test_clean_log():
    assert logic.summary(case("logic_pass.log")) == (146, 1066, [])


def test_failures_listed():
    cases, checks, lines = logic.summary(case("logic_two.log"))
    assert len(lines) == 2
    assert lines[1] == "FAIL dead_master: code 16 after the watchdog, expected 14"


def test_unlisted_failure_fails():
    with pytest.raises(ValueError):
        logic.summary(case("logic_unlisted.log"))


def test_cut_log_fails():
    with pytest.raises(ValueError):
        logic.summary(case("logic_cut.log"))
    with pytest.raises(ValueError):
        logic.summary("cases = 0\nchecks = 0\nfailures = 0\n")


# ---------------------------------------------------------------- reset test
def test_reset_known_answer():
    assert reset.unknown_outputs(case("reset_clean.log")) == 0
    assert reset.unknown_outputs(case("reset_three.log")) == 3


def test_reset_needs_unknown_start():
    with pytest.raises(ValueError):
        reset.unknown_outputs(case("reset_known_before.log"))


def test_cut_reset_log_fails():
    with pytest.raises(ValueError):
        reset.unknown_outputs(case("reset_cut.log"))
