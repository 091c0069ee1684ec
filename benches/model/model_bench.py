# =============================================================================
# model_bench.py  Block benches, fitted model and comparison at one corner
# =============================================================================
import concurrent.futures
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit                                  # noqa: E402
from fit import MeasureError                # noqa: E402

ROOT   = Path(__file__).resolve().parents[2]
MODEL  = ROOT / "model/fagra_model.sv"
DRIVER = ROOT / "benches/model/fagra_model_driver.sv"
COMMITTED = ROOT / "model/fagra_model_typ.svh"
TOP    = ROOT / "cells/fagra_top.spice"
CELLS  = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# -----------------------------------------------------------------------------
# Sweeps
# -----------------------------------------------------------------------------
VDD_LOW      = 1.6
VDD_HIGH     = 3.3
VDD_STEP     = 0.01
LINE_EVERY   = 5                  # 50 mV points, as benches/line.sp
TEMP_LOW     = 0.0
TEMP_HIGH    = 70.0
TEMP_MIDDLE  = 35.0
TEMP_BETWEEN = (15.0, 50.0)       # compared only, not fitted
TC_STEP      = 2.0                # as benches/tc.sp
VO_MARGIN    = 0.03
VO_STEP      = 0.005
VDD_CENTRE   = 2.45
TEMP_CENTRE  = 35.0

# stage 2 driven from a source on VO; the core's own decks are guarded by
# benches/lib/conducting.spi
GAP_MIN      = 0.2
STAGE2_MIN   = 0.4e-9
GUARD        = ROOT / "benches/lib/conducting.spi"

# -----------------------------------------------------------------------------
# Test-path frames
# -----------------------------------------------------------------------------
# The start-up and frame order of benches/testpath.sp, then a ground frame.
# Frame times in seconds from the end of the start-up. An operating point
# is not used, because at ss, 0 C, 2.5 V it fell into the zero-current state.
TEST_VDD_MIN = 2.5
EDGE         = 5e-9
RAMP         = 100e-6
START        = 4e-3
FRAMES = {
    "off":        0.10e-3,
    "pad_close":  0.20e-3,
    "vo_on":      0.40e-3,
    "pad_open":   2.00e-3,
    "vo_off":     2.01e-3,
    "pad_again":  2.03e-3,
    "vref_on":    2.20e-3,
    "pad_leave":  3.80e-3,
    "vref_off":   3.81e-3,
    "ground":     3.83e-3,
    "stop":       3.90e-3,
}
SAMPLE_DELAY = 1.5e-3
BAND         = 1e-3
TAIL_HIGH    = 10e-3
GROUND_HIGH  = 0.5
GROUND_LOW   = 0.01


class BenchError(Exception):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def tag(celsius):
    return f"{celsius:g}".replace(".", "p").replace("-", "m")


# =============================================================================
# Decks
# =============================================================================
def core_deck(title, header, netlist, celsius, body):
    return f"""Fagra model bench, {title}
.include {header}
.include {netlist}
.temp {celsius:g}

vdd   sup   0  {{vdd}}
rsup  sup   vdd  20
vss2  vss2  0  0
cload vref  0  2p

* follower tail gate: the next stage on vbp, test mode off
xfol  vdd 0 vbp vdd 0 0 0  fagra_follower
{body}.end
"""


def stage1_deck(header, netlist, celsius):
    body = f"""xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core

.nodeset v(vo)=0.8 v(vref)=0.4 v(vbp)={{vdd-0.5}} v(loop)={{vdd-0.5}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdd {VDD_LOW} {VDD_HIGH} {VDD_STEP}
let idd = -i(vdd)

* table only from a conducting sweep
let conducting_idd  = idd
let conducting_vo   = v(vo)
let conducting_vref = v(vref)
.include {GUARD}
if conducting_ok
  wrdata stage1_{tag(celsius)}.txt v(vo) v(vref) idd
end
.endc
"""
    return core_deck(f"stage 1 at {celsius:g} C", header, netlist, celsius, body)


def stage2_deck(header, netlist, celsius, low, high):
    body = f"""* Below the regulated VO the pass device pushes up to a few hundred uA
* into vvo. Only stage 2 reads VO, so VREF is unaffected.
vvo   vo    0  {0.5 * (low + high):.4f}
xdut  vdd 0 vss2 vo vref vbp loop loop  fagra_core

.nodeset v(vref)=0.4 v(vbp)={{vdd-0.5}} v(loop)={{vdd-0.5}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vvo {low:.4f} {high:.4f} {VO_STEP}
let stage2 = i(vss2)
wrdata stage2_{tag(celsius)}.txt v(vref) stage2
.endc
"""
    return core_deck(f"stage 2 at {celsius:g} C", header, netlist, celsius, body)


def pwl(*points):
    return "pwl(" + "  ".join(f"{t:.10g} {v}" for t, v in points) + ")"


def gate(on, off=None):
    points = [(0, 0), (START + on, 0), (START + on + EDGE, "{vddl}")]
    if off is not None:
        points += [(START + off, "{vddl}"), (START + off + EDGE, 0)]
    return points


def testpath_deck(header, netlist, celsius, supply):
    f = FRAMES
    pad = gate(f["pad_close"], f["pad_open"]) + gate(f["pad_again"], f["pad_leave"])[1:]
    return f"""Fagra model bench, test path
.include {header}
.include {netlist}
.include {TOP}
.include {CELLS}
.temp {celsius:g}

* Backward Euler, as benches/testpath.sp: gear of order 2 can stop at a
* select edge with timestep too small.
.option maxord=1

vsup   sup   0  {pwl((0, 0), (RAMP, supply))}
rsup   sup   vdd  20
vvddl  vddl  0  {{vddl}}

vsvo   gvo   0  {pwl(*gate(f["vo_on"], f["vo_off"]))}
vsvr   gvr   0  {pwl(*gate(f["vref_on"], f["vref_off"]))}
vsout  gout  0  {pwl(*pad)}
vsgnd  ggnd  0  {pwl(*gate(f["ground"]))}

xbvo   s_vo   gvo   vddl 0  sg13g2_buf_1
xbvr   s_vref gvr   vddl 0  sg13g2_buf_1
xbout  s_out  gout  vddl 0  sg13g2_buf_1
xbgnd  s_gnd  ggnd  vddl 0  sg13g2_buf_1

xdut   vdd vddl 0 vref pad s_vo s_vref s_out s_gnd  fagra_top
cref   vref  0  2p
cpad   pad   0  30p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u {START + f["stop"]:.10g}
let idd = -i(vsup)

* table only from a reference started with test mode off
meas tran vo_off   find v(xdut.vo) at={START + f["off"]:.10g}
meas tran vref_off find v(vref)    at={START + f["off"]:.10g}
meas tran idd_off  find idd        at={START + f["off"]:.10g}
let conducting_idd  = idd_off
let conducting_vo   = vo_off
let conducting_vref = vref_off
.include {GUARD}
if conducting_ok
  wrdata testpath.txt v(pad) v(xdut.vo) v(vref) idd
end
.endc
.end
"""


# =============================================================================
# Simulation
# =============================================================================
def spice_environment(run):
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = Path(environment.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise BenchError(f"no ngspice start-up file: {init} is missing")
        shutil.copy(init, run / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    return environment


def simulate(run, environment, name, text):
    deck = run / f"{name}.sp"
    deck.write_text(text)
    with open(run / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    found = fit.log_errors((run / f"{name}.log").read_text(errors="replace"))
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}.sp: {reason}; see {run / (name + '.log')}")
    return name


def checked(run, name, names, **limits):
    try:
        return fit.read_table(run / f"{name}.txt", names, **limits)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


# =============================================================================
# Transistor records
# =============================================================================
def check_conducting(run, name):
    """A core deck writes its table only when the conduction guard passes."""
    if (run / f"{name}.txt").is_file():
        return
    lines = (run / f"{name}.log").read_text(errors="replace").splitlines()
    reasons = [line for line in lines if line.startswith(("loop not conducting", "conducting:"))]
    raise BenchError(f"{name}: {reasons[0] if reasons else 'no table and no guard message'}")


def check_stage2(celsius, table):
    for vo, vref, current in zip(table["v-sweep"], table["v(vref)"], table["stage2"]):
        if current <= STAGE2_MIN or vo - vref <= GAP_MIN:
            raise BenchError(f"stage 2 at {celsius:g} C, VO {vo:.3f} V: not conducting "
                             f"(stage-2 current {current * 1e9:.3g} nA, VREF {vref:.4f} V)")


def fit_testpath(table, vo_dc, vref_dc):
    """Follower offsets, node shifts and pad dynamics from the transient.

    A shift is counted from the node's value in the DC sweep at the same
    supply and temperature, which the model's nodes follow. At ss the
    transient's own test-off values are still drifting after 4 ms.
    """
    t, pad, vo, vref, idd = (table[k] for k in ("time", "v(pad)", "v(xdut.vo)", "v(vref)", "idd"))
    f = FRAMES
    at = lambda wave, when: fit.value_at(t, wave, when)       # noqa: E731

    vo_off, vref_off, idd_off = at(vo, f["off"]), at(vref, f["off"]), at(idd, f["off"])

    sample_vo, sample_vref = f["vo_on"] + SAMPLE_DELAY, f["vref_on"] + SAMPLE_DELAY
    pad_vo, pad_vref = at(pad, sample_vo), at(pad, sample_vref)
    if pad_vo < 0.2 or pad_vo - pad_vref < 0.2:
        raise BenchError("test path: the pad did not step between ground, VO and VREF")

    result = {
        "vo_off": vo_off, "vref_off": vref_off, "idd_off": idd_off,
        "pad_vo": pad_vo, "pad_vref": pad_vref,
        "offset_vo": pad_vo - at(vo, sample_vo),
        "offset_vref": pad_vref - at(vref, sample_vref),
        "shift_vo": at(vo, sample_vo) - vo_dc,
        "shift_vref": at(vref, sample_vref) - vref_dc,
    }
    # The slew is half the step over the time taken to cover it, so the
    # follower's start delay counts against it.
    for step, start, stop, final in (("rise", f["vo_on"], sample_vo, pad_vo),
                                     ("fall", f["vref_on"], sample_vref, pad_vref)):
        begin = at(pad, start)
        result[f"settle_{step}"] = fit.settle_time(t, pad, start, stop, final, BAND)
        result[f"slew_{step}"] = 0.5 * abs(final - begin) / fit.half_time(t, pad, start, stop, final)
        result[f"tau_{step}"] = fit.tail_time_constant(t, pad, start, stop, final, TAIL_HIGH, BAND)

    begin = at(pad, f["ground"])
    if at(pad, f["stop"]) > BAND:
        raise BenchError("test path: the ground gate left the pad above 1 mV")
    result["tau_ground"] = fit.tail_time_constant(t, pad, f["ground"], f["stop"], 0.0,
                                                  GROUND_HIGH * begin, GROUND_LOW * begin)
    return result


# =============================================================================
# Parameter file
# =============================================================================
def provenance():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    return commit


def parameter_file(corner, run, fits):
    commit = provenance()
    name = f"fagra_model_{corner}.svh"
    rule = "// " + "=" * 77
    lines = [rule, f"// {name}  Fitted model parameters, {corner} corner", rule,
             "// Generated by benches/model/model_bench.py from a signoff sim run of the",
             f"// model bench at the {corner} corner, {commit}.",
             "// Do not edit: make model-params writes the typical file again.", "",
             "/* verilator lint_off UNUSEDPARAM */",
             "// corner, read by the benches through the hierarchy",
             f'localparam CORNER = "{corner}";',
             "/* verilator lint_on UNUSEDPARAM */", ""]

    def value(name, number, unit=""):
        note = f"  // {unit}" if unit else ""
        lines.append(f"localparam real {name:<15} = {number: .12e};{note}")

    def block(title, prefix, coefficients):
        lines.extend(["", f"// {title}"])
        for i, row in enumerate(coefficients):
            for j, c in enumerate(row):
                value(f"{prefix}_{i}{j}", c)

    lines.append("// centre point")
    value("VDD_CENTRE", VDD_CENTRE, "V")
    value("TEMP_CENTRE", TEMP_CENTRE, "C")
    value("VO_CENTRE", fits["vo_centre"], "V")
    block("stage 1, regulated VO (V): supply power, temperature power", "VO", fits["stage1"])
    lines.extend(["", "// stage 1 dropout knee"])
    gain, slope, onset, drift = fits["knee"]
    value("KNEE_GAIN", gain)
    value("KNEE_SLOPE", slope, "thermal voltages")
    value("KNEE_HEADROOM", onset, "V at the centre temperature")
    value("KNEE_DRIFT", drift, "V/C")
    block("stage 2, VREF (V): VO power, temperature power", "VREF", fits["stage2"])
    block("supply current, ln(A): supply power, temperature power", "IDD", fits["idd"])
    test = fits["testpath"]
    lines.extend(["", f"// test path, fitted at {fits['test_vdd']:g} V and {fits['test_temp']:g} C"])
    value("OFFSET_VO", test["offset_vo"], "V")
    value("OFFSET_VREF", test["offset_vref"], "V")
    value("SHIFT_VO", test["shift_vo"], "V")
    value("SHIFT_VREF", test["shift_vref"], "V")
    value("PAD_SLEW_RISE", test["slew_rise"], "V/s")
    value("PAD_SLEW_FALL", test["slew_fall"], "V/s")
    value("PAD_TAU", 0.5 * (test["tau_rise"] + test["tau_fall"]), "s")
    value("PAD_GROUND_TAU", test["tau_ground"], "s")
    # The file takes its own name only once every figure is out.
    path = run / f"{name}.part"
    path.write_text("\n".join(lines) + "\n")
    return path


# =============================================================================
# Model run
# =============================================================================
def run_model(run, corner, parameters, plan):
    (run / "plan.txt").write_text("".join(plan))
    compiled = run / "fagra_model.vvp"
    steps = [
        ["iverilog", "-g2012", f'-DFAGRA_MODEL_PARAMS="{parameters}"', "-o", str(compiled), str(MODEL), str(DRIVER)],
        ["vvp", "-n", str(compiled), f"+plan={run / 'plan.txt'}", f"+out={run / 'driver.txt'}"],
    ]
    with open(run / "model.log", "w") as log:
        for command in steps:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise BenchError(f"{command[0]} failed with exit code {done.returncode}; see {run / 'model.log'}")
    try:
        return fit.read_driver(run / "driver.txt", corner)
    except MeasureError as error:
        raise BenchError(f"model driver: {error}") from None


# =============================================================================
# Bench
# =============================================================================
def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run under signoff")
    return value


def bench():
    corner  = environment_value("SIGNOFF_CORNER")
    vdd     = float(environment_value("SIGNOFF_VDD"))
    celsius = float(environment_value("SIGNOFF_TEMP"))
    environment_value("SIGNOFF_VDDL")           # the header's vddl feeds the enables
    run     = Path(environment_value("SIGNOFF_DIR"))
    header  = Path(environment_value("SIGNOFF_HEADER"))
    netlist = Path(environment_value("SIGNOFF_NETLIST"))
    for path in (header, netlist, TOP, CELLS, MODEL, DRIVER, COMMITTED):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    environment = spice_environment(run)

    # a third temperature where the corner's is an end of the range
    temps = sorted({TEMP_LOW, celsius, TEMP_HIGH})
    if len(temps) < 3:
        temps = sorted(temps + [TEMP_MIDDLE])
    test_vdd = max(vdd, TEST_VDD_MIN)

    # -------------------------------------------------------------------------
    # Transistor benches, three at a time
    # -------------------------------------------------------------------------
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        testpath = pool.submit(simulate, run, environment, "testpath",
                               testpath_deck(header, netlist, celsius, test_vdd))
        first = {c: pool.submit(simulate, run, environment, f"stage1_{tag(c)}", stage1_deck(header, netlist, c))
                 for c in temps + list(TEMP_BETWEEN)}
        stage1 = {}
        for c, job in first.items():
            job.result()
            check_conducting(run, f"stage1_{tag(c)}")
            stage1[c] = checked(run, f"stage1_{tag(c)}", ["v-sweep", "v(vo)", "v(vref)", "idd"],
                                first=VDD_LOW, last=VDD_HIGH)

        vo_all = [v for c in temps for v in stage1[c]["v(vo)"]]
        low  = VO_STEP * int((min(vo_all) - VO_MARGIN) / VO_STEP)
        high = VO_STEP * (int((max(vo_all) + VO_MARGIN) / VO_STEP) + 1)
        second = {c: pool.submit(simulate, run, environment, f"stage2_{tag(c)}",
                                 stage2_deck(header, netlist, c, low, high)) for c in temps}
        stage2 = {}
        for c, job in second.items():
            job.result()
            stage2[c] = checked(run, f"stage2_{tag(c)}", ["v-sweep", "v(vref)", "stage2"], first=low, last=high)
            check_stage2(c, stage2[c])
        testpath.result()

    check_conducting(run, "testpath")
    transient = checked(run, "testpath", ["time", "v(pad)", "v(xdut.vo)", "v(vref)", "idd"],
                        last=START + FRAMES["stop"])
    transient["time"] = [t - START for t in transient["time"]]

    # -------------------------------------------------------------------------
    # Fits
    # -------------------------------------------------------------------------
    try:
        points = [(v, c, vo) for c in temps for v, vo in zip(stage1[c]["v-sweep"], stage1[c]["v(vo)"])]
        first_stage, knee = fit.fit_stage1(points, VDD_CENTRE, TEMP_CENTRE)
        vo_centre = round(0.5 * (low + high), 3)
        second_stage = fit.fit_surface(
            [(vo - vo_centre, c - TEMP_CENTRE, vref) for c in temps
             for vo, vref in zip(stage2[c]["v-sweep"], stage2[c]["v(vref)"])], 2, 2)
        current = fit.fit_surface(
            [(v - VDD_CENTRE, c - TEMP_CENTRE, math.log(i)) for c in temps
             for v, i in zip(stage1[c]["v-sweep"], stage1[c]["idd"])], 3, 2)
        sweep = stage1[celsius]
        vo_dc = fit.value_at(sweep["v-sweep"], sweep["v(vo)"], test_vdd)
        vref_dc = fit.value_at(sweep["v-sweep"], sweep["v(vref)"], test_vdd)
        test = fit_testpath(transient, vo_dc, vref_dc)
    except MeasureError as error:
        raise BenchError(f"fit: {error}") from None

    stage1_error = max(abs(fit.stage1(first_stage, knee, VDD_CENTRE, TEMP_CENTRE, v, c) - vo) for v, c, vo in points)
    stage2_error = max(abs(fit.surface(second_stage, vo - vo_centre, c - TEMP_CENTRE) - vref) for c in temps
                       for vo, vref in zip(stage2[c]["v-sweep"], stage2[c]["v(vref)"]))
    say(f"stage 1 fit within {stage1_error * 1e3:.3f} mV of VO, knee gain {knee[0]:.3f}, "
        f"width {knee[1]:.3f} thermal voltages, onset at {knee[2]:.4f} V of headroom "
        f"moving {knee[3] * 1e3:.3f} mV/C")
    say(f"stage 2 fit within {stage2_error * 1e6:.2f} uV of VREF over VO {low:.3f} to {high:.3f} V")
    say(f"test path at {test_vdd:g} V: supply current {test['idd_off'] * 1e9:.2f} nA, VO {test['vo_off']:.5f} V, "
        f"VREF {test['vref_off']:.5f} V with test mode off, against {vo_dc:.5f} and {vref_dc:.5f} V in the DC sweep")
    say(f"pad rises at {test['slew_rise'] * 1e-3:.2f} V/ms with {test['tau_rise'] * 1e6:.2f} us, "
        f"falls at {test['slew_fall'] * 1e-3:.2f} V/ms with {test['tau_fall'] * 1e6:.2f} us")

    fits = {"stage1": first_stage, "knee": knee, "stage2": second_stage, "idd": current,
            "vo_centre": vo_centre, "testpath": test, "test_vdd": test_vdd, "test_temp": celsius}
    parameters = parameter_file(corner, run, fits)

    # -------------------------------------------------------------------------
    # Model over the same points
    # -------------------------------------------------------------------------
    plan = []
    for c in temps + list(TEMP_BETWEEN):
        plan += [f"point {v:.6f} {c:g}\n" for v in stage1[c]["v-sweep"]]
    tc_temps = [TEMP_LOW + TC_STEP * k for k in range(int(round((TEMP_HIGH - TEMP_LOW) / TC_STEP)) + 1)]
    for supply in (VDD_LOW, VDD_HIGH):
        plan += [f"point {supply:g} {c:g}\n" for c in tc_temps]
    plan.append(f"point {vdd:g} {celsius:g}\n")
    f = FRAMES
    order = ["pad_close", "vo_on", "pad_open", "vo_off", "pad_again", "vref_on", "pad_leave", "vref_off", "ground", "stop"]
    plan.append(f"frames {test_vdd:g} {celsius:g} " + " ".join(f"{f[k] * 1e9:.0f}" for k in order) + "\n")

    records = run_model(run, corner, parameters, plan)
    points_model = records["point"]
    expected = sum(len(stage1[c]["v-sweep"]) for c in stage1) + 2 * len(tc_temps) + 1
    if len(points_model) != expected or not records["pad"]:
        raise BenchError(f"model driver: {len(points_model)} points and {len(records['pad'])} pad samples, "
                         f"expected {expected} points and a pad record")

    # The logic bench runs the committed typical parameters, so at typical
    # they must still agree with the transistors.
    committed_points = None
    if corner == "typ":
        folder = run / "committed"
        folder.mkdir(exist_ok=True)
        committed_points = run_model(folder, corner, COMMITTED, plan)["point"]
        if len(committed_points) != expected:
            raise BenchError(f"model driver, committed parameters: {len(committed_points)} points, "
                             f"expected {expected}")

    # -------------------------------------------------------------------------
    # Figures
    # -------------------------------------------------------------------------
    try:
        figures = {}
        sweeps, cursor = {}, 0
        for c in temps + list(TEMP_BETWEEN):
            n = len(stage1[c]["v-sweep"])
            sweeps[c] = points_model[cursor:cursor + n]
            cursor += n
        worst_vref, worst_vo = (0.0, None), 0.0
        for c in temps:
            index, error = fit.worst_error([p[3] for p in sweeps[c]], stage1[c]["v(vref)"])
            if error >= worst_vref[0]:
                worst_vref = (error, (stage1[c]["v-sweep"][index], c))
            worst_vo = max(worst_vo, max(abs(p[2] - vo) for p, vo in zip(sweeps[c], stage1[c]["v(vo)"])))
        corner_error = fit.worst_error([p[3] for p in sweeps[celsius]], stage1[celsius]["v(vref)"])[1]
        between = [fit.worst_error([p[3] for p in sweeps[c]], stage1[c]["v(vref)"])[1] for c in TEMP_BETWEEN]
        between_vo = max(abs(p[2] - vo) for c in TEMP_BETWEEN for p, vo in zip(sweeps[c], stage1[c]["v(vo)"]))
        figures["vref_error_pct"] = 100 * worst_vref[0]
        if committed_points is not None:
            committed, cursor_committed = [], 0
            for c in temps + list(TEMP_BETWEEN):
                n = len(stage1[c]["v-sweep"])
                if c in temps:
                    committed.append(fit.worst_error([p[3] for p in committed_points[cursor_committed:cursor_committed + n]],
                                                     stage1[c]["v(vref)"])[1])
                cursor_committed += n
            figures["committed_vref_error_pct"] = 100 * fit.worse(committed)
        figures["vref_error_between_pct"] = 100 * fit.worse(between)
        figures["vo_error_mv"] = 1e3 * worst_vo
        say(f"VREF error largest at {worst_vref[1][0]:.2f} V, {worst_vref[1][1]:g} C; "
            f"{100 * corner_error:.4f} % at the corner's temperature")
        say(f"between the fitted temperatures, at {' and '.join(f'{c:g}' for c in TEMP_BETWEEN)} C, "
            f"VO within {between_vo * 1e3:.3f} mV and VREF within {100 * fit.worse(between):.4f} %")

        figures["ls_pct_per_v"] = 100 * fit.worse(
            [fit.box_spread([p[3] for p in sweeps[c][::LINE_EVERY]], VDD_HIGH - VDD_LOW) for c in (TEMP_LOW, TEMP_HIGH)])
        n = len(tc_temps)
        tc_rows = points_model[cursor:cursor + 2 * n]
        figures["tc_ppm_per_c"] = 1e6 * fit.worse(
            [fit.box_spread([p[3] for p in tc_rows[k * n:(k + 1) * n]], TEMP_HIGH - TEMP_LOW) for k in (0, 1)])
        figures["idd_na"] = 1e9 * points_model[cursor + 2 * n][4]

        figures["offset_vo_mv"] = 1e3 * test["offset_vo"]
        figures["offset_vref_mv"] = 1e3 * test["offset_vref"]
        figures["shift_vo_mv"] = 1e3 * test["shift_vo"]
        figures["shift_vref_mv"] = 1e3 * test["shift_vref"]
        figures["pad_tau_us"] = 1e6 * 0.5 * (test["tau_rise"] + test["tau_fall"])
        figures["pad_ground_tau_us"] = 1e6 * test["tau_ground"]

        times = [r[0] * 1e-9 for r in records["pad"]]
        pads = [r[1] for r in records["pad"]]
        model_settle, errors = [], []
        for step, start, target in (("rise", f["vo_on"], test["pad_vo"]), ("fall", f["vref_on"], test["pad_vref"])):
            sample = start + SAMPLE_DELAY
            final = fit.value_at(times, pads, sample)
            errors.append(abs(final - target))
            settle = fit.settle_time(times, pads, start, sample, final, BAND)
            model_settle.append(settle)
            say(f"pad {step}: within 1 mV after {settle * 1e6:.2f} us in the model, "
                f"{test['settle_' + step] * 1e6:.2f} us on transistors")
        figures["pad_error_mv"] = 1e3 * fit.worse(errors)
        figures["pad_settle_us"] = 1e6 * fit.worse(model_settle)
        figures["pad_settle_transistor_us"] = 1e6 * fit.worse([test["settle_rise"], test["settle_fall"]])
        figures["pad_settle_error_pct"] = 100 * fit.worse(
            [abs(m - test[k]) / test[k] for m, k in zip(model_settle, ("settle_rise", "settle_fall"))])
    except MeasureError as error:
        raise BenchError(f"figures: {error}") from None

    final = parameters.with_suffix("")
    parameters.replace(final)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"parameters in {final.name}; simulations and model took {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main():
    try:
        bench()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
