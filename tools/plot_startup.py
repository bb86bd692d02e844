"""Plot XI, AGOOD and CLK of a startup run (wrdata file) into a small PNG."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wave  # noqa: E402


def main(source, target):
    columns = wave.read_wrdata(source)
    time = [1e6 * t for t in wave.column(columns, "time")]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for axis, name, label in zip(axes, ("v(xi)", "v(agood)", "v(clk)"), ("XI (V)", "AGOOD (V)", "CLK (V)")):
        values = wave.column(columns, name)
        step = max(1, len(time) // 40000)
        axis.plot(time[::step], values[::step], linewidth=0.5)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle(f"xo16m start-up, scaled crystal ({os.path.basename(os.path.dirname(source))})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
