"""Histogram of comparator 15's offset before trim, every mismatch sample at each corner of the run."""

import argparse
import csv
import os
import re

import numpy as np

from adc_codes import BenchDataError
from plot_common import figure, netlist_of, run, save

ROW = "offset_sigma"
BENCH = "offset"
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")
SIGMA_WHERE = re.compile(r"^(?P<corner>[^,\s]+), sigma of (?P<samples>\d+) samples$")
BIN_MV = 2.0


def sigma_rows(path):
    """Corner, sample count and sigma of every offset_sigma row in values.csv, in file order."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise BenchDataError(f"{path}: no row, where and value columns in the header")
            records = [record for record in reader if record["row"] == ROW]
    except OSError as error:
        raise BenchDataError(str(error)) from None
    if not records:
        raise BenchDataError(f"{path}: no {ROW} row")
    rows = []
    for record in records:
        match = SIGMA_WHERE.match(record["where"] or "")
        if not match:
            raise BenchDataError(f"{path}: {ROW} at {record['where']!r}, expected 'CORNER, sigma of N samples'")
        try:
            sigma = float(record["value"])
        except (TypeError, ValueError):
            raise BenchDataError(f"{path}: {ROW} has the value {record['value']!r}") from None
        if not np.isfinite(sigma):
            raise BenchDataError(f"{path}: {ROW} has the value {record['value']!r}")
        rows.append((match.group("corner"), int(match.group("samples")), sigma))
    corners = [corner for corner, _, _ in rows]
    if len(set(corners)) != len(corners):
        raise BenchDataError(f"{path}: {ROW} given twice for one corner")
    return rows


def sample_offset(folder):
    """The offset_mv that the bench printed in one sample's run.log."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            found = [FIGURE.match(line) for line in handle]
    except OSError as error:
        raise BenchDataError(str(error)) from None
    values = [match.group(1) for match in found if match]
    if len(values) != 1:
        raise BenchDataError(f"{path}: {len(values)} offset_mv lines, one expected")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchDataError(f"{path}: offset_mv {values[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise BenchDataError(f"{path}: offset_mv {values[0]} is not finite")
    return value


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim, with the offset runs beside it")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])

    # values.csv holds only the sigma, so each sample's figure is read from its own run folder
    spec = os.path.dirname(os.path.abspath(args.values))
    rows = sigma_rows(args.values)
    offsets = {}
    netlists = set()
    for corner, samples, _ in rows:
        folders = [os.path.join(spec, BENCH, f"{corner}_sample_{sample}") for sample in range(1, samples + 1)]
        offsets[corner] = np.array([sample_offset(folder) for folder in folders])
        netlists.update(netlist_of(folder) for folder in folders)
    if len(netlists) != 1:
        raise BenchDataError(f"{args.values}: the samples ran on different netlists ({', '.join(sorted(netlists))})")
    netlist = netlists.pop()

    everything = np.concatenate(list(offsets.values()))
    low = np.floor(everything.min() / BIN_MV) * BIN_MV
    high = max(np.ceil(everything.max() / BIN_MV) * BIN_MV, low + BIN_MV)
    edges = np.arange(low, high + BIN_MV / 2, BIN_MV)
    width = 0.9 * BIN_MV / len(rows)
    fig, axes = figure()
    for index, (corner, _, sigma) in enumerate(rows):
        counts, _ = np.histogram(offsets[corner], bins=edges)
        axes.bar(edges[:-1] + 0.05 * BIN_MV + (index + 0.5) * width, counts, width=width, align="center",
                 label=f"{corner}, sigma {sigma:.2f} mV")
    axes.set_xticks(edges)
    axes.set_xlabel("offset before trim (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper left", fontsize=8)
    sizes = sorted({samples for _, samples, _ in rows})
    corners = rows[0][0] if len(rows) == 1 else f"{len(rows)} corners"
    axes.set_title(f"offset bench, {corners}, {netlist}: comparator 15, "
                   f"{' or '.join(map(str, sizes))} samples a corner", fontsize=10)
    save(fig, args.png)


if __name__ == "__main__":
    run(main, "plot_offset")
