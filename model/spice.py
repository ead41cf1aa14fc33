# ----------------------------------------------------------------------------
# spice.py   ngspice runs for the model's characterisation
# ----------------------------------------------------------------------------
"""One ngspice run a deck, one thread, in its own folder under the bench's folder.

A deck is a plain ngspice file in model/decks/. It includes header.spice (models, corner,
options), cells.spice (the cells as signoff gives them) and params.inc (this run's .param
lines), all three written into its folder, and prints its figures as "name = number".
"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "simulation(s) aborted", "no such vector", "error:",
            "fatal error", "could not find", "unknown subckt", "cannot open")


class SimulationError(Exception):
    pass


def within(name, value, limits):
    """The value, or ValueError where it lies outside the physical range given."""
    low, high = limits
    if not low <= value <= high:
        raise ValueError(f"{name} = {value:.4g} lies outside {low:g} to {high:g}")
    return value


def load_measure():
    """The loop benches' measurement script, benches/measure.py, loaded by path."""
    path = ROOT / "benches" / "measure.py"
    specification = importlib.util.spec_from_file_location("measure", path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def spiceinit(pdk_root):
    """Start-up file of every run: one thread, the kit's compiled models, the project on the path."""
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = osdi / model
        if not path.is_file():
            raise SimulationError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Every "name = number" line of a log, the last one under each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def check_log(name, text, returncode):
    lowered = text.lower()
    for failure in FAILURES:
        if failure in lowered:
            line = next(line for line in text.splitlines() if failure in line.lower())
            raise SimulationError(f"{name}: ngspice reported '{line.strip()[:120]}'")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")


def run(name, work, header, netlist, params=None, wanted=(), deck=None):
    """Runs model/decks/NAME.sp (or the text in deck) and returns its figures.

    Every name in wanted must be printed, or the run fails.
    """
    folder = Path(work) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source, target in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise SimulationError(f"{name}: no file {source}")
        shutil.copyfile(source, folder / target)
    lines = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    (folder / "params.inc").write_text("\n".join(lines) + "\n")
    if deck is None:
        template = DECKS / f"{name}.sp"
        if not template.is_file():
            raise SimulationError(f"{name}: no deck {template}")
        deck = template.read_text()
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk")))

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    check_log(name, log, result.returncode)
    figures = parse_figures(log)
    if missing := [key for key in wanted if key not in figures]:
        raise SimulationError(f"{name}: no figure {', '.join(missing)} in {folder / 'run.log'}")
    return figures
