# ============================================================================
# test_mismatch_table.py
# Ratio spread of mismatch runs from small sample logs
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "mismatch_sample.log"
DRIFTING = ROOT / "tests" / "cases" / "mismatch_sample_drifting.log"
PRINTED = "ratio = 7.5458891101e-01"


def make_run(folder, ratios):
    """One run folder whose sample logs print the given ratios."""
    text = SAMPLE.read_text()
    assert PRINTED in text
    for k, value in enumerate(ratios, 1):
        sample = folder / "spec" / "mismatch" / f"tt_sample_{k}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(text.replace(PRINTED, f"ratio = {value:.10e}"))


def table(rundir, samples, *runs):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch_table.py"),
                           "--samples", str(samples), "--command", "make mismatch-contributors",
                           "--core", "extracted core", str(rundir), *runs],
                          capture_output=True, text=True)


def rows(text):
    lines = text.splitlines()
    assert lines[0].startswith("# made by make mismatch-contributors")
    assert "3 samples at tt, extracted core" in lines[0]
    out = {}
    for line in lines[2:]:
        name, _, samples, mean, rel, share = line.split(",")
        out[name] = (int(samples), float(mean) if mean else None, float(rel), float(share))
    return out


@pytest.fixture
def runs(tmp_path):
    # whole: mean 0.76, sigma 0.01; a: mean 0.75, sigma 0.006; b: mean 0.75, sigma 0.003
    make_run(tmp_path / "plain", [0.75, 0.76, 0.77])
    make_run(tmp_path / "a", [0.744, 0.750, 0.756])
    make_run(tmp_path / "b", [0.753, 0.750, 0.747])
    return tmp_path


def test_known_answer(runs):
    result = table(runs, 3, "plain", "a", "b")
    assert result.returncode == 0, result.stderr
    got = rows(result.stdout)
    assert list(got) == ["plain", "a", "b", "rss of groups"]
    assert got["plain"] == (3, pytest.approx(0.76), pytest.approx(100 / 76, abs=1e-3), pytest.approx(100.0))
    assert got["a"][2] == pytest.approx(0.8, abs=1e-3)
    assert got["b"][2] == pytest.approx(0.4, abs=1e-3)
    assert got["a"][3] == pytest.approx(100 * (0.8 * 0.76) ** 2, abs=0.1)
    assert got["rss of groups"][2] == pytest.approx(0.894, abs=1e-3)
    # the real log as printed by the bench, twice with another value
    make_run(runs / "real", [0.7545889110, 0.7531002125])
    result = table(runs, 2, "real", "real")
    assert result.returncode == 0, result.stderr
    assert "real,every device,2,0.75384,0.140,100.0" in result.stdout


def test_groups_in_either_order(runs):
    first = rows(table(runs, 3, "plain", "a", "b").stdout)
    second = rows(table(runs, 3, "plain", "b", "a").stdout)
    assert list(second) == ["plain", "b", "a", "rss of groups"]
    assert first["rss of groups"] == second["rss of groups"]
    assert first["a"] == second["a"] and first["b"] == second["b"]


def test_sample_without_ratio_fails(runs):
    log = runs / "a" / "spec" / "mismatch" / "tt_sample_2" / "run.log"
    log.write_text(DRIFTING.read_text())
    result = table(runs, 3, "plain", "a", "b")
    assert result.returncode != 0
    assert "tt_sample_2/run.log: 0 ratios printed" in result.stderr


@pytest.mark.parametrize("samples, says", [(4, "not 1 to 4"), (2, "not 1 to 2")])
def test_other_sample_count_fails(runs, samples, says):
    result = table(runs, samples, "plain", "a", "b")
    assert result.returncode != 0
    assert says in result.stderr


def test_missing_sample_or_run_fails(runs):
    (runs / "b" / "spec" / "mismatch" / "tt_sample_3" / "run.log").unlink()
    result = table(runs, 3, "plain", "a", "b")
    assert result.returncode != 0
    assert "tt_sample_3/run.log: no log" in result.stderr
    result = table(runs, 3, "plain", "a", "c")
    assert result.returncode != 0
    assert "no mismatch runs" in result.stderr


def test_garbled_ratio_fails(runs):
    log = runs / "a" / "spec" / "mismatch" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("ratio = 7.44", "ratio = x7.44"))
    result = table(runs, 3, "plain", "a", "b")
    assert result.returncode != 0
    log.write_text(SAMPLE.read_text().replace(PRINTED, "ratio = 7.5458891101e+01"))
    result = table(runs, 3, "plain", "a", "b")
    assert result.returncode != 0
    assert "no frequency ratio" in result.stderr
