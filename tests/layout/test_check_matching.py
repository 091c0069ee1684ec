# =============================================================================
# test_check_matching.py  Known answers for the GDS matching check
# =============================================================================
import json
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT      = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CHECKER   = os.path.join(ROOT, "layout", "check_matching.py")
SCHEMATIC = os.path.join(ROOT, "tests", "cases", "matching_pair.spice")
CELL      = "matching_pair"

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
THICK_OXIDE = (44, 0)

PORTS = ["vdd", "vss", "out", "ref"]
RAILS = ["vdd", "vss", "out", "ref", "bias"]
PITCH = 4.0   # finger to finger, um

GROUPS = {"pair": [["XA", "XB"], [["XA", "XB"]], 2]}

# The sense pair's order: XB's pair carries the mean second moment of XA's two
CLEAN_ORDER = "dABdAAdBAd"


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Drawing:
    """Fingers in one row, each terminal on a Metal1 riser up to its net's rail."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.x = 0.0
        self.rails = {net: 14.0 + 1.5 * index for index, net in enumerate(RAILS)}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def riser(self, x, y, net):
        rail = self.rails[net]
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x - 0.12, y - 0.12, x + 0.12, rail + 0.12)
        self.box(VIA1, x - 0.095, rail - 0.095, x + 0.095, rail + 0.095)

    def finger(self, drain, gate, source, width=5.0, length=2.0, kind="n", thick=False, x=None):
        placed = x is not None
        x = self.x if x is None else x
        right = x + length + 1.0
        self.box(ACTIV, x, 0.0, right, width)
        self.box(GATPOLY, x + 0.5, -0.2, x + 0.5 + length, width + 0.8)
        if kind == "p":
            self.box(PSD, x - 0.2, -0.2, right + 0.2, width + 0.2)
        if thick:
            self.box(THICK_OXIDE, x - 0.3, -0.5, right + 0.3, width + 0.5)
        self.riser(x + 0.25, width / 2, source)
        self.riser(right - 0.25, width / 2, drain)
        self.riser(x + 0.5 + length / 2, width + 0.5, gate)
        if not placed:
            self.x = x + PITCH
        return self

    def order(self, letters, **sizes):
        """A row from letters: A and B the pair's units, d a tied-off dummy."""
        for letter in letters:
            if letter == "A":
                self.finger("out", "ref", "ref", **sizes.get("A", {}))
            elif letter == "B":
                self.finger("out", "bias", "bias", **sizes.get("B", {}))
            else:
                self.finger("vss", "vss", "vss")
        return self

    def bias(self):
        self.finger("bias", "vdd", "vss", width=1.0, length=4.0, x=-12.0)
        return self

    def write(self, path):
        left = -14.0
        right = max(self.x, 4.0)
        for net, y in self.rails.items():
            self.box(METAL2, left, y - 0.2, right, y + 0.2)
            if net in PORTS:
                text = self.layout.layer(*METAL2_TEXT)
                self.top.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(left + 0.5, y))))
        self.layout.write(path)


def clean_drawing():
    return Drawing().bias().order(CLEAN_ORDER)


# -----------------------------------------------------------------------------
# Running the check
# -----------------------------------------------------------------------------
class Result:
    def __init__(self, process):
        self.status = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.failures = [line[5:] for line in process.stdout.splitlines() if line.startswith("FAIL ")]
        self.figures = {}
        for line in process.stdout.splitlines():
            name, equals, number = line.partition(" = ")
            if equals:
                self.figures[name] = float(number)


def run(folder, name, drawing=None, extra=(), schematic=SCHEMATIC, groups=GROUPS):
    path = os.path.join(folder, name + ".gds")
    if drawing is not None:
        drawing.write(path)
    groups_path = os.path.join(folder, name + ".json")
    with open(groups_path, "w") as stream:
        json.dump(groups, stream)
    command = [sys.executable, CHECKER, path, "--cell", CELL, "--schematic", schematic,
               "--groups", groups_path, *extra]
    return Result(subprocess.run(command, capture_output=True, text=True))


def expect_clean(result):
    if result.status != 0:
        return f"exit status {result.status}: {result.stdout.strip()} {result.stderr.strip()}"
    if result.figures.get("failures") != 0 or result.failures:
        return f"wanted no failures, got: {result.stdout.strip()}"
    return None


def expect_failures(result, *wanted, count=None):
    """Each wanted text in some failure line, and the failures figure equal to their number."""
    if result.status != 0:
        return f"exit status {result.status}: {result.stdout.strip()} {result.stderr.strip()}"
    if result.figures.get("failures") != len(result.failures):
        return f"failures figure {result.figures.get('failures')} for {len(result.failures)} lines"
    if count is not None and len(result.failures) != count:
        return f"wanted {count} failures, got: {result.stdout.strip()}"
    for text in wanted:
        if not any(text in line for line in result.failures):
            return f"no failure saying '{text}' in: {result.stdout.strip()}"
    return None


def expect_input_error(result):
    if result.status != 2:
        return f"exit status {result.status}, wanted 2: {result.stdout.strip()} {result.stderr.strip()}"
    if not result.stderr.strip():
        return "no message on stderr"
    if "failures = " in result.stdout:
        return f"a figure was printed: {result.stdout.strip()}"
    return None


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
CASES = []


def case(function):
    CASES.append(function)
    return function


@case
def clean(folder):
    result = run(folder, "clean", clean_drawing())
    problem = expect_clean(result)
    if problem is None and (result.figures.get("devices") != 3 or result.figures.get("dummies") != 4):
        problem = f"wanted 3 devices and 4 dummies: {result.stdout.strip()}"
    return problem


@case
def strict_clean(folder):
    result = run(folder, "strict_clean", clean_drawing(), extra=["--strict"])
    return expect_clean(result)


# Centroids: each device off the centre in turn
@case
def centroid_b_off(folder):
    result = run(folder, "centroid_b_off", Drawing().bias().order("dABdAABdAd"))
    problem = expect_failures(result, "XA's centroid lies 1.000 um", "XB's centroid lies 1.000 um")
    if problem is None and abs(result.figures.get("pair_centroid_um", 0) - 1.0) > 0.01:
        problem = f"wanted a centroid offset of 1.0 um: {result.stdout.strip()}"
    return problem


@case
def centroid_a_off(folder):
    result = run(folder, "centroid_a_off", Drawing().bias().order("dAABdAdBAd"))
    return expect_failures(result, "XA's centroid", "XB's centroid")


# Second moments, equal centroids: XB inside, then outside
@case
def moments_b_inside(folder):
    result = run(folder, "moments_b_inside", Drawing().bias().order("dAAdBBdAAd"))
    problem = expect_failures(result, "second moments in x differ by 97.3% (XA 148.0, XB 4.0 um2)")
    if problem is None and any("centroid" in line for line in result.failures):
        problem = f"a centroid failure with equal centroids: {result.stdout.strip()}"
    return problem


@case
def moments_b_outside(folder):
    result = run(folder, "moments_b_outside", Drawing().bias().order("dBdAAAAdBd"))
    problem = expect_failures(result, "second moments in x differ by 89.8% (XA 20.0, XB 196.0 um2)")
    if problem is None and any("centroid" in line for line in result.failures):
        problem = f"a centroid failure with equal centroids: {result.stdout.strip()}"
    return problem


# Finger count and size: the same total width drawn in other fingers
@case
def fingers_halved(folder):
    drawing = Drawing().bias().order("dABdAAdBAdAAAA", A={"width": 2.5})
    result = run(folder, "fingers_halved", drawing)
    return expect_failures(result, "XA: 8 fingers drawn, 4 in the schematic", "is 2.5 by 2 um")


@case
def finger_longer(folder):
    drawing = Drawing().bias().order(CLEAN_ORDER, B={"length": 2.5})
    result = run(folder, "finger_longer", drawing)
    return expect_failures(result, "XB: finger", "is 5 by 2.5 um")


# Dummies
@case
def dummy_on_drain(folder):
    drawing = Drawing().bias().order("dABdAAdBA")
    drawing.finger("out", "vss", "vss")
    result = run(folder, "dummy_on_drain", drawing)
    return expect_failures(result, "is no tied-off dummy")


@case
def dummies_missing(folder):
    result = run(folder, "dummies_missing", Drawing().bias().order("ABAABA"))
    return expect_failures(result, "0 dummies among its fingers, 2 wanted")


@case
def device_missing(folder):
    result = run(folder, "device_missing", Drawing().order(CLEAN_ORDER))
    return expect_failures(result, "XI: no drawn device")


# Thick oxide turns a finger into another model
@case
def thick_oxide(folder):
    drawing = Drawing().bias().order("dABdAAd", B={"thick": True})
    drawing.finger("out", "bias", "bias", thick=True).finger("vss", "vss", "vss")
    result = run(folder, "thick_oxide", drawing)
    return expect_failures(result, "XB: no drawn device", "sg13_hv_nmos")


# The fingers read against an extracted netlist
@case
def netlist_agrees(folder):
    path = os.path.join(folder, "agrees.spice")
    with open(path, "w") as stream:
        stream.write("* extracted\n.subckt matching_pair vdd vss out ref\n")
        for k in range(4):
            stream.write(f"X{k} out ref ref vss sg13_lv_nmos w=5u l=2u\n")
        stream.write("X4 out bias bias vss sg13_lv_nmos w=10u l=2u ng=2\n")
        stream.write("X5 bias vdd vss vss sg13_lv_nmos w=1u l=4u\n")
        stream.write("X6 vss vss vss vss sg13_lv_nmos w=5u l=2u m=4\n.ends\n")
    return expect_clean(run(folder, "netlist_agrees", clean_drawing(), extra=["--netlist", path]))


@case
def netlist_differs(folder):
    path = os.path.join(folder, "differs.spice")
    with open(path, "w") as stream:
        stream.write("* extracted\n.subckt matching_pair vdd vss out ref\n")
        stream.write("X0 out ref ref vss sg13_lv_nmos w=10u l=2u ng=2\n")
        stream.write("X4 out bias bias vss sg13_lv_nmos w=10u l=2u ng=2\n")
        stream.write("X5 bias vdd vss vss sg13_lv_nmos w=1u l=4u\n")
        stream.write("X6 vss vss vss vss sg13_lv_nmos w=5u l=2u m=4\n.ends\n")
    result = run(folder, "netlist_differs", clean_drawing(), extra=["--netlist", path])
    return expect_failures(result, "sg13_lv_nmos fingers of 5 by 2 um: 10 read here, 8 in")


@case
def strict_failing(folder):
    result = run(folder, "strict_failing", Drawing().bias().order("ABAABA"), extra=["--strict"])
    if result.status != 1:
        return f"exit status {result.status}, wanted 1: {result.stdout.strip()}"
    return None


# Inputs that can't be checked
@case
def missing_gds(folder):
    return expect_input_error(run(folder, "absent"))


@case
def garbled_gds(folder):
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(bytes((index * 37 + 11) % 256 for index in range(600)))
    return expect_input_error(run(folder, "garbled"))


@case
def wrong_cell(folder):
    drawing = clean_drawing()
    path = os.path.join(folder, "wrong_cell.gds")
    drawing.top.name = "other"
    drawing.write(path)
    return expect_input_error(run(folder, "wrong_cell"))


@case
def missing_schematic(folder):
    return expect_input_error(run(folder, "no_schematic", clean_drawing(),
                                  schematic=os.path.join(folder, "absent.spice")))


@case
def garbled_groups(folder):
    result = run(folder, "garbled_groups", clean_drawing(), groups={"pair": ["XA"]})
    return expect_input_error(result)


def main():
    failed = 0
    with tempfile.TemporaryDirectory() as folder:
        for function in CASES:
            try:
                problem = function(folder)
            except Exception as error:
                problem = f"{type(error).__name__}: {error}"
            if problem is None:
                print(f"PASS {function.__name__}")
            else:
                failed += 1
                print(f"FAIL {function.__name__}: {problem}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
