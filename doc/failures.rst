Design failures
===============

Each entry gives what failed while the first cut was built, its cause and the fix. Figures
name the run that showed them.

Co-simulated sequencer stuck at unknown
---------------------------------------
In the first whole-circuit transient at tt every switch phase sat at the bridge's undefined
level (0.9 V). The registers reset only on an edge of ``en``, and ``en`` starts low in the
co-simulation, so Icarus never saw one. The co-simulation wrapper ``phase_seq_cosim`` now
starts ``en`` unknown and copies it after time zero, which gives the reset edge that silicon
gets from its level. The gate-level view never had the fault.

Bias woke in more than 1 us
---------------------------
A hand transient of cmgen, gm and sfbuf at tt still moved at 1 us (vcm 0.728 V against
0.730 V at 1.5 us, gmp 0.715 V against 0.727 V). The start-up kick was weak, a 35 uA
reference diode drove about 30 pF of header gates, and B's gate recovered through R_B
(about 550 kohm) on 3 pF. The reference now runs at about 100 uA with a strong kick, and a
switch shorts R_B while ``en`` is low and for about 250 ns after it rises. The same hand
transient then gave 0.05 % on the gm current and 0.03 mV on vcm between 1 us and 2 us.

R_B self-bias loop rang at ss_cold
----------------------------------
The loop bench's common-mode step rang at ss_cold (first cut, ``pm_bias_deg`` -18). The
gate pole and the output pole were close together with a loop gain of about 200, because
r_out reaches 20 kohm there. A series 1 kohm and 10 pF from each B gate to vss flattens the
loop gain near the output pole, and the step now settles without overshoot at all three
corners.

Stage B's PMOS input in triode
------------------------------
The effective transconductance at 2.4 GHz was 8 mS against the 32 mS of the plan. B's
PMOS input ran with V_SD 0.11 V against V_Dsat 0.37 V behind a cascode that needed 0.52 V,
and stage A reached A_v 1.3 because B's large input devices loaded it. B's input devices
were made smaller and shorter, A's current and R_F were raised, and the cascode biases were
moved up. The same hand harness gave 27.7 mS at 2.4 GHz.

Header copies and mirror ratios after resizing
----------------------------------------------
sfbuf's current sources were sized for an older vbp and drew 1.44 mA against 0.4 mA in the
sfbuf bench at tt. They now copy the cmgen diode at its own length (pfet_01v8 360/1 against
180/1), and the bench gives 0.405 mA. The bench now takes vbp from cmgen itself, so the
mismatch would show again.

Read-out share too slow at tt
-----------------------------
core_reset gave an R1 share error of 0.26 % at tt. The gate charge of the R switches kicked
the floating plates' common mode up to about 0.92 V, where the LVT NMOS is weak. The R
switches were widened to 96 um, and the bench now enters C_B at the common mode that the
operation leaves. The ss_cold case is still open (see signoff/pending).

Test-mode fit disturbed by the switch opening
---------------------------------------------
The first tmode fit at tt gave a1 0.358. The test switches open at the start of the second
period and inject a charge of their own, so the recursion is not free there. The fit now
starts from the end of the second period, and the same run gives a1 0.373 and a2 0.671.

Coincident breakpoints stopped the long transient
-------------------------------------------------
A whole-circuit transient at tt stopped at 2.37 us with "timestep too small" on the clock
source. Each clock edge fell on an LO edge, and rounding made two breakpoints a few
attoseconds apart. The clock source now starts 100 ps after the LO.

Open failures
-------------
These failures were seen in the CI run of commit 846c773 and are not fixed yet. Each stands
in ``signoff/pending`` with its figures.

* Test-mode isolation. The resistance from gmp to gmn in test mode is 10.7 Mohm at tt and
  0.075 Mohm at ff_hot, so at ff_hot X drains within one 1 us test step and tmode recovers
  a1 -0.013 and a2 0.600. B's off LVT cascodes leak. Cutting B's footer in test mode did not
  move the figure, because the PMOS side still leaks through the header.
* Gain drop at -20 dBm. 1.01 dB at tt and 1.02 dB at ss_cold against 1 dB. B's gate swings
  about 110 mV peak, and the RF current drops across the LO switches.
* Output common mode at ff_hot. 15.7 mV from its final value 1 us after enable against
  10 mV, because the output common mode still moves after the R_B bypass releases.
* Header margin at ss_cold. The B header leaves saturation (-26 mV of margin, 24 % current
  error), because B's smaller PMOS input needs more V_SG.
* Rotation-switch settling at ss_cold. 1.09 % left after 3.5 ns, because the LVT NMOS
  switches are weak above 0.7 V at ss, -40 C, where the plates sit.
* Output buffer settling. 4.2 ns against 3 ns at tt and ss_cold, because the followers slew
  on 0.2 mA each.
