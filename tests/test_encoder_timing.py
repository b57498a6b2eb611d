import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import encoder_timing as timing  # noqa: E402

FLAT = (np.array([0.01, 1.0]), np.array([0.01, 1.0]), np.array([[0.0, 0.0], [0.0, 0.0]]))
FLAT_TABLES = {"rise": FLAT, "fall": FLAT}


def ramp(time, start, rising, width=20e-12, supply=1.2):
    level = np.clip((time - start) / width, 0, 1)
    return supply * (level if rising else 1 - level)


def bench_data(changes):
    """CAPTURE rising at 1, 3, 5, 7 ns; code3_d moves at the given times, the other bits stay low."""
    time = np.linspace(0, 8e-9, 80001)
    clock = np.zeros_like(time)
    for edge in (1e-9, 3e-9, 5e-9, 7e-9):
        clock += ramp(time, edge - 10e-12, True) - ramp(time, edge + 1e-9 - 10e-12, True)
    data = np.zeros_like(time)
    for index, instant in enumerate(changes):
        data = data + (ramp(time, instant - 10e-12, True) if index % 2 == 0 else ramp(time, instant - 10e-12, False) - 1.2)
    result = {"time": time, "v(capture)": clock}
    for name in timing.D_COLUMNS:
        result[name] = np.zeros_like(time)
    result["v(xdut.code3_d)"] = data
    return result


def test_known_margins():
    setup, hold = timing.margins(bench_data([3.6e-9, 4.2e-9]), FLAT_TABLES, FLAT_TABLES)
    assert setup == pytest.approx(0.8e-9, abs=5e-12)
    assert hold == pytest.approx(0.6e-9, abs=5e-12)


def test_worst_taken_in_either_order():
    first_worst = timing.margins(bench_data([3.2e-9, 4.7e-9]), FLAT_TABLES, FLAT_TABLES)
    last_worst = timing.margins(bench_data([1.7e-9, 5.2e-9]), FLAT_TABLES, FLAT_TABLES)
    assert first_worst[0] == pytest.approx(0.3e-9, abs=5e-12)
    assert last_worst[0] == pytest.approx(1.3e-9, abs=5e-12)
    assert first_worst[1] == pytest.approx(0.2e-9, abs=5e-12)
    assert last_worst[1] == pytest.approx(0.2e-9, abs=5e-12)
    early_then_late = timing.margins(bench_data([3.5e-9, 5.2e-9]), FLAT_TABLES, FLAT_TABLES)
    late_then_early = timing.margins(bench_data([3.2e-9, 5.5e-9]), FLAT_TABLES, FLAT_TABLES)
    assert early_then_late[1] == pytest.approx(0.2e-9, abs=5e-12)
    assert late_then_early[1] == pytest.approx(0.2e-9, abs=5e-12)


def test_constraint_subtracted_with_sign():
    setup_table = {"rise": (FLAT[0], FLAT[1], np.full((2, 2), 0.25)), "fall": FLAT}
    hold_table = {"rise": (FLAT[0], FLAT[1], np.full((2, 2), -0.05)), "fall": FLAT}
    setup, hold = timing.margins(bench_data([3.6e-9]), setup_table, hold_table)
    assert setup == pytest.approx(1.15e-9, abs=5e-12)
    assert hold == pytest.approx(0.65e-9, abs=5e-12)


def test_liberty_tables_of_the_kit():
    path = timing.liberty_path("ss")
    if not os.path.exists(path):
        pytest.skip("kit Liberty not installed")
    with open(path) as handle:
        text = handle.read()
    setup = timing.constraint_tables(text, timing.FLOP, "setup_rising")
    assert timing.lookup(setup["rise"], 0.0186, 0.0186) == pytest.approx(0.18828, abs=1e-5)
    hold = timing.constraint_tables(text, timing.FLOP, "hold_rising")
    assert timing.lookup(hold["fall"], 0.0186, 0.0186) == pytest.approx(-0.0464586, abs=1e-6)


def test_no_data_change_fails():
    with pytest.raises(timing.TimingError):
        timing.margins(bench_data([]), FLAT_TABLES, FLAT_TABLES)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(timing.TimingError):
        timing.read_wrdata(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(capture)\n0 1 2\nnot numbers\n")
    with pytest.raises(timing.TimingError):
        timing.read_wrdata(str(garbled))
    with pytest.raises(timing.TimingError):
        timing.column({"time": np.zeros(3)}, "v(capture)")
