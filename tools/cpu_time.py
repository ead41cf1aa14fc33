#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py   CPU-minutes of a sign-off run, by bench and corner
# ----------------------------------------------------------------------------
"""Reads the folders that `signoff run` leaves (build/signoff/NAME) and prints the CPU time of
every check, with the spec check split by bench and corner and the faults by name. A command
bench (the model) counts its command, which runs its own simulations one after another.

Each simulation, post-processing step and DRC deck runs on one thread, so its CPU time is its
wall time: the modification time of TOOL.log less that of TOOL.log.cmd, which signoff writes
as the tool starts. A fault's rerun is a sign-off run of its own, read the same way. Checks
that keep no such logs in their folder (LVS, extraction) take their time from report.json. A folder, report or log that is missing or cannot be read is an error.
"""

import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path


class CostError(Exception):
    pass


def tool_seconds(folder, tool):
    """Seconds between the start and the last write of one tool's log in folder."""
    command, log = folder / f"{tool}.log.cmd", folder / f"{tool}.log"
    if not command.is_file() or not log.is_file():
        raise CostError(f"{folder}: no {tool}.log.cmd and {tool}.log pair")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise CostError(f"{folder}: {tool}.log is older than its command")
    return seconds


def split_run(name):
    """(corner, sample) of a run folder named CORNER[_PARAMETERS][_sample_N]."""
    corner = name.split("_")[0]
    return corner, "_sample_" in name


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise CostError(f"no {path}")
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        return {name: float(check["seconds"]) for name, check in checks.items()}
    except (ValueError, KeyError, TypeError) as error:
        raise CostError(f"{path}: not a sign-off report ({error})") from None


def costs(folder):
    """{(item, corner): seconds} for one sign-off folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"no folder {folder}")
    checks = read_report(folder)
    table = defaultdict(float)

    # checks that run as one tool, or as several at once (DRC's decks), each on one thread
    for name, seconds in checks.items():
        if name in ("spec", "faults") or seconds <= 0:
            continue
        tools = sorted((folder / name).glob("*.log.cmd"))
        if tools:
            seconds = sum(tool_seconds(path.parent, path.name[:-len(".log.cmd")]) for path in tools)
        table[(name, "")] += seconds

    # benches, one run a corner, load or sample
    runs = sorted({path.parent for name in ("run", "command")
                   for path in (folder / "spec").glob(f"*/*/{name}.log.cmd")})
    if checks.get("spec", 0) > 0 and not runs:
        raise CostError(f"{folder}: the spec check ran, but no run folder holds a run.log.cmd")
    for run in runs:
        bench = run.parent.name
        corner, sample = split_run(run.name)
        # a deck's run, or a command bench's whole command with its own simulations
        seconds = tool_seconds(run, "run" if (run / "run.log.cmd").is_file() else "command")
        if (run / "post.log.cmd").is_file():
            seconds += tool_seconds(run, "post")
        table[(f"{bench} mismatch" if sample else bench, corner)] += seconds

    # planted faults, each a sign-off run of its row on one thread
    faults = sorted(path for path in (folder / "faults").glob("*") if path.is_dir())
    if checks.get("faults", 0) > 0 and not faults:
        raise CostError(f"{folder}: the faults check ran, but no fault folder is there")
    for fault in faults:
        if not (fault / "run.log.cmd").is_file():
            raise CostError(f"{fault}: no run.log.cmd")
        seconds = sum(tool_seconds(fault, tool) for tool in ("patch", "build")
                      if (fault / f"{tool}.log.cmd").is_file())
        # The fault's rerun is a sign-off run of its own, on several cores, in fault/run.
        if (fault / "run" / "report.json").is_file():
            seconds += sum(costs(fault / "run").values())
        else:
            seconds += tool_seconds(fault, "run")
        table[(f"fault {fault.name}", "")] += seconds
    return dict(table)


def render(folders):
    """The table as text lines, and the total in minutes."""
    lines = [f"{'configuration':<14} {'item':<30} {'corner':<8} {'CPU-min':>8}"]
    total = 0.0
    for folder in folders:
        table = costs(folder)
        name = Path(folder).name
        for (item, corner), seconds in sorted(table.items()):
            lines.append(f"{name:<14} {item:<30} {corner:<8} {seconds / 60:8.1f}")
        subtotal = sum(table.values()) / 60
        lines.append(f"{name:<14} {'all':<30} {'':<8} {subtotal:8.1f}")
        total += subtotal
    lines.append(f"{'total':<14} {'':<30} {'':<8} {total:8.1f}")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/cinder_buck")
    args = parser.parse_args(argv)
    try:
        lines, _ = render(args.folders)
    except CostError as error:
        print(f"cpu_time.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
