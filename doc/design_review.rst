Design review record
====================

The plan was reviewed before any circuit was drawn, and a second review of the plan followed.
The tables keep each failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Where a figure is quoted, the run that made it is named in the last
column. ``signoff/pending`` lists every case that is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Charge leaks from X through the commutated gm node: with 0.2 pF on the node and
       400 ohm of r_out the leak conductance is about twice what the rotation takes away,
       so the gain falls 8 to 10 dB and misses 8 dB at ss_cold.
     - blocker
     - Stage A with R_F drives a smaller cascoded stage B through C_c, and each C_R samples
       for a whole period.
     - ``gm_node`` prints C_p, r_out and the leak at every corner (``gm_cp``, ``gm_rout``,
       ``gm_leak``); ``conv`` gives the gain.
   * - In test mode a low gate leaves R_B as a 20 kohm leak across the integrator, so the
       fit recovers a1 near zero.
     - blocker
     - gm_off turns B's cascodes and footer off and opens R_B with a series switch.
     - ``tmode`` (a1, a2 at every corner and over ten mismatch samples) and ``tiso``
       (resistance from gmp to gmn in test mode, at least 16 Mohm).
   * - Standard-Vt inverters do not fit under a header at ss_cold.
     - blocker
     - A, B and the replica use LVT devices.
     - ``gm_node`` prints the header margin and the stack current at every corner
       (``gm_header_margin``, ``gm_stack_current``).
   * - Off headers leak 15 to 30 uA at ff_hot.
     - blocker
     - NMOS footers under every stack, replica and follower; high-Vt PMOS in the drivers.
     - ``pdown`` prints each supply group's current at every corner.
   * - The LO driver cannot meet 2.5 mA and the phase drivers were under-counted.
     - major
     - LO switches sized for B's current, at most 150 fF per line.
     - ``power`` prints lodrv, phdrv and the rest on separate supplies (``lodrv_supply``,
       ``phdrv_supply``).
   * - Two Z gates in series leave 0.3 to 0.5 % of the charge on C_R.
     - major
     - A transmission gate across each C_R shorts it, and two small gates set its common
       mode to vcm.
     - ``core_reset`` prints the residue at every corner (``core_zreset``).
   * - The run time of the long transients was under-counted.
     - major
     - conv is one transient with an amplitude step; tmode and startup hold the LO pins
       static; the long decks use KLU.
     - The CPU time of each bench, recorded in the README from the CI run.
   * - The worst corners for d and for R_on are crossings (ff at -40 C and ss at 85 C).
     - minor
     - Both budgets are stated at those crossings.
     - ``clkin`` and ``overlap`` at every corner; the crossings themselves are not run yet.
   * - B's R_B self-bias loop has two close poles in common mode, so its phase margin can
       fall near 35 degrees.
     - major
     - A series R-C from each B gate to vss flattens the loop gain near the output pole.
     - ``loop`` (``bias_loop_stability``) and ``wake``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Tester and pad capacitance on tip and tin hangs on X through the test resistors for
       the whole test, so 20 pF per pin makes a1 read 0.615.
     - blocker
     - The sequencer closes the test switches for the first period only, and a1 and a2 are
       fitted to the free decay that follows, from the end of the second period.
     - ``tmode`` loads each pin with 20 pF and 10 Mohm.
   * - The Z select shares a parity register with the R select, clocked on falling ck, so it
       can change just before its own window and short the capacitor being sampled.
     - major
     - The R select is registered on falling ckd and the Z select on rising ckd from the
       R select, so each changes only inside the other's window.
     - ``overlap`` (gate-level sequencer, clkin and phdrv) at every corner (``phase_gap``).
   * - With the LO running, C_p and r_out move the first IIR pole from 0.375 to about 0.26,
       and the attenuation at 25 MHz misses 15 dB; test mode cannot see it.
     - major
     - Still open. The leak is held to 0.4 mS as a design target, and a transistor row
       comparing the gain at a second IF is not built yet.
     - ``gm_node`` (``gm_leak``); the second-IF row is listed in ``signoff/pending``.
   * - The wake bench took its final values 1 us after the judged point, so a slow tail
       of 5 us reads as 0.9 % instead of 5 %.
     - major
     - In part: the wake run lasts 3 us, takes its final values from 2.5 to 3.0 us and
       holds their drift against 2.0 to 2.5 us. A separate, fully settled run is not built.
     - ``wake`` (``wake_vcm_final``, ``wake_igm_final``).
   * - No configuration holds a drawn core to DRC and LVS.
     - major
     - Not built yet: the core is not drawn. It needs a configuration of kind analog with
       DRC, LVS and extraction, and conv and tmode on its extracted netlist.
     - Listed in ``signoff/pending``.
