"""IF samples and spectrum of a conv run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .conv import LARGE_STARTS, SAMPLES, SMALL_START, window_gain
from .measure import held_samples, read_wrdata


def main(folder, output):
    trace = read_wrdata(Path(folder) / "woken" / "conv.dat", ["rf", "held", "smp"])
    figure, (samples_axis, spectrum_axis) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)

    # held samples of the small window and of the later -20 dBm window
    for start, label in ((SMALL_START, "-40 dBm"), (LARGE_STARTS[1], "-20 dBm")):
        held_time, held = trace["held"]
        strobe_time, strobe = trace["smp"]
        gain, _, _ = window_gain(trace, start)
        moments, values = held_samples(held_time, held, strobe_time, strobe, 0.5 * strobe.max(), start, SAMPLES)
        samples_axis.plot((moments - start) * 1e9, (values - values.mean()) * 1e3, "o-", markersize=3,
                          label=f"{label}, {gain:.1f} dB")

        # spectrum of the same record
        if start == SMALL_START:
            level = np.abs(np.fft.rfft(values - values.mean())) * 2 / SAMPLES
            bins = np.arange(level.size) * 50e6 / SAMPLES
            spectrum_axis.stem(bins / 1e6, 20 * np.log10(np.maximum(level, 1e-9)), bottom=-120)

    samples_axis.set_xlabel("time in window (ns)")
    samples_axis.set_ylabel("IF, differential (mV)")
    samples_axis.legend(fontsize=8)
    spectrum_axis.set_xlabel("frequency (MHz)")
    spectrum_axis.set_ylabel("IF, three tones at -40 dBm (dBV)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
