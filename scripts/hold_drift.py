"""Drift of the held differential input through each hold phase of a converter run."""

import os
import sys

import numpy as np

from adc_codes import BenchDataError, column, crossings, read_wrdata

# the switch has opened this long after SAMPLE falls, and CONNECT falls this long before SAMPLE rises
SWITCH_OPEN = 100e-12
LATCH_HOLDS = 50e-12


def hold_drift(time, holdp, holdn, sample, vdd):
    """Largest change of HOLDP - HOLDN from the switch opening to the latch inputs holding.

    Only hold phases shorter than the median spacing of SAMPLE falls count, so the long hold of
    power-down and the wait after it stay out.
    """
    falls = crossings(time, sample, vdd / 2, rising=False)
    rises = crossings(time, sample, vdd / 2, rising=True)
    if len(falls) < 3:
        raise BenchDataError("fewer than three hold phases")
    spacing = np.median(np.diff(falls))
    differential = holdp - holdn
    worst = 0.0
    phases = 0
    for start in falls:
        later = rises[rises > start]
        if not len(later) or later[0] - start > spacing or later[0] - start <= SWITCH_OPEN + LATCH_HOLDS:
            continue
        before, after = np.interp([start + SWITCH_OPEN, later[0] - LATCH_HOLDS], time, differential)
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
    drift, phases = hold_drift(data["time"], column(data, "v(xadc.holdp)"), column(data, "v(xadc.holdn)"),
                               column(data, "v(xadc.sample)"), vdd)
    print(f"drift_mv = {drift * 1e3:.4f}")
    print(f"hold_phases = {phases}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"hold_drift: {error}", file=sys.stderr)
        sys.exit(1)
