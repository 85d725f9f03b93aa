"""Conversion gain from the conv testbench"""

from pathlib import Path

from .measure import bin_amplitude, gain_db, held_samples, read_wrdata, run_post, tone

RF = 2.4015625e9
SAMPLES = 32
WINDOW = 0.64e-6
SMALL_START = 1.0e-6
LARGE_START = 2.0e-6


def window_gain(trace, start):
    """Gain over one IF cycle from start: 32 held output samples against the RF tone at the pins."""
    rf_time, rf = trace["rf"]
    held_time, held = trace["held"]
    strobe_time, strobe = trace["smp"]
    threshold = 0.5 * strobe.max()
    _, samples = held_samples(held_time, held, strobe_time, strobe, threshold, start, SAMPLES)
    output = bin_amplitude(samples)
    rf_amplitude = abs(tone(rf_time, rf, RF, start, start + WINDOW))
    return gain_db(output, rf_amplitude), output, rf_amplitude


def main(folder):
    trace = read_wrdata(Path(folder) / "conv.dat", ["rf", "held", "smp"])
    small, small_out, small_in = window_gain(trace, SMALL_START)
    large, large_out, large_in = window_gain(trace, LARGE_START)
    print(f"rf_small_mv = {small_in * 1e3:.4f}")
    print(f"if_small_mv = {small_out * 1e3:.4f}")
    print(f"rf_large_mv = {large_in * 1e3:.4f}")
    print(f"if_large_mv = {large_out * 1e3:.4f}")
    print(f"gain_db = {small:.3f}")
    print(f"gain_large_db = {large:.3f}")
    print(f"drop_db = {small - large:.3f}")


if __name__ == "__main__":
    run_post(main, "conv")
