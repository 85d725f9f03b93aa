felspar-mix gm output node, C_p, r_out, saturation margins and bias
.include stimulus.inc

* supplies and controls
vsup vdd 0 {vdd}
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
xgm vdd 0 en gm_off rfp rfn gmp gmn vha vcasp vcasn vbb vba gm
xcm vdd 0 en vbp vcasp vcasn vcm vbb vba vha cmgen
xcore vdd 0 gmp gmn vcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 0 vdd tip tin bp bn core
rbp bp vcm 1g
rbn bn vcm 1g

* idle test pins with pad capacitance; the pin hold gates tie them to vcm
xpads tip tin idle_pads

* test current into gmp
iprobe 0 gmp dc 0 ac 1

.control
set num_threads=1
op

* saturation margin of every input, cascode and header of A and B, both sides
let sat_margin = 1e3
set sat_device = none
foreach dev xmanp xmann xmbnp xmbnn xmbncp xmbncn
  let vds_now = abs(@m.xgm.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vdsat_now = abs(@m.xgm.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "headroom: $dev V_DS $&vds_now V, V_Dsat $&vdsat_now V"
  let margin = vds_now - vdsat_now
  if margin lt sat_margin
    let sat_margin = margin
    set sat_device = $dev
  end
end
foreach dev xmapp xmapn
  let vds_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "headroom: $dev V_DS $&vds_now V, V_Dsat $&vdsat_now V"
  let margin = vds_now - vdsat_now
  if margin lt sat_margin
    let sat_margin = margin
    set sat_device = $dev
  end
end
foreach dev xmhap xmhan xmbpp xmbpn xmbpcp xmbpcn
  let vds_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8[vds])
  let vdsat_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "headroom: $dev V_DS $&vds_now V, V_Dsat $&vdsat_now V"
  let margin = vds_now - vdsat_now
  if margin lt sat_margin
    let sat_margin = margin
    set sat_device = $dev
  end
end
let sat_margin_mv = 1000 * sat_margin
echo "sat_margin_mv = $&sat_margin_mv"
echo "least saturated device: $sat_device"

* largest V_DS over the footers and B's power switches
let switch_vds = 0
foreach dev xmfap xmfan xmfbp xmfbn
  let vds_now = abs(@m.xgm.{$dev}.msky130_fd_pr__nfet_01v8[vds])
  if vds_now gt switch_vds
    let switch_vds = vds_now
  end
end
foreach dev xmhbp xmhbn
  let vds_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8_hvt[vds])
  if vds_now gt switch_vds
    let switch_vds = vds_now
  end
end
let switch_vds_mv = 1000 * switch_vds
echo "switch_vds_mv = $&switch_vds_mv"

* stack currents against what each reference sets: B's N input against the unit of the
* constant-g_m core scaled by width, A's header against the vha diode scaled by width
let unit = @m.xcm.xmqn1.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xcm.xmqn1.msky130_fd_pr__nfet_01v8_lvt[w]
let diode = @m.xcm.xmhd.msky130_fd_pr__pfet_01v8[id] / @m.xcm.xmhd.msky130_fd_pr__pfet_01v8[w]
let err_b = 0
foreach dev xmbnp xmbnn
  let err_now = abs(@m.xgm.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id] / (unit * @m.xgm.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]) - 1)
  if err_now gt err_b
    let err_b = err_now
  end
end
let err_a = 0
foreach dev xmhap xmhan
  let err_now = abs(@m.xgm.{$dev}.msky130_fd_pr__pfet_01v8[id] / (diode * @m.xgm.{$dev}.msky130_fd_pr__pfet_01v8[w]) - 1)
  if err_now gt err_a
    let err_a = err_now
  end
end
let istack_b_pct = 100 * err_b
let istack_a_pct = 100 * err_a
let istack_err_pct = (istack_a_pct gt istack_b_pct) ? istack_a_pct : istack_b_pct
echo "istack_b_pct = $&istack_b_pct"
echo "istack_a_pct = $&istack_a_pct"
echo "istack_err_pct = $&istack_err_pct"

* bias currents of one side, supply and the common-mode distance
let ib_ma = 1000 * abs(@m.xgm.xmbnp.msky130_fd_pr__nfet_01v8_lvt[id])
let ia_ma = 1000 * abs(@m.xgm.xmhap.msky130_fd_pr__pfet_01v8[id])
let idd_ma = -1000 * i(vsup)
let vcm_err_mv = 1000 * abs(v(vcm) - (v(gmp) + v(gmn)) / 2)
echo "ib_ma = $&ib_ma"
echo "ia_ma = $&ia_ma"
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
