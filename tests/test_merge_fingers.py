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


def run(case, tmp_path, *options):
    out = tmp_path / "sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), *options,
                             str(CASES / case), str(out)], capture_output=True, text=True)
    return result, out


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_on_one_pair_merge(tmp_path):
    result, out = run("merge_small.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    merged = devices(out.read_text())["X0"]
    assert merged.split()[1:6] == ["a", "g", "m", "vss", "sg13_lv_nmos"]
    # the second finger has drain and source swapped, so its areas too, and the
    # merged device is two copies of the mean finger
    for size in ("w=1u", "ng=1", "m=2", "ad=0.2p", "as=0.3p", "pd=1.8u", "ps=2.6u", "l=0.5u"):
        assert size in merged.split()


def test_other_net_or_length_stays_apart(tmp_path):
    _, out = run("merge_small.spice", tmp_path)
    found = devices(out.read_text())
    assert "m=1" in found["X2"].split() and found["X2"].split()[1] == "b"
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


def test_bit_nodes_of_one_bit_and_side_join(tmp_path):
    result, out = run("merge_bits.spice", tmp_path, "--join-bits")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    found = devices(text)
    # u1 and u2 (b1, p side) are one node, the second switch drawn source first
    merged = found["X3"].split()
    assert merged[1:6] == ["p_b1_bit", "b1", "vss", "vss", "sg13_lv_nmos"]
    for size in ("w=1.5u", "m=2", "ad=0.5p", "as=0.5p", "pd=4u", "ps=4u", "l=0.13u"):
        assert size in merged
    assert "X5" not in found
    assert found["X2"].split()[1:3] == ["p", "p_b1_bit"] and found["X4"].split()[1:3] == ["p", "p_b1_bit"]
    # the n side of the same bit is a node of its own
    assert found["X7"].split()[1] == "n_b1_bit" and "m=2" in found["X7"].split()
    # a bit of one unit keeps its switch alone
    assert found["X1"].split()[1] == "p_b0_bit" and "m=1" in found["X1"].split()
    assert "2 bit nodes" not in result.stdout and "5 bit nodes joined into 3" in result.stdout


def test_capacitors_within_a_bit_dropped_others_follow(tmp_path):
    _, out = run("merge_bits.spice", tmp_path, "--join-bits")
    text = out.read_text()
    assert "Cw0" not in text
    assert "Cw1 p_b1_bit vss 2e-15" in text and "Cw2 p_b1_bit vss 1e-15" in text
    assert "Cw3 p_b0_bit p_b1_bit 4e-16" in text and "Cw4 p n 5e-15" in text


def test_nets_that_are_not_bit_nodes_stay(tmp_path):
    _, out = run("merge_bits.spice", tmp_path, "--join-bits")
    found = devices(out.read_text())
    # gate not a code line, a resistor on the node, two switches on one node
    assert found["X11"].split()[1] == "d0"
    assert found["X13"].split()[1] == "d1" and found["X14"].split()[1] == "d1"
    assert found["X16"].split()[1] == "d2" and found["X17"].split()[1] == "d2"


def test_a_port_is_never_a_bit_node(tmp_path):
    case = tmp_path / "named.spice"
    case.write_text(".subckt named p x1p0 b1 vss\nX0 p x1p0 cap_cmim l=9u w=9u\n"
                    "X1 x1p0 b1 vss vss sg13_lv_nmos ad=0.5p pd=4u as=0.5p ps=4u w=1.5u l=0.13u\n.ends named\n")
    out = tmp_path / "sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), "--join-bits",
                             str(case), str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "_bit" not in out.read_text() and "0 bit nodes" in result.stdout


def test_bit_nodes_stay_without_the_option(tmp_path):
    result, out = run("merge_bits.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "_bit " not in out.read_text() and "0 bit nodes" in result.stdout
    assert devices(out.read_text())["X3"].split()[1] == "u1"


def test_fingers_of_other_widths_stay_apart(tmp_path):
    case = tmp_path / "widths.spice"
    case.write_text(".subckt widths a g vss\n"
                    "X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=1u l=0.5u\n"
                    "X1 a g vss vss sg13_lv_nmos ad=0.4p pd=3.6u as=0.4p ps=3.6u w=2u l=0.5u\n.ends widths\n")
    out = tmp_path / "sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(case), str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = devices(out.read_text())
    assert "w=1u" in found["X0"].split() and "w=2u" in found["X1"].split()


def capacitors(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("C")}


def test_small_couplings_fold_to_ground_on_both_nets(tmp_path):
    result, out = run("fold_small.spice", tmp_path)
    assert result.returncode == 0, result.stderr
    found = capacitors(out.read_text())
    # kept: a coupling above the limit and every capacitor to ground
    assert found["Cw2"] == ["b", "c", "2.5e-16"]
    assert found["Cw3"] == ["a", "vss", "5e-17"]
    assert not {"Cw0", "Cw1", "Cw4"} & set(found)
    folded = {nets[0]: float(nets[2]) for name, nets in found.items() if name.startswith("Cfold")}
    assert all(nets[1] == "vss" for name, nets in found.items() if name.startswith("Cfold"))
    assert folded == pytest.approx({"a": 9e-17, "b": 6e-17, "c": 3e-17}, rel=1e-6)


def test_folded_capacitors_stay_inside_the_subcircuit(tmp_path):
    result, out = run("fold_small.spice", tmp_path)
    lines = out.read_text().splitlines()
    assert max(index for index, line in enumerate(lines) if line.startswith("Cfold")) < lines.index(".ends small")


def test_garbled_capacitor_fails(tmp_path):
    case = tmp_path / "garbled.spice"
    case.write_text((CASES / "fold_small.spice").read_text().replace("0.03f", "0.03q"))
    out = tmp_path / "sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(case), str(out)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unreadable capacitor" in result.stderr + result.stdout
