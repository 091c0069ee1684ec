#!/usr/bin/env python3
# =============================================================================
# test_crossings_table.py  Crossings table from a run's spec folder
# =============================================================================
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests/cases"


def table_lines(text, title):
    """Body lines of the simple table whose header starts with title."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == title.split())
    body = []
    for line in lines[start + 2:]:
        if line.startswith("="):
            break
        body.append(line.split())
    return body


class Reading(unittest.TestCase):

    def setUp(self):
        self.rows, self.crossings, self.drawn = crossings_table.configuration(CASES / "crossings_config.toml")

    def test_configuration(self):
        self.assertEqual([row["name"] for row in self.rows], ["startup", "testpath_vo", "function_corners"])
        self.assertEqual(self.crossings, ["hot_1v6", "cold_3v3"])
        self.assertEqual(self.drawn, ["fagra_core"])

    def test_status_by_about(self):
        status = crossings_table.read_status(CASES / "crossings_table.md", self.rows)
        self.assertEqual(status["function_corners"]["Status"], "failed on the schematic")
        self.assertEqual(status["startup"]["Where"], "cold_3v3 ramp=1u")

    def test_values_by_crossing(self):
        values = crossings_table.read_values(CASES / "crossings_values.csv", self.rows, self.crossings)
        self.assertEqual(values[("startup", "ramp=1u")], {"cold_3v3": 3.1, "hot_1v6": 0.25})
        self.assertEqual(values[("startup", "ramp=1")], {"cold_3v3": 0.0})
        self.assertEqual(values[("function_corners", "")], {"cold_3v3": 0.0, "hot_1v6": 1.0})

    def test_document(self):
        text = crossings_table.document(
            "a test run", self.rows, self.crossings, self.drawn,
            crossings_table.read_status(CASES / "crossings_table.md", self.rows),
            crossings_table.read_values(CASES / "crossings_values.csv", self.rows, self.crossings))
        self.assertTrue(text.startswith(crossings_table.STAMP))
        self.assertIn("extraction of the drawn fagra_core", text)

        status = table_lines(text, "Row Limit")
        self.assertEqual(status[2][0], "function_corners")
        self.assertEqual(status[2][3:], ["0", "1", "-", "hot_1v6", "failed", "on", "the", "schematic"])

        values = {(line[0], line[1]): line[3:] for line in table_lines(text, "Row Point")}
        # columns in the configuration's order, hot before cold
        self.assertEqual(values[("startup", "ramp=1u")], ["0.25", "3.1"])
        self.assertEqual(values[("startup", "ramp=1")], ["none", "0"])
        self.assertEqual(values[("testpath_vo", "-")], ["-", "0.25"])
        self.assertEqual(values[("function_corners", "-")], ["1", "0"])


class BadInput(unittest.TestCase):

    def setUp(self):
        self.rows, self.crossings, _ = crossings_table.configuration(CASES / "crossings_config.toml")

    def values(self, name):
        return crossings_table.read_values(CASES / name, self.rows, self.crossings)

    def test_row_missing_from_status(self):
        with self.assertRaises(ValueError):
            crossings_table.read_status(CASES / "crossings_table_short.md", self.rows)

    def test_status_not_a_table(self):
        with self.assertRaises(ValueError):
            crossings_table.read_status(CASES / "crossings_values.csv", self.rows)

    def test_status_missing(self):
        with self.assertRaises(ValueError):
            crossings_table.read_status(CASES / "crossings_absent.md", self.rows)

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            self.values("crossings_values_garbled.csv")

    def test_unknown_crossing(self):
        with self.assertRaises(ValueError):
            self.values("crossings_values_crossing.csv")

    def test_value_twice(self):
        with self.assertRaises(ValueError):
            self.values("crossings_values_twice.csv")

    def test_values_not_a_table(self):
        with self.assertRaises(ValueError):
            self.values("crossings_table.md")

    def test_crossings_of_another_configuration(self):
        rows, crossings, _ = crossings_table.configuration(ROOT / "crossings/crossings.toml")
        with self.assertRaises(ValueError):
            crossings_table.read_values(CASES / "crossings_values.csv", rows, crossings)

    def test_script_fails_without_run(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "table.rst"
            done = subprocess.run([sys.executable, str(ROOT / "doc/crossings_table.py"), "test",
                                   folder, str(output)], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("crossings_table:", done.stderr)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main(verbosity=1)
