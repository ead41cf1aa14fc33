# ----------------------------------------------------------------------------
# power.py   power switches and non-overlap driver figures
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from model import spice
from model.spice import SimulationError

SUPPLY_SLIP   = 1e-3              # V, deck's supply against the corner's
GATE_SLIP     = 0.02              # share of the supply, gate drive of an on switch
RESISTANCE    = (0.05, 20.0)      # ohm, on-resistance
BODY_DROP     = (0.2, 3.0)        # V, SW past a rail with both switches off
CAPACITANCE   = (0.1e-12, 1e-9)   # F, switch node
DEAD_RANGE    = (0.0, 50e-9)      # s
DELAY_RANGE   = (0.1e-9, 100e-9)  # s, CMP to SW
ENERGY_RANGE  = (1e-12, 1e-8)     # J a period
SETTLE        = 2e-6              # s, driver run before its window
LEAST_PERIODS = 4

SWITCH_FIGURES = ("rp_on", "vgs_p", "rn_on", "vgs_n", "v_dead_low", "v_dead_high",
                  "charge", "sw_start", "sw_end", "supply_v")
DRIVER_COLUMNS = ("gp", "gn", "sw", "vddp", "cmp", "drive_current", "drive_supply")


measure = spice.load_measure()
within = spice.within




# ---------------------------------------------------------------- switches

def switch_figures(figures, vdd):
    """On-resistances, dead-time drops and switch node capacitance from the switches deck."""
    if missing := [name for name in SWITCH_FIGURES if name not in figures]:
        raise SimulationError(f"switches: no figure {', '.join(missing)}")
    if abs(figures["supply_v"] - vdd) > SUPPLY_SLIP:
        raise SimulationError(f"switches: deck ran at {figures['supply_v']} V, not {vdd} V")
    for gate in ("vgs_p", "vgs_n"):
        if abs(figures[gate] - vdd) > GATE_SLIP * vdd:
            raise SimulationError(f"switches: {gate} = {figures[gate]:.4g} V, not the supply")

    # the charge step must run from 0 V to the supply
    if abs(figures["sw_start"]) > SUPPLY_SLIP or abs(figures["sw_end"] - vdd) > SUPPLY_SLIP:
        raise SimulationError(f"switches: SW stepped from {figures['sw_start']:.4g} V "
                              f"to {figures['sw_end']:.4g} V, not 0 to {vdd} V")

    return {
        "rp_on":       within("rp_on", figures["rp_on"], RESISTANCE),
        "rn_on":       within("rn_on", figures["rn_on"], RESISTANCE),
        "v_dead_low":  within("v_dead_low", figures["v_dead_low"], BODY_DROP),
        "v_dead_high": within("v_dead_high", figures["v_dead_high"], BODY_DROP),
        "csw":         within("csw", figures["charge"] / vdd, CAPACITANCE),
    }


def switches(work, header, netlist, vdd, current):
    if not current > 0:
        raise ValueError(f"switch current {current} A must be positive")
    figures = spice.run("switches", work, header, netlist, {"current": current}, SWITCH_FIGURES)
    return switch_figures(figures, vdd)


# ---------------------------------------------------------------- driver

def smallest(values):
    values = np.asarray(values, float)
    if values.size == 0:
        raise ValueError("no value to pick the smallest of")
    return float(values.min())


def preceding_delays(leading, trailing):
    """trailing - leading for each trailing event, paired with the last leading event before it."""
    leading, trailing = np.asarray(leading, float), np.asarray(trailing, float)
    if leading.size == 0 or trailing.size == 0:
        raise ValueError("an edge has no events to pair")
    index = np.searchsorted(leading, trailing, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before any event that could cause it")
    return trailing - leading[index]


def energy_per_period(time, power, period_starts):
    """Energy of power over the whole periods between the first and last period start, per period."""
    periods = len(period_starts) - 1
    if periods < 1:
        raise ValueError("no whole period to average over")
    first, last = period_starts[0], period_starts[-1]
    return measure.average(time, power, first, last) * (last - first) / periods


def driver_figures(path, vdd):
    """Dead times, driver delays and drive energy from the driver deck's waves.dat."""
    if not Path(path).is_file():
        raise SimulationError(f"driver: no waveform file {path}")
    try:
        waves = measure.read_waves(path, DRIVER_COLUMNS)
    except measure.MeasureError as error:
        raise ValueError(f"driver: {error}") from None
    time = waves["time"]
    if time[-1] <= SETTLE:
        raise ValueError(f"driver: run ends at {time[-1]:g} s, before its window")
    supply = measure.average(time, waves["vddp"], SETTLE, time[-1])
    if abs(supply - vdd) > 0.02 * vdd:
        raise SimulationError(f"driver: VDDP averaged {supply:.4g} V, not {vdd} V")

    # window of whole CMP periods
    half = waves["vddp"] / 2
    cmp_rise = measure.crossings(time, waves["cmp"], half, rising=True)
    cmp_fall = measure.crossings(time, waves["cmp"], half, rising=False)
    starts = cmp_rise[cmp_rise >= SETTLE]
    if len(starts) < LEAST_PERIODS + 1:
        raise ValueError(f"driver: {max(len(starts) - 1, 0)} whole periods after {SETTLE:g} s, "
                         f"{LEAST_PERIODS} needed")
    first, last = starts[0], starts[-1]
    inside = lambda events: events[(events >= first) & (events <= last)]

    try:
        rise, fall = measure.dead_times(waves, first, last)
    except measure.MeasureError as error:
        raise ValueError(f"driver: {error}") from None
    dead_rise, dead_fall = smallest(rise) * 1e-9, smallest(fall) * 1e-9
    if dead_rise <= 0 or dead_fall <= 0:
        raise ValueError(f"driver: the switches overlap (dead times {dead_rise:.3g} s and {dead_fall:.3g} s)")
    within("dead_rise", dead_rise, DEAD_RANGE)
    within("dead_fall", dead_fall, DEAD_RANGE)

    sw_rise = inside(measure.crossings(time, waves["sw"], half, rising=True))
    sw_fall = inside(measure.crossings(time, waves["sw"], half, rising=False))
    delay_on = float(np.mean(preceding_delays(cmp_rise, sw_rise)))
    delay_off = float(np.mean(preceding_delays(cmp_fall, sw_fall)))

    power = waves["drive_supply"] * waves["drive_current"]
    energy = energy_per_period(time, power, starts)

    return {
        "dead_rise":        dead_rise,
        "dead_fall":        dead_fall,
        "delay_driver_on":  within("delay_driver_on", delay_on, DELAY_RANGE),
        "delay_driver_off": within("delay_driver_off", delay_off, DELAY_RANGE),
        "drive_energy":     within("drive_energy", float(energy), ENERGY_RANGE),
    }


def driver(work, header, netlist, vdd, fsw, duty):
    if not fsw > 0 or not 0 < duty < 1:
        raise ValueError(f"CMP must have a positive frequency and a duty between 0 and 1 "
                         f"(fsw {fsw}, duty {duty})")
    spice.run("driver", work, header, netlist, {"fsw": fsw, "duty": duty})
    return driver_figures(Path(work) / "driver" / "waves.dat", vdd)
