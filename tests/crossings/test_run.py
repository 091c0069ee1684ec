# =============================================================================
# test_run.py  Known answers for the crossings runner
# =============================================================================
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "crossings"))
import run

results = []


def check(name, got, want):
    ok = got == want
    results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}: got {got!r}, want {want!r}")

# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
text = ("startup ss_bcs ramp=1u: idd=4.2e-09, start_ms=2.2005\n"
        "row startup, met on the schematic\n")
check("parse_line", run.parse_figures(text, "startup", "ss_bcs"),
      {"idd": (4.2e-09, 4.2e-09), "start_ms": (2.2005, 2.2005)})
check("parse_range", run.parse_figures(
    "lshift ff_wcs: out_at=4.1e-08..3.3, failures=0\n", "lshift", "ff_wcs"),
    {"out_at": (4.1e-08, 3.3), "failures": (0.0, 0.0)})
check("parse_sigma", run.parse_figures(
    "startup typ ramp=1u mismatch: start_ms=0.19267..0.20553(sigma 0.00394)\n", "startup", "typ"),
    {"start_ms": (0.19267, 0.20553)})
check("parse_reversed_range", run.parse_figures("line typ: ls=0.3..0.1\n", "line", "typ"), None)
check("parse_other_corner", run.parse_figures(text, "startup", "ss_0c_3v3"), None)
check("parse_other_bench", run.parse_figures(text, "restart", "ss_bcs"), None)
check("parse_garbled", run.parse_figures("line ff_wcs: ls_pct_per_v=0.1x\n", "line", "ff_wcs"), None)
check("parse_error_text", run.parse_figures(
    "restart ss_bcs dip=1m: ngspice: Timestep too small; see run.log\n", "restart", "ss_bcs"), None)
check("parse_two_lines", run.parse_figures(text + text, "startup", "ss_bcs"), None)
check("parse_empty", run.parse_figures("", "startup", "ss_bcs"), None)

# -----------------------------------------------------------------------------
# A line cut short by signoff, and the decks' own logs
# -----------------------------------------------------------------------------
long_line = "top ff_wcs: vdd_set=3.3, vref_v=0.39271 and 8 more\n"
check("truncated_yes", run.truncated(long_line, "top", "ff_wcs"), True)
check("truncated_no", run.truncated(text, "startup", "ss_bcs"), False)
check("truncated_other_corner", run.truncated(long_line, "top", "ss_bcs"), False)
check("parse_truncated_line", run.parse_figures(long_line, "top", "ff_wcs"), None)

with tempfile.TemporaryDirectory() as folder:
    logs = Path(folder) / "spec" / "top"
    (logs / "a").mkdir(parents=True)
    (logs / "b").mkdir(parents=True)
    # the larger value first in one log and last in the other
    (logs / "a" / "run.log").write_text("vo_max_v = 1.02\nfailures = 0\ntop: VO at most 1.02 V\n")
    (logs / "b" / "run.log").write_text("vo_max_v = 0.98\nvo_dev = 7e-3 at= 6e-3\nfailures = 1\n")
    check("log_figures_both", run.log_figures(logs),
          {"vo_max_v": (0.98, 1.02), "failures": (0.0, 1.0)})
    run.ROOT = Path(folder)
    check("figures_of_truncated", run.figures_of(long_line, "top", "ff_wcs", ".")["vo_max_v"], (0.98, 1.02))
    check("figures_of_whole_line", run.figures_of(text, "startup", "ss_bcs", "."),
          {"idd": (4.2e-09, 4.2e-09), "start_ms": (2.2005, 2.2005)})
    (logs / "b" / "run.log").write_text("vo_max_v = 0.9x\n")
    check("log_figures_garbled", run.log_figures(logs), None)
    check("log_figures_missing", run.log_figures(Path(folder) / "spec" / "line"), None)
    (logs / "a" / "run.log").write_text("top: no figure\n")
    (logs / "b" / "run.log").write_text("\n")
    check("log_figures_empty", run.log_figures(logs), None)
run.ROOT = Path(__file__).resolve().parents[2]

# -----------------------------------------------------------------------------
# Judging
# -----------------------------------------------------------------------------
check("worst_max", run.worst((1.0, 7.0), None, 5), 7.0)
check("worst_min", run.worst((1.0, 7.0), 2, None), 1.0)
check("worst_both_low", run.worst((1.0, 7.0), 2, 5), 1.0)
check("worst_both_high", run.worst((3.0, 7.0), 2, 5), 7.0)
check("worst_absent", run.worst(None, 2, 5), None)
check("judge_max_under", run.judge(4.9, None, 5), "pass")
check("judge_max_over", run.judge(5.1, None, 5), "FAIL")
check("judge_min_over", run.judge(45.1, 45, None), "pass")
check("judge_min_under", run.judge(44.9, 45, None), "FAIL")
check("judge_absent_bound", run.judge(None, None, 5), "FAIL")
check("judge_nan_bound", run.judge(float("nan"), 45, None), "FAIL")
check("judge_printed", run.judge(3.0, None, None), "printed")
check("judge_absent_printed", run.judge(None, None, None), "not printed")

# -----------------------------------------------------------------------------
# Limits: the tighter of two rows, in both orders
# -----------------------------------------------------------------------------
with tempfile.TemporaryDirectory() as folder:
    first = Path(folder) / "a.toml"
    second = Path(folder) / "b.toml"
    first.write_text('[[spec]]\nname = "a"\nfigure = "x.f"\nmax = 5\nmin = 1\n')
    second.write_text('[[spec]]\nname = "b"\nfigure = "x.f"\nmax = 3\nmin = 2\n'
                      '[[spec]]\nname = "c"\nfigure = "x.g"\nmax = 1\ncorners = ["typ"]\n')
    for label, order in (("ab", [first, second]), ("ba", [second, first])):
        limits = run.load_limits(order)
        check(f"limits_tighter_{label}", (limits["x.f"][0], limits["x.f"][1]), (2, 3))
        check(f"limits_one_corner_{label}", "x.g" in limits, False)
    broken = Path(folder) / "broken.toml"
    broken.write_text("[[spec]\n")
    try:
        run.load_limits([broken])
        check("limits_garbled", "read", "error")
    except Exception:
        check("limits_garbled", "error", "error")
    try:
        run.load_limits([Path(folder) / "missing.toml"])
        check("limits_missing", "read", "error")
    except OSError:
        check("limits_missing", "error", "error")

print(f"crossings: {sum(results)} passed, {len(results) - sum(results)} failed")
sys.exit(0 if all(results) else 1)
