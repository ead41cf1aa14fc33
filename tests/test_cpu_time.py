# ----------------------------------------------------------------------------
# test_cpu_time.py   known answers for the sign-off cost table
# ----------------------------------------------------------------------------

import io
import json
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import cpu_time  # noqa: E402

START = 1_800_000_000


def tool(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, stamp in ((".log.cmd", start), (".log", start + seconds)):
        path = folder / f"{name}{suffix}"
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def signoff_folder(root, checks, runs=(), faults=()):
    folder = Path(root) / "cinder_buck"
    folder.mkdir()
    report = {"checks": {name: {"seconds": seconds} for name, seconds in checks.items()}}
    (folder / "report.json").write_text(json.dumps(report))
    for bench, run, seconds, post in runs:
        tool(folder / "spec" / bench / run, "command" if bench == "model" else "run", START, seconds)
        if post is not None:
            tool(folder / "spec" / bench / run, "post", START + seconds, post)
    for name, seconds in faults:
        tool(folder / "faults" / name, "patch", START, 1)
        tool(folder / "faults" / name, "run", START + 1, seconds)
    return folder


def nested_fault(folder, name, runs):
    """A fault whose rerun is a sign-off run of its own, with its runs in parallel."""
    fault = folder / "faults" / name
    tool(fault, "patch", START, 1)
    tool(fault, "run", START + 1, max(seconds for _, seconds in runs))
    (fault / "run").mkdir()
    (fault / "run" / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 1}}}))
    for run, seconds in runs:
        tool(fault / "run" / "spec" / "model" / run, "command", START + 2, seconds)


class Costs(unittest.TestCase):

    def test_known_sums_by_bench_and_corner(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"drc": 240, "spec": 500, "faults": 90},
                                    runs=[("reg", "typical_iload_0.005", 300, 2),
                                          ("reg", "typical_iload_0.05", 120, 3),
                                          ("reg", "typical_iload_0.005_sample_1", 60, 1),
                                          ("startup", "fast_iload_0.01", 600, None),
                                          ("model", "slow", 150, None)],
                                    faults=[("softstart_cap", 180)])
            table = cpu_time.costs(folder)
        self.assertEqual(table[("drc", "")], 240)
        self.assertEqual(table[("reg", "typical")], 425)
        self.assertEqual(table[("reg mismatch", "typical")], 61)
        self.assertEqual(table[("startup", "fast")], 600)
        self.assertEqual(table[("model", "slow")], 150)
        self.assertEqual(table[("fault softstart_cap", "")], 181)
        self.assertNotIn(("spec", ""), table)

    def test_fault_rerun_counts_its_own_runs(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"spec": 1, "faults": 200},
                                    runs=[("eff", "typical_iload_0.03", 60, None)])
            nested_fault(folder, "softstart_cap", [("typical", 160), ("slow", 170), ("fast", 150)])
            table = cpu_time.costs(folder)
        self.assertEqual(table[("fault softstart_cap", "")], 481)

    def test_drc_decks_add_up(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"drc": 100, "spec": 1},
                                    runs=[("eff", "typical_iload_0.03", 60, None)])
            tool(folder / "drc", "front", START, 90)
            tool(folder / "drc", "back", START, 80)
            table = cpu_time.costs(folder)
        self.assertEqual(table[("drc", "")], 170)

    def test_total_in_minutes(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"drc": 120, "spec": 1},
                                    runs=[("eff", "slow_iload_0.03", 240, None)])
            lines, total = cpu_time.render([folder])
        self.assertAlmostEqual(total, 6.0)
        self.assertTrue(lines[-1].endswith("6.0"))


class BadInput(unittest.TestCase):

    def expect_failure(self, arguments):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = cpu_time.main(arguments)
        self.assertEqual(code, 1)
        self.assertIn("cpu_time.py:", err.getvalue())

    def test_missing_folder(self):
        self.expect_failure(["/nonexistent/cinder_buck"])

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as root:
            (Path(root) / "cinder_buck").mkdir()
            self.expect_failure([str(Path(root) / "cinder_buck")])

    def test_garbled_report(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root) / "cinder_buck"
            folder.mkdir()
            (folder / "report.json").write_text("{\"checks\": {\"drc\": {\"time\": 3}}}")
            self.expect_failure([str(folder)])

    def test_log_without_command(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"spec": 10}, runs=[("eff", "typical_iload_0.03", 60, None)])
            (folder / "spec" / "eff" / "typical_iload_0.03" / "run.log.cmd").unlink()
            self.expect_failure([str(folder)])

    def test_spec_ran_without_runs(self):
        with tempfile.TemporaryDirectory() as root:
            folder = signoff_folder(root, {"spec": 10})
            self.expect_failure([str(folder)])


if __name__ == "__main__":
    unittest.main()
