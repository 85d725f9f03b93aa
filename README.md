# felspar-mix

felspar-mix is a 2.4 GHz direct RF sampling receiver front end on SKY130 for the duty-cycled
radio of a wireless sensor node. An inverter transconductor turns the RF voltage into a
current, the LO commutates that current into a floating history capacitor, and the charge is
filtered in the charge domain by a moving average over 24 LO cycles and two charge-rotation
IIR stages (a1 = C_H/(C_H + C_R) = 0.375, a2 = C_B/(C_B + C_R) = 0.667). Source followers
carry the voltage on the buffer capacitor to the IF pins, where the next stage samples it at
50 MHz into 0.5 pF. The block wakes from power-down into specification within 1 us. The
sampling core is drawn (`layout/core.tcl`, below), and the whole circuit simulates its
extraction. A real-number SystemVerilog model (`model/felspar_mix_model.sv`) runs the
sequencer's own RTL, takes its parameters from block simulations and carries the IF sweep.
The [datasheet](doc/datasheet.rst) is the user guide, with the main curves.

```
 rfp ─[A: inverter, R_F]─ 2 C_c ─[B: cascoded inverter, N and P gates apart]── gmp ─┐
 rfn ─[A]─────────────── 2 C_c ─[B]─────────────────────────────────────────── gmn ─┤
 lop/lon ─[lodrv]─ four LO gate lines ──────────────────────────────────────────────┤
 tip/tin ─ res_high_po ─ test TGs ─ gmp/gmn,  pin hold TGs ─ vcm                     ▼
 [core: LO TGs ─ X ─ C_H,  S1/S2 ─ C_R1/C_R2,  R1/R2 ─ C_B,  Z1/Z2 short and to vcm]─ bp/bn ─[sfbuf]─ ifp/ifn
 clk ─[clkin]─ ck, ckd ─[phase_seq]─ s1 s2 r1 r2 z1 z2 smp lo_hold gm_off tsw ─[phdrv]─ gate pairs
 en, tmode ──────────────────┘      [cmgen: vbp, LVT constant-g_m core for A and B, replicas]─ vcm, biases
```

## Results

Every figure below comes from `signoff run signoff/felspar_mix.toml` in one run of `.ci/run`
in a fresh clone of commit f9234af, at the four corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C) of the
specification, and fs_hot (fs, 1.62 V, 85 C, high R and C), where the map of the range puts
the lowest gain. The sampling core is the extracted layout with its transistor fingers
merged, and every other block is its schematic; the schematic blocks keep their estimated
wire loads. The rows down to atten_25m are the specification's (nf_dsb and atten_25m are
stretch rows), and the rows after them are the project's own design targets. gain_ss_hot
and drop_ss_hv run at ss_cold with the temperature or the supply moved to the crossing of
the map that they hold. `signoff/pending` lists every row that is not met, with its best
figure and its attempts. model_agreement and atten_25m come from the real-number model at tt
against the transistors' small-signal window in the same bench, seq_bench from the
sequencer's bench and reset test in Icarus, and the seq slack and violation rows from the
stock OpenROAD flow at its slow and fast corners. Phase margins come from the loop gain in
.ac, broken at one point in the bench's own copies of the gm and cmgen netlists. The
constant-g_m core's loop is positive feedback and stays below unity gain, so it is judged by
its loop gain instead of a phase margin. The noise figure is an
estimate from .noise plus kT/C. The table is printed by `scripts/results_table.py` from the
run's `values.csv`.

| Row | Figure | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| function_tt | conv.gain_db | ≥ 8 dB | 13.91 | – | – | – |
| conv_gain | conv.gain_db | ≥ 8 dB | 13.91 | 11.69 | 14.13 | 9.574 |
| s11 | s11.s11_db | ≤ -8 dB | -14.13 | -11.6 | -17.91 | -10.84 |
| gain_drop | conv.drop_db | ≤ 1 dB | 0.826 | 2.316 | 0.537 | 0.745 |
| vcm_settle | wake.vcm_err_mv | ≤ 10 mV | 0.8801 | 0.855 | 1.421 | 6.928 |
| igm_settle | wake.igm_err_pct | ≤ 2 % | 0.001095 | 0.02001 | 0.007002 | 0.03654 |
| supply_current | power.idd_ma | ≤ 12 mA | 8.773 | – | – | – |
| pd_current | pdown.idd_ua | ≤ 5 uA | 0.0162 | 0.008657 | 1.707 | 0.3639 |
| a1 | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3782 | 0.3797 | 0.381 | 0.3844 |
| a2 | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6588 | 0.6589 | 0.6562 | 0.6558 |
| a1_mismatch | tmode.a1 | ≥ 0.35625 ≤ 0.39375 | 0.3761 to 0.3826 (10 samples) | – | – | – |
| a2_mismatch | tmode.a2 | ≥ 0.63365 ≤ 0.70035 | 0.6559 to 0.6603 (10 samples) | – | – | – |
| model_agreement | model.gain_err_db | ≤ 1 dB | 0.274 | – | – | – |
| match_stability | loop.pm_deg | ≥ 45 deg | 88.68 | 87.72 | 92.41 | 94.33 |
| bias_loop_stability | loop.pm_bias_deg | ≥ 45 deg | 87.12 | 79.56 | 92.13 | 88.29 |
| bias_startup | startup.ratio | ≥ 0.98 ≤ 1.02 | 1 | 1 | 1 | 1 |
| seq_bench | seq.failures | ≤ 0 | 0 | – | – | – |
| seq_setup_slack | flow.setup_slack_ns | ≥ 0 ns | 0.78 | – | – | – |
| seq_hold_slack | flow.hold_slack_ns | ≥ 0 ns | 0.21 | – | – | – |
| seq_route_violations | flow.violations | ≤ 0 | 0 | – | – | – |
| nf_dsb | noise.nf_db | ≤ 8 dB | 9.878 | 7.621 | 11.6 | 10.49 |
| atten_25m | model.atten_db | ≥ 15 dB | 14.63 | – | – | – |
| gain_margin | conv.gain_db | ≥ 9.5 dB | 13.91 | 11.69 | 14.13 | 9.574 |
| gain_drop_met | conv.drop_db | ≤ 1 dB | 0.826 | – | 0.537 | 0.745 |
| gain_ss_hot | conv.gain_db | ≥ 8 dB | – | 10.01 at temp=85 | – | – |
| drop_ss_hv | conv.drop_db | ≤ 1 dB | – | 1.138 at vdd=1.98 | – | – |
| running_a1 | conv.a1_run | ≥ 0.3 | 0.2698 | 0.2916 | 0.2348 | 0.3027 |
| running_a2 | conv.a2_run | ≥ 0.63365 ≤ 0.70035 | 0.6603 | 0.6631 | 0.6594 | 0.6583 |
| test_isolation | tiso.r_test_mohm | ≥ 16 Mohm | 3.401e+04 | 4.009e+04 | 36.08 | 145.1 |
| wake_vcm_final | wake.vcm_drift_mv | ≤ 2.5 mV | 0.232 | 0.3 | 0.5764 | 0.9949 |
| wake_igm_final | wake.igm_drift_pct | ≤ 0.5 % | 0.001052 | 0.0005583 | 0.002668 | 0.002341 |
| seq_running | wake.seq_running | ≥ 1 | 1 | 1 | 1 | 1 |
| lodrv_supply | power.lodrv_ma | ≤ 2.6 mA | 1.883 | – | – | – |
| phdrv_supply | power.phdrv_ma | ≤ 0.45 mA | 0.3198 | – | – | – |
| core_loop_gain | loop.core_loop_gain_dc | ≤ 0.9 | 0.5214 | 0.5059 | 0.5506 | 0.5168 |
| core_loop_peak | loop.core_loop_gain_peak | ≤ 0.9 | 0.5214 | 0.5059 | 0.5506 | 0.5168 |
| vbb_loop_stability | loop.pm_vbb_deg | ≥ 45 deg | 92.08 | 92 | 94.92 | 92.54 |
| vba_loop_stability | loop.pm_vba_deg | ≥ 45 deg | 116.2 | 121.5 | 114.8 | 122.8 |
| vha_loop_stability | loop.pm_vha_deg | ≥ 45 deg | 89.15 | 89.98 | 89.19 | 89.33 |
| gm_cp | gm_node.cp_ff | ≤ 100 fF | 90.93 | 90.83 | 93.14 | 94.81 |
| gm_rout | gm_node.rout_kohm | ≥ 5 kohm | 7.382 | 13.89 | 3.305 | 7.973 |
| gm_leak | gm_node.leak_ms | ≤ 0.4 mS | 0.5042 | 0.472 | 0.5983 | 0.5178 |
| gm_sat_margin | gm_node.sat_margin_mv | ≥ 50 mV | 151.3 | 108.6 | 85.14 | 119.9 |
| gm_switch_vds | gm_node.switch_vds_mv | ≤ 20 mV | 10.57 | 9.73 | 14.46 | 11.7 |
| gm_stack_current | gm_node.istack_err_pct | ≤ 5 % | 0.2856 | 0.6507 | 5.122 | 0.3047 |
| gm_vcm | gm_node.vcm_err_mv | ≤ 5 mV | 0.00311 | 0.004204 | 0.001892 | 0.00587 |
| gm_vcm_mismatch | gm_node.vcm_err_mv | ≤ 5 mV | 0.1948 to 3.731 (10 samples) | – | – | – |
| gm_offset | gm_offset.vos_mv | ≤ 80 mV | 0.5276 to 11.84 (10 samples) | – | – | – |
| core_zreset | core_reset.zres_pct | ≤ 0.1 % | 0.04447 | 0.03886 | 0.05659 | 0.05075 |
| core_settle | core_reset.settle_pct | ≤ 0.1 % | 0.00318 | 0.01442 | 0.007253 | 0.006457 |
| clkin_delay_min | clkin.d_ns | ≥ 0.3 ns | 0.7479 | 1.183 | 0.573 | 0.9428 |
| clkin_delay_max | clkin.d_ns | ≤ 1.5 ns | 0.7479 | 1.183 | 0.573 | 0.9428 |
| lodrv_current | lodrv.idd_ma | ≤ 2.6 mA | 1.886 | – | – | – |
| lodrv_gap | lodrv.gap_ps | ≤ 0 ps | 0 | 0 | 0 | 0 |
| lodrv_swing | lodrv.swing_pct | ≥ 90 % | 107.7 | 109.4 | 106.2 | 107.7 |
| lodrv_hold | lodrv.hold_ok | ≥ 1 | 1 | 1 | 1 | 1 |
| sfbuf_gain | sfbuf.gain | ≥ 0.9 | 0.9371 | 0.9481 | 0.9244 | 0.9208 |
| sfbuf_settle | sfbuf.settle_ns | ≤ 3 ns | 4.139 | 4.147 | 2.085 | 4.232 |
| sfbuf_headroom | sfbuf.headroom_mv | ≥ 150 mV | 599.5 | 246 | 905.3 | 666.1 |
| phase_gap | overlap.gap_ns | ≥ 0 ns | 0.66 | 1.115 | 0.475 | 0.77 |

The drawn core's own configuration (`signoff run signoff/felspar_mix_core.toml`, SIGNOFF
PASS in the same CI run) adds core_a1 and core_a2, core_tmode on the extracted core alone
with the limits of a1 and a2: a1 0.3816, 0.3809 and 0.3832 and a2 0.6579, 0.6585 and 0.6558
at tt, ss_cold and ff_hot, with zero DRC errors in KLayout's and Magic's decks, an LVS match
and the planted layout fault caught by LVS.

The plot is drawn by `felspar.plot` from the tt conv run of the same CI run: the held
samples of the small-signal window and of the later -20 dBm window, and the spectrum of the
small-signal window.

![IF samples and spectrum at tt](doc/conv_tt.png)

At tt the two other tones of the small-signal window read 11.07 dB at 6.25 MHz and 6.43 dB at
12.5 MHz, and the fit puts the running poles at 0.270 and 0.660 (same run). The lone-tone
run (`signoff sim signoff/felspar_mix.toml conv_alone --corner tt` on the circuit of
e4cfb08) gives 13.095 dB at 1.5625 MHz against 13.059 dB with all three tones in a conv run
of the same circuit and bench settings, so the two other tones move the specification's
figure by 0.036 dB.

### Warm re-enable

`make warm` runs the circuit settled from its operating point, drops `en` for 200 ns after
1.02 us of operation while the LO and clock keep running, and enables it again. On
ab8f914 (`make warm`, `build/signoff/warm`), 1 us after the second rising edge the output
common mode is 0.62, 0.88 and 2.08 mV from its value before the stop and the transconductor
current 0.0001, 0.019 and 0.009 % from it, at tt, ss_cold and ff_hot, against 10 mV and 2 %,
with s1 and s2 alternating in every period before and after the stop. The reference before
the stop still drifts by 3.2 to 4.1 mV of output common mode between its windows at 0.5 and
1 us, more than the 2.5 mV that wake_vcm_final allows the wake bench's own reference, so
these figures are against a reference that has not fully settled. No row judges the warm run.

### Crossings

`make crossings` runs each block's shortest bench at the ten crossings of the ranges, and
`scripts/results_table.py --crossings` prints the table. Every bench ran again on the circuit
of 70439a2, which is the circuit of this README (`make crossings`, folders
`build/signoff/<crossing>.sim.<bench>`). fs, 85 C, 1.62 V with R and C high is also the
fourth corner, fs_hot. A row missed at a crossing that is not missed at a corner is listed in
`signoff/pending` (item crossing_misses), and the crossings with the lowest gain and the
largest drop that a corner reaches through `at` have rows of their own (gain_ss_hot and
drop_ss_hv).

| Bench | Row | ss, -40 C, 1.98 V | ff, 85 C, 1.62 V | ss, 85 C, 1.62 V | ff, -40 C, 1.98 V | ff, 85 C, 1.98 V, R and C high | ss, -40 C, 1.62 V, R and C low | sf, 85 C, 1.62 V, R and C high | fs, 85 C, 1.62 V, R and C high | sf, -40 C, 1.98 V, R and C low | fs, -40 C, 1.98 V, R and C low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gm_node | gm_cp | 89.63 | 93.45 | 93.93 | 88.33 | 91.17 | 90.75 | 90.64 | 94.81 | 86.78 | 90.82 |
| gm_node | gm_rout | 13.34 | 3.634 | 12.36 | 3.512 | 4.315 | 11.21 | 7.87 | 7.973 | 6.522 | 6.362 |
| gm_node | gm_leak | 0.4677 | 0.5861 | 0.4913 | 0.5663 | 0.5535 | 0.4802 | 0.4986 | 0.5178 | 0.4932 | 0.5145 |
| gm_node | gm_sat_margin | 138.8 | 99.61 | 130.9 | 139.3 | 122.7 | 97.09 | 96.33 | 119.9 | 115.4 | 151.2 |
| gm_node | gm_switch_vds | 7.395 | 15.6 | 13.38 | 9.709 | 10.9 | 13.13 | 12.7 | 11.7 | 9.88 | 8.821 |
| gm_node | gm_stack_current | 3.882 | 3.926 | 0.958 | 5.404 | 8.381 | 2.311 | 3.443 | 0.3047 | 1.28 | 3.939 |
| gm_node | gm_vcm | 0.003492 | 0.002092 | 0.00478 | 0.002495 | 0.000786 | 0.003786 | 0.004579 | 0.00587 | 0.002527 | 0.002833 |
| tiso | test_isolation | 4.007e+04 | 35.62 | 92.05 | 3.977e+04 | 35.54 | 4.009e+04 | 21.92 | 145.1 | 3.989e+04 | 4.007e+04 |
| s11 | s11 | -12.01 | -17.46 | -10.54 | -18.41 | -11.03 | -16.36 | -10.5 | -10.84 | -16.37 | -16.96 |
| loop | match_stability | 85.73 | 94.99 | 91.04 | 88.86 | 95.94 | 85.48 | 93.17 | 94.33 | 85.24 | 84.42 |
| loop | bias_loop_stability | 76.51 | 91.88 | 81.53 | 91.39 | 92.37 | 79.2 | 89.27 | 88.29 | 86.26 | 84.61 |
| startup | bias_startup | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| core_reset | core_zreset | 0.0427 | 0.04521 | 0.06311 | 0.05523 | 0.04582 | 0.04221 | 0.03822 | 0.05075 | 0.05546 | 0.05277 |
| core_reset | core_settle | 0.001549 | 0.005486 | 0.04333 | 0.001853 | 0.005666 | 0.001323 | 0.002264 | 0.006457 | 0.002269 | 0.003707 |
| lodrv | lodrv_current | 2.053 | 1.725 | 1.699 | 2.039 | 2.153 | 1.607 | 1.687 | 1.74 | 2.025 | 2.067 |
| lodrv | lodrv_gap | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lodrv | lodrv_swing | 108.1 | 107.2 | 107.9 | 107 | 106.2 | 109.4 | 107.9 | 107.7 | 107.7 | 107.5 |
| lodrv | lodrv_hold | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| clkin | clkin_delay_min | 0.6569 | 0.8434 | 1.139 | 0.5011 | 0.573 | 1.183 | 1.019 | 0.9428 | 0.6015 | 0.5468 |
| clkin | clkin_delay_max | 0.6569 | 0.8434 | 1.139 | 0.5011 | 0.573 | 1.183 | 1.019 | 0.9428 | 0.6015 | 0.5468 |
| overlap | phase_gap | 0.59 | 0.75 | 0.955 | 0.465 | 0.475 | 1.115 | 0.915 | 0.77 | 0.555 | 0.475 |
| sfbuf | sfbuf_gain | 0.9514 | 0.9225 | 0.9322 | 0.9433 | 0.9258 | 0.949 | 0.9277 | 0.9208 | 0.9519 | 0.9448 |
| sfbuf | sfbuf_settle | 4.16 | 3.681 | 4.213 | 2.874 | 3.267 | 3.288 | 4.238 | 4.232 | 3.979 | 3.619 |
| sfbuf | sfbuf_headroom | 614.3 | 536.4 | 401.9 | 783.3 | 998.5 | 194.5 | 366.7 | 666.1 | 522.3 | 825.3 |
| pdown | pd_current | 0.008779 | 0.8006 | 0.02338 | 0.012 | 1.707 | 0.008672 | 0.04394 | 0.3639 | 0.008874 | 0.01016 |
| tmode | a1 | 0.3774 | 0.3822 | 0.3839 | 0.3751 | 0.3798 | 0.3804 | 0.3823 | 0.3844 | 0.3758 | 0.3787 |
| tmode | a2 | 0.6598 | 0.6561 | 0.6566 | 0.6594 | 0.6581 | 0.6573 | 0.6578 | 0.6558 | 0.6593 | 0.6576 |
| conv | function_tt | 14.27 | 12.59 | 10.01 | 16.08 | 10.85 | 14.83 | 10.08 | 9.574 | 16.8 | 17.56 |
| conv | conv_gain | 14.27 | 12.59 | 10.01 | 16.08 | 10.85 | 14.83 | 10.08 | 9.574 | 16.8 | 17.56 |
| conv | gain_drop | 1.138 | 0.675 | 0.961 | 0.793 | 0.612 | 1.947 | 0.824 | 0.745 | 0.875 | 0.94 |
| conv | running_a1 | 0.3069 | 0.2427 | 0.3223 | 0.2411 | 0.2616 | 0.2443 | 0.3362 | 0.3027 | 0.2507 | 0.2515 |
| conv | running_a2 | 0.6588 | 0.6593 | 0.6577 | 0.6595 | 0.6609 | 0.6617 | 0.6599 | 0.6583 | 0.6603 | 0.6592 |

### Transconductor and bias

Stage B biases its P and N gates apart. Each gate is AC-coupled from A's output through its
own MIM capacitor. The N gate keeps the R_B self-bias to B's output, with its zero network and
the wake bypass, so B's output sits at the N input's V_GS (0.57 to 0.74 V over the range). The P
input, a standard-Vt device at L 0.15 um, is B's current source: its gate takes vbb through
46 kohm. B's header is a high-Vt power switch that is off in power-down and test mode, and the
P gates are then pulled to the supply. Stage A's P gate is AC-coupled in the same way and
biased from vba, so that A's header keeps 0.21 to 0.35 V of V_DS over the map.

cmgen holds both stages on one constant-g_m core of LVT devices. Its unit is a quarter of B's
N half (B's N input and cascode at the same L and current density), and R_S sets the unit's
g_m, with 0.12 mA in the unit at tt. The core's P mirror is LVT at L 2 um, so that the two
branches stay within 2.5 % of each other, and a copy of B's half that carries the unit's current
gives vbb. A's headers are mirrored from vha, a diode at 1/15 of one header that carries one
unit's current, so A's g_m follows 1/R_S as B's does and A's gain, g_m,A times R_F, is a
resistor ratio to first order. The diode sits under a copy of A's P input with its gate on vba,
which holds it at the header's own V_DS. vba takes two units' current through R_h and a copy
of A's P input at A's density. The vcm replica is one full half of B on vbb. vcasn puts B's N
input at about 0.45 of its V_GS and vcasp puts B's P input at about 0.35 of its stack, both
through resistive dividers from the vbp reference, so nothing in them waits for the core to
start. During the first 0.45 us after enable the P gate resistors are bypassed together with
R_B.

The map below comes from a scratch G_m bench, which is not kept in the repository, and from
gm_node (`signoff sim ... gm_node --samples 0` at each point), on 5783178. The points outside
the configuration's corners ran on a copy of the configuration with the point as its own
corner (`scripts/crossings.py` writes them). G_m is the differential output current at
2.4015625 GHz with both gm outputs held at vcm, over the differential voltage at the pins, as
in the model bench, and G_m/C_R takes C_R from one core unit at the same point. A_v is A's gain
from the pins to A's output. The margin is V_DS - V_Dsat of the inputs, cascodes and headers of
A and B at the operating point, and the switch column covers the footers and B's power
switches. The margins at the -20 dBm peaks are in `doc/design_review.rst` and `signoff/pending` (gm_peak_margin).

| Point | G_m (mS) | G_m/C_R against tt (dB) | A_v | A current (mA) | B current (mA) | Margin (mV) | Switch V_DS (mV) | gm_stack_current (%) | gm_cp (fF) | gm_rout (kohm) | gm_leak (mS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.62 | 0.00 | 2.447 | 1.787 | 0.495 | 151 | 10.6 | 0.29 | 90.9 | 7.38 | 0.504 |
| ss_cold | 12.71 | -1.62 | 2.426 | 1.270 | 0.342 | 109 | 9.7 | 0.65 | 90.8 | 13.89 | 0.472 |
| ff_hot | 13.78 | +1.19 | 2.354 | 2.368 | 0.724 | 85 | 14.5 | 5.12 | 93.1 | 3.31 | 0.598 |
| fs, 85 C, 1.62 V, high | 10.90 | -2.95 | 2.240 | 1.825 | 0.502 | 120 | 11.7 | 0.30 | 94.8 | 7.97 | 0.518 |
| ss, 85 C, 1.62 V, high | 10.92 | -2.94 | 2.259 | 1.772 | 0.481 | 131 | 13.4 | 0.96 | 93.9 | 12.36 | 0.491 |
| ss, -40 C, 1.98 V, high | 14.51 | -0.47 | 2.574 | 1.362 | 0.372 | 139 | 7.4 | 3.88 | 89.6 | 13.34 | 0.468 |
| ff, 85 C, 1.62 V, low | 11.94 | -0.06 | 2.229 | 2.240 | 0.640 | 100 | 15.6 | 3.93 | 93.5 | 3.63 | 0.586 |
| ff, -40 C, 1.98 V, low | 16.22 | +2.60 | 2.513 | 1.705 | 0.509 | 139 | 9.7 | 5.40 | 88.3 | 3.51 | 0.566 |
| ff, 85 C, 1.98 V, high | 10.86 | -2.98 | 2.224 | 1.755 | 0.548 | 123 | 10.9 | 8.38 | 91.2 | 4.31 | 0.553 |
| ss, -40 C, 1.62 V, low | 16.11 | +2.54 | 2.535 | 1.683 | 0.459 | 97 | 13.1 | 2.31 | 90.7 | 11.21 | 0.480 |
| sf, 85 C, 1.62 V, high | 9.81 | -3.87 | 2.189 | 1.662 | 0.460 | 96 | 12.7 | 3.44 | 90.6 | 7.87 | 0.499 |
| sf, -40 C, 1.98 V, low | 16.97 | +3.00 | 2.630 | 1.698 | 0.475 | 115 | 9.9 | 1.28 | 86.8 | 6.52 | 0.493 |
| fs, -40 C, 1.98 V, low | 18.68 | +3.83 | 2.697 | 1.895 | 0.525 | 151 | 8.8 | 3.94 | 90.8 | 6.36 | 0.515 |

On d5e6a0b, with A's header on the standard-Vt reference, the same map gave G_m/C_R from
-4.09 to +3.83 dB against tt (7.9 dB of spread), A_v from 2.12 to 2.76, A's current from
1.04 mA at ss_cold to 3.15 mA at ff_hot, and A's header 6.5 to 13.4 % from the vbp diode. Now
A's current spans 1.27 to 2.37 mA, A_v 2.19 to 2.70, and the spread is 7.7 dB. ss_cold and
fs, 85 C, 1.62 V gained the most (1.4 and 0.5 dB against tt). The passives still span about
4.5 dB with a resistor-referenced g_m, and what is left of A's spread comes with temperature
and supply, where the LVT P input and the output conductance of A at L 0.15 um do not follow
the unit. The spread is therefore above the 4 dB aimed at. Every margin at the operating point
is at least 85 mV, and B's N input is more than 5 % from the unit at ff_hot, ff, -40 C, 1.98 V
and ff, 85 C, 1.98 V, R and C high (`signoff/pending`).

| Point | gain_db | drop_first_db | drop_db | x_cm_large_mv |
|---|---|---|---|---|
| tt | 13.908 | 0.961 | 0.826 | 182 |
| ss_cold | 11.686 | 2.615 | 2.316 | 382 |
| ff_hot | 14.134 | 0.683 | 0.537 | 76 |
| fs, 85 C, 1.62 V, R and C high | 9.574 | 0.693 | 0.745 | 160 |

The table gives conv on 5783178 (`signoff sim signoff/felspar_mix.toml conv --corner tt`,
likewise at ss_cold and ff_hot, and at fs, 85 C, 1.62 V on the copy of the configuration).
gain_drop is read in the window from 0.70 us after a level step from -40 to -20 dBm, made
1.64 us after enable (drop_db); drop_first_db is read in the window from 60 ns after the
step. With -20 dBm present from enable, the drop read from 1 us after enable misses 1 dB at
fs, 85 C, 1.62 V, R and C high, in scratch runs of the conv deck that the project does not
keep; no bench of the project reads it there.

On d5e6a0b conv gave 13.005, 9.532, 14.608 and 8.302 dB, so the gain over these four points now spans 4.56 dB against 6.31 dB. The drop at ss_cold is missed: the
common mode of X falls up to 382 mV after the step, and over the attempts in
`signoff/pending` the gain at -20 dBm moved by 0.3 dB while the small-signal gain moved by
1 dB. The supply current at tt is 8.77 mA
(power), and the power-down current is at most 1.71 uA, at ff_hot (pdown).

### The drawn core

`layout/core.tcl` draws the 46 one-picofarad units of C_H, C_R1, C_R2 and C_B as one
common-centroid array, symmetric about the differential axis, each capacitor's units
reversed in halves, inside a ring of dummy units. The two columns of switches stand under
the array, either side of its axis, with one bundle of gate, supply, gm, vcm and test tracks
between them; the LO lines and the gm nodes join above the columns, next to the LO and test
switches, and every other net joins below them. Each gm node carries 34 fF of wiring and
each LO line 30 to 34 fF. Each S switch has an LVT NMOS dummy on X and another on its C_R
plate, and each R switch one on its C_R plate, all gated by the switch's P-gate line, so
that the channel charge a switch leaves when it opens is taken back and the common mode of X
and the plates holds (`doc/failures.rst`). `signoff/felspar_mix_core.toml` holds the core to
zero DRC errors in KLayout's and Magic's decks, an LVS match and capacitance extraction, and
runs `core_tmode`, the test-mode recovery of a1 and a2 on the extracted core alone.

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
| en | input | enable, high active; low is power-down. Hold en low while the supply comes up, and for at least 200 ns before each rise. With en high at power-up, or after a shorter stop, the wake bypass is not armed and the block is not in specification 1 us after enable |
| tmode | input | production test mode, high active |
| tip, tin | input | test current port for a floating tester current source; leave open in the application, because outside the test period each pin is held at vcm through about 1 to 2 kohm |
| ifp, ifn | output | buffered IF voltage, into the next stage's 0.5 pF sampler |
| smp | output | 50 MHz strobe for the next stage, high while the output is valid |

The sequencer's phases are listed below. H is the window with ck and ckd both high, L the
window with both low, and each rotating capacitor samples from ckd rising to the next rising
edge of ck.

| Period | Sample | H window | L window |
|---|---|---|---|
| start (the first after en) | none | none | none |
| 1, 3, 5, ... | S1 | R2 (C_R2 into C_B) | Z2, smp |
| 2, 4, 6, ... | S2 | R1 | Z1 |

In test mode (en and tmode high) stage A is off, B's cascodes, power switches and footers are off
and R_B is open, the LO is held on one phase, and the test switches close for the first
clock period after the start period only. Outside that period two small transmission gates
hold tip and tin at vcm, so the tester's pads never pull the common mode of X away. A
tester forces a DC current between tip and tin during the second period, the first after
the start period, clocks the chip at 1 MHz, and reads the IF output at the end of each
period from the third. a1 and a2 are the roots of a least-squares fit to the free decay,
the smaller root taken as a1 (`felspar/tmode.py`). tmode prints the droop of X within one
period (`x_droop_pct`). With a 100 kHz tester clock (`signoff sim signoff/felspar_mix.toml
tmode --corner tt,ss_cold,ff_hot,fs_hot --at tester_freq=1e5` on 8107103) a1 reads 0.3785,
0.3798, 0.3818 and 0.3844 and a2 0.6589, 0.6589, 0.6558 and 0.6558 at tt, ss_cold, ff_hot
and fs_hot, with X drooping 0.20 %, 0.18 %, 0.24 % and 0.18 % within one step, so a1 and a2
hold at every corner with a tester clock of 100 kHz. Slower clocks were not run.

## Building and testing

You need the SKY130 PDK under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Icarus
Verilog, Yosys with `read_slang`, Magic, OpenROAD with its flow scripts under `$FLOW_HOME`,
Python 3 with numpy, matplotlib and pytest, and the sign-off command
`signoff`, which this project needs and does not contain. The last line that `signoff run`
prints is its verdict. Only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which is where the project stands now.

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell into `build/xschem`, compiles the sequencer for co-simulation and synthesises its gate-level view into `build/seq` |
| `make demo` | first runs the real-number model at tt from `model/parameters_tt.txt` and plots its IF response into `build/demo/model_if_response.png` within seconds, then runs the conversion-gain testbench on transistors at the typical corner and plots the IF samples and their spectrum into `doc/conv_tt.png`, reporting the elapsed minutes while it runs and printing the gain whether or not a row is met; in a fresh clone of cb175a4 with an empty HOME it took 3 min 18 s on 8 cores beside a CI run, the build included, printed the model's 14.182 dB within seconds and then 13.908 dB and a drop of 0.826 dB after the level step from the transistors |
| `make records` | runs the model bench, conv and s11 at tt into `build/records`, then the records that the model carries into `doc/`: `make if-response` (100 kHz to 150 MHz), `make compression` (gain against input level up to -10 dBm), `make a-mismatch` (a1 and a2 against capacitor errors) and `make band` (gain and S11 across the band), each a CSV table and a PNG (outside CI) |
| `make model-parameters` | writes the model bench's parameters at tt into `model/parameters_tt.txt`, which `make demo` starts from |
| `make seq-bench` | runs the sequencer's self-checking bench and its reset test in Icarus into `build/tb` |
| `make check` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core in batch Magic into `build/layout/core.gds`, extracts it and merges its transistor fingers into `build/extracted/core_merged.spice` |
| `make crossings` | runs each block's shortest bench at the six crossings of process, supply, temperature and passives into `build/crossings/table.csv` (outside CI) |
| `make warm` | runs the warm re-enable at every corner (outside CI) |
| `make curves` | runs s11, wake and tmode at the typical corner into `build/curves` and draws the datasheet curves `doc/s11_tt.png`, `doc/wake_tt.png` and `doc/tmode_tt.png` with `felspar.curves` (outside CI) |
| `make flow` | takes the sequencer through the stock OpenROAD flow for sky130hd into `build/flow` and prints its worst setup and hold slack over the slow and fast corners and its routing and DRC violations; the `flow` bench runs the same script in CI |
| `make symbols` | redraws the xschem symbols from the schematics' pins |

CI runs `bash .ci/run`, which installs the Python packages, prints `signoff/pending` and calls
`make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (gm, cmgen, core, lodrv, clkin, phdrv, sfbuf) and their symbols, which `make symbols` generates |
| `spice/` | the top level `felspar_mix` and the co-simulation view of the sequencer |
| `rtl/` | the phase sequencer in SystemVerilog and its co-simulation wrapper |
| `benches/` | ngspice testbenches, one per figure group, and the command benches (conv, wake, loop, model) that run several simulations |
| `felspar/` | measurement code: coherent-tone gain, held IF samples, running filter poles, a1 and a2 recovery, loop gain, the model's parameters and runs, the records and curves, and the runs of the command benches |
| `layout/` | the Magic Tcl script that draws the sampling core |
| `flow/` | the sequencer's OpenROAD flow configuration, its constraints and the script that runs the flow and reads its final reports |
| `scripts/` | the gate-level Verilog to SPICE converter, the finger merger, the crossings run, the results tables, the CPU time of each bench, the layout plot and the demo |
| `mk/` | the sequencer's, the layout's, the model's, the flow's, the sequencer bench's, the warm run's and the curves' build rules, included by the Makefile |
| `model/` | the real-number model, its run harness around the sequencer, and its parameters at tt (generated by `make model-parameters`) |
| `tb/` | the sequencer's self-checking bench and reset test, and the command that runs them |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the converter, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review record, design failures, plots |

## Run time

The CI run of f9234af (`.ci/run` in a fresh clone with an empty HOME, on 8 cores of an
otherwise quiet machine) took 5 min 34 s of wall time and 26.6 CPU-minutes for the whole
script, measured with the shell's `time`. The rest of the script (the builds, the planted
faults, the drawn core's configuration and pytest) is small beside the benches.

The table gives each bench's CPU time at every corner and mismatch sample that its rows need,
from `python3 scripts/bench_times.py` on 1279dee, which runs `signoff sim` on each bench that a
row reads and sums the CPU time of its processes. conv holds six runs (four corners and the
two crossing rows), wake four, and model its block simulations, the transistors'
small-signal window and the model in Icarus. These separate runs add up to 28.3
CPU-minutes against 26.6 for the whole CI run; the difference was not looked into.

| Bench | CPU minutes |
|---|---|
| conv | 11.43 |
| wake | 6.91 |
| model | 3.41 |
| tmode | 1.53 |
| flow | 1.25 |
| lodrv | 0.76 |
| pdown | 0.51 |
| overlap | 0.43 |
| power | 0.37 |
| loop | 0.35 |
| sfbuf | 0.27 |
| gm_node | 0.21 |
| core_reset | 0.21 |
| noise | 0.13 |
| startup | 0.11 |
| s11 | 0.10 |
| tiso | 0.10 |
| gm_offset | 0.07 |
| clkin | 0.06 |
| seq | 0.06 |
| all | 28.29 |

That is well within the 190 CPU-minutes and 30 minutes that CI must keep to on a 2-core
machine. The co-simulated sequencer's XSPICE devices make ngspice cut its truncation-error
tolerance to 1 for the whole circuit; conv and wake keep the default with `set xtrtol=7` and
a 20 ps largest step, which halved their time (see `doc/failures.rst`). Each ngspice run uses
one thread.
