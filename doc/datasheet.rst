felspar-mix datasheet
=====================

felspar-mix is a 2.4 GHz direct RF sampling receiver front end on SKY130 for the duty-cycled
radio of a wireless sensor node. You connect it between a 100 ohm differential RF source and
an IF sampler that runs at 50 MHz. An inverter stage with resistive feedback matches the pins
and amplifies, and a cascoded inverter turns the RF voltage into current. The LO commutates
that current into a floating history capacitor C_H, so every LO half cycle is sampled as
charge and 24 LO cycles add up into one 100 MHz sample (the moving average). Two rotating
capacitors C_R1 and C_R2 take turns. Each shares charge with C_H for a whole clock period
(the first IIR stage, a1 = C_H/(C_H + C_R) = 0.375), then with the buffer capacitor C_B (the
second, a2 = C_B/(C_B + C_R) = 0.667), and is then reset. Source followers carry the voltage
of C_B to the IF pins. The block wakes from power-down into specification within 1 us and
leaks under 5 uA while it is off.

At 1.5625 MHz IF the conversion gain is 13.9 dB at the typical corner and at least 9.6 dB at
every corner, and the supply current is 8.8 mA at 1.8 V, both in the CI run of bc8c084. The ideal filter has its 3 dB point near 5.7 MHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - rfp, rfn
     - input
     - RF from a 100 ohm differential source through 1 nH bond wires. The pins are
       DC-floating, so drive them through a balun or coupling capacitors.
   * - lop, lon
     - input
     - 2.4 GHz LO, complementary rail-to-rail squares
   * - clk
     - input
     - 100 MHz clock, synchronous with the LO (LO/24)
   * - en
     - input
     - enable, high active; low is power-down. Hold en low while the supply comes up, and
       for at least 200 ns before each rise (see Wake).
   * - tmode
     - input
     - production test mode, high active; tie low in the application
   * - tip, tin
     - input
     - test current port for a floating tester current source. Leave both open in the
       application. Outside the test period each pin is held at vcm through about 1 to
       2 kohm.
   * - ifp, ifn
     - output
     - buffered differential IF voltage, for a 0.5 pF sampler
   * - smp
     - output
     - 50 MHz strobe, high while the IF output is valid; sample on its falling edge

Operation
---------

Normal operation
~~~~~~~~~~~~~~~~

Raise en with the LO and the clock running. The phase sequencer starts on the first rising
edge of the clock. It keeps every switch open for that first clock period, its start
period, and from the second period on runs the switches of the sampling core in a fixed
order, which the table gives. H is the window in which the clock and its delayed copy are both high, L the
window in which both are low, and each rotating capacitor samples from the delayed clock's
rising edge to the next rising edge of the clock.

.. list-table::
   :header-rows: 1

   * - Period
     - Sample
     - H window
     - L window
   * - start
     - none
     - none
     - none
   * - 1, 3, 5, ...
     - S1
     - R2 (C_R2 into C_B)
     - Z2, smp
   * - 2, 4, 6, ...
     - S2
     - R1
     - Z1

C_B changes only in H windows. Take the IF output when smp falls, at the end of every other
L window. The output common mode is about 1.0 V at the typical corner (the wake curve
below, ``make curves`` on commit 8107103).

Power-down
~~~~~~~~~~

With en low the headers, power switches and footers of every stage are off, the LO and the
clock are gated at their first gates, and the sequencer is held in reset with every switch
open. The LO and the clock may keep running. The supply current is then at most 1.7 uA, at ff_hot (CI run of bc8c084).

Wake
~~~~

Hold en low while the supply comes up, and for at least 200 ns before each rise. When en
rises the bias reference starts, the common modes and the bias loops settle, and the
sequencer starts on the first clock edge, with the switches running from the second clock
period. 1 us after enable the output common mode is within 10 mV of its
final value and the transconductor current within 2 %, at every corner (CI run of bc8c084,
0.88, 0.86, 1.42 and 6.93 mV at tt, ss_cold, ff_hot and fs_hot). Take the first
sample that you need at full accuracy from 1 us after enable.

The wake bypass of R_B and of the P gate resistors is timed by a node that is precharged
only while en is low with the supply up. With en high at power-up, or after a shorter stop,
the wake bypass is not armed and the block is not in specification 1 us after enable: B's
N gates then charge through R_B alone. This fails at ss_cold and at fs_hot with en raised
together with the supply on the whole circuit, at all four corners on gm and cmgen alone
with en tied to the supply during a 1 us ramp, and at ss_cold after a stop of 20 ns, in
scratch runs that the project does not keep; no bench of the project runs either case.
The startup bench ties en to the supply but reads 8 us after the end of its 20 us ramp, and
``make warm`` stops for 200 ns, the shortest stop that was run: after it the block is back
within the wake row 1 us after enable at tt, ss_cold and ff_hot (ab8f914, ``make warm``;
fs_hot was not run there).

Test mode
~~~~~~~~~

Test mode recovers a1 and a2 on a low-speed tester, with no trim. Hold en and tmode high and
the LO pins static. The transconductor's stage A is then off, stage B's cascodes, power
switches and footers are off, its P gates are pulled to the supply, its self-bias resistor is
open, the LO is held on one phase, and the test switches connect tip and tin to the gm nodes
for the first clock period after the start period only.

1. Raise en with tmode high.
2. Force a DC current between tip and tin during the second clock period, the first after
   the start period (5 uA with a 1 MHz clock puts about 50 mV on the output in the tmode
   run at tt of ``make curves`` on 8107103).
3. Clock the chip at 1 MHz and read ifp - ifn just before each rising clock edge, from the
   end of the third period on.
4. Fit y_k = (a1 + a2) y_(k-1) - a1 a2 y_(k-2) + c to the differences of nine successive
   outputs by least squares. a1 and a2 are the roots of z^2 - (a1 + a2) z + a1 a2, the
   smaller one a1. ``felspar/tmode.py`` does this.

The slowest tester clock at which a1 and a2 were shown to hold is 100 kHz (``signoff sim
signoff/felspar_mix.toml tmode --corner tt,ss_cold,ff_hot,fs_hot --at tester_freq=1e5`` on
8107103): a1 reads 0.3785, 0.3798, 0.3818 and 0.3844 and a2 0.6589, 0.6589, 0.6558 and
0.6558 at tt, ss_cold, ff_hot and fs_hot, with X drooping 0.20 %, 0.18 %, 0.24 % and 0.18 %
within one period. Slower
clocks were not run, so do not use one.

The fit assumes that C_R1 and C_R2 are equal. The model shows that a difference between them
moves the recovered a1 about four times as much as the difference itself (the mismatch
curve below), because the two capacitors alternate from period to period.

Results
-------

The table gives every row of the specification and of the design's own targets at the four
corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C) of the specification, and fs_hot (fs, 1.62 V, 85 C, high R and C), where
the gain is lowest, with gain_drop read in the window from 0.70 us after a level step from
-40 to -20 dBm, made 1.64 us after enable (gain_drop_met and drop_ss_hv likewise). With
-20 dBm present from enable, the drop read from 1 us after enable misses 1 dB at fs_hot
(scratch runs of the conv deck with the tone at -20 dBm from enable, not kept; no bench of
the project reads it there). Every figure comes from ``signoff run
signoff/felspar_mix.toml`` in the CI run of f9234af, and the last column says where it comes
from: the transistors with the drawn core extracted and every other block from its
schematic, the schematic alone, the real-number model, Icarus or the OpenROAD flow. Mismatch
rows give the range of ten fixed-seed samples. nf_dsb and atten_25m are stretch rows of the
specification. The drawn core's own configuration adds core_a1 (0.3816, 0.3809, 0.3832) and
core_a2 (0.6579, 0.6585, 0.6558) at tt, ss_cold and ff_hot on the extracted core alone, in
the same CI run.

.. csv-table::
   :header: Row, Limit, tt, ss_cold, ff_hot, fs_hot, Source

   "function_tt", "≥ 8 dB", "13.91", "–", "–", "–", "transistors, extracted core"
   "conv_gain", "≥ 8 dB", "13.91", "11.69", "14.13", "9.574", "transistors, extracted core"
   "s11", "≤ -8 dB", "-14.13", "-11.6", "-17.91", "-10.84", "transistors, extracted core"
   "gain_drop", "≤ 1 dB", "0.826", "2.316", "0.537", "0.745", "transistors, extracted core"
   "vcm_settle", "≤ 10 mV", "0.8801", "0.855", "1.421", "6.928", "transistors, extracted core"
   "igm_settle", "≤ 2 %", "0.001095", "0.02001", "0.007002", "0.03654", "transistors, extracted core"
   "supply_current", "≤ 12 mA", "8.773", "–", "–", "–", "transistors, extracted core"
   "pd_current", "≤ 5 uA", "0.0162", "0.008657", "1.707", "0.3639", "transistors, extracted core"
   "a1", "≥ 0.35625 ≤ 0.39375", "0.3782", "0.3797", "0.381", "0.3844", "transistors, extracted core"
   "a2", "≥ 0.63365 ≤ 0.70035", "0.6588", "0.6589", "0.6562", "0.6558", "transistors, extracted core"
   "a1_mismatch", "≥ 0.35625 ≤ 0.39375", "0.3761 to 0.3826 (10 samples)", "–", "–", "–", "transistors, extracted core"
   "a2_mismatch", "≥ 0.63365 ≤ 0.70035", "0.6559 to 0.6603 (10 samples)", "–", "–", "–", "transistors, extracted core"
   "model_agreement", "≤ 1 dB", "0.274", "–", "–", "–", "model against transistors, extracted core"
   "match_stability", "≥ 45 deg", "88.68", "87.72", "92.41", "94.33", "transistors, extracted core"
   "bias_loop_stability", "≥ 45 deg", "87.12", "79.56", "92.13", "88.29", "transistors, extracted core"
   "bias_startup", "≥ 0.98 ≤ 1.02", "1", "1", "1", "1", "schematic"
   "seq_bench", "≤ 0", "0", "–", "–", "–", "RTL and gate level in Icarus"
   "seq_setup_slack", "≥ 0 ns", "0.78", "–", "–", "–", "routed by the OpenROAD flow"
   "seq_hold_slack", "≥ 0 ns", "0.21", "–", "–", "–", "routed by the OpenROAD flow"
   "seq_route_violations", "≤ 0", "0", "–", "–", "–", "routed by the OpenROAD flow"
   "nf_dsb", "≤ 8 dB", "9.878", "7.621", "11.6", "10.49", "transistors, extracted core"
   "atten_25m", "≥ 15 dB", "14.63", "–", "–", "–", "model"
   "gain_margin", "≥ 9.5 dB", "13.91", "11.69", "14.13", "9.574", "transistors, extracted core"
   "gain_drop_met", "≤ 1 dB", "0.826", "–", "0.537", "0.745", "transistors, extracted core"
   "gain_ss_hot", "≥ 8 dB", "–", "10.01 at temp=85", "–", "–", "transistors, extracted core"
   "drop_ss_hv", "≤ 1 dB", "–", "1.138 at vdd=1.98", "–", "–", "transistors, extracted core"
   "running_a1", "≥ 0.3", "0.2698", "0.2916", "0.2348", "0.3027", "transistors, extracted core"
   "running_a2", "≥ 0.63365 ≤ 0.70035", "0.6603", "0.6631", "0.6594", "0.6583", "transistors, extracted core"
   "test_isolation", "≥ 16 Mohm", "3.401e+04", "4.009e+04", "36.08", "145.1", "transistors, extracted core"
   "wake_vcm_final", "≤ 2.5 mV", "0.232", "0.3", "0.5764", "0.9949", "transistors, extracted core"
   "wake_igm_final", "≤ 0.5 %", "0.001052", "0.0005583", "0.002668", "0.002341", "transistors, extracted core"
   "seq_running", "≥ 1", "1", "1", "1", "1", "transistors, extracted core"
   "lodrv_supply", "≤ 2.6 mA", "1.883", "–", "–", "–", "transistors, extracted core"
   "phdrv_supply", "≤ 0.45 mA", "0.3198", "–", "–", "–", "transistors, extracted core"
   "core_loop_gain", "≤ 0.9", "0.5214", "0.5059", "0.5506", "0.5168", "transistors, extracted core"
   "core_loop_peak", "≤ 0.9", "0.5214", "0.5059", "0.5506", "0.5168", "transistors, extracted core"
   "vbb_loop_stability", "≥ 45 deg", "92.08", "92", "94.92", "92.54", "transistors, extracted core"
   "vba_loop_stability", "≥ 45 deg", "116.2", "121.5", "114.8", "122.8", "transistors, extracted core"
   "vha_loop_stability", "≥ 45 deg", "89.15", "89.98", "89.19", "89.33", "transistors, extracted core"
   "gm_cp", "≤ 100 fF", "90.93", "90.83", "93.14", "94.81", "transistors, extracted core"
   "gm_rout", "≥ 5 kohm", "7.382", "13.89", "3.305", "7.973", "transistors, extracted core"
   "gm_leak", "≤ 0.4 mS", "0.5042", "0.472", "0.5983", "0.5178", "transistors, extracted core"
   "gm_sat_margin", "≥ 50 mV", "151.3", "108.6", "85.14", "119.9", "transistors, extracted core"
   "gm_switch_vds", "≤ 20 mV", "10.57", "9.73", "14.46", "11.7", "transistors, extracted core"
   "gm_stack_current", "≤ 5 %", "0.2856", "0.6507", "5.122", "0.3047", "transistors, extracted core"
   "gm_vcm", "≤ 5 mV", "0.00311", "0.004204", "0.001892", "0.00587", "transistors, extracted core"
   "gm_vcm_mismatch", "≤ 5 mV", "0.1948 to 3.731 (10 samples)", "–", "–", "–", "transistors, extracted core"
   "gm_offset", "≤ 80 mV", "0.5276 to 11.84 (10 samples)", "–", "–", "–", "schematic"
   "core_zreset", "≤ 0.1 %", "0.04447", "0.03886", "0.05659", "0.05075", "transistors, extracted core"
   "core_settle", "≤ 0.1 %", "0.00318", "0.01442", "0.007253", "0.006457", "transistors, extracted core"
   "clkin_delay_min", "≥ 0.3 ns", "0.7479", "1.183", "0.573", "0.9428", "schematic"
   "clkin_delay_max", "≤ 1.5 ns", "0.7479", "1.183", "0.573", "0.9428", "schematic"
   "lodrv_current", "≤ 2.6 mA", "1.886", "–", "–", "–", "transistors, extracted core"
   "lodrv_gap", "≤ 0 ps", "0", "0", "0", "0", "transistors, extracted core"
   "lodrv_swing", "≥ 90 %", "107.7", "109.4", "106.2", "107.7", "transistors, extracted core"
   "lodrv_hold", "≥ 1", "1", "1", "1", "1", "transistors, extracted core"
   "sfbuf_gain", "≥ 0.9", "0.9371", "0.9481", "0.9244", "0.9208", "schematic"
   "sfbuf_settle", "≤ 3 ns", "4.139", "4.147", "2.085", "4.232", "schematic"
   "sfbuf_headroom", "≥ 150 mV", "599.5", "246", "905.3", "666.1", "schematic"
   "phase_gap", "≥ 0 ns", "0.66", "1.115", "0.475", "0.77", "transistors, extracted core"

Outside CI, each block's shortest bench ran at ten crossings of process, supply, temperature
and passives (``make crossings`` on 70439a2, the circuit of this datasheet). fs, 85 C, 1.62 V
with R and C high is also the fourth corner, fs_hot.

.. csv-table::
   :header: "Bench", "Row", "ss, -40 C, 1.98 V", "ff, 85 C, 1.62 V", "ss, 85 C, 1.62 V", "ff, -40 C, 1.98 V", "ff, 85 C, 1.98 V, R and C high", "ss, -40 C, 1.62 V, R and C low", "sf, 85 C, 1.62 V, R and C high", "fs, 85 C, 1.62 V, R and C high", "sf, -40 C, 1.98 V, R and C low", "fs, -40 C, 1.98 V, R and C low"

   "gm_node", "gm_cp", "89.63", "93.45", "93.93", "88.33", "91.17", "90.75", "90.64", "94.81", "86.78", "90.82"
   "gm_node", "gm_rout", "13.34", "3.634", "12.36", "3.512", "4.315", "11.21", "7.87", "7.973", "6.522", "6.362"
   "gm_node", "gm_leak", "0.4677", "0.5861", "0.4913", "0.5663", "0.5535", "0.4802", "0.4986", "0.5178", "0.4932", "0.5145"
   "gm_node", "gm_sat_margin", "138.8", "99.61", "130.9", "139.3", "122.7", "97.09", "96.33", "119.9", "115.4", "151.2"
   "gm_node", "gm_switch_vds", "7.395", "15.6", "13.38", "9.709", "10.9", "13.13", "12.7", "11.7", "9.88", "8.821"
   "gm_node", "gm_stack_current", "3.882", "3.926", "0.958", "5.404", "8.381", "2.311", "3.443", "0.3047", "1.28", "3.939"
   "gm_node", "gm_vcm", "0.003492", "0.002092", "0.00478", "0.002495", "0.000786", "0.003786", "0.004579", "0.00587", "0.002527", "0.002833"
   "tiso", "test_isolation", "4.007e+04", "35.62", "92.05", "3.977e+04", "35.54", "4.009e+04", "21.92", "145.1", "3.989e+04", "4.007e+04"
   "s11", "s11", "-12.01", "-17.46", "-10.54", "-18.41", "-11.03", "-16.36", "-10.5", "-10.84", "-16.37", "-16.96"
   "loop", "match_stability", "85.73", "94.99", "91.04", "88.86", "95.94", "85.48", "93.17", "94.33", "85.24", "84.42"
   "loop", "bias_loop_stability", "76.51", "91.88", "81.53", "91.39", "92.37", "79.2", "89.27", "88.29", "86.26", "84.61"
   "startup", "bias_startup", "1", "1", "1", "1", "1", "1", "1", "1", "1", "1"
   "core_reset", "core_zreset", "0.0427", "0.04521", "0.06311", "0.05523", "0.04582", "0.04221", "0.03822", "0.05075", "0.05546", "0.05277"
   "core_reset", "core_settle", "0.001549", "0.005486", "0.04333", "0.001853", "0.005666", "0.001323", "0.002264", "0.006457", "0.002269", "0.003707"
   "lodrv", "lodrv_current", "2.053", "1.725", "1.699", "2.039", "2.153", "1.607", "1.687", "1.74", "2.025", "2.067"
   "lodrv", "lodrv_gap", "0", "0", "0", "0", "0", "0", "0", "0", "0", "0"
   "lodrv", "lodrv_swing", "108.1", "107.2", "107.9", "107", "106.2", "109.4", "107.9", "107.7", "107.7", "107.5"
   "lodrv", "lodrv_hold", "1", "1", "1", "1", "1", "1", "1", "1", "1", "1"
   "clkin", "clkin_delay_min", "0.6569", "0.8434", "1.139", "0.5011", "0.573", "1.183", "1.019", "0.9428", "0.6015", "0.5468"
   "clkin", "clkin_delay_max", "0.6569", "0.8434", "1.139", "0.5011", "0.573", "1.183", "1.019", "0.9428", "0.6015", "0.5468"
   "overlap", "phase_gap", "0.59", "0.75", "0.955", "0.465", "0.475", "1.115", "0.915", "0.77", "0.555", "0.475"
   "sfbuf", "sfbuf_gain", "0.9514", "0.9225", "0.9322", "0.9433", "0.9258", "0.949", "0.9277", "0.9208", "0.9519", "0.9448"
   "sfbuf", "sfbuf_settle", "4.16", "3.681", "4.213", "2.874", "3.267", "3.288", "4.238", "4.232", "3.979", "3.619"
   "sfbuf", "sfbuf_headroom", "614.3", "536.4", "401.9", "783.3", "998.5", "194.5", "366.7", "666.1", "522.3", "825.3"
   "pdown", "pd_current", "0.008779", "0.8006", "0.02338", "0.012", "1.707", "0.008672", "0.04394", "0.3639", "0.008874", "0.01016"
   "tmode", "a1", "0.3774", "0.3822", "0.3839", "0.3751", "0.3798", "0.3804", "0.3823", "0.3844", "0.3758", "0.3787"
   "tmode", "a2", "0.6598", "0.6561", "0.6566", "0.6594", "0.6581", "0.6573", "0.6578", "0.6558", "0.6593", "0.6576"
   "conv", "function_tt", "14.27", "12.59", "10.01", "16.08", "10.85", "14.83", "10.08", "9.574", "16.8", "17.56"
   "conv", "conv_gain", "14.27", "12.59", "10.01", "16.08", "10.85", "14.83", "10.08", "9.574", "16.8", "17.56"
   "conv", "gain_drop", "1.138", "0.675", "0.961", "0.793", "0.612", "1.947", "0.824", "0.745", "0.875", "0.94"
   "conv", "running_a1", "0.3069", "0.2427", "0.3223", "0.2411", "0.2616", "0.2443", "0.3362", "0.3027", "0.2507", "0.2515"
   "conv", "running_a2", "0.6588", "0.6593", "0.6577", "0.6595", "0.6609", "0.6617", "0.6599", "0.6583", "0.6603", "0.6592"

At ss, -40 C, 1.98 V the gain drop misses 1 dB, which stands in ``signoff/pending``, as
does its miss at ss, -40 C, 1.62 V with R and C low.

Curves
------

Every curve is at the typical corner. Each caption names the run that drew it.

IF response
~~~~~~~~~~~

.. image:: model_if_response.png

The conversion gain against IF from the real-number model, the ideal chain of the moving
average and the two IIR stages at 0.375 and 0.667 beside it, scaled to the model's gain at
1.5625 MHz, and the three tones of the transistor run. The model reads the buffer at the
100 MHz update, so tones above 50 MHz are taken where they fold. The charge that leaks from
X lowers the first pole in operation to about 0.27, which widens the band and leaves
14.6 dB of attenuation at 25 MHz against the 16.4 dB of the ideal chain.
From ``make if-response`` (parameters and transistor points from the model bench at tt on 8107103).

Gain and S11 against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_band.png

Left, the conversion gain at 1.5625 MHz IF with the LO tuned along the RF, estimated from the
model's gain at 2.4 GHz and the transconductance's .ac sweep from 2.2 to 2.6 GHz (schematic
gm with its outputs held at vcm). Right, S11 at the source plane (schematic gm, extracted
core). From ``make band`` (parameters from the model bench at tt on 8107103, s11 at tt on the same commit).

.. image:: s11_tt.png

S11 over a wider span, from ``make curves`` on commit 8107103: -14.13 dB at its worst within
2.3 to 2.5 GHz.

Gain drop against input level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_compression.png

The drop of the conversion gain against the available input level, from the model, with the
transistors' drop at -20 dBm from the conv bench. The model's transconductor compresses as
measured with its outputs held at vcm, so it does not see the swing that X puts back on the
gm nodes, and it reads less drop than the transistors. From ``make compression`` (parameters from the model bench at tt on 8107103, conv at tt on the same commit, which reads a drop of 0.826 dB after the level step to -20 dBm against the model's 0.280 dB).

Wake
~~~~

.. image:: wake_tt.png

The output common mode and the transconductor current from enable, from the woken run of the
wake bench (``make curves`` on commit 8107103).

Test mode
~~~~~~~~~

.. image:: tmode_tt.png

The IF output in test mode with the samples that the fit takes and the fitted recursion,
from the tmode bench (``make curves`` on commit 8107103).

a1 and a2 against capacitor mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_mismatch.png

a1 and a2 recovered from the model's test-mode steps, with one capacitor off by up to 4 %.
The grey lines are the specification's 5 % bounds. From ``make a-mismatch`` (parameters from the model bench at tt on 8107103).

IF samples
~~~~~~~~~~

.. image:: conv_tt.png

The held IF samples of the small-signal and the -20 dBm windows and the spectrum of the
small-signal window, from the conv bench (``make demo``).

The sampling core
~~~~~~~~~~~~~~~~~

.. image:: core_layout.png

The drawn sampling core: 46 one-picofarad MIM units in a common-centroid array, symmetric
about the differential axis, inside a ring of dummies, with the switch columns under it.

The real-number model
---------------------

``model/felspar_mix_model.sv`` models the transconductor (its transconductance at the LO,
its compression, its output resistance and the charge that its node capacitance C_P takes
from X at every LO edge), the LO commutation, the moving average, both IIR stages, the
output buffer's gain and the 50 MHz readout. It runs in Icarus with the sequencer's own RTL.
The model bench (``benches/model.py``) takes its parameters from block simulations at the
same corner and runs the whole circuit's small-signal window on transistors beside it.

The table gives the parameters at tt, each with the block simulation that gives it, and the
model against the transistors in the same run (the CI run of bc8c084, which gave exactly the figures of ``make records`` on 8107103).

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Parameter
     - tt
     - Block simulation
   * - GM, current of one gm node per volt at the pins
     - 13.61 mS
     - gm and cmgen with both outputs held at vcm, -40 dBm tone at 2.4015625 GHz
   * - A_SAT, soft-limiter knee of GM
     - 209 mV
     - the same at -20 dBm, where GM falls to 13.17 mS with 54.4 mV at the pins
   * - C_P, capacitance of one gm node
     - 90.9 fF
     - the gm_node bench, .ac at 2.4 GHz with the core's LO gates open
   * - R_OUT, output resistance of one gm node
     - 7.38 kohm
     - the gm_node bench, .ac at 100 MHz
   * - R_SW, one LO switch
     - 173 ohm
     - the extracted core, real part of the impedance through TG+ at 10 MHz
   * - C_X, C_R1, C_R2, C_B (differential)
     - 6.53, 10.86, 10.86, 21.18 pF
     - the extracted core with the output buffer, .ac at 100 kHz through the closed switches
   * - G_SF, output buffer gain
     - 0.937
     - the sfbuf bench

The share of the gm current that reaches X through the LO switch, against R_OUT and C_P, is
0.952, and the leak across X, 2 C_P f_LO + 1/(2 R_OUT), is 0.504 mS.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Model
     - Transistors
   * - conversion gain at 1.5625 MHz
     - 14.18 dB
     - 13.91 dB
   * - conversion gain at 6.25 MHz
     - 11.34 dB
     - 11.07 dB
   * - conversion gain at 12.5 MHz
     - 6.70 dB
     - 6.43 dB
   * - running first pole a1_run
     - 0.2694
     - 0.2698
   * - running second pole a2_run
     - 0.6607
     - 0.6603
   * - attenuation at 25 MHz against 1.5625 MHz
     - 14.63 dB
     - not run

The model reads 0.27 dB above the transistors at every tone, while its running poles agree
within 0.001, so the difference is a scale factor and not a shape. The model leaves out the
finite LO edges, during which both switch pairs conduct, and compresses its transconductor
with the outputs held, so it is the figure of the transistors that you should design with.

Noise
-----

The DSB noise figure at 1.5625 MHz IF is an estimate from .noise plus kT/C, because ngspice
has no periodic noise analysis: 9.88, 7.62, 11.60 and 10.49 dB at tt, ss_cold, ff_hot and fs_hot in the CI run of bc8c084. The specification's stretch goal of 8 dB is not
met.

Open items
----------

``signoff/pending`` lists every row that is not met with its best figure and its attempts.
At the time of this datasheet these are open:

- the gain drop after the level step to -20 dBm at ss_cold (2.32 dB) and at the crossings
  ss, -40 C, 1.98 V (drop_ss_hv, 1.14 dB) and ss, -40 C, 1.62 V, R and C low (1.95 dB): the
  common mode of X falls after the step, and only B's output resistance and the slow R_B loop
  hold it;
- the design's own rows on the leak from X (running_a1, gm_leak, gm_rout), on the current of
  the transconductor against its reference at the fast corners (gm_stack_current), on the
  saturation margin at the -20 dBm peaks (gm_peak_margin, not judged by a row) and on the
  output buffer's settling (sfbuf_settle).
