"""Records that the real-number model carries: IF response, compression and a1, a2 against mismatch"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasurementError, iir_coefficients, read_wrdata
from .shape import response

EMF_AT_MINUS_40_DBM = 8.944e-3
PINS_SMALL = 5e-3
SETTLE = 1.0e-6
WORKERS = 4
TEST_CURRENT = 5e-6
TESTER_PERIOD_NS = 1000.0
TEST_STEPS = 9


def tone_fit(time, value, freq):
    """Peak amplitude of the tone at freq in samples taken at the given times, by least squares.

    The model is noise-free and has no offset, so a fit of the cosine and sine at the known
    frequency is exact over any record and needs no whole number of cycles.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 8 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasurementError(f"{time.size} samples, or a value that is not a number")
    angle = 2 * np.pi * freq * time
    basis = np.column_stack([np.cos(angle), np.sin(angle)])
    if np.linalg.matrix_rank(basis) < 2:
        raise MeasurementError(f"{freq:g} Hz falls on a multiple of half the sample rate")
    (cosine, sine), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return float(np.hypot(cosine, sine))


def folded(freq, rate):
    """The frequency at which a tone at freq appears in samples taken at rate."""
    alias = np.mod(freq, rate)
    return np.minimum(alias, rate - alias)


def printed_figures(log):
    """Every 'name = number' line of a command bench's log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MeasurementError(f"{log}: {error}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M)}


def figure(figures, name, log):
    if name not in figures:
        raise MeasurementError(f"{log} prints no {name}")
    return figures[name]


def run_many(compiled, folder, jobs):
    """Model runs side by side, WORKERS at a time; jobs are (name, amplitude, frequency, stop_ns, extra)."""
    def one(job):
        return model.finish_run(*model.start_run(compiled, folder, *job))
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def if_response(parameters, folder, amplitude, freqs, record):
    """Gain in dB at each IF of the buffer sampled at the 100 MHz update, after SETTLE."""
    compiled = model.compile_model(parameters, folder)
    stop_ns = (SETTLE + record) * 1e9 + 20
    traces = run_many(compiled, folder, [(f"if{index}", amplitude, model.LO + freq, stop_ns, ())
                                         for index, freq in enumerate(freqs)])
    gains = []
    for freq, trace in zip(freqs, traces):
        time, value = trace["ck"]
        keep = (time >= SETTLE) & (time < SETTLE + record)
        output = tone_fit(time[keep], value[keep], folded(freq, model.UPDATE_RATE))
        gains.append(20 * np.log10(output / amplitude))
    return np.array(gains)


def sweep_freqs(points):
    """Log-spaced IFs from 100 kHz to 150 MHz, none on a multiple of 50 MHz."""
    freqs = np.geomspace(100e3, 150e6, points)
    return freqs[np.abs(folded(freqs, 50e6)) > 1e3]


def compression(parameters, folder, levels_dbm, pins_per_emf):
    """Gain at 1.5625 MHz IF against the available input level, from the 50 MHz held samples."""
    compiled = model.compile_model(parameters, folder)
    amplitudes = [EMF_AT_MINUS_40_DBM * 10 ** ((level + 40) / 20) * pins_per_emf for level in levels_dbm]
    stop_ns = (SETTLE + 32 / model.READOUT_RATE) * 1e9 + 20
    traces = run_many(compiled, folder, [(f"level{index}", amplitude, 2.4015625e9, stop_ns, ())
                                         for index, amplitude in enumerate(amplitudes)])
    gains = [model.tone_gain_db(trace["smp"], SETTLE, 32, 1, amplitude) for trace, amplitude in zip(traces, amplitudes)]
    return np.array(amplitudes), np.array(gains)


def test_mode_poles(parameters, folder, name):
    """a1 and a2 fitted to the model's test-mode steps, read as felspar.tmode reads the transistors."""
    compiled = model.compile_model(parameters, Path(folder) / name)
    extra = ("+tmode", f"+test_current={TEST_CURRENT:g}", f"+clock_period_ns={TESTER_PERIOD_NS:g}")
    stop_ns = (TEST_STEPS + 3) * TESTER_PERIOD_NS + 10
    trace = model.finish_run(*model.start_run(compiled, Path(folder) / name, "tmode", 0.0, 0.0, stop_ns, extra))

    # the buffer just before the closing edge of each period after the one that injects
    _, value = trace["ck"]
    outputs = value[3:3 + TEST_STEPS]
    if len(outputs) < TEST_STEPS:
        raise MeasurementError(f"{len(outputs)} test-mode steps, {TEST_STEPS} needed")
    return iir_coefficients(outputs)


def mismatch_cases(parameters, errors_pct):
    """Parameter sets with C_R1 against C_R2, C_X and C_B each off by the given errors."""
    cases = []
    for error in errors_pct:
        share = error / 100
        cases.append(("C_R1 - C_R2", error, replace(parameters, C_R1=parameters.C_R1 * (1 + share / 2),
                                                     C_R2=parameters.C_R2 * (1 - share / 2))))
        cases.append(("C_H", error, replace(parameters, C_X=parameters.C_X * (1 + share))))
        cases.append(("C_B", error, replace(parameters, C_B=parameters.C_B * (1 + share))))
    return cases


def write_table(path, header, rows, source):
    lines = [f"# generated by felspar.records from {source}", ",".join(header)]
    lines += [",".join(str(item) for item in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"records: wrote {path}")


def plot_if_response(freqs, gains, transistor, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # ideal chain with the specification's poles, at the model's gain at 1.5625 MHz
    reference = np.interp(1.5625e6, freqs, gains)
    dense = np.geomspace(freqs[0], freqs[-1], 400)
    ideal = 20 * np.log10(response(dense, 0.375, 0.667) / response(1.5625e6, 0.375, 0.667)) + reference
    figure, axis = plt.subplots(figsize=(8, 3), dpi=80)
    axis.semilogx(freqs / 1e6, gains, "o-", markersize=3, label="model")
    axis.semilogx(dense / 1e6, ideal, "--", label="ideal chain, a1 0.375, a2 0.667")
    if transistor:
        points = np.array(sorted(transistor.items()))
        axis.semilogx(points[:, 0] / 1e6, points[:, 1], "s", label="transistors (conv)")
    axis.axvline(25, color="grey", linewidth=0.8)
    axis.set_xlabel("IF (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title(title, fontsize=9)
    axis.set_ylim(max(min(gains) - 5, reference - 70), reference + 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"records: wrote {output}")


def plot_compression(levels, gains, transistor, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 3), dpi=80)
    axis.plot(levels, gains[0] - gains, "o-", markersize=3, label="model")
    if transistor:
        points = np.array(sorted(transistor.items()))
        axis.plot(points[:, 0], points[:, 1], "s", label="transistors (conv)")
    axis.axhline(1.0, color="grey", linewidth=0.8, label="specification, 1 dB at -20 dBm")
    axis.set_xlabel("available input level (dBm)")
    axis.set_ylabel("gain drop (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"records: wrote {output}")


def plot_mismatch(rows, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    for axis, column, nominal, label in ((axes[0], 2, 0.375, "a1"), (axes[1], 3, 0.667, "a2")):
        for capacitor in dict.fromkeys(row[0] for row in rows):
            chosen = [row for row in rows if row[0] == capacitor]
            axis.plot([row[1] for row in chosen], [row[column] for row in chosen], "o-", markersize=3,
                      label=capacitor)
        for bound in (0.95, 1.05):
            axis.axhline(nominal * bound, color="grey", linewidth=0.8)
        axis.set_xlabel("capacitor error (%)")
        axis.set_ylabel(f"{label} from the test-mode fit")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"records: wrote {output}")


def band_gain(freq, gm, parameters, gain_at_lo):
    """Conversion gain across the band, scaled from the model's gain at 2.4 GHz with the LO tuned along.

    The gain follows the transconductance, its share into X and T = 24 / f_LO; the leak and the
    filter, which change little across 4 % of frequency, are held at their 2.4 GHz values.
    """
    freq, gm = np.asarray(freq, float), np.asarray(gm, float)
    if freq.size < 2 or np.any(gm <= 0):
        raise MeasurementError("the transconductance sweep is empty or not positive")
    share = 1 / np.abs(1 + parameters.R_SW / parameters.R_OUT + 2j * np.pi * freq * parameters.C_P * parameters.R_SW)
    at_lo = np.interp(model.LO, freq, gm * share)
    return gain_at_lo + 20 * np.log10(gm * share / at_lo) - 20 * np.log10(freq / model.LO)


def plot_band(freq, gain, s11_freq, s11, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    gain_axis.plot(freq / 1e9, gain, "-")
    gain_axis.axhline(8, color="grey", linewidth=0.8, label="specification, 8 dB")
    gain_axis.set_xlabel("RF, LO tuned along (GHz)")
    gain_axis.set_ylabel("conversion gain, estimate (dB)")
    gain_axis.legend(fontsize=8)
    s11_axis.plot(s11_freq / 1e9, s11, "-")
    s11_axis.axhline(-8, color="grey", linewidth=0.8, label="specification, -8 dB")
    s11_axis.axvspan(2.3, 2.5, color="green", alpha=0.1)
    s11_axis.set_xlabel("RF (GHz)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.legend(fontsize=8)
    for axis in (gain_axis, s11_axis):
        axis.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"records: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m felspar.records")
    parser.add_argument("record", choices=["if_response", "compression", "mismatch", "band"])
    parser.add_argument("parameters", help="parameters.txt written by the model bench")
    parser.add_argument("--log", help="command.log of the model bench's run, for its transistor points and input network")
    parser.add_argument("--conv", help="command.log of a conv run at the same corner, for its drop")
    parser.add_argument("--s11", help="folder of an s11 run at the same corner, holding s11.dat")
    parser.add_argument("--name", required=True, help="the run's name for the table and plot")
    parser.add_argument("--out", default="doc", help="folder for the table and the PNG")
    parser.add_argument("--points", type=int, default=41)
    parser.add_argument("--record-us", type=float, default=5.0)
    arguments = parser.parse_args(argv)

    parameters = model.read_parameters(arguments.parameters)
    figures = printed_figures(arguments.log) if arguments.log else {}
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    work = Path("build/model_runs") / arguments.record
    source = f"the model bench's parameters of {arguments.name}"
    print(f"records: {arguments.record} from {arguments.parameters}", flush=True)

    if arguments.record == "if_response":
        freqs = sweep_freqs(arguments.points)
        gains = if_response(parameters, work, PINS_SMALL, freqs, arguments.record_us * 1e-6)
        transistor = {freq: figures[name] for freq, name in
                      ((1.5625e6, "gain_db"), (6.25e6, "gain_6p25m_db"), (12.5e6, "gain_12p5m_db")) if name in figures}
        write_table(out / "model_if_response.csv", ["if_mhz", "gain_db"],
                    [(f"{f / 1e6:.4f}", f"{g:.3f}") for f, g in zip(freqs, gains)], source)
        reference = if_response(parameters, work, PINS_SMALL, [1.5625e6, 25e6], arguments.record_us * 1e-6)
        print(f"records: model gain {reference[0]:.3f} dB at 1.5625 MHz and {reference[1]:.3f} dB at 25 MHz, "
              f"{reference[0] - reference[1]:.2f} dB of attenuation")
        plot_if_response(freqs, gains, transistor, out / "model_if_response.png",
                         f"IF response, model ({arguments.name})")
    elif arguments.record == "compression":
        if not arguments.log:
            raise MeasurementError("compression needs --log for the input network's pins_per_emf")
        levels = np.arange(-40, -9, 2.5)
        amplitudes, gains = compression(parameters, work, levels, figure(figures, "pins_per_emf", arguments.log))
        transistor = {}
        if arguments.conv:
            transistor = {-40.0: 0.0, -20.0: figure(printed_figures(arguments.conv), "drop_db", arguments.conv)}
        write_table(out / "model_compression.csv", ["input_dbm", "pins_mv", "gain_db", "drop_db"],
                    [(f"{level:.1f}", f"{a * 1e3:.3f}", f"{g:.3f}", f"{gains[0] - g:.3f}")
                     for level, a, g in zip(levels, amplitudes, gains)], source)
        plot_compression(levels, gains, transistor, out / "model_compression.png",
                         f"Gain drop at 1.5625 MHz IF, model with the held-output G_m ({arguments.name})")
    elif arguments.record == "band":
        if not (arguments.log and arguments.s11):
            raise MeasurementError("band needs --log of the model bench and --s11 of an s11 run")
        freq, gm = read_wrdata(Path(arguments.parameters).parent / "gm_small/gm_ac.dat", ["gm"])["gm"]
        gain = band_gain(freq, gm, parameters, figure(figures, "model_gain_db", arguments.log))
        s11_freq, s11 = read_wrdata(Path(arguments.s11) / "s11.dat", ["s11"])["s11"]
        write_table(out / "model_band.csv", ["rf_ghz", "gm_ms", "gain_db"],
                    [(f"{f / 1e9:.3f}", f"{g:.4f}", f"{value:.3f}") for f, g, value in zip(freq, gm, gain)], source)
        plot_band(freq, gain, s11_freq, s11, out / "model_band.png",
                  f"Gain across the band, model estimate, and S11, schematic ({arguments.name})")
    else:
        rows = []
        for capacitor, error, case in mismatch_cases(parameters, [-4, -2, 0, 2, 4]):
            first, second = test_mode_poles(case, work, f"{capacitor.replace(' ', '')}_{error:+d}")
            rows.append((capacitor, error, round(first, 5), round(second, 5)))
            print(f"records: {capacitor} {error:+d} %: a1 {first:.4f}, a2 {second:.4f}", flush=True)
        write_table(out / "model_mismatch.csv", ["capacitor", "error_pct", "a1", "a2"], rows, source)
        plot_mismatch(rows, out / "model_mismatch.png", f"a1 and a2 from the test-mode fit, model ({arguments.name})")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"records: {error}")
