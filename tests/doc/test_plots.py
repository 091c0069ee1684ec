#!/usr/bin/env python3
# =============================================================================
# test_plots.py  Record reader of the datasheet curves
# =============================================================================
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests/cases"


class Records(unittest.TestCase):

    def test_two_vectors(self):
        sweep, (vref, vo) = plots.read_record(CASES / "record_two.txt", 2)
        self.assertEqual(sweep, [1.6, 1.7])
        self.assertEqual(vref, [0.4, 0.41])
        self.assertEqual(vo, [0.9, 0.91])

    def test_wrong_count(self):
        with self.assertRaises(ValueError):
            plots.read_record(CASES / "record_two.txt", 1)

    def test_short_line(self):
        with self.assertRaises(ValueError):
            plots.read_record(CASES / "record_short.txt", 2)

    def test_garbled(self):
        with self.assertRaises(ValueError):
            plots.read_record(CASES / "record_garbled.txt", 1)

    def test_missing(self):
        with self.assertRaises(ValueError):
            plots.read_record(CASES / "record_missing.txt", 1)


if __name__ == "__main__":
    unittest.main()
