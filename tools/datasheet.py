#!/usr/bin/env python3
"""Write doc/datasheet.rst and its curves from the tables that signoff leaves.

datasheet.py RUN SWEEP_SUPPLY SWEEP_TEMP SCALED OUTPUT_RST OUTPUT_PNG

RUN is the spec folder of a whole `signoff run signoff/xo16m.toml` (values.csv, table.md), the two
sweeps are spec folders of `signoff sim signoff/xo16m.toml steady --corner tt --at vdd=...` and
`--at temp=...`, and SCALED is what `tools/plot_model.py scaled` printed for tt. Every figure of the
datasheet, and of the results table that it writes into README.md between its two markers, is read
from those files.
"""

import csv
import math
import os
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CONFIG = "signoff/xo16m.toml"
LIMITS = "signoff/xo16m.limits.toml"

# crystal and load, from the specification
RM, CM, LM, C0 = 60.0, 5e-15, 19.8e-3, 2e-12
C1 = C2 = 16e-12
RM_SWING = 180.0
RM_HELD = 120.0

WHOLE_CIRCUIT = {"negres", "steady", "startup", "power_ramp", "no_crystal", "supply", "off", "gate_loop"}
LEF = "build/layout/xo_core.lef"


class DatasheetError(Exception):
    pass


def read_values(folder):
    path = os.path.join(folder, "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing; run signoff first")
    values = {}
    with open(path) as source:
        for record in csv.DictReader(source):
            try:
                number = float(record["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: unreadable value in {record}") from error
            values.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no value")
    return values


def load_rows():
    rows = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as source:
            for row in tomllib.load(source).get("spec", []):
                rows[row["name"]] = row
    return rows


def core_is_drawn():
    with open(CONFIG, "rb") as source:
        config = tomllib.load(source)
    return any(cell.get("name") == "xo_core" and (cell.get("layout") or cell.get("extracted"))
               for cell in config.get("cell", []))


def source_of(bench, drawn):
    if bench in WHOLE_CIRCUIT:
        return "extracted core" if drawn else "schematic"
    if bench == "model":
        return "model"
    if bench == "jitter":
        return ("squarer schematic at the swing of the extracted core, estimate from .noise" if drawn
                else "schematic, estimate from .noise")
    if bench == "logic":
        return "RTL in Icarus"
    if bench == "flow":
        return "routed netlist"
    return "schematic"


def corner_values(values, name):
    """Nominal value at each corner, without mismatch samples."""
    found = {}
    for where, number, _ in values.get(name, []):
        if "sample" not in where:
            found.setdefault(where.split()[0], number)
    return found


def sample_range(values, name):
    """Least and greatest over the mismatch samples, and the corners that they were drawn at."""
    found = [(where.split()[0], number) for where, number, _ in values.get(name, []) if "sample" in where]
    if not found:
        return None
    numbers = [number for _, number in found]
    return min(numbers), max(numbers), sorted({corner for corner, _ in found})


def need(values, name):
    found = corner_values(values, name)
    if not found:
        raise DatasheetError(f"row {name} has no value in the run")
    return found


def cell(number, digits=3):
    if number is None:
        return ""
    return f"{number:.{digits}g}" if abs(number) < 1000 else f"{number:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "printed only"


def characteristic(values, rows, name, parameter, drawn, digits=3):
    row = rows[name]
    found = need(values, name)
    bench = row["figure"].split(".")[0]
    numbers = [found[c] for c in CORNERS if c in found] or list(found.values())
    typical = found.get("tt")
    return [parameter, cell(min(numbers), digits), cell(typical, digits), cell(max(numbers), digits),
            row.get("unit", ""), limit_text(row), source_of(bench, drawn)]


def table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, line in enumerate([header] + lines):
        for column, text in enumerate(line):
            lead = "   * - " if column == 0 else "     - "
            out.append(lead + (str(text) if str(text) else " "))
    out.append("")
    return out


def sweep_points(values, key):
    points = []
    for where, number, _ in values.get("swing", []):
        for part in where.split()[1:]:
            if part.startswith(key + "="):
                points.append((float(part.split("=")[1]), number, None))
    currents = {}
    for where, number, _ in values.get("idd", []):
        for part in where.split()[1:]:
            if part.startswith(key + "="):
                currents[float(part.split("=")[1])] = number
    if not points or len(currents) != len(points):
        raise DatasheetError(f"the {key} sweep has no swing or current at every point")
    return sorted((x, swing, currents[x]) for x, swing, _ in points)


def plot_curves(supply, temperature, target):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), dpi=100)
    for column, (points, label) in enumerate(((supply, "VDD (V)"), (temperature, "temperature (C)"))):
        x = [p[0] for p in points]
        axes[0][column].plot(x, [p[1] for p in points], marker="o")
        axes[1][column].plot(x, [p[2] for p in points], marker="o", color="tab:red")
        axes[1][column].set_xlabel(label)
    axes[0][0].set_ylabel("swing at XI (mV)")
    axes[1][0].set_ylabel("supply current (uA)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an uncommitted tree"


def run_name():
    """DATASHEET_RUN names a run made elsewhere, for example in a clean clone by CI."""
    return os.environ.get("DATASHEET_RUN") or f"one `signoff run` of signoff/xo16m.toml on commit {commit()}"


def sweeps_name():
    """DATASHEET_SWEEPS says where the sweeps ran, when that is not this tree."""
    return os.environ.get("DATASHEET_SWEEPS") or f"on commit {commit()}"


def read_scaled(path):
    figures = {}
    with open(path) as source:
        for line in source:
            name, _, value = line.partition(" = ")
            if value:
                figures[name.strip()] = float(value)
    wanted = ("model_ready_us", "model_agood_us", "transistor_ready_us", "transistor_agood_us",
              "model_final_mv", "transistor_final_mv")
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DatasheetError(f"{path} gives no " + ", ".join(missing))
    return figures


def core_size():
    """Width by height of the drawn core, from the SIZE line of the LEF that make layout writes."""
    try:
        with open(LEF) as source:
            for line in source:
                words = line.split()
                if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
                    return f"{float(words[1]):.1f} by {float(words[3].rstrip(';')):.1f}"
    except OSError as error:
        raise DatasheetError(f"{LEF}: {error.strerror}; run make layout") from error
    raise DatasheetError(f"{LEF} has no SIZE line")


README = "README.md"
RESULTS_START = "<!-- results: generated by tools/datasheet.py (make datasheet) from a whole sign-off run -->"
RESULTS_END = "<!-- end of results -->"


def number_text(number):
    return f"{number:.4g}"


def result_line(row, found, drawn):
    """One line of the README's results table: the row's range or worst case, where, source and status."""
    unit = row.get("unit", "")
    numbers = [number for _, number in found]
    low = min(found, key=lambda pair: pair[1])
    high = max(found, key=lambda pair: pair[1])
    if "min" in row and "max" in row:
        worst = f"{number_text(low[1])} to {number_text(high[1])} {unit}".strip()
        where = low[0] if low[0] == high[0] else f"{low[0]}, {high[0]}"
    elif "max" in row:
        worst, where = f"{number_text(high[1])} {unit}".strip(), high[0]
    else:
        worst, where = f"{number_text(low[1])} {unit}".strip(), low[0]
    held = all(row.get("min", -math.inf) <= number <= row.get("max", math.inf) for number in numbers)
    if held:
        status = "met"
    elif row.get("stretch"):
        status = "missed (stretch)"
    else:
        status = "unmet"
    about = row.get("about", row["name"])
    if row.get("samples"):
        about += f" ({row['samples']} samples)"
    limit = limit_text(row) + (f" {unit}" if unit and ("min" in row or "max" in row) else "")
    bench = row["figure"].split(".")[0]
    return f"| {about[0].upper() + about[1:]} | {limit} | {worst} | {where} | {source_of(bench, drawn)} | {status} |"


def readme_results(values, rows, drawn):
    """The results table of every row with a limit, in the order of the limits and the configuration."""
    lines = [RESULTS_START, "", f"The figures are those of {run_name()}.", "",
             "| Row | Limit | Worst or range | Where | Source | Status |",
             "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if "min" not in row and "max" not in row:
            continue
        found = values.get(name)
        if not found:
            raise DatasheetError(f"row {name} has no value in the run")
        lines.append(result_line(row, [(where, number) for where, number, _ in found], drawn))
    return lines + ["", RESULTS_END]


def write_readme(values, rows, drawn):
    with open(README) as source:
        text = source.read()
    start, end = text.find(RESULTS_START), text.find(RESULTS_END)
    if start < 0 or end < start:
        raise DatasheetError(f"{README} has no results markers")
    table_text = "\n".join(readme_results(values, rows, drawn))
    with open(README, "w") as out:
        out.write(text[:start] + table_text + text[end + len(RESULTS_END):])


def write(run, supply_values, temperature_values, scaled, target, curves):
    values = read_values(run)
    rows = load_rows()
    drawn = core_is_drawn()
    supply = sweep_points(supply_values, "vdd")
    temperature = sweep_points(temperature_values, "temp")
    plot_curves(supply, temperature, curves)

    swing = need(values, "swing")
    largest_swing = max(swing.values()) * 1e-3
    omega = 2 * math.pi * 16e6
    motional = omega * largest_swing * (C1 + C0 * (1 + C1 / C2))
    drive_uw = 0.5 * motional ** 2 * RM * 1e6
    load = C1 * C2 / (C1 + C2)
    pulling = CM / (2 * (C0 + load) ** 2) * 1e-12 * 1e6
    ready = need(values, "startup_model")
    lossy_corners = need(values, "agood_lossy")
    lossy_samples = [number for where, number, _ in values.get("agood_lossy_mismatch", []) if "sample" in where]
    if not lossy_samples:
        raise DatasheetError("row agood_lossy_mismatch has no value in the run")
    lossy_held = sum(number >= rows["agood_lossy_mismatch"]["min"] for number in lossy_samples)
    lossy_corners_held = sum(number >= rows["agood_lossy"]["min"] for number in lossy_corners.values())

    lines = [
        ".. generated by tools/datasheet.py (make datasheet) from the tables of signoff; do not edit",
        "",
        "xo16m datasheet",
        "===============",
        "",
        "xo16m is a 16 MHz Pierce crystal oscillator with Vittoz amplitude regulation for SKY130. One NMOS "
        "transconductor drives the crystal from a PMOS source that carries a large start-up current. A peak "
        "detector on XI takes bias from that source as the amplitude grows, so the swing settles near 300 mV "
        "at every corner and supply. A squarer turns XO into CLKSQ, and a qualifier releases CLK 1024 CLKSQ "
        "cycles after the regulator asserts AGOOD.",
        "",
        f"The figures below come from {run_name()}, and the curves from `signoff sim` sweeps of steady at tt "
        f"{sweeps_name()}. Each row names its source: the "
        "extracted core (the drawn core from Magic's extraction, with the bias and the squarer as "
        "schematics), the schematic, the behavioural model, or the qualifier's RTL and routed netlist. Minimum "
        "and maximum are over the five corners (tt; ss at 1.62 V, -20 and 85 C with high passives; ff at "
        "1.98 V, -20 and 85 C with low passives). Typical is tt at 1.8 V and 27 C.",
        "",
        "Pins",
        "----",
        "",
    ]
    lines += table(["Pin", "Direction", "Description"], [
        ["XI, XO", "analog", "crystal terminals, transconductor gate and drain, with C1 and C2 of 16 pF to VSS"],
        ["VDD, VSS", "supply", "1.62 to 1.98 V, ground"],
        ["EN", "input", "enable, active high; low turns every bias off and clamps CLKSQ low"],
        ["CLKSQ", "output", "squared clock, ungated, into 100 fF"],
        ["AGOOD", "output", "amplitude good, valid once EN has risen with the supply up"],
        ["BGOOD", "output", "bias good, the qualifier's asynchronous reset"],
        ["CLK", "output", "qualified clock, low until READY"],
        ["READY", "output", "set after 1024 CLKSQ cycles with AGOOD high, cleared by BGOOD low"],
    ])
    lines += ["Operating conditions", "--------------------", ""]
    lines += table(["Condition", "Minimum", "Maximum", "Unit"], [
        ["Supply", "1.62", "1.98", "V"],
        ["Temperature", "-20", "85", "C"],
        ["CLKSQ load", "", "100", "fF"],
    ])
    lines += ["Electrical characteristics", "--------------------------", ""]
    characteristics = [
        ("rneg", "Negative resistance at 16 MHz, start-up bias"),
        ("swing", "Peak swing at XI"),
        ("swing_lossy", "Peak swing at XI, crystal of 120 ohm"),
        ("idd", "Supply current, 1.8 V and 27 C"),
        ("duty", "Duty cycle at CLKSQ"),
        ("rise", "CLKSQ rise, 20 to 80%"),
        ("fall", "CLKSQ fall, 20 to 80%"),
        ("regulation", "Envelope ripple"),
        ("xo_margin", "Drain margin of the transconductor"),
        ("jitter", "Added squarer jitter, rms"),
        ("bias_start", "Bias start-up"),
        ("squarer_start", "Squarer settling"),
        ("main", "Clock-ready, scaled crystal"),
        ("startup_model", "Clock-ready, real crystal"),
        ("model_agreement", "Model against transistors, swing"),
        ("rneg_model", "Model against transistors, start-up negative resistance"),
        ("agood_static", "AGOOD set level, static, share of the final swing"),
        ("ready_swing", "Swing at READY, real crystal, share of the final swing"),
        ("gate_loop_pm_c0_0", "Phase margin of the gate-bias loop, start-up bias, no crystal (C0 = 0)"),
        ("gate_loop_pm_c0_2p", "Phase margin of the gate-bias loop, start-up bias, C0 = 2 pF"),
        ("swing_supply", "Swing change at the supply ends"),
    ]
    lines += table(["Parameter", "Minimum", "Typical", "Maximum", "Unit", "Limit", "Source"],
                   [characteristic(values, rows, name, text, drawn) for name, text in characteristics])
    mismatch = [(name, sample_range(values, name)) for name in ("swing_mismatch", "duty_mismatch")]
    notes = [f"{rows[name]['about']}: {low:.4g} to {high:.4g} {rows[name].get('unit', '')} over "
             f"{rows[name]['samples']} samples at {', '.join(corners)}" for name, span in mismatch if span
             for low, high, corners in [span]]
    if notes:
        lines += ["Mismatch: " + "; ".join(notes) + ".", ""]
    rneg = need(values, "rneg")
    weakest = min(rneg, key=rneg.get)
    lines += [f"The negative resistance is simulated at each corner's own temperature and resistor corner, so its "
              f"worst case ({rneg[weakest]:.0f} ohm at {weakest}) includes the temperature coefficient of "
              "res_high_po and the drift of the constant-gm bias with temperature.", ""]

    lines += ["Current of each block", "---------------------", "",
              "The steady current divides as below at each corner's own supply and temperature "
              f"({source_of('steady', drawn)}).", ""]
    blocks = [("idd_transconductor", "Transconductor and source"), ("idd_regulator", "Regulator and follower"),
              ("idd_bias", "Beta-multiplier"), ("idd_squarer", "Squarer into 100 fF")]
    block_rows = []
    for name, text in blocks:
        found = need(values, name)
        block_rows.append([text] + [cell(found.get(c)) for c in CORNERS])
    lines += table(["Block (uA)"] + CORNERS, block_rows)

    lines += ["Enable low and no crystal", "-------------------------", "",
              "With EN low every bias is off and CLKSQ, AGOOD, CLK and READY rest low. The off current is read "
              "20 us after EN falls in steady state, the worst of four phases of CLKSQ at the fall. With EN high "
              "and no crystal the regulator never sees a swing, so the core stays at its start-up bias and the "
              "squarer's input rests at its trip point. Each corner is at its own supply and temperature "
              f"({source_of('off', drawn)}).", ""]
    lines += table(["Current"] + CORNERS, [
        [text, *[cell(need(values, name).get(c)) for c in CORNERS]]
        for name, text in (("off_idd", "EN low (uA)"), ("no_crystal_idd", "No crystal, whole circuit (uA)"),
                           ("no_crystal_idd_squarer", "No crystal, squarer (uA)"))])
    lines += ["With EN tied high, AGOOD is also high, without oscillation, during a supply ramp and for a short "
              "time after it, and on slow ramps after BGOOD rises while the supply is below its range.", ""]

    lines += ["Crystal", "-------", "",
              f"The design is characterised with a crystal of Rm {RM:g} ohm, Cm {CM * 1e15:g} fF, "
              f"Lm {LM * 1e3:g} mH and C0 {C0 * 1e12:g} pF, loaded by C1 and C2 of {C1 * 1e12:g} pF "
              f"({load * 1e12:g} pF in series). The core adds about 1 pF of its own across XI and XO. In a sweep "
              f"of an earlier extracted core outside CI, before that capacitor (Start-up and crystal range of the "
              f"drawn core), the swing held 200 mV up to a motional resistance of {RM_SWING:g} ohm at ss_cold, and "
              f"AGOOD rose and held up to {RM_HELD:g} ohm, the last point before 160 ohm, where it stayed low. "
              f"The supported crystal has a motional resistance of at most {RM_HELD:g} ohm. At {RM_HELD:g} ohm "
              f"AGOOD rose and held at {lossy_corners_held} of {len(lossy_corners)} corners, and in {lossy_held} of {len(lossy_samples)} mismatch samples "
              f"at ss_cold.", "",
              "The gate-bias loop was run at start-up bias with the crystal's C0 at 0 and 2 pF at every corner "
              "(the margins above), and at 0 to 3 pF at tt, ss_cold and ff_hot and 5 pF at tt on the extracted "
              "core outside CI, where the margin rose steadily with C0. The gate-bias loop is stable for C0 from 0 to "
              "5 pF. The negative resistance and the other figures are for C0 of 2 pF.", "",
              f"At the largest swing of the run, {largest_swing * 1e3:.0f} mV, the motional current is about "
              f"{motional * 1e3:.2f} mA (the current of C1 with the share of C0), so the drive level is "
              f"{drive_uw:.0f} uW. The crystal's rated drive level must exceed it.", "",
              f"The load pulls the frequency by Cm / 2 (C0 + CL)^2, about {pulling:.0f} ppm for each pF of "
              "load error.", ""]

    lines += ["Start-up", "--------", "",
              "The clock-ready time from a 1 uV swing with the real crystal comes from the behavioural model, "
              "whose parameters are measured on the transistors at the same corner.", ""]
    lines += table(["Corner"] + CORNERS, [["Clock-ready (ms)"] + [cell(ready.get(c)) for c in CORNERS]])
    lines += [".. image:: startup_model.png", "",
              "With the scaled crystal of the benches (Lm / 100, Cm x 100) at tt, the model reaches READY "
              f"{scaled['model_ready_us']:.1f} us after EN against {scaled['transistor_ready_us']:.1f} us in "
              f"`startup` on the extracted core, and AGOOD at {scaled['model_agood_us']:.1f} against "
              f"{scaled['transistor_agood_us']:.1f} us. Its final swing is {scaled['model_final_mv']:.0f} mV "
              f"against {scaled['transistor_final_mv']:.0f} mV. The model's AGOOD follows the swing without "
              "lag, while the transistors' detector filters it.", "",
              ".. image:: model_vs_startup.png", ""]

    lines += ["Qualifier", "---------", "",
              "CLK follows CLKSQ through a latch gate that opens only while CLKSQ is low, 1024 CLKSQ cycles "
              "(62.5 us at 16.384 MHz) after the synchronised AGOOD rises. A drop of AGOOD restarts the count "
              "until READY is set. BGOOD low clears READY and CLK at once.", ""]
    timing = [("setup_slow", "Setup slack, slow corner"), ("hold_slow", "Hold slack, slow corner"),
              ("setup_fast", "Setup slack, fast corner"), ("hold_fast", "Hold slack, fast corner"),
              ("route", "Detailed-route violations"), ("logic_bench", "Testbench failures"),
              ("logic_reset", "Unknown outputs after reset")]
    lines += table(["Figure", "Value", "Unit", "Limit"],
                   [[text, cell(need(values, name).get("tt")), rows[name].get("unit", ""), limit_text(rows[name])]
                    for name, text in timing])

    lines += ["Curves", "------", "",
              "Swing and supply current at tt against supply (27 C) and temperature (1.8 V), "
              f"{source_of('steady', drawn)}.", "", f".. image:: {os.path.basename(curves)}", "",
              "Layout", "------", "", f"The drawn core is {core_size()} um, without C1 and C2.", "",
              ".. image:: layout.png", ""]
    with open(target, "w") as out:
        out.write("\n".join(lines))
    write_readme(values, rows, drawn)


def main():
    if len(sys.argv) != 7:
        sys.exit(__doc__.strip().splitlines()[2])
    run, supply, temperature, scaled, target, curves = sys.argv[1:]
    try:
        write(run, read_values(supply), read_values(temperature), read_scaled(scaled), target, curves)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    print(f"datasheet: wrote {target}, {curves} and the results table of {README}")


if __name__ == "__main__":
    main()
