"""Datasheet curves at one corner"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import MeasurementError, iir_coefficients, read_wrdata
from .tmode import step_moments, step_outputs

ROOT = Path(__file__).resolve().parent.parent

BAND = (2.3e9, 2.5e9)
S11_LIMIT_DB = -8
WAKE_TIME = 1e-6
VCM_BOUND = 10e-3
IGM_BOUND = 0.02
WAKE_WINDOW = 20e-9
ZOOM_START = 0.25e-6
PLOT_BINS = 500


def printed(path, name):
    """The last value a log prints as 'name = number'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise MeasurementError(f"{path}: no line '{name} = number'")
    try:
        value = float(found[-1])
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: {name} = {found[-1]} is not a number")
    return value


def worst_in_band(freq, level, low, high):
    """Frequency and value of the highest level from low to high, both included."""
    freq, level = np.asarray(freq, float), np.asarray(level, float)
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if not inside.any():
        raise MeasurementError(f"no point of the sweep lies from {low:g} to {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmax(level[inside])]
    return freq[index], level[index]


def envelope(time, value, bins):
    """Least and greatest value of a trace in equal time bins, with the bins' centres."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if bins < 1 or time.size < 2 or time[-1] <= time[0]:
        raise MeasurementError(f"{time.size} points cannot fill {bins} bins")
    edges = np.linspace(time[0], time[-1], bins + 1)
    points = np.union1d(time, edges)
    levels = np.interp(points, time, value)
    at_edges = np.searchsorted(points, edges)

    # include each bin's closing edge
    low = np.minimum(np.minimum.reduceat(levels, at_edges[:-1]), levels[at_edges[1:]])
    high = np.maximum(np.maximum.reduceat(levels, at_edges[:-1]), levels[at_edges[1:]])
    return (edges[:-1] + edges[1:]) / 2, low, high


def window_average(time, value, starts, width):
    """Average of a trace over [start, start + width] for each start, the trace taken as piecewise linear."""
    time, value, starts = np.asarray(time, float), np.asarray(value, float), np.asarray(starts, float)
    if time.size < 2 or width <= 0:
        raise MeasurementError(f"{time.size} points, or a window of {width:g} s")
    if starts.min() < time[0] or starts.max() + width > time[-1]:
        raise MeasurementError(f"a window leaves the trace, which covers {time[0]:g} to {time[-1]:g} s")
    points = np.union1d(time, np.concatenate((starts, starts + width)))
    levels = np.interp(points, time, value)
    area = np.concatenate(([0.0], np.cumsum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)))
    return (area[np.searchsorted(points, starts + width)] - area[np.searchsorted(points, starts)]) / width


def recursion(first, second, start, constant, count):
    """y_k = (a1 + a2) y_(k-1) - a1 a2 y_(k-2) + c from its first two values."""
    values = list(start)
    while len(values) < count:
        values.append((first + second) * values[-1] - first * second * values[-2] + constant)
    return np.array(values[:count], float)


def fit_recursion(outputs, first, second):
    """The run of the recursion with the given a1 and a2 nearest the outputs in least squares, and its c."""
    outputs = np.asarray(outputs, float)
    if outputs.size < 4 or not np.all(np.isfinite(outputs)):
        raise MeasurementError(f"{outputs.size} outputs, or a value that is not a number; at least 4 are needed")

    # solve for the two starting values and c, in which the run is linear
    basis = np.column_stack([recursion(first, second, start, constant, outputs.size)
                             for start, constant in (((1, 0), 0), ((0, 1), 0), ((0, 0), 1))])
    (first_output, second_output, constant), *_ = np.linalg.lstsq(basis, outputs, rcond=None)
    return recursion(first, second, (first_output, second_output), constant, outputs.size), constant


def run_label(folder):
    """Bench, corner and commit of a signoff run folder (.../BENCH/CORNER)."""
    folder = Path(folder).resolve()
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"git cannot name the commit: {result.stderr.strip()}")
    commit = result.stdout.strip()

    # Plots written earlier in the same make run are not part of the circuit, so doc/ is left out.
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".", ":(exclude)doc"], cwd=ROOT)
    if changed.returncode != 0:
        commit += " with changes"
    return f"{folder.parent.name} run at {folder.name}, commit {commit}"


def check_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"no run folder {folder}")
    return folder


def finish(figure, folder, output, top=1.0):
    label = run_label(folder)
    figure.suptitle(label, fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, top))
    figure.savefig(output, metadata={"Description": f"generated by felspar.curves (make curves) from the {label}"})
    plt.close(figure)
    print(f"curves: wrote {output}")


def plot_s11(folder, output):
    folder = check_folder(folder)
    print(f"curves: reading {folder / 's11.dat'}")
    freq, level = read_wrdata(folder / "s11.dat", ["s11"])["s11"]

    # check the sweep against the printed figure
    worst_freq, worst = worst_in_band(freq, level, *BAND)
    reported = printed(folder / "run.log", "s11_db")
    if abs(worst - reported) > 1e-3:
        raise MeasurementError(f"the sweep's worst in band is {worst:.4f} dB, the run printed s11_db = {reported}")

    figure, axis = plt.subplots(figsize=(8, 3), dpi=80)
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="tab:green", alpha=0.12, label="2.3 to 2.5 GHz")
    axis.axhline(S11_LIMIT_DB, color="tab:red", linestyle="--", label=f"limit {S11_LIMIT_DB} dB")
    axis.plot(freq / 1e9, level, color="tab:blue", label="S11")
    axis.plot(worst_freq / 1e9, worst, "o", color="tab:blue", label=f"worst in band {worst:.2f} dB")
    axis.set_xlim(freq[0] / 1e9, freq[-1] / 1e9)
    axis.set_ylim(min(level.min(), S11_LIMIT_DB) - 2, max(level.max(), S11_LIMIT_DB) + 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    finish(figure, folder, output)


def plot_wake(folder, output):
    folder = check_folder(folder)
    print(f"curves: reading {folder / 'cold' / 'wake.dat'}")
    trace = read_wrdata(folder / "cold" / "wake.dat", ["vcm", "igm"])

    # read the final values from the settled run and the 1 us averages from the woken one
    final = {quantity: printed(folder / "settled" / "settled.log", f"{quantity}_settled") for quantity in ("vcm", "igm")}
    woken = {quantity: printed(folder / "cold" / "cold.log", f"{quantity}_woken") for quantity in ("vcm", "igm")}

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    panels = (("vcm", "output common mode (mV)", VCM_BOUND),
              ("igm", "transconductor current (mA)", IGM_BOUND * abs(final["igm"])))
    for axis, (quantity, label, bound) in zip(axes, panels):
        time, value = trace[quantity]
        centres, low, high = envelope(time, value, PLOT_BINS)
        starts = np.linspace(time[0], time[-1] - WAKE_WINDOW, PLOT_BINS)
        average = window_average(time, value, starts, WAKE_WINDOW)

        # draw the whole wake and enlarge the settling in an inset
        zoom = axis.inset_axes([0.4, 0.1, 0.57, 0.5])
        for place in (axis, zoom):
            place.fill_between(centres * 1e6, low * 1e3, high * 1e3, color="tab:blue", alpha=0.2, linewidth=0,
                               label="trace, least to greatest")
            place.plot(starts * 1e6, average * 1e3, color="tab:blue", linewidth=1, label="average over the next 20 ns")
            place.axhspan((final[quantity] - bound) * 1e3, (final[quantity] + bound) * 1e3, color="tab:green",
                          alpha=0.3, linewidth=0, label=f"final value ± {VCM_BOUND * 1e3:.0f} mV, ± {IGM_BOUND * 100:.0f} %")
            place.axvline(WAKE_TIME * 1e6, color="tab:red", linestyle="--", linewidth=1)
            place.plot(WAKE_TIME * 1e6, woken[quantity] * 1e3, "o", color="tab:red", markersize=4,
                       label="measured at 1 µs")
        axis.set_xlim(0, time[-1] * 1e6)
        zoom.set_xlim(ZOOM_START * 1e6, time[-1] * 1e6)
        zoom.set_ylim((final[quantity] - 3 * bound) * 1e3, (final[quantity] + 3 * bound) * 1e3)
        zoom.tick_params(labelsize=8)
        axis.set_xlabel("time from enable (µs)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="upper center", ncol=4, fontsize=8,
                  bbox_to_anchor=(0.5, 0.93), frameon=False)
    finish(figure, folder, output, top=0.84)


def plot_tmode(folder, output):
    folder = check_folder(folder)
    print(f"curves: reading {folder / 'tmode.dat'}")
    trace = read_wrdata(folder / "tmode.dat", ["out", "clk", "x"])
    time, out = trace["out"]

    # take the samples and coefficients as felspar.tmode does
    samples = step_outputs(time, out, *trace["clk"])
    moments = step_moments(*trace["clk"])
    first, second = iir_coefficients(samples)
    for name, value in (("a1", first), ("a2", second)):
        reported = printed(folder / "post.log", name)
        if abs(value - reported) > 1e-5:
            raise MeasurementError(f"the trace gives {name} = {value:.5f}, the run printed {reported}")
    model, constant = fit_recursion(samples, first, second)

    figure, axis = plt.subplots(figsize=(8, 3), dpi=80)
    axis.plot(time * 1e6, out * 1e3, color="tab:blue", linewidth=1, label="ifp - ifn")
    axis.plot(moments * 1e6, model * 1e3, "--", color="tab:orange",
              label=f"$y_k = (a_1 + a_2)\\,y_{{k-1}} - a_1 a_2\\,y_{{k-2}} + c$\n"
                    f"$a_1$ = {first:.4f}, $a_2$ = {second:.4f}, c = {constant * 1e3:.3g} mV")
    axis.plot(moments * 1e6, samples * 1e3, "o", color="tab:red", markersize=4, label="samples taken by felspar.tmode")
    axis.set_xlim(0, time[-1] * 1e6)
    axis.set_xlabel("time from enable (µs)")
    axis.set_ylabel("IF output, differential (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="best")
    finish(figure, folder, output)


KINDS = {"s11": plot_s11, "wake": plot_wake, "tmode": plot_tmode}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in KINDS:
        sys.exit(f"usage: python3 -m felspar.curves {{{','.join(KINDS)}}} RUN_FOLDER OUTPUT.png")
    kind, folder, output = arguments
    try:
        KINDS[kind](folder, output)
    except (MeasurementError, OSError) as error:
        sys.exit(f"curves: {kind}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
