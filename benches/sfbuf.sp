sfbuf output buffer testbench

.include stimulus.inc

* Supplies
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
ven en 0 {vdd}

* Mirror gate from the bias generator
xbias vdd 0 en vbp vcasp vcasn vcm_bias vbb vba vha cmgen

* Buffer capacitor plates, stepped in the H window through the read-out switch resistance
vcm cm 0 0.62
vstep_p sp cm pwl(0 0 20.5n 0 21.5n 0.1 40.5n 0.1 41.5n -0.1 60.5n -0.1 61.5n 0.06 80.5n 0.06 81.5n -0.04
+ 100.5n -0.04 101.5n 0.1 120.5n 0.1 121.5n -0.1 140.5n -0.1 141.5n 0.1 160.5n 0.1 161.5n -0.06)
estep_n sn cm sp cm -1
rsp sp bp 10
rsn sn bn 10
cb bp bn 20p

* Buffer under test
xdut vbuf 0 en vbp bp bn ifp ifn sfbuf

* Next stage, sampled at 50 MHz in the L window of every other period
vsmp smp_src 0 pulse(0 {vdd} 5.5n 50p 50p 4.4n 20n)
rsmp smp_src smp 50
xsp ifp holdp smp vdd 0 if_sampler
xsn ifn holdn smp vdd 0 if_sampler

.control
set num_threads=1
save v(bp) v(bn) v(ifp) v(ifn) v(holdp) v(holdn) v(smp) i(vbuf) v(vcm_bias)
let failed = 0

* Start the plates at the bias generator's vcm, where the core holds them
op
let vcm_level = v(vcm_bias)
alter vcm dc = $&vcm_level
print vcm_level

* Run the sample frames
tran 10p 190n
let vin = v(bp) - v(bn)
let vout = v(ifp) - v(ifn)
let vhold = v(holdp) - v(holdn)
meas tran idd_avg avg i(vbuf) from=20n to=180n
let idd_ma = -idd_avg * 1000

* Compare each frame with the one before
* Gain is taken at the buffer outputs, and settling at the held samples.
let gain_sum = 0
let settle_max = 0
let frame = 2
while frame < 9
  let t_rise = frame * 20e-9 + 5.5e-9
  let t_end = frame * 20e-9 + 9.8e-9
  let t_prev = t_end - 20e-9
  meas tran out_end find vout at=$&t_end
  meas tran out_prev find vout at=$&t_prev
  meas tran in_end find vin at=$&t_end
  meas tran in_prev find vin at=$&t_prev
  meas tran hold_end find vhold at=$&t_end
  meas tran hold_prev find vhold at=$&t_prev
  let gain_sum = gain_sum + (out_end - out_prev) / (in_end - in_prev)
  let error = abs(vhold - hold_end) - 0.001 * abs(hold_end - hold_prev)
  let settled = -1
  meas tran settled when error=0 fall=last from=$&t_rise to=$&t_end
  if settled < t_rise
    echo "sfbuf: no settling point in frame $&frame"
    let failed = 1
  end
  if settled - t_rise > settle_max
    let settle_max = settled - t_rise
  end
  let frame = frame + 1
end
let gain = gain_sum / 7
let settle_ns = settle_max * 1e9
if failed = 0
  print idd_ma gain settle_ns
end

* Find where the incremental gain falls 2 % below its value at 0.62 V
dc vcm 0.4 1.8 5m
let slope = deriv(v(ifp))
meas dc slope_ref find slope at=0.62
let limit = 0.98 * slope_ref
let v_knee = 0
meas dc v_knee when slope=limit fall=1 from=0.62
if v_knee < 0.62
  echo "sfbuf: gain never fell below the limit"
else
  let headroom_mv = (v_knee - 0.7) * 1000
  print headroom_mv
end
.endc

.end
