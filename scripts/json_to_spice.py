#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit with the kit's pin order."""

import argparse
import json
import sys

POWER = ("VDD", "VSS")


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise ValueError(f"no .subckt lines in {path}")
    return pins


def bit_names(module):
    names = {}
    ports = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        offset = port.get("offset", 0)
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index + offset}"
            if isinstance(bit, str):
                raise ValueError(f"port {label} is tied to constant {bit}")
            names.setdefault(bit, label)
            ports[label] = bit
    for bit_list in (n["bits"] for n in module["netnames"].values()):
        for bit in bit_list:
            if isinstance(bit, int):
                names.setdefault(bit, f"n{bit}")
    return names, ports


def write_spice(netlist, top, port_order, kit_pins):
    module = netlist["modules"][top]
    names, ports = bit_names(module)
    missing = sorted(set(ports) - set(port_order))
    extra = sorted(set(port_order) - set(ports) - set(POWER))
    if missing or extra:
        raise ValueError(f"port list differs from the netlist: missing {missing}, unknown {extra}")

    lines = [f".subckt {top} {' '.join(port_order)}"]
    spare = 0
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise ValueError(f"cell {instance} of type {kind} is not in the kit")
        connections = cell["connections"]
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise ValueError(f"cell {instance} has pins {sorted(unknown)} that {kind} lacks")
        nodes = []
        for pin in kit_pins[kind]:
            if pin in POWER:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None:
                # unused outputs such as Q_N get a net of their own
                nodes.append(f"unconnected{spare}")
                spare += 1
                continue
            if len(bits) != 1:
                raise ValueError(f"pin {pin} of {instance} is {len(bits)} bits wide")
            if isinstance(bits[0], str):
                raise ValueError(f"pin {pin} of {instance} is tied to constant {bits[0]}; map ties to cells")
            nodes.append(names[bits[0]])
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, space separated")
    args = parser.parse_args(argv)

    try:
        with open(args.json) as source:
            netlist = json.load(source)
        text = write_spice(netlist, args.top, args.ports.split(), read_kit_pins(args.kit_spice))
    except (OSError, ValueError, KeyError) as error:
        print(f"json_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
