"""CPU time of each bench that a row judges"""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import benches_of, rows_of  # noqa: E402

FOLDER = Path("build/bench_times")


def judged_benches(config):
    """Benches of the configuration that at least one row reads, in the configuration's order."""
    read = {row["figure"].split(".")[0] for row in rows_of(config)}
    return [name for name in benches_of(config) if name in read]


def timed_run(config, bench):
    """One signoff sim of a bench at every corner that its rows need, and the CPU time of its children."""
    log = FOLDER / f"{bench}.log"
    print(f"bench_times: {bench} started", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(["signoff", "sim", str(config), bench, "--out", str(FOLDER / bench)],
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"bench_times: {bench} took {minutes:.2f} CPU-minutes, exit {code}", flush=True)
    return bench, minutes, code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, nargs="?", default=Path("signoff/felspar_mix.toml"))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    try:
        benches = judged_benches(options.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"bench_times: {error}")
    FOLDER.mkdir(parents=True, exist_ok=True)

    # run every bench
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda bench: timed_run(options.config, bench), benches))

    # a missed row exits 1 and still counts; anything else is a failed run
    failed = [bench for bench, _, code in results if code not in (0, 1)]
    print("| Bench | CPU minutes |")
    print("|---|---|")
    for bench, minutes, _ in sorted(results, key=lambda item: -item[1]):
        print(f"| {bench} | {minutes:.2f} |")
    print(f"| all | {sum(minutes for _, minutes, _ in results):.2f} |")
    if failed:
        sys.exit(f"bench_times: {', '.join(failed)} did not run to the end")


if __name__ == "__main__":
    main()
