#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   converter figures from a loop bench's waveforms
# ----------------------------------------------------------------------------
"""Prints a bench's figures from the waves.dat that its deck wrote with wrdata.

Any missing column, unreadable line, too short a run or missing edge is an error (exit 1),
never a figure.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VOUT_TARGET = 1.2
GN_THRESHOLD = 0.70      # MN's threshold, V
GP_THRESHOLD = 0.65      # MP's threshold below VDDP, V
DEAD_TIME_MAX_NS = 10.0  # the larger of an edge's dead times is reported past this
MIN_PERIODS = 20


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_waves(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: too few samples ({len(rows)})")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise on every line")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    if missing := [name for name in wanted if name not in waves]:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return waves


# ---------------------------------------------------------------- primitives

def crossings(time, signal, level, rising):
    """Times at which signal crosses level (a number or an array like signal), interpolated linearly."""
    difference = signal - level
    before, after = difference[:-1], difference[1:]
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def average(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def extremes(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(signal[inside].min()), float(signal[inside].max())


def nearest_pairs(leading, trailing):
    """trailing - leading for each trailing event, paired with the nearest leading event."""
    if len(leading) == 0 or len(trailing) == 0:
        raise MeasureError("an edge has no events to pair")
    index = np.clip(np.searchsorted(leading, trailing), 1, len(leading) - 1)
    closer = np.where(np.abs(trailing - leading[index - 1]) <= np.abs(trailing - leading[index]), index - 1, index)
    return trailing - leading[closer]


def edge_figure(values):
    """An edge's dead time: its largest where that exceeds the limit, else its smallest."""
    largest = float(np.max(values))
    return largest if largest > DEAD_TIME_MAX_NS else float(np.min(values))


# ---------------------------------------------------------------- figures

def periods(waves, settle, least=MIN_PERIODS):
    """SW's rising crossings of VDDP/2 after settle: (first, last, periods)."""
    edges = crossings(waves["time"], waves["sw"], waves["vddp"] / 2, rising=True)
    edges = edges[edges >= settle]
    if len(edges) < least + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole periods after {settle * 1e6:g} us, {least} needed")
    return edges[0], edges[-1], np.diff(edges)


def dead_times(waves, start, stop):
    """Rising-edge and falling-edge dead times in ns, one a cycle, negative where the switches overlap."""
    time, gp, gn, vddp = waves["time"], waves["gp"], waves["gn"], waves["vddp"]
    gn_fall = crossings(time, gn, GN_THRESHOLD, rising=False)
    gn_rise = crossings(time, gn, GN_THRESHOLD, rising=True)
    gp_fall = crossings(time, gp, vddp - GP_THRESHOLD, rising=False)
    gp_rise = crossings(time, gp, vddp - GP_THRESHOLD, rising=True)
    inside = lambda events: events[(events >= start) & (events <= stop)]
    rise = nearest_pairs(gn_fall, inside(gp_fall)) * 1e9
    fall = nearest_pairs(gp_rise, inside(gn_rise)) * 1e9
    if len(rise) == 0 or len(fall) == 0:
        raise MeasureError("no switching edge in the window")
    return rise, fall


def switching_figures(waves, settle, least=MIN_PERIODS):
    first, last, spans = periods(waves, settle, least)
    rise, fall = dead_times(waves, first, last)
    overlap = max(0.0, -float(min(rise.min(), fall.min())))
    time = waves["time"]
    return {
        "fsw_mhz": 1e-6 / float(np.mean(spans)),
        "period_spread_pct": 100 * float(np.ptp(spans) / np.mean(spans)),
        "dead_rise_ns": edge_figure(rise),
        "dead_fall_ns": edge_figure(fall),
        "dead_rise_largest_ns": float(rise.max()),
        "dead_fall_largest_ns": float(fall.max()),
        "overlap_ns": overlap,
        "sw_min_v": extremes(time, waves["sw"], first, last)[0],
        "sw_max_v": extremes(time, waves["sw"], first, last)[1],
        "vgs_mp_max_v": extremes(time, waves["vddp"] - waves["gp"], first, last)[1],
        "vgs_mn_max_v": extremes(time, waves["gn"], first, last)[1],
    }


def ripple_per_period(time, vout, edges):
    """Largest peak-to-peak of VOUT within one switching period, so that a slow drift of the
    DC level over the window is not counted as ripple."""
    return max(np.ptp(vout[(time >= start) & (time <= stop)]) for start, stop in zip(edges[:-1], edges[1:]))


def loop_figures(waves, settle, least=MIN_PERIODS, cout=None):
    """Loop figures over whole periods. With cout, the energy that the output capacitor gains
    or loses between the first and last rising edges of SW counts as delivered power, so that
    a DC level still settling does not show in the efficiency."""
    first, last, _ = periods(waves, settle, least)
    time = waves["time"]
    edges = crossings(time, waves["sw"], waves["vddp"] / 2, rising=True)
    edges = edges[(edges >= first) & (edges <= last)]
    mean = lambda name: average(time, waves[name], first, last)
    power_in = average(time, waves["vdda"] * waves["ivdda"] + waves["vddp"] * waves["ivddp"], first, last)
    power_out = average(time, waves["vout"] * waves["iout"], first, last)
    if cout is not None:
        if not cout > 0:
            raise MeasureError(f"output capacitance {cout:g} F")
        start, stop = np.interp([first, last], time, waves["vout"])
        power_out += 0.5 * cout * (stop ** 2 - start ** 2) / (last - first)
    if power_in <= 0:
        raise MeasureError(f"input power is {power_in:g} W")
    fb_low, fb_high = extremes(time, waves["fb"], first, last)
    figures = {
        "vout_error_pct": 100 * abs(mean("vout") - VOUT_TARGET) / VOUT_TARGET,
        "vout_mean_v": mean("vout"),
        "ripple_mv": 1e3 * ripple_per_period(time, waves["vout"], edges),
        "efficiency_pct": 100 * power_out / power_in,
        "iq_controller_ua": 1e6 * mean("ivdda"),
        "fb_ramp_mv": 1e3 * (fb_high - fb_low),
        "ss_ref_v": extremes(time, waves["ss"] - waves["vref"], first, last)[0],
    }
    return figures | switching_figures(waves, settle, least)


# ---------------------------------------------------------------- command

SWITCHING = ["sw", "gp", "gn", "vddp"]
LOOP = SWITCHING + ["vout", "vdda", "ivdda", "ivddp", "iout", "fb", "ss", "vref"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["loop", "switching"])
    parser.add_argument("--settle", type=float, default=20e-6)
    parser.add_argument("--periods", type=int, default=MIN_PERIODS, help="least whole periods measured")
    parser.add_argument("--cout", type=float, help="output capacitance, F, for the stored energy")
    parser.add_argument("--file")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", "."), "waves.dat")
    try:
        if args.kind == "loop":
            figures = loop_figures(read_waves(path, LOOP), args.settle, args.periods, args.cout)
        else:
            figures = switching_figures(read_waves(path, SWITCHING), args.settle, args.periods)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
