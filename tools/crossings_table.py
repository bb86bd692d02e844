#!/usr/bin/env python3
"""Write doc/crossings.rst from a run of make crossings:
python3 tools/crossings_table.py VALUES_CSV RUN_NAME [OUTPUT]"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = (("ff_hot_low", "ff, 85 C, 1.62 V, low passives"),
             ("ss_cold_passive_low", "ss, -20 C, 1.62 V, low passives"),
             ("ff_hot_passive_high", "ff, 85 C, 1.98 V, high passives"))


class TableError(Exception):
    pass


def load_rows():
    rows = {}
    for path in ("signoff/xo16m.limits.toml", "signoff/xo16m.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path):
    """(row, corner, condition) -> value, where condition is what follows the corner's name."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            corner, _, condition = line["where"].partition(" ")
            try:
                values[(line["row"], corner, condition)] = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: {line['row']} at {line['where']} is not a number") from error
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def meets(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def table(values, rows):
    """One line for each row with a limit and a value at every crossing, and the rows that miss."""
    conditions = sorted({condition for (_, corner, condition) in values if corner == CROSSINGS[0][0]})
    lines, misses = [], []
    for name, row in rows.items():
        if ("min" not in row and "max" not in row) or row.get("samples"):
            continue
        for condition in conditions:
            found = [values.get((name, corner, condition)) for corner, _ in CROSSINGS]
            if all(value is None for value in found):
                continue
            if any(value is None for value in found):
                raise TableError(f"{name} {condition} has no value at every crossing")
            label = name + (f" ({condition})" if condition else "")
            lines.append((label, found, limit_text(row), row.get("stretch", False)))
            misses += [(label, corner, value) for (corner, _), value in zip(CROSSINGS, found)
                       if not meets(row, value) and not row.get("stretch")]
    if not lines:
        raise TableError("no row has a value at the crossings")
    return lines, misses


def text(lines, misses, run):
    out = [
        "Crossings of the ranges",
        "=======================",
        "",
        "The signed-off corners pair slow devices with high resistors and capacitors and a 1.62 V supply, and "
        "fast devices with low passives and 1.98 V. The crossings below are the other ends that the ranges "
        f"allow. Every bench of the circuit ran once at each crossing, in {run}, by ``make crossings`` "
        "(``signoff sim`` on ``benches/crossings.toml``, no mismatch samples), and the table holds every row "
        "with a limit that those runs measured. It is written by ``tools/crossings_table.py`` from that "
        "run's values.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
    ]
    out += [f"     - {title}" for _, title in CROSSINGS]
    out.append("     - Limit")
    for label, found, limit, stretch in lines:
        out.append(f"   * - {label}")
        out += [f"     - {value:.4g}" for value in found]
        out.append(f"     - {limit}" + (" (stretch)" if stretch else ""))
    out.append("")
    if misses:
        out.append("Rows missed at a crossing:")
        out.append("")
        out += [f"- {label} at {corner}: {value:.4g}" for label, corner, value in misses]
    else:
        out.append("No row with a limit, stretch rows aside, was missed at a crossing.")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise TableError("usage: crossings_table.py VALUES_CSV RUN_NAME [OUTPUT]")
    lines, misses = table(read_values(argv[1]), load_rows())
    target = argv[3] if len(argv) == 4 else os.path.join(ROOT, "doc", "crossings.rst")
    with open(target, "w") as handle:
        handle.write(text(lines, misses, argv[2]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, KeyError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
