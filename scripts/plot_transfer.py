"""Transfer curve of the real-number model, with the transistors' transition levels marked."""

import argparse
import os

import numpy as np

import model_levels
from adc_codes import BenchDataError
from plot_common import corner_of, figure, run, save

COMPARATORS = model_levels.COMPARATORS
SPAN_MV = 200.0
STEP_MV = 0.05


def encode(decisions):
    """Codes of the model's bubble-correcting encoder, one row of fifteen decisions per input."""
    rows = len(decisions)
    extended = np.hstack([np.ones((rows, 1), bool), decisions, np.zeros((rows, 1), bool)])
    code = np.zeros(rows, dtype=int)
    for k in range(1, COMPARATORS + 1):
        hit = extended[:, k] & extended[:, k - 1] & ~extended[:, k + 1]
        code |= np.where(hit, k, 0)
    return code


def staircase(levels, inputs_mv):
    thresholds = np.array([levels[k] for k in range(1, COMPARATORS + 1)])
    return encode(np.asarray(inputs_mv)[:, None] > thresholds[None, :])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the model bench's run folder, holding model.params and transistor_levels.txt")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    if not os.path.isdir(args.run):
        raise BenchDataError(f"{args.run}: not a run folder")

    model = model_levels.model_levels(model_levels.read_params(os.path.join(args.run, "model.params")))
    transistors = model_levels.read_levels(os.path.join(args.run, "transistor_levels.txt"))
    difference, worst = model_levels.transition_error(model, transistors)
    corner, _ = corner_of(args.run)

    inputs = np.arange(-SPAN_MV, SPAN_MV + STEP_MV / 2, STEP_MV)
    codes = staircase(model, inputs)
    comparators = np.arange(1, COMPARATORS + 1)
    fig, axes = figure()
    axes.plot(inputs, codes, drawstyle="steps-post", linewidth=1.2, label="model, noise off")
    axes.plot([transistors[k] for k in comparators], comparators - 0.5, "x", color="tab:red", markersize=5,
              label=f"transistors, largest difference {difference:.2f} mV (comparator {worst})")
    axes.set_xlim(-SPAN_MV, SPAN_MV)
    axes.set_ylim(-0.5, 15.5)
    axes.set_yticks(range(0, 16, 3))
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("CODE")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(f"model bench, {corner}, real-number model: transfer and transition levels", fontsize=10)
    save(fig, args.png)


if __name__ == "__main__":
    run(main, "plot_transfer")
