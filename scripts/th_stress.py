"""Largest voltage between two terminals of any track-and-hold device in a converter run.

Gate to bulk counts only while the channel is off (Vgs and Vgd both below 0.3 V for an NMOS, above
-0.3 V for a PMOS), because a conducting channel shields the oxide from the bulk.
"""

import argparse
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


def node_voltage(data, node, instance=INSTANCE):
    ports = PORTS if instance == INSTANCE else {name: f"v({name.lower()})" for name in PORTS}
    if node == "VSS":
        return np.zeros_like(data["time"])
    if node in ports:
        column = ports[node]
    else:
        column = f"v({instance}.{node.lower()})"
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


def worst_device(data, devices, instance=INSTANCE):
    worst = (-1.0, None)
    for kind, name, nodes in devices:
        stress = device_stress(kind, [node_voltage(data, node, instance) for node in nodes])
        if stress > worst[0]:
            worst = (stress, name)
    if worst[1] is None:
        raise BenchDataError("no track_hold device found")
    return worst


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("data", nargs="?", default=os.path.join(folder, "th.dat"))
    parser.add_argument("netlist", nargs="?", default=os.path.join(folder, "cells.spice"))
    # a block bench instantiates track_hold at the top as xth, with its ports on nets of the same names
    parser.add_argument("--instance", default=INSTANCE)
    args = parser.parse_args(argv[1:])
    devices = subcircuit_devices(args.netlist)
    stress, name = worst_device(read_wrdata(args.data), devices, args.instance)
    print(f"th_max_v = {stress:.4f}")
    print(f"th_worst_device {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"th_stress: {error}", file=sys.stderr)
        sys.exit(1)
