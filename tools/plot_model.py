"""Plots of the xo16m model.

    plot_model.py startup OUT.png RUN_DIR...        envelope with the real crystal, one curve per run
    plot_model.py scaled OUT.png RUN_DIR STARTUP    model with the scaled crystal against the startup bench

A RUN_DIR is a corner's folder of the model bench (it holds xo16m_parameters.svh and model_trace.txt),
and STARTUP is the startup bench's startup.txt at the same corner.
"""

import os
import re
import shutil
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_model  # noqa: E402
import wave  # noqa: E402

SCALE = 100.0


def read_trace(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def first_rise(trace, name):
    high = np.nonzero(trace[name] > 0.5)[0]
    return trace["time_s"][high[0]] if len(high) else None


def startup(target, folders):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for folder in folders:
        trace = read_trace(os.path.join(folder, "model_trace.txt"))
        enable = first_rise(trace, "en")
        time = 1e3 * (trace["time_s"] - enable)
        (line,) = axis.semilogy(time, 1e3 * trace["swing_v"], linewidth=1.0, label=os.path.basename(folder))
        for name, marker in (("agood", "o"), ("ready", "s")):
            t = first_rise(trace, name)
            if t is not None:
                axis.semilogy(1e3 * (t - enable), 1e3 * np.interp(t, trace["time_s"], trace["swing_v"]), marker,
                              color=line.get_color(), markersize=4)
    axis.set_xlabel("time from EN (ms)")
    axis.set_ylabel("swing at XI (mV)")
    axis.set_ylim(5e-4, 1e3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(title="circle AGOOD, square READY", fontsize=8, title_fontsize=8)
    figure.suptitle("xo16m model, start-up from 1 uV with the real crystal", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def scaled_parameters(folder, work):
    """The corner's parameters with Lm / 100 and Cm * 100, as the scaled crystal of the benches."""
    with open(os.path.join(folder, "xo16m_parameters.svh")) as handle:
        text = handle.read()
    for name, factor in (("LM_H", 1.0 / SCALE), ("CM_F", SCALE)):
        found = re.search(rf"\.{name}\(([^)]*)\)", text)
        if not found:
            raise SystemExit(f"no {name} in {folder}")
        text = text.replace(found.group(0), f".{name}({float(found.group(1)) * factor:.9e})")
    with open(os.path.join(work, "xo16m_parameters.svh"), "w") as handle:
        handle.write(text)


def scaled(target, folder, startup_file):
    work = tempfile.mkdtemp(prefix="xo16m_model_")
    try:
        scaled_parameters(folder, work)
        trace_file = os.path.join(work, "trace.txt")
        output = fit_model.run_model(work, limit=200e-6, trace=trace_file,
                                     overrides={"SAMPLE_S": 20e-9, "SETTLE_S": 20e-6})
        model = read_trace(trace_file)
    finally:
        shutil.rmtree(work)
    ready = re.findall(r"^ready_us = (\S+)", output, re.MULTILINE)
    agood = re.findall(r"^agood_us = (\S+)", output, re.MULTILINE)

    columns = wave.read_wrdata(startup_file)
    time = wave.column(columns, "time")
    xi = wave.column(columns, "v(xi)")
    vdd = wave.column(columns, "v(vdd)")[-1]
    enable = wave.crossings(time, wave.column(columns, "v(en)"), 0.5 * vdd, "rise")[0]
    clk_rise = wave.crossings(time, wave.column(columns, "v(clk)"), 0.5 * vdd, "rise")
    agood_rise = [t for t in wave.crossings(time, wave.column(columns, "v(agood)"), 0.5 * vdd, "rise") if t > enable]
    t_run, xi_run = wave.window(time, xi, enable)
    envelope = wave.envelope(t_run, xi_run, 1.0 / 16.39e6)

    figures = {
        "model_ready_us": float(ready[0]) if ready else float("nan"),
        "model_agood_us": float(agood[0]) if agood else float("nan"),
        "transistor_ready_us": 1e6 * (clk_rise[0] - enable) if clk_rise else float("nan"),
        "transistor_agood_us": 1e6 * (agood_rise[0] - enable) if agood_rise else float("nan"),
        "model_final_mv": 1e3 * model["swing_v"][-1],
        "transistor_final_mv": 1e3 * envelope[-1][1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    model_enable = first_rise(model, "en")
    axis.plot([1e6 * (t - enable) for t, _ in envelope], [1e3 * a for _, a in envelope], linewidth=1.0,
              label="transistors (startup bench)")
    axis.plot(1e6 * (model["time_s"] - model_enable), 1e3 * model["swing_v"], linewidth=1.0, linestyle="--",
              label="model")
    for name, color in (("transistor_ready_us", "C0"), ("model_ready_us", "C1")):
        if np.isfinite(figures[name]):
            axis.axvline(figures[name], color=color, linewidth=0.6, linestyle=":")
    axis.set_xlabel("time from EN (us)")
    axis.set_ylabel("swing at XI (mV)")
    axis.set_xlim(0, 1.1 * max(v for v in (figures["transistor_ready_us"], figures["model_ready_us"], 50.0)
                               if np.isfinite(v)))
    axis.grid(True, linewidth=0.3)
    axis.legend(title="dotted: READY", fontsize=8, title_fontsize=8)
    figure.suptitle(f"xo16m start-up, scaled crystal ({os.path.basename(folder)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "startup":
        startup(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) == 5 and sys.argv[1] == "scaled":
        scaled(sys.argv[2], sys.argv[3], sys.argv[4])
    else:
        raise SystemExit(__doc__)
