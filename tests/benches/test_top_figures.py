#!/usr/bin/env python3
# =============================================================================
# test_top_figures.py  Known answers for the top run's printed figures
# =============================================================================
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import top_figures  # noqa: E402

CASES = ROOT / "tests/cases"
SCRIPT = ROOT / "benches/top_figures.py"


def run(values, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(values), *options],
                          capture_output=True, text=True)


class Reading(unittest.TestCase):

    def setUp(self):
        self.parts = top_figures.load(ROOT / "signoff/fagra.toml")
        self.rows = top_figures.rows_of(self.parts)

    def test_rows_of_configuration(self):
        self.assertEqual(self.rows["top.vref_v"], "vref_output")
        self.assertEqual(self.rows["top.vo_v"], "vo_output")
        self.assertEqual(self.rows["top.idd_na"], "supply_current_corners")

    def test_row_held_at_every_corner_first(self):
        every = {"name": "every", "figure": "top.idd_na"}
        fast = {"name": "fast_only", "figure": "top.idd_na", "corners": ["fast"]}
        for order in ([every, fast], [fast, every]):
            with self.subTest(first=order[0]["name"]):
                self.assertEqual(top_figures.rows_of([{"spec": order}])["top.idd_na"], "every")

    def test_typical(self):
        found = top_figures.read(CASES / "top_values.csv", self.rows, "typ")
        self.assertEqual(found, {"top.vref_v": 0.401259, "top.vo_v": 0.825615, "top.idd_na": 44.6134})

    def test_other_corners(self):
        found = top_figures.read(CASES / "top_values.csv", self.rows, "slow")
        self.assertEqual(found, {"top.vref_v": 0.42, "top.vo_v": 0.84, "top.idd_na": 88.2})

    def test_corner_without_rows(self):
        with self.assertRaises(ValueError):
            top_figures.read(CASES / "top_values.csv", self.rows, "fast")

    def test_printed_line(self):
        result = run(CASES / "top_values.csv")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(),
                         "VREF 0.40126 V, VO 0.82561 V, supply current 44.613 nA (typical, fagra_core "
                         "from its drawn extraction, the other cells from their schematics)")

    def test_source_follows_configuration(self):
        self.assertEqual(top_figures.drawn_cells(self.parts), ["fagra_core"])
        self.assertEqual(top_figures.source([{"cell": []}], "typ"), "typical, every cell from its schematic")


class BadInput(unittest.TestCase):

    def expect_failure(self, name):
        result = run(CASES / name)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertIn("top_figures:", result.stderr)

    def test_rows_missing(self):
        self.expect_failure("top_values_missing.csv")

    def test_garbled_value(self):
        self.expect_failure("top_values_garbled.csv")

    def test_wrong_unit(self):
        self.expect_failure("top_values_unit.csv")

    def test_row_twice(self):
        self.expect_failure("top_values_twice.csv")

    def test_not_a_values_table(self):
        self.expect_failure("top_values_not_csv.csv")

    def test_no_file(self):
        self.expect_failure("top_values_absent.csv")


if __name__ == "__main__":
    unittest.main(verbosity=1)
