"""Sequencer bench and reset test"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "build/seq/phase_seq_gl.v"
RTL = "rtl/phase_seq.sv"
CLOCKS = "model/bench_clocks.sv"
SUMMARY = re.compile(r"^failures = (\d+)$")
GAIN_LINE = re.compile(r"^seq_tb: IF gain at ")
RESET_LINE = re.compile(r"^seq_reset_tb: [0-9.]+ ns reset asserted$")


class BenchError(Exception):
    pass


def cell_models():
    """The kit's functional cell models, which Icarus reads with FUNCTIONAL defined."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell models at {model}")
    return models


def gate_netlist():
    if not (ROOT / NETLIST).is_file():
        raise BenchError(f"no gate-level netlist at {NETLIST}, run make seq")
    if (ROOT / NETLIST).stat().st_mtime < (ROOT / RTL).stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}, run make seq")
    return NETLIST


# Compiled benches: name, iverilog options and sources
def builds():
    return [
        ("seq_tb", [], ["tb/seq_tb.sv", RTL, "model/felspar_mix_model.sv", CLOCKS]),
        ("seq_reset_rtl", [], ["tb/seq_reset_tb.sv", RTL, CLOCKS]),
        # UNIT_DELAY is set empty, so the flip-flops switch with no delay as the RTL does
        ("seq_reset_gl", ["-DFUNCTIONAL", "-DUNIT_DELAY="], [*cell_models(), gate_netlist(), "tb/seq_reset_tb.sv", CLOCKS]),
    ]


# Runs: name, compiled bench, plusargs and the line that each must print besides its summary
RUNS = [
    ("phases, d 0.3 ns", "seq_tb", ["+d_ns=0.3"], GAIN_LINE),
    ("phases, d 1.5 ns", "seq_tb", ["+d_ns=1.5"], GAIN_LINE),
    ("reset test, RTL", "seq_reset_rtl", [], RESET_LINE),
    ("reset test, gate level", "seq_reset_gl", [], RESET_LINE),
]


def read_summary(text, needed):
    """The failure count in one run's output, which must hold one summary line and a line that matches needed."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("failures"):
            found = SUMMARY.match(line)
            if not found:
                raise BenchError(f"unreadable summary line '{line}'")
            counts.append(int(found.group(1)))
    if not counts:
        raise BenchError("the run did not reach its summary line")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} summary lines in one run")
    if not any(needed.match(line.strip()) for line in text.splitlines()):
        raise BenchError(f"no line matching '{needed.pattern}'")
    return counts[0]


def compile_bench(name, options, sources, folder):
    output = folder / f"{name}.vvp"
    output.unlink(missing_ok=True)
    print(f"seq: compiling {name}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", *options, "-o", str(output), *map(str, sources)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.stdout or done.stderr:
        print(done.stdout + done.stderr, end="", flush=True)
    if done.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {name} (exit {done.returncode})")
    return output


def run_bench(label, compiled, plusargs, needed, folder):
    print(f"seq: running {label}", flush=True)
    done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / (re.sub(r"\W+", "_", label) + ".log")).write_text(text)
    # Prefix the bench's lines, so that only the total below reads as the figure
    for line in text.splitlines():
        print(f"  | {line}")
    if done.returncode != 0:
        raise BenchError(f"{label} ended with exit {done.returncode}")
    return read_summary(done.stdout, needed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, SIGNOFF_DIR by default")
    arguments = parser.parse_args()
    if not arguments.out:
        print("seq: give a run folder with --out or SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        compiled = {name: compile_bench(name, options, sources, folder) for name, options, sources in builds()}
        total = 0
        for label, bench, plusargs, needed in RUNS:
            failures = run_bench(label, compiled[bench], plusargs, needed, folder)
            print(f"seq: {label}, {failures} failures", flush=True)
            total += failures
    except (BenchError, OSError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
