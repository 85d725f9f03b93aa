* Phase sequencer, Icarus co-simulation view

.subckt phase_seq vdd vss ck ckd en tmode s1 s2 r1 r2 z1 z2 smp lo_hold gm_off tsw

* Input thresholds
aseq_in [ck ckd en tmode] [ck_d ckd_d en_d tmode_d] phase_seq_in
.model phase_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Compiled RTL
* The 150 ps output delay stands for the kit cells' decode delay (0.07 to
* 0.3 ns at tt). It stays below the 0.3 ns that d can reach, so a sample
* select still changes inside the gap between ck and ckd.
aseq [ck_d ckd_d en_d tmode_d]
+ [s1_d s2_d r1_d r2_d z1_d z2_d smp_d lo_hold_d gm_off_d tsw_d] phase_seq_rtl
.model phase_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/phase_seq.vvp"] delay=150p

* Output levels
* The 100 ps edges match a small kit cell driving the phase drivers' first gates.
aseq_out [s1_d s2_d r1_d r2_d z1_d z2_d smp_d lo_hold_d gm_off_d tsw_d]
+ [s1 s2 r1 r2 z1 z2 smp lo_hold gm_off tsw] phase_seq_out
.model phase_seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends phase_seq
