felspar-mix loop stability, input match and R_B self-bias
.include stimulus.inc

* supplies and controls
vsup vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
voff off_src 0 0
roff off_src gm_off 1k

* differential EMF step of 10 mV through the source and bond wires
vemf sp sn dc 0 pulse(0 10m 0.2n 20p 20p 1 2)
rsp sp plane_p 50
rsn sn plane_n 50
lbp plane_p rfp 1n
lbn plane_n rfn 1n
rfloat sn 0 1e9

* common-mode current step of 2 uA into both gm outputs
istep_p 0 gmp pulse(0 2u 5n 100p 100p 1 2)
istep_n 0 gmn pulse(0 2u 5n 100p 100p 1 2)

* transconductor, bias and the core with the LO held on TG+
xgm vdd 0 en gm_off rfp rfn gmp gmn vbp vcasp vcasn gm
xcm vdd 0 en vbp vcasp vcasn vcm cmgen
xcore vdd 0 gmp gmn vcm vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 0 vdd 0 0 bp bn core
rbp bp vcm 1g
rbn bn vcm 1g

.control
set num_threads=1

* match loop, differential output of stage A after the EMF step
tran 2p 4.5n
linearize v(xgm.ap) v(xgm.an)
let wave = v(xgm.ap) - v(xgm.an)
let start = 150
let stop = length(wave) - 1
let final = mean(wave[stop - 100, stop])
let y = wave - final
let peak = abs(y[start])
let count = 0
let extreme = vector(3)
let k = start + 1
while k < stop
  if (y[k] - y[k - 1]) * (y[k + 1] - y[k]) < 0
    if abs(y[k]) > 0.01 * peak
      if count < 3
        let extreme[count] = y[k]
      end
      let count = count + 1
    end
  end
  if abs(y[k]) > peak
    let peak = abs(y[k])
  end
  let k = k + 1
end
let zeta = 1
if count >= 3
  let decrement = ln(abs(extreme[0] / extreme[2]))
  let zeta = decrement / sqrt(4 * pi^2 + decrement^2)
end
if zeta > 1
  let zeta = 1
end
let pm_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
echo "pm_deg = $&pm_deg"

* flag a step without three extremes, where pm_deg is only the floor for zeta = 1
let pm_floor = (count lt 3) ? 1 : 0
echo "pm_floor = $&pm_floor"

* bias loop, common mode of the gm outputs after the current step
tran 0.1n 300n
linearize v(gmp) v(gmn)
let wave = (v(gmp) + v(gmn)) / 2
let start = 52
let stop = length(wave) - 1
let final = mean(wave[stop - 100, stop])
let y = wave - final
let peak = abs(y[start])
let count = 0
let extreme = vector(3)
let k = start + 1
while k < stop
  if (y[k] - y[k - 1]) * (y[k + 1] - y[k]) < 0
    if abs(y[k]) > 0.01 * peak
      if count < 3
        let extreme[count] = y[k]
      end
      let count = count + 1
    end
  end
  if abs(y[k]) > peak
    let peak = abs(y[k])
  end
  let k = k + 1
end
let zeta = 1
if count >= 3
  let decrement = ln(abs(extreme[0] / extreme[2]))
  let zeta = decrement / sqrt(4 * pi^2 + decrement^2)
end
if zeta > 1
  let zeta = 1
end
let pm_bias_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
echo "pm_bias_deg = $&pm_bias_deg"

* flag the floor as above
let pm_bias_floor = (count lt 3) ? 1 : 0
echo "pm_bias_floor = $&pm_bias_floor"
.endc
.end
