Core charge sharing and reset

.include stimulus.inc

* supplies and the reset level
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* LO held on TG+
vlo1n lo1n_src 0 {vdd}
vlo1p lo1p_src 0 0
vlo2n lo2n_src 0 0
vlo2p lo2p_src 0 {vdd}
rlo1n lo1n_src lo1n 500
rlo1p lo1p_src lo1p 500
rlo2n lo2n_src lo2n 500
rlo2p lo2p_src lo2p 500

* gm outputs: junctions plus B's common-mode output resistance (5 kohm per side).
* The behavioural sources hold the common mode only, so no differential charge leaks.
cgmp gmp 0 60f
cgmn gmn 0 60f
bgmp gmp 0 i = ((v(gmp) + v(gmn)) / 2 - v(vcm)) / 5k
bgmn gmn 0 i = ((v(gmp) + v(gmn)) / 2 - v(vcm)) / 5k
rtip tip vcm 1meg
rtin tin vcm 1meg

* phase pattern through a logic-cell source impedance
vs1 s1_src 0 pwl(0 0 13n 0 13.05n {vdd} 23n {vdd} 23.05n 0)
vs2 s2_src 0 pwl(0 0 1n 0 1.05n {vdd} 11n {vdd} 11.05n 0)
vr1 r1_src 0 pwl(0 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
vr2 r2_src 0 pwl(0 0 13n 0 13.05n {vdd} 23n {vdd} 23.05n 0)
vz1 z1_src 0 pwl(0 0 37n 0 37.05n {vdd} 40.5n {vdd} 40.55n 0)
vz2 z2_src 0 pwl(0 0 25n 0 25.05n {vdd} 28.5n {vdd} 28.55n 0)
vtsw tsw_src 0 0
vsmp smp_src 0 pwl(0 0 25n 0 25.05n {vdd} 28.5n {vdd} 28.55n 0)
rs1 s1_src s1 2k
rs2 s2_src s2 2k
rr1 r1_src r1 2k
rr2 r2_src r2 2k
rz1 z1_src z1 2k
rz2 z2_src z2 2k
rtsw tsw_src tsw 2k
rsmp smp_src smpi 2k

xdrv vdd 0 s1 s2 r1 r2 z1 z2 tsw smpi s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp smp phdrv
xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp tip tin bp bn core
xnext ifdummy hold smp vdd 0 if_sampler
rifdummy ifdummy vcm 1k

* common-mode probe of the X parasitic, silent in the transient
iacp 0 xcore.xp dc 0 ac 1
iacn 0 xcore.xn dc 0 ac 1

* start states near full scale (about 0.3 V differential on C_B at -20 dBm input):
* X 0.3 V, C_R1 -0.3 V, C_R2 0 V, C_B 0.3 V, common modes at 0.6 V.
* S2 and R2 run first, so that C_B enters R1 with the common mode that a read-out
* leaves in operation; R2 itself is not judged.
.ic v(xcore.xp)=0.75 v(xcore.xn)=0.45 v(xcore.c1p)=0.45 v(xcore.c1n)=0.75
.ic v(xcore.c2p)=0.6 v(xcore.c2n)=0.6 v(bp)=0.75 v(bn)=0.45

.options reltol=1e-5 abstol=1e-14 vntol=1e-7

.control
tran 5p 42n

let vr1 = v(xcore.c1p) - v(xcore.c1n)
let vr2 = v(xcore.c2p) - v(xcore.c2n)

* sample S2, 1 ns to 11 ns
meas tran s2_a find vr2 at=0.9n
meas tran s2_t find vr2 at=4.525n
meas tran s2_b find vr2 at=10.9n
* sample S1, 13 ns to 23 ns
meas tran s1_a find vr1 at=12.9n
meas tran s1_t find vr1 at=16.525n
meas tran s1_b find vr1 at=22.9n
* read-out R1, 25 ns to 35 ns
meas tran r1_a find vr1 at=24.9n
meas tran r1_t find vr1 at=28.525n
meas tran r1_b find vr1 at=34.9n
* resets Z2 (25 ns) and Z1 (37 ns), each 3.5 ns
meas tran z2_a find vr2 at=24.9n
meas tran z2_b find vr2 at=30n
meas tran z1_a find vr1 at=36.9n
meas tran z1_b find vr1 at=42n

let e_s1 = 100 * abs((s1_t - s1_b) / (s1_b - s1_a))
let e_s2 = 100 * abs((s2_t - s2_b) / (s2_b - s2_a))
let e_r1 = 100 * abs((r1_t - r1_b) / (r1_b - r1_a))
let settle_pct = max(max(e_s1, e_s2), e_r1)
let zres_pct = max(100 * abs(z1_b / z1_a), 100 * abs(z2_b / z2_a))
echo "s1_share_pct = $&e_s1"
echo "s2_share_pct = $&e_s2"
echo "r1_share_pct = $&e_r1"
echo "settle_pct = $&settle_pct"
echo "zres_pct = $&zres_pct"

* common-mode steps as S opens (S2 at 11 ns, S1 at 23 ns)
* X gives its largest excursion over the 2 ns gap that follows, the plates their change across it.
let x_cm = (v(xcore.xp) + v(xcore.xn)) / 2
let c1_cm = (v(xcore.c1p) + v(xcore.c1n)) / 2
let c2_cm = (v(xcore.c2p) + v(xcore.c2n)) / 2
meas tran x_cm_s2_ref find x_cm at=10.9n
meas tran x_cm_s2_low min x_cm from=11n to=13n
meas tran x_cm_s2_high max x_cm from=11n to=13n
meas tran x_cm_s1_ref find x_cm at=22.9n
meas tran x_cm_s1_low min x_cm from=23n to=25n
meas tran x_cm_s1_high max x_cm from=23n to=25n
meas tran c2_cm_before find c2_cm at=10.9n
meas tran c2_cm_after find c2_cm at=12.9n
meas tran c1_cm_before find c1_cm at=22.9n
meas tran c1_cm_after find c1_cm at=24.9n
let x_s2_step = max(abs(x_cm_s2_low - x_cm_s2_ref), abs(x_cm_s2_high - x_cm_s2_ref))
let x_s1_step = max(abs(x_cm_s1_low - x_cm_s1_ref), abs(x_cm_s1_high - x_cm_s1_ref))
let x_cm_step_mv = 1e3 * max(x_s2_step, x_s1_step)
let plate_cm_step_mv = 1e3 * max(abs(c2_cm_after - c2_cm_before), abs(c1_cm_after - c1_cm_before))
echo "x_cm_step_mv = $&x_cm_step_mv"
echo "plate_cm_step_mv = $&plate_cm_step_mv"

* X parasitic with every switch open
let vdd_value = v(vdd)[0]
alter vlo1n dc = 0
alter vlo1p dc = $&vdd_value
ac lin 1 100meg 100meg
let xpar_ff = 1e15 / (2 * pi * 1e8 * abs(v(xcore.xp)))
echo "xpar_ff = $&xpar_ff"
.endc

.end
