#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's flat extraction: merge_fingers.py EXTRACTED OUTPUT

Magic writes one transistor per gate finger. Fingers of one size on the same gate, bulk and pair of
source and drain nets are written back as one multi-finger device (w and nf summed, junctions summed
on their own side), the form the schematic uses, so a transient evaluates about a fifth of the devices.
Transistors with all four terminals on one net carry no current and are left out. Every other line,
the wiring capacitances included, is copied unchanged.
"""

import re
import sys

PARAM = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def is_transistor(fields):
    return fields[0][0] in "Xx" and len(fields) > 5 and "fet" in fields[5]


def merge(lines):
    order = []
    groups = {}
    dropped = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not is_transistor(fields):
            order.append(("line", line))
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(PARAM.findall(line))
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "w": params["w"], "l": params["l"],
                           "nf": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(("device", key))
        group = groups[key]
        group["nf"] += int(params.get("nf", "1"))
        same = drain == group["drain"]
        group["ad"] += number(params["ad" if same else "as"])
        group["pd"] += number(params["pd" if same else "ps"])
        group["as"] += number(params["as" if same else "ad"])
        group["ps"] += number(params["ps" if same else "pd"])
    return order, groups, dropped


def write(order, groups, out):
    for kind, item in order:
        if kind == "line":
            out.write(item)
            continue
        group = groups[item]
        width = float(group["w"]) * group["nf"]
        out.write(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                  f"{group['model']} w={width:.6g} l={group['l']} nf={group['nf']} "
                  f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[0])
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    order, groups, dropped = merge(lines)
    if not groups:
        sys.exit(f"merge_fingers: no transistor in {sys.argv[1]}")
    fingers = sum(group["nf"] for group in groups.values())
    with open(sys.argv[2], "w") as out:
        write(order, groups, out)
    print(f"merge_fingers: {fingers} fingers into {len(groups)} devices, {dropped} shorted dummies left out")


if __name__ == "__main__":
    main()
