# =============================================================================
# test_check_rules.py  Known answers for the layout rule check
# =============================================================================
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT    = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CHECKER = os.path.join(ROOT, "layout", "check_rules.py")

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL       = (46, 0)
PWELL_BLOCK = (46, 21)
METAL       = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
               "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LINE = re.compile(r"^(\S+)\s+(\S+)\s+x=(\S+) y=(\S+) distance=(\S+) (?:max|min)=(\S+)$")

# Tolerances (um)
SPACE_TOLERANCE = 0.002
REACH_TOLERANCE = 0.01


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    def __init__(self, name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        target = cell if cell is not None else self.top
        target.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, cell)

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def write(self, path):
        self.layout.write(path)


# -----------------------------------------------------------------------------
# Running the check
# -----------------------------------------------------------------------------
class Result:
    def __init__(self, status, stdout, stderr):
        self.status = status
        self.stdout = stdout
        self.stderr = stderr
        self.violations = []
        self.last = stdout.strip().splitlines()[-1] if stdout.strip() else ""
        for line in stdout.splitlines()[:-1]:
            match = LINE.match(line)
            if match is None:
                self.violations.append(("unparsed", line, 0.0, 0.0, None))
                continue
            rule, layer, x, y, distance, _ = match.groups()
            value = None if distance == "none" else float(distance)
            self.violations.append((rule, layer, float(x), float(y), value))


def run_checker(path, *extra):
    process = subprocess.run([sys.executable, CHECKER, path, *extra],
                             capture_output=True, text=True)
    return Result(process.returncode, process.stdout, process.stderr)


def expect_clean(result):
    if result.status != 0:
        return f"exit status {result.status}, wanted 0: {result.stdout.strip()} {result.stderr.strip()}"
    if result.violations or result.last != "rules: 0 violations":
        return f"wanted no violations, got: {result.stdout.strip()}"
    return None


def expect_violations(result, wanted, tolerance):
    """wanted: list of (rule, layer, distance or None, optional (x, y))."""
    if result.status != 1:
        return f"exit status {result.status}, wanted 1: {result.stdout.strip()} {result.stderr.strip()}"
    if result.last != f"rules: {len(result.violations)} violations":
        return f"closing line '{result.last}' does not match {len(result.violations)} violations"
    if len(result.violations) != len(wanted):
        return f"wanted {len(wanted)} violations, got: {result.stdout.strip()}"

    remaining = list(result.violations)
    for item in wanted:
        rule, layer, distance = item[:3]
        place = item[3] if len(item) > 3 else None
        for found in remaining:
            if found[0] != rule or found[1] != layer:
                continue
            if distance is None and found[4] is not None:
                continue
            if distance is not None and (found[4] is None or abs(found[4] - distance) > tolerance):
                continue
            if place is not None and math_distance(place, found[2:4]) > 0.1:
                continue
            remaining.remove(found)
            break
        else:
            return f"no {rule} {layer} at {distance} um {place or ''} in: {result.stdout.strip()}"
    return None


def expect_input_error(result):
    if result.status != 2:
        return f"exit status {result.status}, wanted 2: {result.stdout.strip()} {result.stderr.strip()}"
    if not result.stderr.strip():
        return "no message on stderr"
    return None


def math_distance(first, second):
    return ((first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2) ** 0.5


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
CASES = []


def case(function):
    CASES.append(function)
    return function


def checked(drawing, folder, name, *extra):
    path = os.path.join(folder, name + ".gds")
    drawing.write(path)
    return run_checker(path, *extra)


# Clean layout
@case
def clean(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(3, 0, 5, 1)
    drawing.box(NWELL, 30, -5, 40, 5)
    drawing.n_plus(32, 0, 33, 1)
    drawing.box(METAL["Metal1"], 0, 10, 10, 10.5)
    drawing.box(METAL["Metal1"], 0, 10.72, 10, 10.88)
    drawing.box(METAL["Metal2"], 0, 20, 10, 21)
    drawing.box(METAL["Metal2"], 0, 21.24, 10, 22.24)
    drawing.box(METAL["Metal3"], 0, 30, 20, 42)
    drawing.box(METAL["Metal3"], 0, 42.6, 20, 54.6)
    drawing.box(METAL["TopMetal2"], 0, 60, 70, 66)
    drawing.box(METAL["TopMetal2"], 0, 71, 70, 77)
    return expect_clean(checked(drawing, folder, "clean"))


# LU.b, distances of the farthest N+ point
@case
def lu_far(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(24, 0, 26, 1)
    return expect_violations(checked(drawing, folder, "lu_far"),
                             [("LU.b", "N+Activ", 25.0, (26.0, 0.5))], REACH_TOLERANCE)


@case
def lu_near(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(14, 0, 16, 1)
    return expect_clean(checked(drawing, folder, "lu_near"))


@case
def lu_at_limit(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(19, 0, 21, 1)
    return expect_clean(checked(drawing, folder, "lu_at_limit"))


@case
def lu_diagonal(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(16, 16, 17, 17)
    return expect_violations(checked(drawing, folder, "lu_diagonal"),
                             [("LU.b", "N+Activ", 16 * 2 ** 0.5, (17.0, 17.0))], REACH_TOLERANCE)


@case
def lu_strip_right(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(6, 0, 26, 1)
    return expect_violations(checked(drawing, folder, "lu_strip_right"),
                             [("LU.b", "N+Activ", 25.0, (26.0, 0.5))], REACH_TOLERANCE)


@case
def lu_strip_left(folder):
    drawing = Drawing()
    drawing.n_plus(-25, 0, -5, 1)
    drawing.tie(0, 0, 1, 1)
    return expect_violations(checked(drawing, folder, "lu_strip_left"),
                             [("LU.b", "N+Activ", 25.0, (-25.0, 0.5))], REACH_TOLERANCE)


# The nearest of two ties counts, whichever side it is on
@case
def lu_near_tie_right(folder):
    drawing = Drawing()
    drawing.tie(-30, 0, -29, 1)
    drawing.tie(22, 0, 23, 1)
    drawing.n_plus(0, 0, 1, 1)
    return expect_violations(checked(drawing, folder, "lu_near_tie_right"),
                             [("LU.b", "N+Activ", 22.0, (0.0, 0.5))], REACH_TOLERANCE)


@case
def lu_near_tie_left(folder):
    drawing = Drawing()
    drawing.tie(-22, 0, -21, 1)
    drawing.tie(30, 0, 31, 1)
    drawing.n_plus(0, 0, 1, 1)
    return expect_violations(checked(drawing, folder, "lu_near_tie_left"),
                             [("LU.b", "N+Activ", 22.0, (1.0, 0.5))], REACH_TOLERANCE)


# Worst point between two ties lies inside the N+ area
@case
def lu_between_ties(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.tie(48, 0, 49, 1)
    drawing.n_plus(24, 0, 26, 1)
    return expect_violations(checked(drawing, folder, "lu_between_ties"),
                             [("LU.b", "N+Activ", 23.5, (24.5, 0.5))], REACH_TOLERANCE)


@case
def lu_no_tie(folder):
    drawing = Drawing()
    drawing.n_plus(0, 0, 2, 1)
    return expect_violations(checked(drawing, folder, "lu_no_tie"),
                             [("LU.b", "N+Activ", None)], REACH_TOLERANCE)


# P+ inside NWell is no substrate tie
@case
def lu_tie_in_nwell(folder):
    drawing = Drawing()
    drawing.box(NWELL, -5, -5, 5, 5)
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(8, 0, 9, 1)
    return expect_violations(checked(drawing, folder, "lu_tie_in_nwell"),
                             [("LU.b", "N+Activ", None)], REACH_TOLERANCE)


# PWell:drawing brings a P+ area in NWell back into PWell
@case
def lu_tie_in_drawn_pwell(folder):
    drawing = Drawing()
    drawing.box(NWELL, -5, -5, 5, 5)
    drawing.box(PWELL, -1, -1, 2, 2)
    drawing.tie(0, 0, 1, 1)
    drawing.n_plus(8, 0, 9, 1)
    return expect_clean(checked(drawing, folder, "lu_tie_in_drawn_pwell"))


# N+ in NWell, under PWell:block or under nSD:block is not checked
@case
def lu_exempt(folder):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.box(NWELL, 40, -5, 50, 5)
    drawing.n_plus(44, 0, 46, 1)
    drawing.box(PWELL_BLOCK, 60, -5, 70, 5)
    drawing.n_plus(64, 0, 66, 1)
    drawing.n_plus(84, 0, 86, 1)
    drawing.box(NSD_BLOCK, 83, -1, 87, 2)
    return expect_clean(checked(drawing, folder, "lu_exempt"))


# Tie drawn in a child cell
@case
def lu_tie_in_child(folder):
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.tie(0, 0, 1, 1, cell=child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(10, 0))))
    drawing.n_plus(24, 0, 26, 1)
    return expect_clean(checked(drawing, folder, "lu_tie_in_child"))


# Wide-metal spacing on Metal2
@case
def m2_wide_pair_tight(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 0, 1.2, 5, 2.2)
    return expect_violations(checked(drawing, folder, "m2_wide_pair_tight"),
                             [("M2.e", "Metal2", 0.20, (2.5, 1.1))], SPACE_TOLERANCE)


@case
def m2_wide_pair_ok(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 0, 1.24, 5, 2.24)
    return expect_clean(checked(drawing, folder, "m2_wide_pair_ok"))


@case
def m2_narrow_pair(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 0.2)
    drawing.box(METAL["Metal2"], 0, 0.4, 5, 0.6)
    return expect_clean(checked(drawing, folder, "m2_narrow_pair"))


@case
def m2_at_width_limit(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 0.39)
    drawing.box(METAL["Metal2"], 0, 0.61, 5, 0.81)
    return expect_clean(checked(drawing, folder, "m2_at_width_limit"))


@case
def m2_wide_narrow(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 0.4)
    drawing.box(METAL["Metal2"], 0, 0.62, 5, 0.82)
    return expect_violations(checked(drawing, folder, "m2_wide_narrow"),
                             [("M2.e", "Metal2", 0.22)], SPACE_TOLERANCE)


@case
def m2_run_at_limit(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 1, 1.2, 2, 1.4)
    drawing.box(METAL["Metal2"], 4.1, 1.2, 9, 2.2)
    return expect_clean(checked(drawing, folder, "m2_run_at_limit"))


@case
def m2_run_above_limit(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 1, 1.2, 2.1, 1.4)
    return expect_violations(checked(drawing, folder, "m2_run_above_limit"),
                             [("M2.e", "Metal2", 0.20)], SPACE_TOLERANCE)


# Two neighbours at unequal gaps, in both orders
@case
def m2_gaps_tight_above(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 0, 1.2, 5, 1.4)
    drawing.box(METAL["Metal2"], 0, -0.43, 5, -0.23)
    return expect_violations(checked(drawing, folder, "m2_gaps_tight_above"),
                             [("M2.e", "Metal2", 0.20, (2.5, 1.1)),
                              ("M2.e", "Metal2", 0.23, (2.5, -0.115))], SPACE_TOLERANCE)


@case
def m2_gaps_tight_below(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    drawing.box(METAL["Metal2"], 0, 1.23, 5, 1.43)
    drawing.box(METAL["Metal2"], 0, -0.4, 5, -0.2)
    return expect_violations(checked(drawing, folder, "m2_gaps_tight_below"),
                             [("M2.e", "Metal2", 0.23, (2.5, 1.115)),
                              ("M2.e", "Metal2", 0.20, (2.5, -0.1))], SPACE_TOLERANCE)


# Notch inside one wide shape
@case
def m2_notch(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 1, 5)
    drawing.box(METAL["Metal2"], 1.2, 0, 2.2, 5)
    drawing.box(METAL["Metal2"], 0, 0, 2.2, 1)
    return expect_violations(checked(drawing, folder, "m2_notch"),
                             [("M2.e", "Metal2", 0.20)], SPACE_TOLERANCE)


@case
def m2_very_wide(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 12, 12)
    drawing.box(METAL["Metal2"], 12.5, 0, 24.5, 12)
    return expect_violations(checked(drawing, folder, "m2_very_wide"),
                             [("M2.f", "Metal2", 0.50)], SPACE_TOLERANCE)


# Metal1
@case
def m1_wide_narrow(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 5, 0.5)
    drawing.box(METAL["Metal1"], 0, 0.7, 5, 0.86)
    return expect_violations(checked(drawing, folder, "m1_wide_narrow"),
                             [("M1.e", "Metal1", 0.20)], SPACE_TOLERANCE)


@case
def m1_wide_narrow_ok(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 5, 0.5)
    drawing.box(METAL["Metal1"], 0, 0.72, 5, 0.88)
    return expect_clean(checked(drawing, folder, "m1_wide_narrow_ok"))


@case
def m1_very_wide(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 12, 12)
    drawing.box(METAL["Metal1"], 12.5, 0, 24.5, 12)
    return expect_violations(checked(drawing, folder, "m1_very_wide"),
                             [("M1.f", "Metal1", 0.50, (12.25, 6.0))], SPACE_TOLERANCE)


@case
def m1_very_wide_short_run(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 12, 12)
    drawing.box(METAL["Metal1"], 12.5, 3, 24.5, 15)
    return expect_clean(checked(drawing, folder, "m1_very_wide_short_run"))


# Metal3 to Metal5
@case
def upper_metals(folder):
    drawing = Drawing()
    wanted = []
    for offset, name in enumerate(["Metal3", "Metal4", "Metal5"]):
        x = 10.0 * offset
        drawing.box(METAL[name], x, 0, x + 5, 1)
        drawing.box(METAL[name], x, 1.21, x + 5, 2.21)
        wanted.append((f"M{3 + offset}.e", name, 0.21, (x + 2.5, 1.105)))
    return expect_violations(checked(drawing, folder, "upper_metals"), wanted, SPACE_TOLERANCE)


# TopMetal2
@case
def tm2_tight(folder):
    drawing = Drawing()
    drawing.box(METAL["TopMetal2"], 0, 0, 60, 6)
    drawing.box(METAL["TopMetal2"], 0, 10, 60, 16)
    return expect_violations(checked(drawing, folder, "tm2_tight"),
                             [("TM2.bR", "TopMetal2", 4.0, (30.0, 8.0))], SPACE_TOLERANCE)


@case
def tm2_ok(folder):
    drawing = Drawing()
    drawing.box(METAL["TopMetal2"], 0, 0, 60, 6)
    drawing.box(METAL["TopMetal2"], 0, 11, 60, 17)
    drawing.box(METAL["TopMetal2"], 100, 0, 140, 6)
    drawing.box(METAL["TopMetal2"], 100, 10, 140, 16)
    return expect_clean(checked(drawing, folder, "tm2_ok"))


@case
def tm2_in_inductor(folder):
    drawing = Drawing()
    drawing.box(IND, -5, -5, 65, 21)
    drawing.box(METAL["TopMetal2"], 0, 0, 60, 6)
    drawing.box(METAL["TopMetal2"], 0, 10, 60, 16)
    return expect_clean(checked(drawing, folder, "tm2_in_inductor"))


# Inputs that can't be checked
@case
def missing_gds(folder):
    return expect_input_error(run_checker(os.path.join(folder, "absent.gds")))


@case
def garbled_gds(folder):
    path = os.path.join(folder, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(bytes((index * 37 + 11) % 256 for index in range(600)))
    return expect_input_error(run_checker(path))


@case
def truncated_gds(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    path = os.path.join(folder, "whole.gds")
    drawing.write(path)
    with open(path, "rb") as stream:
        data = stream.read()
    cut = os.path.join(folder, "truncated.gds")
    with open(cut, "wb") as stream:
        stream.write(data[: len(data) // 2])
    return expect_input_error(run_checker(cut))


@case
def directory_gds(folder):
    return expect_input_error(run_checker(folder))


@case
def empty_cell(folder):
    return expect_input_error(checked(Drawing(), folder, "empty_cell"))


@case
def no_cells(folder):
    layout = db.Layout()
    path = os.path.join(folder, "no_cells.gds")
    layout.write(path)
    return expect_input_error(run_checker(path))


@case
def missing_cell(folder):
    drawing = Drawing()
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    return expect_input_error(checked(drawing, folder, "missing_cell", "--cell", "fagra_core"))


@case
def two_tops(folder):
    drawing = Drawing("first")
    drawing.box(METAL["Metal2"], 0, 0, 5, 1)
    second = drawing.layout.create_cell("second")
    drawing.box(METAL["Metal2"], 0, 0, 5, 1, cell=second)
    drawing.box(METAL["Metal2"], 0, 1.2, 5, 2.2, cell=second)
    problem = expect_input_error(checked(drawing, folder, "two_tops"))
    if problem:
        return "without --cell: " + problem
    problem = expect_clean(run_checker(os.path.join(folder, "two_tops.gds"), "--cell", "first"))
    if problem:
        return "--cell first: " + problem
    return expect_violations(run_checker(os.path.join(folder, "two_tops.gds"), "--cell", "second"),
                             [("M2.e", "Metal2", 0.20)], SPACE_TOLERANCE)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    failed = 0
    with tempfile.TemporaryDirectory(prefix="check_rules_") as folder:
        for function in CASES:
            try:
                problem = function(folder)
            except Exception as error:
                problem = f"{type(error).__name__}: {error}"
            if problem:
                failed += 1
                print(f"FAIL {function.__name__}: {problem}")
            else:
                print(f"PASS {function.__name__}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
