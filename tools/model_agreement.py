#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_agreement.py   model figures against the loop benches
# ----------------------------------------------------------------------------
"""Prints the model's frequency, ripple, efficiency and output level beside the reg and eff
benches' figures at the same corner and load, from one sign-off run's spec folder.

Exits 1 when a run folder, a figure or the model's record is missing or unreadable. A gap
past 20 % is marked in the table and is not an error.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
LOADS = (("reg", 0.005), ("eff", 0.03), ("reg", 0.05))
FIGURES = (("fsw_mhz", "model_fsw_{tag}_mhz", "MHz"),
           ("ripple_mv", "model_ripple_{tag}_mv", "mV"),
           ("efficiency_pct", "model_efficiency_{tag}_pct", "%"),
           ("vout_mean_v", "model_vout_mean_{tag}_v", "V"))
GAP_NOTED = 20.0
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class AgreementError(Exception):
    pass


def read_post_log(path):
    """Figures of a loop run's post.log, every line a "name = number"."""
    if not path.is_file():
        raise AgreementError(f"no file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise AgreementError(f"{path}, line {number}: not a figure: {line.strip()[:60]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise AgreementError(f"{path}, line {number}: not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise AgreementError(f"{path}, line {number}: not finite")
        figures[match.group(1)] = value
    return figures


def read_model(path):
    if not path.is_file():
        raise AgreementError(f"no file {path}")
    try:
        record = json.loads(path.read_text())
        figures = record["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AgreementError(f"{path}: unreadable model record ({error})") from None
    return figures


def gap_pct(model, transistors):
    if transistors == 0:
        raise AgreementError("a transistor figure of zero has no relative gap")
    return 100 * (model - transistors) / transistors


def compare(spec):
    """One row a corner, load and figure: (corner, load, name, unit, model, transistors, gap)."""
    rows = []
    for corner in CORNERS:
        model = read_model(spec / "model" / corner / "model.json")
        for bench, load in LOADS:
            transistors = read_post_log(spec / bench / f"{corner}_iload_{load:g}" / "post.log")
            tag = f"{1e3 * load:g}ma"
            for name, model_name, unit in FIGURES:
                key = model_name.format(tag=tag)
                if name not in transistors:
                    raise AgreementError(f"{bench} at {corner}, {load:g} A: no figure {name}")
                if key not in model:
                    raise AgreementError(f"model at {corner}: no figure {key}")
                value = float(model[key])
                if not math.isfinite(value):
                    raise AgreementError(f"model at {corner}: {key} is not finite")
                rows.append((corner, load, name, unit, value, transistors[name],
                             gap_pct(value, transistors[name])))
    return rows


def table(rows):
    lines = ["| Corner | Load | Figure | Model | Transistors | Gap | Note |",
             "|---|---|---|---|---|---|---|"]
    for corner, load, name, unit, model, transistors, gap in rows:
        note = f"past {GAP_NOTED:g} %" if abs(gap) > GAP_NOTED else ""
        lines.append(f"| {corner} | {1e3 * load:g} mA | {name} | {model:.4g} {unit} | "
                     f"{transistors:.4g} {unit} | {gap:+.2f} % | {note} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", type=Path, help="a sign-off run's spec folder")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.spec)
    except AgreementError as error:
        print(f"model_agreement.py: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
