"""Parameters and runs of the real-number model"""

import subprocess
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np

from .measure import MeasurementError, bin_amplitude, gain_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/phase_seq.sv", ROOT / "model/felspar_mix_model.sv", ROOT / "model/model_run.sv",
           ROOT / "model/bench_clocks.sv"]

LO = 2.4e9
READOUT_RATE = 50e6
UPDATE_RATE = 100e6
ENABLE_NS = 5.3
NO_COMPRESSION = 1e3


@dataclass
class Parameters:
    GM: float
    A_SAT: float
    C_P: float
    R_OUT: float
    R_SW: float
    C_X: float
    C_R1: float
    C_R2: float
    C_B: float
    G_SF: float

    @property
    def a1(self):
        """First pole with the gm pair's C_P/2 on X and the mean C_R."""
        history = self.C_X + self.C_P / 2
        return history / (history + (self.C_R1 + self.C_R2) / 2)

    @property
    def a2(self):
        rotating = (self.C_R1 + self.C_R2) / 2
        return self.C_B / (self.C_B + rotating)

    @property
    def current_share(self):
        """Share of the gm current that reaches X through the LO switch against r_out and C_P."""
        return 1 / abs(1 + self.R_SW / self.R_OUT + 2j * np.pi * LO * self.C_P * self.R_SW)

    @property
    def leak_ms(self):
        return 1e3 * (2 * self.C_P * LO + 1 / (2 * self.R_OUT))


def write_parameters(path, parameters, source):
    """The parameters as 'NAME = value' lines under a header that names their source."""
    lines = [f"# model parameters, written by felspar.model from {source}"]
    lines += [f"{name} = {value:.6e}" for name, value in asdict(parameters).items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            name, value = (part.strip() for part in line.split("="))
            values[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
    names = {field.name for field in fields(Parameters)}
    if set(values) != names:
        raise MeasurementError(f"{path}: parameters {sorted(values)}, expected {sorted(names)}")
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise MeasurementError(f"{path}: every parameter must be a positive number")
    return Parameters(**values)


def saturation_amplitude(small_gm, large_gm, large_amplitude):
    """A_SAT of GM / sqrt(1 + (A / A_SAT)^2) through two measured transconductances.

    A large-signal G_m at or above the small-signal one (an expanding stage) gives no
    compression, which the model takes as an A_SAT far above any input.
    """
    if small_gm <= 0 or large_gm <= 0 or large_amplitude <= 0:
        raise MeasurementError(f"G_m {small_gm:g} and {large_gm:g} S at {large_amplitude:g} V must be positive")
    ratio = large_gm / small_gm
    if ratio >= 1:
        return NO_COMPRESSION
    return large_amplitude / np.sqrt(ratio**-2 - 1)


def differential_capacitance(voltage, freq):
    """Differential capacitance from the voltage that a unit AC current pair drives across two nodes."""
    voltage = complex(voltage)
    if voltage == 0 or freq <= 0:
        raise MeasurementError(f"no differential voltage at {freq:g} Hz")
    return (1 / voltage).imag / (2 * np.pi * freq)


def compile_model(parameters, folder, d_ns=0.75):
    """The model and the sequencer compiled with these parameters into folder/model.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "model.vvp"
    overrides = [f"-Pmodel_run.{name}={value:.9e}" for name, value in asdict(parameters).items()]
    overrides.append(f"-Pmodel_run.D_NS={d_ns}")
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(output), *overrides,
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0 or not output.exists():
        raise MeasurementError(f"iverilog failed: {done.stderr.strip()}")
    return output


def start_run(compiled, folder, name, amplitude, frequency, stop_ns, extra=()):
    """Start one model run in the background; finish_run collects it."""
    out = Path(folder) / f"{name}.out"
    arguments = ["vvp", "-n", str(compiled), f"+rf_amplitude={amplitude:.9e}", f"+rf_frequency={frequency:.9e}",
                 f"+stop_ns={stop_ns:.6f}", f"+out={out}", *extra]
    return out, subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish_run(out, process):
    log = process.communicate()[0]
    if process.returncode != 0:
        raise MeasurementError(f"the model run {out.stem} failed: {log.strip()}")
    return read_run(out)


def read_run(path):
    """The held IF samples ('smp') and the buffer at each ck rising edge ('ck') as {kind: (time_s, volts)}."""
    rows = {"smp": [], "ck": []}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        try:
            if len(parts) != 3 or parts[0] not in rows:
                raise ValueError
            rows[parts[0]].append((float(parts[1]) * 1e-9, float(parts[2])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'") from None
    result = {}
    for kind, pairs in rows.items():
        table = np.array(pairs, float).reshape(-1, 2)
        if len(table) < 2 or not np.all(np.isfinite(table)):
            raise MeasurementError(f"{path}: too few or unreadable {kind} lines")
        result[kind] = (table[:, 0], table[:, 1])
    return result


def window(series, start, count):
    """The first count values of a (time, value) series at or after start."""
    time, value = series
    chosen = value[time >= start][:count]
    if len(chosen) < count:
        raise MeasurementError(f"{len(chosen)} samples after {start:g} s, {count} needed")
    return chosen


def tone_gain_db(series, start, count, bin_index, amplitude):
    """Gain of the tone in DFT bin bin_index of count samples from start, against the RF amplitude."""
    return gain_db(bin_amplitude(window(series, start, count), bin_index), amplitude)
