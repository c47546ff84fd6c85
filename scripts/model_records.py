# ============================================================================
# model_records.py
# Code sweep, two-tone and calibration records from the model
# ============================================================================
"""Runs the real-number model with the parameters that `signoff sim ... model`
wrote for each corner, and writes the records as plain CSV files.

    python3 scripts/model_records.py RUNS OUT

RUNS holds one sign-off run folder per corner (RUNS/CORNER/spec/model/CORNER).
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import spicedeck as sd  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
EDGE_LIMIT_PCT = 4.0
SPAN_LIMIT = 1.25 / 0.75
STEP_LIMIT_PCT = 0.05
DRAWS = 1000
SEED = 20261220
SIGMA = 0.010
BLUETOOTH_HZ = (5e6, 8e6, 2e6)
INBAND_HZ = (1.0e6, 1.2e6, 0.8e6, 1.4e6)
TONE_MV = (10, 20, 50, 100, 200, 300)
TONE_STOP_NS = 12000
WINDOW_S = 5e-6


def write(path, header, rows):
    with open(path, "w", newline="") as out:
        table = csv.writer(out, lineterminator="\n")
        table.writerow(header)
        table.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def dbv(volts):
    return 20 * math.log10(max(volts, 1e-15))


def corner_run(runs, corner):
    folder = runs / corner / "spec" / "model" / corner
    parameters = folder / "model_params_drawn.txt"
    log = (folder / "command.log").read_text()
    return parameters, int(sd.value(log, "code"))


def main(runs, out, work):
    work.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    program = model.compile_model(work, "ladder_bench")
    sweep_rows, span_rows, step_rows, bluetooth_rows, inband_rows = [], [], [], [], []
    histogram_rows, summary_rows = [], []
    errors = {}
    for corner in CORNERS:
        parameters, tested = corner_run(runs, corner)

        # ------------------------------------------------------------ code sweep
        edges, gains = {}, {}
        for code in model.CODES:
            freq, gain = model.model_response(program, work, parameters, code)
            edge = measure.edge(freq, gain)
            edges[code], gains[code] = edge, (freq, gain)
            error = measure.edge_error_pct(edge)
            sweep_rows.append([corner, code, f"{edge / 1e6:.4f}", f"{error:.2f}", f"{measure.ripple(freq, gain, edge):.3f}",
                               f"{measure.attenuation(freq, gain, 5e6):.2f}"])
        errors[corner] = {code: measure.edge_error_pct(edge) for code, edge in edges.items()}
        ratio = edges[0] / edges[31]
        span_rows.append([corner, f"{edges[0] / 1e6:.4f}", f"{edges[31] / 1e6:.4f}", f"{ratio:.4f}", f"{SPAN_LIMIT:.4f}",
                          "met" if ratio >= SPAN_LIMIT else "missed"])
        fine = measure.edge(*model.model_response(program, work, parameters, tested, step_ns=model.STEP_NS / 2))
        change = 100 * (fine / edges[tested] - 1)
        step_rows.append([corner, tested, model.STEP_NS, f"{edges[tested] / 1e6:.5f}", f"{fine / 1e6:.5f}", f"{change:.4f}",
                          "met" if abs(change) < STEP_LIMIT_PCT else "missed"])

        # ------------------------------------------------------------ two tones
        freq, gain = gains[tested]
        for tone_mv in TONE_MV:
            volts = tone_mv / 1e3
            data = model.run_model(program, work, parameters, "bluetooth", code=tested, stop_ns=TONE_STOP_NS,
                                   step_ns=model.STEP_NS, tone_v_1=volts, tone_hz_1=BLUETOOTH_HZ[0],
                                   tone_v_2=volts, tone_hz_2=BLUETOOTH_HZ[1])
            product = model.tone_level(data[:, 0], data[:, 2], BLUETOOTH_HZ[2], WINDOW_S)
            referred = dbv(product) - measure.gain_at(freq, gain, BLUETOOTH_HZ[2])
            bluetooth_rows.append([corner, tested, tone_mv, f"{dbv(volts):.2f}", f"{dbv(product):.2f}", f"{referred:.2f}"])
            data = model.run_model(program, work, parameters, "inband", code=tested, stop_ns=TONE_STOP_NS,
                                   step_ns=model.STEP_NS, tone_v_1=volts, tone_hz_1=INBAND_HZ[0],
                                   tone_v_2=volts, tone_hz_2=INBAND_HZ[1])
            levels = [model.tone_level(data[:, 0], data[:, 2], hz, WINDOW_S) for hz in INBAND_HZ]
            inband_rows.append([corner, tested, tone_mv, f"{dbv(levels[0]):.2f}", f"{dbv(levels[2]) - dbv(levels[0]):.2f}",
                                f"{dbv(levels[3]) - dbv(levels[1]):.2f}"])

        # ------------------------------------------------------------ calibration under mismatch
        values = model.read_parameters(parameters)
        target = model.target_count()
        random = np.random.default_rng(SEED)
        nominal = {code: model.master_frequency(values, code) for code in model.CODES}
        found = []
        for scale, phase in zip(1 + SIGMA * random.standard_normal(DRAWS), random.uniform(size=DRAWS)):
            found.append(model.reference_search(lambda code: scale * nominal[code], target, phase))
        drawn = np.array([errors[corner][code] for code in found])
        bins = np.arange(math.floor(2 * drawn.min()) / 2, math.floor(2 * drawn.max()) / 2 + 1.0, 0.5)
        counts, _ = np.histogram(drawn, bins)
        histogram_rows += [[corner, f"{low:.1f}", f"{low + 0.5:.1f}", count] for low, count in zip(bins[:-1], counts)]
        inside = float(np.mean(np.abs(drawn) <= EDGE_LIMIT_PCT))
        agrees = model.reference_search(lambda code: nominal[code], target, 0.5) == tested
        summary_rows.append([corner, DRAWS, SEED, f"{100 * SIGMA:.1f}", min(found), max(found), f"{drawn.min():.2f}",
                             f"{drawn.max():.2f}", f"{inside:.4f}", tested, int(agrees),
                             "met" if inside == 1.0 else "missed"])

    write(out / "code_sweep.csv", ["corner", "code", "edge_mhz", "edge_error_pct", "ripple_db", "atten_5mhz_db"], sweep_rows)
    write(out / "tuning_span.csv", ["corner", "edge_code0_mhz", "edge_code31_mhz", "ratio", "limit", "status"], span_rows)
    write(out / "step_check.csv", ["corner", "code", "step_ns", "edge_mhz", "edge_half_step_mhz", "change_pct", "status"],
          step_rows)
    write(out / "two_tone_bluetooth.csv", ["corner", "code", "tone_mv_peak", "tone_dbv", "im3_2mhz_out_dbv",
                                            "im3_2mhz_input_referred_dbv"], bluetooth_rows)
    write(out / "two_tone_inband.csv", ["corner", "code", "tone_mv_peak", "fundamental_1mhz_out_dbv", "im3_800khz_dbc",
                                         "im3_1400khz_dbc"], inband_rows)
    write(out / "calibration_histogram.csv", ["corner", "edge_error_low_pct", "edge_error_high_pct", "draws"], histogram_rows)
    write(out / "calibration_summary.csv", ["corner", "draws", "seed", "sigma_pct", "code_min", "code_max",
                                             "edge_error_min_pct", "edge_error_max_pct", "share_within_4pct",
                                             "bench_code", "reference_search_agrees", "status"], summary_rows)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    main(runs, out, runs / "work")
