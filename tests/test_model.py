# ============================================================================
# test_model.py
# Known answers for the model bench and the SystemVerilog model
# ============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


# ---------------------------------------------------------------- parameter files
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_parameters(path, {"unit_g_s": 4.9e-5, "master_cap_f_3": 2.3e-12})
    assert model.read_parameters(path) == pytest.approx({"unit_g_s": 4.9e-5, "master_cap_f_3": 2.3e-12})


@pytest.mark.parametrize("text", ["unit_g_s 4.9e-5 extra\n", "unit_g_s\n", "unit_g_s fifty\n", "Unit 1\n", "unit_g_s nan\n"])
def test_garbled_parameter_line_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_parameters(tmp_path / "absent.txt")


def test_prototype_values_are_the_designed_ones():
    sys.path.insert(0, str(ROOT / "scripts"))
    import prototype
    values, _ = prototype.design(model.PROTOTYPE_RIPPLE_DB)
    assert [model.PROTOTYPE[name] for name in prototype.NAMES] == pytest.approx(values, abs=6e-5)


# ---------------------------------------------------------------- master runs
def test_last_periods_of_a_sine():
    time = np.arange(0, 3e-6, 1e-9)
    wave = 0.15 * np.sin(2 * math.pi * 1.9e6 * time)
    freq, amplitude = model.last_periods(time, wave, 2)
    assert freq == pytest.approx(1.9e6, rel=1e-4)
    assert amplitude == pytest.approx(0.15, rel=1e-3)


def test_last_periods_needs_whole_periods():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        model.last_periods(time, np.sin(2 * math.pi * 1.5e6 * time), 2)


# ---------------------------------------------------------------- unit
def unit_curve(slope=50e-6, limit=30e-6, points=81, step=7.5e-3):
    volts = step * (np.arange(points) - points // 2)
    return volts, limit * np.tanh(volts * slope / limit)


def test_unit_parameters_known_curve():
    volts, amps = unit_curve()
    lag = math.radians(0.2)
    y21 = 48e-6 * complex(math.cos(lag), -math.sin(lag))
    parameters = model.unit_parameters(volts, amps, y21, 2e-8, 3e-14)
    assert parameters["unit_g_s"] == pytest.approx(48e-6)
    assert parameters["unit_delay_s"] == pytest.approx(lag / (2 * math.pi * 2.55e6))
    # the curve is scaled to the transconductance at the edge
    middle = parameters["unit_curve_a_41"] - parameters["unit_curve_a_39"]
    assert middle / (2 * 7.5e-3) == pytest.approx(48e-6, rel=2e-3)
    assert parameters["unit_curve_a_80"] == pytest.approx(-parameters["unit_curve_a_0"])


def test_unit_phase_lead_gives_negative_delay():
    volts, amps = unit_curve()
    lead = math.radians(0.3)
    parameters = model.unit_parameters(volts, amps, 50e-6 * complex(math.cos(lead), math.sin(lead)), 2e-8, 3e-14)
    assert parameters["unit_delay_s"] < 0


@pytest.mark.parametrize("points", [80, 3])
def test_unit_curve_of_wrong_shape_fails(points):
    volts, amps = unit_curve(points=points)
    with pytest.raises(measure.MeasureError):
        model.unit_parameters(volts, amps, 50e-6, 2e-8, 3e-14)


def test_inverted_unit_fails():
    volts, amps = unit_curve()
    with pytest.raises(measure.MeasureError):
        model.unit_parameters(volts, -amps, 50e-6, 2e-8, 3e-14)


# ---------------------------------------------------------------- response from a pulse
def first_order(tau, step=1e-9, points=20000, sigma=10e-9):
    """A Gaussian pulse through an RC lowpass, integrated exactly between samples."""
    time = step * np.arange(points)
    drive = np.exp(-0.5 * ((time - 6 * sigma) / sigma) ** 2)
    output = np.zeros_like(drive)
    decay = math.exp(-step / tau)
    for index in range(1, points):
        slope = (drive[index] - drive[index - 1]) / step
        output[index] = (output[index - 1] * decay + drive[index] - slope * tau
                         - (drive[index - 1] - slope * tau) * decay)
    return time, drive, output


def test_pulse_response_of_first_order_lowpass():
    tau = 1 / (2 * math.pi * 2e6)
    time, drive, output = first_order(tau)
    freq = np.array([1e5, 2e6, 8e6])
    gain = model.pulse_response(time, drive, 0.5 * output, freq)
    assert gain == pytest.approx(20 * np.log10(0.5) - 10 * np.log10(1 + (freq / 2e6) ** 2), abs=2e-3)


def test_pulse_response_that_has_not_decayed_fails():
    time, drive, output = first_order(1e-6, points=2000)
    with pytest.raises(measure.MeasureError):
        model.pulse_response(time, drive, output, [1e6])


def test_pulse_response_of_garbled_record_fails():
    time, drive, output = first_order(1e-7)
    output[100] = np.nan
    with pytest.raises(measure.MeasureError):
        model.pulse_response(time, drive, output, [1e6])
    time[50] = time[49]
    with pytest.raises(measure.MeasureError):
        model.pulse_response(time, drive, np.nan_to_num(output), [1e6])


# ---------------------------------------------------------------- SystemVerilog model
def vvp(folder, top, *arguments):
    program = model.compile_model(folder, top) if top != "master_probe" else build_probe(folder)
    return subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)


def build_probe(folder):
    program = folder / "probe.vvp"
    files = [ROOT / "model" / "model_params.sv", ROOT / "model" / "master_model.sv", CASES / "master_probe.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, files)], check=True)
    return program


@needs_icarus
def test_ideal_ladder_model_has_the_prototype_edge(tmp_path):
    program = model.compile_model(tmp_path, "ladder_bench")
    freq, gain = model.model_response(program, tmp_path, CASES / "ideal_ladder.txt", 14)
    edge = measure.edge(freq, gain)
    assert edge == pytest.approx(2.55e6, rel=2e-3)
    assert measure.ripple(freq, gain, edge) == pytest.approx(0.2, abs=0.01)
    assert measure.gain_at(freq, gain, 100e3) == pytest.approx(-6.02, abs=0.01)


@needs_icarus
def test_ideal_ladder_model_moves_with_code(tmp_path):
    program = model.compile_model(tmp_path, "ladder_bench")
    edges = [measure.edge(*model.model_response(program, tmp_path, CASES / "ideal_ladder.txt", code)) for code in (0, 31)]
    assert edges[0] / 2.55e6 == pytest.approx(1 / 0.72, rel=2e-3)
    assert edges[1] / 2.55e6 == pytest.approx(1 / 1.34, rel=2e-3)


@needs_icarus
@pytest.mark.parametrize("code, freq", [(0, 2.5e6), (7, 1 / 4.5e-7), (14, 2.0e6), (31, 1.5e6)])
def test_master_model_follows_its_table(tmp_path, code, freq):
    done = vvp(tmp_path, "master_probe", f"+model_params={CASES / 'master_table.txt'}", f"+code={code}")
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(model.sd.value(done.stdout, "freq_hz")) == pytest.approx(freq, rel=3e-3)
    assert model.sd.value(done.stdout, "osc_low_while_off") == 1


@needs_icarus
def test_garbled_parameter_file_stops_the_model(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "master_table.txt").read_text().replace("master_start_s 1", "master_start_s one"))
    done = vvp(tmp_path, "master_probe", f"+model_params={garbled}", "+code=3")
    assert "FATAL" in done.stdout + done.stderr and "garbled" in done.stdout + done.stderr


@needs_icarus
def test_missing_parameter_stops_the_model(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(line for line in (CASES / "master_table.txt").read_text().splitlines(True)
                             if not line.startswith("master_freq_hz_14")))
    done = vvp(tmp_path, "master_probe", f"+model_params={short}", "+code=3")
    assert "FATAL" in done.stdout + done.stderr and "master_freq_hz_14" in done.stdout + done.stderr


# ---------------------------------------------------------------- records
def test_tone_level_of_two_tones():
    time = np.arange(0, 12e-6, 1e-9)
    wave = 0.2 * np.sin(2 * math.pi * 5e6 * time) + 1e-3 * np.cos(2 * math.pi * 2e6 * time + 0.3)
    assert model.tone_level(time, wave, 2e6, 5e-6) == pytest.approx(1e-3, rel=1e-3)
    assert model.tone_level(time, wave, 5e6, 5e-6) == pytest.approx(0.2, rel=1e-4)


def test_tone_level_needs_whole_periods():
    time = np.arange(0, 12e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        model.tone_level(time, np.sin(2 * math.pi * 1.1e6 * time), 1.1e6, 5.05e-6)


def test_master_frequency_follows_the_table():
    table = model.read_parameters(CASES / "master_table.txt")
    assert model.master_frequency(table, 0) == pytest.approx(2.5e6)
    assert model.master_frequency(table, 7) == pytest.approx(1 / 4.5e-7)
    assert model.master_frequency(table, 31) == pytest.approx(1.5e6)


def test_reference_search_finds_the_crossing_code():
    # the count 16 x 16 MHz / f falls below 131 above 1.9542 MHz, at code 12 here
    def frequency(code):
        return 2.6e6 - 0.05e6 * code
    assert model.reference_search(frequency, 131, 0.0) == 12
    # 130.4 counts at code 13 stays below the target unless the first edge comes late
    assert model.reference_search(lambda code: 2.6e6 - 0.049e6 * code, 131, 0.0) == 13
    assert model.reference_search(lambda code: 2.6e6 - 0.049e6 * code, 131, 0.9) == 12
    assert model.reference_search(lambda code: 10e6, 131, 0.0) == 31
    assert model.reference_search(lambda code: 1e6, 131, 0.0) == 0


def test_target_is_read_from_the_logic():
    assert model.target_count("    parameter int TARGET = 140  // count\n") == 140
    assert 100 < model.target_count() < 200
    with pytest.raises(measure.MeasureError):
        model.target_count("    parameter TARGET = 140\n")


# ---------------------------------------------------------------- drawn core
def drawn_case(lead_ohm=80.0, lag_deg=0.2):
    omega = 2 * math.pi * 2.55e6
    parameters = {"unit_g_s": 50e-6, "unit_go_s": 2e-8, "unit_gin_s": -5e-9, "unit_cout_f": 25e-15, "unit_cin_f": 27e-15}
    for name in ("c1", "l2"):
        parameters.update({f"cap_{name}_f_{k}": (2.0 + 0.06 * k) * 1e-12 for k in range(32)})
        parameters.update({f"loss_{name}_s_{k}": 1e-8 for k in range(32)})
    units = 2e-8 - 5e-9
    c_v1, c_x2 = 3.2e-12, 3.0e-12
    transfer = 50.5e-6 * complex(math.cos(math.radians(lag_deg)), -math.sin(math.radians(lag_deg)))
    core = {"v1": {"v1": complex(units + 1.2e-8, omega * c_v1), "x2": -transfer, "v3": 0j},
            "x2": {"v1": transfer, "x2": complex(2 * units + 1e-8 + lead_ohm * (omega * c_x2) ** 2, omega * c_x2),
                   "v3": -transfer},
            "v3": {"v1": 0j, "x2": transfer, "v3": complex(1e-8, omega * 1e-13)}}
    return parameters, core, omega


def test_drawn_nodes_known_core():
    parameters, core, omega = drawn_case()
    drawn = model.drawn_nodes(parameters, core, 13)
    assert drawn["cap_c1_f_13"] == pytest.approx(3.2e-12)
    assert drawn["cap_l2_f_13"] == pytest.approx(3.0e-12)
    # the arrays keep their steps away from the code
    assert drawn["cap_c1_f_14"] - drawn["cap_c1_f_13"] == pytest.approx(0.06e-12)
    assert drawn["share_c1_f"] == pytest.approx(2 * 25e-15 + 27e-15 + model.V1_WIRING_F)
    assert drawn["loss_c1_s_13"] == pytest.approx(1.2e-8)
    assert drawn["lead_l2_ohm"] == pytest.approx(80.0, rel=1e-6)
    for unit in model.SECTION_UNITS:
        assert drawn[f"delay_{unit}_s"] == pytest.approx(math.radians(0.2) / omega, rel=1e-6)
        assert drawn[f"gain_{unit}"] == pytest.approx(1.01)


def test_drawn_nodes_lead_gives_negative_delay():
    parameters, core, _ = drawn_case(lag_deg=-0.3)
    drawn = model.drawn_nodes(parameters, core, 13)
    assert all(drawn[f"delay_{unit}_s"] < 0 for unit in model.SECTION_UNITS)


def test_drawn_nodes_without_lead_fails():
    parameters, core, _ = drawn_case(lead_ohm=-50.0)
    with pytest.raises(measure.MeasureError):
        model.drawn_nodes(parameters, core, 13)
