"""Phase sequencer through the stock OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felspar.flowreport import figures  # noqa: E402
from felspar.measure import MeasurementError  # noqa: E402

WORK = ROOT / "build/flow"
CONFIG = ROOT / "flow/config.mk"
TOOLS = ("openroad", "yosys", "klayout", "make")


def check_tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME holds no flow Makefile")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")


def make(target, log):
    """One target of the flow, with every result, log and report under build/flow."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", target]

    # Yosys's abc can hang on a long TMPDIR when TERM is unset, as in CI, so the flow gets /tmp
    environment = dict(os.environ, TMPDIR="/tmp")

    print(f"flow: make {target}", flush=True)
    with open(log, "a") as stream:
        code = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=environment).returncode
    if code != 0:
        raise MeasurementError(f"make {target} failed (exit {code}), see {log}")


def main():
    check_tools()

    # Start clean, because the flow's make does not see changes to the configuration
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    # Run the flow to the final reports, then KLayout's DRC on the final GDS
    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    make("finish", log)
    make("drc", log)
    done = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = done.ru_utime + done.ru_stime - used.ru_utime - used.ru_stime
    print(f"flow: finished in {time.monotonic() - start:.0f} s, {cpu / 60:.1f} CPU-minutes", flush=True)

    # Read the figures
    # violations counts the detailed router's DRC report, the nets that break the antenna
    # rule after routing, KLayout's DRC on the final GDS, and the final report's slew,
    # capacitance and fanout violations. Setup and hold misses are the two slack figures.
    design = "sky130hd/phase_seq/base"
    result, parts = figures(WORK / "reports" / design, WORK / "logs" / design)
    print("flow: violations by kind " + ", ".join(f"{kind} {value}" for kind, value in parts.items()), flush=True)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"flow: {error}")
