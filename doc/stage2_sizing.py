#!/usr/bin/env python3
# =============================================================================
# stage2_sizing.py  Stage-2 W/L ratio from the compensation equation
# =============================================================================
"""Extracts the per-square currents of the two stage-2 devices at their own
finger width and bias, then solves the temperature-compensation equation for
the W/L ratio.  Prints the table used in doc/stage2_sizing.rst.

Run from the project root with PDK_ROOT set; it needs ngspice and writes only
to a temporary folder."""
import math, os, re, shutil, subprocess, sys, tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
TEMPS = (0.0, 27.0, 70.0)
VREF_BIAS = 0.40          # lv source-bulk voltage and the hv diode voltage
VO = 0.85                 # lv drain
K_BOLTZMANN_Q = 8.617e-5  # V/K


def simulate(corner, temp):
    deck = f"""* stage-2 device extraction
.lib {KIT}/models/cornerMOShv.lib mos_{corner}
.lib {KIT}/models/cornerMOSlv.lib mos_{corner}
.temp {temp}
vo   vo  0 {VO}
vs   s   0 {VREF_BIAS}
xlv  vo  s s 0 sg13_lv_nmos w=25u l=10u ng=1
vg   g   0 {VREF_BIAS}
vd   d   0 {VREF_BIAS}
xhv  d   g 0 0 sg13_hv_nmos w=10u l=10u ng=1
.control
set num_threads=1
op
print i(vs)
alter vg dc={VREF_BIAS - 0.05}
op
print i(vd)
alter vg dc={VREF_BIAS}
op
print i(vd)
.endc
.end
"""
    folder = tempfile.mkdtemp()
    try:
        shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
        with open(os.path.join(folder, "x.sp"), "w") as handle:
            handle.write(deck)
        out = subprocess.run(["ngspice", "-b", "x.sp"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, PDK="ihp-sg13g2")).stdout
    finally:
        shutil.rmtree(folder)
    values = [abs(float(v)) for v in re.findall(r"^i\(v\w\)\s*=\s*(\S+)", out, re.M)]
    if len(values) != 3 or min(values) <= 0:
        sys.exit(f"extraction failed at {corner} {temp} C")
    lv_square = values[0] / 2.5                       # W/L = 25/10
    hv_low, hv_high = values[1] / 1.0, values[2] / 1.0  # W/L = 10/10
    vt = K_BOLTZMANN_Q * (temp + 273.15)
    n_hv = 0.05 / (vt * math.log(hv_high / hv_low))
    return lv_square, hv_high, n_hv, vt


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    rows = [simulate(corner, t) for t in TEMPS]
    print(f"corner {corner}")
    print(f"{'T (C)':>6} {'I_lv/sq (A)':>12} {'I_hv/sq (A)':>12} {'n_hv':>6}")
    for temp, (lv, hv, n, _) in zip(TEMPS, rows):
        print(f"{temp:6.0f} {lv:12.3e} {hv:12.3e} {n:6.3f}")

    # VREF(T) = VREF_BIAS + n_hv*VT*ln(K*I_lv/I_hv); zero slope between 0 and 70 C
    def vref(k, row):
        lv, hv, n, vt = row
        return VREF_BIAS + n * vt * math.log(k * lv / hv)
    low, high = 0.1, 100.0
    for _ in range(60):
        mid = math.sqrt(low * high)
        if vref(mid, rows[2]) - vref(mid, rows[0]) > 0:
            high = mid
        else:
            low = mid
    k = math.sqrt(low * high)
    print(f"W/L ratio for zero slope, 0 to 70 C: {k:.2f}")
    print(f"VREF at that ratio: {vref(k, rows[0]):.3f} V at 0 C, {vref(k, rows[1]):.3f} V at 27 C, "
          f"{vref(k, rows[2]):.3f} V at 70 C")


if __name__ == "__main__":
    main()
