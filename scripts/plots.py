# ============================================================================
# plots.py
# Datasheet curves from sign-off runs and model records
# ============================================================================
import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SIZE = (6.4, 3.6)
RECORDS = ROOT / "doc/records"


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(ROOT / "doc/plots" / name)
    plt.close(fig)


def table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < columns:
        raise SystemExit(f"{path}: expected {columns} columns")
    return data


def printed(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", Path(log).read_text())
    if not found:
        raise SystemExit(f"{log}: no {name}")
    return float(found[-1])


def records(name):
    with open(RECORDS / name) as handle:
        return list(csv.DictReader(handle))


# ---------------------------------------------------------------- response over corners
def passband_gain(run, corner):
    """Frequency and gain from the 100 kHz value, of the system bench's AC run."""
    data = table(run / "spec/system" / corner / "response.txt", 2)
    freq, gain = data[:, 0], data[:, 1]
    return freq, gain - np.interp(1e5, freq, gain)


def response(run):
    fig, axes = figure()
    for corner in CORNERS:
        freq, gain = passband_gain(run, corner)
        code = int(printed(run / "spec/system" / corner / "command.log", "code"))
        axes.semilogx(freq / 1e6, gain, label=f"{corner}, code {code}")
    axes.set_xlim(0.1, 20)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from 100 kHz (dB)")
    axes.set_title("Response at the calibrated code, extracted core")
    axes.legend(fontsize=8)
    save(fig, "response.png")

    fig, axes = figure()
    for corner in CORNERS:
        freq, gain = passband_gain(run, corner)
        axes.plot(freq / 1e6, gain, label=corner)
    axes.axhline(-0.3, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(2.55, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 3.2)
    axes.set_ylim(-1.0, 0.4)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain from 100 kHz (dB)")
    axes.set_title("Passband at the calibrated code, extracted core")
    axes.legend(fontsize=8)
    save(fig, "passband.png")


# ---------------------------------------------------------------- calibration transient
def calibration(run, corner="tt"):
    data = table(run / "spec/system" / corner / "calibration.txt", 9)
    time = data[:, 0] * 1e6
    vdd = data[:, 1].max()
    bits = [data[:, column] > vdd / 2 for column in range(3, 8)]
    code = sum(bit * 2 ** (4 - index) for index, bit in enumerate(bits))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.step(time, code, where="post")
    top.set_ylabel("code")
    top.set_ylim(-1, 32)
    top.plot(time, data[:, 2] / vdd * 31, linewidth=0.8, label="done")
    top.plot(time, data[:, 1] / vdd * 31, linewidth=0.8, label="start")
    top.legend(fontsize=8, loc="upper right")
    top.grid(True, linewidth=0.4, alpha=0.5)
    bottom.plot(time, -data[:, 8] * 1e3, linewidth=0.6)
    bottom.set_ylim(0, 1.0)
    bottom.set_ylabel("supply current (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.4, alpha=0.5)
    top.set_title(f"Whole-circuit calibration at {corner}, extracted core")
    save(fig, "calibration.png")


# ---------------------------------------------------------------- mismatch
def mismatch(run):
    ratios = [printed(log, "ratio") for log in sorted((run / "spec/mismatch").glob("*/run.log"))]
    if len(ratios) < 2:
        raise SystemExit("no mismatch samples")
    ratios = np.array(ratios)
    deviation = (ratios / ratios.mean() - 1) * 100
    fig, axes = figure()
    axes.hist(deviation, bins=12)
    axes.set_xlabel("master-to-section ratio from its mean (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"{len(ratios)} fixed-seed samples at tt, extracted core, sigma/mean {deviation.std(ddof=1):.2f} %")
    save(fig, "mismatch.png")


# ---------------------------------------------------------------- model records
def edge_code(run):
    rows = records("code_sweep.csv")
    fig, axes = figure()
    for corner in CORNERS:
        points = [(int(row["code"]), float(row["edge_mhz"])) for row in rows if row["corner"] == corner]
        if not points:
            raise SystemExit(f"code_sweep.csv: no rows for {corner}")
        codes, edges = zip(*points)
        line, = axes.plot(codes, edges, label=f"{corner}, model")
        measured = []
        for code in (0, 31):
            log = run / "spec/span" / corner / "command.log"
            try:
                measured.append((code, printed(log, f"edge{code}_mhz")))
            except (SystemExit, FileNotFoundError):
                pass
        if measured:
            axes.plot(*zip(*measured), "o", color=line.get_color(), markersize=4)
    axes.axhspan(2.448, 2.652, color="grey", alpha=0.2, label="edge row")
    axes.set_xlabel("code")
    axes.set_ylabel("edge (MHz)")
    axes.set_title("Edge against code, model (lines) and extracted span bench (dots)")
    axes.legend(fontsize=7, ncol=2)
    save(fig, "edge_code.png")


def two_tone():
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4), dpi=100)
    for corner in CORNERS:
        rows = [row for row in records("two_tone_bluetooth.csv") if row["corner"] == corner]
        left.plot([float(row["tone_dbv"]) for row in rows], [float(row["im3_2mhz_input_referred_dbv"]) for row in rows],
                  marker=".", label=corner)
        rows = [row for row in records("two_tone_inband.csv") if row["corner"] == corner]
        right.plot([float(row["tone_mv_peak"]) for row in rows], [float(row["im3_800khz_dbc"]) for row in rows],
                   marker=".", label=corner)
    left.set_xlabel("each tone at the source (dBV peak)")
    left.set_ylabel("IM3 at 2 MHz, input referred (dBV)")
    left.set_title("5 and 8 MHz tones", fontsize=10)
    right.set_xscale("log")
    right.set_xlabel("each tone (mV peak)")
    right.set_ylabel("IM3 at 0.8 MHz (dBc)")
    right.set_title("1.0 and 1.2 MHz tones", fontsize=10)
    for axes in (left, right):
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.legend(fontsize=7)
    fig.suptitle("Two-tone records, model", fontsize=11)
    save(fig, "two_tone.png")


def calibration_spread():
    rows = records("calibration_histogram.csv")
    fig, axes = figure()
    width = 0.5 / (len(CORNERS) + 1)
    for index, corner in enumerate(CORNERS):
        bins = [row for row in rows if row["corner"] == corner]
        low = np.array([float(row["edge_error_low_pct"]) for row in bins])
        axes.bar(low + 0.05 + index * width, [int(row["draws"]) for row in bins], width=width, align="edge", label=corner)
    axes.axvline(-4, color="black", linewidth=0.8, linestyle="--")
    axes.axvline(4, color="black", linewidth=0.8, linestyle="--")
    axes.set_yscale("log")
    axes.set_xlabel("edge error after calibration (%)")
    axes.set_ylabel("draws of 1000")
    axes.set_title("Calibration over master draws of 1.0 % sigma, model")
    axes.legend(fontsize=8)
    save(fig, "calibration_spread.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/faithcutoff", type=Path)
    run = parser.parse_args().run
    (ROOT / "doc/plots").mkdir(parents=True, exist_ok=True)
    response(run)
    calibration(run)
    mismatch(run)
    edge_code(run)
    two_tone()
    calibration_spread()


if __name__ == "__main__":
    main()
