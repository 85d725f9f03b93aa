"""Model parameters from block simulations, the model's figures, and the transistors beside them"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.conv import woken_deck  # noqa: E402
from felspar import conv, model  # noqa: E402
from felspar.measure import MeasurementError, read_wrdata, tone  # noqa: E402
from felspar.runs import run_all, write_deck  # noqa: E402
from felspar.shape import running_poles  # noqa: E402

# -40 and -20 dBm available from the 100 ohm source
EMF_SMALL = 8.944e-3
EMF_LARGE = 89.44e-3
GM_WINDOW_START = 10e-9
GM_CYCLES = 48
CAP_FREQ = 100e3
SWITCH_FREQ = 10e6
ATTEN_IF = 25e6
RECORD_START = 1.0e-6

GM_DECK = """felspar-mix model parameters, transconductance at {label}

* supplies and controls
vsup vdd 0 {{vdd}}
ven en_src 0 {{vdd}}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* RF source and bond wires
xrf rfp rfn rf_source emf={emf}

* transconductor and bias with both outputs held at vcm
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
vholdp gmp vcm 0
vholdn gmn vcm 0

.control
save v(rfp) v(rfn) i(vholdp) i(vholdn)
ac lin 41 2.2e9 2.6e9
let gm_ms = 500 * mag(i(vholdp) - i(vholdn)) / mag(v(rfp) - v(rfn))
wrdata gm_ac.dat gm_ms
tran 2p {stop} 0 5p
wrdata gm.dat v(rfp)-v(rfn) (i(vholdp)-i(vholdn))/2
.endc
.end
"""

CAP_DECK = """felspar-mix model parameters, differential capacitances of the core

* supplies and bias
vsup vdd 0 {vdd}
ven en 0 {vdd}
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen

* switch gates, every switch open
vlo1n lo1n 0 0
vlo1p lo1p 0 {vdd}
vlo2n lo2n 0 0
vlo2p lo2p 0 {vdd}
vs1n s1n 0 0
vs1p s1p 0 {vdd}
vs2n s2n 0 0
vs2p s2p 0 {vdd}
vr1n r1n 0 0
vr1p r1p 0 {vdd}
vr2n r2n 0 0
vr2p r2p 0 {vdd}
vz1n z1n 0 0
vz1p z1p 0 {vdd}
vz2n z2n 0 0
vz2p z2p 0 {vdd}
vtswn tswn 0 0
vtswp tswp 0 {vdd}

* core with its output buffer and the next stage, gm pins and plates biased at vcm
xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp tip tin bp bn core
xbuf vdd 0 en vbp bp bn ifp ifn sfbuf
vsmp smp 0 0
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler
xpads tip tin idle_pads
rgp gmp vcm 1g
rgn gmn vcm 1g
rbp bp vcm 1g
rbn bn vcm 1g

* unit differential current pairs into the gm pins and into the C_B plates
igp 0 gmp dc 0 ac 1
ign 0 gmn dc 0 ac 1 180
ibp 0 bp dc 0 ac 0
ibn 0 bn dc 0 ac 0 180

.control
op
let supply = v(vdd)
set rail = "$&supply"

* gm pins with every switch open, then through TG+ to X, then with S1 or S2 closed
ac lin 1 {freq} {freq}
let cap_pins_ff = 1e15 * imag(1 / (v(gmp) - v(gmn))) / (2 * pi * {freq})
echo "cap_pins_ff = $&cap_pins_ff"
alter vlo1n dc = $rail
alter vlo1p dc = 0
ac lin 1 {freq} {freq}
let cap_x_ff = 1e15 * imag(1 / (v(gmp) - v(gmn))) / (2 * pi * {freq})
echo "cap_x_ff = $&cap_x_ff"

* one LO switch's resistance from the real part, at a frequency where X's reactance is small
ac lin 1 {switch_freq} {switch_freq}
let lo_switch_ohm = real(v(gmp) - v(gmn)) / 2
echo "lo_switch_ohm = $&lo_switch_ohm"
alter vs1n dc = $rail
alter vs1p dc = 0
ac lin 1 {freq} {freq}
let cap_s1_ff = 1e15 * imag(1 / (v(gmp) - v(gmn))) / (2 * pi * {freq})
echo "cap_s1_ff = $&cap_s1_ff"
alter vs1n dc = 0
alter vs1p dc = $rail
alter vs2n dc = $rail
alter vs2p dc = 0
ac lin 1 {freq} {freq}
let cap_s2_ff = 1e15 * imag(1 / (v(gmp) - v(gmn))) / (2 * pi * {freq})
echo "cap_s2_ff = $&cap_s2_ff"

* the C_B plates with the buffer attached and every switch open
alter vs2n dc = 0
alter vs2p dc = $rail
alter vlo1n dc = 0
alter vlo1p dc = $rail
alter @igp[acmag] = 0
alter @ign[acmag] = 0
alter @ibp[acmag] = 1
alter @ibn[acmag] = 1
ac lin 1 {freq} {freq}
let cap_b_ff = 1e15 * imag(1 / (v(bp) - v(bn))) / (2 * pi * {freq})
echo "cap_b_ff = $&cap_b_ff"
.endc
.end
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def block_deck(folder, name, bench):
    """A block bench of the project as a run of this bench, its own include of the stimuli dropped."""
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include stimulus\.inc\s*$", "", body, flags=re.M)
    return write_deck(folder, name, title + "\n" + body)


def printed(log, names, run):
    """The figures that a run's log prints as 'name = number'."""
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the {run} run printed no {', '.join(missing)}")
    return found


def transconductance(folder):
    """G_m at -40 and -20 dBm and the pin amplitudes, from the two held-output transients."""
    result = {}
    for label in ("small", "large"):
        trace = read_wrdata(Path(folder) / f"gm_{label}/gm.dat", ["pins", "node"])
        stop = GM_WINDOW_START + GM_CYCLES / conv.RF
        pins = abs(tone(*trace["pins"], conv.RF, GM_WINDOW_START, stop))
        node = abs(tone(*trace["node"], conv.RF, GM_WINDOW_START, stop))
        result[label] = (node / pins, pins)
    return result


def parameters_from(folder, logs):
    gm = transconductance(folder)
    node = printed(logs["gm_node"], ["cp_ff", "rout_kohm"], "gm_node")
    caps = printed(logs["caps"], ["cap_pins_ff", "cap_x_ff", "lo_switch_ohm", "cap_s1_ff", "cap_s2_ff", "cap_b_ff"],
                   "caps")
    buffer = printed(logs["sfbuf"], ["gain"], "sfbuf")
    found = model.Parameters(
        GM=gm["small"][0],
        A_SAT=model.saturation_amplitude(gm["small"][0], gm["large"][0], gm["large"][1]),
        C_P=node["cp_ff"] * 1e-15,
        R_OUT=node["rout_kohm"] * 1e3,
        R_SW=caps["lo_switch_ohm"],
        C_X=(caps["cap_x_ff"] - caps["cap_pins_ff"]) * 1e-15,
        C_R1=(caps["cap_s1_ff"] - caps["cap_x_ff"]) * 1e-15,
        C_R2=(caps["cap_s2_ff"] - caps["cap_x_ff"]) * 1e-15,
        C_B=caps["cap_b_ff"] * 1e-15,
        G_SF=buffer["gain"])
    if not all(np.isfinite(value) and value > 0 for value in vars(found).values()):
        raise MeasurementError(f"a model parameter is not a positive number: {found}")
    return found, gm


def print_parameters(found, gm):
    print(f"gm_ms = {found.GM * 1e3:.4f}")
    print(f"pins_per_emf = {gm['small'][1] / EMF_SMALL:.4f}")
    print(f"gm_large_ms = {gm['large'][0] * 1e3:.4f}")
    print(f"pins_large_mv = {gm['large'][1] * 1e3:.3f}")
    print(f"a_sat_mv = {found.A_SAT * 1e3:.1f}")
    print(f"cp_ff = {found.C_P * 1e15:.2f}")
    print(f"rout_kohm = {found.R_OUT * 1e-3:.3f}")
    print(f"r_sw_ohm = {found.R_SW:.1f}")
    print(f"current_share = {found.current_share:.4f}")
    print(f"cx_pf = {found.C_X * 1e12:.4f}")
    print(f"cr1_pf = {found.C_R1 * 1e12:.4f}")
    print(f"cr2_pf = {found.C_R2 * 1e12:.4f}")
    print(f"cb_pf = {found.C_B * 1e12:.4f}")
    print(f"g_sf = {found.G_SF:.4f}")
    print(f"model_a1 = {found.a1:.4f}")
    print(f"model_a2 = {found.a2:.4f}")
    print(f"model_leak_ms = {found.leak_ms:.4f}")


def model_figures(folder, found, amplitudes):
    """The model's gain at each conv tone, its running poles and its attenuation at 25 MHz."""
    compiled = model.compile_model(found, Path(folder) / "model")
    stop_ns = (RECORD_START + conv.WINDOW) * 1e9 + 20
    runs = {k: model.start_run(compiled, Path(folder) / "model", f"tone{k}", amplitudes[k], conv.TONES[k], stop_ns)
            for k in conv.TONES}
    runs["atten"] = model.start_run(compiled, Path(folder) / "model", "atten", amplitudes[1], model.LO + ATTEN_IF,
                                    stop_ns)
    traces = {name: model.finish_run(*run) for name, run in runs.items()}
    gains = {k: model.tone_gain_db(traces[k]["smp"], RECORD_START, conv.SAMPLES, 1 if k == 1 else k, amplitudes[k])
             for k in conv.TONES}

    # attenuation from the buffer at the 100 MHz update, where 25 MHz lies inside the band
    periods = 64
    reference = model.tone_gain_db(traces[1]["ck"], RECORD_START, periods, 1, amplitudes[1])
    far = model.tone_gain_db(traces["atten"]["ck"], RECORD_START, periods, int(ATTEN_IF * periods / model.UPDATE_RATE),
                             amplitudes[1])
    return gains, reference - far


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks = [write_deck(folder, f"gm_{label}", GM_DECK.format(
                 label=label, emf=emf, stop=f"{GM_WINDOW_START + GM_CYCLES / conv.RF + 1e-9:.6g}"))
             for label, emf in (("small", EMF_SMALL), ("large", EMF_LARGE))]
    decks += [write_deck(folder, "caps", CAP_DECK.format(vdd="{vdd}", freq=f"{CAP_FREQ:g}",
                                                      switch_freq=f"{SWITCH_FREQ:g}")),
              block_deck(folder, "gm_node", "gm_node.sp"), block_deck(folder, "sfbuf", "sfbuf.sp")]
    if mode == "compare":
        decks.append(woken_deck(folder, "emf_small"))
    logs = run_all(decks, "model")

    found, gm = parameters_from(folder, logs)
    model.write_parameters(folder / "parameters.txt", found,
                           f"the block simulations of the model bench at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")
    print_parameters(found, gm)
    if mode == "params":
        return

    # transistors: the small-signal window of conv's run from enable
    woken = read_wrdata(folder / "woken/conv.dat", ["rf", "held", "smp"])
    small, _ = conv.window_gains(woken, conv.SMALL_START, conv.TONES)
    amplitudes = {k: small[k][2] for k in conv.TONES}
    gains, atten = model_figures(folder, found, amplitudes)

    def poles(table):
        pairs = [(k * conv.SAMPLE_RATE / conv.SAMPLES, 10 ** (table[k] / 20)) for k in conv.TONES]
        return running_poles(pairs[0], pairs[1:])[:2]

    transistor = {k: small[k][0] for k in conv.TONES}
    model_a1, model_a2 = poles(gains)
    a1_run, a2_run = poles(transistor)
    print(f"model_gain_db = {gains[1]:.3f}")
    print(f"gain_db = {transistor[1]:.3f}")
    print(f"gain_err_db = {abs(gains[1] - transistor[1]):.3f}")
    print(f"model_gain_6p25m_db = {gains[4]:.3f}")
    print(f"gain_6p25m_db = {transistor[4]:.3f}")
    print(f"model_gain_12p5m_db = {gains[8]:.3f}")
    print(f"gain_12p5m_db = {transistor[8]:.3f}")
    print(f"model_a1_run = {model_a1:.4f}")
    print(f"a1_run = {a1_run:.4f}")
    print(f"model_a2_run = {model_a2:.4f}")
    print(f"a2_run = {a2_run:.4f}")
    print(f"atten_db = {atten:.3f}")


if __name__ == "__main__":
    try:
        mode = sys.argv[1] if len(sys.argv) > 1 else "compare"
        if mode not in ("compare", "params"):
            raise MeasurementError(f"unknown mode {mode}, expected compare or params")
        main(mode)
    except (MeasurementError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
