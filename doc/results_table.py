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

# Every bench that holds the amplifier simulates its extracted layout, the other blocks their
# schematics, and the model bench the envelope model fitted to both.
SOURCES = {
    "model": "model",
    "tia_ac": "extracted tia",
    "tia_step": "extracted tia",
    "loop": "extracted tia",
    "handoff": "extracted tia",
    "equilibrium": "extracted tia",
    "amplitude_step": "extracted tia",
    "detector": "schematic",
    "pump": "schematic",
    "bias": "schematic",
}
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


def table(values, run):
    lines = [
        BEGIN,
        f"Figures from {run}. The column 'from' says where a row's figures come from: the model, the"
        " extracted layout of the amplifier (with the schematics of the other blocks), or the schematic of"
        " the block alone. A blank cell was not run there.",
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
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            sys.exit(f"no source known for bench {bench}")
        source = SOURCES[bench] if measured else ""
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | {source} | " + " | ".join(cells) + f" | {extra} |")
    lines.append(END)
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py VALUES_CSV 'run description'")
    values = {}
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    readme = ROOT / "README.md"
    text = readme.read_text()
    block = table(values, sys.argv[2])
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
