import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_levels  # noqa: E402
from adc_codes import BenchDataError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_levels.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def params_lines(gain="1", offset="0", noise="0", thresholds=None, codes=None, shift=lambda k, c: 0.0):
    thresholds = thresholds or {k: (k - 8) * 25 for k in range(1, 16)}
    codes = codes or {k: 0 for k in range(1, 16)}
    lines = [f"th_gain {gain}", f"th_offset_mv {offset}", f"noise_mv {noise}"]
    lines += [f"threshold_mv {k} {thresholds[k]}" for k in range(1, 16)]
    lines += [f"trim_code {k} {codes[k]}" for k in range(1, 16)]
    lines += [f"trim_shift_mv {k} {c} {shift(k, c)}" for k in range(1, 16) for c in range(-31, 32)]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def ideal_levels():
    return {k: (k - 8) * 25.0 for k in range(1, 16)}


def test_ideal_levels():
    levels = model_levels.model_levels(model_levels.read_params(os.path.join(CASES, "model_ideal.params")))
    assert levels == pytest.approx(ideal_levels())


def test_known_answer_with_gain_offset_and_trim(tmp_path):
    # comparator 3: (-120 + shift at -4 of -4 * 0.75 - 10) / 2 = -66.5; comparator 12: (100 + 9 * 0.75 - 10) / 2
    thresholds = {k: (k - 8) * 25 for k in range(1, 16)}
    thresholds[3] = -120
    codes = {k: 0 for k in range(1, 16)}
    codes[3] = -4
    codes[12] = 9
    path = write(tmp_path / "p.params", params_lines(gain="2", offset="10", thresholds=thresholds, codes=codes,
                                                     shift=lambda k, c: 0.75 * c))
    levels = model_levels.model_levels(model_levels.read_params(path))
    assert levels[3] == pytest.approx(-66.5)
    assert levels[12] == pytest.approx(48.375)
    assert levels[8] == pytest.approx(-5.0)


def test_trim_sign_follows_the_table(tmp_path):
    # a positive code raises the threshold when the table says so, and only by its own entry
    codes = {k: 0 for k in range(1, 16)}
    codes[5] = 7
    path = write(tmp_path / "p.params", params_lines(codes=codes, shift=lambda k, c: 1.0 * c + (0.5 if c == 7 else 0)))
    levels = model_levels.model_levels(model_levels.read_params(path))
    assert levels[5] == pytest.approx(-75 + 7.5)
    assert levels[4] == pytest.approx(-100)


def test_worst_is_found_on_either_side():
    model = ideal_levels()
    transistors = dict(model)
    transistors[2] += 3.0
    transistors[11] -= 5.0
    assert model_levels.transition_error(model, transistors) == (pytest.approx(5.0), 11)
    assert model_levels.transition_error(transistors, model) == (pytest.approx(5.0), 11)
    transistors[2] += 4.0
    assert model_levels.transition_error(model, transistors) == (pytest.approx(7.0), 2)
    assert model_levels.transition_error(transistors, model) == (pytest.approx(7.0), 2)


def test_command_prints_the_figure(tmp_path):
    levels = ideal_levels()
    levels[15] += 2.5
    levels[1] -= 1.25
    transistors = write(tmp_path / "levels.txt", [f"{k} {levels[k]}" for k in range(1, 16)])
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "model_ideal.params"), transistors],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "transition_error_mv = 2.5000"


def test_command_lists_the_levels():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "model_ideal.params")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()]
    assert [int(row[0]) for row in rows] == list(range(1, 16))
    assert [float(row[1]) for row in rows] == pytest.approx(list(ideal_levels().values()))


def defects():
    lines = params_lines()
    missing_shift = [line for line in lines if line != "trim_shift_mv 7 12 0.0"]
    return {
        "missing gain": lines[1:],
        "missing threshold": [line for line in lines if not line.startswith("threshold_mv 9 ")],
        "missing trim code": [line for line in lines if not line.startswith("trim_code 15 ")],
        "missing shift": missing_shift,
        "garbled number": ["th_gain 1.0.0"] + lines[1:],
        "fractional index": [line.replace("threshold_mv 3 ", "threshold_mv 3.0 ") for line in lines],
        "not finite": ["th_gain nan"] + lines[1:],
        "infinite": [line.replace("threshold_mv 3 -125", "threshold_mv 3 inf") for line in lines],
        "extra field": ["th_gain 1 2"] + lines[1:],
        "short line": [line.replace("trim_code 4 0", "trim_code 4") for line in lines],
        "unknown name": lines + ["th_gian 1"],
        "duplicate": lines + ["trim_code 4 1"],
        "code out of range": [line.replace("trim_code 4 0", "trim_code 4 32") for line in lines],
        "comparator out of range": lines + ["threshold_mv 16 200"],
        "zero gain": ["th_gain 0"] + lines[1:],
        "negative noise": [line.replace("noise_mv 0", "noise_mv -1") for line in lines],
    }


@pytest.mark.parametrize("name", sorted(defects()))
def test_defective_params_fail(tmp_path, name):
    path = write(tmp_path / "p.params", defects()[name])
    with pytest.raises(BenchDataError):
        model_levels.read_params(path)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        model_levels.read_params(str(tmp_path / "none.params"))


@pytest.mark.parametrize("lines", [
    [f"{k} {(k - 8) * 25}" for k in range(1, 15)],
    [f"{k} {(k - 8) * 25}" for k in range(1, 16)] + ["7 -25"],
    [f"{k} {(k - 8) * 25}" for k in range(1, 16)] + ["16 200"],
    [f"{k} {(k - 8) * 25}" for k in range(1, 15)] + ["15 nan"],
    [f"{k} {(k - 8) * 25}" for k in range(1, 15)] + ["15 175 mV"],
    [f"{k} {(k - 8) * 25}" for k in range(1, 15)] + ["15 one"],
])
def test_defective_transistor_levels_fail(tmp_path, lines):
    with pytest.raises(BenchDataError):
        model_levels.read_levels(write(tmp_path / "levels.txt", lines))


def test_command_fails_on_a_missing_comparator(tmp_path):
    transistors = write(tmp_path / "levels.txt", [f"{k} {(k - 8) * 25}" for k in range(2, 16)])
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "model_ideal.params"), transistors],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "transition_error_mv" not in result.stdout
