#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py   the model bench: characterise, predict, compare
# ----------------------------------------------------------------------------
"""Characterises the blocks at signoff's corner, runs the model and one short loop.

Prints "name = number" lines: settle_us and fsw_error_pct, the model's figures under
model_*, the transistor loop's under loop_*, and the block parameters under block_*.
Exits 1 when a simulation fails or a parameter is missing.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import equations                                          # noqa: E402
from model.characterise import comparator, divider, power, softstart  # noqa: E402
from model import spice                                              # noqa: E402
from model.spice import SimulationError, run                          # noqa: E402

LOAD = 0.03
STARTUP_LOAD = 0.01
ROW_LOADS = (0.005, 0.03, 0.05)
CURVE_LOADS = (0.005, 0.0075, 0.01, 0.015, 0.02, 0.025, 0.03, 0.035, 0.04, 0.045, 0.05)
SWITCH_CURRENT = 0.1
NOISE_LOW = 1e3

# The driver's energy a period and its dead times hardly depend on the rate, so it runs at
# the plan's typical frequency at every corner.
DRIVER_FREQUENCY = 2.1e6

# Short loop for its frequency alone, which settles within a few periods of the preset: 5 us
# hold 10 whole periods down to 2 MHz, below the slow corner's 2.2 MHz.
LOOP_SETTLE = 3e-6
LOOP_SPAN = 5e-6
LOOP_PERIODS = 10


# block parameters as printed
BLOCK_FIGURES = {
    "ratio":            ("block_divider_ratio",        1),
    "rr":               ("block_rr_kohm",              1e-3),
    "cr":               ("block_cr_pf",                1e12),
    "cc":               ("block_cc_pf",                1e12),
    "rth":              ("block_rth_kohm",             1e-3),
    "cfb":              ("block_cfb_pf",               1e12),
    "ramp_delay":       ("block_ramp_delay_ns",        1e9),
    "window":           ("block_window_mv",            1e3),
    "centre":           ("block_centre_mv",            1e3),
    "handover":         ("block_handover_mv",          1e3),
    "delay_off":        ("block_delay_off_ns",         1e9),
    "delay_on":         ("block_delay_on_ns",          1e9),
    "delay_driver_off": ("block_delay_driver_off_ns",  1e9),
    "delay_driver_on":  ("block_delay_driver_on_ns",   1e9),
    "dead_rise":        ("block_dead_rise_ns",         1e9),
    "dead_fall":        ("block_dead_fall_ns",         1e9),
    "drive_energy":     ("block_drive_energy_pj",      1e12),
    "rp_on":            ("block_rp_on_ohm",            1),
    "rn_on":            ("block_rn_on_ohm",            1),
    "v_dead_low":       ("block_v_dead_low_v",         1),
    "v_dead_high":      ("block_v_dead_high_v",        1),
    "csw":              ("block_csw_pf",               1e12),
    "biasok_delay":     ("block_biasok_delay_us",      1e6),
    "ss_release":       ("block_ss_release_mv",        1e3),
    "ss_slope":         ("block_ss_slope_mv_per_us",   1e-3),
    "ss_ramp_delay":    ("block_ss_ramp_delay_us",     1e6),
    "iq":               ("block_iq_ua",                1e6),
}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise SimulationError(f"signoff did not set {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])


def characterise(work, header, netlist, vdd):
    """Block parameters at this corner, in the order that each step needs the last."""
    parameters = {"vin": vdd}
    parameters |= divider.divider(work, header, netlist, vdd=vdd)

    # the delays are taken at the ramp's own slopes at FB
    tau = parameters["rr"] * parameters["cr"]
    coupling = parameters["cc"] / (parameters["cc"] + parameters["cfb"])
    vout = equations.VOUT_NOMINAL
    parameters |= comparator.trip(work, header, netlist, vdd=vdd,
                                  slope_rise=coupling * (vdd - vout) / tau,
                                  slope_fall=coupling * vout / tau)

    parameters |= power.switches(work, header, netlist, vdd=vdd, current=SWITCH_CURRENT)
    parameters |= power.driver(work, header, netlist, vdd=vdd,
                               fsw=DRIVER_FREQUENCY, duty=vout / vdd)
    parameters |= softstart.softstart(work, header, netlist, vdd=vdd)
    return parameters


def transistor_loop(work, header, netlist, vout_start):
    measure = spice.load_measure()
    params = {"iload": LOAD, "settle": LOOP_SETTLE, "span": LOOP_SPAN, "step": 1e-9,
              "vout_start": vout_start}
    run("loop", work, header, netlist, params)
    try:
        waves = measure.read_waves(Path(work) / "loop" / "waves.dat", measure.LOOP)
        return measure.loop_figures(waves, LOOP_SETTLE, LOOP_PERIODS)
    except measure.MeasureError as error:
        raise SimulationError(f"loop: {error}") from None


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"


def predict(parameters):
    """The model's figures at the loads of the loop rows, the start-up time and the curve."""
    state = equations.steady_state(parameters, LOAD)
    _, current_ripple = equations.ripple(state)
    loss, minor, supplied, delivered = equations.losses(parameters, state)
    budget = equations.dc_error_budget(parameters, state)
    figures = {
        "settle_us":                  1e6 * equations.startup_time(parameters, STARTUP_LOAD),
        "model_fsw_mhz":              1e-6 * state["frequency"],
        "model_fsw_first_order_mhz":  1e-6 * equations.frequency_first_order(parameters),
        "model_ramp_reach_mv":        1e3 * equations.ramp_reach(parameters),
        "model_inductor_ripple_ma":   1e3 * current_ripple,
        "model_power_out_mw":         1e3 * delivered,
        "model_power_balance_uw":     1e6 * (supplied - delivered - loss["inductor_dcr"] - loss["inductor_ac"]
                                             - loss["conduction"] - sum(minor.values())),
    }
    for load in ROW_LOADS:
        at = state if load == LOAD else equations.steady_state(parameters, load)
        tag = f"{1e3 * load:g}ma"
        figures[f"model_fsw_{tag}_mhz"] = 1e-6 * at["frequency"]
        figures[f"model_ripple_{tag}_mv"] = 1e3 * equations.ripple(at)[0]
        figures[f"model_efficiency_{tag}_pct"] = equations.efficiency(parameters, at)
        figures[f"model_vout_mean_{tag}_v"] = equations.mean(at, at["waves"]["vout"])
    figures |= {f"model_dc_{name}_pct": value for name, value in budget.items()}
    figures |= {f"model_loss_{name}_mw": 1e3 * value for name, value in (loss | minor).items()}
    curve = [(1e3 * load, equations.efficiency(parameters, equations.steady_state(parameters, load)))
             for load in CURVE_LOADS]
    return figures, loss, curve


def main():
    try:
        work, header, netlist, vdd, corner = environment()
        parameters = characterise(work, header, netlist, vdd)
        equations.check(parameters)
        figures, loss, curve = predict(parameters)

        # comparator noise over the loop's band, an estimate from .noise
        noise = comparator.noise(work, header, netlist, vdd=vdd, band_low=NOISE_LOW,
                                 band_high=1e6 * figures["model_fsw_mhz"])
        figures["model_noise_fb_estimate_uv"] = 1e6 * noise["noise_fb"]
        figures["model_noise_vout_estimate_uv"] = 1e6 * noise["noise_fb"] / parameters["ratio"]
        figures["block_rppd_noise_ratio"] = noise["rppd_noise_ratio"]

        loop = transistor_loop(work, header, netlist, figures["model_vout_mean_30ma_v"])
    except (SimulationError, equations.ParameterError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # The loop's own 3 us settle leaves the injection network's slow modes (Rr Cr, and Cc into
    # the divider) still moving the output a little, which frequency does not feel but ripple
    # and efficiency do, so only its frequency is compared here.
    figures["loop_fsw_mhz"] = loop["fsw_mhz"]
    figures["fsw_error_pct"] = 100 * abs(figures["model_fsw_mhz"] - loop["fsw_mhz"]) / loop["fsw_mhz"]

    for name, (label, scale) in BLOCK_FIGURES.items():
        figures[label] = scale * parameters[name]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    record = {"corner": corner, "commit": commit(), "parameters": parameters, "figures": figures,
              "losses_mw": {name: 1e3 * value for name, value in loss.items()},
              "efficiency_curve": {"iload_ma": [load for load, _ in curve],
                                   "efficiency_pct": [value for _, value in curve]}}
    (work / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
