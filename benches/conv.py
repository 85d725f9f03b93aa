"""Conversion gain from enable, and compression from a settled start"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felspar import conv  # noqa: E402
from felspar.measure import MeasurementError  # noqa: E402
from felspar.runs import run_all, write_deck  # noqa: E402

DECK = """felspar-mix conversion gain, {title}

* -40 dBm available from the 100 ohm source is 8.94 mV peak EMF, -20 dBm is 89.4 mV
.param emf_small=8.944e-3 emf_large=89.44e-3

* supply and controls
vsup vdd 0 {{vdd}}
ven en_src 0 {enable}
ren en_src en 1k
vtm tm_src 0 0
rtm tm_src tmode 1k

* RF tones in series with the source
xrf rf_a rfn rf_source emf={{{first}}}
vtone4 rfp rf_b sin(0 {{{others}}} 2.40625e9)
vtone8 rf_b rf_a sin(0 {{{others}}} 2.4125e9)

* LO at 2.4 GHz and clock at LO/24, edges 30 ps and 100 ps
xlop lop rounded_square swing={{vdd}} freq=2.4e9 edge=30p rsrc=50
xlon lon rounded_square swing={{vdd}} freq=2.4e9 edge=30p rsrc=50 delay={{0.5/2.4e9}}
xclk clk rounded_square swing={{vdd}} freq=100e6 edge=100p rsrc=50 delay=100p

* idle test pins with pad capacitance
xpads tip tin idle_pads

xdut vdd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix

* next stage
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler

* With the co-simulated sequencer's XSPICE devices present, ngspice cuts the truncation-error
* tolerance trtol from 7 to 1 for the whole circuit; xtrtol keeps the default of 7. With a
* 20 ps largest step the run at tt takes about half the CPU time and moves the gain by 0.01 dB.
.option klu reltol=3e-3 vntol=1e-5 abstol=1e-10
.control
set xtrtol=7
save v(rfp) v(rfn) v(holdp) v(holdn) v(smp)
tran 5p {stop} 0 20p
wrdata conv.dat v(rfp)-v(rfn) v(holdp)-v(holdn) v(smp)
.endc
.end
"""


def woken_deck(folder, others):
    """The run that starts in power-down, with the two other small tones at others."""
    return write_deck(folder, "woken", DECK.format(
        title="small tones from enable", enable="pwl(0 0 100p {vdd})", first="emf_small", others=others,
        stop=f"{conv.SMALL_START + conv.WINDOW + 1e-9:.6g}"))


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Without the other tones, the woken run alone shows what they do to the gain.
    if mode == "single":
        run_all([woken_deck(folder, "0")], "conv")
        conv.single(folder)
        return

    # The settled run starts enabled from its operating point with the -20 dBm tone alone.
    settled = write_deck(folder, "settled", DECK.format(
        title="-20 dBm from a settled start", enable="{vdd}", first="emf_large", others="0",
        stop=f"{conv.LARGE_START + conv.WINDOW + 1e-9:.6g}"))
    run_all([woken_deck(folder, "emf_small"), settled], "conv")
    conv.main(folder)


if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "both"
        if mode not in ("both", "single"):
            raise MeasurementError(f"unknown mode {mode}, expected both or single")
        main(mode)
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"conv: {error}")
