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
every corner of the specification, with the filter's 3 dB point near 5.7 MHz. The supply
current is 8.8 mA at 1.8 V.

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
edge of the clock and runs the switches of the sampling core in a fixed order, which the
table gives. H is the window in which the clock and its delayed copy are both high, L the
window in which both are low, and each rotating capacitor samples from the delayed clock's
rising edge to the next rising edge of the clock.

.. list-table::
   :header-rows: 1

   * - Period
     - Sample
     - H window
     - L window
   * - even
     - S1
     - R2 (C_R2 into C_B)
     - Z2, smp
   * - odd
     - S2
     - R1
     - Z1

C_B changes only in H windows. Take the IF output when smp falls, at the end of every other
L window. The output common mode is about 1.05 V at the typical corner (the wake curve
below).

Power-down
~~~~~~~~~~

With en low the headers and footers of every stage are off, the LO and the clock are gated
at their first gates, and the sequencer is held in reset with every switch open. The LO and
the clock may keep running. The supply current is then at most 1.7 uA at ff_hot.

Wake
~~~~

When en rises the bias reference starts, the common modes and the bias loops settle, and the
sequencer starts at once. 1 us after enable the output common mode is within 10 mV of its
final value and the transconductor current within 2 %, at every corner. Take the first
sample that you need at full accuracy from 1 us after enable.

Test mode
~~~~~~~~~

Test mode recovers a1 and a2 on a low-speed tester, with no trim. Hold en and tmode high and
the LO pins static. The transconductor's stage A is then off, stage B's cascodes, headers and
footers are off, its self-bias resistor is open, the LO is held on one phase, and the test
switches connect tip and tin to the gm nodes for the first clock period only.

1. Raise en with tmode high.
2. Force a DC current between tip and tin during the first clock period (5 uA with a 1 MHz
   clock puts about 50 mV on the output).
3. Clock the chip at 1 MHz and read ifp - ifn just before each rising clock edge, from the
   end of the second period on.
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

FIGURES_PLACEHOLDER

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
MODEL_RUN_IF

Gain and S11 against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_band.png

Left, the conversion gain at 1.5625 MHz IF with the LO tuned along the RF, estimated from the
model's gain at 2.4 GHz and the transconductance's .ac sweep from 2.2 to 2.6 GHz (schematic
gm with its outputs held at vcm). Right, S11 at the source plane (schematic gm, extracted
core). MODEL_RUN_BAND

.. image:: s11_tt.png

S11 over a wider span, from ``make curves`` on commit d440da4: -13.11 dB at its worst within
2.3 to 2.5 GHz.

Gain drop against input level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_compression.png

The drop of the conversion gain against the available input level, from the model, with the
transistors' drop at -20 dBm from the conv bench. The model's transconductor compresses as
measured with its outputs held at vcm, so it does not see the swing that X puts back on the
gm nodes, and it reads less drop than the transistors. MODEL_RUN_COMPRESSION

Wake
~~~~

.. image:: wake_tt.png

The output common mode and the transconductor current from enable, from the woken run of the
wake bench (``make curves`` on commit d440da4).

Test mode
~~~~~~~~~

.. image:: tmode_tt.png

The IF output in test mode with the samples that the fit takes and the fitted recursion,
from the tmode bench (``make curves`` on commit d440da4).

a1 and a2 against capacitor mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_mismatch.png

a1 and a2 recovered from the model's test-mode steps, with one capacitor off by up to 4 %.
The grey lines are the specification's 5 % bounds. MODEL_RUN_MISMATCH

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

MODEL_TABLE

Noise
-----

The DSB noise figure at 1.5625 MHz IF is an estimate from .noise plus kT/C, because ngspice
has no periodic noise analysis: NOISE_FIGURES. The specification's stretch goal of 8 dB is not
met.

Open items
----------

``signoff/pending`` lists every row that is not met with its best figure and its attempts.
At the time of this datasheet the design's own rows on the leak from X (running_a1,
gm_leak, gm_rout), on the headroom of the transconductor (gm_header_margin,
gm_stack_current) and on the output buffer's settling (sfbuf_settle) are open, and so are
the conversion gain at ss, 85 C, 1.62 V and the gain drop at ss, -40 C, 1.98 V (crossings
outside CI).
