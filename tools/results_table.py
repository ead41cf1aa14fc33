#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py   README results table from a sign-off run
# ----------------------------------------------------------------------------
"""Writes the README's table of results between its two marker lines, from the values.csv
that `signoff run` leaves, so that every figure in the table is one that run printed."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["typical", "slow", "fast"]


def rows_of(limits):
    return tomllib.loads(Path(limits).read_text())["spec"]


def values_of(path):
    """{row: {corner: [values]}} from signoff's values.csv."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a signoff values.csv")
        for line in reader:
            corner = line["where"].split()[0]
            found.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    return found


def worst(row, numbers):
    """The value nearest to failing, or furthest past its limit."""
    def margin(value):
        sides = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
        return min(sides) if sides else 0.0
    return min(numbers, key=margin)


def limit_text(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return (" and ".join(parts) or "printed") + f" {row.get('unit', '')}".rstrip()


def met(row, numbers):
    return all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]) for value in numbers)


def corners_of(row):
    """A row with samples is a mismatch run at the typical corner alone."""
    return row.get("corners") or (["typical"] if row.get("samples") else CORNERS)


def source_of(row, label):
    """The model bench's rows come from the model, every other row from the transistors."""
    return "model" if row["figure"].split(".")[0] == "model" else label


def table(rows, values, run, source, label="transistors"):
    lines = [f"Figures from {run}, {source}.", "",
             "| Row | Limit | Typical | Slow | Fast | Source | Met |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            numbers = measured.get(corner)
            cells.append(f"{worst(row, numbers):.4g}" if numbers else "not run" if corner not in corners_of(row) else "no figure")
        every = [value for numbers in measured.values() for value in numbers]
        built = all(measured.get(corner) for corner in corners_of(row))
        verdict = "stretch, " * bool(row.get("stretch")) + ("yes" if every and built and met(row, every) else "no")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source_of(row, label)} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--limits", default="signoff/cinder_buck.limits.toml")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--source", required=True, help="words that say which netlists made the figures")
    parser.add_argument("--label", default="transistors", help="the source column's word for a bench's figure")
    parser.add_argument("--marker", default="results", help="the table's name in its marker lines")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    begin, end = f"<!-- {args.marker}: begin -->", f"<!-- {args.marker}: end -->"
    readme = Path(args.readme)
    text = readme.read_text()
    if begin not in text or end not in text:
        print(f"results_table.py: {readme} has no {begin} ... {end} lines", file=sys.stderr)
        return 1
    try:
        body = table(rows_of(args.limits), values_of(args.values), args.run, args.source, args.label)
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(begin, 1)
    readme.write_text(f"{head}{begin}\n{body}\n{end}{rest.split(end, 1)[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
