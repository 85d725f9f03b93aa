# felspar-mix

felspar-mix is a 2.4 GHz direct RF sampling receiver front end on SKY130 for the duty-cycled
radio of a wireless sensor node. An inverter transconductor turns the RF voltage into a
current, the LO commutates that current into a floating history capacitor, and the charge is
filtered in the charge domain by a moving average over 24 LO cycles and two charge-rotation
IIR stages (a1 = C_H/(C_H + C_R) = 0.375, a2 = C_B/(C_B + C_R) = 0.667). Source followers
carry the voltage on the buffer capacitor to the IF pins, where the next stage samples it at
50 MHz into 0.5 pF. The block is meant to wake from power-down into specification within
1 us; at ff_hot the output common mode is not there yet (see the results).

```
 rfp ─[A: LVT inverter + R_F]─ C_c ─[B: cascoded LVT inverter, R_B self-bias]─ gmp ─┐
 rfn ─[A]───────────────────── C_c ─[B]──────────────────────────────────────── gmn ─┤
 lop/lon ─[lodrv]─ four LO gate lines ──────────────────────────────────────────────┤
 tip/tin ─ res_high_po ─ test TGs ─ gmp/gmn                                           ▼
 [core: LO TGs ─ X ─ C_H,  S1/S2 ─ C_R1/C_R2,  R1/R2 ─ C_B,  Z1/Z2 short and to vcm]─ bp/bn ─[sfbuf]─ ifp/ifn
 clk ─[clkin]─ ck, ckd ─[phase_seq]─ s1 s2 r1 r2 z1 z2 smp lo_hold gm_off tsw ─[phdrv]─ gate pairs
 en, tmode ──────────────────┘      [cmgen: constant-gm bias with start-up, replica of B]─ vcm, biases
```

## Results

Every figure below comes from `signoff run signoff/felspar_mix.toml` in one CI run of commit
846c773 (`.ci/run` in a fresh clone), at the three corners of the specification: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).
Every figure is from the schematic, because the core is not drawn yet. The rows down to
atten_25m are the specification's (nf_dsb and atten_25m are stretch rows), and the rows from
test_isolation down are the project's own design targets.
`signoff/pending` lists every row that is not met or not built, with its reason. The loop
bench estimates the phase margin from the ringing of a step and prints a floor of 76.3 degrees
when it sees none, which is what every corner printed. The noise figure is an estimate from
.noise plus kT/C.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|---|
| function_tt | conv.gain_db | ≥ 8 dB | 13.91 | – | – | yes |
| conv_gain | conv.gain_db | ≥ 8 dB | 13.91 | 10.59 | 12.2 | yes |
| s11 | s11.s11_db | ≤ -8 dB | -13.24 | -10.76 | -15.62 | yes |
| gain_drop | conv.drop_db | ≤ 1 dB | 1.011 | 1.02 | 0.567 | no |
| vcm_settle | wake.vcm_err_mv | ≤ 10 mV | 3.685 | 7.398 | 15.69 | no |
| igm_settle | wake.igm_err_pct | ≤ 2 % | 0.04227 | 0.1582 | 0.03536 | yes |
| supply_current | power.idd_ma | ≤ 12 mA | 6.917 | – | – | yes |
| pd_current | pdown.idd_ua | ≤ 5 uA | -0.03083 | -0.03188 | 0.06597 | yes |
| a1 | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3795 | 0.3779 | -0.01316 | no |
| a2 | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6682 | 0.6691 | 0.6001 | no |
| a1_mismatch | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3753 to 0.3825 (10 samples) | – | – | yes |
| a2_mismatch | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6667 to 0.671 (10 samples) | – | – | yes |
| model_agreement | model.gain_err_db | ≤ 1 dB | – | – | – | not built |
| match_stability | loop.pm_deg | ≥ 45 deg | 76.35 | 76.35 | 76.35 | yes |
| bias_loop_stability | loop.pm_bias_deg | ≥ 45 deg | 76.35 | 76.35 | 76.35 | yes |
| bias_startup | startup.ratio | ≥ 0.98 ≤ 1.02 | 1 | 1 | 1 | yes |
| seq_bench | seq.failures | ≤ 0 | – | – | – | not built |
| seq_setup_slack | flow.setup_slack_ns | ≥ 0 ns | – | – | – | not built |
| seq_hold_slack | flow.hold_slack_ns | ≥ 0 ns | – | – | – | not built |
| seq_route_violations | flow.violations | ≤ 0 | – | – | – | not built |
| nf_dsb | noise.nf_db | ≤ 8 dB | 9.276 | 7.781 | 11.19 | no (stretch) |
| atten_25m | model.atten_db | ≥ 15 dB | – | – | – | not built (stretch) |
| test_isolation | tiso.r_test_mohm | ≥ 16 Mohm | 10.72 | 4.881e+04 | 0.07527 | no |
| wake_vcm_final | wake.vcm_drift_mv | ≤ 2.5 mV | 0.0009718 | 0.04358 | 0.08632 | yes |
| wake_igm_final | wake.igm_drift_pct | ≤ 0.5 % | 3.109e-06 | 0.0007405 | 0.0001039 | yes |
| lodrv_supply | power.lodrv_ma | ≤ 2.6 mA | 0.5702 | – | – | yes |
| phdrv_supply | power.phdrv_ma | ≤ 0.45 mA | 0.1034 | – | – | yes |
| gm_cp | gm_node.cp_ff | ≤ 100 fF | 71.95 | 74.2 | 74.91 | yes |
| gm_rout | gm_node.rout_kohm | ≥ 5 kohm | 5.509 | 20.66 | 1.964 | no |
| gm_leak | gm_node.leak_ms | ≤ 0.4 mS | 0.4361 | 0.3804 | 0.6141 | no |
| gm_header_margin | gm_node.hdr_margin_mv | ≥ 50 mV | 127 | -26.49 | 110.9 | no |
| gm_stack_current | gm_node.istack_err_pct | ≤ 5 % | 4.101 | 23.7 | 3.977 | no |
| gm_vcm | gm_node.vcm_err_mv | ≤ 5 mV | 1.695 | 2.209 | 0.09635 | yes |
| core_zreset | core_reset.zres_pct | ≤ 0.1 % | 0.03158 | 0.02336 | 0.03629 | yes |
| core_settle | core_reset.settle_pct | ≤ 0.1 % | 0.003899 | 1.094 | 0.007 | no |
| clkin_delay_min | clkin.d_ns | ≥ 0.3 ns | 0.7479 | 1.183 | 0.573 | yes |
| clkin_delay_max | clkin.d_ns | ≤ 1.5 ns | 0.7479 | 1.183 | 0.573 | yes |
| lodrv_current | lodrv.idd_ma | ≤ 2.6 mA | 0.5704 | – | – | yes |
| lodrv_gap | lodrv.gap_ps | ≤ 0 ps | 0 | 0 | 0 | yes |
| lodrv_hold | lodrv.hold_ok | ≥ 1 | 1 | 1 | 1 | yes |
| sfbuf_gain | sfbuf.gain | ≥ 0.9 | 0.9406 | 0.9456 | 0.9299 | yes |
| sfbuf_settle | sfbuf.settle_ns | ≤ 3 ns | 4.163 | 4.252 | 2.188 | no |
| sfbuf_headroom | sfbuf.headroom_mv | ≥ 150 mV | 596.7 | 241.1 | 904.7 | yes |
| phase_gap | overlap.gap_ns | ≥ 0 ns | 0.745 | 1.215 | 0.54 | yes |

At the typical corner the conversion gain is 13.9 dB at -40 dBm and 12.9 dB at -20 dBm. The
plot is drawn by `felspar.plot` from the tt conv run of the CI run of commit 4c42fae, whose
figures equal those above:

![IF samples and spectrum at tt](doc/conv_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF from a 100 ohm differential source through 1 nH bond wires, DC-floating |
| lop, lon | input | 2.4 GHz LO, complementary rail-to-rail squares |
| clk | input | 100 MHz clock, synchronous with the LO (LO/24) |
| en | input | enable, high active; low is power-down |
| tmode | input | production test mode, high active |
| tip, tin | input | test current port for a floating tester current source |
| ifp, ifn | output | buffered IF voltage, into the next stage's 0.5 pF sampler |
| smp | output | 50 MHz strobe for the next stage, high while the output is valid |

The sequencer's phases are listed below. H is the window with ck and ckd both high, L the
window with both low, and each rotating capacitor samples from ckd rising to the next rising
edge of ck.

| Period | Sample | H window | L window |
|---|---|---|---|
| even | S1 | R2 (C_R2 into C_B) | Z2, smp |
| odd | S2 | R1 | Z1 |

In test mode (en and tmode high) stage A is off, B's cascodes and footer are off and R_B is
open, the LO is held on one phase, and the test switches close for the first clock period
only. A tester forces a DC current between tip and tin during that period, clocks the chip
at 1 MHz, and reads the IF output at the end of each period; a1 and a2 are the roots of a
least-squares fit to the free decay, the smaller root taken as a1 (`felspar/tmode.py`).

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Icarus
Verilog, Yosys with `read_slang`, Python 3 with numpy and pytest, and the sign-off command
`signoff`, which this project needs and does not contain. The last line that `signoff run`
prints is its verdict. Only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which is where the project stands now.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell into `build/xschem`, compiles the sequencer for co-simulation and synthesises its gate-level view into `build/seq` |
| `make demo` | runs the conversion-gain testbench at the typical corner (about 35 minutes on one core) and plots the IF samples and their spectrum into `doc/conv_tt.png` |
| `make check` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make symbols` | redraws the xschem symbols from the schematics' pins |

CI runs `bash .ci/run`, which installs the Python packages, prints `signoff/pending` and calls
`make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (gm, cmgen, core, lodrv, clkin, phdrv, sfbuf) and their symbols, which `make symbols` generates |
| `spice/` | the top level `felspar_mix` and the co-simulation view of the sequencer |
| `rtl/` | the phase sequencer in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one per figure group |
| `felspar/` | measurement code: coherent-tone gain, held IF samples, a1 and a2 recovery |
| `scripts/` | the gate-level Verilog to SPICE converter |
| `mk/` | the sequencer's build rules, included by the Makefile |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the converter, with their inputs in `tests/cases/` |
| `doc/` | design review record, design failures, plots |

## Run time

The CPU time of each testbench in the same CI run, summed over its corners and mismatch
samples, is listed below. Each ngspice run uses one thread; signoff ran them on 8 cores and
the spec check took 40 minutes of wall time.

| Bench | Runs | CPU minutes |
|---|---|---|
| wake | 3 | 112.8 |
| conv | 3 | 100.1 |
| pdown | 3 | 25.7 |
| power | 1 | 19.7 |
| tmode | 13 | 6.7 |
| overlap | 3 | 2.4 |
| lodrv | 3 | 1.1 |
| sfbuf | 3 | 0.5 |
| core_reset | 3 | 0.5 |
| loop | 3 | 0.3 |
| startup | 3 | 0.2 |
| clkin | 3 | 0.1 |
| noise | 3 | 0.1 |
| s11, gm_node, tiso | 9 | under 0.1 |
| all | 56 | 270 |
