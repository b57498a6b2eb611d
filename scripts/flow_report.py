"""Routing and antenna violations and slack of the sampler's run through the stock flow."""

import math
import re
import sys


class FlowReportError(Exception):
    pass


DRC_START = "violation type:"
DRC_BBOX = re.compile(r"^\s+bbox = .* on Layer \S+\s*$")
ANTENNA_NET = re.compile(r"^Net: \S+\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def drc_violations(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    has_bbox = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(DRC_START):
            if not has_bbox:
                raise FlowReportError("DRC violation without a bbox")
            count += 1
            has_bbox = False
        elif count and line[0].isspace():
            has_bbox = has_bbox or bool(DRC_BBOX.match(line))
        else:
            raise FlowReportError(f"unreadable DRC report line {line.strip()!r}")
    if not has_bbox:
        raise FlowReportError("DRC violation without a bbox")
    return count


def antenna_violations(text):
    """Nets and pins with at least one violated ratio in the antenna checker's report."""
    nets = set()
    pins = set()
    net = pin = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            net = line.split()[1]
            pin = None
        elif net is None or not line[0].isspace():
            raise FlowReportError(f"unreadable antenna report line {line.strip()!r}")
        elif line.strip().startswith("Pin:"):
            pin = (net, line.split()[1])
        elif "(VIOLATED)" in line:
            if pin is None:
                raise FlowReportError(f"antenna violation outside a pin on net {net}")
            nets.add(net)
            pins.add(pin)
    return len(nets), len(pins)


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowReportError(f"the route log has no {what}")
    return int(found[-1])


def route_log_counts(text):
    """Final DRC count and antenna nets and pins, as the route log states them."""
    return (last_count(ROUTE_COUNT, text, "DRC count"),
            last_count(ANTENNA_NETS, text, "antenna net count"),
            last_count(ANTENNA_PINS, text, "antenna pin count"))


def violations(drc_text, antenna_text, log_text):
    """DRC violations and antenna nets, checked against the route log."""
    # both reports are empty when clean, so their counts must match the ones the route log prints
    drc = drc_violations(drc_text)
    nets, pins = antenna_violations(antenna_text)
    logged = route_log_counts(log_text)
    if (drc, nets, pins) != logged:
        raise FlowReportError(f"reports give {drc} DRC, {nets} antenna nets and {pins} pins, "
                              f"the route log {logged[0]}, {logged[1]} and {logged[2]}")
    return drc + nets


def slack(text, figure):
    """The one slack that the timing script printed under its figure name, in ns."""
    found = re.findall(rf"^{figure} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowReportError(f"expected one {figure} line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowReportError(f"unreadable {figure} {found[0]!r}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{figure} is {found[0]}")
    return value


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(str(error)) from None


def main(argv):
    if len(argv) != 6:
        raise FlowReportError("usage: flow_report.py DRC_REPORT ANTENNA_REPORT ROUTE_LOG SLOW_STA_LOG FAST_STA_LOG")
    drc, antenna, route_log, slow, fast = (read(path) for path in argv[1:])
    lines = [f"violations = {violations(drc, antenna, route_log)}",
             f"setup_slack_ns = {slack(slow, 'setup_slack_ns'):.4f}",
             f"hold_slack_ns = {slack(fast, 'hold_slack_ns'):.4f}"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)
