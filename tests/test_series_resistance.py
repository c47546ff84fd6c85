# ============================================================================
# test_series_resistance.py
# Elmore series resistance of RC networks
# ============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import series_resistance as sr  # noqa: E402

LADDER = ROOT / "tests" / "cases" / "rc_ladder.spice"


def ladder(sections, ohms=1.0, farads=1e-12):
    """Laplacian and loads of a uniform ladder, node 0 the drive end without load."""
    size = sections + 1
    lap = np.zeros((size, size))
    for k in range(sections):
        for i, j in ((k, k + 1), (k + 1, k)):
            lap[i, i] += 1 / ohms
            lap[i, j] -= 1 / ohms
    load = np.array([0.0] + [farads] * sections)
    return lap, load


def test_uniform_ladder_from_its_end():
    lap, load = ladder(10)
    # the sum of min(i, j) ohm over every pair of the ten loads, 385, over 10 squared
    assert sr.effective(lap, load, {0}) == pytest.approx(3.85, rel=1e-9)
    # from the first loaded node the shared path is one ohm shorter for every pair
    assert sr.effective(lap, load, {1}) == pytest.approx(2.85, rel=1e-9)
    lap, load = ladder(1000, ohms=0.001)
    assert sr.effective(lap, load, {0}) == pytest.approx(1 / 3, rel=2e-3)


def test_best_node_of_a_ladder_is_its_middle():
    lap, load = ladder(1000, ohms=0.001)
    # two halves in parallel, each a third of half the line: a twelfth
    assert sr.best(lap, load) == pytest.approx(1 / 12, rel=5e-3)


def test_worst_terminal_in_both_orders():
    lap, load = ladder(10)
    middle, end = sr.effective(lap, load, {5}), sr.effective(lap, load, {1})
    assert end > 2 * middle
    assert max(sr.effective(lap, load, {node}) for node in (1, 5)) == end
    assert max(sr.effective(lap, load, {node}) for node in (5, 1)) == end


def test_netlist_figures_and_differential_count():
    text = LADDER.read_text()
    resistors, capacitors, terminals, ports = sr.read(text)
    # diffusions are terminals, a gate is not
    assert ports[:2] == ["v1p", "v1n"] and "v1p__n3" in terminals and "v1p__d" not in terminals
    found = sr.loads("v1p", "v1n", capacitors + [("v1p__n10", "v1n__n10", 1e-12)])
    # a capacitor to the other side counts twice
    assert found["v1p__n10"] == pytest.approx(3e-12) and found["v1p__n1"] == pytest.approx(1e-12)


def test_missing_net_or_unjoined_piece_fails():
    text = LADDER.read_text()
    with pytest.raises(sr.NetlistError):
        sr.series(text)  # no ap or an in the case
    lap, load = ladder(4)
    lap[4, :] = 0
    lap[:, 4] = 0
    with pytest.raises(sr.NetlistError):
        sr.effective(lap, load, {0})


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt core v1p v1n\nRw0 v1p v1p__n1 one\n.ends core\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "series_resistance.py"), str(bad)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unreadable value" in result.stderr


def test_ladder_netlist_known_answer(monkeypatch):
    monkeypatch.setattr(sr, "PAIRS", [("v1p", "v1n")])
    rows = {row["net"]: row for row in sr.series(LADDER.read_text())}
    assert rows["v1p"]["port_ohm"] == pytest.approx(3.85, rel=1e-6)
    assert rows["v1p"]["side_pf"] == pytest.approx(10.0, rel=1e-9)
    assert rows["v1p"]["limit_ohm"] == pytest.approx(1 / (1000 * 2 * np.pi * 3.2e6 * 10e-12), rel=1e-9)
    # the transistor's drain sits three sections in, its source at the port
    assert rows["v1p"]["worst_terminal_ohm"] == pytest.approx(3.85, rel=1e-6)
    assert rows["v1p"]["best_ohm"] < rows["v1p"]["port_ohm"]
