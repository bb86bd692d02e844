#!/usr/bin/env python3
"""Write benches/regulator_input.spice: python3 tools/gen_regulator_input.py [OUTPUT], from the
project root.

The benches of the bias and the squarer load IREF with what xo_core hangs on it, without simulating
the core. The load is read from the netlists: every transistor of xo_core's subcircuits with a
terminal on IREF, and the top level's wire capacitance on IREF. Mirror outputs keep their sizes and
have their drains on one node, and a device gated by another node has that gate where it sits
with EN high."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE = "xo_core"
TOP = "xo16m_rails"
NET = "iref"

# gate levels of the core's own nodes with EN high, for devices on IREF that they switch
ENABLED = {"enb": "vss"}


class NetlistError(Exception):
    pass


def subcircuits(paths):
    """Subcircuit name -> (pins, element lines), joined over continuation lines."""
    found = {}
    for path in paths:
        with open(path) as handle:
            lines = []
            for line in handle:
                line = line.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                else:
                    lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                found[current] = ([pin.lower() for pin in fields[2:]], [])
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and not keyword.startswith("."):
                found[current][1].append(fields)
    return found


def is_transistor(fields):
    return fields[0][0] in "xX" and len(fields) > 5 and "fet" in fields[5].lower()


def load_devices(cells):
    """The transistors of the core's subcircuits with a terminal on its IREF pin, in netlist order,
    with their nets named as at the core's pins."""
    if CORE not in cells:
        raise NetlistError(f"no subcircuit {CORE}")
    pins, elements = cells[CORE]
    if NET not in pins:
        raise NetlistError(f"{CORE} has no pin {NET}")
    devices = []
    for instance in elements:
        if instance[0][0] not in "xX":
            continue
        child = instance[-1].lower()
        if child not in cells:
            raise NetlistError(f"{CORE} instantiates {child}, which no netlist holds")
        child_pins, child_elements = cells[child]
        nets = [net.lower() for net in instance[1:-1]]
        if len(nets) != len(child_pins):
            raise NetlistError(f"{instance[0]} connects {len(nets)} nets to the {len(child_pins)} pins of {child}")
        mapping = dict(zip(child_pins, nets))
        for fields in child_elements:
            if not is_transistor(fields):
                continue
            terminals = [mapping.get(net.lower(), f"{instance[0].lower()}.{net.lower()}") for net in fields[1:5]]
            if NET in terminals:
                devices.append((fields, terminals))
    if not devices:
        raise NetlistError(f"no transistor of {CORE} has a terminal on {NET}")
    return devices


def load_line(fields, terminals):
    drain, gate, source, bulk = terminals
    name = fields[0].lower()
    if gate == NET and drain == NET:
        nodes = [NET, NET, source, bulk]
    elif gate == NET:
        nodes = ["drains", NET, source, bulk]
    elif drain == NET:
        local = gate.split(".")[-1]
        if local not in ENABLED:
            raise NetlistError(f"{fields[0]} has its drain on {NET} and its gate on {gate}, whose level with EN high is not known")
        nodes = [NET, ENABLED[local], source, bulk]
    else:
        raise NetlistError(f"{fields[0]} has its source or bulk on {NET}")
    nodes = ["vss" if node == "vss" else node for node in nodes]
    if any(node not in (NET, "drains", "vss") for node in nodes):
        raise NetlistError(f"{fields[0]} reaches {nodes}, outside IREF, the drains and VSS")
    parameters = " ".join(field.lower() if "=" in field else field for field in fields[6:])
    return f"{name} {' '.join(nodes)} {fields[5]} {parameters}"


def wire_capacitance(cells):
    if TOP not in cells:
        raise NetlistError(f"no subcircuit {TOP}")
    pins, elements = cells[TOP]
    core = [instance for instance in elements if instance[-1].lower() == CORE]
    if len(core) != 1:
        raise NetlistError(f"{TOP} holds {len(core)} instances of {CORE}")
    core_pins = cells[CORE][0]
    outer = dict(zip(core_pins, [net.lower() for net in core[0][1:-1]]))[NET]
    values = [fields[3] for fields in elements
              if fields[0][0] in "cC" and sorted(net.lower() for net in fields[1:3]) == sorted([outer, "vss"])]
    if not values:
        raise NetlistError(f"{TOP} has no wire capacitance on {outer}")
    return values


NETLISTS = ("pierce_core.spice", "vittoz_regulator.spice", "xo_core.spice", "xo16m.spice")


def netlist(folder=os.path.join(ROOT, "spice")):
    cells = subcircuits([os.path.join(folder, name) for name in NETLISTS])
    lines = [
        "* generated by tools/gen_regulator_input.py (python3 tools/gen_regulator_input.py from the project root)",
        "* from the netlists of xo_core and xo16m, edit those instead",
        "* the core's devices on IREF, with the mirror drains on one node, for the benches that load the",
        "* bias without simulating the core",
        ".subckt regulator_input iref drains vss",
    ]
    devices = [load_line(fields, terminals) for fields, terminals in load_devices(cells)]
    names = [line.split()[0] for line in devices]
    if len(set(names)) != len(names):
        raise NetlistError("two devices on IREF share a name")
    lines += devices
    lines += [f"cwire{index if index else ''} iref vss {value}" for index, value in enumerate(wire_capacitance(cells))]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "benches", "regulator_input.spice")
    text = netlist()
    with open(target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        print(f"gen_regulator_input: {error}", file=sys.stderr)
        sys.exit(1)
