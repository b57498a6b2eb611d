"""Comparator offset by device group, from netlist copies with mismatch on one group only."""

import csv
import os
import re
import sys

USAGE = """usage: offset_breakdown.py netlists OUT   configurations OUT/GROUP.toml on copies in OUT/GROUP
       offset_breakdown.py table RUNS      table of RUNS/GROUP, the signoff sim folders"""

CONFIG = "signoff/adc.toml"
SCHEMATICS = "build/xschem"
SCHEMATIC_KEY = 'schematic = "build/xschem/{cell}.spice"'
MISMATCH_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}

# sigma in mV from the plan's offset budget, None where it allots none
GROUPS = {
    "pairs": ("preamp input pairs and neutralizing dummies", 3.5),
    "tails": ("preamp tails", None),
    "loads": ("loads, trim branches, trim switches and decode", 1.2),
    "latch": ("latch and SR latch", 2.0),
    "all": ("all four groups", 4.2),
}


def group_of(cell, instance):
    name = instance.upper()
    if cell == "slice_preamp":
        if re.fullmatch(r"XM[AB][12]|XMN[AB]", name):
            return "pairs"
        if re.fullmatch(r"XMT[AB][12]", name):
            return "tails"
        return "loads"
    if cell in ("slice_latch", "slice_sr_latch"):
        return "latch"
    return "bias"


def varies(cell, instance, group):
    own = group_of(cell, instance)
    return own == group or (group == "all" and own != "bias")


def switch_off(line):
    # the kit draws no number for an instance with mm_ok=0, which would shift every later
    # device onto other draws; a twin on ground takes them, so each group keeps its own
    tokens = line.split()
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if tokens[first_param - 1] not in MISMATCH_MODELS:
        return [line]
    twin = [tokens[0] + "_draw"] + ["0"] * (first_param - 2) + tokens[first_param - 1:]
    return [line + " mm_ok=0", " ".join(twin)]


def filter_netlist(text, group):
    lines = []
    cell = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        if cell and words and words[0][0] in "xX" and not varies(cell, words[0], group):
            lines.extend(switch_off(line))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlists(out):
    with open(CONFIG) as handle:
        config = handle.read()
    if SCHEMATIC_KEY not in config:
        sys.exit(f"{CONFIG} no longer reads {SCHEMATIC_KEY}")
    for group in GROUPS:
        folder = os.path.join(out, group)
        os.makedirs(folder, exist_ok=True)
        for name in sorted(os.listdir(SCHEMATICS)):
            if name.endswith(".spice"):
                with open(os.path.join(SCHEMATICS, name)) as handle:
                    text = handle.read()
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write(filter_netlist(text, group))
        with open(os.path.join(out, group + ".toml"), "w") as handle:
            handle.write(config.replace(SCHEMATIC_KEY, f'schematic = "{folder}/{{cell}}.spice"'))


def sigma_of(run):
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "offset_sigma":
                return float(row["value"])
    return None


def offsets_of(run):
    offsets = {}
    folder = os.path.join(run, "spec", "offset")
    for sample in os.listdir(folder):
        with open(os.path.join(folder, sample, "run.log")) as handle:
            found = re.search(r"^offset_mv\s*=\s*(\S+)", handle.read(), re.MULTILINE)
        if not found:
            raise ValueError(f"{folder}/{sample}/run.log: no offset_mv line")
        offsets[sample] = float(found.group(1))
    return offsets


def print_table(runs):
    print("| Group | Sigma, 20 samples at tt (mV) | Samples (mV) | Budget (mV) |")
    print("|---|---|---|---|")
    rows = dict(GROUPS, every=("every device, bias cell included", None))
    offsets = {}
    for group, (label, budget) in rows.items():
        if not os.path.isdir(os.path.join(runs, group)):
            raise FileNotFoundError(f"{runs}/{group}: no run")
        sigma = sigma_of(os.path.join(runs, group))
        offsets[group] = offsets_of(os.path.join(runs, group))
        spread = f"{min(offsets[group].values()):.2f} to {max(offsets[group].values()):.2f}"
        shown = "not given, every sample alike" if sigma is None else f"{sigma:.2f}"
        print(f"| {label} | {shown} | {spread} | {'' if budget is None else budget} |")

    # every run carries the nominal offset, and the tails' run holds it in each sample
    parts = ("pairs", "loads", "latch")
    if all(group in offsets for group in parts + ("tails", "all")):
        worst = max(abs(sum(offsets[group][sample] - offsets["tails"][sample] for group in parts)
                        + offsets["tails"][sample] - offsets["all"][sample]) for sample in offsets["all"])
        print(f"\nsum of the groups against all four groups, largest difference: {worst:.2f} mV")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("netlists", "table"):
        sys.exit(USAGE)
    if sys.argv[1] == "netlists":
        write_netlists(sys.argv[2])
    else:
        print_table(sys.argv[2])
