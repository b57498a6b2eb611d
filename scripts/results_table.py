"""Markdown results table, one line per row and one column per corner, from a sign-off run's values.csv."""

import csv
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


class TableError(Exception):
    pass


def limits(config_paths):
    """Bound and direction of every row, from the configurations and the files they include."""
    rows = {}
    pending = list(config_paths)
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        if "include" in config:
            pending.append(config["include"])
        for spec in config.get("spec", []):
            if "max" in spec:
                rows[spec["name"]] = ("max", spec["max"], spec.get("unit", ""))
            elif "min" in spec:
                rows[spec["name"]] = ("min", spec["min"], spec.get("unit", ""))
    return rows


def worst(values, direction):
    return max(values) if direction == "max" else min(values)


def table(values_path, config_paths):
    bounds = limits(config_paths)
    found = {}
    sources = {}
    order = []
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{values_path}: no row, where and value columns")
        for record in reader:
            name = record["row"]
            if name not in bounds:
                raise TableError(f"{values_path}: row {name} has no limit in the configurations")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{values_path}: row {name} has the value {record['value']!r}") from None
            corner = record["where"].replace(",", " ").split()[0]
            if name not in found:
                order.append(name)
                found[name] = {}
            found[name].setdefault(corner, []).append(value)
            sources.setdefault(name, set()).add(record.get("netlist", ""))
    seen = [corner for values in found.values() for corner in values]
    corners = [corner for corner in CORNERS if corner in seen]
    corners += [corner for corner in dict.fromkeys(seen) if corner not in corners]
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist |", "|---" * (len(corners) + 3) + "|"]
    for name in order:
        direction, bound, unit = bounds[name]
        cells = []
        for corner in corners:
            values = found[name].get(corner)
            cells.append(f"{worst(values, direction):.4g}" if values else "")
        limit = f"{'at most' if direction == 'max' else 'at least'} {bound:g} {unit}".strip()
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {', '.join(sorted(sources[name]))} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: results_table.py VALUES_CSV CONFIG [CONFIG ...]")
    print(table(argv[1], argv[2:]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
