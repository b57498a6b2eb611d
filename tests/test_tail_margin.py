import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from adc_codes import BenchDataError  # noqa: E402
from tail_margin import read_values, tail_margin  # noqa: E402


def listing(sa, sb, flat=True, replica=0.13):
    joiner = "_" if flat else "."
    lines = [f"xdut.x1{joiner}sa = {sa}", f"xdut.x1{joiner}sb = {sb}", "vdd = 1.08"]
    if replica is not None:
        lines.append(f"replica_vdss = {replica}")
    return lines


def test_known_margin_extracted_names():
    values = read_values(listing(0.35, 0.2033))
    assert tail_margin(values) == pytest.approx(0.0733)


def test_schematic_names():
    values = read_values(listing(0.35, 0.2033, flat=False))
    assert tail_margin(values) == pytest.approx(0.0733)


def test_lower_tail_in_either_order():
    assert tail_margin(read_values(listing(0.2, 0.4))) == pytest.approx(0.07)
    assert tail_margin(read_values(listing(0.4, 0.2))) == pytest.approx(0.07)


def test_margin_is_drain_minus_saturation():
    assert tail_margin(read_values(listing(0.3, 0.3, replica=0.1))) == pytest.approx(0.2)


def test_missing_tail_fails():
    with pytest.raises(BenchDataError):
        tail_margin(read_values(["xdut.x1_sa = 0.3", "replica_vdss = 0.1"]))


def test_missing_replica_fails():
    with pytest.raises(BenchDataError):
        tail_margin(read_values(listing(0.3, 0.3, replica=None)))


def test_garbled_line_fails():
    with pytest.raises(BenchDataError):
        read_values(["xdut.x1_sa = 0.3", "garbage here"])
    with pytest.raises(BenchDataError):
        read_values(["xdut.x1_sa = abc"])
