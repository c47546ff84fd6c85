# ============================================================================
# test_measure.py
# Known answers for the bench measurements
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

# doubly terminated prototype, 0.3 dB ripple, edge at 1 rad/s
C1, L2, C2, C3, L4, C4, C5 = 1.1570, 0.9448, 0.4107, 1.9393, 1.1679, 0.1466, 1.3588
EDGE = 2.55e6


def prototype_db(freq):
    gains = []
    for f in freq:
        s = 1j * f / EDGE
        y2, y4 = 1 / (s * L2) + s * C2, 1 / (s * L4) + s * C4
        matrix = np.array([[1 + s * C1 + y2, -y2, 0], [-y2, s * C3 + y2 + y4, -y4], [0, -y4, s * C5 + y4 + 1]])
        gains.append(20 * math.log10(abs(np.linalg.solve(matrix, [1, 0, 0])[2])))
    return np.array(gains)


@pytest.fixture(scope="module")
def sweep():
    freq = np.logspace(5, 7, 2001)
    return freq, prototype_db(freq)


# ---------------------------------------------------------------- frequency response
def test_edge_of_prototype(sweep):
    assert measure.edge(*sweep) == pytest.approx(EDGE, rel=2e-3)


def test_edge_follows_scaling(sweep):
    freq, gain = sweep
    assert measure.edge(freq * 0.8, gain, reference_hz=80e3) == pytest.approx(0.8 * EDGE, rel=2e-3)


def test_notch_is_lower_zero(sweep):
    assert measure.first_notch(*sweep) == pytest.approx(1.605 * EDGE, rel=5e-3)


def test_attenuation_sign_and_size(sweep):
    assert measure.attenuation(*sweep, 5e6) == pytest.approx(51.17, abs=0.1)


def test_ripple_of_prototype(sweep):
    assert measure.ripple(*sweep, measure.edge(*sweep)) == pytest.approx(0.30, abs=0.01)


def test_ripple_sees_peaking(sweep):
    freq, gain = sweep
    peaked = gain + 0.25 * np.exp(-(((freq - 2.4e6) / 1e5) ** 2))
    assert measure.ripple(freq, peaked, measure.edge(freq, peaked)) == pytest.approx(0.52, abs=0.03)


def test_ripple_of_smaller_prototype():
    freq = np.logspace(5, 7, 2001)
    scaled = prototype_db(freq / 1.2)
    assert measure.ripple(freq, scaled, measure.edge(freq, scaled)) == pytest.approx(0.30, abs=0.01)


def test_ripple_without_peak_counts_to_edge():
    freq = np.logspace(5, 6.5, 301)
    droop = -6 - 1.0 * (freq / 3e6) ** 2
    assert measure.ripple(freq, droop, 2.5e6) == pytest.approx(1.0 * ((2.5 / 3) ** 2 - (0.1 / 3) ** 2), rel=0.03)


def test_ripple_sees_inner_sag(sweep):
    freq, gain = sweep
    sagged = gain - 0.7 * np.exp(-(((freq - 2e6) / 1e5) ** 2))
    assert measure.ripple(freq, sagged, measure.edge(freq, sagged)) > 0.9


@pytest.mark.parametrize("edge, error", [(2.601e6, 2.0), (2.499e6, -2.0), (2.55e6, 0.0)])
def test_edge_error_sign_and_size(edge, error):
    assert measure.edge_error_pct(edge) == pytest.approx(error, abs=1e-9)


def test_edge_error_of_prototype(sweep):
    freq, gain = sweep
    assert measure.edge_error_pct(measure.edge(freq * 1.03, gain, reference_hz=103e3)) == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("bad", [None, "2.5e6 Hz", float("nan"), 0.0, -2.55e6])
def test_edge_error_of_missing_or_garbled_edge_fails(bad):
    with pytest.raises(measure.MeasureError):
        measure.edge_error_pct(bad)


def test_no_notch_fails():
    freq = np.logspace(5, 7, 101)
    with pytest.raises(measure.MeasureError):
        measure.edge(freq, -10 * np.log10(1 + (freq / EDGE) ** 10))


@pytest.mark.parametrize("bad", [[1.0, float("nan"), 3.0, 4.0], [1.0, 2.0]])
def test_garbled_gain_fails(bad):
    with pytest.raises(measure.MeasureError):
        measure.edge(np.arange(1.0, len(bad) + 1), np.array(bad))


def test_falling_sweep_fails(sweep):
    freq, gain = sweep
    with pytest.raises(measure.MeasureError):
        measure.edge(freq[::-1], gain[::-1])


def test_reference_outside_sweep_fails(sweep):
    freq, gain = sweep
    with pytest.raises(measure.MeasureError):
        measure.attenuation(freq, gain, 20e6)


# ---------------------------------------------------------------- waveforms
def tone(third):
    time = np.linspace(0, 6e-6, 60001)
    return time, 0.1 * np.sin(2 * math.pi * 1e6 * time) + third * np.sin(2 * math.pi * 3e6 * time + 0.3)


@pytest.mark.parametrize("third, dbc", [(1e-3, -40.0), (1e-4, -60.0)])
def test_third_harmonic(third, dbc):
    assert measure.harmonic_dbc(*tone(third), 1e6, 4) == pytest.approx(dbc, abs=0.05)


def test_harmonic_window_too_long_fails():
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(*tone(1e-3), 1e6, 10)


def test_frequency_of_sine():
    time = np.linspace(0, 10e-6, 20001)
    assert measure.frequency(time, np.sin(2 * math.pi * 2.05e6 * time), 1e-6) == pytest.approx(2.05e6, rel=1e-4)


def test_frequency_of_flat_line_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0)


@pytest.mark.parametrize("start_amplitude", [0.01, 0.2])
def test_settle_time_from_either_side(start_amplitude):
    # envelope relaxes to 60 mV with 0.5 us, so 10 percent is reached at 0.5 us ln(|a0 - 60m| / 6m)
    time = np.linspace(0, 10e-6, 200001)
    amplitude = 0.06 + (start_amplitude - 0.06) * np.exp(-time / 0.5e-6)
    settled, final = measure.settle_time(time, amplitude * np.sin(2 * math.pi * 2e6 * time), 0)
    expected = 0.5e-6 * math.log(abs(start_amplitude - 0.06) / 0.006)
    assert final == pytest.approx(0.06, rel=0.01)
    assert settled == pytest.approx(expected, abs=0.3e-6)


def test_settle_time_of_growing_wave_fails():
    time = np.linspace(0, 10e-6, 100001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.exp(time / 2e-6) * np.sin(2 * math.pi * 2e6 * time), 0)


def test_window_mean_of_offset_sine():
    time = np.linspace(0, 10e-6, 20001)
    wave = -0.04 + 0.15 * np.sin(2 * math.pi * 2e6 * time)
    assert measure.window_mean(time, wave, 2e-6, 9e-6) == pytest.approx(-0.04, abs=1e-4)


def test_window_mean_sees_a_step_late_in_the_window():
    time = np.linspace(0, 10e-6, 10001)
    step = np.where(time < 8e-6, 0.0, 0.01)
    assert measure.window_mean(time, step, 6e-6, 10e-6) == pytest.approx(0.005, rel=2e-3)


def test_window_outside_run_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, np.zeros_like(time), 5e-6, 12e-6)


# ---------------------------------------------------------------- loops
def two_pole_loop(sign=1):
    freq = np.logspace(2, 10, 801)
    s = 2j * math.pi * freq
    return freq, sign * 1000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e7)))


def test_phase_margin_of_two_poles():
    # unity at 7.86 MHz, where the poles take 89.93 and 38.17 degrees
    margin, unity = measure.phase_margin(*two_pole_loop())
    assert unity == pytest.approx(7.861e6, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e7)), abs=0.1)


def test_phase_margin_of_positive_feedback_is_negative():
    margin, _ = measure.phase_margin(*two_pole_loop(-1))
    assert margin == pytest.approx(51.9 - 180, abs=0.2)


def test_phase_margin_halves_with_a_gain_of_ten():
    freq, loop = two_pole_loop()
    assert measure.phase_margin(freq, 10 * loop)[0] < 20


def test_loop_below_unity_fails():
    freq, loop = two_pole_loop()
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop / 1e4)


def test_garbled_loop_fails():
    freq, loop = two_pole_loop()
    loop[5] = complex("nan")
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


@pytest.mark.parametrize("margins", [[64.2, 71.0], [71.0, 64.2]])
def test_smallest_margin_in_either_order(margins):
    assert -measure.worst([-margin for margin in margins]) == 64.2


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 2)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1 2\n3 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 2)


@pytest.mark.parametrize("values", [[1.2e-6, 0.4e-6], [0.4e-6, 1.2e-6]])
def test_worst_in_either_order(values):
    assert measure.worst(values) == 1.2e-6


def test_worst_with_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([1e-6, float("nan")])


# ---------------------------------------------------------------- code search
def array_edge(code, first=3.1e6, bend=0.0):
    """Edge of arrays C0 + k dC with a small bow, falling from first."""
    return first / (1 + 0.028 * code + bend * code * (31 - code) / 31)


@pytest.mark.parametrize("bend", [0.0, 0.004, -0.004])
@pytest.mark.parametrize("target", [2.2e6, 2.55e6, 2.9e6])
def test_nearest_code_matches_full_scan(bend, target):
    code, edges = measure.nearest_code(lambda k: array_edge(k, bend=bend), target)
    scan = min(range(32), key=lambda k: abs(array_edge(k, bend=bend) - target))
    assert code == scan
    assert len(edges) <= 6


def test_nearest_code_clamps_at_the_ends():
    assert measure.nearest_code(array_edge, 4e6)[0] == 0
    assert measure.nearest_code(array_edge, 1e6)[0] == 31


def test_nearest_code_of_rising_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.nearest_code(lambda k: 2e6 + 1e4 * k, 2.55e6)


@pytest.mark.parametrize("bad", [math.nan, 0.0, -2.5e6])
def test_nearest_code_of_missing_edge_fails(bad):
    with pytest.raises(measure.MeasureError):
        measure.nearest_code(lambda k: bad if k == 31 else array_edge(k), 2.55e6)
