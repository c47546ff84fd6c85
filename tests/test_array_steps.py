# ============================================================================
# test_array_steps.py
# Bit steps and merge check of the drawn arrays
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import array_steps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "array_small.spice"
NOMINAL = 4e-12
LSB = 0.02 * NOMINAL


def ideal(c0=3e-12, lsb=LSB):
    return {code: c0 + code * lsb for code in array_steps.CODES}


# ---------------------------------------------------------------- measures
def test_ideal_array_steps_one_lsb_a_unit():
    found = array_steps.steps(ideal(), NOMINAL)
    for bit in range(5):
        assert found[f"bit{bit}"] == pytest.approx(1.0, abs=1e-9)
    assert found["down_14_to_0"] == pytest.approx(1.0) and found["up_14_to_31"] == pytest.approx(1.0)
    assert found["step_15_to_16"] == pytest.approx(1.0) and found["worst_bit_error"] == pytest.approx(0.0, abs=1e-9)


def test_half_size_bit_and_doubled_lsb_are_seen():
    cap = ideal()
    for code in cap:
        cap[code] -= 0.5 * LSB * 8 * ((code >> 3) & 1)
    found = array_steps.steps(cap, NOMINAL)
    assert found["bit3"] == pytest.approx(0.5) and found["worst_bit_error"] == pytest.approx(0.5)
    # bit 4 does not lose, the step from 15 to 16 gains what bit 3 lost
    assert found["bit4"] == pytest.approx(1.0) and found["step_15_to_16"] == pytest.approx(5.0)
    assert array_steps.steps(ideal(lsb=2 * LSB), NOMINAL)["bit0"] == pytest.approx(2.0)


def test_falling_capacitance_is_a_negative_step():
    found = array_steps.steps(ideal(c0=5e-12, lsb=-LSB), NOMINAL)
    assert found["bit2"] == pytest.approx(-1.0) and found["worst_bit_error"] == pytest.approx(2.0)


def test_merge_error_takes_the_worst_code_in_both_orders():
    base = ideal()
    low, high = dict(base), dict(base)
    low[0] *= 1.002
    high[31] *= 1.001
    assert array_steps.merge_error(low, base) == pytest.approx(0.2, rel=1e-6)
    assert array_steps.merge_error(high, base) == pytest.approx(0.1, rel=1e-6)
    both = dict(low)
    both[31] = high[31]
    assert array_steps.merge_error(both, base) == pytest.approx(0.2, rel=1e-6)
    both[0], both[31] = base[0], base[31] * 0.997
    assert array_steps.merge_error(both, base) == pytest.approx(0.3, rel=1e-6)


def test_rows_mark_a_bad_bit_missed():
    results = {}
    for array in array_steps.ARRAYS:
        nominal = array_steps.ARRAYS[array][2]
        results[(array, "unjoined")] = ideal(c0=nominal, lsb=0.02 * nominal)
        results[(array, "joined")] = ideal(c0=nominal, lsb=0.02 * nominal)
    results[("C_A", "joined")][1] -= 0.2 * 0.02 * array_steps.ARRAYS["C_A"][2]
    table = {(row["array"], row["netlist"]): row for row in array_steps.rows(results)}
    assert table[("C1", "joined")]["status"] == "met"
    assert table[("C_A", "joined")]["status"] == "missed" and table[("C_A", "joined")]["bit0"] == "0.8000"
    assert float(table[("C_A", "unjoined")]["merge_error_pct"]) == pytest.approx(0.0, abs=1e-4)


# ---------------------------------------------------------------- run output
def test_capacitances_read_from_a_log():
    text = "\n".join(f"cdiff_{code} = {1e-12 * (1 + code / 100):.6e}" for code in array_steps.CODES)
    found = array_steps.capacitances("noise\n" + text + "\n")
    assert found[31] == pytest.approx(1.31e-12) and found[0] == pytest.approx(1e-12)


def test_missing_or_garbled_code_fails():
    lines = [f"cdiff_{code} = 1e-12" for code in array_steps.CODES if code != 14]
    with pytest.raises(array_steps.StepError, match="14"):
        array_steps.capacitances("\n".join(lines))
    with pytest.raises(array_steps.StepError):
        array_steps.capacitances("\n".join(lines + ["cdiff_14 = nan"]))
    with pytest.raises(array_steps.StepError):
        array_steps.capacitances("\n".join(lines + ["cdiff_14 = -1e-12"]))


# ---------------------------------------------------------------- netlist and deck
def test_free_nets_are_the_arrays_sides_and_bit_nodes():
    _, devices = array_steps.body(CASE.read_text())
    assert array_steps.free_nets(devices, "p", "n") == {"p", "n", "u0", "u1", "u2"}
    with pytest.raises(array_steps.StepError):
        array_steps.free_nets(devices, "p", "missing")


def test_deck_drives_the_sides_and_grounds_the_rest():
    _, devices = array_steps.body(CASE.read_text())
    text = array_steps.deck(devices, "p", "n")
    lines = text.splitlines()
    assert "vp p 0 dc 0.6 ac 0.5" in lines and "vn n 0 dc 0.6 ac 0.5 180" in lines
    driven = {line.split()[1] for line in lines if line.startswith("v")}
    assert {"u3", "d0", "q", "vss", "en", "b0", "b1", "vdd"} <= driven
    assert not driven & {"u0", "u1", "u2"}
    assert any(line.startswith("vg") and line.split()[1] == "vdd" and line.endswith("dc 1.2") for line in lines)
    assert "alter vb1 dc = 1.2" in lines and "echo cdiff_31 = $&cd" in lines


def test_unfinished_netlist_fails(tmp_path):
    with pytest.raises(array_steps.StepError):
        array_steps.body(".subckt small p n\nX0 p n cap_cmim l=9u w=9u\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "array_steps.py"), str(tmp_path / "none.spice"),
                             str(CASE), str(tmp_path / "run"), str(tmp_path / "out.csv")], capture_output=True, text=True)
    assert result.returncode != 0 and not (tmp_path / "out.csv").exists()
