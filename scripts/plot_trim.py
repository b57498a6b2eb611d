"""Threshold shift of every comparator against its trim code, with the chosen codes marked."""

import argparse
import os

import matplotlib.pyplot as plt
import numpy as np

from adc_codes import BenchDataError
from model_levels import COMPARATORS, TRIM_LARGEST, integer, number, read_lines
from plot_common import figure, netlist_of, run, run_folder, save, where

CODES = range(-TRIM_LARGEST, TRIM_LARGEST + 1)
FIELDS = {"trim_shift_mv": 3, "trim_code": 2, "threshold_mv": 2, "residual_mv": 2}


def read_results(path):
    """Shift table, chosen code, threshold and residual of every comparator."""
    shifts = {}
    single = {"trim_code": {}, "threshold_mv": {}, "residual_mv": {}}
    for line_number, line in enumerate(read_lines(path), start=1):
        place = f"{path} line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, values = fields[0], fields[1:]
        if name not in FIELDS:
            raise BenchDataError(f"{place}: unknown name {name!r}")
        if len(values) != FIELDS[name]:
            raise BenchDataError(f"{place}: {name} takes {FIELDS[name]} fields, found {len(values)}")
        comparator = integer(values[0], place, 1, COMPARATORS, "comparator")

        if name == "trim_shift_mv":
            code = integer(values[1], place, -TRIM_LARGEST, TRIM_LARGEST, "trim code")
            if (comparator, code) in shifts:
                raise BenchDataError(f"{place}: shift of {comparator} at {code} given twice")
            shifts[comparator, code] = number(values[2], place)
            continue

        if comparator in single[name]:
            raise BenchDataError(f"{place}: {name} of {comparator} given twice")
        if name == "trim_code":
            single[name][comparator] = integer(values[1], place, -TRIM_LARGEST, TRIM_LARGEST, "trim code")
        else:
            single[name][comparator] = number(values[1], place)

    # the model bench's trim run skips the residual, so its file holds none
    if not single["residual_mv"]:
        del single["residual_mv"]
    for comparator in range(1, COMPARATORS + 1):
        for name, values in single.items():
            if comparator not in values:
                raise BenchDataError(f"{path}: {name} of comparator {comparator} missing")
        for code in CODES:
            if (comparator, code) not in shifts:
                raise BenchDataError(f"{path}: trim_shift_mv of comparator {comparator} at code {code} missing")
    table = np.array([[shifts[comparator, code] for code in CODES] for comparator in range(1, COMPARATORS + 1)])
    return {"shift_mv": table, **single}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="one trim run folder, or its trim_results.txt")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    folder, path = run_folder(args.run, "trim_results.txt")
    # the model bench runs the trim deck in a folder of its own run
    model = os.path.basename(os.path.normpath(folder)) == "trim"
    netlist = netlist_of(os.path.dirname(os.path.normpath(folder)) if model else folder)
    bench = "model bench's trim run" if model else "trim bench"
    results = read_results(path)

    codes = np.array(CODES)
    colours = plt.get_cmap("viridis")
    fig, axes = figure()
    for index in range(COMPARATORS):
        axes.plot(codes, results["shift_mv"][index], linewidth=0.8, color=colours(index / (COMPARATORS - 1)))
    chosen = [results["trim_code"][k] for k in range(1, COMPARATORS + 1)]
    axes.plot(chosen, results["shift_mv"][np.arange(COMPARATORS), codes.searchsorted(chosen)], "o",
              color="tab:red", markersize=4, label="chosen codes")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(1, COMPARATORS))
    bar = fig.colorbar(scale, ax=axes, ticks=[1, 4, 8, 12, 15], pad=0.01, aspect=30)
    bar.set_label("comparator", fontsize=8)
    bar.ax.tick_params(labelsize=8)

    if "residual_mv" in results:
        residual = max(abs(value) for value in results["residual_mv"].values())
        detail = f": largest residual after trim {residual:.2f} mV"
    else:
        detail = ", no mismatch"
    axes.set_xlim(-TRIM_LARGEST - 1, TRIM_LARGEST + 1)
    axes.set_xticks(range(-30, 31, 10))
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold shift (mV)")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper left", fontsize=8)
    place = where(os.path.dirname(os.path.normpath(folder))) if model else where(folder)
    axes.set_title(f"{bench}, {place}, {netlist}{detail}", fontsize=9)
    save(fig, args.png)


if __name__ == "__main__":
    run(main, "plot_trim")
