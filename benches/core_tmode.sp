Sampling core alone in production test mode, a1 and a2

* supply and the reset level
vsup vdd 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* LO held on TG+
vlo1n lo1n_src 0 {vdd}
vlo1p lo1p_src 0 0
vlo2n lo2n_src 0 0
vlo2p lo2p_src 0 {vdd}
rlo1n lo1n_src lo1n 500
rlo1p lo1p_src lo1p 500
rlo2n lo2n_src lo2n 500
rlo2p lo2p_src lo2p 500

* gm nodes with stage B off: junctions and a high-ohmic leak to the reset level
cgmp gmp 0 60f
cgmn gmn 0 60f
rgmp gmp vcm 100meg
rgmn gmn vcm 100meg

* tester: 5 uA between tip and tin around the second period, the first after the sequencer's
* start period, 20 pF of pad and tester per pin
itest tip tin pwl(0 0 1.4u 0 1.401u 5u 2.4u 5u 2.401u 0)
cpadp tip 0 20p
cpadn tin 0 20p
rpadp tip 0 10meg
rpadn tin 0 10meg

* tester clock at 1 MHz, first rising edge at 0.5 us; ckd follows ck by 0.75 ns
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)

* Phase gates, each pair from its own source through 500 ohm with 0.2 ns edges.
* Every switch is closed until 0.3 us, which shorts all capacitors to the reset level.
* As in the sequencer, the period from 0.5 us is a start period with every switch open, and
* active period k starts at 1.5 us + k us. Even periods sample on S1, read C_R2 out in the
* first half (R2) and reset it in the second (Z2), and odd periods do the same with the other pair.
.param t0 = 1.5u
.param tp = 1u
.param d = 0.75n
.param e = 0.2n
.param tinit = 0.3u
.subckt gate_pair on off start=0 width=0 period=10u
vinit_n init_n 0 pwl(0 {vdd} {tinit} {vdd} {tinit + e} 0)
vrun_n on init_n pulse(0 {vdd} {start} {e} {e} {width - e} {period})
vinit_p init_p 0 pwl(0 {-vdd} {tinit} {-vdd} {tinit + e} 0)
vrun_p off init_p pulse({vdd} 0 {start} {e} {e} {width - e} {period})
.ends
xs1 s1n_src s1p_src gate_pair start={t0 + d} width={tp - d} period={2 * tp}
xs2 s2n_src s2p_src gate_pair start={t0 + tp + d} width={tp - d} period={2 * tp}
xr2 r2n_src r2p_src gate_pair start={t0 + d} width={tp / 2 - d} period={2 * tp}
xr1 r1n_src r1p_src gate_pair start={t0 + tp + d} width={tp / 2 - d} period={2 * tp}
xz2 z2n_src z2p_src gate_pair start={t0 + tp / 2 + d} width={tp / 2 - d} period={2 * tp}
xz1 z1n_src z1p_src gate_pair start={t0 + tp + tp / 2 + d} width={tp / 2 - d} period={2 * tp}
vtswn tswn_src 0 pulse(0 {vdd} {t0 + d} {e} {e} {tp - d - e} 100u)
vtswp tswp_src 0 pulse({vdd} 0 {t0 + d} {e} {e} {tp - d - e} 100u)
rs1n s1n_src s1n 500
rs1p s1p_src s1p 500
rs2n s2n_src s2n 500
rs2p s2p_src s2p 500
rr1n r1n_src r1n 500
rr1p r1p_src r1p 500
rr2n r2n_src r2n 500
rr2p r2p_src r2p 500
rz1n z1n_src z1n 500
rz1p z1p_src z1p 500
rz2n z2n_src z2n 500
rz2p z2p_src z2p 500
rtswn tswn_src tswn 500
rtswp tswp_src tswp 500

xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp tip tin bp bn core

* output buffer gates as the next stage
cbp bp 0 100f
cbn bn 0 100f

* Open switches leave plates floating; a 1e12 ohm shunt lets the operating point converge.
.option rshunt=1e12

.option klu
.tran 1n 11.6u 0 5n
.control
save v(bp) v(bn) v(clk) v(xcore.xp) v(xcore.xn)
run
wrdata tmode.dat v(bp)-v(bn) v(clk) v(xcore.xp)-v(xcore.xn)
.endc
.end
