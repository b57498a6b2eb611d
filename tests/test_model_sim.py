import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_levels  # noqa: E402
import model_recover  # noqa: E402
import model_sndr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "flash_adc.sv"), os.path.join(ROOT, "model", "flash_adc_tb.sv"),
           os.path.join(ROOT, "rtl", "sampler.sv")]


def require_icarus():
    # a check that cannot run fails
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    require_icarus()
    path = str(tmp_path_factory.mktemp("model") / "flash_adc.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", path] + SOURCES, check=True)
    return path


def simulate(compiled, params, out, *plusargs):
    return subprocess.run(["vvp", "-n", compiled, f"+params={params}", f"+out={out}"] + list(plusargs),
                          capture_output=True, text=True, timeout=120)


def test_ideal_model_sndr(tmp_path):
    require_icarus()
    result = subprocess.run([os.path.join(ROOT, "scripts", "model_run.sh"), os.path.join(CASES, "model_ideal.params"),
                             str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().splitlines()[-1].split(" = ")
    assert name == "sndr_db"
    assert float(value) == pytest.approx(24.3, abs=0.3)


def test_ideal_model_codes_and_latency(compiled, tmp_path):
    # every code is the ideal quantiser's code of the input at its own tick
    out = tmp_path / "record.txt"
    result = simulate(compiled, os.path.join(CASES, "model_ideal.params"), out, "+samples=256",
                      "+amplitude_mv=190", "+frequency_mhz=37.1", "+phase_deg=10")
    assert result.returncode == 0, result.stdout
    ticks, codes = model_sndr.read_record(str(out))
    signal = 190 * np.sin(2 * np.pi * 37.1e-3 * 2 * ticks + np.radians(10))
    expected = np.sum(signal[:, None] > ((np.arange(1, 16) - 8) * 25.0)[None, :], axis=1)
    assert len(ticks) == 256
    assert np.array_equal(codes, expected)


def test_trimmed_model_levels_match_the_script(compiled, tmp_path):
    # a ramp of 0.1 mV a tick places each transition of the model within one step
    params = os.path.join(CASES, "model_trimmed.params")
    out = tmp_path / "ramp.txt"
    samples = 4001
    result = simulate(compiled, params, out, f"+samples={samples}", "+ramp_from_mv=-200", "+ramp_to_mv=200")
    assert result.returncode == 0, result.stdout
    ticks, codes = model_sndr.read_record(str(out))
    ramp = -200 + 400 * ticks / (samples - 1)
    assert np.all(np.diff(codes) >= 0)
    levels = model_levels.model_levels(model_levels.read_params(params))
    for comparator, level in levels.items():
        first = np.argmax(codes >= comparator)
        assert first > 0
        assert ramp[first - 1] <= level < ramp[first]


def test_compressive_tones_recovered(compiled, tmp_path):
    out = tmp_path / "record.txt"
    result = simulate(compiled, os.path.join(CASES, "model_ideal.params"), out, "+samples=2048", "+factor=3",
                      "+amplitude_mv=60", "+frequency_mhz=113.3", "+phase_deg=25",
                      "+amplitude2_mv=90", "+frequency2_mhz=207.9", "+phase2_deg=-70")
    assert result.returncode == 0, result.stdout
    ticks, codes = model_sndr.read_record(str(out))
    assert 4.5 < (ticks[-1] - ticks[0]) / len(ticks) < 6.5
    tones = model_recover.fit_tones(ticks, model_sndr.reconstruct(codes), [113.3, 207.9])
    assert tones[0][0] == pytest.approx(60, abs=2.5)
    assert tones[1][0] == pytest.approx(90, abs=2.5)
    assert model_recover.phase_difference(tones[0][1], 25) == pytest.approx(0, abs=1)
    assert model_recover.phase_difference(tones[1][1], -70) == pytest.approx(0, abs=1)


def test_crossed_thresholds_give_the_encoder_code(compiled, tmp_path):
    # threshold 8 below threshold 7: at -27.5 mV T8 is set and T7 clear, and the encoder's hits give
    # code 6, where a count of the ones would give 7 and the highest one 8
    params = tmp_path / "crossed.params"
    params.write_text("\n".join(line.replace("threshold_mv 8 0", "threshold_mv 8 -30") for line in read_ideal()) + "\n")
    out = tmp_path / "record.txt"
    result = simulate(compiled, params, out, "+samples=8", "+ramp_from_mv=-27.5", "+ramp_to_mv=-27.5")
    assert result.returncode == 0, result.stdout
    _, codes = model_sndr.read_record(str(out))
    assert list(codes) == [6] * 8


def read_ideal():
    with open(os.path.join(CASES, "model_ideal.params")) as handle:
        return handle.read().splitlines()


DEFECTS = {
    "missing shift": lambda lines: [line for line in lines if line != "trim_shift_mv 7 12 0"],
    "missing threshold": lambda lines: [line for line in lines if not line.startswith("threshold_mv 9 ")],
    "missing noise": lambda lines: [line for line in lines if not line.startswith("noise_mv")],
    "garbled number": lambda lines: ["th_gain 1.0.0"] + lines[1:],
    "fractional index": lambda lines: [line.replace("threshold_mv 3 ", "threshold_mv 3.5 ") for line in lines],
    "not finite": lambda lines: ["th_gain nan"] + lines[1:],
    "extra field": lambda lines: ["th_gain 1 2"] + lines[1:],
    "unknown name": lambda lines: lines + ["th_gian 1"],
    "duplicate": lambda lines: lines + ["trim_code 4 1"],
    "code out of range": lambda lines: [line.replace("trim_code 4 0", "trim_code 4 -32") for line in lines],
}


@pytest.mark.parametrize("name", sorted(DEFECTS))
def test_model_stops_on_defective_params(compiled, tmp_path, name):
    params = tmp_path / "p.params"
    params.write_text("\n".join(DEFECTS[name](read_ideal())) + "\n")
    # the Python reader must refuse the same file
    with pytest.raises(model_levels.BenchDataError):
        model_levels.read_params(str(params))
    result = simulate(compiled, params, tmp_path / "record.txt", "+samples=16", "+amplitude_mv=100",
                      "+frequency_mhz=10")
    assert result.returncode != 0
    assert "FATAL" in result.stdout


def test_model_stops_without_params(compiled, tmp_path):
    result = subprocess.run(["vvp", "-n", compiled, f"+out={tmp_path / 'record.txt'}", "+samples=16",
                             "+amplitude_mv=100", "+frequency_mhz=10"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
