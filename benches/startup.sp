felspar-mix bias start-up from a slow supply ramp
.include stimulus.inc

* slow start, supply ramps from zero in 20 us with enable tied to it
vslow vdd_slow 0 pwl(0 0 20u {vdd})
ren_slow vdd_slow en_slow 1k
xgm_slow vdd_slow 0 en_slow off_slow rfp_slow rfn_slow gmp_slow gmn_slow vha_slow vcasp_slow vcasn_slow vbb_slow vba_slow gm
xcm_slow vdd_slow 0 en_slow vbp_slow vcasp_slow vcasn_slow vcm_slow vbb_slow vba_slow vha_slow cmgen
roff_slow off_slow 0 1k
xrf_slow rfp_slow rfn_slow rf_source emf=0
cload_slow_p gmp_slow 0 0.3p
cload_slow_n gmn_slow 0 0.3p

* normal start, supply present and enable asserted at 100 ns
vfast vdd_fast 0 {vdd}
ven_fast en_src_fast 0 pwl(0 0 100n 0 200n {vdd})
ren_fast en_src_fast en_fast 1k
xgm_fast vdd_fast 0 en_fast off_fast rfp_fast rfn_fast gmp_fast gmn_fast vha_fast vcasp_fast vcasn_fast vbb_fast vba_fast gm
xcm_fast vdd_fast 0 en_fast vbp_fast vcasp_fast vcasn_fast vcm_fast vbb_fast vba_fast vha_fast cmgen
roff_fast off_fast 0 1k
xrf_fast rfp_fast rfn_fast rf_source emf=0
cload_fast_p gmp_fast 0 0.3p
cload_fast_n gmn_fast 0 0.3p

.control
set num_threads=1
tran 10n 30u

* supply currents once both have settled
meas tran islow avg i(vslow) from=28u to=30u
meas tran ifast avg i(vfast) from=28u to=30u
let ratio = islow / ifast
echo "ratio = $&ratio"
.endc
.end
