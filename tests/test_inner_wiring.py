# ============================================================================
# test_inner_wiring.py
# Inner wiring of units and amplifiers in a small extraction
# ============================================================================
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "inner_small.spice"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "inner_wiring.py"), str(path)],
                          capture_output=True, text=True)


def figures(text):
    rows = {m[1]: float(m[2]) for m in re.finditer(r"^(x\w+)\s+(?:unit|CMFB amplifier)\s+([0-9.]+)$", text, re.M)}
    worst = re.search(r"^worst unit: (\w+) ([0-9.]+) fF$", text, re.M)
    return rows, (worst[1], float(worst[2]))


def test_known_answer():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    rows, worst = figures(result.stdout)
    # xg1: 1 fF, 2 fF between two of its inner nets counted once, 0.5 fF on the midpoint
    assert rows == {"xg1": pytest.approx(3.5), "xg2": pytest.approx(7.5), "xcm1": pytest.approx(1.5)}
    assert worst == ("xg2", pytest.approx(7.5))


def test_worst_in_the_other_order(tmp_path):
    swapped = tmp_path / "swapped.spice"
    text = CASE.read_text().replace("xg1_", "xgT_").replace("xg2_", "xg1_").replace("xgT_", "xg2_")
    swapped.write_text(text)
    result = run(swapped)
    assert result.returncode == 0, result.stderr
    rows, worst = figures(result.stdout)
    assert rows["xg1"] == pytest.approx(7.5) and rows["xg2"] == pytest.approx(3.5)
    assert worst == ("xg1", pytest.approx(7.5))


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0 and "inner_wiring" in result.stderr
    assert result.stdout == ""


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("2.0e-15", "2.0e-1x5"))
    result = run(garbled)
    assert result.returncode != 0 and "unreadable value" in result.stderr


def test_unit_without_an_inner_net_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in CASE.read_text().splitlines() if "xg2_b2" not in line) + "\n")
    result = run(cut)
    assert result.returncode != 0 and "xg2" in result.stderr and "b2" in result.stderr


def test_extraction_without_capacitors_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("C")) + "\n")
    result = run(bare)
    assert result.returncode != 0 and "no parasitic capacitors" in result.stderr
