"""Loop gain and stability margins from a broken loop"""

import numpy as np

from .measure import MeasurementError


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file written as real and imaginary parts.

    The file holds a frequency and a value column for each part, in the order
    real(name), imag(name) for every name.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 4 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns for {len(names)} complex vectors, or no rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not a number")
    freq = table[:, 0]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")
    vectors = {name: table[:, 4 * index + 1] + 1j * table[:, 4 * index + 3] for index, name in enumerate(names)}
    return freq, vectors


def loop_gain(driven, returned, break_current):
    """Return ratio from a voltage and a current injection at one break.

    driven and returned are the node voltages on the two sides of the series
    source in the voltage-injection run. break_current is the current through
    that source, from the driving side to the returning side, in the run that
    injects 1 A into the returning side. The two ratios are combined as in
    R. D. Middlebrook, "Measurement of loop gain in feedback systems",
    International Journal of Electronics, 1975, which is exact for a break of
    any impedance ratio and equals Tian's result.
    """
    driven, returned, break_current = (np.asarray(x, complex) for x in (driven, returned, break_current))
    if np.any(returned == 0) or np.any(break_current == -1):
        raise MeasurementError("an injection run left the break without signal")
    voltage_ratio = -driven / returned
    current_ratio = -break_current / (1 + break_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(freq, gain):
    """Phase margin, unity-gain frequency and gain margin of a return ratio.

    The loop must be negative feedback at the lowest frequency and cross unity
    gain exactly once. The gain margin is taken where the phase lag first reaches
    180 degrees above the unity-gain frequency. Where it never does inside the
    sweep, the margin at the last frequency is returned as a lower bound and
    bounded is True.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.shape != gain.shape or len(freq) < 3:
        raise MeasurementError("frequency and loop gain differ in length, or hold under three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the sweep has a value that is not a number, or frequencies that do not rise")

    # check the sign at low frequency
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasurementError(f"the loop gain at {freq[0]:g} Hz has phase {np.degrees(phase[0]):.1f} deg, "
                               "so the loop is not negative feedback or the break is reversed")

    # find the unity-gain crossing
    level = 20 * np.log10(np.abs(gain))
    above = level >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasurementError(f"the loop gain never crosses 0 dB (from {level[0]:.1f} to {level[-1]:.1f} dB)")
    if len(crossings) > 1:
        where = ", ".join(f"{freq[k]:.3g}" for k in crossings)
        raise MeasurementError(f"the loop gain crosses 0 dB {len(crossings)} times (near {where} Hz)")
    k = crossings[0]
    if not above[k]:
        raise MeasurementError(f"the loop gain rises through 0 dB near {freq[k]:.3g} Hz")
    position = level[k] / (level[k] - level[k + 1])
    log_freq = np.log10(freq)
    ugf = 10 ** (log_freq[k] + position * (log_freq[k + 1] - log_freq[k]))
    phase_at_ugf = phase[k] + position * (phase[k + 1] - phase[k])
    pm_deg = 180 + np.degrees(phase_at_ugf)

    # find the first 180 degree lag above the unity-gain frequency
    lag = phase <= -np.pi
    beyond = np.nonzero(lag[:-1] != lag[1:])[0]
    beyond = beyond[beyond >= k]
    if len(beyond) == 0:
        return {"pm_deg": pm_deg, "ugf_hz": ugf, "gm_db": -level[-1], "bounded": True}
    j = beyond[0]
    position = (phase[j] + np.pi) / (phase[j] - phase[j + 1])
    gm_db = -(level[j] + position * (level[j + 1] - level[j]))
    return {"pm_deg": pm_deg, "ugf_hz": ugf, "gm_db": gm_db, "bounded": False,
            "phase_crossing_hz": 10 ** (log_freq[j] + position * (log_freq[j + 1] - log_freq[j]))}


def ringing_pct(time, wave, start):
    """Largest swing past the final value against the largest excursion, after a disturbance at start.

    For a step this is the overshoot. For a pulse-like response, such as a loop
    that rejects a disturbance, it is the undershoot against the first peak. An
    overdamped response gives zero.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if len(time) != len(wave) or time[0] > start or time[-1] <= start:
        raise MeasurementError(f"the trace does not cover the disturbance at {start:g} s")
    final = wave[time >= time[0] + 0.9 * (time[-1] - time[0])].mean()
    after = wave[time >= start] - final
    peak = np.argmax(np.abs(after))
    if after[peak] == 0:
        raise MeasurementError("the disturbance did not move the output")
    opposite = -after[peak:] * np.sign(after[peak])
    return max(0.0, 100 * opposite.max() / abs(after[peak]))


def below_unity(freq, gain):
    """Gain at the lowest frequency and the peak gain of a loop that must never reach unity.

    Such a loop, a constant-g_m core's positive-feedback loop for example, has no
    unity-gain frequency and so no phase margin. A loop that reaches 0 dB is
    refused, because it must be judged by its margins instead.
    """
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.shape != gain.shape or len(freq) < 3:
        raise MeasurementError("frequency and loop gain differ in length, or hold under three points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the sweep has a value that is not a number, or frequencies that do not rise")
    size = np.abs(gain)
    peak = int(np.argmax(size))
    if size[peak] >= 1:
        raise MeasurementError(f"the loop gain reaches {20 * np.log10(size[peak]):.1f} dB near {freq[peak]:.3g} Hz")
    return {"dc": size[0], "dc_phase_deg": float(np.degrees(np.angle(gain[0]))), "peak": size[peak],
            "peak_hz": freq[peak]}
