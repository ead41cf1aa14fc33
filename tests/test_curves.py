# ----------------------------------------------------------------------------
# test_curves.py   known answers for the datasheet curve script
# ----------------------------------------------------------------------------

import io
import json
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import curves  # noqa: E402

CASES = ROOT / "tests" / "cases"
MODELS = [CASES / f"curves_model_{corner}.json" for corner in ["typical", "slow", "fast"]]
SIGNOFF = CASES / "curves_signoff"
SOURCE = "extracted layout (cb_core) and schematic (cb_softstart, cb_nonoverlap, cb_power)"
RELEASE = 2e-6


# ---------------------------------------------------------------- synthetic waves

def write_waves(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")


def startup_waves(tau=20e-6, stop=252e-6, bump=None):
    """VOUT rising as 1.2 (1 - exp(-t / tau)) from EN's release; bump = (start, stop, volts) adds a
    late excursion."""
    time = np.linspace(0, stop, 252001)
    after = np.clip(time - RELEASE, 0, None)
    vout = np.where(time < RELEASE, 0.0, 1.2 * (1 - np.exp(-after / tau)))
    if bump:
        vout = vout + np.where((time >= bump[0]) & (time <= bump[1]), bump[2], 0.0)
    en = np.interp(time, [0, RELEASE, RELEASE + 10e-9, stop], [0, 0, 3.3, 3.3])
    return {"time": time, "vout": vout, "il": 0.1 * np.sin(2e6 * 2 * np.pi * time) * (time > RELEASE),
            "ss": np.minimum(after * 4.5e3, 3.3), "en": en}


def load_waves(first, second, rise=20e-6, fall=60e-6, scale=2e-6):
    """VOUT moved by a decaying dip or bump after each load edge: first after the rise, second
    after the fall, each a peak in volts, decaying with time constant scale."""
    time = np.linspace(10e-6, 100e-6, 90001)
    iout = np.interp(time, [0, rise, rise + 1e-6, fall, fall + 1e-6, 1], [5e-3, 5e-3, 50e-3, 50e-3, 5e-3, 5e-3])
    vout = np.full_like(time, 1.2)
    vout += np.where(time > rise, first * np.exp(-(time - rise) / scale), 0.0)
    vout += np.where(time > fall, second * np.exp(-(time - fall) / scale), 0.0)
    return {"time": time, "vout": vout, "iout": iout}


def steady_waves(frequency=2e6, periods=8, ripple=8e-3, il_ripple=0.16):
    time = np.linspace(0, periods / frequency, periods * 2000 + 1) + 20e-6
    phase = ((time - 20e-6) * frequency + 0.75) % 1
    triangle = np.where(phase < 0.36, phase / 0.36, (1 - phase) / 0.64) - 0.5
    sw = np.where(phase < 0.36, 3.3, 0.0)
    return {"time": time, "vout": 1.2 + ripple * triangle, "sw": sw, "il": 0.03 + il_ripple * triangle,
            "fb": 0.6 + 0.04 * triangle, "vddp": np.full_like(time, 3.3)}


def make_run(folder, bench, waves, post=True, commit="abc1234"):
    """A run folder as `signoff sim --out` leaves it, with commit.txt and the post step's log."""
    corner = Path(folder) / "spec" / bench / "typical"
    corner.mkdir(parents=True)
    write_waves(corner / "waves.dat", waves)
    (corner / "cells.spice").write_text("* The cells of bench\n* cb_core, extracted by Magic\n"
                                        "* cb_softstart\n* cb_nonoverlap\n* cb_power\n")
    if post:
        arguments = ["figures", bench, "--file", str(corner / "waves.dat")]
        if bench == "load_step":
            arguments += ["--rise", "20e-6", "--fall", "60e-6"]
        printed = io.StringIO()
        with redirect_stdout(printed):
            assert curves.main(arguments) == 0
        (corner / "post.log").write_text(printed.getvalue())
    if commit:
        (Path(folder) / "commit.txt").write_text(commit + "\n")
    return corner


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


class Temporary(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)


# ---------------------------------------------------------------- start-up settling

class Settling(unittest.TestCase):
    def test_exponential(self):
        # 2% of final after tau ln(50); the run's last 10 us sit within 1 ppm of 1.2 V
        figures = curves.startup_figures(startup_waves(tau=20e-6))
        self.assertAlmostEqual(figures["settle_us"], 20 * np.log(50), delta=0.01 * 20 * np.log(50))
        self.assertAlmostEqual(figures["release_us"], 2.005, delta=0.001)

    def test_time_constant_doubled(self):
        figures = curves.startup_figures(startup_waves(tau=40e-6, stop=402e-6))
        self.assertAlmostEqual(figures["settle_us"], 40 * np.log(50), delta=0.01 * 40 * np.log(50))

    def test_late_excursion_counts_last_entry(self):
        # in the band by 80 us, out again from 150 to 170 us after the release
        waves = startup_waves(tau=20e-6, bump=(RELEASE + 150e-6, RELEASE + 170e-6, -0.05))
        figures = curves.startup_figures(waves)
        self.assertAlmostEqual(figures["settle_us"], 170.0, delta=0.01)

    def test_never_settled_fails(self):
        # still rising 1.7 mV/us at the end, though inside 2% of its last 10 us
        with self.assertRaises(curves.CurveError):
            curves.startup_figures(startup_waves(tau=200e-6))
        with self.assertRaises(curves.CurveError):
            curves.startup_figures(startup_waves(tau=20e-6, stop=30e-6))

    def test_settled_only_in_final_span_fails(self):
        waves = startup_waves(tau=20e-6, bump=(RELEASE + 150e-6, 245e-6, -0.05))
        with self.assertRaises(curves.CurveError):
            curves.startup_figures(waves)

    def test_no_release_fails(self):
        waves = startup_waves()
        waves["en"] = np.zeros_like(waves["time"])
        with self.assertRaises(curves.CurveError):
            curves.startup_figures(waves)

    def test_inrush_is_largest_magnitude(self):
        waves = startup_waves()
        waves["il"] = np.where(waves["time"] > 50e-6, -0.25, 0.12)
        self.assertAlmostEqual(curves.startup_figures(waves)["il_peak_ma"], 250.0)


# ---------------------------------------------------------------- load step

class LoadStep(unittest.TestCase):
    def test_known_deviations_and_recoveries(self):
        figures = curves.load_step_figures(load_waves(-0.020, 0.015, scale=3e-6), 20e-6, 60e-6)
        self.assertAlmostEqual(figures["rise_deviation_mv"], -20.0, delta=0.05)
        self.assertAlmostEqual(figures["fall_deviation_mv"], 15.0, delta=0.05)
        self.assertAlmostEqual(figures["rise_recovery_us"], 3 * np.log(2.0), delta=0.01)
        self.assertAlmostEqual(figures["fall_recovery_us"], 3 * np.log(1.5), delta=0.01)
        self.assertAlmostEqual(figures["load_light_ma"], 5.0, places=6)
        self.assertAlmostEqual(figures["load_heavy_ma"], 50.0, places=6)

    def test_largest_deviation_in_either_order(self):
        # a 20 mV dip with a 12 mV bump, bump first and then dip first
        time = np.linspace(10e-6, 100e-6, 90001)
        iout = np.interp(time, [0, 20e-6, 21e-6, 60e-6, 61e-6, 1], [5e-3, 5e-3, 50e-3, 50e-3, 5e-3, 5e-3])
        for first, second in [(0.012, -0.020), (-0.020, 0.012)]:
            vout = np.full_like(time, 1.2)
            vout += np.where((time > 22e-6) & (time < 23e-6), first, 0.0)
            vout += np.where((time > 25e-6) & (time < 26e-6), second, 0.0)
            figures = curves.load_step_figures({"time": time, "vout": vout, "iout": iout}, 20e-6, 60e-6)
            self.assertAlmostEqual(figures["rise_deviation_mv"], -20.0, delta=1e-6)

    def test_inside_band_recovers_at_once(self):
        figures = curves.load_step_figures(load_waves(-0.006, 0.004), 20e-6, 60e-6)
        self.assertEqual(figures["rise_recovery_us"], 0.0)
        self.assertAlmostEqual(figures["rise_deviation_mv"], -6.0, delta=0.05)

    def test_swapped_edges_fail(self):
        waves = load_waves(-0.020, 0.015)
        with self.assertRaises(curves.CurveError):
            curves.load_step_figures(waves, 60e-6, 20e-6)
        with self.assertRaises(curves.CurveError):
            curves.load_step_figures(waves, 60e-6, 90e-6)

    def test_no_recovery_fails(self):
        waves = load_waves(-0.020, 0.015)
        waves["vout"] = np.where(waves["time"] > 20e-6, waves["vout"] - 0.015, waves["vout"])
        with self.assertRaises(curves.CurveError):
            curves.load_step_figures(waves, 20e-6, 60e-6)


# ---------------------------------------------------------------- steady state

class Steady(unittest.TestCase):
    def test_known_waves(self):
        figures = curves.steady_figures(steady_waves())
        self.assertAlmostEqual(figures["fsw_mhz"], 2.0, delta=0.002)
        self.assertAlmostEqual(figures["ripple_mv"], 8.0, delta=0.01)
        self.assertAlmostEqual(figures["il_ripple_ma"], 160.0, delta=0.2)
        self.assertAlmostEqual(figures["il_mean_ma"], 30.0, delta=0.1)

    def test_half_frequency(self):
        self.assertAlmostEqual(curves.steady_figures(steady_waves(frequency=1e6))["fsw_mhz"], 1.0, delta=0.001)

    def test_too_few_periods_fail(self):
        with self.assertRaises(curves.CurveError):
            curves.steady_figures(steady_waves(periods=2))


# ---------------------------------------------------------------- model and sign-off inputs

class Inputs(Temporary):
    def model_with(self, change):
        model = json.loads(MODELS[0].read_text())
        change(model)
        path = self.folder / "model.json"
        path.write_text(json.dumps(model))
        return [path, *MODELS[1:]]

    def test_models_read(self):
        models = curves.read_models(MODELS)
        self.assertEqual(sorted(models), ["fast", "slow", "typical"])
        self.assertEqual(models["slow"]["losses_mw"]["conduction"], 3.1)
        self.assertEqual(models["fast"]["efficiency_curve"]["efficiency_pct"][0], 52.0)

    def test_missing_model_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_models([self.folder / "none.json", *MODELS[1:]])
        with self.assertRaises(curves.CurveError):
            curves.read_models(MODELS[:2])

    def test_model_without_commit_fails(self):
        for commit in ["not a git checkout", "", 1234567, "ABC1234", "abc12"]:
            with self.assertRaises(curves.CurveError):
                curves.read_models(self.model_with(lambda model: model.update(commit=commit)))

    def test_second_model_of_corner_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.read_models([*MODELS, MODELS[1]])

    def test_missing_key_fails(self):
        for change in [lambda model: model["losses_mw"].pop("conduction"),
                       lambda model: model.pop("efficiency_curve"),
                       lambda model: model["efficiency_curve"].pop("iload_ma"),
                       lambda model: model.pop("commit")]:
            with self.assertRaises(curves.CurveError):
                curves.read_models(self.model_with(change))

    def test_garbled_number_fails(self):
        for change in [lambda model: model["losses_mw"].update(gate_drive="0.7 mW"),
                       lambda model: model["losses_mw"].update(dead_time=None),
                       lambda model: model["efficiency_curve"]["efficiency_pct"].__setitem__(2, "78"),
                       lambda model: model["efficiency_curve"]["efficiency_pct"].pop()]:
            with self.assertRaises(curves.CurveError):
                curves.read_models(self.model_with(change))
        path = self.folder / "garbled.json"
        path.write_text(MODELS[0].read_text().replace("2.7", "2.7.1"))
        with self.assertRaises(curves.CurveError):
            curves.read_models([path, *MODELS[1:]])

    def test_signoff_points(self):
        points, source = curves.signoff_points(SIGNOFF)
        self.assertEqual(points["typical"], [(5.0, 45.0), (30.0, 80.0), (50.0, 85.0)])
        self.assertEqual(points["fast"], [(5.0, 43.0), (30.0, 79.0), (50.0, 84.0)])
        self.assertEqual(source, SOURCE)

    def test_project_extraction_is_named_extracted(self):
        cells = self.folder / "cells.spice"
        cells.write_text("* cb_core, extracted by the project\n* cb_core, extracted by Magic\n* cb_core\n"
                         "* cb_softstart\n* cb_power\n")
        self.assertEqual(curves.run_source(self.folder),
                         "extracted layout (cb_core) and schematic (cb_softstart, cb_power)")

    def test_mixed_netlists_fail(self):
        copy = self.folder / "spec"
        shutil.copytree(SIGNOFF, copy)
        cells = copy / "reg" / "fast_iload_0.005" / "cells.spice"
        cells.write_text(cells.read_text().replace(", extracted by Magic", ""))
        with self.assertRaises(curves.CurveError):
            curves.signoff_points(copy)

    def test_missing_signoff_folder_fails(self):
        copy = self.folder / "spec"
        shutil.copytree(SIGNOFF, copy)
        shutil.rmtree(copy / "reg" / "slow_iload_0.05")
        with self.assertRaises(curves.CurveError):
            curves.signoff_points(copy)

    def test_missing_or_garbled_line_fails(self):
        for text in ["vout_error_pct = 0.2\n", "efficiency_pct = 8l.0\n", "efficiency_pct = 80\nefficiency_pct = 81\n"]:
            copy = self.folder / "spec"
            shutil.copytree(SIGNOFF, copy)
            (copy / "eff" / "typical_iload_0.03" / "post.log").write_text(text)
            with self.assertRaises(curves.CurveError):
                curves.signoff_points(copy)
            shutil.rmtree(copy)


# ---------------------------------------------------------------- plots and captions

class Plots(Temporary):
    def assert_small_png(self, path):
        self.assertEqual(png_size(path), (600, 350))

    def test_steady(self):
        run = self.folder / "steady"
        make_run(run, "steady", steady_waves())
        curves.plot_steady(run, self.folder / "steady.png")
        self.assert_small_png(self.folder / "steady.png")

    def test_startup(self):
        run = self.folder / "startup"
        make_run(run, "startup", startup_waves())
        curves.plot_startup(run, self.folder / "startup.png")
        self.assert_small_png(self.folder / "startup.png")

    def test_load_step(self):
        run = self.folder / "load_step"
        make_run(run, "load_step", load_waves(-0.020, 0.015))
        curves.plot_load_step(run, self.folder / "load_step.png")
        self.assert_small_png(self.folder / "load_step.png")

    def test_efficiency(self):
        curves.plot_efficiency(MODELS, SIGNOFF, self.folder / "efficiency.png")
        self.assert_small_png(self.folder / "efficiency.png")

    def test_losses(self):
        curves.plot_losses(MODELS, self.folder / "losses.png")
        self.assert_small_png(self.folder / "losses.png")

    def test_missing_commit_fails(self):
        run = self.folder / "steady"
        make_run(run, "steady", steady_waves(), commit=None)
        with self.assertRaises(curves.CurveError):
            curves.plot_steady(run, self.folder / "steady.png")
        self.assertFalse((self.folder / "steady.png").exists())

    def test_unmeasured_run_fails(self):
        run = self.folder / "startup"
        make_run(run, "startup", startup_waves(), post=False)
        with self.assertRaises(curves.CurveError):
            curves.plot_startup(run, self.folder / "startup.png")

    def test_missing_column_fails(self):
        run = self.folder / "steady"
        waves = steady_waves()
        corner = make_run(run, "steady", waves)
        waves.pop("fb")
        write_waves(corner / "waves.dat", waves)
        with self.assertRaises(curves.MeasureError):
            curves.plot_steady(run, self.folder / "steady.png")

    def test_garbled_waves_fail(self):
        run = self.folder / "load_step"
        corner = make_run(run, "load_step", load_waves(-0.020, 0.015))
        lines = (corner / "waves.dat").read_text().split("\n")
        lines[500] = lines[500].replace("e-", "x-", 1)
        (corner / "waves.dat").write_text("\n".join(lines))
        with self.assertRaises(curves.MeasureError):
            curves.plot_load_step(run, self.folder / "load_step.png")

    def test_figures_command_fails_on_missing_column(self):
        path = self.folder / "waves.dat"
        waves = startup_waves()
        waves.pop("ss")
        write_waves(path, waves)
        with redirect_stderr(io.StringIO()):
            self.assertEqual(curves.main(["figures", "startup", "--file", str(path)]), 1)


# ---------------------------------------------------------------- footers

class Footers(Temporary):
    def assert_no_folder(self, caption, *folders):
        for folder in folders:
            self.assertNotIn(str(folder), caption)
            self.assertNotIn(Path(folder).name + "/", caption)
        curves.check_caption(caption)

    def test_curve_run(self):
        run = self.folder / "steady"
        make_run(run, "steady", steady_waves(), commit="1a2b3c4")
        caption = curves.run_caption(run, "steady")
        self.assertEqual(caption, f"Commit 1a2b3c4, curves/curves.toml, bench steady, typical corner, {SOURCE}.")
        self.assert_no_folder(caption, run, self.folder)

    def test_model(self):
        caption = curves.model_caption(curves.read_models(MODELS))
        self.assertEqual(caption, "Model, commit abc1234, signoff/cinder_buck.toml, corners typical, slow, fast.")
        self.assert_no_folder(caption, CASES)

    def test_efficiency_names_both_runs(self):
        # the lines come from models of abc1234, the points from a sign-off run of def5678
        caption = curves.efficiency_caption(curves.read_models(MODELS), SIGNOFF)
        self.assertIn("Lines: model, commit abc1234, signoff/cinder_buck.toml, corners typical, slow, fast.",
                      caption)
        self.assertIn("Points: transistors, commit def5678, signoff/cinder_buck.toml, corners typical, slow, "
                      f"fast, {SOURCE}.", caption)
        self.assert_no_folder(caption, SIGNOFF, CASES)

    def test_models_of_two_commits(self):
        models = curves.read_models(MODELS)
        for first, second in [("abc1234", "def5678"), ("def5678", "abc1234")]:
            models["typical"]["commit"], models["fast"]["commit"] = first, second
            self.assertIn("commits abc1234, def5678,", curves.model_caption(models))

    def test_footer_with_path_fails(self):
        for caption in [
                "Model run /work/ci3/build/signoff/cinder_buck/spec/model, commit 3a859b6, corners typical.",
                "Run build/curves/steady, commit 3a859b6, typical corner.",
                "Commit 3a859b6, ~/runs, typical corner.",
                "Commit 3a859b6, C:\\runs\\steady, typical corner.",
                "Commit 3a859b6, /work/wt/curves/curves.toml, typical corner.",
                "Commit 3a859b6, ../curves/curves.toml, typical corner.",
                "Model, signoff/cinder_buck.toml, corners typical, slow, fast.",
                "Model, commit not a git checkout, signoff/cinder_buck.toml."]:
            with self.assertRaises(curves.CurveError, msg=caption):
                curves.check_caption(caption)
        curves.check_caption("Commit 3a859b6, curves/curves.toml, bench steady, typical corner.")

    def test_plot_with_path_footer_writes_nothing(self):
        figure, _ = curves.new_figure(1, "title")
        out = self.folder / "plot.png"
        with self.assertRaises(curves.CurveError):
            curves.finish(figure, f"Run {self.folder}, commit abc1234.", out)
        self.assertFalse(out.exists())

    def test_configuration_must_be_the_projects(self):
        run = self.folder / "steady"
        make_run(run, "steady", steady_waves())
        for config in [str(ROOT / "curves" / "curves.toml"), "../curves/curves.toml", "curves/none.toml",
                       "curves", "tests/cases/curves_garbled.toml", "signoff/cinder_buck.toml"]:
            with self.assertRaises(curves.CurveError, msg=config):
                curves.plot_steady(run, self.folder / "steady.png", config)
        self.assertFalse((self.folder / "steady.png").exists())
        with self.assertRaises(curves.CurveError):
            curves.plot_losses(MODELS, self.folder / "losses.png", "curves/curves.toml")

    def test_signoff_commit_disagreeing_or_missing_fails(self):
        copy = self.folder / "spec"
        shutil.copytree(SIGNOFF, copy)
        record = copy / "model" / "slow" / "model.json"
        record.write_text(record.read_text().replace("def5678", "fed8765"))
        with self.assertRaises(curves.CurveError):
            curves.plot_efficiency(MODELS, copy, self.folder / "efficiency.png")
        shutil.rmtree(copy / "model" / "slow")
        with self.assertRaises(curves.CurveError):
            curves.plot_efficiency(MODELS, copy, self.folder / "efficiency.png")
        self.assertFalse((self.folder / "efficiency.png").exists())


if __name__ == "__main__":
    unittest.main()
