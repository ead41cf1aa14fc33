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

# rounding of each kind of figure: (digits, counted after the point or as significant)
ROUNDING = {
    "figure":     (3, "significant"),   # frequency, time, current, ripple, block parameter
    "level":      (3, "decimals"),      # DC voltage, to 1 mV
    "efficiency": (1, "decimals"),      # to 0.1 point
    "error":      (2, "decimals"),      # DC error, spread or offset, to 0.01 point
}

# electrical characteristics: (parameter, conditions, unit, kind, source, where the figure lives)
# A row's figure is ("row", NAME) for a values.csv row, ("core", NAME) for a row of the core's
# values.csv, or ("loop", BENCH, LOAD, FIGURE) for a loop run's post.log.
ELECTRICAL = (
    ("Output voltage", "5 mA", "V", "level", "X", ("loop", "reg", 0.005, "vout_mean_v")),
    ("Output voltage", "30 mA", "V", "level", "X", ("loop", "eff", 0.03, "vout_mean_v")),
    ("Output voltage", "50 mA", "V", "level", "X", ("loop", "reg", 0.05, "vout_mean_v")),
    ("DC error", "5 and 50 mA", "%", "error", "X", ("row", "dc_error")),
    ("DC error, 10 mismatch samples", "5 and 50 mA, typical", "%", "error", "X", ("row", "dc_error_mismatch")),
    ("Output ripple", "50 mA", "mV", "figure", "X", ("row", "ripple")),
    ("Switching frequency", "5 and 50 mA", "MHz", "figure", "X", ("row", "fsw_range")),
    ("Period spread", "5 and 50 mA", "%", "error", "X", ("row", "switching_regularity")),
    ("Efficiency", "5 mA", "%", "efficiency", "X", ("loop", "reg", 0.005, "efficiency_pct")),
    ("Efficiency", "30 mA", "%", "efficiency", "X", ("row", "efficiency")),
    ("Efficiency", "50 mA", "%", "efficiency", "X", ("loop", "reg", 0.05, "efficiency_pct")),
    ("Controller current", "30 mA, typical", "uA", "figure", "X", ("row", "quiescent_current")),
    ("Controller current", "30 mA", "uA", "figure", "X", ("loop", "eff", 0.03, "iq_controller_ua")),
    ("Shutdown current", "EN low, fast", "uA", "figure", "X", ("row", "shutdown_current")),
    ("Dead time, rising SW", "30 mA", "ns", "figure", "X", ("row", "dead_time_rise")),
    ("Dead time, falling SW", "30 mA", "ns", "figure", "X", ("row", "dead_time_fall")),
    ("Highest SW voltage", "30 mA", "V", "figure", "X", ("row", "switch_node_stress")),
    ("Bias start-up", "EN, and a supply ramp", "us", "figure", "X", ("row", "bias_startup")),
    ("Peak inductor current, start", "10 mA, 60 us after EN", "mA", "figure", "X", ("row", "inrush_peak")),
    ("Start-up time to 2 %", "10 mA", "us", "figure", "M", ("row", "startup_time")),
    ("Droop at a pre-charged start", "10 mA, from 1.2 and 0.6 V", "mV", "figure", "X", ("row", "restart_precharged_droop")),
    ("Peak current, supply dip", "1.2 V for 20 us, 50 mA", "mA", "figure", "X", ("row", "supply_dip")),
    ("Comparator window at FB", "", "mV", "figure", "X", ("row", "comparator_window")),
    ("Comparator delay", "0.05 and 1 V/us", "ns", "figure", "X", ("row", "comparator_delay")),
    ("Core trip midpoint at VOUT", "core alone", "V", "level", "X", ("core", "core_midpoint")),
    ("Core window at VOUT", "core alone", "mV", "figure", "X", ("core", "core_window")),
)

# the model's figures at each corner: (label, unit, figure, kind)
MODEL = (
    ("Switching frequency, 30 mA", "MHz", "model_fsw_mhz", "figure"),
    ("Transistor loop, 30 mA", "MHz", "loop_fsw_mhz", "figure"),
    ("Frequency error", "%", "fsw_error_pct", "error"),
    ("First-order frequency", "MHz", "model_fsw_first_order_mhz", "figure"),
    ("Ramp reach at FB", "mV", "model_ramp_reach_mv", "figure"),
    ("Inductor ripple, 30 mA", "mA", "model_inductor_ripple_ma", "figure"),
    ("Output ripple, 50 mA", "mV", "model_ripple_50ma_mv", "figure"),
    ("Efficiency, 5 mA", "%", "model_efficiency_5ma_pct", "efficiency"),
    ("Efficiency, 30 mA", "%", "model_efficiency_30ma_pct", "efficiency"),
    ("Efficiency, 50 mA", "%", "model_efficiency_50ma_pct", "efficiency"),
    ("Start-up time to 2 %, 10 mA", "us", "settle_us", "figure"),
    ("Comparator noise at FB (estimate)", "uV rms", "model_noise_fb_estimate_uv", "figure"),
)
BUDGET = (
    ("Divider ratio", "%", "model_dc_divider_pct", "error"),
    ("Comparator centre (offset and window centring)", "%", "model_dc_centre_pct", "error"),
    ("Delay overshoot", "%", "model_dc_overshoot_pct", "error"),
    ("Ramp shape through the high-pass, output ripple", "%", "model_dc_ramp_shape_pct", "error"),
    ("Systematic in all", "%", "model_dc_total_pct", "error"),
)
LOSSES = (
    ("Inductor DCR", "mW", "model_loss_inductor_dcr_mw", "figure"),
    ("Inductor AC loss", "mW", "model_loss_inductor_ac_mw", "figure"),
    ("Switch conduction", "mW", "model_loss_conduction_mw", "figure"),
    ("Switch node charge (fCV^2) and overlap", "mW", "model_loss_switch_node_mw", "figure"),
    ("Dead-time conduction", "mW", "model_loss_dead_time_mw", "figure"),
    ("Gate drive", "mW", "model_loss_gate_drive_mw", "figure"),
    ("Controller", "mW", "model_loss_controller_mw", "figure"),
    ("Output capacitor ESR", "mW", "model_loss_output_esr_mw", "figure"),
)
PARAMETERS = (
    ("Divider ratio", "", "block_divider_ratio", "figure"),
    ("Rr", "kohm", "block_rr_kohm", "figure"),
    ("Cr", "pF", "block_cr_pf", "figure"),
    ("Cc", "pF", "block_cc_pf", "figure"),
    ("Divider resistance at FB", "kohm", "block_rth_kohm", "figure"),
    ("Ramp lag at FB", "ns", "block_ramp_delay_ns", "figure"),
    ("Comparator window at FB", "mV", "block_window_mv", "figure"),
    ("Comparator centre", "mV", "block_centre_mv", "error"),
    ("Hand-over shift, SS at REF", "mV", "block_handover_mv", "figure"),
    ("Comparator delay, FB rising", "ns", "block_delay_off_ns", "figure"),
    ("Comparator delay, FB falling", "ns", "block_delay_on_ns", "figure"),
    ("Driver delay, SW falling", "ns", "block_delay_driver_off_ns", "figure"),
    ("Driver delay, SW rising", "ns", "block_delay_driver_on_ns", "figure"),
    ("MP on-resistance", "ohm", "block_rp_on_ohm", "figure"),
    ("MN on-resistance", "ohm", "block_rn_on_ohm", "figure"),
    ("Driver energy a period", "pJ", "block_drive_energy_pj", "figure"),
    ("SS slope", "mV/us", "block_ss_slope_mv_per_us", "figure"),
    ("Controller current, CMP high", "uA", "block_iq_ua", "figure"),
)

AGREEMENT = {
    "fsw_mhz":        "figure",
    "ripple_mv":      "figure",
    "efficiency_pct": "efficiency",
    "vout_mean_v":    "level",
}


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


def read_pending(path):
    """Rows of the converter that a pending list names, as cinder_buck:spec:ROW."""
    if path is None:
        return set()
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].startswith("cinder_buck:spec:"):
            rows.add(key[0].split(":", 2)[2])
    return rows


class Run:
    def __init__(self, spec, core, pending=frozenset()):
        self.spec = spec
        self.pending = pending
        self.values = read_values(spec / "values.csv")
        self.core = read_values(core / "values.csv")
        self.models = {corner: read_model(spec / "model" / corner / "model.json") for corner in CORNERS}

    def by_corner(self, where):
        """{corner: [values]} for one electrical row."""
        kind = where[0]
        if kind in ("row", "core"):
            table = self.values if kind == "row" else self.core
            if where[1] not in table:
                if kind == "row" and where[1] in self.pending:
                    return None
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

def significant_places(value, digits):
    """Places after the point that leave digits significant, counted again after rounding
    because 999.7 becomes 1000."""
    if value == 0:
        return 0
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return digits - 1 - math.floor(math.log10(abs(round(value, places))))


def number(value, kind, sign=False):
    """value rounded by the rule of its kind, without an exponent or a negative zero."""
    if kind not in ROUNDING:
        raise TableError(f"unknown kind of figure {kind}")
    if not math.isfinite(value):
        raise TableError(f"a {kind} of {value}")
    digits, counted = ROUNDING[kind]
    places = significant_places(value, digits) if counted == "significant" else digits
    text = f"{round(value, places):{'+' if sign else ''}.{max(places, 0)}f}"
    if float(text) == 0:
        text = text.lstrip("+-")
    return text


def spread(by_corner, kind):
    """Min, typical and max over the corners and loads.

    Typical is the typical corner's figure, both figures where it has two loads, or the mean
    of a mismatch run's samples. A figure of the typical corner alone has no min or max.
    """
    every = [value for values in by_corner.values() for value in values]
    if not every:
        raise TableError("a row without figures")
    typical = by_corner.get("typical", [])
    if len(typical) > 2:
        typical_text = f"{number(sum(typical) / len(typical), kind)} (mean)"
    else:
        typical_text = "/".join(number(value, kind) for value in typical)
    if len(every) == 1 and typical:
        return "", typical_text, ""
    return number(min(every), kind), typical_text, number(max(every), kind)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines)


def electrical(run):
    rows = []
    for parameter, conditions, unit, kind, source, where in ELECTRICAL:
        found = run.by_corner(where)
        # A row that a run gave no figure for, and that the pending list names, says so.
        low, typical, high = ("", "pending", "") if found is None else spread(found, kind)
        rows.append([parameter, conditions, low, typical, high, unit, source])
    return list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows,
                      "30 22 9 9 9 8 8")


def per_corner(run, entries, unit_column=True):
    rows = []
    for label, unit, name, kind in entries:
        cells = [label] + ([unit] if unit_column else [])
        cells += [number(run.model(corner, name), kind) for corner in CORNERS]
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
    rows = []
    for corner, load, name, _, model, transistors, gap in compared:
        if name not in AGREEMENT:
            raise TableError(f"no rounding for the model's figure {name}")
        kind = AGREEMENT[name]
        rows.append([corner, f"{1e3 * load:g} mA", name, number(model, kind), number(transistors, kind),
                     number(gap, "error", sign=True)])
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
    parser.add_argument("--pending", type=Path, help="pending list whose rows may have no figure")
    args = parser.parse_args(argv)
    try:
        run = Run(args.spec, args.core, read_pending(args.pending))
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
