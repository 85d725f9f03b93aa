felspar-mix supply current, enabled
.include ../build/seq/phase_seq_gl.spice
.include ../spice/felspar_mix.spice
.include stimulus.inc

* each block group on its own supply
vbias vdda 0 {vdd}
vgm vddgm 0 {vdd}
vlo vddlo 0 {vdd}
vph vddph 0 {vdd}
vdig vddd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vtm tmode 0 0

xrf rfp rfn rf_source emf=8.944e-3
xlop lop rounded_square swing={vdd} freq=2.4e9 edge=30p rsrc=50
xlon lon rounded_square swing={vdd} freq=2.4e9 edge=30p rsrc=50 delay={0.5/2.4e9}
xclk clk rounded_square swing={vdd} freq=100e6 edge=100p rsrc=50 delay=100p
xpads tip tin idle_pads

xdut vdda vddgm vddlo vddph vddd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix_rails

* next stage on a supply of its own
vload vddload 0 {vdd}
xsp ifp holdp smp vddload 0 if_sampler
xsn ifn holdn smp vddload 0 if_sampler

* The bias starts settled from the enabled operating point, so two whole output
* periods after the sequencer has run for 60 ns give the average.
.option klu
.tran 5p 0.1u 0 8p
.meas tran i_bias avg i(vbias) from=60n to=100n
.meas tran i_gm avg i(vgm) from=60n to=100n
.meas tran i_lo avg i(vlo) from=60n to=100n
.meas tran i_ph avg i(vph) from=60n to=100n
.meas tran i_dig avg i(vdig) from=60n to=100n
.meas tran core_bias_ma param='-i_bias*1e3'
.meas tran gm_ma param='-i_gm*1e3'
.meas tran lodrv_ma param='-i_lo*1e3'
.meas tran phdrv_ma param='-i_ph*1e3'
.meas tran logic_ma param='-i_dig*1e3'
.meas tran idd_ma param='-(i_bias+i_gm+i_lo+i_ph+i_dig)*1e3'
.end
