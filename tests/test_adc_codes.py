import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_codes  # noqa: E402

VDD = 1.2
PERIOD = 2e-9


def synthetic(levels, fire=None, latency=1.5, bit_order=(3, 2, 1, 0), release=None, wrong=()):
    """A converter that samples at each falling CLK edge and loads CODE at a rising edge 1.5 periods later."""
    ticks = len(levels)
    fire = np.ones(ticks, dtype=bool) if fire is None else np.asarray(fire, dtype=bool)
    time = np.arange(0, (ticks + 3) * PERIOD, PERIOD / 40)
    phase = (time % PERIOD) / PERIOD
    raw_tick = (time // PERIOD).astype(int)
    tick = np.minimum(raw_tick, ticks - 1)
    clock = np.where(phase < 0.5, VDD, 0.0)
    vin = np.asarray(levels)[tick]
    # outputs change at the clock edge `latency` periods after the sample
    loaded = np.floor(time / PERIOD - 0.5 - latency).astype(int)
    code_out = np.zeros(len(time), dtype=int)
    valid_out = np.zeros(len(time), dtype=bool)
    for index, sample in enumerate(loaded):
        if 0 <= sample < ticks and fire[sample]:
            code = int(adc_codes.ideal_code(levels[sample]))
            if sample in wrong:
                code = (code + 5) % 16
            code_out[index] = code
            valid_out[index] = True
    data = {"time": time, "v(clk)": clock, "v(vin)": vin, "v(valid)": valid_out * VDD,
            adc_codes.FIRE_COLUMN: (fire[tick] & (raw_tick < ticks)) * VDD}
    for position, name in enumerate(adc_codes.CODE_COLUMNS):
        data[name] = ((code_out >> bit_order[position]) & 1) * VDD
    if release is not None:
        data["v(pd)"] = np.where(time < release, VDD, 0.0)
    return data


def pattern(count):
    levels = []
    for n in range(count):
        centre = (n // 2) % 16
        if n % 2:
            levels.append((centre - 7.5) * 0.025)
        else:
            levels.append(0.1875 if centre < 8 else -0.1875)
    return levels


def test_ideal_code_known_answers():
    assert adc_codes.ideal_code(0.0125) == 8
    assert adc_codes.ideal_code(-0.0125) == 7
    assert adc_codes.ideal_code(0.1125) == 12
    assert adc_codes.ideal_code(-0.1125) == 3
    assert adc_codes.ideal_code(0.1875) == 15
    assert adc_codes.ideal_code(-0.1875) == 0
    assert adc_codes.ideal_code(0.3) == 15
    assert adc_codes.ideal_code(0.05 - 1e-6) == 9
    assert adc_codes.ideal_code(0.05 + 1e-6) == 10


def test_crossings_direction_and_time():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.where(time < 1e-9, 0.0, np.where(time < 3e-9, 1.2, 0.0))
    signal = np.convolve(signal, np.ones(11) / 11, mode="same")
    rising = adc_codes.crossings(time, signal, 0.6, rising=True)
    falling = adc_codes.crossings(time, signal, 0.6, rising=False)
    assert rising == pytest.approx([1e-9], abs=5e-12)
    assert falling == pytest.approx([3e-9], abs=5e-12)


def test_perfect_converter_has_no_errors():
    rows = adc_codes.samples(synthetic(pattern(36)), VDD)
    assert adc_codes.convert_errors(rows, 32) == 0


def test_one_wrong_code_counts_once():
    rows = adc_codes.samples(synthetic(pattern(36), wrong=(5,)), VDD)
    assert adc_codes.convert_errors(rows, 32) == 1


def test_extra_latency_is_caught():
    rows = adc_codes.samples(synthetic(pattern(36), latency=2.5), VDD)
    assert adc_codes.convert_errors(rows, 32) > 16


def test_swapped_code_bits_are_caught():
    rows = adc_codes.samples(synthetic(pattern(36), bit_order=(0, 1, 2, 3)), VDD)
    assert adc_codes.convert_errors(rows, 32) > 8


def test_too_few_samples_count_as_errors():
    rows = adc_codes.samples(synthetic(pattern(20)), VDD)
    assert adc_codes.convert_errors(rows, 32) == 32 - 20


def test_bubble_offset_expects_the_lower_code():
    levels = [-0.1625, 0.0125, 0.1625] * 4
    rows = adc_codes.samples(synthetic(levels), VDD)
    assert adc_codes.convert_errors(rows, 9) == 0
    assert adc_codes.convert_errors(rows, 9, offset=-1) == 9
    rows["code"] = rows["code"] - 1
    assert adc_codes.convert_errors(rows, 9, offset=-1) == 0


def test_compressive_valid_follows_fire():
    fire = [n % 3 == 0 for n in range(40)]
    rows = adc_codes.samples(synthetic(pattern(40), fire=fire), VDD)
    mismatches, fired = adc_codes.compressive_mismatches(rows, 0.0)
    assert mismatches == 0
    assert fired == sum(fire)


def test_compressive_stale_valid_is_caught():
    fire = [n % 3 == 0 for n in range(40)]
    data = synthetic(pattern(40), fire=fire)
    data[adc_codes.FIRE_COLUMN] = np.roll(data[adc_codes.FIRE_COLUMN], 40)
    rows = adc_codes.samples(data, VDD)
    mismatches, _ = adc_codes.compressive_mismatches(rows, 0.0)
    assert mismatches > 10


def test_wakeup_time_and_wrong_codes():
    levels = [-0.1125] * 40
    fire = [n >= 20 for n in range(40)]
    release = 5.3 * PERIOD
    rows = adc_codes.samples(synthetic(levels, fire=fire, release=release), VDD)
    time_to_code, wrong = adc_codes.wakeup(rows, release, 40 * PERIOD, PERIOD)
    assert wrong == 0
    assert time_to_code == pytest.approx(20.5 * PERIOD + 1.5 * PERIOD - release, abs=PERIOD / 20)

    rows = adc_codes.samples(synthetic(levels, fire=fire, release=release, wrong=(20, 21)), VDD)
    late, wrong = adc_codes.wakeup(rows, release, 40 * PERIOD, PERIOD)
    assert wrong == 2
    assert late == pytest.approx(time_to_code + 2 * PERIOD, abs=PERIOD / 20)


def write_wrdata(path, data):
    names = ["time"] + [name for name in data if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


def run_cli(tmp_path, mode, data):
    write_wrdata(tmp_path / f"{mode}.dat", data)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "adc_codes.py")
    return subprocess.run([sys.executable, script, mode], env=env, capture_output=True, text=True)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()}


def test_wakeup_takes_the_slower_release_in_either_order(tmp_path):
    levels = [-0.1125] * 90
    for first_late in (True, False):
        first, second = (40, 70) if first_late else (30, 80)
        fire = [(first <= n < 50) or n >= second for n in range(90)]
        data = synthetic(levels, fire=fire)
        time = data["time"]
        data["v(pd)"] = np.where((time < 25.3 * PERIOD) | ((time > 50 * PERIOD) & (time < 55.3 * PERIOD)), VDD, 0.0)
        data["i(vdd)"] = np.full(len(time), -1e-6)
        result = run_cli(tmp_path, "wakeup", data)
        assert result.returncode == 0, result.stderr
        expected = 42.0 - 25.3 if first_late else 82.0 - 55.3
        assert figures(result.stdout)["wakeup_ns"] == pytest.approx(expected * PERIOD * 1e9, abs=0.1)


def test_cli_convert_prints_figures(tmp_path):
    data = synthetic(pattern(36))
    data["v(vdd)"] = np.full(len(data["time"]), 1.2)
    data["i(vdd)"] = np.full(len(data["time"]), -1e-3)
    result = run_cli(tmp_path, "convert", data)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_errors"] == 0


def test_cli_common_mode_counts_both_sixteen_codes(tmp_path):
    levels = [(n % 16 - 7.5) * 0.025 for n in range(36)]
    result = run_cli(tmp_path, "common_mode", synthetic(levels))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["code_errors"] == 0

    # one wrong code with the common mode up and one with it down
    result = run_cli(tmp_path, "common_mode", synthetic(levels, wrong=(3, 25)))
    assert figures(result.stdout)["code_errors"] == 2

    # thirty-two codes wanted, only twenty-eight loaded
    result = run_cli(tmp_path, "common_mode", synthetic(levels[:28] + [levels[27]] * 8, fire=[n < 28 for n in range(36)]))
    assert figures(result.stdout)["code_errors"] == 4


def test_missing_file_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "adc_codes.py")
    result = subprocess.run([sys.executable, script, "convert"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_errors" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "convert.dat").write_text("time v(clk)\n0 1.2\n1e-9 abc\n")
    with pytest.raises(adc_codes.BenchDataError):
        adc_codes.read_wrdata(tmp_path / "convert.dat")


def test_missing_vector_fails(tmp_path):
    data = synthetic(pattern(36))
    del data["v(valid)"]
    result = run_cli(tmp_path, "convert", data)
    assert result.returncode != 0


def test_header_without_names_fails(tmp_path):
    (tmp_path / "convert.dat").write_text("0 1.2\n1e-9 0\n")
    with pytest.raises(adc_codes.BenchDataError):
        adc_codes.read_wrdata(tmp_path / "convert.dat")


def test_time_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    signal = np.array([2.0, 2.0, 10.0, 2.0, 2.0])
    # the 10 sits on a short step, so it adds little
    assert adc_codes.time_average(time, signal, 0.0, 4.0) == pytest.approx((8.0 + 0.8) / 4.0)
    assert adc_codes.time_average(time, signal, 2.0, 4.0) == pytest.approx(2.0)


def test_time_average_outside_the_record_fails():
    with pytest.raises(adc_codes.BenchDataError):
        adc_codes.time_average(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_power_and_power_down_current(tmp_path):
    data = synthetic(pattern(36))
    time = data["time"]
    data["v(vdd)"] = np.full(len(time), 1.2)
    data["i(vdd)"] = np.where(time > time[-1] - 40 * PERIOD, -5e-3, -1e-3)
    result = run_cli(tmp_path, "convert", data)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["power_mw"] == pytest.approx(6.0, rel=1e-3)

    data = synthetic([-0.1125] * 60, fire=[n >= 40 for n in range(60)])
    time = data["time"]
    release = 30.3 * PERIOD
    data["v(pd)"] = np.where(time < release, VDD, 0.0)
    data["i(vdd)"] = np.where(time < release - 19 * PERIOD, -7e-6, -2e-6)
    result = run_cli(tmp_path, "wakeup", data)
    assert result.returncode == 0, result.stderr
    # 2 ns of 7 uA and 36 ns of 2 uA in the 38 ns window
    assert figures(result.stdout)["pd_current_ua"] == pytest.approx((2 * 7 + 36 * 2) / 38, rel=1e-3)
