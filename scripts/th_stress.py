"""Largest voltage between two terminals of any track-and-hold device in a converter run.

Gate to bulk counts only while the channel is off (Vgs and Vgd both below 0.3 V for an NMOS, above
-0.3 V for a PMOS), because a conducting channel shields the oxide from the bulk.
"""

import os
import sys

import numpy as np

from adc_codes import BenchDataError, read_wrdata

CHANNEL_ON = 0.3
INSTANCE = "xadc.xth"

# track_hold ports as the converter benches connect them
PORTS = {
    "VDD": "v(vdd)",
    "VSS": None,
    "INP": "v(inp)",
    "INN": "v(inn)",
    "HOLDP": "v(xadc.holdp)",
    "HOLDN": "v(xadc.holdn)",
    "SAMPLE": "v(xadc.sample)",
    "PD": "v(pd)",
}


def subcircuit_devices(netlist_path, name="track_hold"):
    """MOS and MIM devices of one subcircuit, as (kind, name, nodes)."""
    if not os.path.exists(netlist_path):
        raise BenchDataError(f"{netlist_path}: no such file")
    devices = []
    inside = False
    with open(netlist_path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                inside = True
            elif keyword.startswith(".ends") and inside:
                return devices
            elif inside and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                model = nodes[-1].lower()
                if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    devices.append((model[-4], words[0], nodes[:4]))
                elif model == "cap_cmim":
                    devices.append(("c", words[0], nodes[:2]))
    raise BenchDataError(f"{netlist_path}: no complete subcircuit {name}")


def node_voltage(data, node):
    if node in PORTS:
        column = PORTS[node]
        if column is None:
            return np.zeros_like(data["time"])
    else:
        column = f"v({INSTANCE}.{node.lower()})"
    if column not in data:
        raise BenchDataError(f"vector {column} missing for track_hold node {node}")
    return data[column]


def device_stress(kind, voltages):
    if kind == "c":
        top, bottom = voltages
        return float(np.max(np.abs(top - bottom)))
    drain, gate, source, bulk = voltages
    if kind == "n":
        channel_off = (gate - source < CHANNEL_ON) & (gate - drain < CHANNEL_ON)
    else:
        channel_off = (source - gate < CHANNEL_ON) & (drain - gate < CHANNEL_ON)
    pairs = [drain - source, gate - source, gate - drain, source - bulk, drain - bulk]
    worst = max(float(np.max(np.abs(pair))) for pair in pairs)
    gate_bulk = np.abs(gate - bulk)[channel_off]
    if gate_bulk.size:
        worst = max(worst, float(np.max(gate_bulk)))
    return worst


def worst_device(data, devices):
    worst = (-1.0, None)
    for kind, name, nodes in devices:
        stress = device_stress(kind, [node_voltage(data, node) for node in nodes])
        if stress > worst[0]:
            worst = (stress, name)
    if worst[1] is None:
        raise BenchDataError("no track_hold device found")
    return worst


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data_path = argv[1] if len(argv) > 1 else os.path.join(folder, "th.dat")
    netlist_path = argv[2] if len(argv) > 2 else os.path.join(folder, "cells.spice")
    devices = subcircuit_devices(netlist_path)
    stress, name = worst_device(read_wrdata(data_path), devices)
    print(f"th_max_v = {stress:.4f}")
    print(f"th_worst_device {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"th_stress: {error}", file=sys.stderr)
        sys.exit(1)
