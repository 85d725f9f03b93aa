"""Simulation runs of the command testbenches"""

import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FAILED = re.compile(r"timestep too small|^\s*error|simulation(s)? aborted|no such vector", re.M | re.I)


def write_deck(folder, name, text):
    """A run folder holding the deck, with the kit's header, the cells and the co-simulated sequencer included."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    # The compiled sequencer is linked into the run folder under a lower-case name: in one CI
    # run ngspice handed Icarus the absolute path in lower case, which found no file and hung.
    compiled = run / "phase_seq.vvp"
    if compiled.is_symlink() or compiled.exists():
        compiled.unlink()
    compiled.symlink_to(ROOT / "build/seq/phase_seq.vvp")
    sequencer = (ROOT / "spice/phase_seq_cosim.spice").read_text().replace("$ROOT/build/seq/phase_seq.vvp",
                                                                           "./phase_seq.vvp")
    if "./phase_seq.vvp" not in sequencer:
        raise MeasurementError("spice/phase_seq_cosim.spice no longer names $ROOT/build/seq/phase_seq.vvp")
    (run / "phase_seq_cosim.spice").write_text(sequencer)
    title, body = text.split("\n", 1)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], run / "phase_seq_cosim.spice",
                ROOT / "spice/felspar_mix.spice", ROOT / "benches/stimulus.inc"]
    deck = title + "\n" + "".join(f".include {path}\n" for path in includes) + body
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / f"{name}.sp").write_text(deck)
    return run


def start(run, bench):
    print(f"{bench}: starting the {run.name} run", flush=True)
    log = open(run / f"{run.name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{run.name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)


def finish(run, process, bench):
    """The log of a finished run, or an error that names it."""
    code = process.wait()
    text = (run / f"{run.name}.log").read_text()
    if code != 0 or FAILED.search(text):
        raise MeasurementError(f"the {run.name} run failed (exit {code}), see {run / run.name}.log")
    print(f"{bench}: the {run.name} run finished", flush=True)
    return text


def run_all(runs, bench):
    """Run the decks side by side, one ngspice process each, and return their logs by name."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    processes = [(run, start(run, bench)) for run in runs]
    logs = {}
    failures = []
    for run, process in processes:
        try:
            logs[run.name] = finish(run, process, bench)
        except MeasurementError as error:
            failures.append(str(error))
    if failures:
        raise MeasurementError("; ".join(failures))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
    print(f"{bench}: the simulations took {cpu / 60:.1f} CPU-minutes", flush=True)
    return logs
