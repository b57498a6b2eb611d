"""Tones of known frequency recovered from a compressive record of the model, by a least-squares fit
on the sampling instants."""

import argparse
import sys

import numpy as np

from adc_codes import BenchDataError
from model_sndr import read_record, reconstruct

PERIOD_US = 2.0e-3


def fit_tones(ticks, values, frequencies_mhz):
    """Amplitude (mV) and phase (degrees, of a sine) of each tone, with a free DC term."""
    time_us = np.asarray(ticks) * PERIOD_US
    columns = [np.ones(len(time_us))]
    for frequency in frequencies_mhz:
        angle = 2 * np.pi * frequency * time_us
        columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(columns)
    if len(values) < 4 * basis.shape[1]:
        raise BenchDataError(f"{len(values)} samples are too few for {len(frequencies_mhz)} tones")
    weights, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise BenchDataError("the sampling instants cannot tell the tones apart")
    tones = []
    for index in range(len(frequencies_mhz)):
        sine, cosine = weights[1 + 2 * index], weights[2 + 2 * index]
        tones.append((float(np.hypot(sine, cosine)), float(np.degrees(np.arctan2(cosine, sine)))))
    return tones


def phase_difference(first, second):
    return (first - second + 180.0) % 360.0 - 180.0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--tone", nargs=3, type=float, action="append", required=True,
                        metavar=("MHZ", "MV", "DEGREES"), help="frequency, amplitude and phase of an input tone")
    parser.add_argument("--amplitude-tolerance-mv", type=float, default=2.5)
    parser.add_argument("--phase-tolerance-deg", type=float, default=1.0)
    args = parser.parse_args(argv[1:])
    ticks, codes = read_record(args.record)
    tones = fit_tones(ticks, reconstruct(codes), [tone[0] for tone in args.tone])

    print(f"samples = {len(ticks)}")
    print(f"ticks = {ticks[-1] - ticks[0] + 1}")
    amplitude_errors = []
    phase_errors = []
    for number, ((_, amplitude, phase), (found, found_phase)) in enumerate(zip(args.tone, tones), start=1):
        amplitude_errors.append(abs(found - amplitude))
        phase_errors.append(abs(phase_difference(found_phase, phase)))
        print(f"tone{number}_mv = {found:.3f}")
        print(f"tone{number}_deg = {found_phase:.3f}")
    print(f"amplitude_error_mv = {max(amplitude_errors):.3f}")
    print(f"phase_error_deg = {max(phase_errors):.3f}")
    if max(amplitude_errors) > args.amplitude_tolerance_mv or max(phase_errors) > args.phase_tolerance_deg:
        raise BenchDataError("tones not recovered within the tolerance")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"model_recover: {error}", file=sys.stderr)
        sys.exit(1)
