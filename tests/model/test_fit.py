# =============================================================================
# test_fit.py  Known answers for the model bench's fits and the model
# =============================================================================
import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches/model"))
import fit                                  # noqa: E402
from fit import MeasureError                # noqa: E402

results = []


def check(name, ok, detail=""):
    results.append(bool(ok))
    print(f"{'PASS' if ok else 'FAIL'} {name}{': ' + detail if detail else ''}")


def close(name, got, want, tolerance):
    check(name, abs(got - want) <= tolerance, f"got {got:.9g}, want {want:.9g} +- {tolerance:.3g}")


def fails(name, action):
    try:
        action()
    except MeasureError as error:
        check(name, True, "refused: " + " ".join(str(error).split()))
    else:
        check(name, False, "accepted")


# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------
xs = [-0.85 + 0.1 * k for k in range(18)]
line = fit.least_squares([[1.0, x, x * x] for x in xs], [0.4 + 0.02 * x - 0.003 * x * x for x in xs])
close("lsq_constant", line[0], 0.4, 1e-12)
close("lsq_slope", line[1], 0.02, 1e-12)
close("lsq_curvature", line[2], -0.003, 1e-12)

want = [[0.82, 1.4e-3, 7e-6], [3.4e-3, 7.6e-6, 5e-8], [5e-5, -4e-6, -1e-7], [3.2e-4, 5e-6, 1.8e-7]]
grid = [(x, t, fit.surface(want, x, t)) for x in xs for t in (-35.0, -8.0, 35.0)]
got = fit.fit_surface(grid, 3, 2)
check("surface_terms", all(abs(g - w) <= 1e-9 * abs(w) for gr, wr in zip(got, want) for g, w in zip(gr, wr)),
      f"got {got}")
close("surface_powers", fit.surface([[1.0, 2.0], [3.0, 4.0]], 2.0, 10.0), 107.0, 1e-12)
fails("lsq_too_few_points", lambda: fit.least_squares([[1.0, 2.0, 3.0]], [1.0]))
fails("lsq_repeated_point", lambda: fit.least_squares([[1.0, 2.0]] * 5, [1.0] * 5))

# -----------------------------------------------------------------------------
# Stage 1 and its knee
# -----------------------------------------------------------------------------
truth = [0.33, 0.57, 0.72, 0.84e-3]
points = []
for celsius in (0.0, 27.0, 70.0):
    for k in range(171):
        vdd = 1.6 + 0.01 * k
        level = fit.surface(want, vdd - 2.45, celsius - 35.0) + 0.0015 * (celsius - 35.0) + 0.07
        points.append((vdd, celsius, level - fit.knee(truth, vdd - level, celsius, 35.0)))
coefficients, knee = fit.fit_stage1(points, 2.45, 35.0)
worst = max(abs(fit.stage1(coefficients, knee, 2.45, 35.0, v, c) - vo) for v, c, vo in points)
close("stage1_reproduces", worst, 0.0, 2e-6)
close("stage1_knee_loss", fit.knee(knee, 0.70, 70.0, 35.0), fit.knee(truth, 0.70, 70.0, 35.0), 2e-5)
close("stage1_knee_gain", knee[0], truth[0], 0.03 * truth[0])
close("stage1_knee_drift", knee[3], truth[3], 0.1 * truth[3])

flat = [(v, c, 0.8 + 0.004 * (v - 2.45) + 1e-3 * (c - 35.0)) for v, c, _ in points]
check("stage1_no_knee", fit.fit_stage1(flat, 2.45, 35.0)[1][0] == 0.0)

# -----------------------------------------------------------------------------
# Worst and box figures
# -----------------------------------------------------------------------------
check("worst_first", fit.worst_error([0.402, 0.4005], [0.400, 0.400])[0] == 0)
check("worst_last", fit.worst_error([0.4005, 0.402], [0.400, 0.400])[0] == 1)
check("worst_below", fit.worst_error([0.400, 0.397], [0.401, 0.400])[0] == 1)
close("worst_relative", fit.worst_error([0.4005, 0.402], [0.400, 0.400])[1], 0.005, 1e-12)
close("worse_first", fit.worse([0.0566, 0.0136]), 0.0566, 0)
close("worse_last", fit.worse([0.0136, 0.0566]), 0.0566, 0)
fails("worst_unequal_lengths", lambda: fit.worst_error([0.4], [0.4, 0.4]))
fails("worse_empty", lambda: fit.worse([]))
close("box_spread", fit.box_spread([0.40, 0.41, 0.39, 0.40], 2.0), 0.02 / (0.40 * 2.0), 1e-15)
fails("box_one_point", lambda: fit.box_spread([0.4], 1.7))

# -----------------------------------------------------------------------------
# Pad steps
# -----------------------------------------------------------------------------
# Slew at 20 V/ms to 0.1 V short of the final value, then a 5 us pole
dt = 0.1e-6
times = [k * dt for k in range(3000)]
rise, fall = [], []
for t in times:
    reach = (0.8 - 0.1) / 20e3
    rise.append(20e3 * t if t < reach else 0.8 - 0.1 * math.exp(-(t - reach) / 5e-6))
    fall.append(0.4 + 0.4 * math.exp(-t / 5e-6))
settle_rise = (0.8 - 0.1) / 20e3 + 5e-6 * math.log(0.1 / 1e-3)
close("settle_rise", fit.settle_time(times, rise, 0.0, times[-1], 0.8, 1e-3), settle_rise, 0.02e-6)
close("settle_fall", fit.settle_time(times, fall, 0.0, times[-1], 0.4, 1e-3), 5e-6 * math.log(0.4 / 1e-3), 0.02e-6)
close("half_time_rise", fit.half_time(times, rise, 0.0, times[-1], 0.8), 0.4 / 20e3, 0.01e-6)
close("half_time_fall", fit.half_time(times, fall, 0.0, times[-1], 0.4), 5e-6 * math.log(2), 0.01e-6)
close("tau_rise", fit.tail_time_constant(times, rise, 0.0, times[-1], 0.8, 10e-3, 1e-3), 5e-6, 0.005e-6)
close("tau_fall", fit.tail_time_constant(times, fall, 0.0, times[-1], 0.4, 10e-3, 1e-3), 5e-6, 0.005e-6)
fails("settle_not_settled", lambda: fit.settle_time(times[:300], rise[:300], 0.0, times[299], 0.8, 1e-3))
fails("settle_starts_inside", lambda: fit.settle_time(times, rise, 100e-6, times[-1], 0.8, 1e-3))
fails("tau_growing", lambda: fit.tail_time_constant(times, [0.8 - x for x in fall], 0.0, times[-1], 0.0, 0.5, 0.1))
close("value_at", fit.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 0.0], 2.0), 1.0, 1e-15)
fails("value_outside", lambda: fit.value_at([0.0, 1.0], [0.0, 1.0], 1.5))

# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------
names = ["v-sweep", "v(vo)", "v(vref)", "idd"]
good = fit.read_table(CASES / "model_stage1_good.txt", names, first=1.6, last=3.3)
check("table_rows", len(good["v(vref)"]) == 18)
close("table_value", good["v(vref)"][14], 0.40125892438, 1e-14)
fails("table_missing", lambda: fit.read_table(CASES / "model_stage1_absent.txt", names))
fails("table_truncated", lambda: fit.read_table(CASES / "model_stage1_truncated.txt", names))
fails("table_short", lambda: fit.read_table(CASES / "model_stage1_short.txt", names, first=1.6, last=3.3))
fails("table_garbled", lambda: fit.read_table(CASES / "model_stage1_garbled.txt", names))
fails("table_other_columns", lambda: fit.read_table(CASES / "model_stage1_good.txt", ["v-sweep", "v(vref)", "v(vo)", "idd"]))
check("log_error", len(fit.log_errors((CASES / "model_ngspice_error.log").read_text())) == 2)
check("log_clean", fit.log_errors((CASES / "model_ngspice_clean.log").read_text()) == [])

# -----------------------------------------------------------------------------
# The model against the fitted forms
# -----------------------------------------------------------------------------
def parameters(path):
    found = dict(re.findall(r"localparam real (\w+)\s*=\s*(\S+);", path.read_text()))
    return {name: float(value) for name, value in found.items()}


def run_model(folder, plan):
    vvp = folder / "model.vvp"
    out = folder / "driver.txt"
    for command in (["iverilog", "-g2012", f'-DFAGRA_MODEL_PARAMS="{CASES / "model_params_case.svh"}"',
                     "-o", str(vvp), str(ROOT / "model/fagra_model.sv"), str(ROOT / "benches/model/fagra_model_driver.sv")],
                    ["vvp", "-n", str(vvp), f"+plan={plan}", f"+out={out}"]):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"{command[0]}: {done.stdout}{done.stderr}")
    return fit.read_driver(out, "case")


p = parameters(CASES / "model_params_case.svh")
table = lambda prefix, rows, cols: [[p[f"{prefix}_{i}{j}"] for j in range(cols)] for i in range(rows)]   # noqa: E731
first, second, current = table("VO", 4, 3), table("VREF", 3, 3), table("IDD", 4, 3)
knee = [p["KNEE_GAIN"], p["KNEE_SLOPE"], p["KNEE_HEADROOM"], p["KNEE_DRIFT"]]
centre_vdd, centre_temp, centre_vo = p["VDD_CENTRE"], p["TEMP_CENTRE"], p["VO_CENTRE"]


def expected(vdd, celsius):
    vo = fit.stage1(first, knee, centre_vdd, centre_temp, vdd, celsius)
    vref = fit.surface(second, vo - centre_vo, celsius - centre_temp)
    return vo, vref, math.exp(fit.surface(current, vdd - centre_vdd, celsius - centre_temp))


missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
if missing:
    check("model_tools", False, f"{' '.join(missing)} not found")
else:
    with tempfile.TemporaryDirectory() as folder:
        try:
            records = run_model(Path(folder), CASES / "model_plan_case.txt")
        except MeasureError as error:
            records = None
            check("model_runs", False, str(error))

        bad_plan = Path(folder) / "bad_plan.txt"
        bad_plan.write_text("point 3.0\n")
        fails("model_bad_plan", lambda: run_model(Path(folder), bad_plan))
        driver = Path(folder) / "driver.txt"
        driver.write_text('corner typ\nend 0\n')
        fails("driver_other_corner", lambda: fit.read_driver(driver, "case"))
        driver.write_text('corner case\npoint 3.0 27.0 0.8 0.4 4e-8\n')
        fails("driver_cut_short", lambda: fit.read_driver(driver, "case"))

    if records:
        points = records["point"]
        check("model_points", len(points) == 10)
        for vdd, celsius, vo, vref, idd in points[:6]:
            want_vo, want_vref, want_idd = expected(vdd, celsius)
            close(f"model_vo_{vdd:g}V_{celsius:g}C", vo, want_vo, 1e-11)
            close(f"model_vref_{vdd:g}V_{celsius:g}C", vref, want_vref, 1e-11)
            close(f"model_idd_{vdd:g}V_{celsius:g}C", idd / want_idd, 1.0, 1e-9)
        centre = fit.surface(second, p["VO_00"] - centre_vo, 0.0)
        close("model_centre_vo", points[1][2], p["VO_00"], 1e-12)
        close("model_centre_vref", points[1][3], centre, 1e-12)
        close("model_centre_idd", points[1][4] / math.exp(p["IDD_00"]), 1.0, 1e-12)
        check("model_knee_at_1v6", points[2][2] < points[3][2] - 1e-3,
              f"VO {points[2][2]:.5f} V at 1.6 V against {points[3][2]:.5f} V at 1.62 V, 70 C")
        check("model_clamp_supply", points[6][2:] == points[7][2:])
        check("model_clamp_temperature", points[8][2:] == points[9][2:])

        # frames at 3.0 V, 27 C
        pad = records["pad"]
        times = [r[0] * 1e-9 for r in pad]
        level = [r[1] for r in pad]
        at = lambda column, t: fit.value_at(times, [r[column] for r in pad], t)   # noqa: E731
        vo, vref = points[0][2], points[0][3]
        check("pad_idle_follower", all(r[4] == 0 for r in pad if r[0] < 400e3) and at(1, 0.39e-3) == 0.0)
        check("pad_driven", all(r[4] == 1 for r in pad if 400.1e3 < r[0] < 2000e3))
        close("shift_vo", at(2, 1.0e-3) - vo, p["SHIFT_VO"], 1e-12)
        close("shift_vref", at(3, 3.0e-3) - vref, p["SHIFT_VREF"], 1e-12)
        close("pad_vo", at(1, 1.9e-3), vo + p["SHIFT_VO"] + p["OFFSET_VO"], 1e-9)
        close("pad_vref", at(1, 3.7e-3), vref + p["SHIFT_VREF"] + p["OFFSET_VREF"], 1e-9)
        close("pad_holds", at(1, 2.025e-3), at(1, 1.995e-3), 1e-12)

        def discrete_settle(begin, final, slew, tau):
            rate = 1.0 - math.exp(-dt / tau)
            error = abs(final - begin)
            steps = max(0, math.ceil((error - slew * dt / rate) / (slew * dt)))
            error -= steps * slew * dt
            return (steps + math.ceil(math.log(error / 1e-3) * tau / dt) + 0.5) * dt

        target = vo + p["SHIFT_VO"] + p["OFFSET_VO"]
        close("pad_settle_rise", fit.settle_time(times, level, 0.4e-3, 1.9e-3, target, 1e-3),
              discrete_settle(0.0, target, p["PAD_SLEW_RISE"], p["PAD_TAU"]), 0.15e-6)
        close("pad_settle_fall", fit.settle_time(times, level, 2.2e-3, 3.7e-3, at(1, 3.7e-3), 1e-3),
              discrete_settle(target, at(1, 3.7e-3), p["PAD_SLEW_FALL"], p["PAD_TAU"]), 0.15e-6)
        ground = [r[1] for r in pad if 3830e3 < r[0] < 3831e3]
        close("pad_ground_step", ground[1] / ground[0], math.exp(-dt / p["PAD_GROUND_TAU"]), 1e-9)

sys.exit(0 if results and all(results) else 1)
