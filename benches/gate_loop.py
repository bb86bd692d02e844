"""The gate_loop bench: loop gain of the gate-bias loop (XO, Rf and Cf, the follower, Rbias, XI
and the transconductor) at start-up bias, with the crystal's motional arm removed.

The loop also closes through the crystal's C0 across XI and XO, which a missing crystal removes, so
the loop gain is taken with C0 = 0 and with the crystal's 2 pF.

The loop is broken at the follower's gate, which draws no DC current, so a very large inductor can
keep the operating point while a very large capacitor injects the test signal. A copy of the
follower whose other terminals follow the original's loads the open side with the same gate
capacitance.
"""

import cmath
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATE_NETS = {"pierce_core": "fg", "xo_core": "xpierce_fg"}
PREFIX = {"pierce_core": "x1.xcore.xpierce.", "xo_core": "x1.xcore."}
BROKEN_SUFFIX = "_loop"
START_HZ, STOP_HZ, PER_DECADE = 1.0, 1e9, 40
LEAST_BGOOD_PCT = 90.0
C0_CASES = (("c0_0", 0.0), ("c0_2p", 2e-12))


class BenchError(Exception):
    pass


def joined_lines(text):
    """The netlist's lines with continuation lines joined to the line that they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def load_copy(fields):
    """A copy of a follower device whose gate stays on the bias node and whose drain, source and
    bulk follow the original's through their own sources, so that it draws nothing from the
    circuit but gate current."""
    name = fields[0]
    drain, gate, source, bulk = fields[1:5]
    nodes = {role: f"{name}_{role}_load" for role in ("d", "s", "b")}
    lines = [f"E{name}_{role} {nodes[role]} 0 {net} 0 1" for role, net in (("d", drain), ("s", source), ("b", bulk))]
    lines.append(" ".join([f"{name}_load", nodes["d"], gate, nodes["s"], nodes["b"]] + fields[5:]))
    return lines


def break_follower(text):
    """The netlist with the follower's gate moved to a net of its own and a load copy beside it,
    the subcircuit that holds it, and the follower's lines. Every MOS gated by the bias node
    counts as part of the follower."""
    out = []
    copies = []
    subckt = None
    moved = []
    for line in joined_lines(text):
        fields = line.split("$")[0].split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            subckt = fields[1].lower()
        elif keyword.startswith(".ends"):
            out += copies
            copies = []
            subckt = None
        elif (GATE_NETS.get(subckt) is not None and keyword.startswith(("x", "m")) and len(fields) >= 6
              and "fet" in fields[5].lower() and fields[2].lower() == GATE_NETS[subckt]):
            copies += load_copy(fields)
            fields[2] += BROKEN_SUFFIX
            out.append(" ".join(fields))
            moved.append((subckt, line))
            continue
        out.append(line)
    if not moved:
        raise BenchError("no follower found: no transistor is gated by the gate-bias node")
    if len({subckt for subckt, _ in moved}) != 1:
        raise BenchError("follower devices in more than one subcircuit")
    return "\n".join(out) + "\n", moved[0][0], [line for _, line in moved]


def top_level():
    with open(os.path.join(ROOT, "spice", "xo16m.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def loop_deck(netlist, subckt):
    gate = PREFIX[subckt] + GATE_NETS[subckt]
    broken = gate + BROKEN_SUFFIX
    sweeps = []
    for label, c0 in C0_CASES:
        sweeps.append(f"""
alter c0 = {c0:g}
ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}
let loop = -v({gate})/v({broken})
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop_{label}.txt loop_re loop_im""")
    return f"""xo16m gate-bias loop gain at start-up bias, crystal's motional arm removed
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include xo16m_top.spice

VDD vdd 0 {{vdd}}
VEN en_drive 0 {{vdd}}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd vdd vdd 0 xo16m_rails
Cclk clksq 0 100f
Cagood agood 0 5f
C0 xi xo {C0_CASES[-1][1]:g}

* loop break at the follower's gate
Lbreak {gate} {broken} 1e9
Cinject inject {broken} 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* start-up bias
op
let op_bgood_pct = 100*v(bgood)/v(vdd)
let op_idd_ua = -1e6*i(vdd)
let xi_dc_mv = 1e3*v(xi)
let xo_dc_mv = 1e3*v(xo)
echo "op_bgood_pct = $&op_bgood_pct"
echo "op_idd_ua = $&op_idd_ua"
echo "xi_dc_mv = $&xi_dc_mv"
echo "xo_dc_mv = $&xo_dc_mv"

set wr_singlescale
set wr_vecnames
option numdgt=9
{"".join(sweeps)}
.endc
.end
"""


def loop_figures(frequency, loop):
    """DC gain, unity-gain crossings and the phase margin of a loop gain T, where the closed
    loop goes as 1 / (1 + T), so a negative-feedback loop has T > 0 at DC. With more than one
    crossing the margin is the least of them."""
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise BenchError("too few points in the loop gain")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("the frequencies are not increasing")
    magnitude = [abs(value) for value in loop]
    if min(magnitude) <= 0 or not all(math.isfinite(value) for value in magnitude):
        raise BenchError("the loop gain is zero or not finite")

    # unwrapped phase, starting in (-270, 90] so that a loop inverting at DC starts at -180
    phase = [math.degrees(cmath.phase(loop[0]))]
    if phase[0] > 90:
        phase[0] -= 360
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        phase.append(phase[-1] + (step + 180) % 360 - 180)

    crossings = []
    for k in range(1, len(frequency)):
        before, after = math.log(magnitude[k - 1]), math.log(magnitude[k])
        if (before > 0) != (after > 0):
            fraction = before / (before - after)
            log_f = math.log(frequency[k - 1]) + fraction * (math.log(frequency[k]) - math.log(frequency[k - 1]))
            crossings.append((math.exp(log_f), phase[k - 1] + fraction * (phase[k] - phase[k - 1])))
    result = {"dc_gain_db": 20 * math.log10(magnitude[0]), "dc_phase_deg": phase[0],
              "unity_crossings": len(crossings)}
    if crossings:
        ugf, at_ugf = min(crossings, key=lambda pair: 180.0 + pair[1])
        result["ugf_mhz"] = 1e-6 * ugf
        result["pm_deg"] = 180.0 + at_ugf
    return result


def named_figures(results):
    """The figures of each C0 case under names that carry the case before the unit, such as
    pm_c0_0_deg, and the least margin of all cases as pm_deg."""
    figures = {}
    for label, result in results.items():
        for name, value in result.items():
            stem, _, unit = name.rpartition("_")
            figures[f"{stem}_{label}_{unit}" if stem else f"{name}_{label}"] = value
    margins = [result["pm_deg"] for result in results.values() if "pm_deg" in result]
    if len(margins) == len(results):
        figures["pm_deg"] = min(margins)
    return figures


def printed(log_text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"gate_loop.log holds {len(found)} lines of {name}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {found[0]}") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_loop(path):
    columns = wave.read_wrdata(path)
    frequency = wave.column(columns, "frequency")
    loop = [complex(re_, im) for re_, im in zip(wave.column(columns, "loop_re"), wave.column(columns, "loop_im"))]
    return frequency, loop


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text, subckt, _ = break_follower(handle.read())
    netlist = os.path.join(folder, "cells_broken.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "xo16m_top.spice"), "w") as handle:
        handle.write(top_level())
    deck = os.path.join(folder, "gate_loop.sp")
    with open(deck, "w") as handle:
        handle.write(loop_deck(netlist, subckt))

    log_path = os.path.join(folder, "gate_loop.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        log_text = handle.read()
    if status != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise BenchError("ngspice failed, see gate_loop.log")

    # a dead bias also gives a loop gain, of a circuit that is not at start-up bias
    operating = {name: printed(log_text, name) for name in ("op_bgood_pct", "op_idd_ua", "xi_dc_mv", "xo_dc_mv")}
    if operating["op_bgood_pct"] < LEAST_BGOOD_PCT:
        raise BenchError(f"BGOOD is at {operating['op_bgood_pct']:.3g}% of the supply at the operating point")

    results = {label: loop_figures(*read_loop(os.path.join(folder, f"loop_{label}.txt"))) for label, _ in C0_CASES}
    for name, value in named_figures(results).items():
        wave.emit(name, value)
    wave.emit("op_idd_ua", operating["op_idd_ua"])
    for label, result in results.items():
        if not result["unity_crossings"]:
            raise BenchError(f"with {label} the loop gain never crosses unity between {START_HZ:g} Hz and {STOP_HZ:g} Hz")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError, OSError, KeyError) as error:
        print(f"gate_loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
