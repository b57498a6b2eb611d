import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_sndr  # noqa: E402
from adc_codes import BenchDataError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_sndr.py")
LENGTH = 1024
TONE_BIN = 501
MINUS_1_DBFS_MV = 200 * 10 ** (-1 / 20)


def quantised(amplitude_mv, tone_bin=TONE_BIN, length=LENGTH, phase=0.3):
    """Codes of an ideal 4-bit quantiser with thresholds at (k - 8) x 25 mV."""
    index = np.arange(length)
    signal = amplitude_mv * np.sin(2 * np.pi * tone_bin * index / length + phase)
    thresholds = (np.arange(1, 16) - 8) * 25.0
    return np.sum(signal[:, None] > thresholds[None, :], axis=1)


def write_record(path, ticks, codes):
    path.write_text("".join(f"{tick} {code}\n" for tick, code in zip(ticks, codes)))
    return str(path)


def test_reconstruction_centres():
    assert model_sndr.reconstruct([0, 7, 8, 15]) == pytest.approx([-187.5, -12.5, 12.5, 187.5])


def test_ideal_quantiser_known_answer():
    values = model_sndr.reconstruct(quantised(MINUS_1_DBFS_MV))
    assert model_sndr.sndr_db(values, TONE_BIN) == pytest.approx(24.3, abs=0.15)


@pytest.mark.parametrize("amplitude_mv", [MINUS_1_DBFS_MV / 2, MINUS_1_DBFS_MV * 2])
def test_amplitude_off_by_two_misses_the_known_answer(amplitude_mv):
    values = model_sndr.reconstruct(quantised(amplitude_mv))
    assert abs(model_sndr.sndr_db(values, TONE_BIN) - 24.3) > 1.0


def test_wrong_bin_misses_the_known_answer():
    values = model_sndr.reconstruct(quantised(MINUS_1_DBFS_MV, tone_bin=499))
    assert model_sndr.sndr_db(values, TONE_BIN) < 0
    values = model_sndr.reconstruct(quantised(MINUS_1_DBFS_MV))
    assert model_sndr.sndr_db(values, 499) < 0


@pytest.mark.parametrize("tone_bin", [500, 512, 0, 600])
def test_bin_must_be_coprime_and_below_nyquist(tone_bin):
    values = model_sndr.reconstruct(quantised(MINUS_1_DBFS_MV))
    with pytest.raises(BenchDataError):
        model_sndr.sndr_db(values, tone_bin)


def test_record_round_trip(tmp_path):
    codes = quantised(MINUS_1_DBFS_MV)
    path = write_record(tmp_path / "record.txt", np.arange(40, 40 + LENGTH), codes)
    ticks, read = model_sndr.read_record(path)
    assert list(ticks[:2]) == [40, 41]
    assert np.array_equal(model_sndr.uniform_block(ticks, read, LENGTH), codes)


@pytest.mark.parametrize("text", [
    "",
    "12 3\n13\n",
    "12 3\n13 three\n",
    "12 3\n13 16\n",
    "12 3\n13 -1\n",
    "12 3\n13 4.0\n",
    "12 3\n13 4 5\n",
    "12 3\n12 4\n",
    "12 3\n11 4\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(BenchDataError):
        model_sndr.read_record(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(BenchDataError):
        model_sndr.read_record(str(tmp_path / "none.txt"))


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "record.txt", np.arange(LENGTH - 1), quantised(MINUS_1_DBFS_MV)[:-1])
    ticks, codes = model_sndr.read_record(path)
    with pytest.raises(BenchDataError):
        model_sndr.uniform_block(ticks, codes, LENGTH)


def test_record_with_a_gap_fails(tmp_path):
    ticks = np.arange(LENGTH + 1)
    ticks[600:] += 1
    path = write_record(tmp_path / "record.txt", ticks, quantised(MINUS_1_DBFS_MV, length=LENGTH + 1))
    ticks, codes = model_sndr.read_record(path)
    with pytest.raises(BenchDataError):
        model_sndr.uniform_block(ticks, codes, LENGTH)


def test_command_prints_the_figure(tmp_path):
    path = write_record(tmp_path / "record.txt", np.arange(LENGTH), quantised(MINUS_1_DBFS_MV))
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "sndr_db"
    assert float(value) == pytest.approx(24.3, abs=0.15)


def test_command_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1\n1 x\n")
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
