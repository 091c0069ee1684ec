#!/usr/bin/env python3
# =============================================================================
# characteristics.py  Datasheet minimum, typical and maximum table
# =============================================================================
"""Write the electrical characteristics table of doc/datasheet.rst.

Reads spec/values.csv of a whole signoff run (every figure of every row at
every corner, point and sample) and the rows of the configuration, and
replaces the text between the characteristics markers of the datasheet.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/fagra/spec/values.csv"
BEGIN, END = ".. characteristics: begin", ".. characteristics: end"
CORNERS = ("typ", "slow", "fast")

# Source of each bench's figures, where it is not the configuration's netlists
BENCH_SOURCES = {
    "model": "model, fitted to the extracted core",
    "logic": "RTL in Icarus",
    "flow":  "routed controller",
    "lshift": "schematic of fagra_lshift",
}


def configuration_rows(root=ROOT):
    rows = {}
    for path in ("signoff/fagra.limits.toml", "signoff/fagra.toml"):
        with open(root / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def drawn_cells(root=ROOT):
    with open(root / "signoff/fagra.benches.toml", "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


# -----------------------------------------------------------------------------
# Values
# -----------------------------------------------------------------------------
def parse_where(where):
    """Corner, conditions and sample number of a values.csv 'where' cell."""
    text = where.strip()
    summary = re.fullmatch(r"(\w+), (.+)", text)
    if summary and summary.group(1) in CORNERS:
        return summary.group(1), summary.group(2), None
    words = text.split()
    if not words or words[0] not in CORNERS:
        raise ValueError(f"unparsed place '{where}'")
    corner, rest, sample = words[0], words[1:], None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise ValueError(f"unparsed sample in '{where}'")
        sample, rest = int(rest[-1]), rest[:-2]
    for word in rest:
        if not re.fullmatch(r"[\w.]+=[\w.+-]+", word):
            raise ValueError(f"unparsed condition '{word}' in '{where}'")
    return corner, " ".join(rest), sample


def read_values(path):
    if not path.is_file():
        raise ValueError(f"no {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a signoff values table")
        entries = []
        for record in reader:
            corner, conditions, sample = parse_where(record["where"])
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"unparsed value '{record['value']}' of {record['row']}") from None
            entries.append({"row": record["row"], "corner": corner, "conditions": conditions,
                            "sample": sample, "value": value, "unit": record["unit"] or ""})
    if not entries:
        raise ValueError(f"{path} holds no values")
    return entries


def group(entries):
    """One line for each row and condition: minimum, typical and maximum.

    Over corners, the typical column is the typ corner's value. Over
    mismatch samples, it is their mean, and the line says how many.
    """
    lines = {}
    for entry in entries:
        kind = "samples" if entry["sample"] is not None else "corners"
        key = (entry["row"], entry["conditions"], kind)
        lines.setdefault(key, []).append(entry)
    out = []
    for (row, conditions, kind), members in lines.items():
        values = [member["value"] for member in members]
        typical = None
        if kind == "samples":
            typical = sum(values) / len(values)
            conditions = f"{conditions}, {len(values)} samples".lstrip(", ")
        else:
            typ = [member["value"] for member in members if member["corner"] == "typ"]
            typical = typ[0] if len(typ) == 1 else None
            only = {member["corner"] for member in members}
            if only == {"typ"}:
                values = []
            if not conditions:
                conditions = "typ corner" if only == {"typ"} else "each corner"
        out.append({"row": row, "conditions": conditions, "unit": members[0]["unit"],
                     "min": min(values) if values else None, "typ": typical,
                     "max": max(values) if values else None})
    return out


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------
def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_of(spec):
    if spec.get("stretch"):
        return "none"
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return ", ".join(parts) or "none"


def source_of(spec, drawn):
    bench = spec["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if drawn:
        return f"extracted {', '.join(drawn)}, schematic of the rest"
    return "schematic"


def table(lines, specs, drawn):
    titles = ("Parameter", "Row", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source")
    body = []
    for line in lines:
        spec = specs.get(line["row"])
        if spec is None:
            raise ValueError(f"no configuration row named '{line['row']}'")
        body.append((spec["about"], line["row"], line["conditions"], number(line["min"]),
                     number(line["typ"]), number(line["max"]), line["unit"] or "-",
                     limit_of(spec), source_of(spec, drawn)))
    widths = [max(len(title), *(len(cells[i]) for cells in body)) for i, title in enumerate(titles)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(t.ljust(w) for t, w in zip(titles, widths)).rstrip(), rule]
    for cells in body:
        text.append("  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def replace_marked(path, begin, end, block):
    """Replace the text from begin to end, both included, with block."""
    content = path.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(content):
        raise ValueError(f"no {begin} ... {end} markers in {path}")
    path.write_text(pattern.sub(lambda match: block, content))


def replace(path, text):
    stamp = ".. Generated by doc/characteristics.py; do not edit by hand."
    replace_marked(path, BEGIN, END, f"{BEGIN}\n\n{stamp}\n\n{text}\n\n{END}")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: characteristics.py 'run name' [values.csv of that run]")
    values = Path(sys.argv[2]) if len(sys.argv) == 3 else VALUES
    try:
        lines = group(read_values(values))
        text = (f"The table below gives every figure of the whole signoff run of {sys.argv[1]}: "
                "the minimum and maximum over the three corners with the typical corner's value, "
                "or over the mismatch samples with their mean.\n\n"
                + table(lines, configuration_rows(), drawn_cells()))
        replace(ROOT / "doc/datasheet.rst", text)
    except ValueError as error:
        sys.exit(f"characteristics: {error}")


if __name__ == "__main__":
    main()
