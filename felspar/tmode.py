"""a1 and a2 from the tmode testbench"""

from pathlib import Path

import numpy as np

from .measure import MeasurementError, iir_coefficients, read_wrdata, run_post

STEPS = 9
BEFORE_EDGE = 20e-9

# Rising tester clock edges, counted from 0: the sequencer spends the period that edge 0
# opens in its start period with every switch open, the test charge flows in the period
# that edge 1 opens, and the test switches open at edge 2.
FIRST_STEP_EDGE = 3
HOLD_PERIOD = 4


def rising_edges(clock_time, clock):
    threshold = 0.5 * clock.max()
    above = clock > threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([clock_time[i] + (threshold - clock[i]) / (clock[i + 1] - clock[i]) * (clock_time[i + 1] - clock_time[i])
                     for i in rises])


def step_moments(clock_time, clock):
    """Just before the clock edge that closes each tester period, from the period in which the
    test switches open onwards."""
    edges = rising_edges(clock_time, clock)
    if len(edges) < STEPS + FIRST_STEP_EDGE:
        raise MeasurementError(f"{len(edges)} rising tester clock edges, {STEPS + FIRST_STEP_EDGE} needed")
    return edges[FIRST_STEP_EDGE:STEPS + FIRST_STEP_EDGE] - BEFORE_EDGE


def step_outputs(output_time, output, clock_time, clock):
    """The output at the end of each tester period from the one in which the test switches open.

    The test switches open at the start of that period, which adds a charge of its own; the
    free decay is clean from its end.
    """
    return np.interp(step_moments(clock_time, clock), output_time, output)


def droop(x_time, x, clock_time, clock):
    """Share of X lost while it holds through one tester period of the free decay, in percent.

    X is read a tenth of a period after the edge that opens the period, when the charge shares
    have settled, and just before the edge that closes it.
    """
    edges = rising_edges(clock_time, clock)
    if len(edges) < HOLD_PERIOD + 1:
        raise MeasurementError(f"{len(edges)} rising tester clock edges, {HOLD_PERIOD + 1} needed")
    opening, closing = edges[HOLD_PERIOD - 1], edges[HOLD_PERIOD]
    start = np.interp(opening + 0.1 * (closing - opening), x_time, x)
    end = np.interp(closing - BEFORE_EDGE, x_time, x)
    if abs(start) < 1e-3:
        raise MeasurementError(f"X holds {start * 1e3:.4f} mV in period {HOLD_PERIOD}, too little to see a droop")
    return 100 * (start - end) / start


def main(folder):
    trace = read_wrdata(Path(folder) / "tmode.dat", ["out", "clk", "x"])
    outputs = step_outputs(*trace["out"], *trace["clk"])
    for index, value in enumerate(outputs, 1):
        print(f"step{index + 1}_mv = {value * 1e3:.4f}")
    print(f"x_droop_pct = {droop(*trace['x'], *trace['clk']):.4f}")
    first, second = iir_coefficients(outputs)
    print(f"a1 = {first:.5f}")
    print(f"a2 = {second:.5f}")


if __name__ == "__main__":
    run_post(main, "tmode")
