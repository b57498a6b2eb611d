"""SNDR of the real-number model from its record of VALID samples."""

import argparse
import math
import re
import sys

import numpy as np

from adc_codes import BenchDataError

LSB_MV = 25.0
CODES = 16

LINE = re.compile(r"^\s*(\d+)\s+(\d+)\s*$")


def read_record(path):
    """Tick index and code of every sample, ticks strictly increasing."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchDataError(str(error)) from None
    ticks = []
    codes = []
    for line_number, line in enumerate(lines, start=1):
        match = LINE.match(line)
        if not match:
            raise BenchDataError(f"{path} line {line_number}: expected 'tick code', found {line.strip()!r}")
        tick, code = int(match.group(1)), int(match.group(2))
        if code >= CODES:
            raise BenchDataError(f"{path} line {line_number}: code {code} out of 0..{CODES - 1}")
        if ticks and tick <= ticks[-1]:
            raise BenchDataError(f"{path} line {line_number}: tick {tick} after tick {ticks[-1]}")
        ticks.append(tick)
        codes.append(code)
    if not ticks:
        raise BenchDataError(f"{path}: no samples")
    return np.array(ticks), np.array(codes)


def reconstruct(codes):
    """Code centres in mV, code 0 at -187.5 mV."""
    return (np.asarray(codes) - (CODES - 1) / 2) * LSB_MV


def uniform_block(ticks, codes, length):
    """The first `length` samples, which must be consecutive ticks."""
    if len(ticks) < length:
        raise BenchDataError(f"{len(ticks)} samples, {length} needed")
    gaps = np.flatnonzero(np.diff(ticks) != 1)
    if len(gaps):
        raise BenchDataError(f"gap in the record after tick {ticks[gaps[0]]}, uniform samples expected")
    return codes[:length]


def sndr_db(values, tone_bin):
    """Tone bin over every other bin but DC, from an unwindowed FFT of a coherent record."""
    length = len(values)
    if not 0 < tone_bin < length / 2 or math.gcd(tone_bin, length) != 1:
        raise BenchDataError(f"tone bin {tone_bin} is not coprime with the record length {length}")
    power = np.abs(np.fft.fft(values)) ** 2
    signal = power[tone_bin] + power[length - tone_bin]
    rest = np.sum(power[1:]) - signal
    if rest <= 0:
        raise BenchDataError("no noise or distortion in the record, which a quantiser cannot give")
    return 10 * np.log10(signal / rest)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--length", type=int, default=1024)
    parser.add_argument("--bin", type=int, default=501)
    args = parser.parse_args(argv[1:])
    ticks, codes = read_record(args.record)
    values = reconstruct(uniform_block(ticks, codes, args.length))
    print(f"sndr_db = {sndr_db(values, args.bin):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
