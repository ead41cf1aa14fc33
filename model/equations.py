# ----------------------------------------------------------------------------
# equations.py   converter equations from block parameters
# ----------------------------------------------------------------------------
"""Frequency, ripple, DC error, losses and start-up time of the hysteretic buck.

Every function takes one dict of block parameters in SI units, as the characterisation at
a corner gives them (see REQUIRED), and the board's elements in BOARD.
"""

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, fsolve

VOUT_NOMINAL = 1.2
SETTLE_BAND = 0.02

# board of every bench: inductor with DCR and AC loss, output capacitor, reference
BOARD = {
    "inductance": 2.2e-6,
    "dcr":        0.1,
    "rac":        829.0,
    "cout":       4.7e-6,
    "esr":        10e-3,
    "vref":       0.6,
}

REQUIRED = {
    "vin":              "supply at VDDP, V",
    "ratio":            "divider ratio FB/VOUT",
    "rr":               "injection resistor, ohm",
    "cr":               "injection capacitor to VOUT, F",
    "cc":               "coupling capacitor to FB, F",
    "rth":              "divider's Thevenin resistance at FB, ohm",
    "cfb":              "FB's capacitance to ground, F",
    "window":           "comparator window at FB, V",
    "centre":           "midpoint of the trip points less REF, V",
    "handover":         "midpoint with SS at REF less midpoint with SS high, V",
    "delay_off":        "FB rising through the upper trip point to CMP falling, s",
    "delay_on":         "FB falling through the lower trip point to CMP rising, s",
    "delay_driver_off": "CMP falling to SW falling, s",
    "delay_driver_on":  "CMP rising to SW rising, s",
    "ramp_delay":       "lag of the injected ramp at FB behind SW, s",
    "dead_rise":        "dead time before MP turns on, s",
    "dead_fall":        "dead time before MN turns on, s",
    "drive_energy":     "driver energy from VDDP a period, J",
    "rp_on":            "MP on-resistance, ohm",
    "rn_on":            "MN on-resistance, ohm",
    "v_dead_low":       "SW below PGND while both switches are off, V",
    "v_dead_high":      "SW above VDDP while both switches are off, V",
    "csw":              "switch node charge over the supply, F",
    "biasok_delay":     "EN rising to BIASOK rising, s",
    "ss_release":       "SS just after the release, V",
    "ss_ramp_delay":    "BIASOK rising to SS starting to ramp, s",
    "ss_slope":         "SS slope after the release, V/s",
    "iq":               "controller current from VDDA, A",
}


class ParameterError(ValueError):
    pass


def check(parameters):
    """Every required parameter is there, finite, and of the sign its physics allows."""
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise ParameterError(f"missing parameter {', '.join(missing)}")
    for name in REQUIRED:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"parameter {name} is not a finite number: {value!r}")
    signed = {"centre", "handover", "ss_release", "ss_ramp_delay"}
    for name in REQUIRED:
        if name not in signed and parameters[name] <= 0:
            raise ParameterError(f"parameter {name} must be positive, not {parameters[name]}")
    if not 0.3 < parameters["ratio"] < 0.7:
        raise ParameterError(f"divider ratio {parameters['ratio']} is not near one half")
    if parameters["handover"] >= 0:
        raise ParameterError(f"hand-over shift {parameters['handover']} must be negative")


# ---------------------------------------------------------------- closed forms

def loop_delays(p):
    """Ramp, comparator and driver delay at each edge, s."""
    return (p["ramp_delay"] + p["delay_off"] + p["delay_driver_off"],
            p["ramp_delay"] + p["delay_on"] + p["delay_driver_on"])


def frequency_first_order(p, vout=VOUT_NOMINAL):
    """f = Vout (1 - Vout/Vin) / (tau Vh + td Vin), ideal ramp and no high-pass."""
    tau = p["rr"] * p["cr"]
    delay = sum(loop_delays(p)) / 2
    return vout * (1 - vout / p["vin"]) / (tau * p["window"] + delay * p["vin"])


def ramp_reach(p):
    """Largest ramp the high-pass lets through, Vin tau_c / tau, V at FB."""
    return p["vin"] * p["cc"] * p["rth"] / (p["rr"] * p["cr"])


# ---------------------------------------------------------------- switched network

class Network:
    """The power stage and the injection network as one linear system a switch state.

    State: inductor current, output capacitor voltage, Cr voltage (A - VOUT) and Cc
    voltage (A - FB). The switch node is the supply less MP's drop, or MN's drop below
    ground, and the load is a resistor. The injection network's few uA are left out of the
    power stage.
    """

    def __init__(self, p, iload):
        self.p = p
        self.rload = VOUT_NOMINAL / iload
        self.rdivider = p["rth"] / (p["ratio"] * (1 - p["ratio"]))
        self.modes = {on: self._affine(on) for on in (True, False)}

    def nodes(self, state, on):
        """Switch node, inductor's inner node, output and FB for a state."""
        p, board = self.p, BOARD
        current, vcap, vcr, vcc = state
        source, drop = (p["vin"], p["rp_on"]) if on else (0.0, p["rn_on"])

        # switch node, inductor's inner node and output, from the resistors around them:
        # the switch carries the inductor's current and the AC-loss resistor's
        dcr, rac, esr = board["dcr"], board["rac"], board["esr"]
        gload = 1 / self.rload + 1 / self.rdivider
        matrix = np.array([[1 + drop / rac, -drop / rac,   0],
                           [-dcr / rac,      1 + dcr / rac, -1],
                           [-1 / rac,        1 / rac,       1 / esr + gload]])
        vector = np.array([source - drop * current, dcr * current, current + vcap / esr])
        sw, inner, vout = np.linalg.solve(matrix, vector)
        fb = vout + vcr - vcc
        return sw, inner, vout, fb

    def derivative(self, state, on):
        p, board = self.p, BOARD
        current, vcap, vcr, vcc = state
        sw, inner, vout, fb = self.nodes(state, on)

        # power stage
        dcurrent = (sw - inner) / board["inductance"]
        dvcap = (vout - vcap) / board["esr"] / board["cout"]
        dvout = self._dvout(state, on, dcurrent, dvcap)

        # injection: Rr into node A, Cr to VOUT, Cc to FB; FB has the divider and its own C
        inject = (sw - (vout + vcr)) / p["rr"]
        matrix = np.array([[p["cr"], p["cc"]],
                           [-p["cfb"], p["cc"] + p["cfb"]]])
        vector = np.array([inject,
                           (fb - p["ratio"] * vout) / p["rth"] + p["cfb"] * dvout])
        dvcr, dvcc = np.linalg.solve(matrix, vector)
        return np.array([dcurrent, dvcap, dvcr, dvcc])

    def _dvout(self, state, on, dcurrent, dvcap):
        # VOUT is linear in the state, so its rate follows from the state's rates
        base = self.nodes(np.zeros(4), on)[2]
        gain_current = self.nodes(np.array([1.0, 0, 0, 0]), on)[2] - base
        gain_vcap = self.nodes(np.array([0, 1.0, 0, 0]), on)[2] - base
        return gain_current * dcurrent + gain_vcap * dvcap

    def _affine(self, on):
        """Matrix and offset of ds/dt = A s + b, from the derivative at unit states."""
        offset = self.derivative(np.zeros(4), on)
        columns = [self.derivative(unit, on) - offset for unit in np.eye(4)]
        return np.array(columns).T, offset

    def propagator(self, duration, on):
        """s(t) = transition @ s(0) + forced, exactly (matrix exponential)."""
        matrix, offset = self.modes[on]
        augmented = np.zeros((5, 5))
        augmented[:4, :4] = matrix
        augmented[:4, 4] = offset
        exponential = expm(augmented * duration)
        return exponential[:4, :4], exponential[:4, 4]

    def step(self, state, duration, on):
        transition, forced = self.propagator(duration, on)
        return transition @ state + forced

    def periodic_start(self, t_on, t_off):
        """State at the high side's turn-on that repeats after one period."""
        on_transition, on_forced = self.propagator(t_on, True)
        off_transition, off_forced = self.propagator(t_off, False)
        return np.linalg.solve(np.eye(4) - off_transition @ on_transition,
                               off_transition @ on_forced + off_forced)


def thresholds(p):
    """Upper and lower trip points at FB, V."""
    middle = BOARD["vref"] + p["centre"]
    return middle + p["window"] / 2, middle - p["window"] / 2


def steady_state(p, iload, samples=400):
    """Periodic steady state at a load: on and off times that meet both trip points.

    The high side turns off delay_off + delay_driver_off after FB rises through the upper
    trip point, and on again delay_on + delay_driver_on after FB falls through the lower.
    """
    check(p)
    network = Network(p, iload)
    upper, lower = thresholds(p)
    delay_off, delay_on = loop_delays(p)

    def mismatch(times):
        t_on, t_off = times
        if t_on <= delay_off or t_off <= delay_on:
            return [1.0, 1.0]
        start = network.periodic_start(t_on, t_off)
        at_upper = network.step(start, t_on - delay_off, True)
        at_off = network.step(start, t_on, True)
        at_lower = network.step(at_off, t_off - delay_on, False)
        return [network.nodes(at_upper, True)[3] - upper,
                network.nodes(at_lower, False)[3] - lower]

    period = 1 / frequency_first_order(p)
    duty = VOUT_NOMINAL / p["vin"]
    times, _, status, message = fsolve(mismatch, [duty * period, (1 - duty) * period],
                                       full_output=True, xtol=1e-10)
    if status != 1 or max(abs(x) for x in mismatch(times)) > 1e-6:
        raise ParameterError(f"no periodic steady state at {1e3 * iload:g} mA: {message}")
    t_on, t_off = times

    # waveforms over one period
    start = network.periodic_start(t_on, t_off)
    rows = []
    for on, duration, origin in ((True, t_on, start),
                                 (False, t_off, network.step(start, t_on, True))):
        # midpoints, so that the weighted sums are second-order exact
        for instant in (np.arange(samples) + 0.5) * duration / samples:
            state = network.step(origin, instant, on)
            rows.append((on, *state, *network.nodes(state, on)))
    table = np.array(rows, dtype=float)
    names = ("on", "current", "vcap", "vcr", "vcc", "sw", "inner", "vout", "fb")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    waves["weight"] = np.where(waves["on"] > 0.5, t_on, t_off) / samples
    return {"t_on": t_on, "t_off": t_off, "frequency": 1 / (t_on + t_off), "waves": waves,
            "iload": iload, "rload": network.rload, "rdivider": network.rdivider}


def mean(state, signal):
    waves = state["waves"]
    return float(np.sum(signal * waves["weight"]) / np.sum(waves["weight"]))


# ---------------------------------------------------------------- figures

def ripple(state):
    """VOUT peak to peak, V, and inductor ripple, A."""
    waves = state["waves"]
    return float(np.ptp(waves["vout"])), float(np.ptp(waves["current"]))


def dc_error_budget(p, state):
    """Each systematic share of the output's DC error, % of 1.2 V, and the exact total."""
    to_pct = 100 / p["ratio"] / VOUT_NOMINAL
    tau = p["rr"] * p["cr"]
    vout = mean(state, state["waves"]["vout"])
    delay_off, delay_on = loop_delays(p)
    rise = (p["vin"] - vout) / tau
    fall = vout / tau
    parts = {
        "divider":  100 * (BOARD["vref"] / p["ratio"] - VOUT_NOMINAL) / VOUT_NOMINAL,
        "centre":   p["centre"] * to_pct,
        "overshoot": (rise * delay_off - fall * delay_on) / 2 * to_pct,
    }
    total = 100 * (vout - VOUT_NOMINAL) / VOUT_NOMINAL
    parts["ramp_shape"] = total - sum(parts.values())
    parts["total"] = total
    return parts


def losses(p, state):
    """Loss breakdown, W, and the powers that they must balance."""
    waves, board = state["waves"], BOARD
    weight = waves["weight"] / np.sum(waves["weight"])
    frequency = state["frequency"]
    on = waves["on"] > 0.5
    through_ac = (waves["sw"] - waves["inner"]) / board["rac"]
    through_dcr = waves["current"] + through_ac
    capacitor = (waves["vout"] - waves["vcap"]) / board["esr"]
    inject = (waves["sw"] - waves["vout"] - waves["vcr"]) / p["rr"]

    peak = float(np.max(waves["current"]))
    valley = float(np.min(waves["current"]))
    swing = p["csw"] * p["vin"]

    def hard_share(current, dead):
        # share of the switch node's swing left for the switch, after the dead time's current
        return 1.0 if current <= 0 else max(0.0, 1 - current * dead / swing)

    rising_left = hard_share(-valley, p["dead_rise"])
    falling_left = hard_share(peak, p["dead_fall"])

    loss = {
        "inductor_dcr": float(np.sum(weight * board["dcr"] * through_dcr ** 2)),
        "inductor_ac":  float(np.sum(weight * through_ac ** 2 * board["rac"])),
        "conduction":   float(np.sum(weight * np.where(on, p["rp_on"], p["rn_on"]) * through_dcr ** 2)),
        "switch_node":  0.5 * p["csw"] * p["vin"] ** 2 * (rising_left ** 2 + falling_left ** 2) * frequency,
        "dead_time":    (p["v_dead_low"] * max(peak, 0) * p["dead_fall"]
                         + p["v_dead_high"] * max(-valley, 0) * p["dead_rise"]) * frequency,
        "gate_drive":   p["drive_energy"] * frequency,
        "controller":   p["iq"] * p["vin"],
    }
    minor = {
        "output_esr": float(np.sum(weight * board["esr"] * capacitor ** 2)),
        "divider":    float(np.sum(weight * waves["vout"] ** 2)) / state["rdivider"],
        "injection":  float(np.sum(weight * waves["sw"] * inject)),
    }
    supplied = float(np.sum(weight * np.where(on, p["vin"] * (through_dcr + inject), 0.0)))
    delivered = float(np.sum(weight * waves["vout"] ** 2)) / state["rload"]
    return loss, minor, supplied, delivered


def efficiency(p, state):
    loss, minor, _, delivered = losses(p, state)
    return 100 * delivered / (delivered + sum(loss.values()) + sum(minor.values()))


def effective_reference(p, ss):
    """Threshold that the comparator sees with SS beside REF, V at FB.

    The SS and REF devices match the FB device, so in square law the FB side's overdrive u0
    equals the root of the sum of the squares of the two parallel overdrives.
    """
    vref = BOARD["vref"]
    overdrive = -p["handover"] / (1 - 1 / math.sqrt(2))

    def balance(veff):
        ref_side = max(veff + overdrive - vref, 0.0) ** 2 + max(veff + overdrive - ss, 0.0) ** 2
        return ref_side - overdrive ** 2

    lowest = min(vref, ss) - overdrive
    return brentq(balance, lowest, min(vref, ss) + 1e-12, xtol=1e-9)


def startup_time(p, iload=0.01):
    """EN rising to VOUT within 2 % of its final value, s.

    The bias starts, SS lifts IBSS's node and then ramps from its released value, and VOUT
    follows the effective reference until it is within the band, one switching period behind.
    """
    check(p)
    state = steady_state(p, iload)
    vout_final = mean(state, state["waves"]["vout"])
    vref = BOARD["vref"]
    overdrive = -p["handover"] / (1 - 1 / math.sqrt(2))
    shortfall = SETTLE_BAND * vout_final * p["ratio"]
    if shortfall >= overdrive:
        ss_needed = vref - shortfall
    else:
        ss_needed = vref - shortfall + overdrive - math.sqrt(overdrive ** 2 - (overdrive - shortfall) ** 2)
    ramp = max(ss_needed - p["ss_release"], 0.0) / p["ss_slope"]
    return p["biasok_delay"] + p["ss_ramp_delay"] + ramp + 1 / state["frequency"]
