"""Transition levels of the real-number model from its parameter file, and their distance from the
transistors' levels."""

import math
import re
import sys

from adc_codes import BenchDataError

COMPARATORS = 15
TRIM_LARGEST = 31

# field counts after the name, as the model reads them
FIELDS = {"th_gain": 1, "th_offset_mv": 1, "noise_mv": 1, "threshold_mv": 2, "trim_code": 2, "trim_shift_mv": 3}

INTEGER = re.compile(r"^[+-]?\d+$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise BenchDataError(str(error)) from None


def number(token, where):
    if not NUMBER.match(token):
        raise BenchDataError(f"{where}: {token!r} is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise BenchDataError(f"{where}: {token!r} is not finite")
    return value


def integer(token, where, low, high, what):
    if not INTEGER.match(token):
        raise BenchDataError(f"{where}: {token!r} is not an integer")
    value = int(token)
    if not low <= value <= high:
        raise BenchDataError(f"{where}: {what} {value} out of {low}..{high}")
    return value


def read_params(path):
    """The model's parameters, with the same rules as the model's own reader."""
    scalars = {}
    thresholds = {}
    codes = {}
    shifts = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, values = fields[0], fields[1:]
        if name not in FIELDS:
            raise BenchDataError(f"{where}: unknown name {name!r}")
        if len(values) != FIELDS[name]:
            raise BenchDataError(f"{where}: {name} takes {FIELDS[name]} fields, found {len(values)}")

        if name in ("th_gain", "th_offset_mv", "noise_mv"):
            if name in scalars:
                raise BenchDataError(f"{where}: {name} given twice")
            scalars[name] = number(values[0], where)
            continue

        comparator = integer(values[0], where, 1, COMPARATORS, "comparator")
        if name == "threshold_mv":
            if comparator in thresholds:
                raise BenchDataError(f"{where}: threshold of {comparator} given twice")
            thresholds[comparator] = number(values[1], where)
        elif name == "trim_code":
            if comparator in codes:
                raise BenchDataError(f"{where}: trim code of {comparator} given twice")
            codes[comparator] = integer(values[1], where, -TRIM_LARGEST, TRIM_LARGEST, "trim code")
        else:
            code = integer(values[1], where, -TRIM_LARGEST, TRIM_LARGEST, "trim code")
            if (comparator, code) in shifts:
                raise BenchDataError(f"{where}: shift of {comparator} at {code} given twice")
            shifts[comparator, code] = number(values[2], where)

    for name in ("th_gain", "th_offset_mv", "noise_mv"):
        if name not in scalars:
            raise BenchDataError(f"{path}: {name} missing")
    if scalars["th_gain"] <= 0:
        raise BenchDataError(f"{path}: th_gain must be positive")
    if scalars["noise_mv"] < 0:
        raise BenchDataError(f"{path}: negative noise")
    for comparator in range(1, COMPARATORS + 1):
        if comparator not in thresholds:
            raise BenchDataError(f"{path}: threshold_mv of comparator {comparator} missing")
        if comparator not in codes:
            raise BenchDataError(f"{path}: trim_code of comparator {comparator} missing")
        for code in range(-TRIM_LARGEST, TRIM_LARGEST + 1):
            if (comparator, code) not in shifts:
                raise BenchDataError(f"{path}: trim_shift_mv of comparator {comparator} at code {code} missing")
    return {"gain": scalars["th_gain"], "offset_mv": scalars["th_offset_mv"], "noise_mv": scalars["noise_mv"],
            "threshold_mv": thresholds, "trim_code": codes, "trim_shift_mv": shifts}


def model_levels(params):
    """Input-referred transition level of each comparator after trim, in mV."""
    levels = {}
    for comparator in range(1, COMPARATORS + 1):
        code = params["trim_code"][comparator]
        trimmed = params["threshold_mv"][comparator] + params["trim_shift_mv"][comparator, code]
        levels[comparator] = (trimmed - params["offset_mv"]) / params["gain"]
    return levels


def read_levels(path):
    """Transition levels as 'k level_mv' lines, every comparator exactly once."""
    levels = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchDataError(f"{where}: expected 'k level_mv', found {line.strip()!r}")
        comparator = integer(fields[0], where, 1, COMPARATORS, "comparator")
        if comparator in levels:
            raise BenchDataError(f"{where}: comparator {comparator} given twice")
        levels[comparator] = number(fields[1], where)
    missing = [k for k in range(1, COMPARATORS + 1) if k not in levels]
    if missing:
        raise BenchDataError(f"{path}: no level for comparator {', '.join(map(str, missing))}")
    return levels


def transition_error(model, transistors):
    """Largest absolute difference between two sets of levels, and the comparator where it lies."""
    worst = max(range(1, COMPARATORS + 1), key=lambda k: abs(model[k] - transistors[k]))
    return abs(model[worst] - transistors[worst]), worst


def main(argv):
    if len(argv) not in (2, 3):
        raise BenchDataError("usage: model_levels.py PARAMS [TRANSISTOR_LEVELS]")
    model = model_levels(read_params(argv[1]))
    if len(argv) == 2:
        for comparator in range(1, COMPARATORS + 1):
            print(f"{comparator} {model[comparator]:.4f}")
        return
    transistors = read_levels(argv[2])
    error, worst = transition_error(model, transistors)
    print(f"comparator {worst}: model {model[worst]:.4f} mV, transistors {transistors[worst]:.4f} mV",
          file=sys.stderr)
    print(f"transition_error_mv = {error:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"model_levels: {error}", file=sys.stderr)
        sys.exit(1)
