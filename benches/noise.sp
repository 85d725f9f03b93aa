felspar-mix noise figure estimate, .noise plus kT/C
.include stimulus.inc

* Estimate only: ngspice has no periodic noise analysis, so the LO is held on TG+ with C_R1
* on X, the gm noise at LO, 3 LO and 5 LO is folded with the square-wave weights, and the
* sampled kT/C noise of C_R and C_B is referred to the input through the ideal conversion
* gain (2/pi) Gm T / C_R times a follower gain of 0.9, with no leak, which reads low.

* supplies, normal mode
vsup vdd 0 {vdd}
ven en 0 {vdd}
vgo gm_off 0 0

* RF source written out, so that .noise can name it
vsig sp sn dc 0 ac 1
rsp sp a 50
rsn sn b 50
lbp a rfp 1n
lbn b rfn 1n
rfloat sn 0 1e9

* transconductor into the core, LO on TG+ and S1 closed
xbias vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm
vhi hi 0 {vdd}
vlo lo 0 0
xcore vdd 0 gmp gmn vcm hi lo lo hi hi lo lo hi lo hi lo hi lo hi lo hi lo hi tip tin bp bn core
rtip tip 0 100meg
rtin tin 0 100meg

* second transconductor into AC shorts, for its transconductance
vsig2 sp2 sn2 dc 0 ac 1
rsp2 sp2 a2 50
rsn2 sn2 b2 50
lbp2 a2 rfp2 1n
lbn2 b2 rfn2 1n
rfloat2 sn2 0 1e9
xbias2 vdd 0 en vbp2 vcasp2 vcasn2 vcm2 vbb2 vba2 vha2 cmgen
xgm2 vdd 0 en gm_off rfp2 rfn2 gmp2 gmn2 vha2 vcasp2 vcasn2 vbb2 vba2 gm
vshp gmp2 shp 0
vshn gmn2 shn 0
cshp shp 0 10n
cshn shn 0 10n

.control
set num_threads=1

* gain to X and transconductance at the LO
ac lin 1 2.4e9 2.4e9
let h_lo = abs(v(xcore.xp)-v(xcore.xn))
let gm_emf = abs(i(vshp)-i(vshn))/2

* output noise at X at LO, 3 LO and 5 LO
noise v(xcore.xp,xcore.xn) vsig lin 5 2.4e9 12e9
setplot noise1
let on = onoise_spectrum
let folded = on[0]^2 + on[2]^2/9 + on[4]^2/25

* source noise and kT/C at T0, conversion gain with a 100 MHz rotation and C_R = 10 pF
let kt = 1.380649e-23*290
let source = 4*kt*100
let f_gm = folded/ac1.h_lo^2/source
let g_if = (2/pi)*ac1.gm_emf*10e-9/10e-12*0.9
let ktc_in = kt*(1/20e-12 + 1/10e-12)/25e6/g_if^2
let f_dsb = f_gm + ktc_in/(2*source)
let nf_gm_db = 10*log10(f_gm)
let nf_db = 10*log10(f_dsb)
let gm_emf_ms = ac1.gm_emf*1e3
print gm_emf_ms nf_gm_db nf_db
.endc
.end
