import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "noise"
figure = "bench.noise"
max = 2
unit = "mV"

[[spec]]
name = "gain"
figure = "bench.gain"
min = 2
"""


def write(tmp_path, rows):
    (tmp_path / "adc.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return str(tmp_path / "values.csv"), [str(tmp_path / "adc.toml")]


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_worst_sample_in_either_order(tmp_path):
    for order in ((1.5, 0.5), (0.5, 1.5)):
        values, configs = write(tmp_path, [f"noise,tt sample {n},{value},mV,schematic" for n, value in enumerate(order)]
                                + ["gain,tt,3.0,,schematic", "gain,tt cm_mv=25,2.5,,schematic"])
        text = results_table.table(values, configs)
        assert cells(text, "noise")[2] == "1.5"
        assert cells(text, "gain")[2] == "2.5"
        assert cells(text, "noise")[1] == "at most 2 mV"


def test_corner_columns_in_sign_off_order(tmp_path):
    values, configs = write(tmp_path, ["noise,ff_cold,1,mV,schematic", "noise,tt,0.2,mV,schematic"])
    header = results_table.table(values, configs).splitlines()[0]
    assert header.index("tt") < header.index("ff_cold")


def test_unknown_row_fails(tmp_path):
    values, configs = write(tmp_path, ["offset,tt,1,mV,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.table(values, configs)


def test_garbled_value_fails(tmp_path):
    values, configs = write(tmp_path, ["noise,tt,abc,mV,schematic"])
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "results_table.py")
    result = subprocess.run([sys.executable, script, values] + configs, capture_output=True, text=True)
    assert result.returncode != 0
    assert "abc" in result.stderr
