# ----------------------------------------------------------------------------
# softstart.py   BIASOK delay, soft-start ramp and controller current
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from model import spice
from model.spice import SimulationError

RELEASE_AT     = 0.5e-6   # s after BIASOK rises, SS as released
FIT_START      = 4e-6     # s after BIASOK rises, past the ramp's late start (2.4 us slow)
FIT_SPAN       = 8e-6     # s
FIT_RESIDUAL   = 0.01     # largest residual, as a share of the ramp's rise over the fit
CURRENT_SPAN   = 2e-6     # s, controller current at the end of the run
CURRENT_DRIFT  = 0.02     # between the last two spans
SLOPE_RANGE    = (10.0, 50e3)      # V/s, so that a ramp far slower than designed is still a figure
DELAY_RANGE    = (1e-9, 20e-6)     # s
CURRENT_RANGE  = (1e-6, 1e-3)      # A

COLUMNS = ("en", "vdda", "biasok", "ss", "cmp", "vdda_current")


measure = spice.load_measure()
within = spice.within




# ---------------------------------------------------------------- ramp

def line_fit(time, value, start, stop):
    """Straight line through value over [start, stop]: slope, intercept at start, largest residual."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if not time[0] <= start < stop <= time[-1] or np.count_nonzero(inside) < 3:
        raise ValueError(f"fit window {start:g} to {stop:g} s is not covered by the run")
    slope, intercept = np.polyfit(time[inside] - start, value[inside], 1)
    residual = value[inside] - (intercept + slope * (time[inside] - start))
    return float(slope), float(intercept), float(np.max(np.abs(residual)))


def first_crossing(time, signal, level, rising, after=0.0):
    events = measure.crossings(time, signal, level, rising)
    events = events[events >= after]
    if events.size == 0:
        direction = "rises" if rising else "falls"
        raise ValueError(f"signal never {direction} through its threshold after {after:g} s")
    return float(events[0])


# ---------------------------------------------------------------- figures

def softstart_figures(path, vdd):
    """BIASOK delay, SS release and slope and the controller current from waves.dat."""
    if not Path(path).is_file():
        raise SimulationError(f"softstart: no waveform file {path}")
    try:
        waves = measure.read_waves(path, COLUMNS)
    except measure.MeasureError as error:
        raise ValueError(f"softstart: {error}") from None
    time, half = waves["time"], waves["vdda"] / 2
    end = time[-1]
    if abs(waves["vdda"][-1] - vdd) > 0.02 * vdd:
        raise SimulationError(f"softstart: VDDA ends at {waves['vdda'][-1]:.4g} V, not {vdd} V")

    # EN to BIASOK
    enabled = first_crossing(time, waves["en"], half, rising=True)
    ready = first_crossing(time, waves["biasok"], half, rising=True, after=enabled)
    if np.any(measure.crossings(time, waves["biasok"], half, rising=False) > ready):
        raise ValueError("softstart: BIASOK falls again after it rose")

    # SS release and ramp
    release = float(np.interp(ready + RELEASE_AT, time, waves["ss"]))
    start = ready + FIT_START
    slope, intercept, residual = line_fit(time, waves["ss"], start, start + FIT_SPAN)
    if residual > FIT_RESIDUAL * abs(slope) * FIT_SPAN:
        raise ValueError(f"softstart: SS departs from a straight line by {1e3 * residual:.3g} mV")

    # IBSS must first lift its own node to the pass device's threshold, so the ramp starts
    # late. The line is traced back to the released level to give that lag.
    ramp_delay = start - (intercept - release) / slope - ready

    # controller current, once settled
    settled = end - 2 * CURRENT_SPAN
    if settled <= ready:
        raise ValueError("softstart: run ends too soon after BIASOK rises")
    cmp_late = waves["cmp"][time >= settled]
    if np.ptp(cmp_late) > 0.5 * vdd:
        raise ValueError("softstart: CMP switches while the controller current is measured")
    current = measure.average(time, waves["vdda_current"], end - CURRENT_SPAN, end)
    before = measure.average(time, waves["vdda_current"], settled, end - CURRENT_SPAN)
    if abs(current - before) > CURRENT_DRIFT * abs(current):
        raise ValueError(f"softstart: VDDA current still moves ({1e6 * before:.4g} to {1e6 * current:.4g} uA)")

    return {
        "biasok_delay":  within("biasok_delay", ready - enabled, DELAY_RANGE),
        "ss_release":    within("ss_release", release, (-0.1, vdd)),
        "ss_slope":      within("ss_slope", slope, SLOPE_RANGE),
        "ss_ramp_delay": within("ss_ramp_delay", ramp_delay, (-FIT_START, FIT_START)),
        "iq":            within("iq", current, CURRENT_RANGE),
    }


def softstart(work, header, netlist, vdd):
    spice.run("softstart", work, header, netlist, {})
    return softstart_figures(Path(work) / "softstart" / "waves.dat", vdd)
