# ============================================================================
# test_merge_fingers.py
# Merged fingers of a small extraction
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(case, tmp_path):
    out = tmp_path / "sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(CASES / case), str(out)], capture_output=True, text=True)
    return result, out


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_on_one_pair_merge(tmp_path):
    result, out = run("merge_small.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out.read_text())["X0"]
    assert merged.split()[1:6] == ["a", "g", "m", "vss", "sg13_lv_nmos"]
    # the second finger has drain and source swapped, so its areas too
    for size in ("w=2u", "ng=2", "ad=0.4p", "as=0.6p", "pd=3.6u", "ps=5.2u", "l=0.5u"):
        assert size in merged.split()


def test_other_net_or_length_stays_apart(tmp_path):
    _, out = run("merge_small.spice", tmp_path)
    found = devices(out.read_text())
    assert "ng=1" in found["X2"].split() and found["X2"].split()[1] == "b"
    assert "l=1u" in found["X3"].split()
    assert "X5" in found


def test_shorted_dummies_dropped_others_kept(tmp_path):
    _, out = run("merge_small.spice", tmp_path)
    text = out.read_text()
    found = devices(text)
    assert "X4" not in found and "X6" not in found
    assert "X7" in found and "X8" in found
    assert "Cw0 a b 1.5e-15" in text and "Cw1 m vss 2e-16" in text


def test_garbled_transistor_fails(tmp_path):
    result, out = run("merge_garbled.spice", tmp_path)
    assert result.returncode != 0
    assert "unreadable transistor" in result.stderr
    assert not out.exists()
