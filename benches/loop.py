"""Loop gain of the input match, the R_B self-bias loop and the bias loops of cmgen"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from felspar.loopgain import below_unity, loop_gain, margins, ringing_pct, read_ac  # noqa: E402
from felspar.measure import MeasurementError, read_wrdata  # noqa: E402

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DECK = """felspar-mix loop gain, input match, R_B self-bias and cmgen bias loops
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
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha vqp core_return vbb_return vba_return vha_return cmgen_open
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
* The core is opened at the gate of its mirror copy, and vbb, vba and vha at
* the gate of the device that each diode connection closes through.
{breaks}
.control
set wr_singlescale=false
op

{injections}
* steps with both loops closed
tran 2p 4.5n
wrdata match_step.dat v(ap) v(xgm.an)
tran 0.1n 300n
wrdata bias_step.dat v(gmp) v(gmn)
.endc
.end
"""


# Loops opened in cmgen: (name, driven node, returned node), each with a voltage source
# vloopNAME across the break and a current source iloopNAME into its returned side
CMGEN_LOOPS = [("core", "vqp", "core_return"), ("vbb", "vbb", "vbb_return"), ("vba", "vba", "vba_return"),
               ("vha", "vha", "vha_return")]


def break_sources():
    """The DC-closed break of each cmgen loop."""
    return "".join(f"vloop{name} {driven} {returned} dc 0 ac 0\niloop{name} 0 {returned} dc 0 ac 0\n"
                   for name, driven, returned in CMGEN_LOOPS)


def injection(name, label, voltages, currents, driven, returned):
    """Voltage then current injection at one break, each sweep written to its own file."""
    def sweep(sources, data):
        lines = [f"alter @{source}[acmag] = 1" for source in sources]
        lines += ["ac dec 50 1e3 1e11", f"wrdata {name}_{data}"]
        return lines + [f"alter @{source}[acmag] = 0" for source in sources]
    lines = [f"* {label}, voltage then current injection"]
    lines += sweep(voltages, f"voltage.dat real(v({driven})) imag(v({driven})) real(v({returned})) imag(v({returned}))")
    lines += sweep(currents, f"current.dat real(i({voltages[0]})) imag(i({voltages[0]}))")
    return "\n".join(lines) + "\n"


def injections():
    """Every break of the bench, the gm loops first."""
    text = injection("match", "match loop", ["vmatch"], ["imatch"], "ap", "ap_return")
    text += "\n" + injection("bias", "bias loop in common mode", ["vbiasp", "vbiasn"], ["ibiasp", "ibiasn"],
                             "gmp", "rb_return_p")
    for name, driven, returned in CMGEN_LOOPS:
        text += "\n" + injection(name, f"{name} loop of cmgen", [f"vloop{name}"], [f"iloop{name}"], driven, returned)
    return text


def open_subcircuit(netlist, cell, breaks):
    """Copy a subcircuit as CELL_open with one terminal of each listed device moved to a port of its own.

    breaks holds (device, terminal, old node, new node), the terminal counted from
    zero after the device name. Where the driving node is internal, it becomes a
    port as well.
    """
    found = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"the netlist holds no {cell} subcircuit")
    ports, body = found.group(1).split(), found.group(2)
    added = []
    for device, terminal, old, new in breaks:
        pattern = re.compile(rf"^({device}(?:\s+\S+){{{terminal}}}\s+){old}(\s)", re.M | re.I)
        body, count = pattern.subn(rf"\g<1>{new}\g<2>", body)
        if count != 1:
            raise MeasurementError(f"{device} with node {old} on terminal {terminal} found {count} times in {cell}")
        added += [node for node in (old, new) if node not in ports and node not in added]
    header = f".subckt {cell}_open " + " ".join(ports + added)
    return f"\n* {cell} with its loops opened for the loop-gain bench\n" + header + body + f".ends {cell}_open\n"


def open_loops(netlist):
    """Copy gm and cmgen with the ends of their loops on ports of their own."""
    gm = open_subcircuit(netlist, "gm", [("XRFP", 1, "ap", "ap_return"), ("XRBOP", 1, "gmp", "rb_return_p"),
                                         ("XRBON", 1, "gmn", "rb_return_n")])
    cmgen = open_subcircuit(netlist, "cmgen", [("XMQP1", 1, "vqp", "core_return"), ("XMQP3", 1, "vbb", "vbb_return"),
                                               ("XMAPR", 1, "vba", "vba_return"), ("XMHD", 1, "vha", "vha_return")])
    return netlist + gm + cmgen


def run_ngspice(folder, deck):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "loop.sp").write_text(deck)
    print("loop: running ngspice", flush=True)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error|timestep too small|singular matrix", done.stdout + done.stderr,
                                         re.M | re.I):
        raise MeasurementError(f"ngspice failed, see {folder / 'loop.log'}")


def return_ratio(prefix, folder, driven, returned):
    freq, voltage_run = read_ac(folder / f"{prefix}_voltage.dat", [driven, returned])
    freq_current, current_run = read_ac(folder / f"{prefix}_current.dat", ["i"])
    if len(freq) != len(freq_current) or not all(abs(freq / freq_current - 1) < 1e-9):
        raise MeasurementError(f"{prefix}: the two injection runs swept different frequencies")
    return freq, loop_gain(voltage_run[driven], voltage_run[returned], current_run["i"])


def report(prefix, folder, driven, returned):
    freq, gain = return_ratio(prefix, folder, driven, returned)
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
                                      stimulus=Path(__file__).resolve().parent / "stimulus.inc",
                                      breaks=break_sources(), injections=injections()))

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

    # constant-g_m core, which must stay below unity gain
    freq, gain = return_ratio("core", folder, "vqp", "core_return")
    core = below_unity(freq, gain)
    if abs(core["dc_phase_deg"]) < 90:
        raise MeasurementError(f"the core loop is negative feedback at {freq[0]:g} Hz "
                               f"(phase {core['dc_phase_deg']:.1f} deg), so its break is reversed")
    print(f"loop: the core loop gain stays below 0 dB up to {freq[-1]:g} Hz, so it has no phase margin "
          "and is judged by its gain")
    print(f"core_loop_gain_dc = {core['dc']:.4f}")
    print(f"core_loop_gain_peak = {core['peak']:.4f}")

    # diode loops of the bias outputs
    for name in ("vbb", "vba", "vha"):
        found, dc_db = report(name, folder, name, f"{name}_return")
        print(f"pm_{name}_deg = {found['pm_deg']:.2f}")
        print(f"{name}_ugf_mhz = {found['ugf_hz'] / 1e6:.4g}")
        print(f"{name}_gain_margin_db = {found['gm_db']:.2f}")
        print(f"{name}_loop_gain_db = {dc_db:.2f}")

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
