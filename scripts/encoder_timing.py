"""Setup and hold margins at the encoder's CODE flip-flops, read from the encoder bench's wrdata file."""

import os
import re
import sys

import numpy as np

from adc_codes import BenchDataError as TimingError, column, read_wrdata

D_COLUMNS = ["v(xdut.code3_d)", "v(xdut.code2_d)", "v(xdut.code1_d)", "v(xdut.code0_d)"]
CLOCK_COLUMN = "v(capture)"
FLOP = "sg13g2_dfrbp_1"
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) where signal crosses level, interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def slew(time, signal, instant, direction, supply):
    """20 to 80 percent transition time of the edge that crosses half supply at instant."""
    low, high = 0.2 * supply, 0.8 * supply
    low_times, _ = crossings(time, signal, low)
    high_times, _ = crossings(time, signal, high)
    first, last = (low_times, high_times) if direction > 0 else (high_times, low_times)
    before = first[first <= instant]
    after = last[last >= instant]
    if not len(before) or not len(after):
        raise TimingError(f"edge at {instant:.4g} s does not swing from 20 to 80 percent")
    return after[0] - before[-1]


def constraint_tables(text, cell, kind):
    """Liberty rise and fall constraint tables of pin D of a cell, for setup_rising or hold_rising."""
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise TimingError(f"{cell} not in the Liberty file")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    pin = body.find("pin (D)")
    if pin < 0:
        raise TimingError(f"{cell} has no pin D")
    at = body.find(f"timing_type : {kind};", pin)
    if at < 0:
        raise TimingError(f"{cell} pin D has no {kind}")
    tables = {}
    for edge in ("rise", "fall"):
        found = re.search(edge + r'_constraint \(\w+\) \{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);'
                          r'\s*values \(([^;]+)\);', body[at:])
        if not found:
            raise TimingError(f"{cell} {kind} {edge}_constraint unreadable")
        rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]+)"', found.group(3))]
        tables[edge] = (np.array([float(x) for x in found.group(1).split(",")]),
                        np.array([float(x) for x in found.group(2).split(",")]),
                        np.array(rows))
    return tables


def lookup(table, data_slew_ns, clock_slew_ns):
    """Bilinear interpolation, held at the table's edges."""
    index_1, index_2, values = table
    along_clock = np.array([np.interp(clock_slew_ns, index_2, row) for row in values])
    return float(np.interp(data_slew_ns, index_1, along_clock))


def margins(data, setup_tables, hold_tables, after=0.0):
    """Smallest setup and hold slack in seconds over every CAPTURE edge after the given time."""
    time = data["time"]
    clock = column(data, CLOCK_COLUMN)
    supply = float(np.max(clock))
    if supply <= 0:
        raise TimingError("CAPTURE never rises")
    edges, directions = crossings(time, clock, supply / 2)
    edges = edges[(directions > 0) & (edges > after)]
    if len(edges) < 2:
        raise TimingError(f"{len(edges)} rising CAPTURE edges")
    setup = hold = None
    for name in D_COLUMNS:
        signal = column(data, name)
        changes, senses = crossings(time, signal, supply / 2)
        for edge, following in zip(edges[:-1], edges[1:]):
            inside = np.nonzero((changes > edge) & (changes < following))[0]
            if not len(inside):
                continue
            clock_slew = slew(time, clock, following, 1, supply) * 1e9
            last = inside[-1]
            data_slew = slew(time, signal, changes[last], senses[last], supply) * 1e9
            table = setup_tables["rise" if senses[last] > 0 else "fall"]
            slack = following - changes[last] - lookup(table, data_slew, clock_slew) * 1e-9
            setup = slack if setup is None else min(setup, slack)
            clock_slew = slew(time, clock, edge, 1, supply) * 1e9
            first = inside[0]
            data_slew = slew(time, signal, changes[first], senses[first], supply) * 1e9
            table = hold_tables["rise" if senses[first] > 0 else "fall"]
            slack = changes[first] - edge - lookup(table, data_slew, clock_slew) * 1e-9
            hold = slack if hold is None else min(hold, slack)
    if setup is None or hold is None:
        raise TimingError("no data change at any CODE flip-flop")
    return setup, hold


def liberty_path(process):
    if process not in LIBERTY:
        raise TimingError(f"no Liberty file for process {process!r}")
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", LIBERTY[process])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    process = os.environ.get("SIGNOFF_PROCESS", os.environ.get("SIGNOFF_CORNER", "tt")[:2])
    try:
        with open(liberty_path(process)) as handle:
            text = handle.read()
        data = read_wrdata(os.path.join(folder, "encoder_timing.txt"))
        setup, hold = margins(data, constraint_tables(text, FLOP, "setup_rising"),
                              constraint_tables(text, FLOP, "hold_rising"), after=4e-9)
    except (TimingError, OSError) as error:
        print(f"encoder_timing: {error}", file=sys.stderr)
        return 1
    print(f"setup_ns = {setup * 1e9:.4f}")
    print(f"hold_ps = {hold * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
