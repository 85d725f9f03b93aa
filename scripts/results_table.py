"""Markdown tables of the README, from the values of signoff runs

With a configuration and the values.csv of one signoff run, it prints every row of the
configuration at its corners; a row with no value at a corner shows a dash, and
mismatch rows show the range of their samples. With --crossings and the table.csv that
scripts/crossings.py writes, it prints every row at each crossing. The README's tables are
printed by this script and pasted in, with the run named beside them.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(include))
    return rows + data.get("spec", [])


def corners_of(config):
    """Every corner of a configuration and of the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    corners = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        corners += corners_of(Path(include))
    return corners + [corner["name"] for corner in data.get("corner", [])]


def benches_of(config):
    """Every [[bench]] of a configuration by name."""
    return {bench["name"]: bench for bench in tomllib.loads(config.read_text()).get("bench", [])}


def source(row, benches):
    """Where a row's figure comes from: the model, Icarus, the flow, or transistors with or without the drawn core."""
    bench = benches.get(row["figure"].split(".")[0], {})
    if bench.get("name") == "model":
        return "model" if row["figure"] == "model.atten_db" else "model against transistors, extracted core"
    if bench.get("name") == "seq":
        return "RTL and gate level in Icarus"
    if bench.get("name") == "flow":
        return "routed by the OpenROAD flow"
    if "core" in bench.get("cell", []):
        return "transistors, extracted core"
    deck = bench.get("deck")
    if deck:
        text = re.sub(r"\n\+", " ", Path(deck).read_text())
        if re.search(r"^x\S+ .* (core|felspar_mix|felspar_mix_rails)\s*$", text, re.M | re.I):
            return "transistors, extracted core"
    return "schematic"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " ".join(parts) + unit


def crossings_table(path):
    """Every row of the crossings run, one column for each crossing in the order of the file."""
    found = list(csv.DictReader(path.open()))
    if not found or "crossing" not in found[0]:
        sys.exit(f"results_table: {path} holds no crossings")
    names = list(dict.fromkeys(v["crossing"] for v in found))
    settings = {v["crossing"]: v["settings"] for v in found}
    rows = list(dict.fromkeys((v["bench"], v["row"]) for v in found))
    print("| Bench | Row | " + " | ".join(settings[n] for n in names) + " |")
    print("|---|---|" + "---|" * len(names))
    for bench, row in rows:
        cells = []
        for name in names:
            values = [v for v in found if v["crossing"] == name and v["bench"] == bench and v["row"] == row]
            cells.append(" ".join(f"{float(v['value']):.4g}" if v["value"] else v["unit"] for v in values) or "–")
        print(f"| {bench} | {row} | " + " | ".join(cells) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", type=Path, nargs="?")
    parser.add_argument("values", type=Path, nargs="?")
    parser.add_argument("--crossings", type=Path, help="table.csv of scripts/crossings.py")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText table with each figure's source")
    options = parser.parse_args()
    if options.crossings:
        try:
            crossings_table(options.crossings)
        except (OSError, KeyError, ValueError) as error:
            sys.exit(f"results_table: {error}")
        return
    if not options.config or not options.values:
        sys.exit("results_table: give a configuration and a values.csv, or --crossings")
    try:
        found = list(csv.DictReader(options.values.open()))
        rows = rows_of(options.config)
        corners = corners_of(options.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")
    if not found or "row" not in found[0]:
        sys.exit(f"results_table: {options.values} holds no rows")

    benches = benches_of(options.config)
    if options.rst:
        print(".. csv-table::")
        print("   :header: Row, Limit, " + ", ".join(corners) + ", Source")
        print()
    else:
        print("| Row | Figure | Limit | " + " | ".join(corners) + " |")
        print("|---|---|---|" + "---|" * len(corners))
    for row in rows:
        cells = []
        for corner in corners:
            plain = [float(v["value"]) for v in found if v["row"] == row["name"] and v["where"] == corner]
            samples = [float(v["value"]) for v in found
                       if v["row"] == row["name"] and v["where"].startswith(f"{corner} sample")]
            shifted = [(v["where"].split(" ", 1)[1], float(v["value"])) for v in found
                       if v["row"] == row["name"] and v["where"].startswith(f"{corner} ")
                       and not v["where"].startswith(f"{corner} sample")]
            if plain:
                cells.append(f"{plain[0]:.4g}")
            elif shifted:
                cells.append(", ".join(f"{value:.4g} at {where}" for where, value in shifted))
            elif samples:
                cells.append(f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)")
            else:
                cells.append("–")
        if options.rst:
            quoted = [f'"{cell}"' for cell in [row["name"], limit(row), *cells, source(row, benches)]]
            print("   " + ", ".join(quoted))
        else:
            print(f"| {row['name']} | {row['figure']} | {limit(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
