#!/usr/bin/env python3
"""Write the datasheet's results table from the values of a signoff run."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = {
    "offset": "extracted array",
    "buffer": "schematic, extracted ladder and array as load",
    "cmloop": "schematic, extracted array as load",
    "bias": "schematic",
    "latch": "extracted latch row",
    "model": "model, fitted to strobed runs of the channel (buffer and bias schematic, extracted ladder, array and latch row)",
    "agreement": "buffer and bias schematic, extracted ladder, array and latch row, and model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
    "penflash_array": "drawn array",
}
CHANNEL = "buffer and bias schematic, extracted ladder, array and latch row"


def rows():
    spec = []
    for name in ("signoff/penflash.limits.toml", "signoff/penflash.toml"):
        spec += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return spec


def limit(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low} to {high}" if low is not None and high is not None else (
        f"at least {low}" if low is not None else (f"at most {high}" if high is not None else "reported"))
    return text + (" (stretch)" if row.get("stretch") else "")


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def cell(values):
    if not values:
        return ""
    values = sorted(values)
    return number(values[0]) if len(values) == 1 or values[0] == values[-1] else \
        f"{number(values[0])} to {number(values[-1])}"


def table(values_path):
    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | From |", "|---|---|---|---|---|---|---|"]
    for row in rows():
        measured = found.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        cells = [cell(measured.get(corner, [])) for corner in CORNERS]
        if not measured:
            cells[0] = "not run"
        elif not any(cells):
            cells[0] = cell(next(iter(measured.values())))
        lines.append(f"| {row['about']} (`{row['name']}`) | {limit(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {SOURCES.get(bench, CHANNEL)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/penflash/spec/values.csv")
    arguments = parser.parse_args()
    path = Path(arguments.values)
    if not path.exists():
        print(f"results_table failed: {path} is missing; run signoff first", file=sys.stderr)
        return 1
    sys.stdout.write(table(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
