"""Figure size, run-folder names and netlist labels shared by the datasheet plots."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from adc_codes import BenchDataError  # noqa: E402

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
DPI = 100
LARGEST_BYTES = 100_000

SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+?)_sample_(?P<sample>\d+)$")
EXTRACTED = re.compile(r"^\*\s*slice_comparator, extracted\b")
SLICE_SUBCIRCUIT = re.compile(r"^\.subckt\s+slice_comparator\s", re.IGNORECASE)


def run_folder(path, data_name):
    """The run folder and data file for a path naming either of them."""
    if os.path.isdir(path):
        folder, data = path, os.path.join(path, data_name)
    else:
        folder, data = os.path.dirname(path) or ".", path
    if not os.path.isfile(data):
        raise BenchDataError(f"{data}: no such file")
    return folder, data


def corner_of(folder):
    """Corner and sample number from a run folder named CORNER or CORNER_sample_N."""
    name = os.path.basename(os.path.normpath(os.path.abspath(folder)))
    match = SAMPLE_FOLDER.match(name)
    if match:
        return match.group("corner"), int(match.group("sample"))
    return name, None


def where(folder):
    corner, sample = corner_of(folder)
    return corner if sample is None else f"{corner} sample {sample}"


def netlist_of(folder):
    """'extracted slice' or 'schematic', from the cells that signoff wrote into the run folder."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot tell the netlist of the run: {error}") from None
    if any(EXTRACTED.match(line) for line in lines):
        return "extracted slice"
    if any(SLICE_SUBCIRCUIT.match(line) for line in lines):
        return "schematic"
    raise BenchDataError(f"{path}: no slice_comparator in the run's cells")


def figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, layout="constrained", **options)


def save(fig, path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size >= LARGEST_BYTES:
        os.remove(path)
        raise BenchDataError(f"{path}: {size} bytes, the plots must stay under {LARGEST_BYTES}")


def run(main, name):
    try:
        main(sys.argv)
    except BenchDataError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
