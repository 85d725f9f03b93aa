"""Coherent-tone and IIR-coefficient measurements"""

import os
import sys

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}, one pair of columns a vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns for {len(names)} vectors, or no rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time column and a header of vector names.

    Returns {name: values} for every column, the time column under "time"; each of names must be there.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
        table = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not header or header[0] != "time" or len(set(header)) != len(header):
        raise MeasurementError(f"{path}: the header {' '.join(header)!r} does not name time and its vectors once each")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {table.shape[1]} columns under a header of {len(header)}, or no rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(header)}


def tone(time, value, freq, start, stop):
    """Complex peak amplitude of the tone at freq over [start, stop].

    The trace is taken as piecewise linear between its time points and integrated exactly,
    so unequal simulator steps need no resampling. The window must hold a whole number of cycles.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    cycles = (stop - start) * freq
    if stop <= start or abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasurementError(f"the window holds {cycles:.4f} cycles of {freq:g} Hz, not a whole number")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the trace covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    if len(points) < 8 * round(cycles):
        raise MeasurementError(f"{len(points)} points for {round(cycles)} cycles")

    # integrate a line times exp(-jwt) on each step
    omega = 2 * np.pi * freq
    t0, t1 = points[:-1], points[1:]
    v0, v1 = levels[:-1], levels[1:]
    step = t1 - t0
    keep = step > 0
    t0, t1, v0, v1, step = t0[keep], t1[keep], v0[keep], v1[keep], step[keep]
    slope = (v1 - v0) / step
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)
    part = (v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / omega**2
    return 2 * part.sum() / (stop - start)


def held_samples(time, held, strobe_time, strobe, threshold, start, count, settle=1e-9):
    """The held value just after each falling edge of the strobe, the first count edges after start."""
    strobe_time, strobe = np.asarray(strobe_time, float), np.asarray(strobe, float)
    above = strobe > threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in falls:
        t0, t1, v0, v1 = strobe_time[index], strobe_time[index + 1], strobe[index], strobe[index + 1]
        edge = t0 + (v0 - threshold) / (v0 - v1) * (t1 - t0)
        if edge >= start:
            edges.append(edge)
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} falling strobe edges after {start:g} s, {count} needed")
    moments = np.array(edges[:count]) + settle
    time = np.asarray(time, float)
    if moments[-1] > time[-1]:
        raise MeasurementError("the last sample lies after the end of the trace")
    return moments, np.interp(moments, time, np.asarray(held, float))


def bin_amplitude(samples, index=1):
    """Peak amplitude of DFT bin index of a coherent record."""
    samples = np.asarray(samples, float)
    if samples.size < 4 or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{samples.size} samples, or a value that is not a number")
    phase = np.exp(-2j * np.pi * index * np.arange(samples.size) / samples.size)
    return 2 * abs(np.dot(samples, phase)) / samples.size


def gain_db(output_amplitude, input_amplitude):
    if input_amplitude <= 0 or output_amplitude <= 0:
        raise MeasurementError(f"amplitudes {output_amplitude:g} and {input_amplitude:g} must both be positive")
    return 20 * np.log10(output_amplitude / input_amplitude)


def iir_coefficients(outputs):
    """a1 and a2 of y[k] = (a1 + a2) y[k-1] - a1 a2 y[k-2] + c, from successive outputs.

    Differences cancel the constant c (offset and charge injection). The sum and the product
    come from least squares, and a1 and a2 are the roots of z^2 - sum z + product, the smaller
    one taken as a1 (the design puts a1 = 0.375 below a2 = 0.667).
    """
    outputs = np.asarray(outputs, float)
    if outputs.size < 5 or not np.all(np.isfinite(outputs)):
        raise MeasurementError(f"{outputs.size} outputs, or a value that is not a number; at least 5 are needed")
    delta = np.diff(outputs)
    rows = np.column_stack([delta[1:-1], -delta[:-2]])
    if np.linalg.matrix_rank(rows) < 2:
        raise MeasurementError("the outputs do not move enough to fit two coefficients")
    (total, product), *_ = np.linalg.lstsq(rows, delta[2:], rcond=None)
    discriminant = total**2 - 4 * product
    if discriminant < 0:
        raise MeasurementError(f"the fit has complex roots (sum {total:.4f}, product {product:.4f})")
    root = np.sqrt(discriminant)
    return (total - root) / 2, (total + root) / 2


def run_post(main, name):
    """Run a testbench's figure script on the run folder named on the command line or by signoff."""
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (MeasurementError, KeyError) as error:
        sys.exit(f"{name}: {error}")
