felspar-mix gm output node, C_p, r_out, header margin and bias
.include stimulus.inc

* supplies and controls
vsup vdd 0 {vdd}
vcopy vdd_copy 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* RF source at rest, built here because the shared source carries an AC drive
vemf sp sn dc 0
rsp sp plane_p 50
rsn sn plane_n 50
lbp plane_p rfp 1n
lbn plane_n rfn 1n
rfloat sn 0 1e9

* transconductor, bias and the core with every LO gate open
xgm vdd 0 en gm_off rfp rfn gmp gmn vbp vcasp vcasn gm
xcm vdd 0 en vbp vcasp vcasn vcm cmgen
xcore vdd 0 gmp gmn vcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd tip tin bp bn core
rbp bp vcm 1g
rbn bn vcm 1g

* idle test pins with pad capacitance; the pin hold gates tie them to vcm
xpads tip tin idle_pads

* test current into gmp
iprobe 0 gmp dc 0 ac 1

* header copies at the working V_DS of A and of each B half, and one at V_DS = V_SG
xha_work da_work vbp vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=900 nf=90 ad=130.5 as=131.95 pd=926.1 ps=936.39 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0
xha_ideal da_ideal vbp vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=900 nf=90 ad=130.5 as=131.95 pd=926.1 ps=936.39 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0
xhb_work db_work vbp vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=360 nf=36 ad=52.2 as=53.65 pd=370.44 ps=380.73 nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0
xhb_ideal db_ideal vbp vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=360 nf=36 ad=52.2 as=53.65 pd=370.44 ps=380.73 nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0
xhc_work dc_work vbp vdd_copy vdd_copy sky130_fd_pr__pfet_01v8 L=0.5 W=360 nf=36 ad=52.2 as=53.65 pd=370.44 ps=380.73 nrd=0.0008 nrs=0.0008 sa=0 sb=0 sd=0
ea_work da_work 0 xgm.vra 0 1
ea_ideal da_ideal 0 vbp 0 1
eb_work db_work 0 xgm.vrbp 0 1
ec_work dc_work 0 xgm.vrbn 0 1
eb_ideal db_ideal 0 vbp 0 1

.control
set num_threads=1
op

* bias figures
let vdd_op = v(vdd)
let margin_a = (vdd_op - v(xgm.vra)) - @m.xha_work.msky130_fd_pr__pfet_01v8[vdsat]
let margin_bp = (vdd_op - v(xgm.vrbp)) - @m.xhb_work.msky130_fd_pr__pfet_01v8[vdsat]
let margin_bn = (vdd_op - v(xgm.vrbn)) - @m.xhc_work.msky130_fd_pr__pfet_01v8[vdsat]
let margin_b = (margin_bp lt margin_bn) ? margin_bp : margin_bn
let hdr_margin_mv = 1000 * ((margin_a lt margin_b) ? margin_a : margin_b)
let err_a = abs(i(ea_work) / i(ea_ideal) - 1)
let err_bp = abs(i(eb_work) / i(eb_ideal) - 1)
let err_bn = abs(i(ec_work) / i(eb_ideal) - 1)
let err_b = (err_bp gt err_bn) ? err_bp : err_bn
let istack_err_pct = 100 * ((err_a gt err_b) ? err_a : err_b)
let idd_ma = -1000 * i(vsup)
let vcm_err_mv = 1000 * abs(v(vcm) - (v(gmp) + v(gmn)) / 2)
echo "hdr_margin_mv = $&hdr_margin_mv"
let hdr_a_mv = 1000 * margin_a
let hdr_b_mv = 1000 * margin_b
echo "hdr_a_mv = $&hdr_a_mv"
echo "hdr_b_mv = $&hdr_b_mv"
echo "istack_err_pct = $&istack_err_pct"
echo "idd_ma = $&idd_ma"
echo "vcm_err_mv = $&vcm_err_mv"

* C_p at the LO frequency
ac lin 1 2.4e9 2.4e9
let y_lo = 1 / v(gmp)
let cp_ff = 1e15 * imag(y_lo) / (2 * pi * 2.4e9)
let cp_ff = real(cp_ff)
set cp_held = "$&cp_ff"
echo "cp_ff = $&cp_ff"

* r_out where the R_B loop is open
ac lin 1 1e8 1e8
let y_if = 1 / v(gmp)
let rout_kohm = real(1 / real(y_if)) / 1000
let leak_ms = 2 * $cp_held * 1e-12 * 2.4e9 + 1 / (2 * rout_kohm)
echo "rout_kohm = $&rout_kohm"
echo "leak_ms = $&leak_ms"
.endc
.end
