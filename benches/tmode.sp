felspar-mix production test mode, a1 and a2
.include ../spice/phase_seq_cosim.spice
.include ../spice/felspar_mix.spice
.include stimulus.inc

* supply and controls, test mode from enable
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 100p {vdd})
ren en_src en 1k
vtm tm_src 0 {vdd}
rtm tm_src tmode 1k

* RF pins idle, LO pins static
xrf rfp rfn rf_source emf=0
vlop lop 0 0
vlon lon 0 {vdd}

* tester clock at 1 MHz, first rising edge after half a period
.param tester_freq=1e6 tester_period={1/tester_freq} tester_charge=5p
xclk clk square swing={vdd} freq={tester_freq} edge=1n rsrc=50 delay={tester_period/2}

* tester: 5 pC between tip and tin in the second period (5 uA at 1 MHz), the first test-mode
* period after the sequencer's start period, 20 pF of pad and tester per pin
itest tip tin pwl(0 0 {1.4*tester_period} 0 {1.4*tester_period+1n} {tester_charge*tester_freq} {2.4*tester_period} {tester_charge*tester_freq}
+ {2.4*tester_period+1n} 0)
cpadp tip 0 20p
cpadn tin 0 20p
rpadp tip 0 10meg
rpadn tin 0 10meg

xdut vdd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler

* KLU takes about a third off the run time and moves a1 by 0.00002
.option klu
.tran 1n {11.6*tester_period} 0 {tester_period/500}
.control
save v(ifp) v(ifn) v(clk) v(xdut.xrails.xcore.xp) v(xdut.xrails.xcore.xn)
run
wrdata tmode.dat v(ifp)-v(ifn) v(clk) v(xdut.xrails.xcore.xp)-v(xdut.xrails.xcore.xn)
.endc
.end
