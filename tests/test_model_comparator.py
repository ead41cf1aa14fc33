# ----------------------------------------------------------------------------
# test_model_comparator.py   known answers for the comparator characterisation
# ----------------------------------------------------------------------------

import math
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402
from model.characterise import comparator  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECKS = ROOT / "model" / "decks"
SLOPE_RISE = 0.3e6
SLOPE_FALL = 0.18e6


def printed(case):
    return spice.parse_figures((CASES / case).read_text())


def deck_params(name):
    """Every name that a deck's braces use, less the header's vdd. Unit suffixes are not names."""
    text = (DECKS / name).read_text()
    names = set()
    for expression in re.findall(r"\{([^}]*)\}", text):
        names |= set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expression))
    return names - {"vdd"}


class Schedule(unittest.TestCase):

    def setUp(self):
        self.schedule = comparator.trip_schedule(SLOPE_RISE, SLOPE_FALL)

    def test_ramps_last_their_slopes(self):
        rise = self.schedule["t_rise_end"] - self.schedule["t_ramp_start"]
        fall = self.schedule["t_fall_end"] - self.schedule["t_fall_start"]
        self.assertAlmostEqual(rise, 0.2 / 0.3e6, delta=1e-12)
        self.assertAlmostEqual(fall, 0.2 / 0.18e6, delta=1e-12)

    def test_slopes_are_not_swapped(self):
        swapped = comparator.trip_schedule(SLOPE_FALL, SLOPE_RISE)
        rise = swapped["t_rise_end"] - swapped["t_ramp_start"]
        self.assertAlmostEqual(rise, 0.2 / 0.18e6, delta=1e-12)

    def test_ramp_levels_about_ref(self):
        self.assertAlmostEqual(self.schedule["ramp_low"], 0.5, delta=1e-12)
        self.assertAlmostEqual(self.schedule["ramp_high"], 0.7, delta=1e-12)

    def test_slow_triangle_at_five_mv_per_us(self):
        span = self.schedule["park_high"] - self.schedule["park_low"]
        rise = self.schedule["t_park_top"] - self.schedule["t_wake"]
        self.assertAlmostEqual(span / rise, 5e3, delta=1)
        span = self.schedule["hand_high"] - self.schedule["hand_low"]
        fall = self.schedule["t_hand_end"] - self.schedule["t_hand_top"]
        self.assertAlmostEqual(span / fall, 5e3, delta=1)

    def test_ramps_run_30_mv_before_any_trip_point_found(self):
        run = comparator.RUN_BEFORE
        self.assertLessEqual(self.schedule["ramp_low"], self.schedule["park_low"] - run)
        self.assertGreaterEqual(self.schedule["ramp_high"], self.schedule["park_high"] + run)

    def test_breakpoints_in_order(self):
        names = ["t_wake", "t_park_top", "t_park_end", "t_ramp_start", "t_rise_end",
                 "t_fall_start", "t_fall_end", "t_ss_step", "t_hand_start", "t_hand_top",
                 "t_hand_end"]
        times = [self.schedule[name] for name in names]
        self.assertEqual(times, sorted(times))
        self.assertGreater(self.schedule["t_wake"], self.schedule["en_at"])
        self.assertGreater(self.schedule["t_ramp_start"] - self.schedule["t_park_end"],
                           self.schedule["edge"])

    def test_non_positive_slope_raises(self):
        with self.assertRaises(ValueError):
            comparator.trip_schedule(-0.3e6, SLOPE_FALL)
        with self.assertRaises(ValueError):
            comparator.trip_schedule(SLOPE_RISE, 0)

    def test_deck_uses_only_scheduled_params(self):
        self.assertLessEqual(deck_params("comparator_trip.sp"), set(self.schedule))

    def test_noise_deck_params(self):
        self.assertLessEqual(deck_params("comparator_noise.sp"), {"ref", "sweep_low", "sweep_high"})
        self.assertEqual(deck_params("rppd_noise.sp"), set())


class TripFigures(unittest.TestCase):

    def setUp(self):
        self.schedule = comparator.trip_schedule(SLOPE_RISE, SLOPE_FALL)

    def figures(self, case, vdd=3.3):
        return comparator.trip_figures(printed(case), self.schedule, vdd)

    def test_known_answers(self):
        figures = self.figures("model_comparator_trip.log")
        self.assertAlmostEqual(figures["window"], 40e-3, delta=1e-9)
        self.assertAlmostEqual(figures["centre"], 2.0001e-3, delta=1e-9)
        self.assertAlmostEqual(figures["handover"], -30e-3, delta=1e-9)
        self.assertAlmostEqual(figures["delay_off"], 15e-9, delta=1e-13)
        self.assertAlmostEqual(figures["delay_on"], 20e-9, delta=1e-13)

    def test_missing_delay_raises(self):
        with self.assertRaises(spice.SimulationError):
            self.figures("model_comparator_trip_no_delay.log")

    def test_garbled_value_raises(self):
        with self.assertRaises(spice.SimulationError):
            self.figures("model_comparator_trip_garbled.log")

    def test_cmp_before_fb_raises(self):
        with self.assertRaises(ValueError):
            self.figures("model_comparator_trip_early.log")

    def test_other_supply_raises(self):
        with self.assertRaises(ValueError):
            self.figures("model_comparator_trip.log", vdd=3.0)

    def test_narrow_window_raises(self):
        values = printed("model_comparator_trip.log") | {"trip_lower": 0.619}
        with self.assertRaises(ValueError):
            comparator.trip_figures(values, self.schedule, 3.3)

    def test_handover_above_midpoint_raises(self):
        values = printed("model_comparator_trip.log") | {"hand_upper": 0.628, "hand_lower": 0.596}
        with self.assertRaises(ValueError):
            comparator.trip_figures(values, self.schedule, 3.3)

    def test_cmp_after_ramp_end_raises(self):
        values = printed("model_comparator_trip.log")
        values["cmp_fall"] = self.schedule["t_rise_end"] + 1e-9
        values["fb_cross_off"] = values["cmp_fall"] - 15e-9
        with self.assertRaises(spice.SimulationError):
            comparator.trip_figures(values, self.schedule, 3.3)

    def test_trip_point_near_ramp_start_raises(self):
        values = printed("model_comparator_trip.log") | {"trip_upper": 0.525, "trip_lower": 0.480,
                                                         "hand_upper": 0.49, "hand_lower": 0.45}
        with self.assertRaises(spice.SimulationError):
            comparator.trip_figures(values, self.schedule, 3.3)


class RppdNoise(unittest.TestCase):

    def test_thermal_floor_is_one(self):
        self.assertAlmostEqual(comparator.rppd_ratio(printed("model_comparator_rppd.log")), 1.0,
                               delta=1e-4)

    def test_double_power_is_two(self):
        values = printed("model_comparator_rppd.log")
        values["density"] *= math.sqrt(2)
        self.assertAlmostEqual(comparator.rppd_ratio(values), 2.0, delta=2e-4)

    def test_temperature_in_kelvin(self):
        values = printed("model_comparator_rppd.log") | {"temperature": 125.0}
        self.assertAlmostEqual(comparator.rppd_ratio(values), 300.15 / 398.15, delta=1e-4)

    def test_missing_density_raises(self):
        values = printed("model_comparator_rppd.log")
        del values["density"]
        with self.assertRaises(spice.SimulationError):
            comparator.rppd_ratio(values)

    def test_silent_resistor_raises(self):
        values = printed("model_comparator_rppd.log") | {"density": 0.0}
        with self.assertRaises(ValueError):
            comparator.rppd_ratio(values)


class Spectrum(unittest.TestCase):

    def test_white_band(self):
        frequency, density = comparator.read_spectrum(CASES / "model_comparator_white.dat")
        rms = comparator.integrate_band(frequency, density, 1e3, 2.1e6)
        self.assertAlmostEqual(rms / (20e-9 * math.sqrt(2.1e6 - 1e3)), 1.0, delta=2e-3)

    def test_flicker_band(self):
        frequency, density = comparator.read_spectrum(CASES / "model_comparator_flicker.dat")
        rms = comparator.integrate_band(frequency, density, 2e3, 3e6)
        self.assertAlmostEqual(rms / math.sqrt(1e-12 * math.log(3e6 / 2e3)), 1.0, delta=1e-6)

    def test_whole_file_band(self):
        frequency, density = comparator.read_spectrum(CASES / "model_comparator_white.dat")
        rms = comparator.integrate_band(frequency, density, 1e3, 1e7)
        self.assertAlmostEqual(rms / (20e-9 * math.sqrt(1e7 - 1e3)), 1.0, delta=2e-3)

    def test_band_past_spectrum_raises(self):
        frequency, density = comparator.read_spectrum(CASES / "model_comparator_white.dat")
        with self.assertRaises(ValueError):
            comparator.integrate_band(frequency, density, 500, 2.1e6)
        with self.assertRaises(ValueError):
            comparator.integrate_band(frequency, density, 1e3, 2e7)
        with self.assertRaises(ValueError):
            comparator.integrate_band(frequency, density, 2e6, 1e6)

    def test_garbled_row_raises(self):
        with self.assertRaises(ValueError):
            comparator.read_spectrum(CASES / "model_comparator_spectrum_garbled.dat")

    def test_short_row_raises(self):
        with self.assertRaises(ValueError):
            comparator.read_spectrum(CASES / "model_comparator_spectrum_short_row.dat")

    def test_one_row_raises(self):
        with self.assertRaises(ValueError):
            comparator.read_spectrum(CASES / "model_comparator_spectrum_one_row.dat")

    def test_missing_file_raises(self):
        with self.assertRaises(spice.SimulationError):
            comparator.read_spectrum(CASES / "model_comparator_no_such.dat")

    def test_frequencies_out_of_order_raise(self):
        frequency, density = comparator.read_spectrum(CASES / "model_comparator_white.dat")
        with self.assertRaises(ValueError):
            comparator.integrate_band(frequency[::-1], density, 1e3, 2.1e6)


class Preamplifier(unittest.TestCase):

    def test_gain_magnitude(self):
        gain = comparator.preamp_gain(printed("model_comparator_noise.log"))
        self.assertAlmostEqual(gain, math.hypot(2.351357605, 1.4402958624e-2), delta=1e-9)

    def test_non_inverting_gain_raises(self):
        values = printed("model_comparator_noise.log") | {"gain_real": 2.35}
        with self.assertRaises(ValueError):
            comparator.preamp_gain(values)

    def test_missing_gain_raises(self):
        values = printed("model_comparator_noise.log")
        del values["gain_imag"]
        with self.assertRaises(spice.SimulationError):
            comparator.preamp_gain(values)

    def test_levels_with_bias_running(self):
        comparator.check_preamp_levels(printed("model_comparator_noise.log"))

    def test_levels_with_bias_off_raise(self):
        values = printed("model_comparator_noise.log") | {"pre_fb": 0.0, "pre_ref": 0.0}
        with self.assertRaises(spice.SimulationError):
            comparator.check_preamp_levels(values)


if __name__ == "__main__":
    unittest.main()
