# ----------------------------------------------------------------------------
# test_model_agreement.py   model against loop benches, known gaps
# ----------------------------------------------------------------------------

import io
import json
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_agreement  # noqa: E402

CASE = ROOT / "tests" / "cases" / "agreement"


class AgreementTest(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.spec = self.folder / "spec"
        shutil.copytree(CASE, self.spec)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_tool(self):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            status = model_agreement.main([str(self.spec)])
        return status, output.getvalue(), errors.getvalue()

    def test_known_gaps_and_signs(self):
        rows = model_agreement.compare(self.spec)
        gaps = {(corner, load, name): gap for corner, load, name, _, _, _, gap in rows}
        self.assertEqual(len(rows), 3 * 3 * 4)
        # the case's model is 10 % fast, 50 % more ripple, 5 % less efficient, same level
        self.assertAlmostEqual(gaps[("typical", 0.03, "fsw_mhz")], 10.0, places=6)
        self.assertAlmostEqual(gaps[("slow", 0.05, "ripple_mv")], 50.0, places=6)
        self.assertAlmostEqual(gaps[("fast", 0.005, "efficiency_pct")], -5.0, places=6)
        self.assertAlmostEqual(gaps[("fast", 0.005, "vout_mean_v")], 0.0, places=9)

    def test_table_marks_only_gaps_past_20_pct(self):
        status, output, _ = self.run_tool()
        self.assertEqual(status, 0)
        marked = [line for line in output.splitlines() if "past 20 %" in line]
        self.assertEqual(len(marked), 9)
        self.assertTrue(all("ripple_mv" in line for line in marked))

    def test_missing_run_fails(self):
        (self.spec / "reg" / "slow_iload_0.05" / "post.log").unlink()
        status, _, errors = self.run_tool()
        self.assertEqual(status, 1)
        self.assertIn("slow_iload_0.05", errors)

    def test_garbled_figure_fails(self):
        path = self.spec / "eff" / "typical_iload_0.03" / "post.log"
        path.write_text(path.read_text().replace("fsw_mhz = 2.0", "fsw_mhz = 2.0.1"))
        self.assertEqual(self.run_tool()[0], 1)
        path.write_text("fsw_mhz 2.0\n")
        self.assertEqual(self.run_tool()[0], 1)

    def test_missing_model_figure_fails(self):
        path = self.spec / "model" / "fast" / "model.json"
        record = json.loads(path.read_text())
        del record["figures"]["model_ripple_50ma_mv"]
        path.write_text(json.dumps(record))
        status, _, errors = self.run_tool()
        self.assertEqual(status, 1)
        self.assertIn("model_ripple_50ma_mv", errors)

    def test_missing_corner_fails(self):
        shutil.rmtree(self.spec / "model" / "slow")
        self.assertEqual(self.run_tool()[0], 1)

    def test_unreadable_record_fails(self):
        (self.spec / "model" / "typical" / "model.json").write_text("{ not json")
        self.assertEqual(self.run_tool()[0], 1)


if __name__ == "__main__":
    unittest.main()
