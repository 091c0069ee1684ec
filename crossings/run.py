# =============================================================================
# run.py  Benches at the corner crossings, and their table
# =============================================================================
import argparse
import concurrent.futures
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
LIMITS = ["signoff/fagra.limits.toml", "signoff/fagra.toml"]

# -----------------------------------------------------------------------------
# Runs at each crossing
# -----------------------------------------------------------------------------
# (bench, parameters); the test path is bound from 2.5 V, so at a 1.6 V
# crossing its benches run at 2.5 V.
RUNS = [
    ("stage1_loop", {}),
    ("headroom",    {}),
    ("line",        {}),
    ("startup",     {"ramp": "1u"}),
    ("startup",     {"ramp": "100u"}),
    ("startup",     {"ramp": "10m"}),
    ("startup",     {"ramp": "100m"}),
    ("startup",     {"ramp": "1"}),
    ("restart",     {"dip": "1m"}),
    ("restart",     {"dip": "1"}),
    ("restart",     {"dip": "1", "back": "1"}),
    ("follower",    {"vdd": "test"}),
    ("testpath",    {"vdd": "test"}),
    ("lshift",      {}),
    ("top",         {}),
]
TEST_VDD_MIN = 2.5

# Figures with no row, printed beside the bound ones
PRINTED = ["top.idd_na", "top.vref_test_excursion_mv", "top.follower_tail_na",
           "testpath.pad_overshoot_mv", "testpath.pad_settle_us", "headroom.stage2_inversion"]

# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------
def load_limits(paths):
    """Figure -> (min, max, rows); rows of one corner only are printed."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            if row.get("corners") or row.get("stretch"):
                continue
            low, high = row.get("min"), row.get("max")
            entry = limits.setdefault(row["figure"], [None, None, []])
            if low is not None:
                entry[0] = low if entry[0] is None else max(entry[0], low)
            if high is not None:
                entry[1] = high if entry[1] is None else min(entry[1], high)
            entry[2].append(row["name"])
    return limits


def worst(values, low, high):
    """The printed value that a bound judges: the lowest against a minimum,
    the highest against a maximum."""
    if values is None:
        return None
    if low is not None and (high is None or values[0] < low):
        return values[0]
    return values[1]


def judge(value, low, high):
    """pass, FAIL or printed for one figure; a bound figure must be there."""
    if low is None and high is None:
        return "printed" if value is not None else "not printed"
    if value is None or math.isnan(value):
        return "FAIL"
    if low is not None and value < low:
        return "FAIL"
    if high is not None and value > high:
        return "FAIL"
    return "pass"


def limit_text(low, high):
    if low is None and high is None:
        return "none"
    if low is None:
        return f"<= {high:g}"
    if high is None:
        return f">= {low:g}"
    return f"{low:g} to {high:g}"

# -----------------------------------------------------------------------------
# Output of signoff sim
# -----------------------------------------------------------------------------
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:\.\.(\S+?))?(?:\(sigma \S+\))?$")


def parse_figures(text, bench, corner):
    """Figures of the one run of BENCH at CORNER, each as (lowest, highest) of
    the values printed under its name; None if the line is absent or garbled."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: (.*)$")
    found = [pattern.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        return None
    figures = {}
    for item in found[0].group(1).split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        try:
            low = float(match.group(2))
            high = float(match.group(3)) if match.group(3) else low
        except ValueError:
            return None
        if high < low:
            return None
        figures[match.group(1)] = (low, high)
    return figures

# signoff sim prints at most so many figures on its line and ends it with
# "and N more"; the rest are in the decks' own logs, as "name = value" lines.
TRUNCATED = re.compile(r" and \d+ more$")
LOG_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def truncated(text, bench, corner):
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?: .*$")
    return any(pattern.match(line) and TRUNCATED.search(line) for line in text.splitlines())


def log_figures(folder):
    """Figures printed as 'name = value' lines in the run.log of every run
    under FOLDER, each as (lowest, highest); None if there is no log or a
    value is garbled."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        return None
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LOG_FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                return None
            low, high = figures.get(match.group(1), (value, value))
            figures[match.group(1)] = (min(low, value), max(high, value))
    return figures or None


def figures_of(text, bench, corner, out):
    if truncated(text, bench, corner):
        return log_figures(ROOT / out / "spec" / bench)
    return parse_figures(text, bench, corner)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def command_for(corner, bench, params):
    tag = "_".join([bench] + [f"{key}_{value}" for key, value in params.items()])
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"],
               "--out", f"build/crossings/{corner['name']}/{tag}", "-j", "1"]
    for key, value in params.items():
        if key == "vdd" and value == "test":
            if corner["vdd"] >= TEST_VDD_MIN:
                continue
            value = f"{TEST_VDD_MIN:g}"
        command += ["--at", f"{key}={value}"]
    return command


def run_one(corner, bench, params):
    command = command_for(corner, bench, params)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out = command[command.index("--out") + 1]
    figures = figures_of(done.stdout, bench, corner["name"], out)
    return {
        "crossing": corner["name"],
        "bench":    bench,
        "command":  " ".join(command[:command.index("--out")] + command[command.index("-j") + 2:]),
        "out":      out,
        "status":   done.returncode,
        "figures":  figures,
        "output":   done.stdout[-2000:] + done.stderr[-1000:],
    }


def main():
    parser = argparse.ArgumentParser(description="Benches at the corner crossings")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--only", nargs="*", help="crossing names")
    parser.add_argument("--bench", nargs="*", help="bench names")
    parser.add_argument("--table", default="doc/crossings_table.rst")
    parser.add_argument("--results", default="build/crossings/results.json")
    parser.add_argument("--reread", action="store_true",
                        help="run nothing; read the kept runs' figures again from their output and logs")
    args = parser.parse_args()

    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    if args.only:
        corners = [corner for corner in corners if corner["name"] in args.only]
    runs = [(corner, bench, params) for corner in corners for bench, params in RUNS
            if not args.bench or bench in args.bench]

    results_path = ROOT / args.results
    results_path.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(results_path.read_text()) if results_path.exists() else []
    keep = {(entry["crossing"], entry["command"]): entry for entry in old}

    if args.reread:
        for entry in keep.values():
            if "out" in entry:
                entry["figures"] = figures_of(entry["output"], entry["bench"], entry["crossing"], entry["out"])
        results_path.write_text(json.dumps(list(keep.values()), indent=1))
        runs = []

    # Each run is kept as it ends, so a stopped sweep loses only its open runs.
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_one, *run) for run in runs]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            keep[(result["crossing"], result["command"])] = result
            results_path.write_text(json.dumps(list(keep.values()), indent=1))
            print(f"{result['crossing']:12} {result['bench']:12} status {result['status']}",
                  flush=True)
    results = list(keep.values())

    limits = load_limits([ROOT / path for path in LIMITS])
    for figure in PRINTED:
        limits.setdefault(figure, [None, None, []])
    (ROOT / args.table).write_text(table(results, corners_order(), limits))
    failed = sum(1 for row in rows(results, corners_order(), limits) if row[5] == "FAIL")
    print(f"crossings: {len(results)} runs, {failed} figures failed")
    return 0


def corners_order():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def rows(results, order, limits):
    """Crossing, bench, figure, limit, value, result, command."""
    out = []
    bench_order = {bench: index for index, (bench, _) in enumerate(RUNS)}
    results = sorted(results, key=lambda entry: (order.index(entry["crossing"]),
                                                 bench_order.get(entry["bench"], 99),
                                                 entry["command"]))
    for entry in results:
        bench = entry["bench"]
        bound = {name.split(".", 1)[1]: value for name, value in limits.items()
                 if name.split(".", 1)[0] == bench}
        if entry["figures"] is None or entry["status"] != 0:
            out.append([entry["crossing"], bench, "(run)", "completes", "no figures",
                        "FAIL", entry["command"]])
            if entry["figures"] is None:
                continue
        for name, (low, high, _) in sorted(bound.items()):
            values = entry["figures"].get(name)
            if isinstance(values, (int, float)):
                values = (values, values)
            value = worst(values, low, high)
            if values is None:
                shown = "absent"
            elif values[0] == values[1] or low is not None or high is not None:
                shown = f"{value:.4g}"
            else:
                shown = f"{values[0]:.4g} to {values[1]:.4g}"
            out.append([entry["crossing"], bench, name, limit_text(low, high), shown,
                        judge(value, low, high), entry["command"]])
    return out


def table(results, order, limits):
    lines = [
        ".. Generated by crossings/run.py from build/crossings/results.json; rerun by make crossings.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Bench",
        "     - Figure",
        "     - Limit",
        "     - Value",
        "     - Result",
        "     - Command",
    ]
    for row in rows(results, order, limits):
        lines.append(f"   * - {row[0]}")
        for cell in row[1:6]:
            lines.append(f"     - {cell}")
        lines.append(f"     - ``{row[6]}``")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
