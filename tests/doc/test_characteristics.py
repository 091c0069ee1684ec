#!/usr/bin/env python3
# =============================================================================
# test_characteristics.py  Datasheet table from a values table
# =============================================================================
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import characteristics  # noqa: E402

CASES = ROOT / "tests/cases"


def line_of(lines, row, conditions=None):
    found = [line for line in lines
             if line["row"] == row and (conditions is None or line["conditions"] == conditions)]
    assert len(found) == 1, found
    return found[0]


class Grouping(unittest.TestCase):

    def setUp(self):
        self.lines = characteristics.group(characteristics.read_values(CASES / "values_corners.csv"))

    def test_corners_low_at_slow(self):
        line = line_of(self.lines, "line_sensitivity")
        self.assertEqual((line["min"], line["typ"], line["max"]), (0.01, 0.02, 0.04))

    def test_corners_high_at_slow(self):
        line = line_of(self.lines, "supply_current_corners")
        self.assertEqual((line["min"], line["typ"], line["max"]), (5, 40, 500))

    def test_samples_mean(self):
        line = line_of(self.lines, "testpath_vo_mismatch")
        self.assertEqual((line["min"], line["typ"], line["max"]), (1.0, 2.0, 3.0))
        self.assertEqual(line["conditions"], "vdd=2.5, 2 samples")

    def test_typical_only(self):
        line = line_of(self.lines, "supply_current")
        self.assertEqual((line["min"], line["typ"], line["max"]), (None, 44, None))

    def test_corner_words(self):
        self.assertEqual(line_of(self.lines, "supply_current_corners")["conditions"], "each corner")

    def test_summary_place(self):
        line = line_of(self.lines, "vref_spread")
        self.assertEqual(line["conditions"], "sigma/mean of 30 samples")


class BadInput(unittest.TestCase):

    def test_missing(self):
        with self.assertRaises(ValueError):
            characteristics.read_values(CASES / "values_missing.csv")

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            characteristics.read_values(CASES / "values_garbled.csv")

    def test_unparsed_place(self):
        with self.assertRaises(ValueError):
            characteristics.read_values(CASES / "values_bad_place.csv")

    def test_not_a_values_table(self):
        with self.assertRaises(ValueError):
            characteristics.read_values(CASES / "measure_step.sp")

    def test_unknown_row(self):
        lines = [{"row": "nokit_row", "conditions": "", "unit": "", "min": 1, "typ": 1, "max": 1}]
        with self.assertRaises(ValueError):
            characteristics.table(lines, {}, [])


if __name__ == "__main__":
    unittest.main()
