# felspar-mix

felspar-mix is a 2.4 GHz direct RF sampling receiver front end on SKY130 for the duty-cycled
radio of a wireless sensor node. An inverter transconductor turns the RF voltage into a
current, the LO commutates that current into a floating history capacitor, and the charge is
filtered in the charge domain by a moving average over 24 LO cycles and two charge-rotation
IIR stages (a1 = C_H/(C_H + C_R) = 0.375, a2 = C_B/(C_B + C_R) = 0.667). Source followers
carry the voltage on the buffer capacitor to the IF pins, where the next stage samples it at
50 MHz into 0.5 pF. The block wakes from power-down into specification within 1 us. The
sampling core is drawn (`layout/core.tcl`, below), and the whole circuit simulates its
extraction.

```
 rfp ─[A: LVT inverter + R_F]─ C_c ─[B: cascoded LVT inverter, R_B self-bias]─ gmp ─┐
 rfn ─[A]───────────────────── C_c ─[B]──────────────────────────────────────── gmn ─┤
 lop/lon ─[lodrv]─ four LO gate lines ──────────────────────────────────────────────┤
 tip/tin ─ res_high_po ─ test TGs ─ gmp/gmn,  pin hold TGs ─ vcm                     ▼
 [core: LO TGs ─ X ─ C_H,  S1/S2 ─ C_R1/C_R2,  R1/R2 ─ C_B,  Z1/Z2 short and to vcm]─ bp/bn ─[sfbuf]─ ifp/ifn
 clk ─[clkin]─ ck, ckd ─[phase_seq]─ s1 s2 r1 r2 z1 z2 smp lo_hold gm_off tsw ─[phdrv]─ gate pairs
 en, tmode ──────────────────┘      [cmgen: constant-gm bias with start-up, replica of B]─ vcm, biases
```

## Results

Every figure below comes from `signoff run signoff/felspar_mix.toml` in one run of `.ci/run`
in a fresh clone of commit 2675d85, at the three corners of the specification: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).
The sampling core is the extracted layout with its transistor fingers merged, and every other
block is its schematic with estimated wire loads. The rows down to atten_25m are the
specification's (nf_dsb and atten_25m are stretch rows), and the rows after them are the
project's own design targets. `signoff/pending` lists every row that is not met or not
built, with its best figure and its attempts. Phase margins come from the loop gain in .ac,
broken at one point in the bench's own copy of the gm netlist. The noise figure is an
estimate from .noise plus kT/C.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt | conv.gain_db | ≥ 8 dB | 8.775 | – | – |
| conv_gain | conv.gain_db | ≥ 8 dB | 8.775 | 1.063 | 8.62 |
| s11 | s11.s11_db | ≤ -8 dB | -13.23 | -10.75 | -15.62 |
| gain_drop | conv.drop_db | ≤ 1 dB | 1.05 | 1.057 | 0.93 |
| vcm_settle | wake.vcm_err_mv | ≤ 10 mV | 9.492 | 11.38 | 16.03 |
| igm_settle | wake.igm_err_pct | ≤ 2 % | 0.1718 | 0.4106 | 0.1448 |
| supply_current | power.idd_ma | ≤ 12 mA | 8.292 | – | – |
| pd_current | pdown.idd_ua | ≤ 5 uA | 0.002147 | 0.001693 | 0.07969 |
| a1 | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3757 | 0.3748 | 0.3777 |
| a2 | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6641 | 0.6653 | 0.6631 |
| a1_mismatch | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3724 to 0.3785 (10 samples) | – | – |
| a2_mismatch | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6626 to 0.666 (10 samples) | – | – |
| model_agreement | model.gain_err_db | ≤ 1 dB | – | – | – |
| match_stability | loop.pm_deg | ≥ 45 deg | – | – | – |
| bias_loop_stability | loop.pm_bias_deg | ≥ 45 deg | – | – | – |
| bias_startup | startup.ratio | ≥ 0.98 ≤ 1.02 | 1 | 1 | 1 |
| seq_bench | seq.failures | ≤ 0 | – | – | – |
| seq_setup_slack | flow.setup_slack_ns | ≥ 0 ns | – | – | – |
| seq_hold_slack | flow.hold_slack_ns | ≥ 0 ns | – | – | – |
| seq_route_violations | flow.violations | ≤ 0 | – | – | – |
| nf_dsb | noise.nf_db | ≤ 8 dB | 10.48 | 10.74 | 12.37 |
| atten_25m | model.atten_db | ≥ 15 dB | – | – | – |
| running_a1 | conv.a1_run | ≥ 0.3 | 0.2138 | 0.2994 | 0.1436 |
| running_a2 | conv.a2_run | ≥ 0.63365 ≤ 0.70035 | 0.6608 | 0.6774 | 0.6603 |
| test_isolation | tiso.r_test_mohm | ≥ 16 Mohm | 4.538e+04 | 4.767e+04 | 67.89 |
| wake_vcm_final | wake.vcm_drift_mv | ≤ 2.5 mV | 0.709 | 1.745 | 0.3687 |
| wake_igm_final | wake.igm_drift_pct | ≤ 0.5 % | 0.007206 | 0.006295 | 0.009046 |
| seq_running | wake.seq_running | ≥ 1 | 1 | 1 | 1 |
| lodrv_supply | power.lodrv_ma | ≤ 2.6 mA | 0.9488 | – | – |
| phdrv_supply | power.phdrv_ma | ≤ 0.45 mA | 0.3304 | – | – |
| gm_cp | gm_node.cp_ff | ≤ 100 fF | 159.5 | 160.1 | 165.1 |
| gm_rout | gm_node.rout_kohm | ≥ 5 kohm | 6.233 | 19.66 | 2.241 |
| gm_leak | gm_node.leak_ms | ≤ 0.4 mS | 0.8456 | 0.7937 | 1.016 |
| gm_header_margin | gm_node.hdr_margin_mv | ≥ 50 mV | 127 | -26.49 | 111 |
| gm_stack_current | gm_node.istack_err_pct | ≤ 5 % | 4.101 | 23.7 | 3.975 |
| gm_vcm | gm_node.vcm_err_mv | ≤ 5 mV | 308.3 | 521.9 | 167.1 |
| gm_vcm_mismatch | gm_node.vcm_err_mv | ≤ 5 mV | 303.6 to 347 (10 samples) | – | – |
| gm_offset | gm_offset.vos_mv | ≤ 80 mV | 0.9236 to 14.45 (10 samples) | – | – |
| core_zreset | core_reset.zres_pct | ≤ 0.1 % | 0.06799 | 0.05357 | 0.08704 |
| core_settle | core_reset.settle_pct | ≤ 0.1 % | 0.01908 | 0.1929 | 0.01695 |
| clkin_delay_min | clkin.d_ns | ≥ 0.3 ns | 0.7479 | 1.183 | 0.573 |
| clkin_delay_max | clkin.d_ns | ≤ 1.5 ns | 0.7479 | 1.183 | 0.573 |
| lodrv_current | lodrv.idd_ma | ≤ 2.6 mA | 0.9593 | – | – |
| lodrv_gap | lodrv.gap_ps | ≤ 0 ps | 0 | 0 | 0 |
| lodrv_hold | lodrv.hold_ok | ≥ 1 | 0 | 0 | 0 |
| sfbuf_gain | sfbuf.gain | ≥ 0.9 | 0.9406 | 0.9456 | 0.9299 |
| sfbuf_settle | sfbuf.settle_ns | ≤ 3 ns | 4.163 | 4.252 | 2.188 |
| sfbuf_headroom | sfbuf.headroom_mv | ≥ 150 mV | 596.7 | 241.1 | 904.7 |
| phase_gap | overlap.gap_ns | ≥ 0 ns | 0.515 | 0.865 | -0.045 |

The drawn core's own configuration adds core_a1 and core_a2 (core_tmode on the extracted core
alone, limits as a1 and a2). The CI run of 2675d85 stopped before it, at the first
configuration's failures, so it was run on its own at commit da15d9a (`signoff run
signoff/felspar_mix_core.toml`, SIGNOFF PASS): zero DRC errors in KLayout's and Magic's
decks, an LVS match, the planted layout fault caught by LVS, 267656 um2, and a1 0.3805,
0.3780 and 0.3818 and a2 0.6633, 0.6646 and 0.6625 at tt, ss_cold and ff_hot.

This run does not stand where the schematic runs of the same parts stood, and the cause is
not found yet. conv gives 8.8 dB at tt and 1.1 dB at ss_cold, against 13.8 dB at tt on the
first-cut circuit and 14.0 and 11.0 dB at tt and ss_cold on the separated-halves gm with the
schematic core. gm_node, loop and s11 tie tip and tin to ground, which the new pin hold
gates connect to vcm, so their vcm and gm-node figures are not trusted until those benches
leave the test pins on pads. The loop bench finds no R_B under its old instance names and
gives no margin. Every such row stands in `signoff/pending` with its reason.

At tt the two other tones of the small-signal window read 6.02 dB at 6.25 MHz and 1.60 dB at
12.5 MHz, and the fit puts the running poles at 0.214 and 0.661 (same run). The lone-tone run
that shows what those tones do to the 1.5625 MHz gain has not been run on this circuit.

The plot is drawn by `felspar.plot` from the tt conv runs of the same CI run of 2675d85:
the held samples of both windows and the spectrum of the small-signal window.

![IF samples and spectrum at tt](doc/conv_tt.png)

### The drawn core

`layout/core.tcl` draws the 46 one-picofarad units of C_H, C_R1, C_R2 and C_B as one
common-centroid array, symmetric about the differential axis, each capacitor's units
reversed in halves, inside a ring of dummy units. The two columns of switches stand under
the array, either side of its axis, with one bundle of gate, supply, gm, vcm and test
tracks between them; the LO lines and the gm nodes join above the columns, next to the LO
and test switches, and every other net joins below them. Each gm node carries 34 fF of
wiring and each LO line 30 to 34 fF. `signoff/felspar_mix_core.toml` holds the core to zero
DRC errors in KLayout's and Magic's decks, an LVS match and capacitance extraction, and runs
`core_tmode`, the test-mode recovery of a1 and a2 on the extracted core alone.

![The sampling core](doc/core_layout.png)

The table compares the core's schematic, which has no wire loads any more, against its
extraction at tt, both on the circuit of e4cfb08 (S switches with a 16 um PMOS). The gain
comes from conv at tt with the same bench settings (`signoff sim ... conv --corner tt`, with
`--schematic` for the schematic column), a1 and a2 from `core_tmode`, X from core_reset's
common-mode probe with every switch open, and the plate wiring is the sum of the extracted
capacitance from each plate to nets other than the capacitor plates.

| Quantity at tt | Schematic | Extracted |
|---|---|---|
| conv gain at 1.5625 MHz | 14.16 dB | 13.06 dB |
| conv drop at -20 dBm | 1.23 dB | 1.08 dB |
| core_tmode a1 | 0.3764 | 0.3782 |
| core_tmode a2 | 0.6665 | 0.6635 |
| X, per node | 97 fF | 276 fF |
| C_R1 plate wiring, per node | none | 199 to 204 fF |
| C_B plate wiring, per node | none | 301 to 307 fF |

The gain falls by 1.1 dB on extraction, more than the 0.3 dB that the design review allows
without a note; `doc/failures.rst` gives the cause. a1 and a2 move by 0.5 %.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF from a 100 ohm differential source through 1 nH bond wires, DC-floating |
| lop, lon | input | 2.4 GHz LO, complementary rail-to-rail squares |
| clk | input | 100 MHz clock, synchronous with the LO (LO/24) |
| en | input | enable, high active; low is power-down |
| tmode | input | production test mode, high active |
| tip, tin | input | test current port for a floating tester current source; leave open in the application, because outside the test period each pin is held at vcm through about 1 to 2 kohm |
| ifp, ifn | output | buffered IF voltage, into the next stage's 0.5 pF sampler |
| smp | output | 50 MHz strobe for the next stage, high while the output is valid |

The sequencer's phases are listed below. H is the window with ck and ckd both high, L the
window with both low, and each rotating capacitor samples from ckd rising to the next rising
edge of ck.

| Period | Sample | H window | L window |
|---|---|---|---|
| even | S1 | R2 (C_R2 into C_B) | Z2, smp |
| odd | S2 | R1 | Z1 |

In test mode (en and tmode high) stage A is off, B's cascodes, headers and footers are off
and R_B is open, the LO is held on one phase, and the test switches close for the first
clock period only. Outside that period two small transmission gates hold tip and tin at
vcm, so the tester's pads never pull the common mode of X away. A tester forces a DC
current between tip and tin during the first period, clocks the chip at 1 MHz, and reads
the IF output at the end of each period. a1 and a2 are the roots of a least-squares fit to
the free decay, the smaller root taken as a1 (`felspar/tmode.py`). tmode prints the droop of
X within one period (`x_droop_pct`). With a 100 kHz tester clock (`signoff sim
signoff/felspar_mix.toml tmode --corner tt,ss_cold,ff_hot --at tester_freq=1e5` on the
circuit of e4cfb08) a1 reads 0.3747, 0.3744 and 0.3774 and a2 0.6639, 0.6648 and 0.6639 at
tt, ss_cold and ff_hot, with X drooping 0.17 %, 0.15 % and -0.59 % within one step, so a1
and a2 hold at every corner with a tester clock of 100 kHz. Slower clocks were not run.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Icarus
Verilog, Yosys with `read_slang`, Python 3 with numpy and pytest, and the sign-off command
`signoff`, which this project needs and does not contain. The last line that `signoff run`
prints is its verdict. Only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which is where the project stands now.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell into `build/xschem`, compiles the sequencer for co-simulation and synthesises its gate-level view into `build/seq` |
| `make demo` | runs the conversion-gain testbench at the typical corner and plots the IF samples and their spectrum into `doc/conv_tt.png`, reporting the elapsed minutes while it runs and printing the gain whether or not a row is met; in a fresh clone of 53720c5 it took 6 min 22 s, the build included, on 8 cores shared with other runs |
| `make check` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core in batch Magic into `build/layout/core.gds`, extracts it and merges its transistor fingers into `build/extracted/core_merged.spice` |
| `make crossings` | runs each block's shortest bench at the six crossings of process, supply, temperature and passives into `build/crossings/table.csv` (outside CI) |
| `make warm` | runs the warm re-enable at every corner (outside CI) |
| `make symbols` | redraws the xschem symbols from the schematics' pins |

CI runs `bash .ci/run`, which installs the Python packages, prints `signoff/pending` and calls
`make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (gm, cmgen, core, lodrv, clkin, phdrv, sfbuf) and their symbols, which `make symbols` generates |
| `spice/` | the top level `felspar_mix` and the co-simulation view of the sequencer |
| `rtl/` | the phase sequencer in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one per figure group, and the command benches (conv, wake, loop) that run several simulations |
| `felspar/` | measurement code: coherent-tone gain, held IF samples, running filter poles, a1 and a2 recovery, loop gain, and the runs of the command benches |
| `layout/` | the Magic Tcl script that draws the sampling core |
| `scripts/` | the gate-level Verilog to SPICE converter, the finger merger, the crossings run, the layout plot and the demo |
| `mk/` | the sequencer's, the layout's and the warm run's build rules, included by the Makefile |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the converter, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review record, design failures, plots |

## Run time

The CI run of 2675d85 (`.ci/run` in a fresh clone, on 8 cores) took 33 minutes of wall time
and 219 CPU-minutes for the whole script, measured with `/usr/bin/time`. The command benches
print their own simulation time, and the rest is the sum over the other benches, their
corners and mismatch samples, the planted fault and pytest.

| Bench | Runs | CPU minutes |
|---|---|---|
| conv (woken and settled runs) | 6 | 91.7 |
| wake (woken and reference runs) | 6 | 92.9 |
| every other bench, the fault and pytest | | 34 |
| all | | 219 |

That is more than the 170 CPU-minutes and 30 minutes that CI must keep to on a 2-core
machine, and it stands in `signoff/pending`. conv and wake simulate the extracted core, whose
436 capacitors slow each run, and each command bench runs two ngspice processes in one of
signoff's slots. Each ngspice run uses one thread.
