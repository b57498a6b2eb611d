"""PD, CODE, VALID and the supply current of the wake-up bench around the power-down release."""

import argparse

import numpy as np

import adc_codes
from adc_codes import BenchDataError, column
from plot_common import figure, netlist_of, run, run_folder, save, where

BEFORE_NS = 10.0
COLUMNS = ["v(clk)", "v(vin)", "v(pd)", *adc_codes.CODE_COLUMNS, "v(valid)", "v(vdd)", "i(vdd)"]


def decoded(data):
    """CODE at every time point, each bit taken against half the supply at that point."""
    half = column(data, "v(vdd)") / 2
    code = np.zeros(len(data["time"]), dtype=int)
    for name in adc_codes.CODE_COLUMNS:
        code = 2 * code + (column(data, name) > half)
    return code


def period_mean(time, signal, period, start):
    """Mean of a signal over each whole clock period from start to the end of the record."""
    edges = np.arange(start, time[-1], period)
    means = [adc_codes.time_average(time, signal, low, high) for low, high in zip(edges[:-1], edges[1:])]
    return edges, np.array(means)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the wakeup bench's run folder, or its wakeup.dat")
    parser.add_argument("png")
    args = parser.parse_args(argv[1:])
    folder, path = run_folder(args.run, "wakeup.dat")
    netlist = netlist_of(folder)

    data = adc_codes.read_wrdata(path)
    for name in COLUMNS:
        column(data, name)
    time = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    releases = adc_codes.crossings(time, data["v(pd)"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise BenchDataError(f"{path}: {len(releases)} power-down releases, one expected")
    release = releases[0]

    rows = adc_codes.samples(data, vdd)
    period = float(np.median(np.diff(rows["taken"])))
    wakeup, wrong = adc_codes.wakeup(rows, release, time[-1], period)
    if np.isfinite(wakeup):
        outcome = f"first correct code {wakeup * 1e9:.1f} ns after the release"
    else:
        outcome = "no correct code after the release"
    if wrong:
        outcome += f", {wrong} wrong"

    shown = time >= release - BEFORE_NS * 1e-9
    after_ns = (time[shown] - release) * 1e9
    current_ma = -data["i(vdd)"] * 1e3
    edges, means = period_mean(time, current_ma, period, time[shown][0])

    fig, (logic, code, supply) = figure(3, sharex=True, height_ratios=[1, 1.3, 1.3])
    logic.plot(after_ns, data["v(pd)"][shown] / vdd, linewidth=1, label="PD")
    logic.plot(after_ns, data["v(valid)"][shown] / vdd, linewidth=1, label="VALID")
    logic.set_ylim(-0.2, 1.2)
    logic.set_yticks([0, 1])
    logic.set_ylabel("level", fontsize=8)
    logic.legend(loc="center right", fontsize=7, ncol=2)

    code.plot(after_ns, decoded(data)[shown], drawstyle="steps-post", linewidth=1, color="tab:green")
    code.set_ylim(-1, 16)
    code.set_yticks([0, 5, 10, 15])
    code.set_ylabel("CODE", fontsize=8)

    supply.plot(after_ns, current_ma[shown], linewidth=0.5, color="tab:gray", label="supply current")
    supply.plot((edges[:-1] + period / 2 - release) * 1e9, means, linewidth=1.2, color="tab:red",
                label="mean over each clock period")
    supply.set_ylabel("mA", fontsize=8)
    supply.set_xlabel("time after PD release (ns)", fontsize=8)
    supply.legend(loc="upper left", fontsize=7)

    for axes in (logic, code, supply):
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.tick_params(labelsize=8)
        if np.isfinite(wakeup):
            axes.axvline(wakeup * 1e9, color="black", linewidth=0.6, linestyle="--")
    supply.set_xlim(after_ns[0], after_ns[-1])
    logic.set_title(f"wakeup bench, {where(folder)}, {netlist}: {outcome}", fontsize=9)
    save(fig, args.png)


if __name__ == "__main__":
    run(main, "plot_wakeup")
