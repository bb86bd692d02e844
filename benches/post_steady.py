"""Figures of the steady bench, from steady.txt in the run folder."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

SWING_WINDOW = 2e-6
RIPPLE_WINDOW = 6e-6
GROWTH_START = 0.2e-6


def agood_ok(time, agood, level, settle_start):
    """1 when AGOOD starts low, rises exactly once and stays high from settle_start on."""
    if agood[0] >= level:
        return 0
    if len(wave.crossings(time, agood, level, "rise")) != 1:
        return 0
    _, late = wave.window(time, agood, settle_start)
    return 1 if min(late) >= level else 0


def figures(columns):
    time = wave.column(columns, "time")
    vdd = wave.column(columns, "v(vdd)")[-1]
    end = time[-1]
    half = 0.5 * vdd
    xi = wave.column(columns, "v(xi)")
    xo = wave.column(columns, "v(xo)")
    clock = wave.column(columns, "v(clksq)")
    agood = wave.column(columns, "v(agood)")
    idd = wave.column(columns, "idd")
    icore = wave.column(columns, "icore")
    vdsat = wave.column(columns, "vdsat")
    blocks = {name: wave.column(columns, f"idd_{name}") for name in ("core", "bias", "squarer")}

    t_swing, xi_swing = wave.window(time, xi, end - SWING_WINDOW)
    t_ripple, xi_ripple = wave.window(time, xi, end - RIPPLE_WINDOW)
    t_clock, clock_late = wave.window(time, clock, end - SWING_WINDOW)
    _, idd_late = wave.window(time, idd, end - SWING_WINDOW)
    _, xo_late = wave.window(time, xo, end - SWING_WINDOW)
    _, vdsat_late = wave.window(time, vdsat, end - SWING_WINDOW)
    _, xo_run = wave.window(time, xo, GROWTH_START)
    _, vdsat_run = wave.window(time, vdsat, GROWTH_START)
    middle = sum(xi_swing) / len(xi_swing)

    def mean_late(values):
        _, late = wave.window(time, values, end - SWING_WINDOW)
        return 1e6 * wave.mean_over_cycles(t_swing, late, xi_swing, middle)

    cell = mean_late(blocks["core"])
    transconductor = mean_late(icore)

    result = {
        "swing_mv": 1e3 * wave.swing(t_swing, xi_swing),
        "ripple_pct": wave.ripple_pct(t_ripple, xi_ripple),
        "idd_ua": 1e6 * wave.mean_over_cycles(t_swing, idd_late, xi_swing, middle),
        "idd_core_ua": transconductor,
        "idd_regulator_ua": cell - transconductor,
        "idd_bias_ua": mean_late(blocks["bias"]),
        "idd_squarer_ua": mean_late(blocks["squarer"]),
        "duty_pct": wave.duty_pct(t_clock, clock_late, half),
        "rise_ns": 1e9 * max(wave.edge_times(t_clock, clock_late, 0.2 * vdd, 0.8 * vdd, "rise")),
        "fall_ns": 1e9 * max(wave.edge_times(t_clock, clock_late, 0.2 * vdd, 0.8 * vdd, "fall")),
        "xo_margin_mv": 1e3 * min(v - d for v, d in zip(xo_late, vdsat_late)),
        "xo_margin_growth_mv": 1e3 * min(v - d for v, d in zip(xo_run, vdsat_run)),
        "freq_mhz": 1e-6 / wave.period(t_swing, xi_swing, sum(xi_swing) / len(xi_swing)),
        "agood_ok": agood_ok(time, agood, half, end - RIPPLE_WINDOW),
    }
    return result


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    columns = wave.read_wrdata(os.path.join(folder, "steady.txt"))
    for name, value in figures(columns).items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
