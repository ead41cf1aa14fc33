# ----------------------------------------------------------------------------
# test_results_table.py   the README's table writer: worst figure, verdict, bad input
# ----------------------------------------------------------------------------

import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("results_table", ROOT / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

ROWS = results_table.rows_of(CASES / "table_limits.toml")
PEAK, GAIN, WINDOW = ROWS


class Worst(unittest.TestCase):
    def test_max_row_takes_the_largest_in_either_order(self):
        self.assertEqual(results_table.worst(PEAK, [3.0, 1.0]), 3.0)
        self.assertEqual(results_table.worst(PEAK, [1.0, 3.0]), 3.0)

    def test_min_row_takes_the_smallest_in_either_order(self):
        self.assertEqual(results_table.worst(GAIN, [80.5, 85.0]), 80.5)
        self.assertEqual(results_table.worst(GAIN, [85.0, 80.5]), 80.5)

    def test_window_row_takes_the_side_nearest_its_limit(self):
        self.assertEqual(results_table.worst(WINDOW, [27.0, 49.0]), 49.0)
        self.assertEqual(results_table.worst(WINDOW, [49.0, 27.0]), 49.0)
        self.assertEqual(results_table.worst(WINDOW, [26.0, 48.0]), 26.0)


class Table(unittest.TestCase):
    def test_known_table(self):
        values = results_table.values_of(CASES / "table_values.csv")
        lines = results_table.table(ROWS, values, "run X", "on the schematic").splitlines()
        self.assertEqual(lines[0], "Figures from run X, on the schematic.")
        self.assertEqual(lines[4], "| peak | at most 2 mA | 1.5 | 2.5 | no figure | transistors | no |")
        self.assertEqual(lines[5], "| gain | at least 80 % | 85 | no figure | 79 | transistors | no |")
        self.assertEqual(lines[6], "| window | at least 25 and at most 50 mV | 49 | no figure | no figure | transistors | no |")

    def test_met_row(self):
        values = {"peak": {corner: [1.0] for corner in results_table.CORNERS}}
        line = results_table.table([PEAK], values, "run X", "here").splitlines()[-1]
        self.assertEqual(line, "| peak | at most 2 mA | 1 | 1 | 1 | transistors | yes |")

    def test_model_row_names_the_model(self):
        row = {"name": "settle", "figure": "model.settle_us", "max": 400, "unit": "us"}
        values = {"settle": {corner: [150.0] for corner in results_table.CORNERS}}
        line = results_table.table([row], values, "run X", "here", "extracted").splitlines()[-1]
        self.assertEqual(line, "| settle | at most 400 us | 150 | 150 | 150 | model | yes |")
        other = results_table.table([PEAK], {}, "run X", "here", "extracted").splitlines()[-1]
        self.assertIn("| extracted |", other)


class BadInput(unittest.TestCase):
    def test_missing_value_column_fails(self):
        with self.assertRaises(ValueError):
            results_table.values_of(CASES / "table_no_value.csv")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            results_table.values_of(CASES / "table_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            results_table.values_of(CASES / "no_such_values.csv")

    def test_readme_without_markers_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = Path(folder) / "README.md"
            readme.write_text("no table here\n")
            status = results_table.main([str(CASES / "table_values.csv"), "--limits", str(CASES / "table_limits.toml"),
                                         "--run", "run X", "--source", "here", "--readme", str(readme)])
            self.assertEqual(status, 1)
            self.assertEqual(readme.read_text(), "no table here\n")

    def test_table_written_between_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = Path(folder) / "README.md"
            readme.write_text("head\n<!-- core: begin -->\nold\n<!-- core: end -->\ntail\n")
            status = results_table.main([str(CASES / "table_values.csv"), "--limits", str(CASES / "table_limits.toml"),
                                         "--run", "run X", "--source", "here", "--marker", "core", "--readme", str(readme)])
            self.assertEqual(status, 0)
            text = readme.read_text()
            self.assertNotIn("old", text)
            self.assertTrue(text.startswith("head\n<!-- core: begin -->\nFigures from run X, here."))
            self.assertTrue(text.endswith("<!-- core: end -->\ntail\n"))


if __name__ == "__main__":
    unittest.main()
