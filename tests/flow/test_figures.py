# =============================================================================
# test_figures.py  Known answers for the flow report parsers
# =============================================================================
import contextlib
import io
import sys
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "flow"))
import figures

cases = root / "tests" / "cases"
results = []


def check(name, got, want):
    ok = got == want
    results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}: got {got!r}, want {want!r}")


def fails(name, action):
    try:
        got = action()
    except figures.FigureError as error:
        results.append(True)
        print(f"PASS {name}: refused ({error})")
        return
    results.append(False)
    print(f"FAIL {name}: gave {got!r}, want a refusal")


def run_main(arguments):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = figures.main(arguments)
    return status, output.getvalue()


slow = (cases / "flow_timing_slow.log").read_text()
fast = (cases / "flow_timing_fast.log").read_text()
route = (cases / "flow_route_drc.rpt").read_text()
drc = (cases / "flow_drc.lyrdb").read_text()

# -----------------------------------------------------------------------------
# Detailed router
# -----------------------------------------------------------------------------
# The report is the router's own, stopped after its first iteration on the
# controller's global route.
check("route_three", figures.route_violations(route), 3)
check("route_clean", figures.route_violations(""), 0)
fails("route_garbled", lambda: figures.route_violations("Segmentation fault\n"))
fails("route_no_box", lambda: figures.route_violations(route.rsplit("\n\tbbox", 1)[0]))

# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------
check("antenna_nets", figures.antenna_violations((cases / "flow_antennas.log").read_text()), 2)
fails("antenna_missing", lambda: figures.antenna_violations("[INFO ANT-0001] Found 5 pin violations.\n"))
fails("antenna_twice", lambda: figures.antenna_violations(
    "[INFO ANT-0002] Found 0 net violations.\n" * 2))

# -----------------------------------------------------------------------------
# KLayout DRC
# -----------------------------------------------------------------------------
check("drc_two", figures.drc_violations(drc, 1), 2)
clean = drc.split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
check("drc_clean", figures.drc_violations(clean, 0), 0)
fails("drc_items_exit_zero", lambda: figures.drc_violations(drc, 0))
fails("drc_clean_exit_one", lambda: figures.drc_violations(clean, 1))
fails("drc_crashed", lambda: figures.drc_violations(clean, 2))
fails("drc_truncated", lambda: figures.drc_violations(drc[: len(drc) // 2], 1))
fails("drc_other_xml", lambda: figures.drc_violations("<report/>", 0))

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------
check("slacks_slow", figures.corner_slacks(slow), (2999.084, 0.4385))
check("slacks_fast", figures.corner_slacks(fast), (2999.616, 0.1809))
# Setup is worst at slow and hold at fast, so one corner alone won't do.
check("worst_slow_fast", figures.worst_slacks([slow, fast]), (2999.084, 0.1809))
check("worst_fast_slow", figures.worst_slacks([fast, slow]), (2999.084, 0.1809))
late = "worst slack max -0.0520\nworst slack min 0.3000\n"
early = "worst slack max 0.2500\nworst slack min -0.0200\n"
check("worst_negative", figures.worst_slacks([late, early]), (-0.052, -0.02))
check("worst_negative_swapped", figures.worst_slacks([early, late]), (-0.052, -0.02))
fails("slack_no_hold", lambda: figures.corner_slacks("worst slack max 1.5\n"))
fails("slack_garbled", lambda: figures.corner_slacks("worst slack max 1.5x\nworst slack min 0.2\n"))
fails("slack_unconstrained", lambda: figures.corner_slacks("worst slack max INF\nworst slack min 0.2\n"))
fails("slack_twice", lambda: figures.corner_slacks(slow + fast))
fails("no_corner", lambda: figures.worst_slacks([]))

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
arguments = ["--route", str(cases / "flow_route_drc.rpt"),
             "--antennas", str(cases / "flow_antennas.log"),
             "--drc", str(cases / "flow_drc.lyrdb"), "--drc-exit", "1",
             "--timing", f"slow={cases / 'flow_timing_slow.log'}",
             f"fast={cases / 'flow_timing_fast.log'}"]
status, output = run_main(arguments)
check("main_status", status, 0)
check("main_figures", [line for line in output.splitlines() if " = " in line],
      ["violations = 7", "setup_slack_ns = 2999.0840", "hold_slack_ns = 0.1809"])

missing = list(arguments)
missing[missing.index("--antennas") + 1] = str(cases / "flow_no_such.log")
status, output = run_main(missing)
check("main_missing_status", status, 1)
check("main_missing_prints_none", " = " in output, False)

print(f"flow: {results.count(True)} passed, {results.count(False)} failed")
sys.exit(0 if all(results) else 1)
