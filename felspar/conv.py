"""Conversion gain, compression and filter shape from the conv testbench"""

import math
from pathlib import Path

import numpy as np

from .measure import (MeasurementError, bin_amplitude, gain_db, held_samples, read_table, read_wrdata, run_post,
                      tone)
from .shape import running_poles

LO = 2.4e9
SAMPLE_RATE = 50e6
SAMPLES = 32
WINDOW = SAMPLES / SAMPLE_RATE
SMALL_START = 1.0e-6

# IF tones by output bin: 1.5625, 6.25 and 12.5 MHz
TONES = {1: 2.4015625e9, 4: 2.40625e9, 8: 2.4125e9}
RF = TONES[1]
IF = RF - LO

# The 1.5625 MHz tone steps to -20 dBm on the first whole RF period after the small window.
# Before its delay ngspice holds a SIN source at its amplitude times the sine of its phase, so
# a step off a whole period would put a DC offset on the RF input from time zero.
STEP = math.ceil((SMALL_START + WINDOW) * RF - 1e-6) / RF

# Six clock periods after the step the second pole (0.667 a period) has kept 9 % of the step's
# transient, which moves a window's gain by less than 0.01 dB in a model of the two poles.
SETTLE = 60e-9
LARGE_STARTS = (STEP + SETTLE, STEP + SETTLE + WINDOW)
STEP_STOP = LARGE_STARTS[1] + WINDOW + 1e-9

# X's common mode is judged from 50 ns after the step, once the first clock periods have passed
COMMON_MODE_DELAY = 50e-9
PHASE_LIMIT_DEG = 1.0

# columns of the probe file other than the stages
PROBE_COLUMNS = ("time", "x_cm", "tone_emf", "step_emf")


def step_phase(step, start, stop):
    """Phase of the source with the step against the source of the small tone, and their summed EMF.

    The step is a second SIN in series with the first, so the tone's large level needs the two in phase.
    """
    time = step["time"]
    first = tone(time, step["tone_emf"], RF, start, stop)
    added = tone(time, step["step_emf"], RF, start, stop)
    if abs(added) == 0 or abs(first) == 0:
        raise MeasurementError("a source of the step carries no tone at the RF")
    return float(np.degrees(np.angle(added / first))), abs(first + added)


def window_samples(trace, start):
    """The 32 held output samples of the window that starts at start."""
    held_time, held = trace["held"]
    strobe_time, strobe = trace["smp"]
    threshold = 0.5 * strobe.max()
    return held_samples(held_time, held, strobe_time, strobe, threshold, start, SAMPLES)[1]


def fit_residual(samples, bins):
    """RMS left after a least-squares fit of the offset and the tones at bins to the samples."""
    index = np.arange(len(samples))
    columns = [np.ones(len(samples))]
    for k in bins:
        columns += [np.cos(2 * np.pi * k * index / len(samples)), np.sin(2 * np.pi * k * index / len(samples))]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.sqrt(np.mean((samples - basis @ coefficients)**2)))


def window_gains(trace, start, bins):
    """Gain, IF amplitude and RF amplitude of each tone, and the fit residual, over one window."""
    rf_time, rf = trace["rf"]
    samples = window_samples(trace, start)
    result = {}
    for k in bins:
        output = bin_amplitude(samples, k)
        rf_amplitude = abs(tone(rf_time, rf, TONES[k], start, start + WINDOW))
        result[k] = (gain_db(output, rf_amplitude), output, rf_amplitude)
    return result, fit_residual(samples, TONES)


def window_gain(trace, start):
    """Gain of the 1.5625 MHz tone over one window."""
    return window_gains(trace, start, [1])[0][1]


def stage_swings(probes, start):
    """Differential peak amplitude of every probed stage at the RF over the window from start,
    and of X at the IF as well, in volts."""
    time = probes["time"]
    stages = [name for name in probes if name not in PROBE_COLUMNS]
    if not stages:
        raise MeasurementError("the probe file holds no stage")
    swings = {name: abs(tone(time, probes[name], RF, start, start + WINDOW)) for name in stages}
    if "x" in probes:
        swings["x_if"] = abs(tone(time, probes["x"], IF, start, start + WINDOW))
    return swings


def common_mode_distance(probes, start, stop):
    """Largest distance of X's common mode from vcm between start and stop."""
    time, distance = probes["time"], probes["x_cm"]
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the probes cover {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two probe points between {start:g} and {stop:g} s")
    return float(np.max(np.abs(distance[inside])))


def main(folder):
    """Figures of the run from enable: three small tones from 1 us, then the 1.5625 MHz tone at -20 dBm."""
    run = Path(folder) / "woken"
    woken = read_wrdata(run / "conv.dat", ["rf", "held", "smp"])
    probes = read_table(run / "probes.dat", PROBE_COLUMNS)
    small, small_residual = window_gains(woken, SMALL_START, TONES)
    large = [window_gains(woken, start, [1]) for start in LARGE_STARTS]

    # step in phase with the small tone
    phase, emf = step_phase(probes, LARGE_STARTS[0], LARGE_STARTS[0] + WINDOW)
    print(f"step_phase_deg = {phase:.3f}")
    print(f"emf_large_mv = {emf * 1e3:.3f}")
    if abs(phase) > PHASE_LIMIT_DEG:
        raise MeasurementError(f"the step is {phase:.2f} degrees from the small tone, more than {PHASE_LIMIT_DEG:g}")

    # tones and windows
    for k in TONES:
        label = f"{k * SAMPLE_RATE / SAMPLES / 1e6:g}".replace(".", "p")
        print(f"rf_{label}m_mv = {small[k][2] * 1e3:.4f}")
        print(f"if_{label}m_mv = {small[k][1] * 1e3:.4f}")
        print(f"gain_{label}m_db = {small[k][0]:.3f}")
    for name, (tones, residual) in zip(("large_first", "large"), large):
        print(f"rf_{name}_mv = {tones[1][2] * 1e3:.4f}")
        print(f"if_{name}_mv = {tones[1][1] * 1e3:.4f}")
        print(f"resid_{name}_mv = {residual * 1e3:.4f}")
    print(f"resid_small_mv = {small_residual * 1e3:.4f}")

    # specification figures
    print(f"gain_db = {small[1][0]:.3f}")
    print(f"gain_large_first_db = {large[0][0][1][0]:.3f}")
    print(f"gain_large_db = {large[1][0][1][0]:.3f}")
    print(f"drop_first_db = {small[1][0] - large[0][0][1][0]:.3f}")
    print(f"drop_db = {small[1][0] - large[1][0][1][0]:.3f}")

    # stage swings at -20 dBm and the common mode of X
    for name, swing in stage_swings(probes, LARGE_STARTS[1]).items():
        print(f"swing_{name}_mv = {swing * 1e3:.3f}")
    print(f"x_cm_small_mv = {common_mode_distance(probes, SMALL_START, SMALL_START + WINDOW) * 1e3:.3f}")
    print(f"x_cm_large_mv = {common_mode_distance(probes, STEP + COMMON_MODE_DELAY, probes['time'][-1]) * 1e3:.3f}")

    # running poles of the filter in operation
    gains = [(k * SAMPLE_RATE / SAMPLES, 10 ** (small[k][0] / 20)) for k in TONES]
    first, second, misfit = running_poles(gains[0], gains[1:])
    print(f"a1_run = {first:.4f}")
    print(f"a2_run = {second:.4f}")
    print(f"shape_fit_db = {misfit:.4f}")


def single(folder):
    """Gain of the woken run that carries the 1.5625 MHz tone alone."""
    woken = read_wrdata(Path(folder) / "woken/conv.dat", ["rf", "held", "smp"])
    gain, output, rf_amplitude = window_gain(woken, SMALL_START)
    print(f"rf_1p5625m_mv = {rf_amplitude * 1e3:.4f}")
    print(f"if_1p5625m_mv = {output * 1e3:.4f}")
    print(f"gain_alone_db = {gain:.3f}")


if __name__ == "__main__":
    run_post(main, "conv")
