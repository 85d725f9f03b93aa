"""a1 and a2 from the tmode testbench"""

from pathlib import Path

import numpy as np

from .measure import MeasurementError, iir_coefficients, read_wrdata, run_post

STEPS = 9
BEFORE_EDGE = 20e-9


def step_outputs(output_time, output, clock_time, clock):
    """The output at the end of each tester period from the second on, just before its closing clock edge.

    The first period injects the test charge and the test switches open at the start of the
    second, which adds a charge of its own; the free decay is clean from the end of the second.
    """
    threshold = 0.5 * clock.max()
    above = clock > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    edges = [clock_time[i] + (threshold - clock[i]) / (clock[i + 1] - clock[i]) * (clock_time[i + 1] - clock_time[i]) for i in rises]
    if len(edges) < STEPS + 2:
        raise MeasurementError(f"{len(edges)} rising tester clock edges, {STEPS + 2} needed")
    moments = np.array(edges[2:STEPS + 2]) - BEFORE_EDGE
    return np.interp(moments, output_time, output)


def main(folder):
    trace = read_wrdata(Path(folder) / "tmode.dat", ["out", "clk"])
    outputs = step_outputs(*trace["out"], *trace["clk"])
    for index, value in enumerate(outputs, 1):
        print(f"step{index + 1}_mv = {value * 1e3:.4f}")
    first, second = iir_coefficients(outputs)
    print(f"a1 = {first:.5f}")
    print(f"a2 = {second:.5f}")


if __name__ == "__main__":
    run_post(main, "tmode")
