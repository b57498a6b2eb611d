"""Saturation margin of the lower preamp tail, from the offset bench's operating point."""

import os
import re
import sys

from adc_codes import BenchDataError

# tail nodes of pair a and pair b, as the schematic and the flat extraction name them
TAILS = (("xdut.x1.sa", "xdut.x1_sa"), ("xdut.x1.sb", "xdut.x1_sb"))
REPLICA = "replica_vdss"

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(lines):
    """Vector names and values of an ngspice 'print all' listing."""
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BenchDataError(f"unreadable line {line.strip()!r}")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise BenchDataError(f"unreadable value in {line.strip()!r}") from None
    return values


def tail_margin(values):
    """Least drain voltage of the two tails above the replica's saturation voltage, in volts."""
    if REPLICA not in values:
        raise BenchDataError(f"{REPLICA} missing")
    drains = []
    for names in TAILS:
        found = [values[name] for name in names if name in values]
        if len(found) != 1:
            raise BenchDataError(f"expected one of {', '.join(names)}, found {len(found)}")
        drains.append(found[0])
    return min(drains) - values[REPLICA]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "tail_op.txt")
    try:
        with open(path) as listing:
            values = read_values(listing)
    except OSError as error:
        raise BenchDataError(str(error)) from None
    print(f"tail_margin_mv = {tail_margin(values) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"tail_margin: {error}", file=sys.stderr)
        sys.exit(1)
