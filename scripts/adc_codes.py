"""Code checks of the whole-converter benches, read from ngspice wrdata files."""

import os
import sys

import numpy as np

FULL_SCALE = 0.4
BITS = 4
LSB = FULL_SCALE / 2**BITS

CODE_COLUMNS = ["v(code3)", "v(code2)", "v(code1)", "v(code0)"]
# CAPTURE loads a sample at the rising CLK edge 1.5 periods after its sampling instant, and CODE
# settles up to 1.7 ns after that edge at the slow corners. The outputs are read as a flip-flop on
# CLK would take them, at the next rising edge less a setup of 0.05 period.
LATENCY = 1.5
READ_AFTER = LATENCY + 0.95
FIRE_COLUMN = "v(xadc.fire)"


class BenchDataError(Exception):
    pass


def read_wrdata(path):
    if not os.path.exists(path):
        raise BenchDataError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchDataError(f"{path}: unreadable data ({error})") from None
    if not header or header[0] != "time":
        raise BenchDataError(f"{path}: no wrdata header with vector names")
    if values.shape[0] < 2 or values.shape[1] != len(header):
        raise BenchDataError(f"{path}: {values.shape[1] if values.size else 0} columns for {len(header)} names")
    if np.any(np.diff(values[:, 0]) < 0):
        raise BenchDataError(f"{path}: time runs backwards")
    return {name: values[:, index] for index, name in enumerate(header)}


def column(data, name):
    if name not in data:
        raise BenchDataError(f"vector {name} missing")
    return data[name]


def ideal_code(differential):
    """Code of an ideal quantiser with thresholds at (k - 8) x LSB, k = 1..15."""
    code = np.floor(np.asarray(differential) / LSB) + 2 ** (BITS - 1)
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_at(time, signal, instants, vdd):
    return np.interp(instants, time, signal) > vdd / 2


def code_at(data, instants, vdd):
    time = data["time"]
    code = np.zeros(len(instants), dtype=int)
    for name in CODE_COLUMNS:
        code = 2 * code + logic_at(time, column(data, name), instants, vdd)
    return code


def samples(data, vdd):
    """One row per clock period: sampling instant, input, FIRE, VALID and CODE of that sample.

    The sample is taken at the falling CLK edge and CAPTURE loads it at the second rising edge
    after, so the outputs are read just before the rising edge 2.5 periods after the sampling instant.
    """
    time = data["time"]
    clock = column(data, "v(clk)")
    falls = crossings(time, clock, vdd / 2, rising=False)
    if len(falls) < 3:
        raise BenchDataError("fewer than three falling clock edges")
    period = np.median(np.diff(falls))
    taken = falls[:-2]
    read = taken + READ_AFTER * period
    differential = np.interp(taken, time, column(data, "v(vin)"))
    rows = {
        "taken": taken,
        "read": read,
        "input": differential,
        "expected": ideal_code(differential),
        "valid": logic_at(time, column(data, "v(valid)"), read, vdd),
        "code": code_at(data, read, vdd),
    }
    if FIRE_COLUMN in data:
        rows["fire"] = logic_at(time, data[FIRE_COLUMN], taken, vdd)
    return rows


def convert_errors(rows, wanted, offset=0):
    """Wrong codes in uniform mode: wrong VALID codes, gaps after the first VALID, and missing samples.

    offset shifts the expected code, for inputs whose thresholds are crossed on purpose.
    """
    valid = rows["valid"]
    if not valid.any():
        return wanted
    first = np.argmax(valid)
    window = slice(first, first + wanted)
    expected = rows["expected"][window] + offset
    wrong = np.count_nonzero(valid[window] & (rows["code"][window] != expected))
    gaps = np.count_nonzero(~valid[window])
    missing = max(0, wanted - len(valid[window]))
    return int(wrong + gaps + missing)


def compressive_mismatches(rows, after):
    """Periods after a time whose VALID disagrees with FIRE, or whose VALID code is wrong."""
    if "fire" not in rows:
        raise BenchDataError(f"vector {FIRE_COLUMN} missing")
    keep = rows["taken"] > after
    fire = rows["fire"][keep]
    valid = rows["valid"][keep]
    wrong = valid & (rows["code"][keep] != rows["expected"][keep])
    return int(np.count_nonzero(fire != valid) + np.count_nonzero(wrong)), int(np.count_nonzero(fire))


def wakeup(rows, release, end, period):
    """Time from a release to the first correct VALID code after which no VALID code is wrong.

    Returns the time in seconds (infinite where no such code comes) and the count of wrong VALID codes.
    """
    keep = (rows["taken"] > release) & (rows["taken"] < end) & rows["valid"]
    correct = rows["code"][keep] == rows["expected"][keep]
    wrong = int(np.count_nonzero(~correct))
    if not correct.any() or not correct[-1]:
        return np.inf, wrong
    last_wrong = np.nonzero(~correct)[0]
    start = last_wrong[-1] + 1 if len(last_wrong) else 0
    loaded = rows["taken"][keep][start] + LATENCY * period
    return loaded - release, wrong


def time_average(time, signal, start, stop):
    """Mean of a signal over [start, stop], weighted by the simulator's uneven time steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchDataError(f"averaging window {start:.3e} to {stop:.3e} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: adc_codes.py convert|common_mode|bubble|compressive|wakeup [DATAFILE]")
    mode = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(folder, f"{mode}.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data = read_wrdata(path)
    rows = samples(data, vdd)
    period = float(np.median(np.diff(rows["taken"])))

    if mode == "convert":
        print(f"code_errors = {convert_errors(rows, 32)}")
        print(f"samples = {int(np.count_nonzero(rows['valid']))}")
        # supply power over the last 32 periods, all converting
        time = data["time"]
        supply = -column(data, "v(vdd)") * column(data, "i(vdd)")
        power = time_average(time, supply, time[-1] - 32 * period, time[-1])
        print(f"power_mw = {power * 1e3:.4f}")
    elif mode == "common_mode":
        # sixteen code centres with the common mode up, then the same sixteen with it down
        print(f"code_errors = {convert_errors(rows, 32)}")
    elif mode == "bubble":
        # thresholds k and k + 1 are crossed around each input, so bubble correction gives code k - 1
        print(f"bubble_errors = {convert_errors(rows, 9, offset=-1)}")
    elif mode == "compressive":
        pd = column(data, "v(pd)")
        release = crossings(data["time"], pd, vdd / 2, rising=False)
        if len(release) != 1:
            raise BenchDataError(f"{len(release)} power-down releases, one expected")
        mismatches, fired = compressive_mismatches(rows, release[0])
        print(f"compressive_mismatches = {mismatches}")
        print(f"compressive_fires = {fired}")
    elif mode == "wakeup":
        pd = column(data, "v(pd)")
        releases = crossings(data["time"], pd, vdd / 2, rising=False)
        asserts = crossings(data["time"], pd, vdd / 2, rising=True)
        if len(releases) == 0:
            raise BenchDataError("no power-down release")
        # supply current over the 40 ns before the first release, clock running
        current = time_average(data["time"], -column(data, "i(vdd)"), releases[0] - 40e-9, releases[0] - 2e-9)
        print(f"pd_current_ua = {current * 1e6:.4f}")
        worst = 0.0
        wrong_total = 0
        for release in releases:
            later = asserts[asserts > release]
            end = later[0] if len(later) else data["time"][-1]
            time_to_code, wrong = wakeup(rows, release, end, period)
            worst = max(worst, time_to_code)
            wrong_total += wrong
        shown = worst * 1e9 if np.isfinite(worst) else 1e4
        print(f"wakeup_ns = {shown:.3f}")
        print(f"wakeup_wrong_codes = {wrong_total}")
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        sys.exit(1)
