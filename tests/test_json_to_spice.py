import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import json_to_spice  # noqa: E402

KIT = """\
* two cells of a kit
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
"""

PORTS = "VDD VSS CLK BUS1 BUS0 OUT"


def netlist(cells):
    return {"modules": {"top": {
        "ports": {
            "CLK": {"direction": "input", "bits": [2]},
            "BUS": {"direction": "input", "bits": [3, 4]},
            "OUT": {"direction": "output", "bits": [6]},
        },
        "cells": cells,
        "netnames": {"inner": {"bits": [5]}, "CLK": {"bits": [2]}},
    }}}


def gate(kind, **pins):
    return {"type": kind, "connections": {pin: [bit] for pin, bit in pins.items()}}


@pytest.fixture
def kit(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return path


def run(tmp_path, kit, cells, ports=PORTS):
    source = tmp_path / "top.json"
    source.write_text(json.dumps(netlist(cells)))
    output = tmp_path / "top.spice"
    status = json_to_spice.main([str(source), str(kit), str(output), "--top", "top", "--ports", ports])
    return status, output


def test_pins_follow_the_kit_order(tmp_path, kit):
    # connections listed in an order unlike the kit's
    cells = {
        "$nand": gate("sg13g2_nand2_1", B=4, Y=5, A=3),
        "$flop": gate("sg13g2_dfrbp_1", RESET_B=3, D=5, CLK=2, Q=6),
    }
    status, output = run(tmp_path, kit, cells)
    assert status == 0
    lines = output.read_text().splitlines()
    assert lines[0] == ".subckt top VDD VSS CLK BUS1 BUS0 OUT"
    assert "X1 n5 BUS0 BUS1 VDD VSS sg13g2_nand2_1" in lines
    assert "X0 OUT unconnected0 CLK n5 BUS0 VDD VSS sg13g2_dfrbp_1" in lines
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails(tmp_path, kit):
    status, _ = run(tmp_path, kit, {"$x": gate("sg13g2_nor9_1", Y=5, A=3)})
    assert status == 1


def test_constant_pin_fails(tmp_path, kit):
    cells = {"$nand": {"type": "sg13g2_nand2_1", "connections": {"A": [3], "B": ["1"], "Y": [5]}}}
    status, _ = run(tmp_path, kit, cells)
    assert status == 1


def test_port_list_must_match(tmp_path, kit):
    cells = {"$nand": gate("sg13g2_nand2_1", A=3, B=4, Y=6)}
    status, _ = run(tmp_path, kit, cells, ports="VDD VSS CLK BUS1 OUT")
    assert status == 1


def test_garbled_json_fails(tmp_path, kit):
    source = tmp_path / "top.json"
    source.write_text('{"modules": {"top": ')
    status = json_to_spice.main([str(source), str(kit), str(tmp_path / "out.spice"), "--top", "top", "--ports", PORTS])
    assert status == 1


def test_kit_without_subcircuits_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    status, _ = run(tmp_path, empty, {"$nand": gate("sg13g2_nand2_1", A=3, B=4, Y=6)})
    assert status == 1
