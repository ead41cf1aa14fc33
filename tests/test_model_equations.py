# ----------------------------------------------------------------------------
# test_model_equations.py   converter equations against hand results
# ----------------------------------------------------------------------------

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import equations  # noqa: E402

# the plan's typical point: tau 6.5 us, window 40 mV, loop delay 30 ns, 3.3 V
TYPICAL = {
    "vin": 3.3, "ratio": 0.5, "rr": 325e3, "cr": 20e-12, "cc": 8e-12, "rth": 300e3,
    "cfb": 0.3e-12, "window": 0.040, "centre": 0.0, "handover": -0.030,
    "delay_off": 12e-9, "delay_on": 12e-9, "delay_driver_off": 8e-9, "delay_driver_on": 8e-9,
    "ramp_delay": 10e-9, "ss_ramp_delay": 1e-6,
    "dead_rise": 3e-9, "dead_fall": 3e-9, "drive_energy": 0.3e-9, "rp_on": 1.0, "rn_on": 0.63,
    "v_dead_low": 1.2, "v_dead_high": 0.7, "csw": 20e-12, "biasok_delay": 2e-6,
    "ss_release": 0.0, "ss_slope": 4.5e3, "iq": 120e-6,
}


def changed(**values):
    return TYPICAL | values


class FrequencyTest(unittest.TestCase):

    def test_first_order_at_the_typical_point(self):
        # 1.2 (1 - 1.2/3.3) / (6.5 us x 40 mV + 30 ns x 3.3 V) = 2.1271 MHz
        self.assertAlmostEqual(equations.frequency_first_order(TYPICAL) / 1e6, 2.1271, delta=0.002)

    def test_exact_meets_first_order_with_an_ideal_high_pass(self):
        ideal = changed(cc=8e-9, rth=300e6, cfb=1e-18)
        state = equations.steady_state(ideal, 0.03)
        first = equations.frequency_first_order(ideal)
        self.assertLess(abs(state["frequency"] - first) / first, 0.03)

    def test_wider_window_lowers_the_frequency(self):
        narrow = equations.steady_state(TYPICAL, 0.03)["frequency"]
        wide = equations.steady_state(changed(window=0.080), 0.03)["frequency"]
        self.assertGreater(narrow / wide, 1.6)
        self.assertLess(narrow / wide, 2.1)

    def test_inductor_ripple_follows_the_volt_seconds(self):
        state = equations.steady_state(TYPICAL, 0.03)
        _, current = equations.ripple(state)
        vout = 1.2
        expected = (3.3 - vout) * state["t_on"] / equations.BOARD["inductance"]
        self.assertLess(abs(current - expected) / expected, 0.03)


class DcErrorTest(unittest.TestCase):

    def test_centre_moves_the_output_by_the_divider_gain(self):
        base = equations.dc_error_budget(TYPICAL, equations.steady_state(TYPICAL, 0.03))
        shifted_parameters = changed(centre=0.010)
        shifted = equations.dc_error_budget(shifted_parameters, equations.steady_state(shifted_parameters, 0.03))
        # 10 mV at FB is 20 mV at VOUT, 1.667 % of 1.2 V
        self.assertAlmostEqual(shifted["total"] - base["total"], 1.6667, delta=0.02)
        self.assertAlmostEqual(shifted["centre"], 1.6667, delta=1e-3)

    def test_delay_overshoot_raises_the_output_above_twice_vout(self):
        budget = equations.dc_error_budget(TYPICAL, equations.steady_state(TYPICAL, 0.03))
        # (2.1 V x 30 ns - 1.2 V x 30 ns) / 6.5 us / 2 = 2.08 mV at FB, 0.347 %
        self.assertAlmostEqual(budget["overshoot"], 0.347, delta=0.01)
        self.assertGreater(budget["total"], 0)

    def test_parts_add_up_to_the_total(self):
        budget = equations.dc_error_budget(TYPICAL, equations.steady_state(TYPICAL, 0.03))
        parts = sum(value for name, value in budget.items() if name != "total")
        self.assertAlmostEqual(parts, budget["total"], places=9)


class LossTest(unittest.TestCase):

    def test_losses_add_up_to_input_less_output(self):
        state = equations.steady_state(TYPICAL, 0.03)
        loss, minor, supplied, delivered = equations.losses(TYPICAL, state)
        resistive = loss["inductor_dcr"] + loss["inductor_ac"] + loss["conduction"] + sum(minor.values())
        self.assertLess(abs(supplied - delivered - resistive) / supplied, 1e-4)

    def test_dcr_loss_is_rms_current_squared_times_dcr(self):
        state = equations.steady_state(TYPICAL, 0.03)
        loss, _, _, _ = equations.losses(TYPICAL, state)
        _, ripple = equations.ripple(state)
        # Irms^2 = I^2 + dI^2 / 12
        expected = 0.1 * (0.03 ** 2 + ripple ** 2 / 12)
        self.assertLess(abs(loss["inductor_dcr"] - expected) / expected, 0.03)

    def test_gate_drive_and_controller(self):
        state = equations.steady_state(TYPICAL, 0.03)
        loss, _, _, _ = equations.losses(TYPICAL, state)
        self.assertAlmostEqual(loss["gate_drive"], 0.3e-9 * state["frequency"], places=12)
        self.assertAlmostEqual(loss["controller"], 120e-6 * 3.3, places=12)

    def test_efficiency_near_the_plan_budget(self):
        value = equations.efficiency(TYPICAL, equations.steady_state(TYPICAL, 0.03))
        self.assertGreater(value, 78)
        self.assertLess(value, 86)

    def test_soft_rising_edge_costs_no_switch_node_charge(self):
        state = equations.steady_state(TYPICAL, 0.03)
        loss, _, _, _ = equations.losses(TYPICAL, state)
        hard = changed(dead_rise=1e-15, dead_fall=1e-15)
        hard_loss, _, _, _ = equations.losses(hard, equations.steady_state(hard, 0.03))
        self.assertAlmostEqual(loss["switch_node"], 0.0, places=9)
        expected = 20e-12 * 3.3 ** 2 * state["frequency"]
        self.assertLess(abs(hard_loss["switch_node"] - expected) / expected, 0.03)


class StartupTest(unittest.TestCase):

    def test_ramp_to_the_band_with_a_vanishing_hand_over(self):
        parameters = changed(handover=-1e-7)
        state = equations.steady_state(parameters, 0.01)
        # SS must reach 0.588 V: 0.588 / 4.5 mV/us = 130.67 us, after 2 us of bias, 1 us before
        # the ramp starts and a period
        expected = 2e-6 + 1e-6 + 0.588 / 4.5e3 + 1 / state["frequency"]
        self.assertAlmostEqual(equations.startup_time(parameters) * 1e6, expected * 1e6, delta=0.3)

    def test_hand_over_needs_ss_past_ref(self):
        slow = equations.startup_time(TYPICAL)
        quick = equations.startup_time(changed(handover=-1e-7))
        self.assertGreater(slow, quick)
        self.assertAlmostEqual(equations.effective_reference(TYPICAL, 0.6), 0.6 - 0.030, delta=1e-6)
        self.assertAlmostEqual(equations.effective_reference(TYPICAL, 2.0), 0.6, delta=1e-6)
        self.assertAlmostEqual(equations.effective_reference(TYPICAL, 0.3), 0.3, delta=1e-6)

    def test_ten_times_the_capacitor_misses_400_us(self):
        self.assertLess(equations.startup_time(TYPICAL), 400e-6)
        self.assertGreater(equations.startup_time(changed(ss_slope=450.0)), 1000e-6)


class ParameterTest(unittest.TestCase):

    def test_missing_parameter_fails(self):
        broken = dict(TYPICAL)
        del broken["window"]
        with self.assertRaisesRegex(equations.ParameterError, "window"):
            equations.steady_state(broken, 0.03)

    def test_garbled_parameters_fail(self):
        for name, value in (("rr", "325k"), ("cc", math.nan), ("iq", -1e-6), ("handover", 0.01),
                            ("ratio", 2.0), ("ss_slope", 0.0), ("dead_rise", True)):
            with self.subTest(name=name), self.assertRaises(equations.ParameterError):
                equations.startup_time(changed(**{name: value}))


if __name__ == "__main__":
    unittest.main()
