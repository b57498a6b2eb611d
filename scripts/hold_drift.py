"""Drift of the held differential input through each hold phase of a converter run."""

import os
import sys

import numpy as np

from adc_codes import BenchDataError, column, crossings, read_wrdata

# the switches count as open once both gates are below this share of VDD
GATE_OFF = 0.1


def hold_drift(time, holdp, holdn, sample, gate_p, gate_n, connect, vdd):
    """Largest change of HOLDP - HOLDN from both switches off to CONNECT falling.

    The charge of the gate edge is deposited by the time both gates are down, and counts as gain
    error; after that only the preamps and leakage move the held nodes. CONNECT falling is where the
    latch inputs hold. Hold phases longer than the median spacing of SAMPLE falls (power-down, the
    wait after it) stay out.
    """
    falls = crossings(time, sample, vdd / 2, rising=False)
    if len(falls) < 3:
        raise BenchDataError("fewer than three hold phases")
    rises = crossings(time, sample, vdd / 2, rising=True)
    connect_falls = crossings(time, connect, vdd / 2, rising=False)
    gates_off = np.maximum(gate_p, gate_n) < GATE_OFF * vdd
    spacing = np.median(np.diff(falls))
    differential = holdp - holdn
    worst = 0.0
    phases = 0
    for start in falls:
        later = rises[rises > start]
        if not len(later) or later[0] - start > spacing:
            continue
        off = np.nonzero(gates_off & (time > start) & (time < later[0]))[0]
        held = connect_falls[(connect_falls > start) & (connect_falls < later[0])]
        if not len(off) or not len(held) or time[off[0]] >= held[-1]:
            continue
        before, after = np.interp([time[off[0]], held[-1]], time, differential)
        worst = max(worst, abs(after - before))
        phases += 1
    if phases == 0:
        raise BenchDataError("no complete hold phase")
    return worst, phases


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "th.dat")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    data = read_wrdata(path)
    names = ["v(xadc.holdp)", "v(xadc.holdn)", "v(xadc.sample)", "v(xadc.xth.gate_p)", "v(xadc.xth.gate_n)",
             "v(xadc.connect)"]
    drift, phases = hold_drift(data["time"], *(column(data, name) for name in names), vdd)
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"hold_phases = {phases}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"hold_drift: {error}", file=sys.stderr)
        sys.exit(1)
