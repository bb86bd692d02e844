"""Figures of the startup and power_ramp benches, from the run folder's data file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

FINAL_WINDOW = 2e-6
COUNT = 1024


def drain_margins(columns, t_start):
    """Least v(xo) minus the transconductor's saturation voltage over the run from
    t_start, and over the final window."""
    time = wave.column(columns, "time")
    margin = [v - d for v, d in zip(wave.column(columns, "v(xo)"), wave.column(columns, "vdsat"))]
    _, run = wave.window(time, margin, t_start)
    _, late = wave.window(time, margin, time[-1] - FINAL_WINDOW)
    return {"xo_margin_growth_mv": 1e3 * min(run), "xo_margin_mv": 1e3 * min(late)}


def figures(columns, start_signal, start_fraction=0.5, margin=False):
    """The clock starts when start_signal (v(en), or v(vdd) for a supply ramp) rises
    through start_fraction of the final supply."""
    time = wave.column(columns, "time")
    vdd = wave.column(columns, "v(vdd)")[-1]
    half = 0.5 * vdd
    xi = wave.column(columns, "v(xi)")
    agood = wave.column(columns, "v(agood)")
    clock = wave.column(columns, "v(clksq)")
    gated = wave.column(columns, "v(clk)")
    ready = wave.column(columns, "v(ready)")
    start = wave.column(columns, start_signal)

    starts = wave.crossings(time, start, start_fraction * vdd, "rise")
    if not starts:
        raise wave.WaveError(f"{start_signal} never rises")
    t_start = starts[0]
    t_end = time[-1]

    t_final, xi_final = wave.window(time, xi, t_end - FINAL_WINDOW)
    period = wave.period(t_final, xi_final, sum(xi_final) / len(xi_final))
    final = wave.swing(t_final, xi_final)
    t_run, xi_run = wave.window(time, xi, t_start)
    peak = max(a for _, a in wave.envelope(t_run, xi_run, period))

    agood_rises = [t for t in wave.crossings(time, agood, half, "rise") if t > t_start]
    gated_rises = wave.crossings(time, gated, half, "rise")
    ready_rises = wave.crossings(time, ready, half, "rise")
    t_ready = ready_rises[0] if ready_rises else t_end
    result = {
        "agood_edges": len(agood_rises),
        "overshoot_pct": 100.0 * (peak - final) / final,
        "final_swing_mv": 1e3 * final,
        "clk_edges_before_ready": sum(1 for t in gated_rises if t < t_ready),
    }
    if margin:
        result.update(drain_margins(columns, t_start))

    problems = []
    t_agood = agood_rises[0] if agood_rises else None
    if agood[0] >= half or min(a for t, a in zip(time, agood) if t <= t_start) >= half:
        problems.append("AGOOD is not low before the start")
    if t_agood is None:
        problems.append("AGOOD never rises")
    else:
        # Printed without a window. The scaled envelope grows in about 1 us and the detector's
        # and the comparator's filters lag a sizeable part of that, so AGOOD reads well above its
        # static level here. The model bench judges that level from its quasi-static runs.
        t_near, xi_near = wave.window(time, xi, t_agood - 2 * period, t_agood)
        result["agood_at_pct"] = 50.0 * (max(xi_near) - min(xi_near)) / final
    if not gated_rises:
        problems.append("CLK never rises")
    elif t_agood is not None:
        counted = sum(1 for t in wave.crossings(time, clock, half, "rise") if t_agood < t < gated_rises[0])
        result["cycles_agood_to_clk"] = counted
        if counted < COUNT:
            problems.append(f"only {counted} CLKSQ cycles between AGOOD and CLK")

    if problems:
        for problem in problems:
            print(f"no ready time: {problem}")
    else:
        result["ready_us"] = 1e6 * (gated_rises[0] - t_start)
    return result


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name, start_signal = sys.argv[1], f"v({sys.argv[2]})"
    fraction = float(sys.argv[3]) if len(sys.argv) > 3 else 0.5
    margin = "--margin" in sys.argv[4:]
    columns = wave.read_wrdata(os.path.join(folder, name))
    for key, value in figures(columns, start_signal, fraction, margin).items():
        wave.emit(key, value)


if __name__ == "__main__":
    wave.main(run)
