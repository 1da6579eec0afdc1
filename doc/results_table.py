#!/usr/bin/env python3
"""README results table"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
BEGIN = "<!-- results: written by doc/results_table.py from a signoff run's spec/values.csv -->"
END = "<!-- end of results -->"


def rows():
    """Every [[spec]] row of the configuration, in order."""
    found = []
    for name in ("signoff/apuro.limits.toml", "signoff/apuro.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"min {row['min']:g}"
    return f"max {row['max']:g}"


def table(values, sources, run):
    lines = [
        BEGIN,
        f"Figures from {run}. The column 'from' says whether a row's figures come from the schematic or"
        " the extracted layout. A blank cell was not run there.",
        "",
        "| row | limit | unit | from | " + " | ".join(CORNERS) + " | other runs |",
        "|---|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for row in rows():
        measured = values.get(row["name"], {})
        cells = [f"{measured[corner]:.4g}" if corner in measured else "" for corner in CORNERS]
        others = [value for where, value in measured.items() if where not in CORNERS]
        extra = f"{min(others):.4g} to {max(others):.4g} ({len(others)} runs)" if others else ""
        if not measured:
            extra = "pending"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        source = ", ".join(sorted(sources.get(row["name"], [])))
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {source} | " + " | ".join(cells) + f" | {extra} |")
    lines.append(END)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES_CSV 'run description'")
    values = {}
    sources = {}
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            if record["netlist"] not in ("schematic", "extracted"):
                sys.exit(f"unexpected netlist {record['netlist']} for {record['row']}")
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
            sources.setdefault(record["row"], set()).add(record["netlist"])
    readme = ROOT / "README.md"
    text = readme.read_text()
    block = table(values, sources, sys.argv[2])
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    elif "RESULTS_TABLE" in text:
        text = text.replace("RESULTS_TABLE", block)
    else:
        sys.exit("README has no results block")
    readme.write_text(text)
    print(f"wrote {len(rows())} rows into README.md")


if __name__ == "__main__":
    main()
