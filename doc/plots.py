#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet curves from a whole signoff run's records
# =============================================================================
"""Draw the datasheet's curves into doc/plots/ from the records that the line,
tc, psrr, settle and top decks write in their run folders.

Needs matplotlib, which CI does not install: run it outside CI (make plots
SPEC=...) and commit the PNGs.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/model"))
import fit                                  # noqa: E402

OUT = ROOT / "doc/plots"
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}

# each bench's record and its columns, sweep first
RECORDS = {
    "line":   ("vref_vdd.txt",  ["v-sweep", "v(vref)", "v(vo)"]),
    "tc":     ("vref_temp.txt", ["temp-sweep", "v(vref)"]),
    "psrr":   ("psrr.txt",      ["frequency", "vdb(vref)"]),
    "settle": ("ramp.txt",      ["time", "v(vdd)", "v(vo)", "v(vref)"]),
    "top":    ("frames.txt",    ["time", "v(vdd)", "v(xtop.vo)", "v(vref)", "v(pad)"]),
}


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
def record(run, bench, folder):
    """Columns of a deck's wrdata record, read by the model bench's reader."""
    name, names = RECORDS[bench]
    table = fit.read_table(run / bench / folder / name, names)
    return table[names[0]], [table[column] for column in names[1:]]


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------
def figure(plt, title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, axes, name):
    axes.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / name)


def vref_vdd(plt, run):
    fig, axes = figure(plt, "VREF against VDD", "VDD (V)", "VREF (mV)")
    for corner in CORNERS:
        for temp, style in (("0", "--"), ("70", "-")):
            vdd, (vref, _vo) = record(run, "line", f"{corner}_temp_{temp}")
            axes.plot(vdd, [v * 1e3 for v in vref], style, color=COLOURS[corner],
                      label=f"{corner}, {temp} C")
    save(fig, axes, "vref_vdd.png")


def vref_temp(plt, run):
    fig, axes = figure(plt, "VREF against temperature", "Temperature (C)", "VREF (mV)")
    for corner in CORNERS:
        for vdd, style in (("1.6", "--"), ("3.3", "-")):
            temp, (vref,) = record(run, "tc", f"{corner}_vdd_{vdd}")
            axes.plot(temp, [v * 1e3 for v in vref], style, color=COLOURS[corner],
                      label=f"{corner}, {vdd} V")
    save(fig, axes, "vref_temp.png")


def psrr(plt, run):
    fig, axes = figure(plt, "VREF supply rejection at 1.8 V", "Frequency (Hz)", "PSRR (dB)")
    axes.set_xscale("log")
    for corner in CORNERS:
        for temp, style in (("0", "--"), ("70", "-")):
            freq, (gain,) = record(run, "psrr", f"{corner}_temp_{temp}_vdd_1.8")
            axes.plot(freq, [-g for g in gain], style, color=COLOURS[corner], label=f"{corner}, {temp} C")
    save(fig, axes, "psrr.png")


def startup(plt, run):
    fig, axes = figure(plt, "Start-up after a 100 us supply ramp", "Time (ms)", "V")
    for corner in CORNERS:
        time, (vdd, vo, vref) = record(run, "settle", corner)
        ms = [t * 1e3 for t in time]
        axes.plot(ms, vo, "--", color=COLOURS[corner], label=f"VO, {corner}")
        axes.plot(ms, vref, "-", color=COLOURS[corner], label=f"VREF, {corner}")
    axes.set_xlim(0, 6)
    save(fig, axes, "startup.png")


def frames(plt, run):
    fig, panels = plt.subplots(3, 1, figsize=(6.4, 6.0), dpi=90, sharex=True)
    for panel, corner in zip(panels, CORNERS):
        time, (vdd, vo, vref, pad) = record(run, "top", corner)
        ms = [t * 1e3 for t in time]
        panel.plot(ms, vo, color="tab:green", label="VO")
        panel.plot(ms, vref, color="tab:blue", label="VREF")
        panel.plot(ms, pad, color="tab:red", label="pad")
        panel.set_ylabel(f"{corner} (V)")
        panel.set_ylim(-0.05, 1.2)
        panel.grid(True, alpha=0.3)
    panels[0].set_title("Whole circuit: start-up, ripple from 6 ms, test frames from 7.1 ms", fontsize=10)
    panels[0].legend(fontsize=7, ncol=3)
    panels[-1].set_xlabel("Time (ms)")
    fig.tight_layout()
    fig.savefig(OUT / "frames.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py RUN/spec   (the spec folder of a whole signoff run)")
    run = Path(sys.argv[1])
    try:
        import matplotlib
    except ImportError:
        sys.exit("plots: matplotlib is not installed (make plots installs it in build/plotenv)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    OUT.mkdir(exist_ok=True)
    try:
        for draw in (vref_vdd, vref_temp, psrr, startup, frames):
            draw(plt, run)
    except fit.MeasureError as error:
        sys.exit(f"plots: {error}")
    print(f"plots: curves from {run} written to {OUT}")


if __name__ == "__main__":
    main()
