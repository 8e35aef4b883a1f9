"""Worst value of every spec row from two signoff runs, the transistor biquad beside the ideal matrix.

    python benches/biquad/side_by_side.py TRANSISTOR_OUT IDEAL_OUT [--config signoff/biquad.toml] [--out table.md]
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value")


def spec_rows(config):
    """{row name: [[spec]] entry} of a configuration and every file that it includes, in their order."""
    path = Path(config)
    if not path.is_file():
        raise SystemExit(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        text = tomllib.load(handle)
    includes = text.get("include", [])
    rows = {}
    # signoff resolves an include from the project's root, which is where this runs
    for included in [includes] if isinstance(includes, str) else includes:
        rows |= spec_rows(included)
    for entry in text.get("spec", []):
        rows[entry["name"]] = entry
    return rows


def read_values(folder):
    """[(row, where, value)] of FOLDER/spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file; run signoff sim or signoff run into {folder} first")
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (table.fieldnames or [])]
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(missing)} (the header is {table.fieldnames})")
        values = []
        for line, entry in enumerate(table, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise SystemExit(f"{path}, line {line}: row {entry['row']} at {entry['where']} has the value "
                                 f"{entry['value']!r}, which is not a finite number")
            values.append((entry["row"], entry["where"], value))
    return values


def margin(entry, value):
    """How far value is inside the row's limits, negative outside, as signoff judges it."""
    bars = [(1, entry.get("min")), (-1, entry.get("max"))]
    return min([sign * (value - bar) for sign, bar in bars if bar is not None], default=0)


def worst(entry, pairs):
    """The (value, where) with the least margin; of equals, the first."""
    return min(pairs, key=lambda pair: margin(entry, pair[0]))


def limit_text(entry):
    words = [f"{word} {entry[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in entry]
    unit = f" {entry['unit']}" if entry.get("unit") and words else ""
    return (", ".join(words) or "no limit") + unit + " (stretch)" * bool(entry.get("stretch"))


def table(rows, transistor, ideal, names=("transistor", "ideal")):
    """The markdown table of every row that either run measured, in the configuration's order."""
    runs = []
    for name, values in zip(names, (transistor, ideal)):
        by_row = {}
        for row, where, value in values:
            if row not in rows:
                raise SystemExit(f"the {name} run has a row {row}, which the configuration does not have")
            by_row.setdefault(row, []).append((value, where))
        runs.append(by_row)

    lines = ["| Row | Limit | Transistor | Where | Ideal | Where |", "|---|---|---|---|---|---|"]
    for row, entry in rows.items():
        if not any(row in run for run in runs):
            continue
        cells = [row, limit_text(entry)]
        for run in runs:
            if row in run:
                value, where = worst(entry, run[row])
                cells += [f"{value:.5g}", where]
            else:
                cells += ["not measured", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("transistor", help="signoff output folder of the transistor biquad")
    parser.add_argument("ideal", help="signoff output folder of the same benches on the ideal matrix")
    parser.add_argument("--config", default="signoff/biquad.toml", help="configuration that holds the [[spec]] rows")
    parser.add_argument("--out", help="file for the table (default: standard output)")
    args = parser.parse_args(argv)

    text = table(spec_rows(args.config), read_values(args.transistor), read_values(args.ideal))
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
