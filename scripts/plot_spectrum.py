"""Output spectrum of the real-number model in uniform mode, with its SNDR."""

import argparse
import os

import numpy as np

import model_sndr
from adc_codes import BenchDataError
from plot_common import figure, run, save

SAMPLE_RATE_MHZ = 500.0
FULL_SCALE_MV = 200.0
FLOOR_DBFS = -100.0


def spectrum_dbfs(values):
    """One-sided power in dBFS of an unwindowed record, a full-scale sine reading 0 dBFS in its bin."""
    length = len(values)
    magnitude = np.abs(np.fft.rfft(values))
    full_scale = FULL_SCALE_MV * length / 2
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude / full_scale)
    frequency = np.arange(len(level)) * SAMPLE_RATE_MHZ / length
    return frequency, np.maximum(level, FLOOR_DBFS)


def corner_from_path(record):
    """The corner of a record at spec/model/CORNER/uniform/uniform.txt, or None."""
    parts = os.path.normpath(os.path.abspath(record)).split(os.sep)
    if len(parts) >= 4 and parts[-4] == "model" and parts[-2] == "uniform":
        return parts[-3]
    return None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="the model bench's uniform.txt")
    parser.add_argument("png")
    parser.add_argument("--corner", help="needed when the record is not in a run folder")
    parser.add_argument("--length", type=int, default=1024)
    parser.add_argument("--bin", type=int, default=501)
    args = parser.parse_args(argv[1:])

    found = corner_from_path(args.record)
    if found and args.corner and args.corner != found:
        raise BenchDataError(f"{args.record} lies in the run folder of {found}, not {args.corner}")
    corner = found or args.corner
    if not corner:
        raise BenchDataError(f"{args.record} is not in a model run folder, so give --corner")

    ticks, codes = model_sndr.read_record(args.record)
    values = model_sndr.reconstruct(model_sndr.uniform_block(ticks, codes, args.length))
    sndr = model_sndr.sndr_db(values, args.bin)
    frequency, level = spectrum_dbfs(values)

    fig, axes = figure()
    axes.vlines(frequency[1:], FLOOR_DBFS, level[1:], linewidth=0.7)
    axes.plot(frequency[args.bin], level[args.bin], "o", color="tab:red", markersize=4,
              label=f"tone, {level[args.bin]:.2f} dBFS at {frequency[args.bin]:.2f} MHz, "
                    f"{args.length} samples at {SAMPLE_RATE_MHZ:.0f} MS/s")
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(FLOOR_DBFS, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"model bench, {corner}, real-number model: uniform mode, SNDR {sndr:.2f} dB", fontsize=10)
    save(fig, args.png)


if __name__ == "__main__":
    run(main, "plot_spectrum")
