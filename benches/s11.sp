felspar-mix input match, S11 from 2.3 to 2.5 GHz
.include stimulus.inc

* supplies and controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* 100 ohm differential source, DC-floating, 1 nH bond wires
vemf sp sn dc 0 ac 1
rsp sp plane_p 50
rsn sn plane_n 50
lbp plane_p rfp 1n
lbn plane_n rfn 1n
rfloat sn 0 1e9

* transconductor, bias and the core with the LO held on TG+
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
xcore vdd 0 gmp gmn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd tip tin bp bn core
rbp bp vcm 1g
rbn bn vcm 1g

* idle test pins with pad capacitance; the pin hold gates tie them to vcm
xpads tip tin idle_pads

.control
set num_threads=1
ac lin 81 2.0e9 2.8e9

* reflection at the source plane, matched 100 ohm reference
let gamma = 2 * (v(plane_p) - v(plane_n)) - 1
let s11_sweep = db(gamma)

* take the worst in band, points 30 to 50 of the 10 MHz steps
let s11_db = vecmax(s11_sweep[30,50])
echo "s11_db = $&s11_db"

* write the sweep for the plot
wrdata s11.dat s11_sweep
.endc
.end
