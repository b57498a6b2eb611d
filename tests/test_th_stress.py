import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import th_stress  # noqa: E402
from adc_codes import BenchDataError  # noqa: E402

NETLIST = """.subckt track_hold VDD VSS INP INN HOLDP HOLDN SAMPLE PD
XM_switch_p HOLDP gate_p INP VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XM_top_p top_p gate_p VDD top_p sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XC_boost_p top_p bottom_p cap_cmim w=18e-6 l=18e-6 m=1
x1 track SAMPLE VDD VSS sg13g2_inv_1
c_gate gate_p VSS 4f m=1
.ends
"""


def waveforms(**nodes):
    time = np.linspace(0, 1e-9, 5)
    data = {"time": time, "v(vdd)": np.full(5, 1.2)}
    for name, values in nodes.items():
        data[name] = np.asarray(values, dtype=float)
    return data


def test_devices_read_from_the_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\nXM1 A B A B sg13_lv_nmos w=1u l=1u\n.ends\n" + NETLIST)
    devices = th_stress.subcircuit_devices(path)
    assert [(kind, name) for kind, name, _ in devices] == [("n", "XM_switch_p"), ("p", "XM_top_p"), ("c", "XC_boost_p")]
    assert devices[0][2] == ["HOLDP", "gate_p", "INP", "VSS"]


def test_gate_to_bulk_counts_only_with_the_channel_off():
    # a boosted switch: gate 2.0 V, source and drain 0.8 V, bulk 0; the channel is on
    on = th_stress.device_stress("n", [np.full(3, 0.8), np.full(3, 2.0), np.full(3, 0.8), np.zeros(3)])
    assert on == pytest.approx(1.2)
    # the same gate with source and drain at 1.9 V leaves the channel off
    off = th_stress.device_stress("n", [np.full(3, 1.9), np.full(3, 2.0), np.full(3, 1.9), np.zeros(3)])
    assert off == pytest.approx(2.0)


def test_pmos_sense_is_not_swapped():
    # PMOS with gate 1.6 V below its source: conducting, so gate to bulk does not count
    on = th_stress.device_stress("p", [np.full(3, 2.0), np.full(3, 0.4), np.full(3, 2.0), np.full(3, 2.0)])
    assert on == pytest.approx(1.6)
    # PMOS with gate above source and drain: off, so the 2.0 V to its bulk counts
    off = th_stress.device_stress("p", [np.full(3, 0.0), np.full(3, 2.0), np.full(3, 0.0), np.zeros(3)])
    assert off == pytest.approx(2.0)


def test_capacitor_stress_is_its_plate_difference():
    assert th_stress.device_stress("c", [np.array([1.0, 2.1]), np.array([0.0, 0.75])]) == pytest.approx(1.35)


@pytest.mark.parametrize("switch_gate, top", [(2.3, 1.2), (1.9, 2.6)])
def test_worst_device_in_either_order(switch_gate, top):
    data = waveforms(**{
        "v(xadc.holdp)": [0.8] * 5, "v(inp)": [0.8] * 5, "v(xadc.xth.gate_p)": [switch_gate] * 5,
        "v(xadc.xth.top_p)": [top] * 5, "v(xadc.xth.bottom_p)": [0.8] * 5,
    })
    devices = [("n", "XM_switch_p", ["HOLDP", "gate_p", "INP", "VSS"]),
               ("c", "XC_boost_p", ["top_p", "bottom_p"])]
    stress, name = th_stress.worst_device(data, devices)
    expected = max(switch_gate - 0.8, top - 0.8)
    assert stress == pytest.approx(expected)
    assert name == ("XM_switch_p" if switch_gate - 0.8 > top - 0.8 else "XC_boost_p")


def test_missing_node_fails():
    data = waveforms(**{"v(xadc.holdp)": [0.8] * 5, "v(inp)": [0.8] * 5})
    with pytest.raises(BenchDataError):
        th_stress.worst_device(data, [("n", "XM_switch_p", ["HOLDP", "gate_p", "INP", "VSS"])])


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(BenchDataError):
        th_stress.subcircuit_devices(path)


def test_command_line_prints_the_figure(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    names = ["time", "v(vdd)", "v(xadc.holdp)", "v(inp)", "v(xadc.xth.gate_p)", "v(xadc.xth.top_p)", "v(xadc.xth.bottom_p)"]
    rows = np.array([[0, 1.2, 0.8, 0.8, 2.0, 2.0, 0.8], [1e-9, 1.2, 0.7, 0.7, 0.0, 1.2, 0.0]])
    with open(tmp_path / "th.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "th_stress.py")
    result = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "th_max_v = 1.2000"


def test_block_bench_reads_its_own_port_names():
    data = waveforms(**{"v(holdp)": [0.8] * 5, "v(inp)": [0.8] * 5, "v(xth.gate_p)": [2.1] * 5})
    devices = [("n", "XM_switch_p", ["HOLDP", "gate_p", "INP", "VSS"])]
    stress, name = th_stress.worst_device(data, devices, "xth")
    assert stress == pytest.approx(1.3)
    with pytest.raises(BenchDataError):
        th_stress.worst_device(data, devices)
