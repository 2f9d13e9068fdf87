"""Markdown table of a signoff run's rows, one column per corner, for the README.

Each row's values come from the run's spec/values.csv, its limit from the configuration and the
files it includes, and its status from that and signoff/pending. A corner with several conditions
shows the worst of them. A row with no value is listed only
where signoff/pending holds it, and a row that has values at some of its corners but not at others
misses at those others.
"""

import csv
import math
import pathlib
import sys
import tomllib

LOCKED_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def read_entries(path, key, root="."):
    """The entries of one array of tables, such as [[spec]], in a configuration and every file it
    includes, the included ones first. As in signoff, an include's path is taken from the project's
    root."""
    config = tomllib.loads(pathlib.Path(root, path).read_text())
    entries = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        entries += read_entries(include, key, root)
    return entries + config.get(key, [])


def read_config(path, root="."):
    return read_entries(path, "spec", root)


def read_corners(path, root="."):
    return [corner["name"] for corner in read_entries(path, "corner", root)]


def read_values(path):
    """{row: {corner: [values]}} from a values.csv. A value that is not a finite number fails.

    A row with conditions at each corner, such as "tt temp=27", has one value for each condition.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not finite")
            # a statistic over samples is written as "tt, sigma/mean of 30 samples"
            where = line["where"].split(",")[0].split()
            if not where:
                raise ValueError(f"{path}: {line['row']} has no corner")
            values.setdefault(line["row"], {}).setdefault(where[0], []).append(value)
    return values


def read_pending(path, name):
    """The rows of one configuration that signoff/pending holds as NAME:spec:ROW."""
    held = set()
    for line in pathlib.Path(path).read_text().splitlines():
        key = line.split(" ", 1)[0]
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            held.add(parts[2])
    return held


def misses(spec, value):
    if "max" in spec and value > spec["max"]:
        return True
    return "min" in spec and value < spec["min"]


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if spec.get("statistic"):
        unit += f", {spec['statistic']}"
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def worst(spec, values):
    """The value furthest on the failing side of the limit."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda v: abs(v - middle))


def cell(spec, value):
    text = f"{value:.4g}"
    return f"{text} *" if misses(spec, value) else text


def row_label(spec, label, labels):
    """The netlist column: the label of the row's bench where one is given, else the run's."""
    return labels.get(spec["figure"].split(".")[0], label)


def table(config, values, pending, label, corners=LOCKED_CORNERS, labels=None):
    lines = ["| row | limit | " + " | ".join(LOCKED_CORNERS) + " | other corners | netlist | status |",
             "|---" * (len(LOCKED_CORNERS) + 5) + "|"]
    blank = " | ".join("" for _ in LOCKED_CORNERS)
    labels = labels or {}
    for spec in config:
        name = spec["name"]
        found = {c: worst(spec, vs) for c, vs in values.get(name, {}).items()}
        if not found:
            if spec.get("stretch"):
                status = "stretch, no value"
            elif name in pending:
                status = "pending, not built"
            else:
                raise ValueError(f"row {name} has no value and is not pending")
            lines.append(f"| {name} | {limit_text(spec)} | {blank} | | | {status} |")
            continue
        # a corner that the row runs at but that left no finite figure, such as an unbounded tail
        expected = spec.get("corners", corners)
        absent = [c for c in expected if c not in found]
        columns = [cell(spec, found[c]) if c in found else "no value *" if c in absent else ""
                   for c in LOCKED_CORNERS]
        others = {c: v for c, v in found.items() if c not in LOCKED_CORNERS}
        absent_others = [c for c in absent if c not in LOCKED_CORNERS]
        other = ""
        if absent_others:
            other = f"no value * ({', '.join(absent_others)})"
        elif others:
            corner = next(c for c, v in others.items() if v == worst(spec, others.values()))
            other = f"{cell(spec, others[corner])} ({corner})"
        missed = bool(absent) or any(misses(spec, v) for v in found.values())
        if not missed:
            status = "met"
        elif spec.get("stretch"):
            status = "stretch missed"
        elif name in pending:
            status = "missed, pending"
        else:
            status = "missed"
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(columns)
                     + f" | {other} | {row_label(spec, label, labels)} | {status} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 5 or not all("=" in extra for extra in argv[5:]):
        raise SystemExit("usage: results_table.py CONFIG.toml RUN_FOLDER PENDING LABEL [BENCH=LABEL ...]")
    config_path, folder, pending_path, label = argv[1:5]
    labels = dict(extra.split("=", 1) for extra in argv[5:])
    name = pathlib.Path(config_path).stem
    config = read_config(config_path)
    values = read_values(pathlib.Path(folder) / "spec" / "values.csv")
    print(table(config, values, read_pending(pending_path, name), label,
                read_corners(config_path) or LOCKED_CORNERS, labels))


if __name__ == "__main__":
    main(sys.argv)
