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
     - ``gm_node`` prints the saturation margin and the stack current at every corner
       (``gm_sat_margin``, ``gm_stack_current``).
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
     - The sequencer closes the test switches for the first period after its start period
       only, and a1 and a2 are fitted to the free decay that follows, from the end of the
       third period.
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
     - conv carries two more tones (6.25 and 12.5 MHz IF) and fits the running poles of
       the ideal chain to them. The leak itself is still open.
     - ``conv`` (``running_a1``, ``running_a2``) and ``gm_node`` (``gm_leak``).
   * - The wake bench took its final values 1 us after the judged point, so a slow tail
       of 5 us reads as 0.9 % instead of 5 %.
     - major
     - The woken run is judged at 1 us against a run enabled from its operating point at
       the same time after the LO starts, and the reference's drift is held.
     - ``wake`` (``vcm_settle``, ``igm_settle``, ``wake_vcm_final``, ``wake_igm_final``,
       ``seq_running``).
   * - No configuration holds a drawn core to DRC and LVS.
     - major
     - The core is drawn by ``layout/core.tcl`` and signed off by its own configuration of
       kind analog. The whole circuit simulates its extraction.
     - ``signoff/felspar_mix_core.toml`` (DRC, LVS, extraction, ``core_a1``, ``core_a2``).

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms at every corner. Each case below gives the
failing case, its severity, the fix and the row or run that covers it. Open cases stand in
``signoff/pending`` with their figures and attempts.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - B's halves share header and footer nodes, so in test mode gmp reaches gmn through two
       off LVT cascodes (0.075 Mohm at ff_hot) and a1 reads -0.013.
     - blocker
     - Each half has its own rail and footer node, B's headers turn off in test mode, and
       only a short piece of R_B sits on the gm node.
     - ``tiso`` (``test_isolation``) at every corner and at ff, 85 C, 1.62 V; ``tmode``.
   * - In the first test period the tester pads pull the common mode of X and C_B to near
       ground, and a1 reads 0.465 at ff_hot on the extracted core.
     - blocker
     - Two small transmission gates hold tip and tin at vcm whenever the test switches are
       open.
     - ``tmode`` (``a1``, ``a2``, ``a1_mismatch``, ``a2_mismatch``) and ``core_tmode``.
   * - The -20 dBm window at ss_cold is not settled, because B's self-bias recovers through
       R_B and C_c with about 7 us.
     - major
     - conv's -20 dBm window starts from the operating point, and conv prints the fit
       residual of each window (``resid_small_mv``, ``resid_large_mv``). What was left at
       tt was compression: the gm nodes swing about 0.16 V at -20 dBm and the common mode
       of X dipped 0.12 V whenever both S switches were open. B's NMOS cascode at minimum
       length and NMOS dummies on the S and R switches bring the drop to 0.922 dB at tt
       (``signoff sim`` of conv on d035c68).
     - ``conv`` (``gain_drop``).
   * - The output common mode still moves when the R_B bypass releases at ff_hot.
     - major
     - The bypass lasts about 0.44 us and re-arms when ``en`` falls. What was left was the
       settling of vbp itself (about 80 pF of L = 1 um gates on the mirror diode): every
       device on vbp now has L = 0.5 um, and the output common mode is within 1 mV of its
       final value at 1 us at ff_hot (``signoff sim`` of wake on e4cfb08).
     - ``wake`` (``vcm_settle``, ``wake_vcm_final``).
   * - The stacks do not fit under B's header at ss_cold (-26.5 mV of margin, 23.7 % of
       current error).
     - major
     - Three resizes were tried, and each cost gain or broke the wake. B's gates are now
       biased apart and its header is a power switch (review of the corners below). A's
       header current is still 9.3 % from its reference at tt.
     - ``gm_node`` (``gm_sat_margin``, ``gm_stack_current``).
   * - The LVT NMOS rotation switches are weak above 0.7 V at ss, -40 C (1.09 % left after
       3.5 ns).
     - major
     - R switches with a PMOS as wide as the NMOS, shorter phase lines in the redrawn core,
       and S switches with a 48 um PMOS (0.092 % at ss_cold).
     - ``core_reset`` (``core_settle``) at every corner.
   * - The followers settle 0.5 pF to 0.1 % in 4.2 ns against 3 ns.
     - minor
     - Open. The bench now starts the plates at vcm, as in the circuit (4.07, 4.11 and
       2.16 ns in the CI run of 6466ccb). An NMOS follower after each PMOS follower gave 1.59 ns at tt and 4.23 ns at
       ss_cold but broke tmode's fit at ff, 85 C, 1.62 V, so it was not kept.
     - ``sfbuf`` (``sfbuf_settle``).
   * - The loop bench printed a floor of 76.3 degrees wherever a step showed no ringing.
     - major
     - Loop gain in .ac, broken at one point in the bench's own copy of the gm netlist, for
       the R_F loop and for the R_B loop in common mode (the short R_B pieces on the gm
       nodes). The step stays as a check.
     - ``loop`` (``match_stability``, ``bias_loop_stability``).
   * - Test mode cannot see the leak that lowers the running first pole.
     - major
     - Three coherent tones in conv and a fit of the running poles.
     - ``conv`` (``running_a1``, ``running_a2``).
   * - A wake reference with ``en`` high from its operating point never reset the
       co-simulated sequencer.
     - major
     - The wrapper resets on a low ``en`` in the first picosecond; the bench checks that s1
       and s2 alternate.
     - ``wake`` (``seq_running``).
   * - The tester clock that a1 and a2 tolerate is not stated.
     - minor
     - tmode prints the droop of X within one step, and takes its tester frequency as a
       parameter; a1 and a2 hold at 100 kHz at every corner.
     - ``tmode`` (``x_droop_pct``) and its 100 kHz runs on e4cfb08, in the README.
   * - Matching of vcm against B's output common mode and of the gm output current is not
       held over mismatch.
     - major
     - Own rows over ten samples at tt. The vcm replica is one B half.
     - ``gm_node`` (``gm_vcm_mismatch``), ``gm_offset`` (``gm_offset``).
   * - Long transients stop at 3.815 us on coincident breakpoints.
     - major
     - LO and clock from a square without breakpoints.
     - ``wake`` and the whole-circuit benches.
   * - CI took 270 CPU-minutes.
     - major
     - conv ran its woken and settled windows side by side (it now makes one run with a level step), wake runs its 1 us woken run beside
       a 1.5 us reference, pdown and power are short, and the extracted core's fingers are merged. conv
       and wake keep ngspice's default trtol, which the co-simulated sequencer's XSPICE
       devices had cut to 1, with a 20 ps largest step; tmode and overlap use KLU. The CI
       run of 81d25b6 took 98 CPU-minutes and 14 minutes.
     - The CPU table in the README, from the CI run.
   * - The crossings were never run.
     - major
     - ``make crossings`` runs each block's shortest bench at the six crossings.
     - The crossings table in the README.
   * - The drawn core put 113 to 121 fF of wiring on each LO line, and the LO driver, sized
       for the switches' gates, left both LO gates of a side on at ss_cold (conv 1.1 dB).
     - blocker
     - Switch columns under the array with one track bundle between them, LO lines and gm
       nodes joined above the stack; LO driver with standard-Vt PMOS and a stronger chain.
     - ``lodrv`` (``lodrv_swing``, ``lodrv_hold``, ``lodrv_gap``) and ``conv``.
   * - gm_node, loop and s11 tied the test pins to ground, which the pin hold gates connect
       to vcm.
     - major
     - The test pins sit on pads in every bench.
     - ``gm_node`` (``gm_vcm``, ``gm_cp``), ``loop``, ``s11``.
   * - The planted cascode slip in test mode is no longer caught on the final circuit.
     - major
     - It stays planted as a listed miss; a second slip, B's header gates on the ungated
       bias, is caught by test_isolation.
     - The faults of ``signoff/felspar_mix.toml``.
   * - The routed sequencer misses setup by 2.30 ns at the slow corner: the S selects
       change on ck rising and must settle within d, before ckd rises.
     - major
     - The sample decode is split at mid-period into a part on ckd, whose select changes on
       ckd falling, and a part on ck low, whose select changes on ck rising, each with half
       a period to settle. The first clock period after en is a start period with every
       switch open.
     - ``flow`` (``seq_setup_slack``, ``seq_hold_slack``), ``seq`` (every phase rule at d of
       0.3 and 1.5 ns) and ``overlap`` (``phase_gap``).

Review of the corners
---------------------

The circuit with the core extracted was run over more points of the specification's range,
skewed process included. The cases below are those of the transconductor and its bias.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - B's P input is in triode at every corner (-156 mV at tt, -286 mV at fs, 85 C, 1.62 V),
       its cascode at fs there and its header at ss there. With one gate for both inputs the
       stack needs about 1.685 V at ss_cold.
     - blocker
     - B's P and N gates are AC-coupled apart. The P input is the current source on vbb and
       the header a power switch. A's P gate is biased apart as well, so that A's header
       keeps its V_DS at 1.62 V.
     - ``gm_node`` (``gm_sat_margin``, ``gm_switch_vds``) at every corner; the map over the
       range and the -20 dBm peaks in the README.
   * - The bias holds the wrong device. The constant-g_m core is standard-Vt NMOS while B is
       LVT, and a resistor-referenced g_m carries R_S C_R, about 4.5 dB over the passives.
     - major
     - B's current comes from a constant-g_m core whose unit is a copy of B's N half, and A's
       header is mirrored from a diode that carries one unit's current. The passives' share
       stays open until the reference follows f C.
     - ``gm_node`` (``gm_stack_current``), ``startup``, ``wake``; the map of G_m/C_R in the
       README.
   * - A's header follows the standard-Vt reference, so A's gain moves 2.3 dB over the map
       and A's header was 6.5 to 13.4 % from its diode.
     - major
     - A's headers are mirrored from a diode that carries one unit's current of the LVT core,
       held at the header's own V_DS under a copy of A's P input, and R_S is shorter, so that
       both stages carry more g_m.
     - ``gm_node`` (``gm_stack_current``); ``conv`` at four corners (``gain_margin``).
   * - The gain spans 5.7 to 17.8 dB over the range, and three CI corners hide it.
     - blocker
     - fs_hot is the fourth corner, gain_margin holds 9.5 dB at every corner, and the worst
       gain crossing that a corner reaches through ``at`` has its own row. conv_gain is met at
       every crossing (9.57 to 17.56 dB). The passives still move a resistor-referenced g_m
       by about 4.5 dB, so the spread stays near 8 dB. A reference that follows f C, clocked
       from ck, was not built: the block benches settle their bias in .op and .ac, where a
       switched capacitor is an open circuit, and the 1 MHz tester clock would cut its
       current a hundredfold.
     - ``conv`` (``conv_gain``, ``gain_margin``, ``gain_ss_hot``); the crossings table in the
       README.
   * - Compression was read from a start far from the switching steady state.
     - blocker
     - conv steps the 1.5625 MHz tone from -40 to -20 dBm in the run from enable, in phase,
       and judges the later of two windows after the step.
     - ``conv`` (``gain_drop``, ``gain_drop_met``, ``drop_ss_hv``).
   * - After the step the common mode of X falls up to 382 mV at ss_cold, so the drop reads
       2.32 dB there and 1.14 and 1.95 dB at two cold crossings.
     - blocker
     - Open. Widening B's P input, shortening R_B and lowering vcasn were tried and moved the
       gain at -20 dBm by 0.3 dB at most. A loop that holds X's common mode is needed.
     - ``signoff/pending`` (``gain_drop``, ``drop_ss_hv``, crossing_misses).

Headroom at 1.62 V
~~~~~~~~~~~~~~~~~~

The budget gives V_DS over V_Dsat (in V) of each input, cascode and header of A and B at the
operating point, from gm_node's headroom lines (``signoff sim ... gm_node --samples 0`` at
ss_cold and fs_hot, and at the crossings ss, -40 C, 1.62 V, R and C low and ff, 85 C, 1.62 V on
copies of the configuration, on the circuit of bc8c084). Each side has the same figures. The
switch column is the largest V_DS of the footers and of B's power switches, in mV.

.. list-table::
   :header-rows: 1

   * - Point
     - I_A, I_B (mA)
     - A N input
     - A P input
     - A header
     - B P input
     - B P cascode
     - B N cascode
     - B N input
     - Switches
   * - ss_cold
     - 1.27, 0.342
     - 0.730 / 0.079
     - 0.666 / 0.202
     - 0.206 / 0.098
     - 0.261 / 0.112
     - 0.619 / 0.145
     - 0.416 / 0.109
     - 0.290 / 0.063
     - 9.7
   * - ss, -40 C, R and C low
     - 1.68, 0.459
     - 0.744 / 0.087
     - 0.646 / 0.234
     - 0.207 / 0.109
     - 0.258 / 0.126
     - 0.602 / 0.164
     - 0.395 / 0.119
     - 0.321 / 0.068
     - 13.1
   * - ff, 85 C, R and C low
     - 2.24, 0.640
     - 0.617 / 0.143
     - 0.666 / 0.417
     - 0.303 / 0.151
     - 0.390 / 0.187
     - 0.588 / 0.248
     - 0.308 / 0.209
     - 0.270 / 0.118
     - 15.6
   * - fs, 85 C, R and C high
     - 1.83, 0.502
     - 0.707 / 0.136
     - 0.558 / 0.417
     - 0.326 / 0.140
     - 0.295 / 0.175
     - 0.609 / 0.230
     - 0.355 / 0.195
     - 0.312 / 0.110
     - 11.7

The least margin at DC is 97 mV (A's header at ss, -40 C, R and C low), and B's N cascode
keeps 100 mV at ff, 85 C, 1.62 V. At the peaks of a -20 dBm input (a scratch transient of gm
and cmgen with each output on vcm through 200 ohm, on cb175a4) the least margin is 64 mV at tt,
32 and 16 mV at ss_cold and fs_hot on B's P input, 8 mV at ff_hot and 26 mV at ff, 85 C, 1.62 V
on B's N cascode, and 10 and -13 mV at ff, 85 C, 1.98 V and sf, 85 C, 1.62 V, R and C high, on
B's N input, so the peaks miss the 50 mV aimed at (``signoff/pending``, gm_peak_margin).
