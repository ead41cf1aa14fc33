#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py   datasheet curves and their figures from named runs
# ----------------------------------------------------------------------------
"""Figures of the curve benches, and the datasheet's PNG plots from their runs and the model's."""

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, average, crossings, read_waves  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
LOSSES = ["inductor_dcr", "inductor_ac", "conduction", "switch_node", "dead_time", "gate_drive", "controller"]
LOSS_LABELS = {
    "inductor_dcr": "Inductor DCR",
    "inductor_ac":  "Inductor AC loss",
    "conduction":   "Switch conduction",
    "switch_node":  "Switch node charge",
    "dead_time":    "Dead-time conduction",
    "gate_drive":   "Gate drive",
    "controller":   "Controller",
}
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}

CURVE_CONFIG = "curves/curves.toml"
SIGNOFF_CONFIG = "signoff/cinder_buck.toml"
COMMIT = re.compile(r"[0-9a-f]{7,40}")

SETTLE_SHARE = 0.02      # start-up band, share of the final VOUT
FINAL_SPAN = 10e-6       # VOUT's final value is its mean over this last span, s
FINAL_DRIFT = 0.25       # largest change of that mean from the span before, share of the band
LEVEL_SPAN = 5e-6        # a load step's pre-step level is VOUT's mean over this span before it, s
RECOVERY_BAND = 10e-3    # a load step has recovered once VOUT stays this close to its pre-step level, V
LEAST_PERIODS = 3

FIGURE_SIZE = (6.0, 3.5)
DPI = 100

STEADY = ["vout", "sw", "il", "fb", "vddp"]
STARTUP = ["vout", "il", "ss", "en"]
LOAD_STEP = ["vout", "iout"]


class CurveError(MeasureError):
    pass


# ---------------------------------------------------------------- measurements

def last_entry(time, signal, level, band, start, stop):
    """Time at which signal last comes inside level +- band in [start, stop], or start if it never
    leaves. It must be inside at stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"no samples between {start:g} and {stop:g} s")
    times, values = time[inside], signal[inside]
    outside = np.abs(values - level) > band
    if outside[-1]:
        raise CurveError(f"still {abs(values[-1] - level) * 1e3:.3g} mV from {level:.4g} V at {stop:g} s, "
                         f"outside the {band * 1e3:.3g} mV band")
    if not outside.any():
        return start
    last = np.nonzero(outside)[0][-1]
    edge = level + band if values[last] > level else level - band
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def release_time(waves):
    """EN rising through half its final level, the first time."""
    en = waves["en"]
    if en[-1] <= 0:
        raise CurveError("EN ends low, so there is no release")
    edges = crossings(waves["time"], en, en[-1] / 2, rising=True)
    if len(edges) == 0:
        raise CurveError("EN never rises through half its final level")
    return float(edges[0])


def startup_figures(waves):
    time, vout = waves["time"], waves["vout"]
    stop = float(time[-1])
    release = release_time(waves)
    if stop - 2 * FINAL_SPAN <= release:
        raise CurveError(f"the run ends {(stop - release) * 1e6:.3g} us after the release, "
                         f"too soon to show that VOUT has settled")
    final = average(time, vout, stop - FINAL_SPAN, stop)
    if final <= 0:
        raise CurveError(f"VOUT ends at {final:.4g} V")
    band = SETTLE_SHARE * final

    # A slow rise can sit inside the band of its own last 10 us, so the span before must agree.
    drift = final - average(time, vout, stop - 2 * FINAL_SPAN, stop - FINAL_SPAN)
    if abs(drift) > FINAL_DRIFT * band:
        raise CurveError(f"VOUT still moves {drift * 1e3:.3g} mV in its last {FINAL_SPAN * 1e6:g} us, "
                         f"so the run ends before it settles")
    entry = last_entry(time, vout, final, band, release, stop)
    if entry >= stop - FINAL_SPAN:
        raise CurveError(f"VOUT enters its 2% band only at {entry * 1e6:.4g} us, inside the final span")
    after = time >= release
    return {
        "settle_us": 1e6 * (entry - release),
        "vout_final_v": final,
        "il_peak_ma": 1e3 * float(np.max(np.abs(waves["il"][after]))),
        "release_us": 1e6 * release,
    }


def steady_figures(waves):
    time = waves["time"]
    edges = crossings(time, waves["sw"], waves["vddp"] / 2, rising=True)
    if len(edges) < LEAST_PERIODS + 1:
        raise CurveError(f"{max(len(edges) - 1, 0)} whole periods saved, {LEAST_PERIODS} needed")
    first, last = float(edges[0]), float(edges[-1])
    span = (time >= first) & (time <= last)
    vout, il = waves["vout"][span], waves["il"][span]
    return {
        "fsw_mhz": 1e-6 * (len(edges) - 1) / (last - first),
        "vout_mean_v": average(time, waves["vout"], first, last),
        "ripple_mv": 1e3 * float(np.ptp(vout)),
        "il_mean_ma": 1e3 * average(time, waves["il"], first, last),
        "il_ripple_ma": 1e3 * float(np.ptp(il)),
    }


def step_response(waves, edge, stop, rising):
    """Signed largest VOUT deviation from the pre-step level (V) and the recovery time (s) of
    the load edge starting at edge, looked at until stop."""
    time, vout, iout = waves["time"], waves["vout"], waves["iout"]
    if not time[0] <= edge - LEVEL_SPAN < edge < stop <= time[-1]:
        raise CurveError(f"an edge at {edge * 1e6:g} us does not fit the run")
    load_before = average(time, iout, edge - LEVEL_SPAN, edge)
    load_after = average(time, iout, stop - LEVEL_SPAN, stop)
    if (load_after > load_before) != rising:
        raise CurveError(f"the load goes from {load_before * 1e3:.3g} to {load_after * 1e3:.3g} mA "
                         f"at {edge * 1e6:g} us, not {'up' if rising else 'down'}")
    level = average(time, vout, edge - LEVEL_SPAN, edge)
    inside = (time >= edge) & (time <= stop)
    deviation = vout[inside] - level
    worst = float(deviation[np.argmax(np.abs(deviation))])
    recovery = last_entry(time, vout, level, RECOVERY_BAND, edge, stop) - edge
    return worst, recovery, level, load_before, load_after


def load_step_figures(waves, rise, fall):
    if not rise < fall:
        raise CurveError("the load must rise before it falls")
    up = step_response(waves, rise, fall, rising=True)
    down = step_response(waves, fall, float(waves["time"][-1]), rising=False)
    return {
        "rise_deviation_mv": 1e3 * up[0],
        "rise_recovery_us": 1e6 * up[1],
        "fall_deviation_mv": 1e3 * down[0],
        "fall_recovery_us": 1e6 * down[1],
        "vout_light_v": up[2],
        "vout_heavy_v": down[2],
        "load_light_ma": 1e3 * up[3],
        "load_heavy_ma": 1e3 * up[4],
    }


# ---------------------------------------------------------------- runs and model

def run_folder(run, bench):
    """The one corner folder of bench in a `signoff sim --out RUN` folder, and its corner."""
    bench_folder = Path(run) / "spec" / bench
    if not bench_folder.is_dir():
        raise CurveError(f"no bench folder {bench_folder}")
    corners = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if len(corners) != 1:
        raise CurveError(f"{bench_folder}: {len(corners)} corner folders, one expected")
    return corners[0], corners[0].name


def run_commit(run):
    path = Path(run) / "commit.txt"
    if not path.is_file():
        raise CurveError(f"no {path}")
    commit = path.read_text().strip()
    if not COMMIT.fullmatch(commit):
        raise CurveError(f"{path}: not a commit: {commit[:40]!r}")
    return commit


def run_source(folder):
    """Which cells a run simulated from their layout, read from the cells.spice that signoff wrote."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise CurveError(f"no {path}")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"\* (cb_\w+)(, extracted by [\w ]+)?", line.strip()):
            (extracted if match.group(2) else schematic).append(match.group(1))
    # The project's own extraction of a cell keeps that cell's name as its first comment.
    extracted = list(dict.fromkeys(extracted))
    schematic = [cell for cell in dict.fromkeys(schematic) if cell not in extracted]
    if not extracted and not schematic:
        raise CurveError(f"{path}: no cell is named")
    parts = []
    if extracted:
        parts.append(f"extracted layout ({', '.join(extracted)})")
    if schematic:
        parts.append(f"schematic ({', '.join(schematic)})")
    return " and ".join(parts)


def run_figures(folder, names):
    """The figures that the bench's post step printed, which it does only after a clean ngspice run."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise CurveError(f"no {path}, so the run failed or was not measured")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CurveError(f"{path}: not a number: {line.strip()[:60]}") from None
    if missing := [name for name in names if name not in figures]:
        raise CurveError(f"{path}: no figure {', '.join(missing)}")
    return figures


def configuration(name, benches):
    """A configuration named as the project names it, which must declare the benches shown."""
    path = Path(name)
    if path.is_absolute() or ".." in path.parts or path.suffix != ".toml":
        raise CurveError(f"{name}: a configuration is named by its .toml file inside the project")
    try:
        settings = tomllib.loads((ROOT / path).read_text())
    except OSError:
        raise CurveError(f"no configuration {name}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{name}: not TOML ({error})") from None
    listed = settings.get("bench", [])
    if not isinstance(listed, list):
        raise CurveError(f"{name}: its benches are not a list of tables")
    declared = {bench.get("name") for bench in listed if isinstance(bench, dict)}
    if missing := [bench for bench in benches if bench not in declared]:
        raise CurveError(f"{name} has no bench {', '.join(missing)}")
    return path.as_posix()


def run_caption(run, bench, config=CURVE_CONFIG):
    folder, corner = run_folder(run, bench)
    config = configuration(config, [bench])
    return f"Commit {run_commit(run)}, {config}, bench {bench}, {corner} corner, {run_source(folder)}."


def read_model(path):
    """One corner's model.json, checked: its corner, commit, losses and efficiency curve."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no model file {path}")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: not JSON ({error})") from None
    for key in ["corner", "commit", "losses_mw", "efficiency_curve"]:
        if key not in model:
            raise CurveError(f"{path}: no key {key}")
    if model["corner"] not in CORNERS:
        raise CurveError(f"{path}: unknown corner {model['corner']!r}")
    if not isinstance(model["commit"], str) or not COMMIT.fullmatch(model["commit"]):
        raise CurveError(f"{path}: not a commit: {str(model['commit'])[:40]!r}")
    losses = model["losses_mw"]
    for name in LOSSES:
        if name not in losses:
            raise CurveError(f"{path}: no loss {name}")
        losses[name] = number(losses[name], f"{path}: loss {name}")
    curve = model["efficiency_curve"]
    for key in ["iload_ma", "efficiency_pct"]:
        if key not in curve:
            raise CurveError(f"{path}: efficiency_curve has no {key}")
        curve[key] = [number(value, f"{path}: {key}") for value in curve[key]]
    if len(curve["iload_ma"]) != len(curve["efficiency_pct"]) or len(curve["iload_ma"]) < 2:
        raise CurveError(f"{path}: iload_ma and efficiency_pct must be lists of one length, two or more")
    if np.any(np.diff(curve["iload_ma"]) <= 0):
        raise CurveError(f"{path}: iload_ma does not rise")
    return model


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurveError(f"{where}: not a number: {value!r}")
    return float(value)


def read_models(paths):
    """The model of each corner, exactly one a corner."""
    models = {}
    for path in paths:
        model = read_model(path)
        if model["corner"] in models:
            raise CurveError(f"{path}: a second model of corner {model['corner']}")
        models[model["corner"]] = model
    if missing := [corner for corner in CORNERS if corner not in models]:
        raise CurveError(f"no model of corner {', '.join(missing)}")
    return models


def signoff_points(spec):
    """{corner: [(iload_ma, efficiency_pct)]} from the loop runs of a sign-off spec folder, and
    the source of the cells, which must be the same in every run."""
    spec = Path(spec)
    points, sources = {}, set()
    for corner in CORNERS:
        for bench, iload in [("reg", 0.005), ("eff", 0.03), ("reg", 0.05)]:
            path = spec / bench / f"{corner}_iload_{iload:g}" / "post.log"
            if not path.is_file():
                raise CurveError(f"no {path}")
            sources.add(run_source(path.parent))
            found = re.findall(r"^efficiency_pct\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
            if len(found) != 1:
                raise CurveError(f"{path}: {len(found)} efficiency_pct lines, one expected")
            try:
                value = float(found[0])
            except ValueError:
                raise CurveError(f"{path}: efficiency_pct is not a number: {found[0]!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}: efficiency_pct is {found[0]}")
            points.setdefault(corner, []).append((1e3 * iload, value))
    if len(sources) != 1:
        raise CurveError(f"{spec}: the loop runs simulated different netlists: {'; '.join(sorted(sources))}")
    return points, sources.pop()


def signoff_commit(spec):
    """The commit of a sign-off run, as its model bench recorded it at every corner."""
    commits = {read_model(Path(spec) / "model" / corner / "model.json")["commit"] for corner in CORNERS}
    if len(commits) != 1:
        raise CurveError(f"the sign-off run's model records commits {', '.join(sorted(commits))}, one expected")
    return commits.pop()


def commits_text(commits):
    commits = sorted(set(commits))
    return f"commit{'s' if len(commits) > 1 else ''} {', '.join(commits)}"


def model_caption(models, config=SIGNOFF_CONFIG):
    config = configuration(config, ["model"])
    commits = commits_text(model["commit"] for model in models.values())
    return f"Model, {commits}, {config}, corners {', '.join(CORNERS)}."


def efficiency_caption(models, spec, config=SIGNOFF_CONFIG):
    _, source = signoff_points(spec)
    config = configuration(config, ["model", "reg", "eff"])
    corners = ", ".join(CORNERS)
    commits = commits_text(model["commit"] for model in models.values())
    return (f"Lines: model, {commits}, {config}, corners {corners}. "
            f"Points: transistors, commit {signoff_commit(spec)}, {config}, corners {corners}, {source}.")


def check_caption(caption):
    """A footer names its run by commit and configuration, and never by a folder."""
    if not re.search(r"\b[Cc]ommits? [0-9a-f]{7,40}\b", caption):
        raise CurveError(f"the footer names no commit: {caption[:80]!r}")
    for word in re.findall(r"\S*[/\\~]\S*", caption):
        word = word.rstrip(".,;:)")
        if not (word.endswith(".toml") and not word.startswith(("/", "~")) and ".." not in word
                and "\\" not in word):
            raise CurveError(f"the footer names a path: {word}")


# ---------------------------------------------------------------- plots

def new_figure(rows, title):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    figure.suptitle(title, fontsize=10)
    return figure, axes[:, 0]


def finish(figure, caption, out):
    try:
        check_caption(caption)
    except CurveError:
        plt.close(figure)
        raise
    figure.text(0.01, 0.01, caption, fontsize=5.5, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    for axis in figure.axes:
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(7)
        axis.xaxis.label.set_size(7)
        axis.grid(True, linewidth=0.3)
        axis.set_axisbelow(True)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_steady(run, out, config=CURVE_CONFIG):
    folder, _ = run_folder(run, "steady")
    waves = read_waves(folder / "waves.dat", STEADY)
    run_figures(folder, ["fsw_mhz"])
    caption = run_caption(run, "steady", config)
    time = 1e6 * waves["time"]
    figure, axes = new_figure(4, "Switching waveforms at 30 mA")
    traces = [("sw", 1, "SW (V)"), ("il", 1e3, "IL (mA)"), ("vout", 1, "VOUT (V)"), ("fb", 1, "FB (V)")]
    for axis, (name, scale, label) in zip(axes, traces):
        axis.plot(time, scale * waves[name], linewidth=0.7)
        axis.set_ylabel(label)
    axes[-1].set_xlabel("Time (us)")
    finish(figure, caption, out)


def plot_startup(run, out, config=CURVE_CONFIG):
    folder, _ = run_folder(run, "startup")
    waves = read_waves(folder / "waves.dat", STARTUP)
    figures = run_figures(folder, ["settle_us", "vout_final_v", "release_us"])
    caption = run_caption(run, "startup", config)
    release = 1e-6 * figures["release_us"]
    time = 1e6 * (waves["time"] - release)
    final = figures["vout_final_v"]
    figure, axes = new_figure(3, "Start-up from EN, 10 mA load")
    axes[0].plot(time, waves["vout"], linewidth=0.7)
    axes[0].axhspan(final * (1 - SETTLE_SHARE), final * (1 + SETTLE_SHARE), color="tab:green", alpha=0.2,
                    label="2% band")
    axes[0].axvline(figures["settle_us"], color="tab:green", linewidth=0.7, linestyle="--",
                    label=f"settled, {figures['settle_us']:.1f} us")
    axes[0].legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("VOUT (V)")
    axes[1].plot(time, 1e3 * waves["il"], linewidth=0.4)
    axes[1].set_ylabel("IL (mA)")
    axes[2].plot(time, waves["ss"], linewidth=0.7)
    axes[2].set_ylabel("SS (V)")
    axes[2].set_xlabel("Time from EN rising (us)")
    finish(figure, caption, out)


def plot_load_step(run, out, config=CURVE_CONFIG):
    folder, _ = run_folder(run, "load_step")
    waves = read_waves(folder / "waves.dat", LOAD_STEP)
    figures = run_figures(folder, ["vout_light_v"])
    caption = run_caption(run, "load_step", config)
    time = 1e6 * waves["time"]
    figure, axes = new_figure(2, "Load step, 5 to 50 mA and back")
    axes[0].plot(time, 1e3 * (waves["vout"] - figures["vout_light_v"]), linewidth=0.6)
    for side in [-1, 1]:
        axes[0].axhline(side * 1e3 * RECOVERY_BAND, color="grey", linewidth=0.6, linestyle="--")
    axes[0].set_ylabel("VOUT deviation (mV)")
    axes[1].plot(time, 1e3 * waves["iout"], linewidth=0.8)
    axes[1].set_ylabel("Load (mA)")
    axes[1].set_xlabel("Time (us)")
    finish(figure, caption, out)


def plot_efficiency(model_paths, spec, out, config=SIGNOFF_CONFIG):
    models = read_models(model_paths)
    points, _ = signoff_points(spec)
    caption = efficiency_caption(models, spec, config)
    figure, axes = new_figure(1, "Efficiency against load, 3 corners")
    axis = axes[0]
    for corner in CORNERS:
        curve = models[corner]["efficiency_curve"]
        axis.plot(curve["iload_ma"], curve["efficiency_pct"], color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, model")
        loads, values = zip(*points[corner])
        axis.plot(loads, values, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    axis.set_xlim(3, 52)
    axis.set_xlabel("Load (mA)")
    axis.set_ylabel("Efficiency (%)")
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    finish(figure, caption, out)


def plot_losses(model_paths, out, config=SIGNOFF_CONFIG):
    models = read_models(model_paths)
    caption = model_caption(models, config)
    figure, axes = new_figure(1, "Losses at 30 mA, 3 corners (model)")
    axis = axes[0]
    bottom = np.zeros(len(CORNERS))
    for name in LOSSES:
        values = np.array([models[corner]["losses_mw"][name] for corner in CORNERS])
        axis.bar(CORNERS, values, bottom=bottom, width=0.5, label=LOSS_LABELS[name])
        bottom += values
    for place, total in enumerate(bottom):
        axis.annotate(f"{total:.1f} mW", (place, total), xytext=(0, 2), textcoords="offset points",
                      ha="center", va="bottom", fontsize=6)
    axis.set_ylim(0, 1.12 * bottom.max())
    axis.set_ylabel("Loss (mW)")
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    finish(figure, caption, out)


# ---------------------------------------------------------------- command

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    figures = commands.add_parser("figures", help="print a bench's figures from its waves.dat")
    figures.add_argument("bench", choices=["steady", "startup", "load_step"])
    figures.add_argument("--file")
    figures.add_argument("--rise", type=float, help="load step's rising edge, s")
    figures.add_argument("--fall", type=float, help="load step's falling edge, s")

    for bench in ["steady", "startup", "load_step"]:
        plot = commands.add_parser(bench, help=f"{bench}.png from a curve run folder")
        plot.add_argument("--run", required=True)
        plot.add_argument("--out", required=True)
        plot.add_argument("--config", default=CURVE_CONFIG, help="configuration of the run, for the footer")

    efficiency = commands.add_parser("efficiency", help="efficiency.png from the model and a sign-off run")
    efficiency.add_argument("--model", action="append", required=True, help="a corner's model.json")
    efficiency.add_argument("--signoff", required=True, help="a sign-off run's spec folder")
    efficiency.add_argument("--out", required=True)
    efficiency.add_argument("--config", default=SIGNOFF_CONFIG, help="configuration of the sign-off run")

    losses = commands.add_parser("losses", help="losses.png from the model")
    losses.add_argument("--model", action="append", required=True, help="a corner's model.json")
    losses.add_argument("--out", required=True)
    losses.add_argument("--config", default=SIGNOFF_CONFIG, help="configuration of the model's run")

    args = parser.parse_args(argv)
    try:
        if args.command == "figures":
            path = args.file or Path(os.environ.get("SIGNOFF_DIR", "."), "waves.dat")
            if args.bench == "steady":
                print_figures(steady_figures(read_waves(path, STEADY)))
            elif args.bench == "startup":
                print_figures(startup_figures(read_waves(path, STARTUP)))
            else:
                if args.rise is None or args.fall is None:
                    raise CurveError("a load step needs --rise and --fall")
                print_figures(load_step_figures(read_waves(path, LOAD_STEP), args.rise, args.fall))
        elif args.command == "steady":
            plot_steady(args.run, args.out, args.config)
        elif args.command == "startup":
            plot_startup(args.run, args.out, args.config)
        elif args.command == "load_step":
            plot_load_step(args.run, args.out, args.config)
        elif args.command == "efficiency":
            plot_efficiency(args.model, args.signoff, args.out, args.config)
        else:
            plot_losses(args.model, args.out, args.config)
    except MeasureError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
