#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py   datasheet tables from one sign-off run
# ----------------------------------------------------------------------------
"""Writes the datasheet's generated tables between their marker comments, from the spec
folders that `signoff run` leaves: values.csv of both configurations, the loop benches'
post.log files and the model bench's model.json at each corner."""

import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_agreement  # noqa: E402

CORNERS = ("typical", "slow", "fast")

# electrical characteristics: (parameter, conditions, unit, source, where the figure lives)
# A row's figure is ("row", NAME) for a values.csv row, ("loop", BENCH, LOAD, FIGURE) for a loop
# run's post.log, or ("model", FIGURE) for the model's record.
ELECTRICAL = (
    ("Output voltage", "5 mA", "V", "X", ("loop", "reg", 0.005, "vout_mean_v")),
    ("Output voltage", "30 mA", "V", "X", ("loop", "eff", 0.03, "vout_mean_v")),
    ("Output voltage", "50 mA", "V", "X", ("loop", "reg", 0.05, "vout_mean_v")),
    ("DC error", "5 and 50 mA", "%", "X", ("row", "dc_error")),
    ("DC error, 10 mismatch samples", "5 and 50 mA, typical", "%", "X", ("row", "dc_error_mismatch")),
    ("Output ripple", "50 mA", "mV", "X", ("row", "ripple")),
    ("Switching frequency", "5 and 50 mA", "MHz", "X", ("row", "fsw_range")),
    ("Period spread", "5 and 50 mA", "%", "X", ("row", "switching_regularity")),
    ("Efficiency", "5 mA", "%", "X", ("loop", "reg", 0.005, "efficiency_pct")),
    ("Efficiency", "30 mA", "%", "X", ("row", "efficiency")),
    ("Efficiency", "50 mA", "%", "X", ("loop", "reg", 0.05, "efficiency_pct")),
    ("Controller current", "30 mA, typical", "uA", "X", ("row", "quiescent_current")),
    ("Controller current", "30 mA", "uA", "X", ("loop", "eff", 0.03, "iq_controller_ua")),
    ("Shutdown current", "EN low, fast", "uA", "X", ("row", "shutdown_current")),
    ("Dead time, rising SW", "30 mA", "ns", "X", ("row", "dead_time_rise")),
    ("Dead time, falling SW", "30 mA", "ns", "X", ("row", "dead_time_fall")),
    ("Highest SW voltage", "30 mA", "V", "X", ("row", "switch_node_stress")),
    ("Bias start-up", "EN, and a supply ramp", "us", "X", ("row", "bias_startup")),
    ("Peak inductor current, start", "10 mA, 60 us after EN", "mA", "X", ("row", "inrush_peak")),
    ("Start-up time to 2 %", "10 mA", "us", "M", ("row", "startup_time")),
    ("Droop at a pre-charged start", "from 1.2 and 0.6 V", "mV", "X", ("row", "restart_precharged_droop")),
    ("Peak current, supply dip", "1.2 V for 20 us, 50 mA", "mA", "X", ("row", "supply_dip")),
    ("Comparator window at FB", "", "mV", "X", ("row", "comparator_window")),
    ("Comparator delay", "0.05 and 1 V/us", "ns", "X", ("row", "comparator_delay")),
    ("Core trip midpoint at VOUT", "core alone", "V", "X", ("core", "core_midpoint")),
    ("Core window at VOUT", "core alone", "mV", "X", ("core", "core_window")),
)

# the model's figures at each corner: (label, unit, figure, scale)
MODEL = (
    ("Switching frequency, 30 mA", "MHz", "model_fsw_mhz", 1),
    ("Transistor loop, 30 mA", "MHz", "loop_fsw_mhz", 1),
    ("Frequency error", "%", "fsw_error_pct", 1),
    ("First-order frequency", "MHz", "model_fsw_first_order_mhz", 1),
    ("Ramp reach at FB", "mV", "model_ramp_reach_mv", 1),
    ("Inductor ripple, 30 mA", "mA", "model_inductor_ripple_ma", 1),
    ("Output ripple, 50 mA", "mV", "model_ripple_50ma_mv", 1),
    ("Efficiency, 5 mA", "%", "model_efficiency_5ma_pct", 1),
    ("Efficiency, 30 mA", "%", "model_efficiency_30ma_pct", 1),
    ("Efficiency, 50 mA", "%", "model_efficiency_50ma_pct", 1),
    ("Start-up time to 2 %, 10 mA", "us", "settle_us", 1),
    ("Comparator noise at FB (estimate)", "uV rms", "model_noise_fb_estimate_uv", 1),
)
BUDGET = (
    ("Divider ratio", "model_dc_divider_pct"),
    ("Comparator centre (offset and window centring)", "model_dc_centre_pct"),
    ("Delay overshoot", "model_dc_overshoot_pct"),
    ("Ramp shape through the high-pass, output ripple", "model_dc_ramp_shape_pct"),
    ("Systematic in all", "model_dc_total_pct"),
)
LOSSES = (
    ("Inductor DCR", "model_loss_inductor_dcr_mw"),
    ("Inductor AC loss", "model_loss_inductor_ac_mw"),
    ("Switch conduction", "model_loss_conduction_mw"),
    ("Switch node charge (fCV^2) and overlap", "model_loss_switch_node_mw"),
    ("Dead-time conduction", "model_loss_dead_time_mw"),
    ("Gate drive", "model_loss_gate_drive_mw"),
    ("Controller", "model_loss_controller_mw"),
    ("Output capacitor ESR", "model_loss_output_esr_mw"),
)
PARAMETERS = (
    ("Divider ratio", "", "block_divider_ratio"),
    ("Rr", "kohm", "block_rr_kohm"),
    ("Cr", "pF", "block_cr_pf"),
    ("Cc", "pF", "block_cc_pf"),
    ("Divider resistance at FB", "kohm", "block_rth_kohm"),
    ("Ramp lag at FB", "ns", "block_ramp_delay_ns"),
    ("Comparator window at FB", "mV", "block_window_mv"),
    ("Comparator centre", "mV", "block_centre_mv"),
    ("Hand-over shift, SS at REF", "mV", "block_handover_mv"),
    ("Comparator delay, FB rising", "ns", "block_delay_off_ns"),
    ("Comparator delay, FB falling", "ns", "block_delay_on_ns"),
    ("Driver delay, SW falling", "ns", "block_delay_driver_off_ns"),
    ("Driver delay, SW rising", "ns", "block_delay_driver_on_ns"),
    ("MP on-resistance", "ohm", "block_rp_on_ohm"),
    ("MN on-resistance", "ohm", "block_rn_on_ohm"),
    ("Driver energy a period", "pJ", "block_drive_energy_pj"),
    ("SS slope", "mV/us", "block_ss_slope_mv_per_us"),
    ("Controller current, CMP high", "uA", "block_iq_ua"),
)


class TableError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_values(path):
    """{row: {corner: [values]}} from a values.csv."""
    if not path.is_file():
        raise TableError(f"no file {path}")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a signoff values.csv")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} has no number") from None
            corner = line["where"].split()[0]
            found.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return found


def read_post_log(path):
    try:
        return model_agreement.read_post_log(path)
    except model_agreement.AgreementError as error:
        raise TableError(str(error)) from None


def read_model(path):
    try:
        return model_agreement.read_model(path)
    except model_agreement.AgreementError as error:
        raise TableError(str(error)) from None


class Run:
    def __init__(self, spec, core):
        self.spec = spec
        self.values = read_values(spec / "values.csv")
        self.core = read_values(core / "values.csv")
        self.models = {corner: read_model(spec / "model" / corner / "model.json") for corner in CORNERS}

    def by_corner(self, where):
        """{corner: [values]} for one electrical row."""
        kind = where[0]
        if kind in ("row", "core"):
            table = self.values if kind == "row" else self.core
            if where[1] not in table:
                raise TableError(f"no row {where[1]} in the run")
            return table[where[1]]
        if kind == "loop":
            _, bench, load, name = where
            found = {}
            for corner in CORNERS:
                figures = read_post_log(self.spec / bench / f"{corner}_iload_{load:g}" / "post.log")
                if name not in figures:
                    raise TableError(f"{bench} at {corner}, {load:g} A: no figure {name}")
                found[corner] = [figures[name]]
            return found
        raise TableError(f"unknown kind of figure {kind}")

    def model(self, corner, name):
        value = self.models[corner].get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"model at {corner}: no figure {name}")
        return float(value)


# ---------------------------------------------------------------- tables

def number(value):
    return f"{value:.5g}"


def spread(by_corner):
    """Min, typical and max over the corners and loads.

    Typical is the typical corner's figure, both figures where it has two loads, or the mean
    of a mismatch run's samples. A figure of the typical corner alone has no min or max.
    """
    every = [value for values in by_corner.values() for value in values]
    if not every:
        raise TableError("a row without figures")
    typical = by_corner.get("typical", [])
    if len(typical) > 2:
        typical_text = f"{number(sum(typical) / len(typical))} (mean)"
    else:
        typical_text = "/".join(number(value) for value in typical)
    if len(every) == 1 and typical:
        return "", typical_text, ""
    return number(min(every)), typical_text, number(max(every))


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def electrical(run):
    rows = []
    for parameter, conditions, unit, source, where in ELECTRICAL:
        low, typical, high = spread(run.by_corner(where))
        rows.append([parameter, conditions, low, typical, high, unit, source])
    return list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows,
                      "30 22 9 9 9 8 8")


def per_corner(run, entries, unit_column=True):
    rows = []
    for entry in entries:
        label, unit, name = (entry[0], entry[1], entry[2]) if unit_column else (entry[0], "", entry[1])
        cells = [label] + ([unit] if unit_column else [])
        cells += [number(run.model(corner, name)) for corner in CORNERS]
        rows.append(cells)
    return rows


def model_tables(run):
    figures = list_table(["Figure", "Unit", "Typical", "Slow", "Fast"], per_corner(run, MODEL),
                         "40 12 16 16 16")
    budget = list_table(["Share of the DC error at 30 mA", "Typical %", "Slow %", "Fast %"],
                        per_corner(run, BUDGET, unit_column=False), "46 18 18 18")
    losses = list_table(["Loss at 30 mA", "Typical mW", "Slow mW", "Fast mW"],
                        per_corner(run, LOSSES, unit_column=False), "46 18 18 18")
    parameters = list_table(["Block parameter", "Unit", "Typical", "Slow", "Fast"],
                            per_corner(run, PARAMETERS), "40 12 16 16 16")
    return figures, budget, losses, parameters


def agreement(spec):
    """The model's figures against the reg and eff benches, as model_agreement.py reads them."""
    try:
        compared = model_agreement.compare(spec)
    except model_agreement.AgreementError as error:
        raise TableError(str(error)) from None
    rows = [[corner, f"{1e3 * load:g} mA", name, number(model), number(transistors), f"{gap:+.2f}"]
            for corner, load, name, _, model, transistors, gap in compared]
    return list_table(["Corner", "Load", "Figure", "Model", "Transistors", "Gap %"], rows,
                      "14 12 22 17 17 18")


def replace(text, marker, body):
    begin, end = f".. {marker}: begin", f".. {marker}: end"
    if begin not in text or end not in text:
        raise TableError(f"the datasheet has no '{begin}' ... '{end}' lines")
    head, rest = text.split(begin, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{rest.split(end, 1)[1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", type=Path, help="spec folder of the converter's sign-off run")
    parser.add_argument("core", type=Path, help="spec folder of the core's sign-off run")
    parser.add_argument("--run", required=True, help="words that name the run")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)
    try:
        run = Run(args.spec, args.core)
        text = args.datasheet.read_text()
        note = f"Generated by tools/datasheet_tables.py from {args.run}."
        text = replace(text, "electrical", f"{note}\n\n{electrical(run)}")
        for marker, body in zip(("model figures", "model budget", "model losses", "model parameters"),
                                model_tables(run)):
            text = replace(text, marker, f"{note}\n\n{body}")
        text = replace(text, "model agreement", f"{note}\n\n{agreement(args.spec)}")
    except (OSError, TableError) as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
