"""Waveform measurements for the xo16m benches.

The decks write their vectors with ngspice's wrdata (wr_singlescale and
wr_vecnames set), and these functions turn them into the figures that the
benches print.
"""

import math
import sys


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file as a dict of lists, keyed by vector name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: too few lines")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveError(f"{path}: repeated column names")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: not a number") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def column(columns, name):
    for key in columns:
        if key.lower() == name.lower():
            return columns[key]
    raise WaveError(f"no vector {name}")


def window(time, values, start, stop=None):
    """The samples with start <= t <= stop."""
    stop = time[-1] if stop is None else stop
    pairs = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(pairs) < 2:
        raise WaveError(f"no samples between {start} and {stop}")
    return [p[0] for p in pairs], [p[1] for p in pairs]


def crossings(time, values, level, edge):
    """Interpolated times at which values cross level, edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def cycle_amplitudes(time, values):
    """Half the peak-to-peak of each whole cycle, cycles cut at rising mean crossings."""
    middle = sum(values) / len(values)
    edges = crossings(time, values, middle, "rise")
    if len(edges) < 3:
        raise WaveError("fewer than two whole cycles")
    amplitudes = []
    index = 0
    for start, stop in zip(edges, edges[1:]):
        high, low = -math.inf, math.inf
        while index < len(time) and time[index] < start:
            index += 1
        while index < len(time) and time[index] <= stop:
            high = max(high, values[index])
            low = min(low, values[index])
            index += 1
        if high > low:
            amplitudes.append((0.5 * (start + stop), 0.5 * (high - low)))
    if len(amplitudes) < 2:
        raise WaveError("fewer than two whole cycles")
    return amplitudes


def swing(time, values):
    amplitudes = [a for _, a in cycle_amplitudes(time, values)]
    return sum(amplitudes) / len(amplitudes)


def ripple_pct(time, values):
    amplitudes = [a for _, a in cycle_amplitudes(time, values)]
    mean = sum(amplitudes) / len(amplitudes)
    return 100.0 * (max(amplitudes) - min(amplitudes)) / mean


def period(time, values, level):
    edges = crossings(time, values, level, "rise")
    if len(edges) < 2:
        raise WaveError("fewer than two rising edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def duty_pct(time, values, level):
    """High time over period, averaged over whole cycles that start on a rising edge."""
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if len(rises) < 2:
        raise WaveError("fewer than two rising edges")
    highs = []
    for start, stop in zip(rises, rises[1:]):
        inside = [f for f in falls if start < f < stop]
        if len(inside) != 1:
            raise WaveError("a cycle without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return 100.0 * sum(highs) / len(highs)


def edge_times(time, values, low, high, edge):
    """Each transition time between the low and high levels, rising or falling."""
    if edge == "rise":
        starts, stops = crossings(time, values, low, "rise"), crossings(time, values, high, "rise")
    else:
        starts, stops = crossings(time, values, high, "fall"), crossings(time, values, low, "fall")
    result = []
    for start in starts:
        later = [s for s in stops if s >= start]
        if later:
            result.append(later[0] - start)
    if not result:
        raise WaveError(f"no {edge} edge")
    return result


def mean_over_cycles(time, values, reference, level):
    """Mean of values over the whole cycles of reference (cut at its rising crossings)."""
    edges = crossings(time, reference, level, "rise")
    if len(edges) < 2:
        raise WaveError("fewer than two rising edges")
    start, stop = edges[0], edges[-1]
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(t):
            return values[index - 1] + (values[index] - values[index - 1]) * (t - time[index - 1]) / span

        area += 0.5 * (at(left) + at(right)) * (right - left)
    return area / (stop - start)


def emit(name, value):
    if not math.isfinite(value):
        raise WaveError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(function):
    """Run a post script's function, failing the run on any measurement error."""
    try:
        function()
    except WaveError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def envelope(time, values, span):
    """Half the peak-to-peak in consecutive windows of length span, as (centre, amplitude)."""
    if span <= 0:
        raise WaveError("window length must be positive")
    result = []
    start = time[0]
    high, low = -math.inf, math.inf
    for t, v in zip(time, values):
        while t > start + span:
            if high > low:
                result.append((start + 0.5 * span, 0.5 * (high - low)))
            start += span
            high, low = -math.inf, math.inf
        high, low = max(high, v), min(low, v)
    if not result:
        raise WaveError("shorter than one window")
    return result
