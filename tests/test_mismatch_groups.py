# ============================================================================
# test_mismatch_groups.py
# Mismatch groups of a small core and their netlists
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_groups as mg  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mismatch_small.spice"

# known groups of the small core
KNOWN = {
    "X1": ("pair_degen", "section"), "X2": ("pair_degen", "section"), "X3": ("pair_degen", "section"),
    "X4": ("unit_bias", "section"), "X5": ("unit_bias", "section"), "X6": ("unit_bias", "section"),
    "X7": ("unit_bias", "section"), "X8": ("unit_bias", "section"), "X9": ("unit_bias", "section"),
    "X10": ("unit_bias", "section"), "X11": ("unit_bias", "section"),
    "X12": ("pair_degen", "master"), "X13": ("pair_degen", "master"),
    "X14": ("cmfb", "master"), "X15": ("cmfb", "master"), "X16": ("cmfb", "master"),
    "X17": ("cmfb", "master"), "X18": ("cmfb", "master"),
    "X19": ("arrays", "section"), "X20": ("arrays", "section"), "X21": ("arrays", "master"),
    "X22": ("limiter_start", "master"), "X23": ("limiter_start", "master"),
    "X24": ("arrays", "section"),
}
RUNS = ["pair_degen", "unit_bias", "cmfb+limiter_start", "arrays"]


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch_groups.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_known_groups():
    assert mg.place(mg.parse(CASE.read_text())) == KNOWN


def test_netlists_switch_off_the_rest(tmp_path):
    result = run(CASE, tmp_path, *RUNS)
    assert result.returncode == 0, result.stderr
    original = CASE.read_text().splitlines()
    for name in RUNS:
        chosen = mg.selection(name)
        lines = (tmp_path / f"{name}.spice").read_text().splitlines()
        assert lines[0].startswith(f"* mismatch of {name} only")
        body = lines[1:]
        assert len(body) == len(original)
        on = 0
        for before, after in zip(original, body):
            device = before.split()[0]
            if device in KNOWN and KNOWN[device] not in chosen:
                assert after == before + " mm_ok=0"
            else:
                assert after == before
                on += device in KNOWN
        assert on == sum(1 for key in KNOWN.values() if key in chosen)
    # every device is drawn in exactly one of the runs
    drawn = [line.split()[0] for name in RUNS
             for line in (tmp_path / f"{name}.spice").read_text().splitlines()
             if line.startswith("X") and "mm_ok=0" not in line]
    assert sorted(drawn) == sorted(KNOWN)


def test_sides_apart(tmp_path):
    runs = ["pair_degen.master", "pair_degen.section", "unit_bias+cmfb+limiter_start+arrays"]
    result = run(CASE, tmp_path, *runs)
    assert result.returncode == 0, result.stderr
    master = (tmp_path / "pair_degen.master.spice").read_text()
    drawn = [line.split()[0] for line in master.splitlines() if line.startswith("X") and "mm_ok" not in line]
    assert drawn == ["X12", "X13"]


@pytest.mark.parametrize("runs, says", [
    (["pair_degen", "unit_bias", "cmfb"], "not in exactly one"),
    (["pair_degen", "unit_bias", "cmfb+limiter_start", "arrays", "arrays.master"], "not in exactly one"),
    (["pair_degen+pair_degen.master"], "named twice"),
    (["gain"], "unknown group"),
])
def test_runs_must_cover_every_device_once(tmp_path, runs, says):
    result = run(CASE, tmp_path, *runs)
    assert result.returncode != 0
    assert says in result.stderr


@pytest.mark.parametrize("old, new, says", [
    ("X20 vss b0 xc1_x0p vss sg13_lv_nmos", "X20 vss b0 xc1_x0p vss sg13_lv_nmoss", "unknown device"),
    ("X21 ap an cap_cmim", "X21 ap cap_cmim", "cap_cmim with 1 nets"),
    ("X22 an ap tl vss sg13_lv_nmos w=20u l=0.5u", "X22 an ap tl vss sg13_lv_nmos w=20u\n+ l=0.5u",
     "continued line"),
    ("X23 osc_enb osc_en vss vss sg13_lv_nmos w=0.5u", "X23 osc_enb osc_en vss vss sg13_lv_nmos mm_ok=1 w=0.5u",
     "mm_ok already set"),
    (".ends core", "", "no complete subcircuit"),
])
def test_garbled_line_fails(tmp_path, old, new, says):
    text = CASE.read_text()
    assert old in text
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace(old, new))
    result = run(bad)
    assert result.returncode != 0
    assert says in result.stderr


@pytest.mark.parametrize("line, says", [
    ("X30 vss vbn xg12_s1 vss sg13_lv_nmos w=1u l=1u", "X30 not placed"),
    ("X31 net_9 vss vss rppd l=5u w=1u b=0", "X31 not placed"),
    ("X32 v1p ap cap_cmim l=9.25u w=9.25u", "X32 not placed"),
    ("X33 xg12_d1 v1p xga_s1 vss sg13_lv_nmos w=20u l=1u", "across units"),
])
def test_unplaced_device_fails(tmp_path, line, says):
    bad = tmp_path / "unplaced.spice"
    bad.write_text(CASE.read_text().replace(".ends core", line + "\n.ends core"))
    result = run(bad, tmp_path / "out", *RUNS)
    assert result.returncode != 0
    assert says in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
