felspar-mix power-down current
.include ../build/seq/phase_seq_gl.spice
.include ../spice/felspar_mix.spice
.include stimulus.inc

* each block group on its own supply, enable low
vbias vdda 0 {vdd}
vgm vddgm 0 {vdd}
vlo vddlo 0 {vdd}
vph vddph 0 {vdd}
vdig vddd 0 {vdd}
ven en 0 0
vtm tmode 0 0

* LO and clock keep running
xrf rfp rfn rf_source emf=0
xlop lop rounded_square swing={vdd} freq=2.4e9 edge=30p rsrc=50
xlon lon rounded_square swing={vdd} freq=2.4e9 edge=30p rsrc=50 delay={0.5/2.4e9}
xclk clk rounded_square swing={vdd} freq=100e6 edge=100p rsrc=50 delay=100p
xpads tip tin idle_pads

xdut vdda vddgm vddlo vddph vddd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix_rails
* next stage on a supply of its own
vload vddload 0 {vdd}
xsp ifp holdp smp vddload 0 if_sampler
xsn ifn holdn smp vddload 0 if_sampler

* The operating point is the power-down state, so two whole clock periods after
* the first two give the average: the LO and clock gates of the off circuit draw
* the same charge in every period; eight periods gave 1.673 uA at ff_hot against 1.679 uA.
.option klu
.tran 5p 40n 0 8p
.meas tran i_bias avg i(vbias) from=20n to=40n
.meas tran i_gm avg i(vgm) from=20n to=40n
.meas tran i_lo avg i(vlo) from=20n to=40n
.meas tran i_ph avg i(vph) from=20n to=40n
.meas tran i_dig avg i(vdig) from=20n to=40n
.meas tran core_bias_ua param='-i_bias*1e6'
.meas tran gm_ua param='-i_gm*1e6'
.meas tran lodrv_ua param='-i_lo*1e6'
.meas tran phdrv_ua param='-i_ph*1e6'
.meas tran logic_ua param='-i_dig*1e6'
.meas tran idd_ua param='-(i_bias+i_gm+i_lo+i_ph+i_dig)*1e6'
.end
