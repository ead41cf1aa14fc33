# ----------------------------------------------------------------------------
# test_model_power.py   known answers for the power characterisation
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.characterise import divider, power, softstart  # noqa: E402
from model.spice import SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3

TYPICAL = {"rr": 325e3, "cr": 20e-12, "cc": 8e-12, "rth": 300e3, "cfb": 0.3e-12}
FAST    = {"rr": 290e3, "cr": 22e-12, "cc": 8.8e-12, "rth": 175e3, "cfb": 0.6e-12}


def band():
    return np.logspace(3, 7, 81)


def write_table(folder, names, columns, filename="waves.dat"):
    path = Path(folder) / filename
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return path


def write_ac(folder, frequency, transfer, admittance):
    return write_table(folder, divider.AC_COLUMNS,
                       [frequency, transfer.real, transfer.imag, admittance.real, admittance.imag],
                       "ac.dat")


def edges(rises, falls, level, high, stop, edge=1e-9):
    """A wave between 0 and high whose edges cross level exactly at the given times."""
    points = [(0.0, 0.0 if len(rises) and (not len(falls) or rises[0] < falls[0]) else high)]
    events = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    for time, rising in events:
        start = time - (level / high if rising else (high - level) / high) * edge
        points += [(start, 0.0 if rising else high), (start + edge, high if rising else 0.0)]
    points.append((stop, points[-1][1]))
    return np.array(points).T


# ---------------------------------------------------------------- divider

class Network(unittest.TestCase):

    def recover(self, known):
        frequency = band()
        elements = [known[name] for name in divider.ELEMENTS]
        transfer, admittance = divider.network(elements, frequency)
        fitted = divider.injection_network(frequency, transfer, admittance, known["rth"])
        for name in divider.ELEMENTS:
            self.assertAlmostEqual(fitted[name] / known[name], 1.0, delta=0.01, msg=name)

    def test_recovers_typical_elements(self):
        self.recover(TYPICAL)

    def test_recovers_fast_corner_elements(self):
        self.recover(FAST)

    def test_response_of_no_such_network_fails(self):
        frequency = band()
        transfer, admittance = divider.network([TYPICAL[name] for name in divider.ELEMENTS], frequency)
        # a second pole in FB/SW that the network cannot make
        bent = transfer / (1 + 1j * frequency / 50e3)
        with self.assertRaises(ValueError):
            divider.injection_network(frequency, bent, admittance, TYPICAL["rth"])

    def test_wrong_thevenin_resistance_fails(self):
        frequency = band()
        transfer, admittance = divider.network([TYPICAL[name] for name in divider.ELEMENTS], frequency)
        with self.assertRaises(ValueError):
            divider.injection_network(frequency, transfer, admittance, 2 * TYPICAL["rth"])

    def test_ramp_delay_of_a_delayed_response(self):
        frequency = band()
        transfer, admittance = divider.network([TYPICAL[name] for name in divider.ELEMENTS], frequency)
        for delay in (0.0, 12e-9, 24e-9):
            delayed = transfer * np.exp(-2j * np.pi * frequency * delay)
            elements = divider.injection_network(frequency, delayed, admittance, TYPICAL["rth"])
            self.assertAlmostEqual(divider.ramp_delay(frequency, delayed, elements), delay, delta=0.3e-9)

    def test_ramp_delay_needs_a_delay(self):
        frequency = band()
        transfer, admittance = divider.network([TYPICAL[name] for name in divider.ELEMENTS], frequency)
        # a pole at 2 MHz lags by a phase that no single delay makes
        bent = transfer / (1 + 1j * frequency / 2e6)
        elements = divider.injection_network(frequency, transfer, admittance, TYPICAL["rth"])
        with self.assertRaises(ValueError):
            divider.ramp_delay(frequency, bent, elements)
        with self.assertRaises(ValueError):
            divider.ramp_delay(frequency[frequency < 0.6e6], transfer[frequency < 0.6e6], elements)

    def test_worst_error_in_either_order(self):
        data = np.array([1.0, 2.0, 4.0])
        for model in ([1.0, 2.0, 4.4], [1.1, 2.0, 4.0]):
            self.assertAlmostEqual(divider.worst_relative_error(np.array(model), data), 0.1)


class DividerFigures(unittest.TestCase):

    figures = {"ratio": 0.5, "divider_current": -1e-6, "supply_v": VDD}

    def test_figures_from_a_known_network(self):
        frequency = band()
        transfer, admittance = divider.network([TYPICAL[name] for name in divider.ELEMENTS], frequency)
        with tempfile.TemporaryDirectory() as folder:
            path = write_ac(folder, frequency, transfer, admittance)
            figures = divider.divider_figures(self.figures, path, VDD)
        self.assertAlmostEqual(figures["ratio"], 0.5)
        self.assertAlmostEqual(figures["rth"] / 300e3, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["tau"] / 6.5e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["tau_c"] / 2.4e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["ramp_delay"], 0.0, delta=0.1e-9)

    def test_missing_figure(self):
        for name in self.figures:
            partial = {key: value for key, value in self.figures.items() if key != name}
            with self.assertRaises(SimulationError):
                divider.divider_figures(partial, CASES / "model_power_ac_garbled.dat", VDD)

    def test_ratio_out_of_range(self):
        with self.assertRaises(ValueError):
            divider.divider_figures(self.figures | {"ratio": 1.5}, CASES / "no_such_file.dat", VDD)

    def test_other_supply(self):
        with self.assertRaises(SimulationError):
            divider.divider_figures(self.figures, CASES / "no_such_file.dat", 3.6)

    def test_missing_ac_file(self):
        with self.assertRaises(SimulationError):
            divider.divider_figures(self.figures, CASES / "no_such_file.dat", VDD)

    def test_garbled_ac_files(self):
        for name in ("model_power_ac_garbled.dat", "model_power_ac_short_row.dat",
                     "model_power_ac_no_header.dat", "model_power_ac_falling.dat"):
            with self.subTest(name), self.assertRaises(ValueError):
                divider.read_ac(CASES / name)


# ---------------------------------------------------------------- switches

class SwitchFigures(unittest.TestCase):

    figures = {"rp_on": 1.0, "vgs_p": 3.295, "rn_on": 0.63, "vgs_n": 3.3, "v_dead_low": 0.95,
               "v_dead_high": 0.84, "charge": 9.9e-12, "sw_start": 0.0, "sw_end": 3.3, "supply_v": 3.3}

    def test_known_figures(self):
        figures = power.switch_figures(self.figures, VDD)
        self.assertEqual(figures["rp_on"], 1.0)
        self.assertEqual(figures["rn_on"], 0.63)
        self.assertAlmostEqual(figures["csw"] / 3e-12, 1.0, places=9)

    def test_missing_figure(self):
        for name in self.figures:
            partial = {key: value for key, value in self.figures.items() if key != name}
            with self.assertRaises(SimulationError):
                power.switch_figures(partial, VDD)

    def test_switch_not_fully_on(self):
        with self.assertRaises(SimulationError):
            power.switch_figures(self.figures | {"vgs_n": 1.6}, VDD)

    def test_charge_step_short_of_supply(self):
        with self.assertRaises(SimulationError):
            power.switch_figures(self.figures | {"sw_end": 2.0}, VDD)

    def test_drop_of_wrong_sign(self):
        with self.assertRaises(ValueError):
            power.switch_figures(self.figures | {"v_dead_low": -0.95}, VDD)


# ---------------------------------------------------------------- driver

PERIOD = 0.5e-6
DUTY = 0.36


def driver_waves(dead_rise, dead_fall, delay_on=5e-9, delay_off=2.5e-9, count=12):
    """Driver waves with known edges. dead_rise and dead_fall are one a period or one for all."""
    dead_rise = np.broadcast_to(np.asarray(dead_rise, float), (count,))
    dead_fall = np.broadcast_to(np.asarray(dead_fall, float), (count,))
    cmp_rise = 0.2e-6 + PERIOD * np.arange(count)
    cmp_fall = cmp_rise + DUTY * PERIOD
    gn_fall = cmp_rise + 1e-9
    gp_fall = gn_fall + dead_rise
    gp_rise = cmp_fall + 1.5e-9
    gn_rise = gp_rise + dead_fall
    stop = cmp_rise[-1] + 0.2e-6

    grid = np.unique(np.concatenate([np.linspace(0, stop, 20001)] + [
        (events[:, None] + np.linspace(-3e-9, 3e-9, 13)[None, :]).ravel()
        for events in (cmp_rise, cmp_fall, gn_fall, gp_fall, gp_rise, gn_rise)]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    wave = lambda rises, falls, level: np.interp(grid, *edges(rises, falls, level, VDD, stop))

    # driver current, a 2 ns triangle of 0.1 A at every CMP rise on 1 mA
    current = np.full_like(grid, 1e-3)
    for start in cmp_rise:
        current += 0.1 * np.clip(1 - np.abs(grid - start - 1e-9) / 1e-9, 0, None)
    columns = {
        "gp": wave(gp_rise, gp_fall, VDD - 0.65),
        "gn": wave(gn_rise, gn_fall, 0.70),
        "sw": wave(cmp_rise + delay_on, cmp_fall + delay_off, VDD / 2),
        "vddp": np.full_like(grid, VDD),
        "cmp": wave(cmp_rise, cmp_fall, VDD / 2),
        "drive_current": current,
        "drive_supply": np.full_like(grid, VDD),
    }
    return grid, columns


def write_driver(folder, dead_rise=3e-9, dead_fall=4e-9, **options):
    grid, columns = driver_waves(dead_rise, dead_fall, **options)
    return write_table(folder, ("time",) + power.DRIVER_COLUMNS,
                       [grid] + [columns[name] for name in power.DRIVER_COLUMNS])


class Driver(unittest.TestCase):

    def test_known_edges_and_energy(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = power.driver_figures(write_driver(folder), VDD)
        self.assertAlmostEqual(figures["dead_rise"], 3e-9, delta=0.02e-9)
        self.assertAlmostEqual(figures["dead_fall"], 4e-9, delta=0.02e-9)
        self.assertAlmostEqual(figures["delay_driver_on"], 5e-9, delta=0.02e-9)
        self.assertAlmostEqual(figures["delay_driver_off"], 2.5e-9, delta=0.02e-9)
        self.assertAlmostEqual(figures["drive_energy"] / (VDD * (0.1e-9 + 1e-3 * PERIOD)), 1.0, delta=0.005)

    def test_smallest_dead_time_early_or_late(self):
        for position in (5, 9):
            rise = np.full(12, 3e-9)
            rise[position] = 2e-9
            with tempfile.TemporaryDirectory() as folder:
                figures = power.driver_figures(write_driver(folder, dead_rise=rise), VDD)
            self.assertAlmostEqual(figures["dead_rise"], 2e-9, delta=0.02e-9)
            self.assertAlmostEqual(figures["dead_fall"], 4e-9, delta=0.02e-9)

    def test_overlap_fails(self):
        fall = np.full(12, 4e-9)
        fall[7] = -1e-9
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                power.driver_figures(write_driver(folder, dead_fall=fall), VDD)

    def test_smallest_in_either_order(self):
        for values in ([2.0, 3.0], [3.0, 2.0]):
            self.assertEqual(power.smallest(values), 2.0)
        with self.assertRaises(ValueError):
            power.smallest([])

    def test_delays_pair_with_the_preceding_event(self):
        np.testing.assert_allclose(power.preceding_delays([0.0, 10.0, 20.0], [3.0, 13.0, 24.0]), [3.0, 3.0, 4.0])
        with self.assertRaises(ValueError):
            power.preceding_delays([5.0, 10.0], [3.0, 13.0])
        with self.assertRaises(ValueError):
            power.preceding_delays([], [3.0])

    def test_missing_and_garbled_waves(self):
        with self.assertRaises(SimulationError):
            power.driver_figures(CASES / "no_such_file.dat", VDD)
        for name in ("model_power_driver_garbled.dat", "model_power_driver_no_column.dat"):
            with self.subTest(name), self.assertRaises(ValueError):
                power.driver_figures(CASES / name, VDD)


# ---------------------------------------------------------------- soft-start

def softstart_waves(ramp_at=2.6e-6, slope=4.5e3, current_end=100e-6, cmp_toggle=False, stop=20e-6):
    """EN rising at 1 us, BIASOK at 1.3 us, SS from 0.5 mV creeping at 1 mV/us until ramp_at, then at slope."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 4001), 1e-6 + np.linspace(-2e-8, 2e-8, 9),
                                     1.3e-6 + np.linspace(-2e-8, 2e-8, 9)]))
    en = np.interp(time, *edges([1e-6], [], VDD / 2, VDD, stop, edge=10e-9))
    biasok = np.interp(time, *edges([1.3e-6], [], VDD / 2, VDD, stop, edge=10e-9))
    ss = 0.5e-3 + 1e3 * np.clip(np.minimum(time, ramp_at) - 1.3e-6, 0, None) + slope * np.clip(time - ramp_at, 0, None)
    cmp = np.where(time > 7.5e-6, VDD, 0.0)
    if cmp_toggle:
        cmp = np.where((time > 17e-6) & (time < 18e-6), 0.0, cmp)
    current = np.where(time > 1e-6, 100e-6, 0.0) + (current_end - 100e-6) * np.clip(time - 17e-6, 0, None) / 3e-6
    return time, {"en": en, "vdda": np.full_like(time, VDD), "biasok": biasok, "ss": ss,
                  "cmp": cmp, "vdda_current": current}


def write_softstart(folder, **options):
    time, columns = softstart_waves(**options)
    return write_table(folder, ("time",) + softstart.COLUMNS, [time] + [columns[name] for name in softstart.COLUMNS])


class SoftStart(unittest.TestCase):

    def test_known_ramp(self):
        with tempfile.TemporaryDirectory() as folder:
            figures = softstart.softstart_figures(write_softstart(folder), VDD)
        self.assertAlmostEqual(figures["biasok_delay"], 0.3e-6, delta=1e-9)
        self.assertAlmostEqual(figures["ss_release"], 1.0e-3, delta=1e-6)
        self.assertAlmostEqual(figures["ss_slope"] / 4.5e3, 1.0, delta=1e-4)
        # the line from 1.8 mV at 2.6 us passes 1.0 mV 0.178 us earlier
        self.assertAlmostEqual(figures["ss_ramp_delay"], 1.3e-6 - 0.8e-3 / 4.5e3, delta=1e-9)
        self.assertAlmostEqual(figures["iq"], 100e-6, delta=1e-9)

    def test_line_fit_of_known_slopes(self):
        time = np.linspace(0, 10e-6, 101)
        for slope in (4.5e3, 9e3, -4.5e3):
            fitted, intercept, residual = softstart.line_fit(time, 0.2 + slope * time, 2e-6, 8e-6)
            self.assertAlmostEqual(fitted / slope, 1.0, places=9)
            self.assertAlmostEqual(intercept, 0.2 + slope * 2e-6, places=9)
            self.assertLess(residual, 1e-12)

    def test_line_fit_outside_run(self):
        time = np.linspace(0, 10e-6, 101)
        with self.assertRaises(ValueError):
            softstart.line_fit(time, time, 5e-6, 12e-6)

    def test_knee_in_fit_window_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                softstart.softstart_figures(write_softstart(folder, ramp_at=8e-6), VDD)

    def test_unsettled_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                softstart.softstart_figures(write_softstart(folder, current_end=120e-6), VDD)

    def test_cmp_switching_late_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                softstart.softstart_figures(write_softstart(folder, cmp_toggle=True), VDD)

    def test_missing_and_garbled_waves(self):
        with self.assertRaises(SimulationError):
            softstart.softstart_figures(CASES / "no_such_file.dat", VDD)
        with self.assertRaises(ValueError):
            softstart.softstart_figures(CASES / "model_power_softstart_garbled.dat", VDD)


if __name__ == "__main__":
    unittest.main()
