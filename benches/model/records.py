# =============================================================================
# records.py  Long model records: supply droop and temperature
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit                                  # noqa: E402
import model_bench                          # noqa: E402

REFERENCE_VDD  = 3.0
REFERENCE_TEMP = 27.0

# droop: 3.0 V to 1.6 V and back, 1 s in all, 1 ms per point
DROOP_HIGH     = 3.0
DROOP_LOW      = 1.6
DROOP_HALF_NS  = 0.5e9
DROOP_STEPS    = 500

# temperature: 1 C steps at three supplies
TEMP_SUPPLIES  = (1.6, 3.0, 3.3)
TEMP_STEPS     = 70


def corner_of(parameters):
    found = re.search(r'localparam\s+CORNER\s*=\s*"(\w+)"', parameters.read_text())
    if not found:
        raise model_bench.BenchError(f"{parameters} names no corner")
    return found[1]


def deviation(vref, reference):
    return max(vref, key=lambda v: abs(v - reference)) - reference


def droop(parameters, folder, record):
    plan = [f"point {REFERENCE_VDD:g} {REFERENCE_TEMP:g}\n",
            f"ramp {DROOP_HIGH:g} {DROOP_LOW:g} {DROOP_HALF_NS:.0f} {DROOP_STEPS} {REFERENCE_TEMP:g}\n",
            f"ramp {DROOP_LOW:g} {DROOP_HIGH:g} {DROOP_HALF_NS:.0f} {DROOP_STEPS} {REFERENCE_TEMP:g}\n"]
    records = model_bench.run_model(folder, corner_of(parameters), parameters, plan)
    reference = records["point"][0][3]
    rows = records["ramp"]
    if len(rows) != 2 * (DROOP_STEPS + 1):
        raise model_bench.BenchError(f"droop: {len(rows)} ramp points, expected {2 * (DROOP_STEPS + 1)}")
    times = [r[0] * 1e-9 + (DROOP_HALF_NS * 1e-9 if k > DROOP_STEPS else 0.0) for k, r in enumerate(rows)]

    lines = [f"# Model VREF over a supply droop, {DROOP_HIGH:g} to {DROOP_LOW:g} V and back over 1 s at "
             f"{REFERENCE_TEMP:g} C", f"# parameters {parameters}", "# time_s vdd_v vo_v vref_v"]
    lines += [f"{t:.6f} {r[1]:.4f} {r[2]:.9f} {r[3]:.9f}" for t, r in zip(times, rows)]
    record.write_text("\n".join(lines) + "\n")

    vref = [r[3] for r in rows]
    worst = deviation(vref, reference)
    at = rows[[r[3] for r in rows].index(reference + worst)][1]
    back = rows[-1][3] - rows[0][3]
    print(f"droop: VREF {min(vref):.6f} to {max(vref):.6f} V over {DROOP_HIGH:g} -> {DROOP_LOW:g} -> "
          f"{DROOP_HIGH:g} V in 1 s at {REFERENCE_TEMP:g} C; largest deviation from {reference:.6f} V "
          f"({REFERENCE_VDD:g} V, {REFERENCE_TEMP:g} C) {worst * 1e3:+.4f} mV ({100 * worst / reference:+.4f} %) "
          f"at {at:.2f} V; back at {DROOP_HIGH:g} V within {abs(back) * 1e6:.3f} uV")
    print(f"droop: VO {min(r[2] for r in rows):.5f} to {max(r[2] for r in rows):.5f} V; record in {record}")


def temperature(parameters, folder, record):
    temps = [float(k) for k in range(TEMP_STEPS + 1)]
    plan = [f"point {REFERENCE_VDD:g} {REFERENCE_TEMP:g}\n"]
    for supply in TEMP_SUPPLIES:
        plan += [f"point {supply:g} {c:g}\n" for c in temps]
    records = model_bench.run_model(folder, corner_of(parameters), parameters, plan)
    points = records["point"]
    if len(points) != 1 + len(TEMP_SUPPLIES) * len(temps):
        raise model_bench.BenchError(f"temperature: {len(points)} points, expected {1 + len(TEMP_SUPPLIES) * len(temps)}")
    reference = points[0][3]

    lines = ["# Model VREF over 0 to 70 C in 1 C steps", f"# parameters {parameters}", "# vdd_v temp_c vo_v vref_v"]
    lines += [f"{p[0]:.4f} {p[1]:.1f} {p[2]:.9f} {p[3]:.9f}" for p in points[1:]]
    record.write_text("\n".join(lines) + "\n")

    for k, supply in enumerate(TEMP_SUPPLIES):
        rows = points[1 + k * len(temps):1 + (k + 1) * len(temps)]
        vref = [p[3] for p in rows]
        worst = deviation(vref, reference)
        at = rows[vref.index(reference + worst)][1]
        tc = 1e6 * fit.box_spread(vref, temps[-1] - temps[0])
        print(f"temperature at {supply:g} V: VREF {min(vref):.6f} to {max(vref):.6f} V, box {tc:.2f} ppm/C; "
              f"largest deviation from {reference:.6f} V ({REFERENCE_VDD:g} V, {REFERENCE_TEMP:g} C) "
              f"{worst * 1e3:+.4f} mV ({100 * worst / reference:+.4f} %) at {at:g} C")
    print(f"temperature: record in {record}")


def main():
    parser = argparse.ArgumentParser(description="long records of the real-number model")
    parser.add_argument("kind", choices=["droop", "temperature"])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()

    work = arguments.folder / arguments.kind
    work.mkdir(parents=True, exist_ok=True)
    record = arguments.folder / f"{arguments.kind}.txt"
    try:
        {"droop": droop, "temperature": temperature}[arguments.kind](arguments.parameters.resolve(), work, record)
    except (model_bench.BenchError, fit.MeasureError) as error:
        print(f"{arguments.kind} record failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
