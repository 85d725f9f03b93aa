"""Wake from power-down and from a warm stop, against a settled run"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from felspar import runs  # noqa: E402
from felspar.measure import MeasurementError, read_wrdata  # noqa: E402

CLOCK_PERIOD = 10e-9
CLOCK_DELAY = 0.1e-9
WINDOW = 20e-9

DECK = """felspar-mix {title}

* supplies, gm on its own source
vsup vdd 0 {{vdd}}
vgm vddgm 0 {{vdd}}
ven en_src 0 {enable}
ren en_src en 1k
vtm tm_src 0 0
rtm tm_src tmode 1k

* RF idle, LO and clock running from time zero
xrf rfp rfn rf_source emf=0
xlop lop rounded_square swing={{vdd}} freq=2.4e9 edge=30p rsrc=50
xlon lon rounded_square swing={{vdd}} freq=2.4e9 edge=30p rsrc=50 delay={{0.5/2.4e9}}
xclk clk rounded_square swing={{vdd}} freq=100e6 edge=100p rsrc=50 delay=100p
xpads tip tin idle_pads

xdut vdd vddgm vdd vdd vdd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix_rails
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler

* tolerances, trtol and time step as in conv; the tolerances alone moved vcm by under 0.01 mV at tt
.option klu reltol=3e-3 vntol=1e-5 abstol=1e-10
.control
set xtrtol=7
save v(ifp) v(ifn) i(vgm) v(xdut.s1) v(xdut.s2)
tran 5p {stop} 0 20p
let vcm = (v(ifp) + v(ifn)) / 2
let igm = -i(vgm)
{measures}
wrdata phases.dat v(xdut.s1) v(xdut.s2)
{traces}
.endc
.end
"""

# en waveforms with 100 ps edges
COLD = "pwl(0 0 100p {vdd})"
SETTLED = "{vdd}"
WARM_DROP, WARM_RISE = 1.02e-6, 1.22e-6
WARM = f"pwl(0 {{vdd}} {WARM_DROP:.6g} {{vdd}} {WARM_DROP + 100e-12:.6g} 0 {WARM_RISE:.6g} 0 {WARM_RISE + 100e-12:.6g} {{vdd}})"


def averages(names_windows):
    """meas lines for vcm and igm averaged over each named window."""
    lines = []
    for name, start in names_windows:
        for quantity in ("vcm", "igm"):
            lines.append(f"meas tran {quantity}_{name} avg {quantity} from={start:.6g} to={start + WINDOW:.6g}")
    return "\n".join(lines)


def write_deck(folder, name, title, enable, stop, windows, traces=""):
    return runs.write_deck(folder, name, DECK.format(title=title, enable=enable, stop=f"{stop:.6g}",
                                                     measures=averages(windows), traces=traces))


def values(run, log, windows):
    """The measured averages of a finished run, or an error naming its log."""
    found = {}
    for name, _ in windows:
        for quantity in ("vcm", "igm"):
            key = f"{quantity}_{name}"
            match = re.search(rf"^{key}\s*=\s*(\S+)", log, re.M)
            if not match:
                raise MeasurementError(f"the {run.name} run printed no {key}, see {run / run.name}.log")
            found[key] = float(match.group(1))
    return found


def alternating_periods(run, first, last):
    """Clock periods from first to last in which exactly one of s1 and s2 is high at mid-period,
    each the other one than in the period before. Counting stops at the first period that breaks the rule."""
    phases = read_wrdata(run / "phases.dat", ["s1", "s2"])
    time = phases["s1"][0]
    middles = CLOCK_DELAY + CLOCK_PERIOD * (np.arange(first, last) + 0.5)
    high_s1 = np.interp(middles, time, phases["s1"][1]) > 0.9 * np.interp(middles, time, phases["s1"][1]).max()
    high_s2 = np.interp(middles, time, phases["s2"][1]) > 0.9 * np.interp(middles, time, phases["s2"][1]).max()
    count = 0
    for k in range(len(middles)):
        if high_s1[k] == high_s2[k] or (k > 0 and high_s1[k] == high_s1[k - 1]):
            break
        count += 1
    return count


def settle_figures(prefix, woken, settled, woken_name):
    print(f"{prefix}vcm_err_mv = {abs(woken[f'vcm_{woken_name}'] - settled['vcm_settled']) * 1e3:.4g}")
    print(f"{prefix}igm_err_pct = {abs(woken[f'igm_{woken_name}'] / settled['igm_settled'] - 1) * 100:.4g}")


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    # The run enabled from its operating point starts with its slow bias nodes settled; its
    # drift from 1 us to 1.5 us shows that the rest has settled too. At ss_cold the common mode
    # of the sampling chain relaxes with about 0.2 us after the operating point and still moved
    # 2.6 mV between 0.5 us and 1 us, so the reference runs to 1.5 us.
    settled_windows = [("early", 1.0e-6), ("settled", 1.5e-6)]

    if mode == "wake":
        # cold run from power-down and a settled run from the enabled operating point
        cold_windows = [("woken", 1.0e-6)]
        cold = write_deck(folder, "cold", "wake from power-down", COLD, 1.0e-6 + WINDOW, cold_windows,
                          traces="wrdata wake.dat vcm igm")
        settled = write_deck(folder, "settled", "enabled from its operating point", SETTLED, 1.5e-6 + WINDOW,
                             settled_windows)
        logs = runs.run_all([cold, settled], "wake")
        cold_values = values(cold, logs["cold"], cold_windows)
        settled_values = values(settled, logs["settled"], settled_windows)

        # the sequencer must run in both before anything is measured
        periods = 100
        running = [alternating_periods(run, 2, periods) for run in (cold, settled)]
        print(f"wake: s1 and s2 alternate for {running[0]} and {running[1]} of {periods - 2} periods")
        print(f"seq_running = {int(min(running) == periods - 2)}")
        settle_figures("", cold_values, settled_values, "woken")
    else:
        # one run settled from its operating point, stopped and enabled again
        # the warm run stops at 1.02 us, so its reference windows end before the stop
        warm_windows = [("early", 0.5e-6), ("settled", 1.0e-6), ("warm", WARM_RISE + 1.0e-6)]
        warm = write_deck(folder, "warm", "enable again after a stop", WARM, WARM_RISE + 1.0e-6 + WINDOW,
                          warm_windows)
        warm_values = values(warm, runs.run_all([warm], "wake")["warm"], warm_windows)
        first = int(np.ceil((WARM_RISE - CLOCK_DELAY) / CLOCK_PERIOD)) + 2
        periods = 98
        running = [alternating_periods(warm, 2, periods), alternating_periods(warm, first, first + periods - 2)]
        print(f"wake: s1 and s2 alternate for {running[0]} periods before the stop and {running[1]} after it")
        print(f"seq_running = {int(min(running) == periods - 2)}")
        settle_figures("warm_", warm_values, warm_values, "warm")
        settled_values = warm_values

    # drift of the settled run between its two windows
    print(f"vcm_drift_mv = {abs(settled_values['vcm_settled'] - settled_values['vcm_early']) * 1e3:.4g}")
    print(f"igm_drift_pct = {abs(settled_values['igm_settled'] / settled_values['igm_early'] - 1) * 100:.4g}")
    print(f"igm_ma = {settled_values['igm_settled'] * 1e3:.4g}")


if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "wake"
        if mode not in ("wake", "warm"):
            raise MeasurementError(f"unknown mode {mode}, expected wake or warm")
        main(mode)
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"wake: {error}")
