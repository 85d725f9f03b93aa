phase overlap testbench

.include benches/stimulus.inc
.include build/seq/phase_seq_gl.spice

* Supplies and controls
vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 50
vtmode tmode 0 0

* Clock path
xclk clk square freq=100e6 edge=50p delay=2n rsrc=50
xclkin vdd 0 clk en ck ckd clkin
xseq vdd 0 ck ckd en tmode s1 s2 r1 r2 z1 z2 smpi lo_hold gm_off tsw phase_seq
xphdrv vdd 0 s1 s2 r1 r2 z1 z2 tsw smpi s1n s1p s2n s2p r1n r1p r2n r2p z1n z1p z2n z2p tswn tswp smp phdrv

* Sampling core as the gate load, LO held on TG+
vcm vcm 0 0.55
vlo1n lo1n 0 {vdd}
vlo1p lo1p 0 0
vlo2n lo2n 0 0
vlo2p lo2p 0 {vdd}
rgmp gmp vcm 5k
rgmn gmn vcm 5k
rtip tip vcm 1meg
rtin tin vcm 1meg
rbp bp vcm 1meg
rbn bn vcm 1meg
xcore vdd 0 gmp gmn vcm lo1n lo1p lo2n lo2p s1n s1p s2n s2p r1n r1p r2n r2p
+ z1n z1p z2n z2p tswn tswp tip tin bp bn core

.option klu
.control
set num_threads=1
save v(vdd) v(en) v(s1n) v(s1p) v(s2n) v(s2p) v(r1n) v(r1p) v(r2n) v(r2p) v(z1n) v(z1p) v(z2n) v(z2p)
tran 5p 97n 0 20p

* Resample on a 5 ps grid from enable onwards
linearize v(vdd) v(s1n) v(s1p) v(s2n) v(s2p) v(r1n) v(r1p) v(r2n) v(r2p) v(z1n) v(z1p) v(z2n) v(z2p)
let half = mean(v(vdd)) / 2
let first = 5e-9 / 5e-12
let last = length(v(vdd)) - 1

* A transmission gate conducts while either of its gates is past half supply
foreach switch s1 s2 r1 r2 z1 z2
  let full = (v({$switch}n) gt half) or (v({$switch}p) lt half)
  let on_{$switch} = full[$&first,$&last]
end

* Shift one switch against the other until they first meet
* The search stops at 2 ns, which caps the reported gap there.
set pairs = ( s1 s2 s1 r1 s1 z1 r1 z1 s2 r2 s2 z2 r2 z2 r1 r2 )
let gap_ns = 2
let index = 1
repeat 8
  set first_switch = $pairs[$&index]
  let next = index + 1
  set second_switch = $pairs[$&next]
  let one = on_{$first_switch}
  let two = on_{$second_switch}
  let top = length(one) - 1
  let overlap = vecmax(one * two)
  if overlap > 0
    let pair_gap = -mean(one * two) * length(one) * 5e-3
  else
    let pair_gap = 2
    let shift = 1
    while shift < 400
      let end = top - shift
      let meet = vecmax(one[0,$&end] * two[$&shift,$&top]) + vecmax(two[0,$&end] * one[$&shift,$&top])
      if meet > 0
        let pair_gap = shift * 5e-3
        break
      end
      let shift = shift + 1
    end
  end
  echo "overlap: $first_switch against $second_switch, gap $&pair_gap ns"
  if pair_gap < gap_ns
    let gap_ns = pair_gap
  end
  let index = index + 2
end
print gap_ns
.endc

.end
