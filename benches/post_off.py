"""Figures of the off bench, from off.txt in the run folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

PHASES = (0, 90, 180, 270)
READ_AFTER = 20e-6
CURRENT_WINDOW = 2e-6
AGOOD_WINDOW = 1e-6
PHASE_TOLERANCE = 0.05

# The peaks are read from 2 us after the fall, so that a CLKSQ high phase in
# flight at the fall and the collapse of the bias do not count.
PEAK_START = 2e-6


def mean_current(time, current, reference, start, stop):
    """Mean over the whole cycles of reference between start and stop, since the crystal still
    rings and its displacement current is far above the off current. With fewer than three
    cycles left, the plain time mean."""
    t_window, current_window = wave.window(time, current, start, stop)
    _, reference_window = wave.window(time, reference, start, stop)
    middle = sum(reference_window) / len(reference_window)
    if len(wave.crossings(t_window, reference_window, middle, "rise")) >= 3:
        return wave.mean_over_cycles(t_window, current_window, reference_window, middle)
    area = sum(0.5 * (a + b) * (t1 - t0) for t0, t1, a, b in
               zip(t_window, t_window[1:], current_window, current_window[1:]))
    return area / (t_window[-1] - t_window[0])


def fall_figures(columns, suffix, target):
    """Figures of one copy; target is the intended phase of the fall in periods."""
    time = wave.column(columns, "time")
    vdd = wave.column(columns, "v(vdd)")[-1]
    half = 0.5 * vdd
    enable = wave.column(columns, f"v(en{suffix})")
    clock = wave.column(columns, f"v(clksq{suffix})")
    agood = wave.column(columns, f"v(agood{suffix})")
    xo = wave.column(columns, f"v(xo{suffix})")
    blocks = {name: wave.column(columns, f"v({name}{suffix})") for name in ("core", "bias", "squarer")}

    falls = wave.crossings(time, enable, half, "fall")
    if len(falls) != 1:
        raise wave.WaveError(f"en{suffix} falls {len(falls)} times")
    t_fall = falls[0]
    t_read = t_fall + READ_AFTER
    if time[-1] < t_read:
        raise wave.WaveError(f"the run ends {1e6 * (t_read - time[-1]):.3g} us before the read of en{suffix}")

    _, agood_before = wave.window(time, agood, t_fall - AGOOD_WINDOW, t_fall)
    if min(agood_before) < half:
        raise wave.WaveError(f"agood{suffix} is not high before the fall")

    rises = [t for t in wave.crossings(time, clock, half, "rise") if t < t_fall]
    if len(rises) < 3:
        raise wave.WaveError(f"clksq{suffix} has too few edges before the fall")
    period = (rises[-1] - rises[-3]) / 2
    phase = (t_fall - rises[-1]) / period
    error = (phase - target + 0.5) % 1.0 - 0.5
    if abs(error) > PHASE_TOLERANCE:
        raise wave.WaveError(f"en{suffix} falls at {phase:.3f} of a period, not {target:.3f}")

    _, clock_after = wave.window(time, clock, t_fall + PEAK_START, t_read)
    _, agood_after = wave.window(time, agood, t_fall + PEAK_START, t_read)
    start = t_read - CURRENT_WINDOW
    current = {name: mean_current(time, values, xo, start, t_read) for name, values in blocks.items()}
    return {
        "phase_pct": 100.0 * phase,
        "clksq_max_pct": 100.0 * max(abs(v) for v in clock_after) / vdd,
        "agood_max_pct": 100.0 * max(abs(v) for v in agood_after) / vdd,
        "idd_off_ua": 1e6 * sum(current.values()),
        "idd_off_squarer_ua": 1e6 * current["squarer"],
    }


def figures(columns):
    result = {}
    worst = {}
    for degrees in PHASES:
        one = fall_figures(columns, str(degrees), degrees / 360.0)
        for name, value in one.items():
            result[f"fall{degrees}_{name}"] = value
            if name != "phase_pct":
                worst[name] = max(worst.get(name, value), value)
    result.update(worst)
    return result


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = wave.read_wrdata(os.path.join(folder, "off.txt"))
    for name, value in figures(columns).items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
