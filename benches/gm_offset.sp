felspar-mix gm differential output current with its outputs held at vcm
.include stimulus.inc

* supplies and controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* RF source at rest
xrf rfp rfn rf_source emf=0

* transconductor and bias
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen

* hold both outputs at vcm and sense their currents
ehold hold 0 vcm 0 1
vsensep hold gmp 0
vsensen hold gmn 0

.control
set num_threads=1
op

* Convert the differential current to the IF offset that it would give with the LO held,
* through the DC gain of the filter chain (T = 10 ns, C_R = 10 pF, follower gain 0.94).
let i_os = (i(vsensep) - i(vsensen)) / 2
let i_os_ua = 1e6 * i_os
let vos_mv = 1e3 * abs(i_os) * 10e-9 / 10e-12 * 0.94
echo "i_os_ua = $&i_os_ua"
echo "vos_mv = $&vos_mv"
.endc
.end
