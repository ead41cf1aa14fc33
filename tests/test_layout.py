# ----------------------------------------------------------------------------
# test_layout.py   common-centroid order of the drawn core
# ----------------------------------------------------------------------------

import ast
import unittest
from fractions import Fraction
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "cb_core.py"


def table(name, source=None):
    """A placement table of the layout script, read as a literal without drawing anything."""
    tree = ast.parse(SCRIPT.read_text() if source is None else source)
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            rows = ast.literal_eval(node.value)
            return rows if rows and isinstance(rows[0], list) else [rows]
    raise KeyError(f"no table {name}")


def centroid(rows, mark):
    """Count and mean (row, slot) of the units whose names hold mark."""
    places = [(row, slot) for row, units in enumerate(rows) for slot, unit in enumerate(units) if mark in unit]
    if not places:
        raise ValueError(f"no unit holds {mark}")
    count = len(places)
    return count, Fraction(sum(row for row, _ in places), count), Fraction(sum(slot for _, slot in places), count)


def balanced(rows, first, second):
    return centroid(rows, first) == centroid(rows, second)


class CommonCentroid(unittest.TestCase):

    def test_input_pair(self):
        rows = table("PREAMP_ROWS")
        self.assertEqual(len(rows), 2)
        self.assertEqual(centroid(rows, "FB")[0], 4)
        self.assertTrue(balanced(rows, "FB", "REF"))

    def test_soft_start_device_and_its_dummy(self):
        self.assertTrue(balanced(table("PREAMP_ROWS"), "SS", "DUM"))

    def test_latch_pairs(self):
        for name in ("LATCH_ROW", "CROSS_ROW"):
            with self.subTest(table=name):
                self.assertTrue(balanced(table(name), "FB", "REF"))

    def test_preamplifier_loads(self):
        rows = table("LOAD_ROW")
        self.assertTrue(balanced(rows, "FB", "REF"))
        self.assertTrue(any("COM" in end for end in (rows[0][0], rows[0][-1])))

    def test_known_centroid(self):
        rows = [["END", "XA1", "XB1", "XB2", "XA2", "END"]]
        self.assertEqual(centroid(rows, "XA"), (2, 0, Fraction(5, 2)))

    def test_swapped_unit_fails(self):
        rows = [list(units) for units in table("PREAMP_ROWS")]
        first_fb = next(slot for slot, unit in enumerate(rows[0]) if "FB" in unit)
        rows[0][first_fb], rows[0][first_fb + 1] = rows[0][first_fb + 1], rows[0][first_fb]
        self.assertFalse(balanced(rows, "FB", "REF"))

    def test_swapped_rows_fail(self):
        rows = [["END", "XFB1", "XREF1", "XREF2", "XFB2", "END"],
                ["END", "XFB3", "XREF3", "XREF4", "XFB4", "END"]]
        self.assertTrue(balanced(rows, "FB", "REF"))
        rows[1][1], rows[1][2] = rows[1][2], rows[1][1]
        self.assertFalse(balanced(rows, "FB", "REF"))

    def test_missing_table(self):
        with self.assertRaises(KeyError):
            table("NO_SUCH_ROWS")

    def test_garbled_table(self):
        with self.assertRaises(SyntaxError):
            table("PREAMP_ROWS", source="PREAMP_ROWS = [[\"END\", \"XMPFB1\"")
        with self.assertRaises(ValueError):
            table("PREAMP_ROWS", source="PREAMP_ROWS = [unit for unit in range(3)]")

    def test_unit_absent(self):
        with self.assertRaises(ValueError):
            centroid([["END", "XMPREF1"]], "FB")


if __name__ == "__main__":
    unittest.main()
