# ============================================================================
# measure.py
# Figures taken from ngspice data written by the benches
# ============================================================================
"""Edge, attenuation, ripple, distortion and oscillator figures.

Every function raises MeasureError when its input cannot give the figure, so a
bench that calls it fails instead of printing a stale or made-up number.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- input
def read_table(path, columns):
    """Columns of a wrdata file (pairs of x and y); complex pairs for AC."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, wanted {columns} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return data


def _checked(x, y):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError("need two equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("data holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep does not rise monotonically")
    return x, y


# ---------------------------------------------------------------- frequency response
def gain_at(freq, gain_db, at):
    freq, gain_db = _checked(freq, gain_db)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(freq), gain_db))


def first_notch(freq, gain_db, reference_hz=100e3, depth_db=20.0):
    """Frequency of the first local minimum that lies depth_db below the reference gain."""
    freq, gain_db = _checked(freq, gain_db)
    reference = gain_at(freq, gain_db, reference_hz)
    for index in range(1, freq.size - 1):
        if gain_db[index] <= gain_db[index - 1] and gain_db[index] < gain_db[index + 1] and gain_db[index] < reference - depth_db:
            return float(freq[index])
    raise MeasureError("no notch in the sweep")


def edge(freq, gain_db, reference_hz=100e3, drop_db=0.3):
    """Last downward crossing of the reference gain minus drop_db below the first notch."""
    freq, gain_db = _checked(freq, gain_db)
    line = gain_at(freq, gain_db, reference_hz) - drop_db
    notch = first_notch(freq, gain_db, reference_hz)
    found = None
    for index in range(freq.size - 1):
        if freq[index + 1] > notch:
            break
        if freq[index] >= reference_hz and gain_db[index] >= line > gain_db[index + 1]:
            share = (gain_db[index] - line) / (gain_db[index] - gain_db[index + 1])
            found = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
    if found is None:
        raise MeasureError("the gain never falls through the edge line below the first notch")
    return found


def edge_error_pct(edge_hz, target_hz=2.55e6):
    """Signed error of an edge against its target, in percent (positive when the edge is high)."""
    try:
        edge_hz, target_hz = float(edge_hz), float(target_hz)
    except (TypeError, ValueError):
        raise MeasureError(f"edge {edge_hz!r} is not a number") from None
    if not (math.isfinite(edge_hz) and edge_hz > 0 and math.isfinite(target_hz) and target_hz > 0):
        raise MeasureError(f"edge {edge_hz:g} Hz or target {target_hz:g} Hz is not a positive frequency")
    return 100 * (edge_hz / target_hz - 1)


def attenuation(freq, gain_db, at_hz, reference_hz=100e3):
    return gain_at(freq, gain_db, reference_hz) - gain_at(freq, gain_db, at_hz)


def ripple(freq, gain_db, edge_hz, reference_hz=100e3):
    """Peak to valley of the passband ripple, from the reference frequency to the last peak before the edge.

    Above the last peak the gain only rolls off to the edge line, so that part is left out of the valley.
    Without an inner peak the whole span to the edge counts.
    """
    freq, gain_db = _checked(freq, gain_db)
    if edge_hz <= reference_hz:
        raise MeasureError("the edge lies below the reference frequency")
    inside = np.nonzero((freq >= reference_hz) & (freq <= edge_hz))[0]
    if inside.size < 3:
        raise MeasureError("too few points between the reference frequency and the edge")
    band = gain_db[inside]
    peaks = [index for index in range(1, band.size - 1) if band[index] >= band[index - 1] and band[index] > band[index + 1]]
    last = peaks[-1] + 1 if peaks else band.size
    return float(band.max() - band[:last].min())


# ---------------------------------------------------------------- waveforms
def uniform(time, value, start, stop, points):
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def harmonic_dbc(time, value, fundamental_hz, periods, order=3, points_per_period=256):
    """Level of one harmonic against the fundamental over the last whole periods of a run."""
    time, value = _checked(time, value)
    stop = time[-1]
    start = stop - periods / fundamental_hz
    samples = uniform(time, value, start, stop, periods * points_per_period)
    phase = 2 * math.pi * np.arange(samples.size) / points_per_period
    one = abs(np.dot(samples, np.exp(-1j * phase)))
    other = abs(np.dot(samples, np.exp(-1j * order * phase)))
    if one == 0:
        raise MeasureError("no fundamental in the window")
    return 20 * math.log10(max(other, 1e-30) / one)


def rising_crossings(time, value, level=0.0):
    time, value = _checked(time, value)
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def frequency(time, value, start, level=0.0):
    """Mean frequency of the rising crossings after start."""
    crossings = rising_crossings(time, value, level)
    crossings = crossings[crossings >= start]
    if crossings.size < 3:
        raise MeasureError(f"only {crossings.size} rising crossings after {start:g} s")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def envelope(time, value, start):
    """Peak of |value| in each half period after start, as (times, peaks)."""
    time, value = _checked(time, value)
    marks = np.concatenate([rising_crossings(time, value), rising_crossings(time, -value)])
    marks = np.sort(marks[marks >= start])
    if marks.size < 4:
        raise MeasureError("too few half periods for an envelope")
    times, peaks = [], []
    for left, right in zip(marks[:-1], marks[1:]):
        inside = (time >= left) & (time <= right)
        if inside.any():
            where = np.argmax(np.abs(value[inside]))
            times.append(time[inside][where])
            peaks.append(abs(value[inside][where]))
    return np.array(times), np.array(peaks)


def settle_time(time, value, start, tolerance=0.1, final_periods=6):
    """Time after start at which the envelope enters and stays within tolerance of its final value."""
    times, peaks = envelope(time, value, start)
    if peaks.size < 2 * final_periods + 2:
        raise MeasureError("the run is too short to know the final amplitude")
    final = float(np.mean(peaks[-2 * final_periods:]))
    if final <= 0:
        raise MeasureError("the oscillation died")
    outside = np.nonzero(np.abs(peaks - final) > tolerance * final)[0]
    if outside.size and outside[-1] >= peaks.size - 2 * final_periods:
        raise MeasureError("the amplitude is still moving at the end of the run")
    settled = times[outside[-1] + 1] if outside.size else times[0]
    return settled - start, final


def window_mean(time, value, start, stop):
    """Time average of a waveform from start to stop, by the trapezoid rule."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


# ---------------------------------------------------------------- loops
def phase_margin(freq, loop):
    """Phase margin and unity-gain frequency of a complex loop gain, at its first fall through unity."""
    freq = np.asarray(freq, float)
    loop = np.asarray(loop, complex)
    if freq.ndim != 1 or loop.shape != freq.shape or freq.size < 3:
        raise MeasureError("need a frequency sweep and a loop gain of equal length, three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the loop gain holds a value that is not a number, or the sweep does not rise")
    size = np.log(np.maximum(np.abs(loop), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((size[:-1] >= 0) & (size[1:] < 0))[0]
    if not falls.size:
        raise MeasureError("the loop gain never falls through unity")
    index = falls[0]
    share = size[index] / (size[index] - size[index + 1])
    unity = math.exp(math.log(freq[index]) + share * math.log(freq[index + 1] / freq[index]))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return float((margin + 180) % 360 - 180), unity


def worst(values):
    """The largest of figures where larger is worse; any missing one fails."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("a figure to compare is missing")
    return max(values)


# ---------------------------------------------------------------- code search
def nearest_code(edge_of, target_hz, last=31):
    """Code whose edge lies nearest the target, for an edge that falls with the code.

    The arrays hold C(k) = C0 + k dC, so 1/edge is nearly linear in k: the ends
    place the first guess, and the walk then moves a code at a time while the
    edge comes nearer.
    """
    edges = {}

    def edge(code):
        if code not in edges:
            edges[code] = float(edge_of(code))
            if not (math.isfinite(edges[code]) and edges[code] > 0):
                raise MeasureError(f"the edge at code {code} is missing")
        return edges[code]

    low, high = edge(0), edge(last)
    if not low > high:
        raise MeasureError("the edge does not fall with the code")
    slope = (1 / high - 1 / low) / last
    code = min(max(round((1 / target_hz - 1 / low) / slope), 0), last)
    step = 1 if edge(code) > target_hz else -1
    while 0 <= code + step <= last and abs(edge(code + step) - target_hz) < abs(edge(code) - target_hz):
        code += step
    return code, edges
