LO driver on the core's LO gates

.include stimulus.inc

vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vdd}
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* complementary 2.4 GHz LO
xlop lop square swing={vdd} freq=2.4e9 edge=30p delay=0 rsrc=50
xlon lon square swing={vdd} freq=2.4e9 edge=30p delay=208.333p rsrc=50

* runs to 6 ns, en low to 9 ns, runs to 10 ns, lo_hold high to 13 ns
ven en_src 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd})
vhold hold_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 2k
rhold hold_src lo_hold 2k

xdut vdd_lo 0 lop lon en lo_hold lo1n lo1p lo2n lo2p lodrv

* core as load, gm outputs at the reset level, every other switch open
rgmp gmp vcm 5k
rgmn gmn vcm 5k
cgmp gmp 0 60f
cgmn gmn 0 60f
xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vcm vcm bp bn core
rbp bp vcm 1meg
rbn bn vcm 1meg

.control
tran 1p 13n

* supply current over seven LO periods
meas tran i_lo avg i(vddlo) from=2.5n to=5.41667n
let idd_ma = -i_lo * 1e3
echo "idd_ma = $&idd_ma"
* swing of the weakest line while the LO runs, against the supply
meas tran run_1n_pp pp v(lo1n) from=2.5n to=5.41667n
meas tran run_1p_pp pp v(lo1p) from=2.5n to=5.41667n
meas tran run_2n_pp pp v(lo2n) from=2.5n to=5.41667n
meas tran run_2p_pp pp v(lo2p) from=2.5n to=5.41667n
let swing_pct = 100 * min(min(run_1n_pp, run_1p_pp), min(run_2n_pp, run_2p_pp)) / v(vdd)[0]
echo "swing_pct = $&swing_pct"

* hold: lines static and TG+ on while en is low and while lo_hold is high
meas tran hold_1n_min min v(lo1n) from=7n to=9n
meas tran hold_1p_max max v(lo1p) from=7n to=9n
meas tran hold_2n_max max v(lo2n) from=7n to=9n
meas tran hold_2p_min min v(lo2p) from=7n to=9n
meas tran hold_1n_pp pp v(lo1n) from=7n to=9n
meas tran hold_2n_pp pp v(lo2n) from=7n to=9n
meas tran lock_1n_min min v(lo1n) from=11n to=13n
meas tran lock_1p_max max v(lo1p) from=11n to=13n
meas tran lock_2n_max max v(lo2n) from=11n to=13n
meas tran lock_2p_min min v(lo2p) from=11n to=13n
meas tran lock_1n_pp pp v(lo1n) from=11n to=13n
meas tran lock_2n_pp pp v(lo2n) from=11n to=13n
let vtop = v(vdd)[0] - 0.01
let hold_ok = (hold_1n_min gt vtop) and (hold_1p_max lt 0.01) and (hold_2n_max lt 0.01) and (hold_2p_min gt vtop)
let hold_ok = hold_ok and (lock_1n_min gt vtop) and (lock_1p_max lt 0.01) and (lock_2n_max lt 0.01) and (lock_2p_min gt vtop)
let hold_ok = hold_ok and (hold_1n_pp lt 0.1) and (hold_2n_pp lt 0.1) and (lock_1n_pp lt 0.1) and (lock_2n_pp lt 0.1)

echo "hold_ok = $&hold_ok"

* longest time with TG+ and TG- both off (V_GS under 0.5 V on both devices)
linearize
let vgn = 0.5
let off1 = (v(lo1n) - v(vcm) lt vgn) and (v(vcm) - v(lo1p) lt vgn)
let off2 = (v(lo2n) - v(vcm) lt vgn) and (v(vcm) - v(lo2p) lt vgn)
let both = off1 and off2
let k = 0
let run = 0
let longest = 0
let n = length(time)
while k < n
  if time[k] > 2e-9 and time[k] < 6e-9 and both[k] > 0.5
    let run = run + time[1] - time[0]
  else
    let run = 0
  end
  if run > longest
    let longest = run
  end
  let k = k + 1
end
let gap_ps = longest * 1e12

echo "gap_ps = $&gap_ps"
.endc

.end
