#!/usr/bin/env python3
# =============================================================================
# test_limits.py  Crossings rows against the sign-off rows
# =============================================================================
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIGNOFF = ("signoff/fagra.limits.toml", "signoff/fagra.toml")
TEST_VDD_MIN = 2.5


def specs(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def signoff_bounds():
    """Tightest minimum and maximum of each figure over the sign-off rows
    that hold at every corner."""
    bounds = {}
    for path in SIGNOFF:
        for row in specs(path).get("spec", []):
            if row.get("stretch") or row.get("corners"):
                continue
            low, high = bounds.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            bounds[row["figure"]] = (low, high)
    return bounds


class Crossings(unittest.TestCase):

    def setUp(self):
        data = specs("crossings/crossings.toml")
        self.rows = data["spec"]
        self.corners = {corner["name"]: corner for corner in data["corner"]}
        self.bounds = signoff_bounds()

    def test_twelve_crossings(self):
        self.assertEqual(len(self.corners), 12)

    def test_bounds_as_tight_as_signoff(self):
        for row in self.rows:
            with self.subTest(row=row["name"]):
                low, high = self.bounds.get(row["figure"], (None, None))
                if row.get("stretch"):
                    self.assertEqual((low, high), (None, None), "a bound figure printed only")
                    continue
                self.assertEqual((row.get("min"), row.get("max")), (low, high))

    def test_every_bound_figure_of_the_benches(self):
        benches = {row["figure"].split(".")[0] for row in self.rows}
        judged = {row["figure"] for row in self.rows if not row.get("stretch")}
        for figure, (low, high) in self.bounds.items():
            if figure.split(".")[0] in benches:
                self.assertIn(figure, judged)

    def test_test_path_from_2v5(self):
        for row in self.rows:
            if row["figure"].split(".")[0] not in ("follower", "testpath"):
                continue
            with self.subTest(row=row["name"]):
                for name in row["corners"]:
                    supply = row.get("at", {}).get("vdd", self.corners[name]["vdd"])
                    self.assertGreaterEqual(supply, TEST_VDD_MIN)
                    if self.corners[name]["vdd"] >= TEST_VDD_MIN:
                        self.assertNotIn("at", row)

    def test_test_path_at_every_crossing(self):
        for figure in ("follower.phase_margin_deg", "testpath.error_vo_mv", "testpath.error_vref_mv",
                       "testpath.pad_overshoot_mv", "testpath.pad_settle_us"):
            with self.subTest(figure=figure):
                covered = [name for row in self.rows if row["figure"] == figure for name in row["corners"]]
                self.assertEqual(sorted(covered), sorted(self.corners))

    def test_ramps_and_dips(self):
        points = [(row["figure"], row.get("at")) for row in self.rows]
        self.assertIn(("startup.start_ms", {"ramp": ["1u", "100u", "10m", "100m", "1"]}), points)
        self.assertIn(("restart.restart_ms", {"dip": ["1m", "1"]}), points)
        self.assertIn(("restart.restart_ms", {"dip": "1", "back": "1"}), points)


if __name__ == "__main__":
    unittest.main(verbosity=1)
