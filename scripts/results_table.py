"""Markdown table of every row of a configuration, from the values.csv of one signoff run

The README's results tables are printed by this script and pasted in, with the run named
beside them. A row with no value at a corner shows a dash; mismatch rows show the range
of their samples.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(include))
    return rows + data.get("spec", [])


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " ".join(parts) + unit


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path)
    parser.add_argument("values", type=Path)
    options = parser.parse_args()
    try:
        found = list(csv.DictReader(options.values.open()))
        rows = rows_of(options.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")
    if not found or "row" not in found[0]:
        sys.exit(f"results_table: {options.values} holds no rows")

    print("| Row | Figure | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        for corner in CORNERS:
            plain = [float(v["value"]) for v in found if v["row"] == row["name"] and v["where"] == corner]
            samples = [float(v["value"]) for v in found
                       if v["row"] == row["name"] and v["where"].startswith(f"{corner} sample")]
            if plain:
                cells.append(f"{plain[0]:.4g}")
            elif samples:
                cells.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)")
            else:
                cells.append("–")
        print(f"| {row['name']} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
