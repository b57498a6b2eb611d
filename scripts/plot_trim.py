"""Threshold shift of every comparator against its trim code, with the chosen codes marked."""

import argparse
import os

import matplotlib.pyplot as plt
import numpy as np

from adc_codes import BenchDataError
from model_bench import read_trim
from model_levels import COMPARATORS, TRIM_LARGEST
from plot_common import figure, netlist_of, run, run_folder, save, where

CODES = range(-TRIM_LARGEST, TRIM_LARGEST + 1)


def read_results(path):
    """Shift table, chosen code, threshold and, where the run has them, residual of every comparator."""
    residuals = {}
    thresholds, codes, shifts = read_trim(path, residuals)
    table = np.array([[shifts[comparator, code] for code in CODES] for comparator in range(1, COMPARATORS + 1)])
    results = {"shift_mv": table, "trim_code": codes, "threshold_mv": thresholds}
    # the model bench's trim run skips the residual, so its file holds none
    if residuals:
        missing = [k for k in range(1, COMPARATORS + 1) if k not in residuals]
        if missing:
            raise BenchDataError(f"{path}: residual_mv of comparator {', '.join(map(str, missing))} missing")
        results["residual_mv"] = residuals
    return results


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
