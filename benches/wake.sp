felspar-mix wake from enable
.include ../spice/phase_seq_cosim.spice
.include ../spice/felspar_mix.spice
.include stimulus.inc

* supplies, gm on its own source
vsup vdd 0 {vdd}
vgm vddgm 0 {vdd}
ven en_src 0 pwl(0 0 100p {vdd})
ren en_src en 1k
vtm tm_src 0 0
rtm tm_src tmode 1k

xrf rfp rfn rf_source emf=0
xlop lop square swing={vdd} freq=2.4e9 edge=30p rsrc=50
xlon lon square swing={vdd} freq=2.4e9 edge=30p rsrc=50 delay={0.5/2.4e9}
* The clock edges sit 100 ps after LO edges, because coincident breakpoints stop ngspice.
xclk clk square swing={vdd} freq=100e6 edge=100p rsrc=50 delay=100p
ctip tip 0 1p
ctin tin 0 1p
rtip tip 0 100meg
rtin tin 0 100meg

xdut vdd vddgm vdd vdd vdd 0 rfp rfn lop lon clk en tmode tip tin ifp ifn smp felspar_mix_rails
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler

* Averages span whole 20 ns output periods. The final values come from 2.5 to 3 us,
* and the drift from 2 to 2.5 us shows whether they have stopped moving.
.option klu
.tran 5p 3u 0 8p
.meas tran vcm_wake avg par('(v(ifp)+v(ifn))/2') from=1.0u to=1.02u
.meas tran vcm_mid avg par('(v(ifp)+v(ifn))/2') from=2.0u to=2.5u
.meas tran vcm_final avg par('(v(ifp)+v(ifn))/2') from=2.5u to=3.0u
.meas tran igm_wake avg i(vgm) from=1.0u to=1.02u
.meas tran igm_mid avg i(vgm) from=2.0u to=2.5u
.meas tran igm_final avg i(vgm) from=2.5u to=3.0u
.meas tran vcm_err_mv param='abs(vcm_wake-vcm_final)*1e3'
.meas tran igm_err_pct param='abs(igm_wake/igm_final-1)*100'
.meas tran vcm_drift_mv param='abs(vcm_mid-vcm_final)*1e3'
.meas tran igm_drift_pct param='abs(igm_mid/igm_final-1)*100'
.meas tran igm_ma param='-igm_final*1e3'
.end
