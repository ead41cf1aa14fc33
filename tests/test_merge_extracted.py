# ----------------------------------------------------------------------------
# test_merge_extracted.py   merged fingers, dummies and resistor chains
# ----------------------------------------------------------------------------

import importlib.util
import io
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "merge_extracted.py"
spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)


def merged(case, resistor_chains=True):
    header, subckt, elements = merge_extracted.read(CASES / case)
    return {item.name: item for item in merge_extracted.merge(elements, subckt[1], resistor_chains)}


def value(item, key):
    return merge_extracted.number(item.params[key])


def capacitance(items):
    return sum(merge_extracted.number(item.value) for item in items if item.name[0] == "C")


# ---------------------------------------------------------------- MOS

class Fingers(unittest.TestCase):
    def test_two_fingers_become_one(self):
        items = merged("merge_fingers.spice")
        self.assertEqual(sorted(items), ["C0", "X0", "X2"])
        mos = items["X0"]
        self.assertEqual(mos.nodes, ["D", "G", "S", "B"])
        self.assertAlmostEqual(value(mos, "w"), 4e-6)
        self.assertEqual(mos.params["ng"], "2")
        self.assertAlmostEqual(value(mos, "ad"), 2.5e-12)
        self.assertAlmostEqual(value(mos, "as"), 2.5e-12)
        self.assertAlmostEqual(value(mos, "pd"), 13e-6)
        self.assertAlmostEqual(value(mos, "ps"), 11e-6)
        self.assertEqual(mos.params["l"], "0.5u")

    def test_other_length_stays_apart(self):
        items = merged("merge_fingers.spice")
        self.assertEqual(items["X2"].params["l"], "1u")
        self.assertNotIn("ng", items["X2"].params)

    def test_swapped_fingers_merge_with_their_areas_exchanged(self):
        items = merged("merge_swapped.spice")
        self.assertEqual(sorted(items), ["X0"])
        mos = items["X0"]
        self.assertEqual(mos.nodes, ["D", "G", "S", "B"])
        self.assertAlmostEqual(value(mos, "w"), 6e-6)
        self.assertEqual(mos.params["ng"], "2")
        self.assertAlmostEqual(value(mos, "ad"), 5e-12)
        self.assertAlmostEqual(value(mos, "as"), 5e-12)
        self.assertAlmostEqual(value(mos, "pd"), 18e-6)
        self.assertAlmostEqual(value(mos, "ps"), 18e-6)

    def test_shorted_dummy_dropped(self):
        items = merged("merge_dummy.spice")
        self.assertNotIn("X1", items)
        self.assertNotIn("X2", items)
        self.assertIn("X0", items)

    def test_net_left_on_capacitors_gets_a_path(self):
        items = merged("merge_dummy.spice")
        self.assertEqual(items["Rloose0"].nodes, ["net_5_0", "0"])


# ---------------------------------------------------------------- resistors

class Chains(unittest.TestCase):
    def test_segments_kept_unless_asked(self):
        kept = merged("merge_chain.spice", resistor_chains=False)
        header, subckt, elements = merge_extracted.read(CASES / "merge_chain.spice")
        resistors = [item for item in elements if item.model.lower() in merge_extracted.RESISTORS]
        self.assertEqual(sum(item.model.lower() in merge_extracted.RESISTORS for item in kept.values()), len(resistors))
        self.assertGreater(len(resistors), 1)

    def test_three_segments_become_one(self):
        items = merged("merge_chain.spice")
        resistors = [item for item in items.values() if item.model == "rppd"]
        self.assertEqual(len(resistors), 1)
        self.assertEqual(resistors[0].nodes, ["A", "B", "SUB"])
        self.assertAlmostEqual(value(resistors[0], "l"), 25e-6)
        self.assertEqual(resistors[0].params["w"], "1u")

    def test_merged_chain_keeps_the_contacts_of_every_segment(self):
        resistor = merged("merge_chain.spice")["X0"]
        self.assertAlmostEqual(value(resistor, "rzspec"), 3 * 35e-6)
        self.assertAlmostEqual(value(resistor, "lhead"), 3 * 0.86e-6)

    def test_inner_capacitors_move_half_to_each_end(self):
        items = merged("merge_chain.spice")
        nodes = {node for item in items.values() for node in item.nodes}
        self.assertFalse(nodes & {"net_1_0", "net_2_0"})
        between = {}
        for item in items.values():
            if item.name[0] == "C":
                pair = tuple(sorted(item.nodes))
                between[pair] = between.get(pair, 0) + merge_extracted.number(item.value)
        self.assertAlmostEqual(between[("A", "SUB")], 3e-15)
        self.assertAlmostEqual(between[("B", "SUB")], 3e-15)
        self.assertAlmostEqual(between[("A", "B")], 3.5e-15)
        self.assertAlmostEqual(between[("A", "A")], 0.5e-15)

    def test_total_capacitance_kept(self):
        _, _, elements = merge_extracted.read(CASES / "merge_chain.spice")
        self.assertAlmostEqual(capacitance(merged("merge_chain.spice").values()), capacitance(elements), delta=1e-24)

    def test_no_merge_through_a_port_a_named_net_or_a_device(self):
        resistors = {item.name: item for item in merged("merge_kept.spice").values() if item.model in ("rppd", "rhigh")}
        self.assertEqual(sorted(resistors), ["X0", "X1", "X10", "X3", "X5", "X7", "X8", "X9"])
        self.assertEqual(resistors["X0"].nodes[:2], ["A", "M"])
        self.assertEqual(resistors["X1"].nodes[:2], ["M", "x1_tap"])
        self.assertEqual(resistors["X3"].nodes[:2], ["x1_tap", "net_3_0"])
        self.assertEqual(resistors["X5"].nodes[:2], ["net_3_0", "B"])
        self.assertAlmostEqual(value(resistors["X1"], "l"), 20e-6)
        self.assertAlmostEqual(value(resistors["X0"], "l"), 10e-6)

    def test_other_model_or_bent_segments_not_merged(self):
        items = merged("merge_kept.spice")
        self.assertEqual(items["X7"].nodes[:2], ["B", "net_4_0"])
        self.assertEqual(items["X8"].nodes[:2], ["net_4_0", "A"])
        self.assertEqual(items["X9"].nodes[:2], ["A", "net_6_0"])
        self.assertNotIn("rzspec", items["X9"].params)


# ---------------------------------------------------------------- files

class Files(unittest.TestCase):
    def run_script(self, source):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "merged.spice"
            result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
            return result, target.exists()

    def test_subckt_line_and_ports_kept(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "merged.spice"
            with redirect_stdout(io.StringIO()):
                self.assertEqual(merge_extracted.main([str(CASES / "merge_kept.spice"), str(target)]), 0)
            lines = target.read_text().splitlines()
        self.assertEqual(lines[0], "* kept, extracted by Magic")
        self.assertEqual(lines[2], ".subckt kept A B M SUB")
        self.assertEqual(lines[-1], ".ends kept")

    def test_garbled_line_fails_with_its_number(self):
        result, written = self.run_script(CASES / "merge_garbled.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("merge_garbled.spice:4:", result.stderr)
        self.assertFalse(written)

    def test_missing_file_fails(self):
        result, written = self.run_script(CASES / "merge_no_such_file.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no file", result.stderr)
        self.assertFalse(written)


if __name__ == "__main__":
    unittest.main()
