import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from adc_codes import BenchDataError  # noqa: E402


def trim_lines(thresholds=None, codes=None, shift=lambda k, c: 0.5 * c):
    thresholds = thresholds or {k: (k - 8) * 25 + 0.1 * k for k in range(1, 16)}
    codes = codes or {k: k - 8 for k in range(1, 16)}
    lines = [f"threshold_mv {k} {thresholds[k]}" for k in range(1, 16)]
    lines += [f"trim_code {k} {codes[k]}" for k in range(1, 16)]
    lines += [f"residual_mv {k} 0.25" for k in range(1, 16)]
    lines += [f"trim_shift_mv {k} {c} {shift(k, c)}" for k in range(1, 16) for c in range(-31, 32)]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_pins_sign_and_magnitude():
    assert model_bench.trim_pins(0) == 0b100000
    assert model_bench.trim_pins(5) == 0b100101
    assert model_bench.trim_pins(-5) == 0b000101
    assert model_bench.trim_pins(31) == 0b111111
    assert model_bench.trim_pins(-31) == 0b011111


def test_read_trim_known_values(tmp_path):
    thresholds, codes, shifts = model_bench.read_trim(write(tmp_path / "trim.txt", trim_lines()))
    assert thresholds[1] == pytest.approx(-174.9)
    assert thresholds[15] == pytest.approx(176.5)
    assert codes[3] == -5 and codes[12] == 4
    assert shifts[(7, -31)] == pytest.approx(-15.5)
    assert shifts[(7, 31)] == pytest.approx(15.5)


def test_read_trim_missing_shift_fails(tmp_path):
    lines = [line for line in trim_lines() if line != "trim_shift_mv 9 12 6.0"]
    with pytest.raises(BenchDataError, match="comparator 9 has no shift at code 12"):
        model_bench.read_trim(write(tmp_path / "trim.txt", lines))


def test_read_trim_missing_comparator_fails(tmp_path):
    lines = [line for line in trim_lines() if not line.startswith("trim_code 15 ")]
    with pytest.raises(BenchDataError, match="comparator 15"):
        model_bench.read_trim(write(tmp_path / "trim.txt", lines))


@pytest.mark.parametrize("bad", ["threshold_mv 3 abc", "trim_code 2", "offset 1 2", "threshold_mv 4 nan",
                                 "trim_code 6 1", "threshold_mv 16 0", "trim_code 0 3",
                                 "trim_shift_mv 2 32 1.0"])
def test_read_trim_garbled_fails(tmp_path, bad):
    with pytest.raises(BenchDataError):
        model_bench.read_trim(write(tmp_path / "trim.txt", trim_lines() + [bad]))


def test_read_trim_not_finite_fails(tmp_path):
    lines = [("threshold_mv 4 nan" if line.startswith("threshold_mv 4 ") else line) for line in trim_lines()]
    with pytest.raises(BenchDataError, match="out of range"):
        model_bench.read_trim(write(tmp_path / "trim.txt", lines))
