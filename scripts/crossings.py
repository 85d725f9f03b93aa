"""Crossings of the corners' process, supply, temperature and passives"""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/felspar_mix.toml")
FOLDER = Path("build/crossings")

# name: (corner, --at, extra corner for the scratch configuration, words for the table)
CROSSINGS = {
    "ss_cold_hv": ("ss_cold", "vdd=1.98", None, "ss, -40 C, 1.98 V"),
    "ff_hot_lv": ("ff_hot", "vdd=1.62", None, "ff, 85 C, 1.62 V"),
    "ss_hot_lv": ("ss_cold", "temp=85", None, "ss, 85 C, 1.62 V"),
    "ff_cold_hv": ("ff_hot", "temp=-40", None, "ff, -40 C, 1.98 V"),
    "ff_rc_high": ("ff_rc_high", None, ("ff", 1.98, 85, "high"), "ff, 85 C, 1.98 V, R and C high"),
    "ss_rc_low": ("ss_rc_low", None, ("ss", 1.62, -40, "low"), "ss, -40 C, 1.62 V, R and C low"),
    "sf_hot_lv": ("sf_hot_lv", None, ("sf", 1.62, 85, "high"), "sf, 85 C, 1.62 V, R and C high"),
    "fs_hot_lv": ("fs_hot_lv", None, ("fs", 1.62, 85, "high"), "fs, 85 C, 1.62 V, R and C high"),
    "sf_cold_hv": ("sf_cold_hv", None, ("sf", 1.98, -40, "low"), "sf, -40 C, 1.98 V, R and C low"),
    "fs_cold_hv": ("fs_cold_hv", None, ("fs", 1.98, -40, "low"), "fs, -40 C, 1.98 V, R and C low"),
}

# each block's shortest bench, the whole circuit last
BENCHES = ["gm_node", "tiso", "s11", "loop", "startup", "core_reset", "lodrv", "clkin", "overlap", "sfbuf",
           "pdown", "tmode", "conv"]


def scratch_config(name):
    """A copy of the configuration under the crossing's name, with its own corner where it needs one."""
    corner, _, extra, _ = CROSSINGS[name]
    text = CONFIG.read_text()
    if extra:
        process, vdd, temp, passives = extra
        text += (f'\n[[corner]]\nname = "{corner}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\n')
    path = FOLDER / f"{name}.toml"
    path.write_text(text)
    return path


def run_crossing(name, benches):
    """Run each bench at one crossing; signoff's own exit status is kept, a missed row included."""
    corner, at, _, _ = CROSSINGS[name]
    config = scratch_config(name)
    rows = []
    for bench in benches:
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0"]
        if at:
            command += ["--at", at]
        print(f"crossings: {name} {bench} started", flush=True)
        log = FOLDER / f"{name}.{bench}.log"
        with open(log, "w") as output:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
        values = Path(f"build/signoff/{name}.sim.{bench}/spec/values.csv")
        found = list(csv.DictReader(values.open())) if values.exists() else []
        if not found:
            print(f"crossings: {name} {bench} gave no figures (exit {status}), see {log}", flush=True)
            rows.append((name, bench, "no figures", "", f"exit {status}"))
        for row in found:
            rows.append((name, bench, row["row"], row["value"], row["unit"]))
        print(f"crossings: {name} {bench} done, {len(found)} rows, exit {status}", flush=True)
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS))
    parser.add_argument("--benches", nargs="*", default=BENCHES)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--table", type=Path, default=FOLDER / "table.csv", help="where to write the table")
    options = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    unknown = [name for name in options.crossings if name not in CROSSINGS]
    if unknown:
        sys.exit(f"crossings: unknown crossing {unknown}")

    # one worker per crossing, benches in order within it
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda name: run_crossing(name, options.benches), options.crossings))

    # write the table
    table = options.table
    with table.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["crossing", "settings", "bench", "row", "value", "unit"])
        for rows in results:
            for name, bench, row, value, unit in rows:
                writer.writerow([name, CROSSINGS[name][3], bench, row, value, unit])
    print(f"crossings: wrote {table}")
    if any(row[2] == "no figures" for rows in results for row in rows):
        sys.exit("crossings: a bench gave no figures")


if __name__ == "__main__":
    main()
