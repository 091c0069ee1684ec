#!/usr/bin/env python3
# =============================================================================
# results_table.py  Results tables from a whole signoff run
# =============================================================================
"""Write the results tables of README.md and doc/datasheet.rst.

Reads the table that `signoff run signoff/fagra.toml` leaves in
build/signoff/fagra/spec/table.md (or the one given) and the rows of the
configuration, and
replaces the text between the results markers of both documents.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build/signoff/fagra/spec/table.md"
BEGIN_MD, END_MD = "<!-- results: begin -->", "<!-- results: end -->"
BEGIN_RST, END_RST = ".. results: begin", ".. results: end"


def rows_by_about():
    names = {}
    for path in ("signoff/fagra.limits.toml", "signoff/fagra.toml"):
        with open(ROOT / path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec["about"]] = spec
    return names


def drawn_cells():
    """Cells that the configuration simulates from their extracted layout."""
    with open(ROOT / "signoff/fagra.benches.toml", "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def read_table(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        sys.exit(f"results_table: {path} is not a signoff results table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            sys.exit(f"results_table: unparsed line in {path}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def source(status):
    for netlist in ("schematic", "extracted layout", "model"):
        if netlist in status:
            return netlist
    return "none"


def source_of(status, drawn):
    netlist = source(status)
    if netlist == "none":
        return "none: in signoff/pending"
    # signoff words a run that mixes extracted and schematic cells as on the
    # schematic; the configuration says which cells are extracted.
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, schematic of the rest, this run"
    return f"{netlist}, this run"


def sources_sentence(drawn):
    if not drawn:
        return ["Its figures come from the schematic."]
    return [f"Its figures come from the extraction of the drawn {', '.join(drawn)} (capacitance only),",
            "with the schematics of the other cells. signoff words such a run 'on the schematic'."]


def build_rows(table):
    specs = rows_by_about()
    drawn = drawn_cells()
    out = []
    for row in read_table(table):
        spec = specs.get(row["Row"])
        if spec is None:
            sys.exit(f"results_table: no configuration row is about '{row['Row']}'")
        worst = row["Worst"] or "none"
        unit = row["Unit"]
        out.append({
            "name": spec["name"],
            "limit": row["Limit"] if row["Limit"] == "no limit" else f"{row['Limit']} {unit}".strip(),
            "worst": f"{worst} {unit}".strip() if worst != "none" else "none",
            "where": row["Where"] or "none",
            "status": row["Status"],
            "source": source_of(row["Status"], drawn),
        })
    if not out:
        sys.exit("results_table: the results table has no rows")
    return out


def markdown(rows, stamp):
    lines = [f"The table below gives every row of the whole signoff run of {stamp} (this run).",
             *sources_sentence(drawn_cells()),
             "Rows not yet measured are marked so.",
             "",
             "| Row | Limit | Worst | Where | Status | Source |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['limit']} | {row['worst']} | {row['where']} "
                     f"| {row['status']} | {row['source']} |")
    return "\n".join(lines)


def rst(rows, stamp):
    columns = ("name", "limit", "worst", "where", "status")
    titles = ("Row", "Limit", "Worst", "Where", "Status")
    widths = [max(len(titles[i]), *(len(row[key]) for row in rows)) for i, key in enumerate(columns)]
    rule = "  ".join("=" * width for width in widths)
    lines = [f"The table below gives every row of the whole signoff run of {stamp}.",
             *sources_sentence(drawn_cells()), "", rule,
             "  ".join(title.ljust(width) for title, width in zip(titles, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(row[key].ljust(width) for key, width in zip(columns, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def replace(path, begin, end, text):
    content = path.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(content):
        sys.exit(f"results_table: no results markers in {path}")
    stamp = "Generated by doc/results_table.py; do not edit by hand."
    if path.suffix == ".rst":
        block = f"{begin}\n\n.. {stamp}\n\n{text}\n\n{end}"
    else:
        block = f"{begin}\n<!-- {stamp} -->\n{text}\n{end}"
    path.write_text(pattern.sub(lambda match: block, content))


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: results_table.py 'run name' [table.md of that run]")
    table = Path(sys.argv[2]) if len(sys.argv) == 3 else TABLE
    if not table.is_file():
        sys.exit(f"results_table: no {table}; run signoff run signoff/fagra.toml first")
    stamp = sys.argv[1]
    rows = build_rows(table)
    replace(ROOT / "README.md", BEGIN_MD, END_MD, markdown(rows, stamp))
    replace(ROOT / "doc/datasheet.rst", BEGIN_RST, END_RST, rst(rows, stamp))


if __name__ == "__main__":
    main()
