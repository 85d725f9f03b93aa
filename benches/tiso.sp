felspar-mix test-mode isolation of the gm nodes
.include stimulus.inc

* bias on, test mode
vsup vdd 0 {vdd}
ven en 0 {vdd}
vgo gm_off 0 {vdd}
xrf rfp rfn rf_source emf=0
xbias vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm

* core with the LO held on TG+, every phase and the test switches open
vlo1n lo1n 0 {vdd}
vlo1p lo1p 0 0
vlo2n lo2n 0 0
vlo2p lo2p 0 {vdd}
voffn off_n 0 0
voffp off_p 0 {vdd}
xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p off_n off_p off_n off_p off_n off_p off_n off_p
+ off_n off_p off_n off_p off_n off_p tip tin bp bn core

* tester pins with their pad capacitance
cpadp tip 0 20p
cpadn tin 0 20p
rpadp tip 0 10meg
rpadn tin 0 10meg

* Open switches leave the capacitor plates floating. A 1e12 ohm shunt on every node lets
* the operating point converge and is too large to change a figure near 16 Mohm.
.option rshunt=1e12
iprobe gmp gmn dc 0 ac 1
.control
ac lin 1 1m 1m
let r_test_mohm = abs(v(gmp)-v(gmn))/1e6
print r_test_mohm
.endc
.end
