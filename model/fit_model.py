"""The model bench. It fits the parameters of model/xo16m_model.sv at one corner from quasi-static
runs of the transistors, runs the model with the real crystal, and compares its swing with the
transistors' own steady state, from which no parameter is taken.

In the quasi-static runs the crystal's motional arm is a 16 MHz current source whose amplitude
ramps slowly, so that each cycle is one point of the core's fundamental current, its bias and the
regulator's state.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wave  # noqa: E402

FREQUENCY = 16e6
STEP = 0.5e-9
# the quasi-static runs step up to 1 ns and are resampled at STEP; against steps of STEP
# this moved each percentage row at tt by under 0.2 points and ready_ms by 0.2%
MAX_STEP = 1e-9
SAMPLES = 125
SWING_PEAK = 0.6
SLOW_SWING = 20e-3
SLOW_END = 4e-6
IREF_STEPS = {"nominal": 0.0, "high": 1.5e-6, "low": -1.5e-6}
RAMP = {"nominal": 20e-6, "high": 12e-6, "low": 12e-6}
HOLD_HALF_PERIOD = 1e-6
HOLD_SETTLE = 0.4e-6
FIT_LEAST_BIAS = 10e-6
SQUARER_FULL = 0.8
SQUARER_CYCLES = 8
NEVER_SWITCHES_V = 1e3
MODEL_LIMIT = 40e-3
MODEL_ENABLE = 2e-6

# the real crystal; C1 and C2 are measured with the pins' other loads
CRYSTAL = {"RM_OHM": 60.0, "LM_H": 19.8e-3, "CM_F": 5.0e-15, "C0_F": 2.0e-12}


class BenchError(Exception):
    pass


def top_level():
    """xo16m.spice without its includes, since the cells come from the signoff netlist."""
    with open(os.path.join(ROOT, "spice", "xo16m.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def inner_node(netlist, block, net):
    """An inner net of the core as the netlist names it: the extraction flattens the core and
    writes xregulator_c, the schematic keeps the hierarchy."""
    with open(netlist) as handle:
        text = handle.read()
    if re.search(rf"\b{block}_{net}\b", text):
        return f"x1.xcore.{block}_{net}"
    return f"x1.xcore.{block}.{net}"


def deck_head(title):
    return (
        f"{title}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include xo16m_top.spice\n\n"
    )


def negres_deck():
    return deck_head("xo16m model bench, small-signal negative resistance at start-up bias") + """\
VDD vdd 0 {vdd}
VEN en_drive 0 {vdd}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f
C0 xi xo 2p
Itest xo xi dc 0 ac 1

.ac lin 1 16e6 16e6

.control
set num_threads=1
run
let z = v(xi) - v(xo)
let rneg_ohm = -real(z)
let omega = 2*pi*16e6
let y_xi = (1 - j(omega*2e-12)*z)/v(xi)
let c_xi_pf = 1e12*imag(y_xi)/omega
echo "rneg_ohm = $&rneg_ohm"
echo "c_xi_pf = $&c_xi_pf"
.endc
.end
"""


def cross_deck():
    """XO held at AC ground by a large capacitor and XI driven through another, with no crystal
    and the enable low. With the bias off no path through the transconductor or the regulator
    adds to the current out of XO's capacitor, which is then the XI-XO capacitance's."""
    return deck_head("xo16m model bench, capacitance between the pins") + """\
VDD vdd 0 {vdd}
VEN en_drive 0 0
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f
Cdrive drive xi 1
Vdrive drive 0 dc 0 ac 1
Cshort xo short 1
Vshort short 0 dc 0 ac 0

.ac lin 1 16e6 16e6

.control
set num_threads=1
run
let omega = 2*pi*16e6
let y = i(vshort)/v(xi)
let c_cross_pf = 1e12*imag(y)/omega
let gm_ms = -1e3*real(y)
echo "c_cross_pf = $&c_cross_pf"
echo "gm_cross_ms = $&gm_ms"
.endc
.end
"""


def enable_deck():
    return deck_head("xo16m model bench, bias start-up after the enable") + """\
VDD vdd 0 {vdd}
VEN en_drive 0 pwl(0 0 0.5u 0 0.501u {vdd})
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd 0 xo16m
Cclk clksq 0 100f
Cagood agood 0 5f
C0 xi xo 2p

.tran 1n 20u 0 5n
.save v(en) v(bgood)
.meas tran en_rise when v(en)={0.5*vdd} rise=1
.meas tran bgood_rise when v(bgood)={0.5*vdd} rise=1
.meas tran bias_delay_us param='1e6*(bgood_rise - en_rise)'

.control
set num_threads=1
run
.endc
.end
"""


def state_pattern(stop):
    """The Schmitt trigger's output node high (AGOOD low, hysteresis sink on) in even half
    periods and low in odd ones."""
    points = [(0.0, 1.0)]
    period = 1
    while period * HOLD_HALF_PERIOD < stop:
        start = period * HOLD_HALF_PERIOD
        level = 1.0 if period % 2 == 0 else 0.0
        points += [(start, 1.0 - level), (start + 10e-9, level)]
        period += 1
    return " ".join(f"{time:.9g} {{{level}*vdd}}" for time, level in points)


def comparator_hold(netlist, stop):
    """Bench sources that hold the comparator's decision node at VR, through a follower that
    draws nothing from VR, and force the trigger's output node."""
    decision = inner_node(netlist, "xregulator", "c")
    reference = inner_node(netlist, "xregulator", "vr")
    trigger = inner_node(netlist, "xregulator", "n1")
    return f"""\
* decision node at vr, and trigger state
Ehold hold_level 0 {reference} 0 1
Vhold {decision} hold_level 0
Vstate {trigger} 0 pwl({state_pattern(stop)})
"""


def locus_deck(netlist, iref_step, ramp, c_xi, held, output):
    """The motional arm as a current source whose amplitude ramps from zero. With held set, the
    AGOOD comparator's decision node is held at VR's level, where the comparator trips, and the
    Schmitt trigger's output node is forced high and low in turn, so that the current into the
    held node gives the static set level (hysteresis sink on) and release level (off) without
    the slow slew of that node. The held trigger draws crowbar current, so the regulator's own
    current comes from the other runs."""
    vectors = "v(xi) v(xo) v(clksq) v(agood) v(envelope) v(vdd) i(vcore) i(vbias) i(vsquarer)"
    hold = ""
    if held:
        hold = comparator_hold(netlist, SLOW_END + ramp)
        vectors += " i(vhold)"
    stop = SLOW_END + ramp
    # XO swings against XI near the equilibrium, so the source also drives twice C0
    per_volt = 2 * math.pi * FREQUENCY * (c_xi + 2 * CRYSTAL["C0_F"])
    return deck_head("xo16m model bench, quasi-static core and regulator") + f"""\
VDD vdd 0 {{vdd}}
Vcore vdd vdd_core 0
Vbias vdd vdd_bias 0
Vsquarer vdd vdd_squarer 0
VEN en_drive 0 {{vdd}}
Ren en_drive en 1k
X1 xi xo en clksq agood bgood vdd_core vdd_bias vdd_squarer 0 xo16m_rails
Cclk clksq 0 100f
Cagood agood 0 5f
C0 xi xo 2p

* motional current, slow at first so that the squarer's self-bias follows the drift of XO
Venvelope envelope 0 pwl(0 0 1u 0 {SLOW_END} {SLOW_SWING * per_volt:.6g} {stop} {SWING_PEAK * per_volt:.6g})
Bmotional xo xi I = v(envelope)*sin({2 * math.pi * FREQUENCY:.9e}*time)

* ngspice joins these top-level names to the flattened inner nets of x1
* reference current step into the regulator
Iref_step 0 x1.iref dc {iref_step}

{hold}
* transconductor replica, for its current
Egate gate_copy 0 xi 0 1
Edrain drain_copy 0 xo 0 1
Xgm drain_copy gate_copy 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.tran {STEP} {stop} 0 {MAX_STEP}
.save {vectors} @m.xgm.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
run
let icore = @m.xgm.msky130_fd_pr__nfet_01v8[id]
linearize {vectors} icore
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {output} {vectors} icore
.endc
.end
"""


def steady_deck():
    """benches/steady.sp as it stands, on the signoff netlist."""
    with open(os.path.join(ROOT, "benches", "steady.sp")) as handle:
        lines = handle.readlines()
    body = "".join(line for line in lines[1:] if not line.lower().startswith(".include"))
    return deck_head("xo16m model bench, transistor steady state, scaled crystal") + body


def run_decks(decks):
    """Run each (name, text) deck in its own ngspice, side by side, and return their logs by name."""
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    running = {}
    for name, text in decks:
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, f"{name}.log"), "w") as log:
            running[name] = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT)
    statuses = {name: process.wait() for name, process in running.items()}
    outputs = {}
    for name, status in statuses.items():
        with open(os.path.join(folder, f"{name}.log")) as handle:
            outputs[name] = handle.read()
        if status != 0 or re.search(r"^\s*error", outputs[name], re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return outputs


def run_deck(name, text):
    return run_decks([(name, text)])[name]


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", output, re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} in the log")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2 * SAMPLES:
        raise BenchError(f"{path}: malformed")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def cycle_figures(columns, c_cross=0.0):
    """Per 16 MHz cycle: the fundamentals at XI and of the transconductor's current, its mean
    current, the negative resistance seen by the source, and the regulator's state."""
    count = len(columns["time"]) // SAMPLES
    if count < 10:
        raise BenchError("too few cycles")

    def cut(name):
        return columns[name][: count * SAMPLES].reshape(count, SAMPLES)

    start = cut("time")[:, 0]
    if np.max(np.abs(start - np.arange(count) * SAMPLES * STEP)) > 0.01 * STEP:
        raise BenchError("the cycles do not start on the source's period")
    phase = np.exp(-2j * np.pi * np.arange(SAMPLES) / SAMPLES)

    def fundamental(values):
        return 2.0 * np.mean(values * phase, axis=1)

    v_xi = fundamental(cut("v(xi)"))
    v_arm = v_xi - fundamental(cut("v(xo)"))
    i_core = fundamental(cut("icore"))
    i_arm = fundamental(cut("v(envelope)") * np.sin(2 * np.pi * np.arange(SAMPLES) / SAMPLES))
    v_xo = v_xi - v_arm
    amplitude = np.abs(v_xi)
    omega = 2 * np.pi * FREQUENCY
    # the core's own capacitance between the pins acts with the crystal's C0
    c0 = CRYSTAL["C0_F"] + c_cross
    with np.errstate(divide="ignore", invalid="ignore"):
        gm = np.real(i_core * np.conj(v_xi)) / amplitude**2
        rneg = -np.real(v_arm * np.conj(i_arm)) / np.abs(i_arm) ** 2
        # what each pin carries to ground besides the transconductor
        y_xi = (i_arm - 1j * omega * c0 * v_arm) / v_xi
        y_xo = (-i_arm - i_core + 1j * omega * c0 * v_arm) / v_xo
    vdd = columns["v(vdd)"][-1]
    clock = cut("v(clksq)")
    return {
        "time": start,
        "amplitude": amplitude,
        "bias": cut("icore").mean(axis=1),
        "gm": gm,
        "rneg": rneg,
        "c_xi": np.imag(y_xi) / omega,
        "c_xo": np.imag(y_xo) / omega,
        "g_xi": np.real(y_xi),
        "g_xo": np.real(y_xo),
        "cell": cut("i(vcore)").mean(axis=1),
        "bias_block": cut("i(vbias)").mean(axis=1),
        "squarer": cut("i(vsquarer)").mean(axis=1),
        "hold": cut("i(vhold)").mean(axis=1) if "i(vhold)" in columns else None,
        "agood": cut("v(agood)").mean(axis=1) > 0.5 * vdd,
        "clock_full": clock.max(axis=1) - clock.min(axis=1) > SQUARER_FULL * vdd,
    }


# model equations, as in model/xo16m_model.sv


def gm_small(bias, nut, i_spec):
    return 2.0 * bias / (nut * (1.0 + np.sqrt(1.0 + 4.0 * bias / i_spec)))


def gm_large(amplitude, bias, nut, i_spec, knee):
    small = gm_small(bias, nut, i_spec)
    overdrive = small * amplitude / (2.0 * bias)
    return small / (1.0 + overdrive**knee) ** (1.0 / knee)


def pierce_rneg(gm, bias, p):
    """-Re(Z) seen by the motional arm: C1 || G_XI, C2 || G_XO, gm from XI to XO, and C0."""
    c1, c2, c0 = p["C1_F"], p["C2_F"], p["C0_F"]
    omega = crystal_omega(p)
    g_xo = p["G_XO_PER_A"] * bias
    g_sum = gm + p["G_XI_S"] + g_xo
    d_real = p["G_XI_S"] * g_xo - omega**2 * (c1 * c2 + c0 * (c1 + c2))
    d_imag = c1 * g_xo + c2 * p["G_XI_S"] + c0 * g_sum
    return -(g_sum * d_real + omega**2 * (c1 + c2) * d_imag) / (d_real**2 + omega**2 * d_imag**2)


def crystal_omega(p):
    c_load = p["C1_F"] * p["C2_F"] / (p["C1_F"] + p["C2_F"])
    c_series = p["CM_F"] * (p["C0_F"] + c_load) / (p["CM_F"] + p["C0_F"] + c_load)
    return 1.0 / math.sqrt(p["LM_H"] * c_series)


def bias_target(amplitude, i_start, zero, exponent, softness):
    share = 1.0 - (np.asarray(amplitude, dtype=float) / zero) ** exponent
    return i_start * np.logaddexp(0.0, share / softness) / np.logaddexp(0.0, 1.0 / softness)


def levenberg_marquardt(residual, start, iterations=200):
    x = np.array(start, dtype=float)
    damping = 1e-3
    cost = np.sum(residual(x) ** 2)
    for _ in range(iterations):
        r = residual(x)
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_cost = np.sum(residual(trial) ** 2)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost
                x, cost, damping = trial, trial_cost, damping * 0.3
                break
            damping *= 10.0
            if damping > 1e12:
                return x, cost
        if improved < 1e-12 * cost:
            break
    return x, cost


def fit_transconductor(small, points):
    """NUT_V and I_SPEC_A from the small-signal gm of the three runs at their start-up bias,
    then GM_KNEE by least squares on log Gm over every cycle."""
    bias, gm = (np.array(values) for values in zip(*small))

    def residual_small(x):
        return np.log(gm_small(bias, *np.exp(x))) - np.log(gm)

    x, _ = levenberg_marquardt(residual_small, np.log([0.04, 300e-6]))
    nut, i_spec = np.exp(x)
    amplitude, bias, gm = points

    def residual(x):
        return np.log(gm_large(amplitude, bias, nut, i_spec, math.exp(x[0]))) - np.log(gm)

    x, cost = levenberg_marquardt(residual, [math.log(1.5)])
    return nut, i_spec, math.exp(x[0]), math.sqrt(cost / len(gm))


def fit_regulator(amplitude, bias, i_start):
    """REG_ZERO_V, REG_EXPONENT and REG_SOFTNESS by least squares on the bias, down to 2% of its
    start-up value."""
    used = bias > 0.02 * i_start
    if np.count_nonzero(used) < 20:
        raise BenchError("the regulator's range holds too few cycles")
    a, i = amplitude[used], bias[used]
    share = 1.0 - i / i_start
    middle = (share > 0.1) & (share < 0.9)
    slope, offset = np.polyfit(np.log(a[middle]), np.log(share[middle]), 1)

    # logarithms keep A0 and q positive, a logistic keeps the softness between 0 and 1
    def unpack(x):
        return math.exp(x[0]), math.exp(x[1]), 1.0 / (1.0 + math.exp(-x[2]))

    def residual(x):
        return (bias_target(a, i_start, *unpack(x)) - i) / i_start

    start = [-offset / slope, math.log(slope), math.log(0.15 / 0.85)]
    x, cost = levenberg_marquardt(residual, start)
    zero, exponent, softness = unpack(x)
    return zero, exponent, softness, i_start * math.sqrt(cost / len(i))


def equilibrium(p):
    def excess(amplitude):
        bias = float(bias_target(amplitude, p["I_START_A"], p["REG_ZERO_V"], p["REG_EXPONENT"], p["REG_SOFTNESS"]))
        gm = gm_large(amplitude, bias, p["NUT_V"], p["I_SPEC_A"], p["GM_KNEE"]) if bias > 0 else 0.0
        return pierce_rneg(gm, bias, p) - p["RM_OHM"]

    low, high = 1e-9, 2.0 * p["REG_ZERO_V"]
    if excess(low) <= 0:
        return 0.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def crossing(amplitude, values, selected):
    """Amplitude at which values first rise through zero among the selected cycles."""
    a, v = amplitude[selected], values[selected]
    for k in range(1, len(a)):
        if v[k - 1] < 0 <= v[k]:
            return a[k - 1] + (a[k] - a[k - 1]) * (0 - v[k - 1]) / (v[k] - v[k - 1])
    raise BenchError("the comparator current never changes sign")


def agood_levels(cycles):
    """Static set and release levels from the held comparator node's current."""
    time = cycles["time"]
    phase = np.floor(time / HOLD_HALF_PERIOD).astype(int)
    settled = time - phase * HOLD_HALF_PERIOD >= HOLD_SETTLE
    low_hold = settled & (phase % 2 == 0)
    high_hold = settled & (phase % 2 == 1)
    if np.any(cycles["agood"][low_hold]) or not np.all(cycles["agood"][high_hold]):
        raise BenchError("AGOOD does not follow the forced trigger state")
    return crossing(cycles["amplitude"], cycles["hold"], low_hold), crossing(cycles["amplitude"], cycles["hold"], high_hold)


def squarer_threshold(cycles):
    """Least XI amplitude from which CLKSQ swings fully for SQUARER_CYCLES cycles in a row, in
    the slow start of the ramp. Later the DC level of XO moves faster than the squarer's
    self-bias can follow, which a real start-up never does."""
    full = cycles["clock_full"][cycles["time"] < SLOW_END].astype(int)
    runs = np.convolve(full, np.ones(SQUARER_CYCLES, dtype=int), mode="valid")
    found = np.nonzero(runs == SQUARER_CYCLES)[0]
    if not len(found):
        # the threshold lies above the slow start, where it can't be measured, so the model's
        # squarer is given one that no swing reaches and its READY fails rather than passes
        print("CLKSQ never swings fully in the slow start: the model's squarer never switches")
        return NEVER_SWITCHES_V
    return cycles["amplitude"][found[0]]


def at_amplitude(cycles, values, amplitude):
    """values interpolated at an amplitude on the rising ramp, before the bias collapses."""
    rising = cycles["bias"] > FIT_LEAST_BIAS
    order = np.argsort(cycles["amplitude"][rising])
    return float(np.interp(amplitude, cycles["amplitude"][rising][order], values[rising][order]))


def write_parameters(parameters, folder):
    bad = [name for name, value in parameters.items() if not math.isfinite(value)]
    if bad:
        raise BenchError("no finite value for " + ", ".join(bad))
    names = list(parameters)
    with open(os.path.join(folder, "xo16m_parameters.svh"), "w") as handle:
        for k, name in enumerate(names):
            handle.write(f".{name}({parameters[name]:.9e})" + ("," if k < len(names) - 1 else "") + "\n")


def run_model(folder, limit=MODEL_LIMIT, overrides=None, trace=None):
    """Compile and run the model with the parameter include in folder."""
    binary = os.path.join(folder, "xo16m_model_run.vvp")
    settings = dict(overrides or {}, LIMIT_S=limit, ENABLE_S=MODEL_ENABLE)
    command = ["iverilog", "-g2012", "-I", folder, "-o", binary]
    command += [f"-Pxo16m_model_run.{name}={value}" for name, value in settings.items()]
    command += [os.path.join(ROOT, "model", "xo16m_model_run.sv"), os.path.join(ROOT, "model", "xo16m_model.sv")]
    command.append(os.path.join(ROOT, "rtl", "clkready.sv"))
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip())
    arguments = ["vvp", "-n", binary] + ([f"+trace={trace}"] if trace else [])
    ran = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise BenchError("vvp failed: " + ran.stderr.strip())
    return ran.stdout


def ready_swing_pct(output):
    """Swing at READY in percent of the model's final swing, from the model run's log."""
    final = printed(output, "final_swing_mv")
    if not final > 0:
        raise BenchError(f"the model's final swing is {final:g} mV")
    return 100.0 * printed(output, "ready_swing_mv") / final


def rneg_error_pct(model, transistors):
    """Distance of the model's start-up negative resistance from the transistors', in percent of
    the latter."""
    if not transistors > 0:
        raise BenchError(f"the transistors' start-up negative resistance is {transistors:g} ohm")
    return 100.0 * abs(model - transistors) / transistors


def check_equilibrium(output, swing_eq, tolerance=0.005):
    """The start-up negative resistance and the equilibrium above use copies of the model's
    equations, so the model's own equilibrium must agree with the copy's."""
    model = 1e-3 * printed(output, "equilibrium_mv")
    if abs(model - swing_eq) > tolerance * swing_eq:
        raise BenchError(f"the model's equilibrium is {1e3 * model:.6g} mV, its copy here gives {1e3 * swing_eq:.6g} mV")


def transistor_swing(folder):
    columns = read_columns(os.path.join(folder, "steady.txt"))
    time, xi = columns["time"], columns["v(xi)"]
    late = time >= time[-1] - 2e-6
    return wave.swing(list(time[late]), list(xi[late]))


def main():
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(folder, "xo16m_top.spice"), "w") as handle:
        handle.write(top_level())

    # transistor benches
    negres = run_deck("negres", negres_deck())
    rneg_start = printed(negres, "rneg_ohm")
    c_xi = printed(negres, "c_xi_pf") * 1e-12
    c_cross = printed(run_deck("cross", cross_deck()), "c_cross_pf") * 1e-12
    if not 0.0 < c_cross < 10e-12:
        raise BenchError(f"the capacitance between the pins reads {1e12 * c_cross:.4g} pF")
    bias_delay = printed(run_deck("enable", enable_deck()), "bias_delay_us") * 1e-6
    # the three loci and the steady state do not depend on each other
    decks = [(f"locus_{name}",
              locus_deck(netlist, step, RAMP[name], c_xi, name == "nominal", f"locus_{name}.txt"))
             for name, step in IREF_STEPS.items()]
    run_decks(decks + [("steady", steady_deck())])
    runs = {name: cycle_figures(read_columns(os.path.join(folder, f"locus_{name}.txt")), c_cross)
            for name in IREF_STEPS}
    swing_tran = transistor_swing(folder)

    # transconductor
    points = [[], [], []]
    for cycles in runs.values():
        used = (cycles["bias"] > FIT_LEAST_BIAS) & (cycles["amplitude"] > 2e-3) & (cycles["gm"] > 0)
        for target, values in zip(points, (cycles["amplitude"], cycles["bias"], cycles["gm"])):
            target.append(values[used])
    points = [np.concatenate(values) for values in points]
    small = []
    for cycles in runs.values():
        quiet = (cycles["amplitude"] > 2e-3) & (cycles["amplitude"] < 15e-3)
        small.append((np.mean(cycles["bias"][quiet]), np.mean(cycles["gm"][quiet])))
    nut, i_spec, knee, gm_rms = fit_transconductor(small, points)

    # regulator
    nominal = runs["nominal"]
    quiet = (nominal["amplitude"] < 5e-3) & (nominal["time"] > 0.5e-6)
    i_start = float(np.mean(nominal["bias"][quiet]))
    rising = nominal["bias"] > FIT_LEAST_BIAS
    reg_zero, reg_exponent, reg_softness, reg_rms = fit_regulator(
        nominal["amplitude"][rising], nominal["bias"][rising], i_start)

    # pin loads, where the swing is well above the noise of the fundamentals
    loaded = rising & (nominal["amplitude"] > 20e-3)
    bias = nominal["bias"][loaded]

    parameters = dict(CRYSTAL)
    parameters.update(
        C0_F=CRYSTAL["C0_F"] + c_cross,
        C1_F=float(np.median(nominal["c_xi"][loaded])),
        C2_F=float(np.median(nominal["c_xo"][loaded])),
        G_XI_S=float(np.median(nominal["g_xi"][loaded])),
        G_XO_PER_A=float(np.sum(nominal["g_xo"][loaded] * bias) / np.sum(bias**2)),
        NUT_V=nut, I_SPEC_A=i_spec, GM_KNEE=knee,
        I_START_A=i_start, REG_ZERO_V=reg_zero, REG_EXPONENT=reg_exponent, REG_SOFTNESS=reg_softness,
    )
    swing_eq = equilibrium(parameters)
    rneg_model_start = pierce_rneg(gm_small(i_start, nut, i_spec), i_start, parameters)

    set_level, release_level = agood_levels(nominal)
    if swing_eq == 0.0:
        print("the model does not start: its negative resistance at start-up is below Rm")
    parameters.update(
        AGOOD_SET_FRACTION=set_level / swing_eq if swing_eq > 0 else 1.0,
        AGOOD_RELEASE_FRACTION=release_level / swing_eq if swing_eq > 0 else 1.0,
        BIAS_DELAY_S=bias_delay,
        SQUARER_THRESHOLD_V=squarer_threshold(nominal),
        I_REGULATOR_A=0.5 * sum(at_amplitude(runs[name], runs[name]["cell"] - runs[name]["bias"], swing_eq)
                                for name in ("high", "low")),
        I_BIAS_A=at_amplitude(nominal, nominal["bias_block"], swing_eq),
        I_SQUARER_A=at_amplitude(nominal, nominal["squarer"], swing_eq),
    )
    write_parameters(parameters, folder)
    rneg_direct = at_amplitude(nominal, nominal["rneg"], swing_eq)

    output = run_model(folder, limit=MODEL_LIMIT, trace=os.path.join(folder, "model_trace.txt"))
    with open(os.path.join(folder, "model_run.log"), "w") as handle:
        handle.write(output)
    swing_model = printed(output, "final_swing_mv") * 1e-3
    check_equilibrium(output, swing_eq)

    figures = {
        "rneg_start_ohm": rneg_start,
        "rneg_model_start_ohm": rneg_model_start,
        "rneg_err_pct": rneg_error_pct(rneg_model_start, rneg_start),
        "rneg_at_swing_ohm": rneg_direct,
        "c_cross_pf": 1e12 * c_cross,
        "c_xi_pf": 1e12 * parameters["C1_F"],
        "c_xo_pf": 1e12 * parameters["C2_F"],
        "g_xi_us": 1e6 * parameters["G_XI_S"],
        "g_xo_us_per_ua": parameters["G_XO_PER_A"],
        "nut_mv": 1e3 * nut,
        "i_spec_ua": 1e6 * i_spec,
        "gm_knee": knee,
        "gm_fit_rms_pct": 100.0 * gm_rms,
        "i_start_ua": 1e6 * i_start,
        "reg_zero_mv": 1e3 * reg_zero,
        "reg_exponent": reg_exponent,
        "reg_softness": reg_softness,
        "reg_fit_rms_ua": 1e6 * reg_rms,
        "agood_set_mv": 1e3 * set_level,
        "agood_release_mv": 1e3 * release_level,
        # against the transistors' own steady swing, while the model's fractions are of its equilibrium
        "agood_set_pct": 100.0 * set_level / swing_tran,
        "agood_release_pct": 100.0 * release_level / swing_tran,
        "bias_delay_us": 1e6 * bias_delay,
        "squarer_threshold_mv": 1e3 * parameters["SQUARER_THRESHOLD_V"],
        "idd_model_ua": printed(output, "final_idd_ua"),
        "swing_model_mv": 1e3 * swing_model,
        "swing_tran_mv": 1e3 * swing_tran,
        "swing_err_pct": 100.0 * abs(swing_model - swing_tran) / swing_tran,
    }
    # A READY that never rises is given as the length of the run, a lower bound that fails the row.
    ready = re.findall(r"^ready_us = (\S+)", output, re.MULTILINE)
    if ready:
        figures["ready_ms"] = float(ready[0]) * 1e-3
        figures["ready_swing_pct"] = ready_swing_pct(output)
    else:
        figures["ready_ms"] = 1e3 * (MODEL_LIMIT - MODEL_ENABLE)
        print(f"READY did not rise within {1e3 * MODEL_LIMIT:g} ms of model time; ready_ms is a lower bound")
    for name, value in figures.items():
        wave.emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, wave.WaveError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
