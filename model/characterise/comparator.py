# ----------------------------------------------------------------------------
# comparator.py   comparator window, delays and noise through the core
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from model import spice
from model.spice import SimulationError

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# ---- trip deck stimulus ------------------------------------------------------
REF        = 0.6        # V, REF source
SLOW_SLOPE = 5e3        # V/s, static triangles
EN_AT      = 0.2e-6     # s, EN edge
WAKE       = 3e-6       # s, bias and comparator settled
EDGE       = 100e-9     # s, FB steps between segments
HOLD       = 0.5e-6     # s, after each delay ramp
SS_SETTLE  = 1.5e-6     # s, SS through 100 kohm onto REF
PARK_SPAN  = (-0.035, 0.035)   # V about REF, SS parked
RAMP_SPAN  = (-0.100, 0.100)   # V about REF, delay ramps
HAND_SPAN  = (-0.100, 0.000)   # V about REF, SS at REF
RUN_BEFORE = 0.030      # V of linear ramp ahead of a trip point

# ---- limits ------------------------------------------------------------------
WINDOW_RANGE = (5e-3, 150e-3)      # V
DELAY_RANGE  = (0.5e-9, 500e-9)    # s
VDD_SLIP     = 0.05                # V, VDDA pin against the corner's supply
RPPD_RATIO   = (0.8, 1.25)
PRE_LEVEL    = (0.1, 0.8)          # V, preamplifier outputs with the bias running

TRIP_PRINTED = ("vdda_pin", "ref_pin", "trip_upper", "trip_lower", "hand_upper", "hand_lower",
                "fb_cross_off", "cmp_fall", "fb_cross_on", "cmp_rise")


def trip_schedule(slope_rise, slope_fall):
    """Breakpoints of the FB source, as .param values for comparator_trip.sp."""
    if not (slope_rise > 0 and slope_fall > 0):
        raise ValueError(f"delay slopes must be positive, not {slope_rise} and {slope_fall}")

    park_low, park_high = (REF + offset for offset in PARK_SPAN)
    ramp_low, ramp_high = (REF + offset for offset in RAMP_SPAN)
    hand_low, hand_high = (REF + offset for offset in HAND_SPAN)

    t_park_top   = WAKE + (park_high - park_low) / SLOW_SLOPE
    t_park_end   = t_park_top + (park_high - park_low) / SLOW_SLOPE
    t_ramp_start = t_park_end + EDGE + HOLD
    t_rise_end   = t_ramp_start + (ramp_high - ramp_low) / slope_rise
    t_fall_start = t_rise_end + HOLD
    t_fall_end   = t_fall_start + (ramp_high - ramp_low) / slope_fall
    t_ss_step    = t_fall_end + HOLD
    t_hand_start = t_ss_step + SS_SETTLE
    t_hand_top   = t_hand_start + (hand_high - hand_low) / SLOW_SLOPE
    t_hand_end   = t_hand_top + (hand_high - hand_low) / SLOW_SLOPE

    return {
        "ref": REF, "en_at": EN_AT, "edge": EDGE,
        "park_low": park_low, "park_high": park_high,
        "ramp_low": ramp_low, "ramp_high": ramp_high,
        "hand_low": hand_low, "hand_high": hand_high,
        "t_wake": WAKE, "t_park_top": t_park_top, "t_park_end": t_park_end,
        "t_ramp_start": t_ramp_start, "t_rise_end": t_rise_end,
        "t_fall_start": t_fall_start, "t_fall_end": t_fall_end,
        "t_ss_step": t_ss_step, "t_hand_start": t_hand_start,
        "t_hand_top": t_hand_top, "t_hand_end": t_hand_end,
    }


def check_supply(vdda_pin, vdd):
    if not abs(vdda_pin - vdd) < VDD_SLIP:
        raise ValueError(f"VDDA pin at {vdda_pin:.4g} V, but the corner's supply is {vdd:.4g} V")


def trip_figures(printed, schedule, vdd):
    """Window, centre, hand-over and delays from what comparator_trip.sp printed."""
    if missing := [name for name in TRIP_PRINTED if name not in printed]:
        raise SimulationError(f"comparator_trip: no figure {', '.join(missing)}")
    value = {name: float(printed[name]) for name in TRIP_PRINTED}
    if not all(math.isfinite(number) for number in value.values()):
        raise ValueError(f"comparator_trip: figure not finite in {value}")
    check_supply(value["vdda_pin"], vdd)

    upper, lower = value["trip_upper"], value["trip_lower"]
    window = upper - lower
    midpoint = (upper + lower) / 2
    centre = midpoint - value["ref_pin"]
    handover = (value["hand_upper"] + value["hand_lower"]) / 2 - midpoint
    delay_off = value["cmp_fall"] - value["fb_cross_off"]
    delay_on = value["cmp_rise"] - value["fb_cross_on"]

    if not WINDOW_RANGE[0] <= window <= WINDOW_RANGE[1]:
        raise ValueError(f"window {1e3 * window:.4g} mV outside {WINDOW_RANGE[0] * 1e3:g} "
                         f"to {WINDOW_RANGE[1] * 1e3:g} mV")
    for name, delay in (("delay_off", delay_off), ("delay_on", delay_on)):
        if not DELAY_RANGE[0] <= delay <= DELAY_RANGE[1]:
            raise ValueError(f"{name} {1e9 * delay:.4g} ns outside {DELAY_RANGE[0] * 1e9:g} "
                             f"to {DELAY_RANGE[1] * 1e9:g} ns")
    if not handover < 0:
        raise ValueError(f"hand-over {1e3 * handover:.4g} mV is not below the parked midpoint")

    # A delay is only the comparator's while FB is still on its straight ramp, from well
    # before the trip point until CMP has switched.
    if upper - schedule["ramp_low"] < RUN_BEFORE or schedule["ramp_high"] - lower < RUN_BEFORE:
        raise SimulationError("comparator_trip: delay ramp starts too close to a trip point")
    if value["cmp_fall"] > schedule["t_rise_end"] or value["cmp_rise"] > schedule["t_fall_end"]:
        raise SimulationError("comparator_trip: CMP switched after its delay ramp had ended")

    return {"window": window, "centre": centre, "handover": handover,
            "delay_off": delay_off, "delay_on": delay_on}


def trip(work, header, netlist, vdd, slope_rise, slope_fall):
    schedule = trip_schedule(slope_rise, slope_fall)
    printed = spice.run("comparator_trip", work, header, netlist, schedule, TRIP_PRINTED)
    return trip_figures(printed, schedule, vdd)


# ---- noise -------------------------------------------------------------------

def rppd_ratio(printed):
    """Noise power of the rppd deck against 4kTR at its own temperature."""
    names = ("resistance", "temperature", "spot_frequency", "density")
    if missing := [name for name in names if name not in printed]:
        raise SimulationError(f"rppd_noise: no figure {', '.join(missing)}")
    resistance, temperature, density = (float(printed[name]) for name in
                                        ("resistance", "temperature", "density"))
    if not (resistance > 0 and density > 0 and temperature > -KELVIN):
        raise ValueError(f"rppd_noise: {resistance} ohm, {temperature} C, {density} V/rtHz")
    thermal = 4 * BOLTZMANN * (temperature + KELVIN) * resistance
    return density ** 2 / thermal


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no spectrum {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected 2")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, too few for a spectrum")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{path}: spectrum not finite")
    return frequency, density


def integrate_band(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if not 0 < low < high:
        raise ValueError(f"band {low} to {high} Hz")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("spectrum frequencies must rise and be positive")
    if np.any(density <= 0):
        raise ValueError("spectrum density must be positive")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                         f"does not cover {low:.4g} to {high:.4g} Hz")

    # Power density is interpolated log-log at the band edges and integrated over
    # ln f, which is exact for a 1/f spectrum on the simulator's decade grid.
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return math.sqrt(np.trapezoid(power * grid, np.log(grid)))


def preamp_gain(printed):
    """Magnitude of the preamplifier's differential gain from FB at 100 kHz."""
    if missing := [name for name in ("gain_real", "gain_imag") if name not in printed]:
        raise SimulationError(f"comparator_noise: no figure {', '.join(missing)}")
    real, imag = float(printed["gain_real"]), float(printed["gain_imag"])
    if not real < 0:
        raise ValueError(f"preamplifier gain {real:+.4g} from FB, expected inverting to pre_fb")
    return math.hypot(real, imag)


def check_preamp_levels(printed):
    for name in ("pre_fb", "pre_ref"):
        if name not in printed:
            raise SimulationError(f"comparator_noise: no figure {name}")
        if not PRE_LEVEL[0] <= printed[name] <= PRE_LEVEL[1]:
            raise SimulationError(f"comparator_noise: {name} at {printed[name]:.4g} V, "
                                  "the bias is not running")


def noise(work, header, netlist, vdd, band_low, band_high):
    rppd = spice.run("rppd_noise", work, header, netlist, {},
                     ("resistance", "temperature", "spot_frequency", "density"))
    ratio = rppd_ratio(rppd)
    if not RPPD_RATIO[0] <= ratio <= RPPD_RATIO[1]:
        raise SimulationError(f"rppd noise at {ratio:.3g} times 4kTR, the kit's resistors "
                              "cannot be trusted in a noise estimate")

    # The sweep runs past both band edges, because ngspice ends a decade sweep on
    # its last point below the stop frequency.
    params = {"ref": REF, "sweep_low": band_low / 1.25, "sweep_high": band_high * 1.25}
    printed = spice.run("comparator_noise", work, header, netlist, params,
                        ("vdda_pin", "pre_fb", "pre_ref", "gain_real", "gain_imag", "points"))
    check_supply(printed["vdda_pin"], vdd)
    check_preamp_levels(printed)
    gain = preamp_gain(printed)

    # This is an estimate: small-signal noise at balance, read at the preamplifier, so the
    # latch stage behind it and the board's noiseless source resistors add nothing.
    frequency, density = read_spectrum(Path(work) / "comparator_noise" / "noise.dat")
    if len(frequency) != int(printed["points"]):
        raise ValueError(f"spectrum has {len(frequency)} rows, the deck swept {printed['points']:g}")
    noise_fb = integrate_band(frequency, density, band_low, band_high)

    figures = {"rppd_noise_ratio": ratio, "noise_fb": noise_fb, "preamp_gain": gain}
    if not all(math.isfinite(number) and number > 0 for number in figures.values()):
        raise ValueError(f"comparator_noise: figure not finite or not positive in {figures}")
    return figures
