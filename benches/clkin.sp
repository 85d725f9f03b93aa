Clock input delay and current

.include stimulus.inc

vdd vdd_ck 0 {vdd}
ven en 0 {vdd}
xclk clk square freq=100e6 edge=100p delay=1n rsrc=500

xdut vdd_ck 0 clk en ck ckd clkin

* sequencer clock pins as load
cck ck 0 20f
cckd ckd 0 20f

.control
tran 2p 42n
meas tran ck_rise when v(ck)=0.9 rise=3
meas tran ckd_rise when v(ckd)=0.9 rise=3
meas tran ck_fall when v(ck)=0.9 fall=3
meas tran ckd_fall when v(ckd)=0.9 fall=3
meas tran i_avg avg i(vdd) from=21n to=41n
let d_ns = (ckd_rise - ck_rise) * 1e9
let d_fall_ns = (ckd_fall - ck_fall) * 1e9
let idd_ua = -i_avg * 1e6
echo "d_ns = $&d_ns"
echo "d_fall_ns = $&d_fall_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
