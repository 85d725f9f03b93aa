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

At 1.5625 MHz IF the conversion gain is 13.4 dB at the typical corner and at least 9.3 dB at
every corner of the specification, and the supply current is 8.8 mA at 1.8 V, both in the CI
run of 65f58c2. The ideal filter has its 3 dB point near 5.7 MHz.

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
     - enable, high active; low is power-down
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
L window. The output common mode is about 1.05 V at the typical corner (the wake curve
below, ``make curves`` on commit f330d96).

Power-down
~~~~~~~~~~

With en low the headers, power switches and footers of every stage are off, the LO and the
clock are gated at their first gates, and the sequencer is held in reset with every switch
open. The LO and the clock may keep running. The supply current is then at most 1.7 uA, at ff_hot (CI run of 65f58c2).

Wake
~~~~

When en rises the bias reference starts, the common modes and the bias loops settle, and the
sequencer starts on the first clock edge, with the switches running from the second clock
period. 1 us after enable the output common mode is within 10 mV of its
final value and the transconductor current within 2 %, at every corner (CI run of 65f58c2,
0.69, 5.00 and 0.19 mV at tt, ss_cold and ff_hot). Take the first
sample that you need at full accuracy from 1 us after enable.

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
   run at tt of ``make curves`` on f330d96).
3. Clock the chip at 1 MHz and read ifp - ifn just before each rising clock edge, from the
   end of the third period on.
4. Fit y_k = (a1 + a2) y_(k-1) - a1 a2 y_(k-2) + c to the differences of nine successive
   outputs by least squares. a1 and a2 are the roots of z^2 - (a1 + a2) z + a1 a2, the
   smaller one a1. ``felspar/tmode.py`` does this.

The slowest tester clock at which a1 and a2 were shown to hold is 100 kHz (``signoff sim
signoff/felspar_mix.toml tmode --corner tt,ss_cold,ff_hot --at tester_freq=1e5`` on the
circuit of e4cfb08): a1 reads 0.3747, 0.3744 and 0.3774 and a2 0.6639, 0.6648 and 0.6639 at
tt, ss_cold and ff_hot, with X drooping 0.17 %, 0.15 % and -0.59 % within one period. Slower
clocks were not run, so do not use one.

The fit assumes that C_R1 and C_R2 are equal. The model shows that a difference between them
moves the recovered a1 about four times as much as the difference itself (the mismatch
curve below), because the two capacitors alternate from period to period.

Results
-------

The table gives every row of the specification and of the design's own targets at the three
corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 85 C, low R and C). Every figure comes from ``signoff run
signoff/felspar_mix.toml`` in the CI run of 65f58c2, and the last column says where it comes
from: the transistors with the drawn core extracted and every other block from its
schematic, the schematic alone, the real-number model, Icarus or the OpenROAD flow. Mismatch
rows give the range of ten fixed-seed samples. nf_dsb and atten_25m are stretch rows of the
specification. The drawn core's own configuration adds core_a1 (0.3816, 0.3809, 0.3832) and
core_a2 (0.6579, 0.6585, 0.6558) at tt, ss_cold and ff_hot on the extracted core alone, in
the same CI run.

.. csv-table::
   :header: Row, Limit, tt, ss_cold, ff_hot, Source

   "function_tt", "≥ 8 dB", "13.38", "–", "–", "transistors, extracted core"
   "conv_gain", "≥ 8 dB", "13.38", "9.285", "13.8", "transistors, extracted core"
   "s11", "≤ -8 dB", "-13.11", "-10.41", "-15.64", "transistors, extracted core"
   "gain_drop", "≤ 1 dB", "0.915", "0.324", "0.635", "transistors, extracted core"
   "vcm_settle", "≤ 10 mV", "0.694", "5", "0.1852", "transistors, extracted core"
   "igm_settle", "≤ 2 %", "0.0001929", "0.001369", "8.995e-05", "transistors, extracted core"
   "supply_current", "≤ 12 mA", "8.837", "–", "–", "transistors, extracted core"
   "pd_current", "≤ 5 uA", "0.01625", "0.00868", "1.681", "transistors, extracted core"
   "a1", "≥ 0.35625 ≤ 0.39375", "0.3794", "0.3804", "0.3808", "transistors, extracted core"
   "a2", "≥ 0.63365 ≤ 0.70035", "0.6583", "0.6584", "0.6562", "transistors, extracted core"
   "a1_mismatch", "≥ 0.35625 ≤ 0.39375", "0.3785 to 0.3822 (10 samples)", "–", "–", "transistors, extracted core"
   "a2_mismatch", "≥ 0.63365 ≤ 0.70035", "0.6564 to 0.6589 (10 samples)", "–", "–", "transistors, extracted core"
   "model_agreement", "≤ 1 dB", "0.539", "–", "–", "model against transistors, extracted core"
   "match_stability", "≥ 45 deg", "87.97", "90.78", "91.83", "transistors, extracted core"
   "bias_loop_stability", "≥ 45 deg", "77.73", "69.2", "91.3", "transistors, extracted core"
   "bias_startup", "≥ 0.98 ≤ 1.02", "1", "1", "1", "schematic"
   "seq_bench", "≤ 0", "0", "–", "–", "RTL and gate level in Icarus"
   "seq_setup_slack", "≥ 0 ns", "0.78", "–", "–", "routed by the OpenROAD flow"
   "seq_hold_slack", "≥ 0 ns", "0.21", "–", "–", "routed by the OpenROAD flow"
   "seq_route_violations", "≤ 0", "0", "–", "–", "routed by the OpenROAD flow"
   "nf_dsb", "≤ 8 dB", "10.07", "8.892", "11.72", "transistors, extracted core"
   "atten_25m", "≥ 15 dB", "14.57", "–", "–", "model"
   "running_a1", "≥ 0.3", "0.2655", "0.2503", "0.2225", "transistors, extracted core"
   "running_a2", "≥ 0.63365 ≤ 0.70035", "0.6596", "0.6926", "0.6595", "transistors, extracted core"
   "test_isolation", "≥ 16 Mohm", "3.475e+04", "4.001e+04", "31.94", "transistors, extracted core"
   "wake_vcm_final", "≤ 2.5 mV", "0.033", "0.165", "0.6302", "transistors, extracted core"
   "wake_igm_final", "≤ 0.5 %", "0.0001157", "7.401e-05", "0.0001462", "transistors, extracted core"
   "seq_running", "≥ 1", "1", "1", "1", "transistors, extracted core"
   "lodrv_supply", "≤ 2.6 mA", "1.883", "–", "–", "transistors, extracted core"
   "phdrv_supply", "≤ 0.45 mA", "0.3189", "–", "–", "transistors, extracted core"
   "gm_cp", "≤ 100 fF", "92.3", "93.59", "94.64", "transistors, extracted core"
   "gm_rout", "≥ 5 kohm", "6.025", "19.44", "2.354", "transistors, extracted core"
   "gm_leak", "≤ 0.4 mS", "0.526", "0.4749", "0.6666", "transistors, extracted core"
   "gm_header_margin", "≥ 50 mV", "147.9", "-15.02", "120.9", "transistors, extracted core"
   "gm_stack_current", "≤ 5 %", "9.294", "25.63", "8.471", "transistors, extracted core"
   "gm_vcm", "≤ 5 mV", "0.003163", "0.00472", "0.002628", "transistors, extracted core"
   "gm_vcm_mismatch", "≤ 5 mV", "0.8528 to 3.92 (10 samples)", "–", "–", "transistors, extracted core"
   "gm_offset", "≤ 80 mV", "1.293 to 14.86 (10 samples)", "–", "–", "schematic"
   "core_zreset", "≤ 0.1 %", "0.04447", "0.03886", "0.05659", "transistors, extracted core"
   "core_settle", "≤ 0.1 %", "0.00318", "0.01442", "0.007253", "transistors, extracted core"
   "clkin_delay_min", "≥ 0.3 ns", "0.7479", "1.183", "0.573", "schematic"
   "clkin_delay_max", "≤ 1.5 ns", "0.7479", "1.183", "0.573", "schematic"
   "lodrv_current", "≤ 2.6 mA", "1.886", "–", "–", "transistors, extracted core"
   "lodrv_gap", "≤ 0 ps", "0", "0", "0", "transistors, extracted core"
   "lodrv_swing", "≥ 90 %", "107.7", "109.4", "106.2", "transistors, extracted core"
   "lodrv_hold", "≥ 1", "1", "1", "1", "transistors, extracted core"
   "sfbuf_gain", "≥ 0.9", "0.939", "0.949", "0.927", "schematic"
   "sfbuf_settle", "≤ 3 ns", "4.068", "4.107", "2.161", "schematic"
   "sfbuf_headroom", "≥ 150 mV", "599.5", "246", "905.3", "schematic"
   "phase_gap", "≥ 0 ns", "0.66", "1.115", "0.475", "transistors, extracted core"

Outside CI, each block's shortest bench ran at six crossings of process, supply, temperature
and passives (``make crossings``). The first table is from the analog circuit of d035c68, which is
the analog circuit of this datasheet, with overlap and tmode run again with the sequencer of
2f83173; lodrv and clkin, unchanged since, are from e4cfb08.

.. csv-table::
   :header: "Bench", "Row", "ss, -40 C, 1.98 V", "ff, 85 C, 1.62 V", "ss, 85 C, 1.62 V", "ff, -40 C, 1.98 V", "ff, 85 C, 1.98 V, R and C high", "ss, -40 C, 1.62 V, R and C low"

   "gm_node", "gm_cp", "93.51", "94.06", "94.71", "90.2", "93.67", "92.52"
   "gm_node", "gm_rout", "17.45", "2.533", "7.14", "4.461", "3.103", "16.06"
   "gm_node", "gm_leak", "0.4775", "0.6489", "0.5246", "0.5451", "0.6108", "0.4752"
   "gm_node", "gm_header_margin", "282.4", "-53.87", "-26.8", "398.9", "440.4", "-61.88"
   "gm_node", "gm_stack_current", "9.037", "26.59", "20.97", "7.338", "3.955", "47.26"
   "gm_node", "gm_vcm", "0.003547", "0.0005854", "0.005572", "0.002517", "0.004355", "0.004162"
   "core_reset", "core_zreset", "0.0427", "0.04521", "0.06311", "0.05523", "0.04582", "0.04221"
   "core_reset", "core_settle", "0.001549", "0.005486", "0.04333", "0.001853", "0.005666", "0.001323"
   "overlap", "phase_gap", "0.59", "0.75", "0.955", "0.465", "0.475", "1.115"
   "sfbuf", "sfbuf_gain", "0.9534", "0.9242", "0.9351", "0.9448", "0.9277", "0.9487"
   "sfbuf", "sfbuf_settle", "4.074", "3.709", "4.167", "2.956", "3.311", "3.181"
   "sfbuf", "sfbuf_headroom", "614.3", "536.4", "401.9", "783.3", "998.5", "194.5"
   "pdown", "pd_current", "0.008832", "0.775", "0.02248", "0.01235", "1.68", "0.008592"
   "tmode", "a1", "0.378", "0.3814", "0.3792", "0.3766", "0.3801", "0.3808"
   "tmode", "a2", "0.6595", "0.656", "0.6587", "0.6588", "0.6578", "0.657"
   "conv", "function_tt", "13.71", "11.38", "7.572", "16.49", "9.021", "11.31"
   "conv", "conv_gain", "13.71", "11.38", "7.572", "16.49", "9.021", "11.31"
   "conv", "gain_drop", "1.356", "0.67", "0.212", "0.914", "0.758", "0.666"
   "conv", "running_a1", "0.2852", "0.2388", "0.3013", "0.2401", "0.2525", "0.2285"
   "conv", "running_a2", "0.6593", "0.6594", "0.6625", "0.6597", "0.6609", "0.6784"
   "tiso", "test_isolation", "4e+04", "30.82", "92.39", "3.97e+04", "30.61", "4.001e+04"
   "s11", "s11", "-11.04", "-15.78", "-10.25", "-14.87", "-11.41", "-13.33"
   "loop", "match_stability", "86.99", "94.16", "91.11", "86.6", "97.74", "88.55"
   "loop", "bias_loop_stability", "54.67", "92.76", "87.77", "86.2", "89.78", "73.3"
   "startup", "bias_startup", "1", "1", "1", "1", "1", "1"

.. csv-table::
   :header: "Bench", "Row", "ss, -40 C, 1.98 V", "ff, 85 C, 1.62 V", "ss, 85 C, 1.62 V", "ff, -40 C, 1.98 V", "ff, 85 C, 1.98 V, R and C high", "ss, -40 C, 1.62 V, R and C low"

   "lodrv", "lodrv_current", "2.051", "1.726", "1.695", "2.039", "2.154", "1.604"
   "lodrv", "lodrv_gap", "0", "0", "0", "0", "0", "0"
   "lodrv", "lodrv_swing", "108.1", "107.2", "108", "107.1", "106.2", "109.5"
   "lodrv", "lodrv_hold", "1", "1", "1", "1", "1", "1"
   "clkin", "clkin_delay_min", "0.6569", "0.8434", "1.139", "0.5011", "0.573", "1.183"
   "clkin", "clkin_delay_max", "0.6569", "0.8434", "1.139", "0.5011", "0.573", "1.183"

At ss, 85 C, 1.62 V the conversion gain misses 8 dB, and at ss, -40 C, 1.98 V the gain drop
misses 1 dB. Both stand in ``signoff/pending``.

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
From ``make if-response`` (parameters and transistor points from the model bench at tt on 014a754).

Gain and S11 against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_band.png

Left, the conversion gain at 1.5625 MHz IF with the LO tuned along the RF, estimated from the
model's gain at 2.4 GHz and the transconductance's .ac sweep from 2.2 to 2.6 GHz (schematic
gm with its outputs held at vcm). Right, S11 at the source plane (schematic gm, extracted
core). From ``make band`` (parameters from the model bench at tt on 014a754, s11 at tt on the same commit).

.. image:: s11_tt.png

S11 over a wider span, from ``make curves`` on commit f330d96: -13.11 dB at its worst within
2.3 to 2.5 GHz.

Gain drop against input level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_compression.png

The drop of the conversion gain against the available input level, from the model, with the
transistors' drop at -20 dBm from the conv bench. The model's transconductor compresses as
measured with its outputs held at vcm, so it does not see the swing that X puts back on the
gm nodes, and it reads less drop than the transistors. From ``make compression`` (parameters from the model bench at tt on 014a754, conv at tt on the same commit, which reads a drop of 0.922 dB at -20 dBm against the model's 0.615 dB).

Wake
~~~~

.. image:: wake_tt.png

The output common mode and the transconductor current from enable, from the woken run of the
wake bench (``make curves`` on commit f330d96).

Test mode
~~~~~~~~~

.. image:: tmode_tt.png

The IF output in test mode with the samples that the fit takes and the fitted recursion,
from the tmode bench (``make curves`` on commit f330d96).

a1 and a2 against capacitor mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_mismatch.png

a1 and a2 recovered from the model's test-mode steps, with one capacitor off by up to 4 %.
The grey lines are the specification's 5 % bounds. From ``make a-mismatch`` (parameters from the model bench at tt on 014a754).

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
model against the transistors in the same run (the CI run of 65f58c2, which gave exactly the figures of ``make records`` on 014a754).

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Parameter
     - tt
     - Block simulation
   * - GM, current of one gm node per volt at the pins
     - 13.55 mS
     - gm and cmgen with both outputs held at vcm, -40 dBm tone at 2.4015625 GHz
   * - A_SAT, soft-limiter knee of GM
     - 129 mV
     - the same at -20 dBm, where GM falls to 12.61 mS with 50.9 mV at the pins
   * - C_P, capacitance of one gm node
     - 92.3 fF
     - the gm_node bench, .ac at 2.4 GHz with the core's LO gates open
   * - R_OUT, output resistance of one gm node
     - 6.03 kohm
     - the gm_node bench, .ac at 100 MHz
   * - R_SW, one LO switch
     - 195 ohm
     - the extracted core, real part of the impedance through TG+ at 10 MHz
   * - C_X, C_R1, C_R2, C_B (differential)
     - 6.53, 10.87, 10.87, 21.18 pF
     - the extracted core with the output buffer, .ac at 100 kHz through the closed switches
   * - G_SF, output buffer gain
     - 0.939
     - the sfbuf bench

The share of the gm current that reaches X through the LO switch, against R_OUT and C_P, is
0.937, and the leak across X, 2 C_P f_LO + 1/(2 R_OUT), is 0.526 mS.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Model
     - Transistors
   * - conversion gain at 1.5625 MHz
     - 13.92 dB
     - 13.38 dB
   * - conversion gain at 6.25 MHz
     - 11.08 dB
     - 10.56 dB
   * - conversion gain at 12.5 MHz
     - 6.46 dB
     - 5.94 dB
   * - running first pole a1_run
     - 0.2654
     - 0.2655
   * - running second pole a2_run
     - 0.6605
     - 0.6596
   * - attenuation at 25 MHz against 1.5625 MHz
     - 14.57 dB
     - not run

The model reads 0.54 dB above the transistors at every tone, while its running poles agree
within 0.001, so the difference is a scale factor and not a shape. The model leaves out the
finite LO edges, during which both switch pairs conduct, and compresses its transconductor
with the outputs held, so it is the figure of the transistors that you should design with.

Noise
-----

The DSB noise figure at 1.5625 MHz IF is an estimate from .noise plus kT/C, because ngspice
has no periodic noise analysis: 10.07, 8.89 and 11.72 dB at tt, ss_cold and ff_hot in the CI run of 65f58c2. The specification's stretch goal of 8 dB is not
met.

Open items
----------

``signoff/pending`` lists every row that is not met with its best figure and its attempts.
At the time of this datasheet these are open:

- the design's own rows on the leak from X (running_a1, gm_leak, gm_rout), on the headroom of
  the transconductor (gm_header_margin, gm_stack_current) and on the output buffer's
  settling (sfbuf_settle);
- the conversion gain at ss, 85 C, 1.62 V and the gain drop at ss, -40 C, 1.98 V, at
  crossings outside CI.
