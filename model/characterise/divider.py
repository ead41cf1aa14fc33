# ----------------------------------------------------------------------------
# divider.py   divider ratio and ripple-injection network
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model import spice
from model.spice import SimulationError

VOUT         = 1.2     # V, held by the deck
FIT_TOP      = 200e3   # Hz, top of the lumped network's band
FIT_LIMIT    = 0.05    # worst relative error of the fit over that band
DELAY_BAND   = (0.5e6, 5e6)    # Hz, ramp delay
DELAY_LINE   = 0.05    # rad, largest departure of the phase from a pure delay
DELAY_RANGE  = (-0.1e-9, 100e-9)   # s
SUPPLY_SLIP  = 1e-3    # V, deck's supply against the corner's
AC_COLUMNS   = ("frequency", "h_real", "h_imag", "y_real", "y_imag")
ELEMENTS     = ("rr", "cr", "cc", "rth", "cfb")


# ---------------------------------------------------------------- reading

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    The first line must hold exactly the given names, every row a number under each, and the
    first column must rise on every row.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise ValueError(f"{path}: the first line must name the columns {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}, line {number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: too few rows ({len(rows)})")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} does not rise on every row")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_ac(path):
    """Frequency, FB/SW and the SW input admittance from the divider deck's ac.dat."""
    table = read_table(path, AC_COLUMNS)
    frequency = table["frequency"]
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive")
    transfer = table["h_real"] + 1j * table["h_imag"]
    admittance = table["y_real"] + 1j * table["y_imag"]
    if np.any(transfer == 0) or np.any(admittance == 0):
        raise ValueError(f"{path}: a response is zero")
    return frequency, transfer, admittance


# ---------------------------------------------------------------- network

def network(elements, frequency):
    """FB/SW and SW's input admittance of Rr, Cr, Cc and rth // cfb, with VOUT at AC ground."""
    rr, cr, cc, rth, cfb = elements
    s = 2j * np.pi * frequency
    z_fb = rth / (1 + s * rth * cfb)
    z_coupling = 1 / (s * cc) + z_fb
    z_a = 1 / (s * cr + 1 / z_coupling)
    transfer = z_a / (rr + z_a) * z_fb / z_coupling
    admittance = 1 / (rr + z_a)
    return transfer, admittance


def worst_relative_error(model, data):
    """Largest of abs(model - data) / abs(data) over every point."""
    model, data = np.asarray(model), np.asarray(data)
    if model.shape != data.shape or data.size == 0:
        raise ValueError("model and data must be the same non-empty shape")
    return float(np.max(np.abs(model - data) / np.abs(data)))


def first_guess(frequency, transfer, admittance, rth_dc):
    """Elements read off the asymptotes: Rr at the top of the band, Cr + Cc and Cc rth at the bottom."""
    omega = 2 * np.pi * frequency[0]
    rr = 1 / abs(admittance[-1])
    c_total = admittance[0].imag / omega
    cc = transfer[0].imag / omega / rth_dc
    cr = c_total - cc if c_total > 2 * cc else c_total / 2
    return np.array([rr, cr, cc, rth_dc, cc / 20])


def fit_network(frequency, transfer, admittance, rth_dc):
    """Least-squares fit of the five elements to both responses and the DC Thevenin resistance.

    Returns the elements as a dict and the fit's worst relative error.
    """
    frequency = np.asarray(frequency, float)
    if not rth_dc > 0:
        raise ValueError(f"Thevenin resistance {rth_dc} is not positive")

    # The two responses alone fix Cc rth well but the split between Cc and Cr poorly, because
    # Cc's share of SW's input admittance is a few per cent. Fitted to them alone, the drawn core
    # at typical gave rth 18 % and tau 9 % low, so the DC resistance is fitted as a third response.
    weight = np.sqrt(frequency.size)

    def residuals(log_elements):
        elements = np.exp(log_elements)
        model_transfer, model_admittance = network(elements, frequency)
        return np.concatenate([
            ((model_transfer - transfer) / np.abs(transfer)).view(float),
            ((model_admittance - admittance) / np.abs(admittance)).view(float),
            [weight * (elements[3] / rth_dc - 1)],
        ])

    guess = first_guess(frequency, transfer, admittance, rth_dc)
    if not np.all(np.isfinite(guess)) or np.any(guess <= 0):
        raise ValueError(f"responses give no positive first guess ({guess})")
    result = least_squares(residuals, np.log(guess), xtol=1e-12, ftol=1e-12, gtol=1e-12,
                           max_nfev=2000)
    if not result.success:
        raise ValueError(f"network fit did not converge: {result.message}")

    elements = np.exp(result.x)
    if not np.all(np.isfinite(elements)) or np.any(elements <= 0):
        raise ValueError(f"network fit gave a value that is not positive ({elements})")
    model_transfer, model_admittance = network(elements, frequency)
    worst = max(worst_relative_error(model_transfer, transfer),
                worst_relative_error(model_admittance, admittance),
                abs(elements[3] / rth_dc - 1))
    return dict(zip(ELEMENTS, (float(value) for value in elements))), worst


# ---------------------------------------------------------------- figures

def injection_network(frequency, transfer, admittance, rth_dc):
    """Elements fitted up to FIT_TOP, failing where the network misses a response by more than the limit."""
    band = frequency <= FIT_TOP
    if np.count_nonzero(band) < 10:
        raise ValueError(f"fewer than 10 points of the response below {FIT_TOP:g} Hz")
    elements, worst = fit_network(frequency[band], transfer[band], admittance[band], rth_dc)
    if worst > FIT_LIMIT:
        raise ValueError(f"injection network fits its responses only to {100 * worst:.1f} % "
                         f"from {frequency[0]:g} to {FIT_TOP:g} Hz")
    return elements


def ramp_delay(frequency, transfer, elements):
    """Delay of FB/SW behind the fitted network, as a phase line through zero over DELAY_BAND."""
    inside = (frequency >= DELAY_BAND[0]) & (frequency <= DELAY_BAND[1])
    if np.count_nonzero(inside) < 5:
        raise ValueError(f"fewer than 5 points of the response from {DELAY_BAND[0]:g} to {DELAY_BAND[1]:g} Hz")
    model, _ = network([elements[name] for name in ELEMENTS], frequency[inside])
    omega = 2 * np.pi * frequency[inside]
    lag = -np.unwrap(np.angle(transfer[inside] / model))
    delay = float(np.sum(omega * lag) / np.sum(omega ** 2))
    departure = float(np.max(np.abs(lag - omega * delay)))
    if departure > DELAY_LINE:
        raise ValueError(f"FB/SW departs from a delayed network by {departure:.3f} rad")
    low, high = DELAY_RANGE
    if not low <= delay <= high:
        raise ValueError(f"ramp delay {delay:.3g} s lies outside {low:g} to {high:g} s")
    return max(delay, 0.0)


def divider_figures(figures, path, vdd):
    """Ratio and network elements from the divider deck's printed figures and its ac.dat."""
    if missing := [name for name in ("ratio", "divider_current", "supply_v") if name not in figures]:
        raise SimulationError(f"divider: no figure {', '.join(missing)}")
    if abs(figures["supply_v"] - vdd) > SUPPLY_SLIP:
        raise SimulationError(f"divider: deck ran at {figures['supply_v']} V, not {vdd} V")

    ratio = figures["ratio"]
    if not 0 < ratio < 1:
        raise ValueError(f"divider ratio {ratio} lies outside 0 to 1")

    # VOUT's source carries the whole divider current, Rtop + Rbot = VOUT / I.
    current = -figures["divider_current"]
    if not current > 0:
        raise ValueError(f"divider current {current} A is not positive")
    rth_dc = ratio * (1 - ratio) * VOUT / current

    frequency, transfer, admittance = read_ac(path)
    elements = injection_network(frequency, transfer, admittance, rth_dc)

    # Above the fit's band the substrate capacitance along Rr delays the injected current. The
    # ramp at FB keeps its size but arrives later, which adds to the loop delay.
    delay = ramp_delay(frequency, transfer, elements)

    return {
        "ratio": ratio,
        **elements,
        "tau": elements["rr"] * elements["cr"],
        "tau_c": elements["cc"] * elements["rth"],
        "ramp_delay": delay,
    }


def divider(work, header, netlist, vdd):
    figures = spice.run("divider", work, header, netlist, {}, ["ratio", "divider_current", "supply_v"])
    return divider_figures(figures, Path(work) / "divider" / "ac.dat", vdd)
