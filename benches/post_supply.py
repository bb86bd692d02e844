"""Figures of the supply bench: swing at 1.62, 1.8 and 1.98 V, from supply_*.txt."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SUPPLIES = ("1.62", "1.8", "1.98")
WINDOW = 2e-6
SETTLED = 0.01


def settled_swing(time, xi, supply):
    """Swing over the last window, which must lie within 1% of the window before it."""
    t_late, xi_late = wave.window(time, xi, time[-1] - WINDOW)
    t_before, xi_before = wave.window(time, xi, time[-1] - 2 * WINDOW, time[-1] - WINDOW)
    swing = wave.swing(t_late, xi_late)
    if abs(wave.swing(t_before, xi_before) - swing) > SETTLED * swing:
        raise wave.WaveError(f"the swing at {supply} V is still moving by more than {100 * SETTLED:g}%")
    return swing


def deviation_pct(swings):
    """Largest distance of the two supply ends from the 1.8 V swing, in percent of it."""
    nominal = swings["1.8"]
    if nominal <= 0:
        raise wave.WaveError("no swing at 1.8 V")
    return 100.0 * max(abs(swings[end] - nominal) for end in ("1.62", "1.98")) / nominal


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    swings = {}
    for supply in SUPPLIES:
        columns = wave.read_wrdata(os.path.join(folder, f"supply_{supply}.txt"))
        time = wave.column(columns, "time")
        swings[supply] = settled_swing(time, wave.column(columns, "v(xi)"), supply)
        wave.emit(f"swing_{supply.replace('.', 'v')}_mv", 1e3 * swings[supply])
    wave.emit("deviation_pct", deviation_pct(swings))


if __name__ == "__main__":
    wave.main(run)
