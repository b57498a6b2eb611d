import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from flow_report import (FlowReportError, antenna_violations, drc_violations, main,  # noqa: E402
                         slack, violations)

# the DRC case is the routed sampler stopped after the router's first pass; the antenna cases are
# the finished sampler checked against ratios cut from 200 to 25 (four nets) and to 2 (one net of it)
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def route_log(drc, nets, pins, earlier=(9, 3, 4)):
    # the router and the antenna checker print counts more than once, and the last ones stand
    return "\n".join([
        f"[INFO DRT-0199]   Number of violations = {earlier[0]}.",
        f"[INFO ANT-0002] Found {earlier[1]} net violations.",
        f"[INFO ANT-0001] Found {earlier[2]} pin violations.",
        f"[INFO DRT-0199]   Number of violations = {drc}.",
        "[INFO DRT-0198] Complete detail routing.",
        f"[INFO ANT-0002] Found {nets} net violations.",
        f"[INFO ANT-0001] Found {pins} pin violations.",
    ])


def test_drc_report_known_count():
    assert drc_violations(case("route_drc.rpt")) == 5


def test_antenna_nets_and_pins():
    assert antenna_violations(case("antenna_four_nets.rpt")) == (4, 4)


def test_antenna_pins_on_one_net():
    # two of the four listed pins break a ratio
    assert antenna_violations(case("antenna_shared_net.rpt")) == (1, 2)


def test_violations_add_drc_and_antenna_nets():
    total = violations(case("route_drc.rpt"), case("antenna_four_nets.rpt"), route_log(5, 4, 4))
    assert total == 9


def test_empty_reports_with_a_clean_log():
    assert violations("", "", route_log(0, 0, 0)) == 0


def test_empty_report_against_a_log_with_violations_fails():
    with pytest.raises(FlowReportError):
        violations("", "", route_log(2, 0, 0))
    with pytest.raises(FlowReportError):
        violations("", case("antenna_shared_net.rpt"), route_log(0, 1, 1))


def test_log_without_counts_fails():
    with pytest.raises(FlowReportError):
        violations("", "", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.")
    with pytest.raises(FlowReportError):
        violations("", "", "[INFO DRT-0199]   Number of violations = 0.")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowReportError):
        drc_violations("violation type: Short\n\tsrcs: net:a net:b\nsomething else\n")
    with pytest.raises(FlowReportError):
        drc_violations("violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(FlowReportError):
        drc_violations("\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer Metal2\n")


def test_garbled_antenna_report_fails():
    with pytest.raises(FlowReportError):
        antenna_violations("    Layer: Metal2\n      Required ratio: 2.00 (Cumulative area) (VIOLATED)\n")
    with pytest.raises(FlowReportError):
        antenna_violations("Net: a\n    Layer: Metal2\n      Required ratio: 2.00 (Gate area) (VIOLATED)\n")
    with pytest.raises(FlowReportError):
        antenna_violations(case("antenna_four_nets.rpt") + "Total: 4\n")


def test_slack_known_values():
    assert slack("setup_slack_ns = 0.1084\n", "setup_slack_ns") == pytest.approx(0.1084)
    assert slack("noise\nhold_slack_ns = -0.0213\n", "hold_slack_ns") == pytest.approx(-0.0213)


def test_slack_of_the_other_corner_fails():
    with pytest.raises(FlowReportError):
        slack("hold_slack_ns = 0.1177\n", "setup_slack_ns")


def test_missing_repeated_or_garbled_slack_fails():
    with pytest.raises(FlowReportError):
        slack("", "setup_slack_ns")
    with pytest.raises(FlowReportError):
        slack("setup_slack_ns = 0.1\nsetup_slack_ns = 0.2\n", "setup_slack_ns")
    with pytest.raises(FlowReportError):
        slack("setup_slack_ns = abc\n", "setup_slack_ns")
    with pytest.raises(FlowReportError):
        slack("setup_slack_ns = inf\n", "setup_slack_ns")


def test_main_prints_the_three_figures(tmp_path, capsys):
    files = {
        "drc.rpt": case("route_drc.rpt"),
        "antenna.log": case("antenna_shared_net.rpt"),
        "route.log": route_log(5, 1, 2),
        "slow.log": "setup_slack_ns = 0.1084\n",
        "fast.log": "hold_slack_ns = 0.1177\n",
    }
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    main(["flow_report.py"] + [str(tmp_path / name) for name in files])
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "setup_slack_ns = 0.1084", "hold_slack_ns = 0.1177"]


def test_missing_report_fails(tmp_path):
    (tmp_path / "route.log").write_text(route_log(0, 0, 0))
    (tmp_path / "antenna.log").write_text("")
    (tmp_path / "slow.log").write_text("setup_slack_ns = 0.1\n")
    (tmp_path / "fast.log").write_text("hold_slack_ns = 0.1\n")
    names = ["drc.rpt", "antenna.log", "route.log", "slow.log", "fast.log"]
    with pytest.raises(FlowReportError):
        main(["flow_report.py"] + [str(tmp_path / name) for name in names])
