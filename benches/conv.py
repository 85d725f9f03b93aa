"""Conversion gain from enable, and compression after a level step"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felspar import conv  # noqa: E402
from felspar.measure import MeasurementError  # noqa: E402
from felspar.runs import run_all, write_deck  # noqa: E402

# Stages probed at -20 dBm, each a differential pair of nets: (name, plus, minus)
PROBES = [
    ("a_out", "xdut.xrails.xgm.ap", "xdut.xrails.xgm.an"),
    ("b_gate", "xdut.xrails.xgm.gp", "xdut.xrails.xgm.gn"),
    ("gm", "xdut.xrails.gmp", "xdut.xrails.gmn"),
    ("x", "xdut.xrails.xcore.xp", "xdut.xrails.xcore.xn"),
]
VCM = "xdut.xrails.vcm"

DECK = """felspar-mix conversion gain, {title}

* -40 dBm available from the 100 ohm source is 8.94 mV peak EMF, -20 dBm is 89.4 mV
.param emf_small=8.944e-3 emf_large=89.44e-3

* supply and controls
vsup vdd 0 {{vdd}}
ven en_src 0 pwl(0 0 100p {{vdd}})
ren en_src en 1k
vtm tm_src 0 0
rtm tm_src tmode 1k

* RF tones in series with the source, and the level step of the first
xrf rf_a rfn rf_source emf={{emf_small}}
vstep rfp rf_c {step}
vtone4 rf_c rf_b sin(0 {{{others}}} 2.40625e9)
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
save v(rfp) v(rfn) v(holdp) v(holdn) v(smp){saves}
tran 5p {stop} {keep} 20p
wrdata conv.dat v(rfp)-v(rfn) v(holdp)-v(holdn) v(smp)
{probes}.endc
.end
"""


def probe_lines():
    """The probed stages, X's common mode and both sources of the tone, into probes.dat."""
    x_plus, x_minus = dict((name, (plus, minus)) for name, plus, minus in PROBES)["x"]
    lines = [f"let {name} = v({plus})-v({minus})" for name, plus, minus in PROBES]
    lines += [f"let x_cm = (v({x_plus})+v({x_minus}))/2-v({VCM})",
              "let tone_emf = v(xrf.sp)-v(xrf.sn)",
              "let step_emf = v(rfp)-v(rf_c)",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata probes.dat {' '.join(name for name, _, _ in PROBES)} x_cm tone_emf step_emf"]
    return "".join(line + "\n" for line in lines)


def woken_deck(folder, others, step=False):
    """The run from power-down with the small tones, the two others at others.

    Without step it stops after the small-signal window. With step the 1.5625 MHz tone rises to
    -20 dBm after that window, and the run keeps only what follows 20 ns before the window.
    """
    if not step:
        return write_deck(folder, "woken", DECK.format(
            title="small tones from enable", others=others, step="0", saves="", probes="", keep="0",
            stop=f"{conv.SMALL_START + conv.WINDOW + 1e-9:.6g}"))

    # step source in phase with the small tone from its delay
    delay = f"{conv.STEP:.12g}"
    phase = round((360 * conv.RF * float(delay) + 180) % 360 - 180, 5) + 0.0
    nets = [VCM, "xrf.sp", "xrf.sn", "rf_c"] + [net for _, plus, minus in PROBES for net in (plus, minus)]
    return write_deck(folder, "woken", DECK.format(
        title="small tones from enable, then -20 dBm", others=others,
        step=f"sin(0 {{emf_large-emf_small}} {conv.RF:.10g} {delay} 0 {phase:.5f})",
        saves="".join(f" v({net})" for net in nets), probes=probe_lines(),
        keep=f"{conv.SMALL_START - 20e-9:.6g}", stop=f"{conv.STEP_STOP:.6g}"))


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Without the other tones, the small-signal window alone shows what they do to the gain.
    if mode == "single":
        run_all([woken_deck(folder, "0")], "conv")
        conv.single(folder)
        return

    run_all([woken_deck(folder, "emf_small", step=True)], "conv")
    conv.main(folder)


if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "both"
        if mode not in ("both", "single"):
            raise MeasurementError(f"unknown mode {mode}, expected both or single")
        main(mode)
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"conv: {error}")
