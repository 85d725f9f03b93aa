"""Loop gain of the input match and the R_B self-bias loop"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felspar.loopgain import loop_gain, margins, ringing_pct, read_ac  # noqa: E402
from felspar.measure import MeasurementError, read_wrdata  # noqa: E402

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DECK = """felspar-mix loop gain, input match and R_B self-bias
.include {header}
.include {netlist}
.include {stimulus}

* supplies and controls
vsup vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* differential EMF step of 10 mV through the source and bond wires
vemf sp sn dc 0 pulse(0 10m 0.2n 20p 20p 1 2)
rsp sp plane_p 50
rsn sn plane_n 50
lbp plane_p rfp 1n
lbn plane_n rfn 1n
rfloat sn 0 1e9

* common-mode current step of 2 uA into both gm outputs
istep_p 0 gmp pulse(0 2u 5n 100p 100p 1 2)
istep_n 0 gmn pulse(0 2u 5n 100p 100p 1 2)

* transconductor with its loops opened, bias, and the core sampling on S1 with TG+ held on
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba ap ap_return rb_return_p rb_return_n gm_open
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
xcore vdd 0 gmp gmn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd tip tin bp bn core
rbp bp vcm 1g
rbn bn vcm 1g

* idle test pins with pad capacitance; the pin hold gates tie them to vcm
xpads tip tin idle_pads

* breaks, closed for DC
* The R_F loop is opened on the P side only. The R_B loop is opened on both
* sides with equal injections, which keeps the signal in common mode.
vmatch ap ap_return dc 0 ac 0
imatch 0 ap_return dc 0 ac 0
vbiasp gmp rb_return_p dc 0 ac 0
vbiasn gmn rb_return_n dc 0 ac 0
ibiasp 0 rb_return_p dc 0 ac 0
ibiasn 0 rb_return_n dc 0 ac 0

.control
set wr_singlescale=false
op

* match loop, voltage then current injection
alter @vmatch[acmag] = 1
ac dec 50 1e3 1e11
wrdata match_voltage.dat real(v(ap)) imag(v(ap)) real(v(ap_return)) imag(v(ap_return))
alter @vmatch[acmag] = 0
alter @imatch[acmag] = 1
ac dec 50 1e3 1e11
wrdata match_current.dat real(i(vmatch)) imag(i(vmatch))
alter @imatch[acmag] = 0

* bias loop in common mode, voltage then current injection
alter @vbiasp[acmag] = 1
alter @vbiasn[acmag] = 1
ac dec 50 1e3 1e11
wrdata bias_voltage.dat real(v(gmp)) imag(v(gmp)) real(v(rb_return_p)) imag(v(rb_return_p))
alter @vbiasp[acmag] = 0
alter @vbiasn[acmag] = 0
alter @ibiasp[acmag] = 1
alter @ibiasn[acmag] = 1
ac dec 50 1e3 1e11
wrdata bias_current.dat real(i(vbiasp)) imag(i(vbiasp))

* steps with both loops closed
tran 2p 4.5n
wrdata match_step.dat v(ap) v(xgm.an)
tran 0.1n 300n
wrdata bias_step.dat v(gmp) v(gmn)
.endc
.end
"""


def open_loops(netlist):
    """Copy the gm subcircuit as gm_open with the R_F and R_B ends of the loops on ports of their own."""
    found = re.search(r"^\.subckt gm (.*?)$(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found:
        raise MeasurementError("the netlist holds no gm subcircuit")
    ports, body = found.group(1).split(), found.group(2)
    replaced = {}

    def swap(name, old, new):
        nonlocal body
        pattern = re.compile(rf"^({name}\s+\S+\s+){old}(\s)", re.M | re.I)
        body, count = pattern.subn(rf"\g<1>{new}\g<2>", body)
        replaced[name] = count

    swap("XRFP", "ap", "ap_return")
    swap("XRBOP", "gmp", "rb_return_p")
    swap("XRBON", "gmn", "rb_return_n")
    if any(count != 1 for count in replaced.values()):
        raise MeasurementError(f"R_F or R_B not found once in gm: {replaced}")
    header = ".subckt gm_open " + " ".join(ports + ["ap", "ap_return", "rb_return_p", "rb_return_n"])
    return netlist + "\n* gm with its loops opened for the loop-gain bench\n" + header + body + ".ends gm_open\n"


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "loop.sp").write_text(deck)
    print("loop: running ngspice", flush=True)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error|timestep too small|singular matrix", done.stdout + done.stderr,
                                         re.M | re.I):
        raise MeasurementError(f"ngspice failed, see {folder / 'loop.log'}")


def report(prefix, folder, driven, returned):
    freq, voltage_run = read_ac(folder / f"{prefix}_voltage.dat", [driven, returned])
    freq_current, current_run = read_ac(folder / f"{prefix}_current.dat", ["i"])
    if len(freq) != len(freq_current) or not all(abs(freq / freq_current - 1) < 1e-9):
        raise MeasurementError(f"{prefix}: the two injection runs swept different frequencies")
    gain = loop_gain(voltage_run[driven], voltage_run[returned], current_run["i"])
    found = margins(freq, gain)
    if found["bounded"]:
        print(f"loop: {prefix} loop phase stays under 180 degrees of lag up to {freq[-1]:g} Hz, "
              "so its gain margin is the bound at the sweep end")
    return found, 20 * math.log10(abs(gain[0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    opened = folder / "cells_open.spice"
    opened.write_text(open_loops(netlist))
    run_ngspice(folder, DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=opened,
                                      stimulus=Path(__file__).resolve().parent / "stimulus.inc"))

    # margins from the two injections
    match, match_dc = report("match", folder, "ap", "ap_return")
    bias, bias_dc = report("bias", folder, "gmp", "rb_return_p")
    print(f"pm_deg = {match['pm_deg']:.2f}")
    print(f"ugf_mhz = {match['ugf_hz'] / 1e6:.4g}")
    print(f"gain_margin_db = {match['gm_db']:.2f}")
    print(f"loop_gain_db = {match_dc:.2f}")
    print(f"pm_bias_deg = {bias['pm_deg']:.2f}")
    print(f"bias_ugf_mhz = {bias['ugf_hz'] / 1e6:.4g}")
    print(f"bias_gain_margin_db = {bias['gm_db']:.2f}")
    print(f"bias_loop_gain_db = {bias_dc:.2f}")

    # ringing of the closed loops
    step = read_wrdata(folder / "match_step.dat", ["ap", "an"])
    time = step["ap"][0]
    print(f"step_ringing_pct = {ringing_pct(time, step['ap'][1] - step['an'][1], 0.2e-9):.2f}")
    step = read_wrdata(folder / "bias_step.dat", ["gmp", "gmn"])
    time = step["gmp"][0]
    print(f"bias_step_ringing_pct = {ringing_pct(time, (step['gmp'][1] + step['gmn'][1]) / 2, 5e-9):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"loop: {error}")
