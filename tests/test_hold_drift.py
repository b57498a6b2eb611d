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
GATE_DOWN = 0.15e-9
CONNECT_FALL = 0.9e-9


def record(slopes, periods=6):
    """SAMPLE high in the first half of each period; the gates are down 0.15 ns after SAMPLE falls,
    CONNECT falls 0.9 ns after it, and HOLDP ramps at slopes[n] V/s through the hold phase."""
    time = np.arange(0, periods * PERIOD, PERIOD / 400)
    tick = (time // PERIOD).astype(int)
    phase = time % PERIOD
    held = phase - PERIOD / 2
    sample = np.where(held < 0, VDD, 0.0)
    gate = np.where((held >= 0) & (held < GATE_DOWN), VDD * (1 - held / GATE_DOWN), np.where(held < 0, 1.8, 0.0))
    connect = np.where((held > 0.1e-9) & (held < CONNECT_FALL), VDD, 0.0)
    holdp = 0.8 + np.where(held >= 0, np.asarray(slopes)[tick] * held, 0.0)
    holdn = np.full(len(time), 0.7)
    return time, holdp, holdn, sample, gate, gate.copy(), connect


def window():
    return CONNECT_FALL - GATE_DOWN * (1 - hold_drift.GATE_OFF)


def test_known_drift():
    slope = 2e-3 / window()
    worst, phases = hold_drift.hold_drift(*record([slope] * 6), VDD)
    assert worst == pytest.approx(2e-3, rel=0.02)
    assert phases == 5


def test_worst_phase_in_either_order():
    small, large = 1e6, 4e6
    for slopes in ([small, large] * 3, [large, small] * 3):
        worst, _ = hold_drift.hold_drift(*record(slopes), VDD)
        assert worst == pytest.approx(large * window(), rel=0.02)


def test_sign_of_drift_does_not_hide_it():
    worst, _ = hold_drift.hold_drift(*record([-3e6] * 6), VDD)
    assert worst == pytest.approx(3e6 * window(), rel=0.02)


def test_no_hold_phase_fails():
    time = np.linspace(0, 10e-9, 500)
    ones = np.ones(500)
    with pytest.raises(adc_codes.BenchDataError):
        hold_drift.hold_drift(time, ones, ones, np.full(500, VDD), ones, ones, ones, VDD)


def test_missing_vector_fails(tmp_path):
    time, holdp, holdn, sample, gate_p, gate_n, connect = record([1e6] * 6)
    path = tmp_path / "th.dat"
    with open(path, "w") as handle:
        handle.write("time v(xadc.holdp) v(xadc.holdn) v(xadc.sample)\n")
        np.savetxt(handle, np.column_stack([time, holdp, holdn, sample]))
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "hold_drift.py")
    result = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
