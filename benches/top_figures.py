#!/usr/bin/env python3
# =============================================================================
# top_figures.py  VREF, VO and supply current of a top run
# =============================================================================
"""Print VREF, VO and the main supply current from a top bench run.

Reads the spec/values.csv that `signoff sim CONFIG top --corner typ` leaves
under its --out folder. The printed line of signoff sim is cut short, so the
figures are taken from that table instead.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Figure, label and unit, in printed order
FIGURES = (
    ("top.vref_v", "VREF", "V"),
    ("top.vo_v", "VO", "V"),
    ("top.idd_na", "supply current", "nA"),
)


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------
def load(path, seen=None):
    """A configuration with its includes, as a list of parsed files."""
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ValueError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ValueError(f"{path}: {error}") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = [data]
    for name in included:
        parts += load(ROOT / name, seen)
    return parts


def rows_of(parts):
    """Row name for each figure of the configuration. A row held at every
    corner stands before one that names its corners."""
    rows, narrowed = {}, set()
    for part in parts:
        for spec in part.get("spec", []):
            figure = spec["figure"]
            if figure not in rows or (figure in narrowed and "corners" not in spec):
                rows[figure] = spec["name"]
                narrowed.discard(figure)
                if "corners" in spec:
                    narrowed.add(figure)
    return rows


def drawn_cells(parts):
    return sorted(cell["name"] for part in parts for cell in part.get("cell", []) if "layout" in cell)


def source(parts, corner):
    """Where the figures come from, in words."""
    drawn = drawn_cells(parts)
    words = {"typ": "typical", "slow": "slow", "fast": "fast"}.get(corner, corner)
    if not drawn:
        return f"{words}, every cell from its schematic"
    names = ", ".join(drawn)
    return f"{words}, {names} from its drawn extraction, the other cells from their schematics"


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------
def read(values, rows, corner):
    """Value of each figure at the corner, checked against its unit."""
    path = Path(values)
    if not path.is_file():
        raise ValueError(f"no {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a signoff values table")
        records = list(reader)

    found = {}
    for figure, label, unit in FIGURES:
        row = rows.get(figure)
        if row is None:
            raise ValueError(f"the configuration has no row on {figure}")
        matches = [record for record in records
                   if record["row"] == row and (record["where"] or "").strip() == corner]
        if len(matches) != 1:
            raise ValueError(f"{path} holds {len(matches)} values of {row} at {corner}, not one")
        record = matches[0]
        if (record["unit"] or "") != unit:
            raise ValueError(f"{row} is in '{record['unit']}', not {unit}")
        try:
            found[figure] = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"unparsed value '{record['value']}' of {row}") from None
    return found


def line(found, parts, corner):
    text = ", ".join(f"{label} {found[figure]:.5g} {unit}" for figure, label, unit in FIGURES)
    return f"{text} ({source(parts, corner)})"


def main():
    parser = argparse.ArgumentParser(description="VREF, VO and supply current of a top run")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default=str(ROOT / "signoff/fagra.toml"))
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    try:
        parts = load(args.config)
        print(line(read(args.values, rows_of(parts), args.corner), parts, args.corner))
    except ValueError as error:
        sys.exit(f"top_figures: {error}")


if __name__ == "__main__":
    main()
