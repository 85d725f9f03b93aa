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

Long transients stopped at 3.815 us
-----------------------------------
A whole-circuit transient stopped with "timestep too small" at 2.37 us in the first cut, and
at exactly 3.81503 us once the clock was moved 100 ps off the LO edges. The same LO and
clock pulse sources driving three kit inverters stop at the same instant, so the sequencer
is not the cause. The rising edge of lop and the falling edge of lon end together, but
ngspice reaches the two breakpoints by different sums, and past 2^-18 s (3.8147 us) they
differ in the last bit by more than the 10 delmin within which XSPICE merges breakpoints.
The step after the first is then a tenth of their spacing and no longer moves the time.
A larger maximum step only moved the limit (15.26 us at 20 ps). The benches now use
``rounded_square`` (``benches/stimulus.inc``), a tanh of a sine with the same 10 to 90 %
edge time, which sets no breakpoints. The wake deck at tt ran to 4.3 us with the sequencer
still toggling.

Sequencer idle in a run enabled from its operating point
--------------------------------------------------------
A wake reference with ``en`` high from time zero never reset the co-simulated registers,
so every switch gate sat at mid-rail. The wrapper now holds ``en`` low for the first
picosecond and then copies it, which resets a run that starts high as well as one that
starts low. The wake bench checks that s1 and s2 alternate in every period before it
measures (``seq_running``).

Output common mode still moving after the R_B bypass at ff_hot
--------------------------------------------------------------
The new wake bench gave 15.7 mV at ff_hot against its reference run. The header current
still climbs between 0.4 us and 1 us there, and after the bypass releases gmp can follow
B's gate only through R_B into the 13 pF gate network. The bypass now lasts about 0.44 us
instead of 0.22 us, and a PMOS re-arms its timer when ``en`` falls, so a stop of at least
200 ns between packets bypasses R_B again. With the first-cut gm and the schematic core the
figure fell to 9.59 mV at ff_hot (5.06 mV at ss_cold, 4.0 mV at tt). What is left is tracking lag of vbp, and
on the final circuit the CI run of 2675d85 gives 16.0 mV at ff_hot again (open).

Stage B's halves leaked into each other in test mode
----------------------------------------------------
In the first cut gmp reached gmn through two off LVT cascodes and the shared header and
footer nodes (0.075 Mohm at ff_hot). Each half of B now has its own rail and footer node,
with MIM capacitors between the halves for the differential return at 2.4 GHz, and B's
headers are turned off in test mode through their gate line. Only a short piece of R_B sits
on the gm node. ``tiso`` gives 45380, 47670 and 67.9 Mohm at tt, ss_cold and ff_hot in the
CI run of 2675d85, and gave 64.9 Mohm at ff, 85 C, 1.62 V before the pin hold gates.

B woke wrong after a resize
---------------------------
Wider PMOS inputs in B made its output sit high during the R_B bypass at ss_cold, where the
NMOS-only bypass switch cannot conduct. B released with its gate about 90 mV high and its
output near ground for more than 1.5 us, and conv gave -10.3 dB at ss_cold. A and B went
back to their first-cut sizes. The same wake failed again when a 4/8 um pass gate on B's
header gate line let vbp fall faster, so the pass gate is 40/80 um.

vcm replica mismatch
--------------------
At one eighth of a B half, the replica's NMOS input moved vcm by up to 10.9 mV over ten
mismatch samples at tt. The replica is now one B half (0.7 mA more), which gives 5.95 mV
worst against 5 mV. The row stays open.

Rotation switches at ss_cold
----------------------------
The LVT NMOS channel charge lifts the floating plates' common mode when an R gate opens, so
the overdrive collapses at ss, -40 C. The R switches now have a PMOS as wide as the NMOS
(128 um), whose hole charge holds the plates near vcm, and the R1 share error fell from
1.09 % to 0.28 % at ss_cold. A 320 um PMOS reached 0.07 %, but the phase drivers' P-gate
stage could not switch it in time and the phases overlapped by 1.09 ns at ff_hot.

Charge injection of the S switches
----------------------------------
Wider S switches raised a1 in test mode, because half of their signal-dependent channel
charge lands on C_H when S opens. S was N 80 um and P 16 um. With the redrawn core's
shorter phase lines a PMOS of 48 um fits: core_settle reads 0.092 % at ss_cold (0.112 % with
32 um, 0.138 % with 16 um) and tmode a1 0.3808 at ff_hot (``signoff sim`` runs of core_reset
and tmode on the change after e4cfb08).

Operating point failed on the extracted core
--------------------------------------------
The first extraction left the shorted dummy units on nodes joined only by capacitors. The
operating point failed silently and core_reset's initial conditions were dropped (settle
8.9 %, reset 60 %). The dummy ring is tied to vss and the inner dummies are shorted onto bp
and bn.

Extracted a1 of 0.427 on the first drawing
------------------------------------------
C_R1 and C_R2 lines of opposite polarity ran side by side, and the Z lines that cross
sides left the plates' ground capacitances unequal, so alternate periods differed and the
fit read a high a1. The track order is mirrored, C_R1 and C_R2 swap in each row, the track
pitch is wider, and both plates of each C_R cross the band (core_tmode a1 0.3875 at tt).

Extracted X and plate capacitance above the wire-load estimates
---------------------------------------------------------------
The extracted core carries 274 fF on each X node against 147 fF on the schematic, 176 to
182 fF of wiring on each C_R1 plate against 65 fF, and 287 to 292 fF on each C_B plate
against 120 fF. About 300 um of metal 3 runs from the switch column to the C_H rows, and
Magic adds each unit's fringe between metal 4 and metal 3 (about 47 fF, the same share on
every capacitor). core_tmode at tt moved from a1 0.3838 and a2 0.6648 on the schematic to
0.3875 and 0.6589 extracted. The drawing that moved the switches next to the C_H rows cut X
to 148 fF but loaded the phase lines (next entry), so the first drawing stays.

Switches beside the array loaded the phase lines
------------------------------------------------
Moving the switch stacks beside the C_H rows cut X from 165.7 to 147.6 fF per node but
moved core_tmode a1 only from 0.3875 to 0.3872 at tt, and core_reset's settle error at
ss_cold rose from 0.24 % to 0.31 %, because every gate track grew by about 150 um. The
drawing was reverted.

Test-mode common mode pulled down by the tester pads
----------------------------------------------------
On the extracted core tmode gave a1 0.465 at ff_hot and 0.395 at ss_cold. In the first
period the test switches connect X to tip and tin, whose 20 pF pads sat at 0 V through the
tester's 10 Mohm, so the common mode of X and then of C_B fell to near ground and swung from
step to step. With the pads' common mode held at 0.55 V in a scratch copy of the bench, the
same circuit gave a1 0.388 and a2 0.657 at ff_hot. Two small transmission gates in the core
now hold tip and tin at vcm whenever the test switches are open (gates on tswp and tswn),
and tmode gives a1 0.375, 0.377 and 0.379 at tt, ss_cold and ff_hot. The first drawing of
these gates at the bottom of the switch stacks lengthened every gate and plate track by
about 11 um and made core_reset worse, so they sit above the stacks.

Gain drop measured from a settled start
---------------------------------------
conv's -20 dBm window now comes from a run enabled from its operating point, 0.24 us after
the tone starts. At tt on the first-cut circuit it gave a drop of 1.40 dB against 1.01 dB
0.36 us after a step at 1.64 us in the old single run, with a fit residual of 1.6 mV. B's
self-bias recovers through R_B and C_c with about 7 us once the bypass has released, so
the large tone moves it for microseconds. The slow state is not settled yet.

LO lines that never switched on the drawn core
----------------------------------------------
In the CI run of 2675d85 the conversion gain fell to 8.8 dB at tt and 1.1 dB at ss_cold,
against 13.8 dB at tt for the first cut. A settled ss_cold run with more nodes saved showed
the cause: the NMOS LO gate lines swung only between 1.35 and 1.62 V and the PMOS lines
stayed near 0 V, so both LO transmission gates of each side stayed on, gmp and gmn were
joined through X, and the gm common mode fell from 0.75 to 0.32 V within 20 ns. The drawn
core put 113 to 121 fF of wiring on each LO line (every gate line crossed the whole width
of the array in a band at minimum spacing, and the two switch columns stood outside the
array), while the LO driver had been sized for the switches' gate load alone, with a 2 um
pull-down on the NMOS lines and high-Vt PMOS. The schematic bench of the driver did not see
it, because it printed no swing while the LO runs. Three fixes: the two switch columns now
stand under the array with one bundle of gate, gm, vcm and test tracks between them, and
the LO lines and gm nodes join above the stack beside the LO and test switches (LO lines 30
to 34 fF, gm node wiring 34 fF against 71 fF plus 40 fF between gmp and gmn); the LO driver
has standard-Vt PMOS and a stronger chain (lines 6/16 um and 8/10 um, first stages 6/16 um
and 8/8 um), 1.89 mA at tt against a budget of 2.6 mA; and the lodrv bench prints the
swing of the weakest line while the LO runs, held by the row lodrv_swing. With these,
conv gave 13.65 dB at tt and 9.95 dB at ss_cold (``signoff sim`` runs of conv on the
redrawn core).

Bench artefacts after the pin hold gates
----------------------------------------
gm_node, loop and s11 tied tip and tin to ground, which the pin hold gates connect to vcm
in normal mode, so vcm was pulled down in those benches (gm_vcm 308 mV at tt in the CI run
of 2675d85). The benches now leave the test pins on 1 pF pads with 100 Mohm to ground. The
loop bench still looked for R_B as XRBP and XRBN, which the gm cell had split; it now opens
the short pieces XRBOP and XRBON that sit on the gm nodes.

Source via on the wrong side of a one-finger switch
---------------------------------------------------
With the switch columns under the array, some one-finger switches reach their source track
on the far side, and the metal 2 line began on the via's outer edge, so KLayout and Magic
found 8 and 32 enclosure errors on metal 2. The line now starts past the via on the side
away from its track.

Test-mode gating fault not caught
---------------------------------
The planted fault with B's NMOS cascodes left at their bias in test mode is not caught any
longer: the pin hold gates keep X at its common mode, and the cascodes alone leak too
little through the footers that test mode turns off, so a1 stays within its limits. The
case stays planted as a listed miss. A second planted slip, B's header gates wired to the
ungated bias, is caught by test_isolation (10.4 Mohm at tt against at least 16 Mohm in a
``signoff sim`` run of tiso with the patch applied).

Output common mode still moving 1 us after enable
-------------------------------------------------
With the LO lines fixed, wake still read 15.6 mV at ff_hot (``signoff sim`` of wake). A run
of the same decks with the bias nodes saved showed vbp 4.9 mV from its final value at 0.5 us
and 0.2 mV at 1 us, the cascode lines that follow it 25 to 32 mV and 1 mV away, and the gm
outputs 34 mV and 15 mV away while B's gates lagged behind them through R_B. vbp settles
with about 0.15 us: every header and mirror on it had L = 1 um, about 80 pF of gate on the
mirror diode's 1/g_m of about 3 kohm. Releasing the R_B bypass later (at about 0.66 us)
gave 7.3 mV; halving L and W of every device on vbp (A's and B's headers, the mirror
diode and its copies, the replica header and the followers' sources) gave 0.9 mV at
ff_hot and 2.1 mV at ss_cold, and is kept. It costs the header stack's current accuracy:
gm_stack_current reads 9.3 % at tt against 4.1 % (``signoff sim`` of gm_node), and the gain
at tt fell from 13.65 to 13.05 dB.

Reference run still moving at ss_cold
-------------------------------------
A wake reference run of 0.5 us, with its drift taken from 0.25 us to 0.5 us, moved 7.1 mV
at ss_cold against at most 2.5 mV (``signoff sim`` of wake). The common mode of the whole
sampling chain (gm nodes, X, both C_R and C_B) relaxes towards vcm with about 0.2 us there
after the operating point. With the reference at 1 us it still moved 2.57 mV from 0.5 us
to 1 us in the CI run of 53720c5. The reference now runs to 1.5 us and takes its drift
from 1 us to 1.5 us: 0.09, 0.17 and 0.22 mV at tt, ss_cold and ff_hot (``signoff sim`` of
wake).

IF followers clip at ss_cold
----------------------------
At ss_cold the -20 dBm window of conv leaves a 30 mV residual after the sine fit, against
1.4 mV at tt: the positive half-waves flatten near 150 mV. The followers' output common
mode is 1.35 V at 1.62 V, and their 0.2 mA sources, biased from vbp with about 1.2 V of
V_SG, are in triode with 0.27 V across them. The fundamental still falls only 0.69 dB, so
gain_drop holds there; no row bounds the distortion. This is not fixed.

CI time
-------
The CI run of 2675d85 took 219 CPU-minutes. With the co-simulated sequencer's XSPICE
devices in the circuit, ngspice lowers the truncation-error tolerance trtol from 7 to 1 for
the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), which is why trtol=20 had
changed nothing. ``set xtrtol=7`` keeps the default; with a 20 ps largest step a conv run at
tt took about half the CPU time, and moved the gain by 0.01 dB and the drop by 0.007 dB.
conv and wake use it. tmode and overlap use KLU (a third off tmode, a1 moved by 0.00002),
and pdown averages two clock periods in place of eight (1.679 against 1.673 uA at
ff_hot).

Co-simulated sequencer lost in a path with capitals
---------------------------------------------------
A CI run in a fresh clone whose path had capital letters gave no conv figure at any corner
("0 falling strobe edges") and seq_running 0 in wake: ngspice handed Icarus the absolute
path of the compiled sequencer in lower case, which named no file, so the sequencer never
ran; one wake run hung on it until it was stopped. The clones in which earlier runs passed had
no capitals in their paths. The command benches now link the compiled sequencer into each
run folder and name it ``./phase_seq.vvp``, as signoff does for its own decks.

Gain lost on extraction
-----------------------
conv at tt on the circuit of e4cfb08 gave 14.16 dB with the core's schematic and 13.06 dB
with its extraction, the same bench settings in both (``signoff sim`` of conv, with and
without ``--schematic``). The extraction adds about 180 fF to each X node (276 against
97 fF), 200 fF of wiring to each C_R plate, 300 fF to each C_B plate and 34 fF to each gm
node. The charge on the larger X and plate capacitances makes a smaller voltage, and the gm
node wiring adds to the leak; the two shares were not separated by simulation. No further
fix: the redrawing already cut each gm node's wiring from 71 fF, plus 40 fF to the other gm
node, to 34 fF plus 2.5 fF, and the gain holds its row at every corner.

R gates still closed when Z closes, fast and cold
-------------------------------------------------
At ff, -40 C, 1.98 V the overlap bench gave a gap of -0.135 ns between R2 and Z2 and 0.14 ns
between R1 and Z1 (``signoff sim`` of overlap with ``--at temp=-40``), while every corner
held. The gate-level sequencer leaves 0.67 ns between r2 falling and z2 rising, and Z2's
NMOS gate passes half supply 0.17 ns after z2. R2's NMOS gate fell 0.23 ns after r2, but its
PMOS gate rose 0.79 ns after it, and 0.98 ns in the first period after enable, when the
plates, which start at 0.99 V from the operating point, sit at 0.87 V against 0.69 V in
later periods. The P-gate stage of the R drivers (2/5 um with a high-Vt PMOS) was sized in
the first cut, and it has driven 2 x 128 um of PMOS gate at L = 0.35 um since the R switches
gained their PMOS. Z2 closes 0.12 ns sooner than Z1, because the gate-level view drives z2
from smp through a buffer while z1 comes straight from a four-input NOR, so R2 against Z2
was the worst pair. The stage is now 3/10 um with a standard-Vt PMOS, which is on in
power-down, so the phase drivers still leak 1.7 nA at ff_hot. At the same crossing the R1
and R2 gaps are now 0.76 and 0.565 ns, and the smallest gap at any corner or crossing is S1
against S2 there, 0.28 ns (``signoff sim`` of overlap at the three corners and the four
crossings). core_reset and tmode at tt read as before (settle 0.063 %, a1 0.3734, a2
0.6646).

Gain drop from B's output headroom
----------------------------------
At -20 dBm the gm nodes swing about 0.16 V at 2.4 GHz, because the voltage that the charge
builds on X returns to them through the LO switches. In hand runs of conv's settled deck at
-40 and -20 dBm at tt on the circuit of 4f4699f, with the gm nodes' current probed, B's output current lost 0.84 dB between the two levels, the core 0.19 dB and stage A
0.12 dB. B alone with its outputs held at a fixed voltage lost only 0.45 dB, so most of the
loss came from the output swing. B's NMOS cascode (L 0.25 um, W 16 um) needed a V_Dsat of
about 0.4 V and had 0.41 V, so the gm node could not swing down at all. The common mode of X,
the C_R plates and the gm nodes also dipped by 0.12 V (0.15 V at -20 dBm) for the 0.7 ns in
every period when both S switches are open, because the S switches' NMOS injects more charge
than their PMOS and every capacitor of the core is differential. Holding that common mode
with a diagnostic element cut the drop by a further 0.12 dB. The NMOS cascode and its replica
in cmgen now have L 0.15 um at the same width, and the cascode bias diode follows them: the
drop reads 0.967 dB and the gain 13.50 dB at tt (``signoff sim`` of conv on fc7b6aa), with
gm_cp 92.3 fF. With the S dummies of the next notes as well, the drop reads 0.922, 0.315 and
0.634 dB at tt, ss_cold and ff_hot in the CI run of 6466ccb. A cascode of 28 um at L 0.15 um gave 0.92 dB but 99.0 fF on each gm node at tt,
which would exceed 100 fF at ff_hot (96.3 fF there before), and a PMOS cascode of twice the
width moved the drop by 0.01 dB only.

Output followers settled too slowly
-----------------------------------
The held sample settled to 0.1 % in 4.16 ns at tt and 4.26 ns at ss_cold against 3 ns
(sfbuf_settle). The PMOS followers put the IF pins near 1.0 V at tt and 1.2 V at ss_cold,
where neither half of the next stage's transmission gate conducts well: a DC sweep of
``if_sampler`` gives 1.1 kohm at 1.0 V at tt and 13 to 88 kohm from 0.8 to 1.0 V at ss_cold,
against at most 254 ohm below 0.55 V at every corner. Other follower widths and twice the
current reached 3.61 ns at best, with 30 mV of headroom.

The bench held bp and bn at 0.62 V, but in the circuit they sit near vcm (0.67 V at tt and
0.72 V at ss_cold in the power bench), and the output follows. The bench now starts the
plates at cmgen's vcm (0.719, 0.746 and 0.698 V), where the PMOS followers settle in 4.07,
4.11 and 2.16 ns at tt, ss_cold and ff_hot (``signoff sim`` of sfbuf).

An LVT NMOS follower in an isolated p-well after each PMOS follower moved the output down to
about 0.4 V at tt and settled in 1.59, 4.23 and 1.20 ns in the same bench, for 0.9 mA more
at tt. At ss_cold its output reaches 0.64 V, where the switch slows again, and at ff, 85 C,
1.62 V the test-mode steps read through it no longer fit two real poles (tmode's fit found
complex roots, sum 1.096 and product 0.356, where the PMOS followers give a1 0.3802 and a2
0.6608, ``signoff sim`` of tmode at that crossing). The cause there was not isolated. The
PMOS followers are kept, and sfbuf_settle stays open.

Common-mode charge of the S switches
------------------------------------
Every capacitor of the core floats, so X, the C_R plates and the gm nodes have little
capacitance to ground, and each S edge moved their common mode. When S opened, core_reset
at tt saw the common mode of X fall by 144 mV in the gap and the plates keep a step of 141 mV,
and at ff, -40 C, 1.98 V the plates stepped 179 mV and core_settle read 0.1105 %. In the
whole circuit at -20 dBm the common mode of X fell 113 mV in every gap (a scratch copy of
conv's settled run, averaged over the LO period). A transient of one transistor of each kind
gave 1.57 and 1.44 fC per um of width for the LVT NMOS at 0.6 and 0.72 V, but only 0.14 and
0.30 fC per um for the LVT PMOS at L = 0.35 um, which is barely on at that common mode. A
PMOS as wide as the NMOS (80 um) cut the step only to 141 mV.

Each S switch now has an LVT NMOS dummy of 36 um with source and drain on X, and another on
its C_R plate, both gated by the switch's P-gate line, so that a channel forms where the
switch loses one. Together they take back the NMOS charge less the PMOS share. They cancel
only if they form before the switch opens, so the P-gate stage of the S drivers is 2/32 um
with a 2 um always-on TG, and the P gate crosses half supply about 0.1 ns ahead of the N
gate at tt.

With the plates held at the common mode of X, the R switches' own channel charge lifted the
plates and C_B during the read-out, and R1's share error at ss_cold rose from 0.073 % to more
than 0.3 % (scratch copies of core_reset). Each R switch therefore has a 56 um dummy on its
C_R plate as well, gated by the R P-gate line, whose stage is now 3/16 um with a 3 um TG.
Dummies on the C_B side were tried too. They cut the share error further but moved tmode a1
up by another 0.005 at tt (0.3833 against 0.3782 in scratch runs), so C_B has none.

Note that Magic extracts a transistor whose source and drain share a node with that node's
whole diffusion area on its source, so the extracted X and C_R plates carry 45 to 100 um²
of junction twice. A scratch run with the areas corrected moved tmode a1 by 0.0008.

The figures below come from ``signoff sim`` runs on df5991b (before) and fc3c705 (after),
and from the drawn core's configuration on each. The steps are core_reset's ``x_cm_step_mv`` and
``plate_cm_step_mv``.

==================================  ===================  ================  ================
Figure                              Where                Before            After
==================================  ===================  ================  ================
X common-mode step (mV)             tt, ff -40 C 1.98 V  144, 189          31, 32
Plate common-mode step (mV)         tt, ff -40 C 1.98 V  141, 179          2.9, 5.4
core_settle (%)                     tt, ff -40 C 1.98 V  0.063, 0.1105     0.0032, 0.0019
core_settle (%)                     ss_cold              0.092             0.014
core_zreset (%)                     tt, ff -40 C 1.98 V  0.058, 0.072      0.044, 0.055
phase_gap (ns)                      tt, ff -40 C 1.98 V  0.685, 0.28       0.75, 0.515
tmode a1                            tt, ss_cold, ff_hot  0.3734 to 0.3789  0.3794 to 0.3805
tmode a2                            tt, ss_cold, ff_hot  0.6620 to 0.6647  0.6564 to 0.6586
core_a1                             tt, ss_cold, ff_hot  0.3777 to 0.3794  0.3809 to 0.3832
core_a2                             tt, ss_cold, ff_hot  0.6631 to 0.6640  0.6558 to 0.6585
conv gain_db, drop_db               tt                   13.064, 1.070     12.956, 1.023
phdrv_supply (mA)                   tt                   0.248             0.319
==================================  ===================  ================  ================

In the whole circuit at -20 dBm the common mode of X no longer dips in the gap and stays
within -18 and +32 mV of its mean over the period. The drop improved less than the 0.12 dB
that an ideal hold of the common mode of X gave, and the gain fell 0.11 dB, because the dummy
that is on loads X (core_reset's X parasitic with every switch open, where both dummies are
on, reads 531 fF against 299 fF).

Open failures on the final circuit
----------------------------------
These stand in ``signoff/pending`` with their figures and attempts (figures from the CI run
of 6466ccb):

* running_a1 reads 0.22 to 0.27, because the gm nodes leak 0.48 to 0.67 mS (gm_leak), and
  r_out falls to 2.35 kohm at ff_hot (gm_rout).
* B's header has no margin at ss_cold, and the header stack's current error is 8.5 to
  25.6 % since the vbp devices went to L = 0.5 um.
* The followers settle in 4.07 ns at tt and 4.11 ns at ss_cold (sfbuf_settle).
* The planted cascode slip in test mode is not caught.
* At the crossings of the ranges, some rows met at the corners miss once (item
  crossing_misses).

Model's capacitances read low through the LO switch
---------------------------------------------------
The model bench first measured the core's differential capacitances at 10 MHz and gave C_R1
8.17 pF, where a1 from tmode implies about 10.4 pF. The capacitances are reached from the gm
pins through the LO switch, whose 195 ohm with the 17 pF of X and C_R puts a pole near
20 MHz, so the imaginary part of the admittance reads low. The bench now measures the
capacitances at 100 kHz (C_R1 10.87 pF, a1 of the model 0.377 against 0.3795 from tmode at
tt) and takes the switch resistance from the real part at 10 MHz.

Model read the IF output one readout late
-----------------------------------------
In the first model run every held sample appeared twice. The run harness printed the held
output on the falling edge of smp in the same time step in which the model updated it, so
it printed the value of the readout before. The harness now reads the output 1 ns after smp
falls, as the transistor benches read the next stage's sampler.

Model credited the test current before the test switches closed
---------------------------------------------------------------
The sequencer's bench found that X after the test period held twice I_t T/(C_X + C_P/2 +
C_R1). Between two events the model integrated with the new state of the test switches and
of the transconductor, so the quiet time before the switches closed was credited with test
current. The model now integrates with the states that held since the last event.

Capacitor fault broke the core's routing
----------------------------------------
The first version of the planted fault that takes one unit from each C_R turned the units
into inner dummies on the buffer plate, in a row whose channel carries no buffer track, and
LVS refused the layout. The second removed a schematic unit of the other orientation from
the one drawn, and LVS refused the MIM areas. The fault now shorts the unit to its own top
plate and removes a schematic unit of the same orientation, so LVS matches and a1 reads
0.405 at tt (``signoff sim signoff/felspar_mix.toml tmode --corner tt`` in a patched copy).

Sample selects raced the delayed clock
--------------------------------------
The routed sequencer missed setup by 2.30 ns at the slow corner (``make flow``, and the CI
run of ae963c4). The parity registers that chose S1 or S2 changed on ck rising, and the
select had to settle within the gap of d before ckd rose, while the registers' clock-to-Q
alone was 0.8 to 1.3 ns at the slow corner and the clock tree added 0.74 ns; no setting of
the flow closed it. The sample decode is now split at mid-period: the part of the window
while ckd is high takes its select from a register clocked on ckd falling, the part while ck
is low from a register clocked on ck rising, and each select changes while its own clock
edge holds its part shut, with half a period to settle. A run register then needs a whole
period after en before any select reads it, so the sequencer keeps every switch open in its
first clock period, and the tester's charge moves to the second tester period. Every
register resets to zero. The flow then met setup by 0.78 ns and hold by 0.21 ns with no
violation (``signoff sim signoff/felspar_mix.toml flow`` on the new sequencer). Hold on the
S outputs against ckd falling first read -0.56 ns, because the check took the launch at the
shortest d and the capture at the longest, though both are the same ckd edge; the
constraint gives that spread back. The first CI run of the new sequencer (2f83173)
read core_a1 0.365 at tt, because core_tmode, which drives the core's phases itself, still
put the test charge in the first period while the shared fit read one period later; its
phases now keep the same start period (0.3816 at tt again).

Gain drop read from a start far from the switching steady state
---------------------------------------------------------------
conv took its -20 dBm window from a run enabled from its operating point with every phase
low, 0.24 us after the tone started. That start is far from the switching steady state, and
at slow corners its window had not settled. conv now makes one run from enable. The
small-signal window is as before, and the 1.5625 MHz tone then steps to -20 dBm on the first
whole RF period after it (1.6402 us), through a second source in phase with the first. Two
windows of 32 samples follow from 60 ns after the step, and gain_drop judges the later one.
On f489ac7 (``signoff sim signoff/felspar_mix.toml conv``) the drop reads 1.108 and 1.117 dB
in the two windows at tt and 1.391 and 2.275 dB at ss_cold, against 0.915 and 0.324 dB from
the settled start in the CI run of 65f58c2, so gain_drop is missed at both corners. At
ss_cold the later window is still moving, with 16.1 mV left around the fit of a 126 mV tone,
and the common mode of X falls up to 449 mV below vcm after the step against 62 mV before it.
The one run takes 1.4 CPU-minutes at tt, against 1.7 for the two runs that it replaces.

Stage B's P input in triode at 1.62 V
-------------------------------------
A map of the transconductor over thirteen points of the range (process, temperature, supply
and passives, on 345e4f2) found B's P input in triode at ten of them, by -156 mV at tt and
-481 mV at ff_hot, and B's header at -62 mV at ss, -40 C, 1.62 V, R and C low. With one gate
for both inputs, V_GS,n + V_SG,p and the header's V_Dsat must fit in the supply, which needs
about 1.69 V at ss_cold. B's P and N gates are now AC-coupled apart. The P input is the current
source, its gate on vbb, and the header is a power switch. Stage A had the same sum and kept
only 20 mV on its header at ss_cold, so A's P gate is AC-coupled too and biased from vba.
gm_node now gives 66 to 165 mV of margin over the same points (``signoff sim`` of gm_node on
d5e6a0b).

Constant-g_m core out of balance at fast corners
------------------------------------------------
In the first core the P mirror was a pair of copies of B's P input with L 0.15 um cascodes,
and vbb was its diode. The diode side's cascodes sat 0.55 V higher than the unit's, and the
short devices moved with their drains: the branches carried 129 and 117 uA at ff, -40 C,
1.98 V, R and C low, and the unit's g_m differed by 2.8 dB between ss and ff at the same R.
The core's mirror is now an LVT pair at L 2 um with no cascodes, the K side's N cascode is at
L 0.5 um, and vbb comes from a separate copy of B's half that carries the unit's current. The
branches then agree within 2.5 % and the unit's g_m within 1.0 dB between ss and ff at the
same R (operating points of gm and cmgen at tt, ss_cold, ff_hot, ss, -40 C, 1.62 V, R and C
low and ff, -40 C, 1.98 V, R and C low).

Bias stuck on a slow supply ramp
--------------------------------
startup read 0.688 at ss_cold when vcasn's diode was fed from a copy of B's P input on vbb.
On the 20 us ramp vcasn stayed at 0.44 V, the core's N cascodes stayed off, the unit's gate
rose to 1.54 V, and the start-up circuit, which senses that gate, took the core for running.
With the generators on vbb the operating point also failed at ss_cold, and gm_node took a
transient one in which R_B had not settled (vcm 5.3 mV from B's output). vcasn and vcasp now
run from the vbp reference alone, which has its own start-up, so nothing in them waits for
the core. startup reads 1 at tt, ss_cold and ff_hot, and gm_node finds its operating point at
all thirteen points.

Wake held up by the P gate bias
-------------------------------
The first conv run of the rebuilt transconductor gave 2.67 dB from enable at tt, against
12.7 dB in the settled run. A hand transient of gm and cmgen at ss_cold showed why: A's P
gate stayed at 1.2 V for 1 us behind an NMOS pass gate that did not conduct at that level,
A's output took 2 us, and B's N gate then recovered through R_B, whose time constant is
5.4 us, once the wake bypass had opened. The P gate resistors are now bypassed together with
R_B for the first 0.45 us after enable, by LVT transmission gates, and the pass gates of vbb
and vba are LVT as well. Every bias node of that transient is settled at 0.6 us, and conv
gives 13.0 dB from enable at tt (``signoff sim`` of conv on d5e6a0b).

Test-mode isolation through B's P stack
---------------------------------------
With a standard-Vt power switch, tiso read 2.28 Mohm at ff_hot against at least 16 Mohm. B's
P input and cascode at L 0.15 um leak more than the LVT devices at L 0.35 um of the first cut,
and the off switch did not stop them. A high-Vt switch gives 35.6 Mohm at ff_hot. A planted
slip that drives the switches from enb in place of hdrb reads 1.66 Mohm there, so
test_isolation catches it.

Stage A's gain on a standard-Vt reference
-----------------------------------------
A's header was mirrored from vbp, the diode of a beta multiplier of standard-Vt NMOS, while
A's inputs are LVT. A's current fell from 1.83 mA at tt to 1.04 mA at ss_cold, and A's gain
from the pins spanned 2.12 to 2.76 over the map, 2.3 dB of the 7.9 dB spread of G_m/C_R. A's
header is now mirrored from vha, a diode in cmgen that carries one unit current of the LVT
constant-g_m core. A's g_m then follows 1/R_S as B's does, and A's gain, g_m,A times R_F, is
a resistor ratio to first order. A cascode under the diode, a copy of A's P input at A's
density with its gate on vba, holds the diode at the header's own V_SD, and the vba branch
takes its current from two copies of the unit. The first diode was drawn with its diffusion
resistance per finger (nrd of 0.029 against 0.0002 on the header) and read 5.9 % of stack
current error at tt. Drawn as the headers are, A's header is within 0.05 % of the diode at tt
and 0.65 % at ss_cold (``signoff sim`` of gm_node on 5783178), and A's gain spans 2.24 to
2.45 at tt, ss_cold, ff_hot and fs, 85 C, 1.62 V, R and C high.

Open items of the rebuilt transconductor
----------------------------------------
These stand in ``signoff/pending`` (figures from ``signoff sim`` runs on 5783178):

* B's N input is 5.12 % from the core's unit at ff_hot and 8.38 % at ff, 85 C, 1.98 V, R and
  C high (gm_stack_current), where the P cascode of the copy that gives vbb is in triode. A's
  header is within 0.81 % of the vha diode at every point of the map.
* The drop at ss_cold is 2.316 dB against 1 dB (gain_drop). Each gm node swings about 0.26 V
  at 2.4 GHz at -20 dBm, and the common mode of X falls up to 382 mV after the step, held
  only by B's output resistance and the slow R_B loop.
* G_m/C_R spans 7.7 dB over the range and falls 3.87 dB below tt at sf, 85 C, 1.62 V, R and
  C high. The passives alone span about 4.5 dB with a resistor-referenced g_m.
