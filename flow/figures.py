# =============================================================================
# figures.py  Violations and slack from the controller's flow reports
# =============================================================================
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Detailed router
# -----------------------------------------------------------------------------
# The router writes an empty report when it ends clean.
def route_violations(text):
    entries = 0
    boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif re.match(r"\s*bbox = \(.*\) - \(.*\) on Layer \S+", line):
            boxes += 1
        elif not re.match(r"\s*(srcs|congestion information):", line):
            raise FigureError(f"router report: unexpected line {line.strip()!r}")
    if entries != boxes:
        raise FigureError(f"router report: {entries} violations but {boxes} boxes")
    return entries


# -----------------------------------------------------------------------------
# Antennas
# -----------------------------------------------------------------------------
def antenna_violations(text):
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    if len(counts) != 1:
        raise FigureError(f"antenna log: {len(counts)} net violation counts, not one")
    return int(counts[0])


# -----------------------------------------------------------------------------
# KLayout DRC
# -----------------------------------------------------------------------------
# run_drc.py exits 1 on violations, so its status must agree with the items.
def drc_violations(text, exit_status):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FigureError(f"DRC database: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FigureError("DRC database: no report-database with categories")
    items = root.find("items")
    count = 0 if items is None else len(items.findall("item"))
    if exit_status not in (0, 1) or (exit_status == 1) != (count > 0):
        raise FigureError(f"DRC run exited {exit_status} with {count} violations")
    return count


# -----------------------------------------------------------------------------
# Static timing, one corner per log
# -----------------------------------------------------------------------------
def corner_slacks(text):
    slacks = []
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(values) != 1:
            raise FigureError(f"timing log: {len(values)} worst {kind} slacks, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FigureError(f"timing log: slack {values[0]!r} is no number") from None
        if not math.isfinite(value):
            raise FigureError(f"timing log: slack {values[0]} is unconstrained")
        slacks.append(value)
    return tuple(slacks)


def worst_slacks(logs):
    if not logs:
        raise FigureError("no timing corner")
    pairs = [corner_slacks(text) for text in logs]
    return min(setup for setup, _ in pairs), min(hold for _, hold in pairs)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True)
    parser.add_argument("--antennas", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--drc-exit", type=int, required=True)
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    try:
        routing = route_violations(read(args.route))
        antennas = antenna_violations(read(args.antennas))
        drc = drc_violations(read(args.drc), args.drc_exit)
        logs = []
        for entry in args.timing:
            corner, _, path = entry.partition("=")
            text = read(path)
            setup, hold = corner_slacks(text)
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
            logs.append(text)
        setup, hold = worst_slacks(logs)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"routing {routing}, antenna {antennas}, DRC {drc}")
    print(f"violations = {routing + antennas + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
