# ----------------------------------------------------------------------------
# test_measure.py   known answers for the loop bench measurements
# ----------------------------------------------------------------------------

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDDP = 3.3
EDGE = 1e-9


def falling(events, level, high=VDDP, edge=EDGE):
    """Breakpoints of a falling edge that crosses level exactly at each event time."""
    start = events - (high - level) / high * edge
    return [(t, high) for t in start] + [(t + edge, 0.0) for t in start]


def rising(events, level, high=VDDP, edge=EDGE):
    start = events - level / high * edge
    return [(t, 0.0) for t in start] + [(t + edge, high) for t in start]


def square(falls, rises, first_high, stop):
    """A piecewise-linear wave from its edges' breakpoints, sampled on its own corners."""
    points = sorted(falls + rises)
    times = np.array([0.0] + [t for t, _ in points] + [stop])
    values = np.array([VDDP if first_high else 0.0] + [v for _, v in points] + [points[-1][1]])
    return times, values


def converter(spans, dead_rise, dead_fall, duty=0.36, stop=None):
    """Waves of a switching cycle: GN falls, dead_rise, GP falls (SW rises), on time, GP rises,
    dead_fall, GN rises. spans are the periods in s; dead times in ns, one a cycle or one for all."""
    count = len(spans)
    starts = 1e-6 + np.concatenate(([0.0], np.cumsum(spans)[:-1]))
    dead_rise = np.broadcast_to(np.asarray(dead_rise, float) * 1e-9, (count,))
    dead_fall = np.broadcast_to(np.asarray(dead_fall, float) * 1e-9, (count,))
    stop = stop or starts[-1] + spans[-1] + 0.5e-6
    gp_fall = starts
    gp_rise = starts + duty * np.asarray(spans)
    gn_fall = gp_fall - dead_rise
    gn_rise = gp_rise + dead_fall
    grid = np.unique(np.concatenate([np.linspace(0, stop, 40001)] + [
        np.concatenate([events - 2 * EDGE, events - EDGE, events, events + EDGE, events + 2 * EDGE])
        for events in (gp_fall, gp_rise, gn_fall, gn_rise)]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    gp = np.interp(grid, *square(falling(gp_fall, VDDP - 0.65), rising(gp_rise, VDDP - 0.65), True, stop))
    gn = np.interp(grid, *square(falling(gn_fall, 0.70), rising(gn_rise, 0.70), True, stop))
    sw = np.interp(grid, *square(falling(gp_rise, VDDP / 2), rising(gp_fall, VDDP / 2), False, stop))
    return {"time": grid, "gp": gp, "gn": gn, "sw": sw, "vddp": np.full_like(grid, VDDP)}


def loop_waves(vout_mean=1.2, ripple=0.010, **options):
    waves = converter([0.5e-6] * 30, 3.0, 5.0, **options)
    time = waves["time"]
    phase = (time / 0.5e-6) % 1
    triangle = np.where(phase < 0.5, phase, 1 - phase) * 2 - 0.5
    waves |= {
        "vout": vout_mean + ripple * triangle,
        "vdda": np.full_like(time, 3.3),
        "ivdda": np.full_like(time, 100e-6),
        "ivddp": np.full_like(time, 0.0140),
        "iout": np.full_like(time, 0.030),
        "fb": 0.6 + 0.030 * triangle,
        "ss": np.full_like(time, 2.8),
        "vref": np.full_like(time, 0.6),
    }
    return waves


def write(waves, folder, names=None):
    names = names or list(waves)
    path = Path(folder) / "waves.dat"
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


def run_main(arguments):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = measure.main(arguments)
    return code, out.getvalue(), err.getvalue()


class Primitives(unittest.TestCase):

    def test_crossing_times_and_direction(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
        np.testing.assert_allclose(measure.crossings(time, signal, 0.5, rising=True), [0.25, 2.25])
        np.testing.assert_allclose(measure.crossings(time, signal, 0.5, rising=False), [1.75, 3.75])

    def test_average_is_time_weighted(self):
        time = np.array([0.0, 1.0, 1.1, 4.0])
        signal = np.array([1.0, 1.0, 3.0, 3.0])
        self.assertAlmostEqual(measure.average(time, signal, 0.0, 4.0), (1 + 0.2 + 2.9 * 3) / 4, places=9)
        self.assertAlmostEqual(measure.average(time, signal, 2.0, 3.0), 3.0)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, signal, 2.0, 5.0)

    def test_edge_figure_reports_largest_past_limit_in_either_order(self):
        for values in ([3.0, 3.5, 12.0], [12.0, 3.5, 3.0]):
            self.assertEqual(measure.edge_figure(np.array(values)), 12.0)
        for values in ([3.0, 3.5, 8.0], [8.0, 3.5, 3.0]):
            self.assertEqual(measure.edge_figure(np.array(values)), 3.0)


class Switching(unittest.TestCase):

    def test_frequency_and_unequal_dead_times(self):
        figures = measure.switching_figures(converter([0.5e-6] * 30, 3.0, 5.0), settle=1e-6)
        self.assertAlmostEqual(figures["fsw_mhz"], 2.0, places=3)
        self.assertAlmostEqual(figures["dead_rise_ns"], 3.0, places=2)
        self.assertAlmostEqual(figures["dead_fall_ns"], 5.0, places=2)
        self.assertEqual(figures["overlap_ns"], 0.0)
        self.assertAlmostEqual(figures["period_spread_pct"], 0.0, places=3)

    def test_period_spread_in_both_orders(self):
        for spans in ([0.48e-6, 0.52e-6] * 15, [0.52e-6, 0.48e-6] * 15):
            figures = measure.switching_figures(converter(spans, 3.0, 5.0), settle=1e-6)
            self.assertAlmostEqual(figures["period_spread_pct"], 8.0, delta=0.05)
            self.assertAlmostEqual(figures["fsw_mhz"], 2.0, places=2)

    def test_long_dead_time_in_one_cycle_is_reported(self):
        for position in (2, 25):
            rise = np.full(30, 3.0)
            rise[position] = 12.0
            figures = measure.switching_figures(converter([0.5e-6] * 30, rise, 5.0), settle=1e-6)
            self.assertAlmostEqual(figures["dead_rise_ns"], 12.0, places=2)
            self.assertAlmostEqual(figures["dead_rise_largest_ns"], 12.0, places=2)
            self.assertAlmostEqual(figures["dead_fall_ns"], 5.0, places=2)

    def test_shortest_dead_time_within_limit(self):
        fall = np.full(30, 6.0)
        fall[10] = 2.0
        figures = measure.switching_figures(converter([0.5e-6] * 30, 3.0, fall), settle=1e-6)
        self.assertAlmostEqual(figures["dead_fall_ns"], 2.0, places=2)
        self.assertAlmostEqual(figures["dead_fall_largest_ns"], 6.0, places=2)

    def test_overlap_is_negative_dead_time(self):
        fall = np.full(30, 5.0)
        fall[12] = -2.0
        figures = measure.switching_figures(converter([0.5e-6] * 30, 3.0, fall), settle=1e-6)
        self.assertAlmostEqual(figures["overlap_ns"], 2.0, places=2)
        self.assertAlmostEqual(figures["dead_fall_ns"], -2.0, places=2)

    def test_too_few_periods_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.switching_figures(converter([0.5e-6] * 10, 3.0, 5.0), settle=1e-6)


class Loop(unittest.TestCase):

    def test_known_loop_figures(self):
        figures = measure.loop_figures(loop_waves(), settle=1e-6)
        self.assertAlmostEqual(figures["vout_error_pct"], 0.0, places=3)
        self.assertAlmostEqual(figures["ripple_mv"], 10.0, places=1)
        self.assertAlmostEqual(figures["iq_controller_ua"], 100.0, places=3)
        self.assertAlmostEqual(figures["efficiency_pct"], 100 * 0.036 / (3.3 * 100e-6 + 3.3 * 0.014), places=2)
        self.assertAlmostEqual(figures["fb_ramp_mv"], 30.0, places=1)
        self.assertAlmostEqual(figures["ss_ref_v"], 2.2, places=6)

    def test_ripple_leaves_out_a_drift(self):
        waves = loop_waves()
        waves["vout"] = waves["vout"] + 0.004 * waves["time"] / waves["time"][-1]
        figures = measure.loop_figures(waves, settle=1e-6)
        self.assertAlmostEqual(figures["ripple_mv"], 10.0, delta=0.2)

    def test_ripple_is_the_largest_period(self):
        for position in (3, 25):
            waves = loop_waves()
            time = waves["time"]
            inside = (time >= 1e-6 + position * 0.5e-6) & (time < 1e-6 + (position + 1) * 0.5e-6)
            waves["vout"] = np.where(inside, 1.2 + 2 * (waves["vout"] - 1.2), waves["vout"])
            figures = measure.loop_figures(waves, settle=1e-6)
            self.assertAlmostEqual(figures["ripple_mv"], 20.0, delta=0.2)

    def test_stored_energy_counts_as_delivered(self):
        # VOUT rises 2 mV over the window into 4.7 uF: about 0.2 mW more delivered either way up
        for sign in (1, -1):
            waves = loop_waves()
            time = waves["time"]
            waves["vout"] = waves["vout"] + sign * 0.002 * time / time[-1]
            first, last, _ = measure.periods(waves, 1e-6)
            start, stop = np.interp([first, last], time, waves["vout"])
            stored = 0.5 * 4.7e-6 * (stop ** 2 - start ** 2) / (last - first)
            plain = measure.loop_figures(waves, settle=1e-6)
            counted = measure.loop_figures(waves, settle=1e-6, cout=4.7e-6)
            power_in = 3.3 * 100e-6 + 3.3 * 0.014
            self.assertAlmostEqual(counted["efficiency_pct"] - plain["efficiency_pct"], 100 * stored / power_in, places=6)
            self.assertGreater(sign * stored, 0.15e-3)

    def test_bad_output_capacitance(self):
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(loop_waves(), settle=1e-6, cout=0.0)

    def test_error_is_unsigned_and_not_halved(self):
        for level in (1.17, 1.23):
            figures = measure.loop_figures(loop_waves(vout_mean=level), settle=1e-6)
            self.assertAlmostEqual(figures["vout_error_pct"], 2.5, places=2)

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(loop_waves(), folder)
            code, out, _ = run_main(["loop", "--settle", "1e-6", "--file", str(path)])
        self.assertEqual(code, 0)
        printed = dict(line.split(" = ") for line in out.strip().split("\n"))
        self.assertAlmostEqual(float(printed["fsw_mhz"]), 2.0, places=3)
        self.assertAlmostEqual(float(printed["dead_fall_ns"]), 5.0, places=2)


class BadInput(unittest.TestCase):

    def expect_failure(self, arguments):
        code, out, err = run_main(arguments)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("measure.py:", err)

    def test_missing_file(self):
        self.expect_failure(["loop", "--file", str(CASES / "no_such_file.dat")])

    def test_garbled_value(self):
        self.expect_failure(["switching", "--file", str(CASES / "garbled_value.dat")])

    def test_short_row(self):
        self.expect_failure(["switching", "--file", str(CASES / "short_row.dat")])

    def test_no_header(self):
        self.expect_failure(["switching", "--file", str(CASES / "no_header.dat")])

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            waves = loop_waves()
            path = write(waves, folder, [name for name in waves if name != "ivddp"])
            self.expect_failure(["loop", "--settle", "1e-6", "--file", str(path)])

    def test_time_going_back(self):
        self.expect_failure(["switching", "--file", str(CASES / "time_reversed.dat")])


if __name__ == "__main__":
    unittest.main()
