import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_codes  # noqa: E402
import hold_drift  # noqa: E402

VDD = 1.2
PERIOD = 2e-9


def record(slopes, periods=6):
    """SAMPLE high in the first half of each period; HOLDP ramps at slopes[n] V/s while held."""
    time = np.arange(0, periods * PERIOD, PERIOD / 200)
    tick = (time // PERIOD).astype(int)
    phase = time % PERIOD
    sample = np.where(phase < PERIOD / 2, VDD, 0.0)
    holdp = 0.8 + np.where(phase >= PERIOD / 2, np.asarray(slopes)[tick] * (phase - PERIOD / 2), 0.0)
    holdn = np.full(len(time), 0.7)
    return time, holdp, holdn, sample


def test_known_drift():
    # 2 mV from the switch opening to the latch inputs holding
    slope = 2e-3 / (PERIOD / 2 - hold_drift.SWITCH_OPEN - hold_drift.LATCH_HOLDS)
    worst, phases = hold_drift.hold_drift(*record([slope] * 6), VDD)
    assert worst == pytest.approx(2e-3, rel=0.02)
    assert phases == 5


def test_worst_phase_in_either_order():
    small, large = 1e6, 4e6
    for slopes in ([small, large] * 3, [large, small] * 3):
        worst, _ = hold_drift.hold_drift(*record(slopes), VDD)
        assert worst == pytest.approx(large * (PERIOD / 2 - hold_drift.SWITCH_OPEN - hold_drift.LATCH_HOLDS), rel=0.02)


def test_sign_of_drift_does_not_hide_it():
    worst, _ = hold_drift.hold_drift(*record([-3e6] * 6), VDD)
    assert worst == pytest.approx(3e6 * (PERIOD / 2 - hold_drift.SWITCH_OPEN - hold_drift.LATCH_HOLDS), rel=0.02)


def test_no_hold_phase_fails():
    time = np.linspace(0, 10e-9, 500)
    with pytest.raises(adc_codes.BenchDataError):
        hold_drift.hold_drift(time, np.ones(500), np.ones(500), np.full(500, VDD), VDD)


def test_missing_vector_fails(tmp_path):
    time, holdp, holdn, sample = record([1e6] * 6)
    path = tmp_path / "th.dat"
    with open(path, "w") as handle:
        handle.write("time v(xadc.holdp) v(xadc.sample)\n")
        np.savetxt(handle, np.column_stack([time, holdp, sample]))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "hold_drift.py")
    result = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
