# ============================================================================
# test_flow.py
# Report readers of the flow bench
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- router and DRC
def test_router_takes_the_last_iteration():
    assert flow.router_violations(case("flow_route_clean.log")) == 0
    assert flow.router_violations(case("flow_route_left.log")) == 14


def test_router_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.router_violations(case("flow_route_none.log"))


def test_drc_markers_counted():
    assert flow.drc_markers(case("flow_drc_two.rpt")) == 2
    assert flow.drc_markers(case("flow_drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        flow.drc_markers(case("flow_drc_garbled.rpt"))
    with pytest.raises(ValueError):
        flow.drc_markers("no marker here\n")


# ---------------------------------------------------------------- timing
def test_slack_known_answer():
    text = case("flow_slack_fast.log")
    assert flow.worst_slack(text, "max") == pytest.approx(49.4223)
    assert flow.worst_slack(text, "min") == pytest.approx(0.0930)


def test_slack_without_paths_or_garbled_fails():
    with pytest.raises(ValueError):
        flow.worst_slack(case("flow_slack_none.log"), "max")
    with pytest.raises(ValueError):
        flow.worst_slack(case("flow_slack_garbled.log"), "min")
    with pytest.raises(ValueError):
        flow.worst_slack("", "max")


def test_worst_corner_in_both_orders():
    assert flow.worst({"slow": 0.5063, "fast": 0.0930}) == pytest.approx(0.0930)
    assert flow.worst({"slow": -0.2, "fast": 0.4}) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        flow.worst({})


def test_check_setup_findings():
    assert flow.setup_findings("figure setup_checked 1\nworst slack max 1\n") == []
    found = flow.setup_findings("Warning: There is 1 unclocked register/latch pin.\nfigure setup_checked 1\n")
    assert found == ["Warning: There is 1 unclocked register/latch pin."]
    with pytest.raises(ValueError):
        flow.setup_findings("Error: sta stopped\n")


# ---------------------------------------------------------------- area and power
def test_power_known_answer():
    assert flow.total_power(case("flow_power.log")) == pytest.approx(5.81e-5)


def test_cut_power_report_fails():
    with pytest.raises(ValueError):
        flow.total_power(case("flow_power_cut.log"))


def test_tagged_figure():
    assert flow.tagged("figure area_um2 5597.23\n", "area_um2") == pytest.approx(5597.23)
    with pytest.raises(ValueError):
        flow.tagged("figure area_um2 5597.23\nfigure area_um2 1.0\n", "area_um2")
    with pytest.raises(ValueError):
        flow.tagged("figure area_um2 nan\n", "area_um2")
