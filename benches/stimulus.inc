* Bench sources and loads

* RF source: 100 ohm differential, DC-floating, through 1 nH bond wires
.subckt rf_source rfp rfn emf=0 freq=2.4015625e9
vsig sp sn dc 0 ac 1 sin(0 {emf} {freq})
rsp sp a 50
rsn sn b 50
lbp a rfp 1n
lbn b rfn 1n
rfloat sn 0 1e9
.ends

* Idle test pins: a pad's capacitance and a leak to ground on each
.subckt idle_pads tip tin
ctip tip 0 1p
ctin tin 0 1p
rtip tip 0 100meg
rtin tin 0 100meg
.ends

* Rail-to-rail square through a source resistance
.subckt square out swing=1.8 freq=100e6 edge=30p delay=0 rsrc=50
vsq a 0 pulse(0 {swing} {delay} {edge} {edge} {0.5/freq-edge} {1/freq})
rs a out {rsrc}
.ends

* Next stage: kit transmission gate and 0.5 pF MIM sampler clocked by smp
* The gate is sized for 0.5 pF at 50 MHz with the input near 1.2 V, where the NMOS half is weak.
.subckt if_sampler in hold smp vdd vss
xinv smpb smp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgn in smp hold vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtgp in smpb hold vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xcs hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends

* Rail-to-rail square with tanh-shaped edges through a source resistance
* It has no corners, so it sets no breakpoints, which keeps the simulator's own
* steps free of the clash with the sequencer's events that stopped long runs.
* The edge is the 10 to 90 % time, 2.197/(k 2 pi freq) for a slope factor k, and
* it is centred half an edge after delay, so it starts where a pulse would.
.subckt rounded_square out swing=1.8 freq=100e6 edge=30p delay=0 rsrc=50
bsq a 0 v = {swing/2} * (1 + tanh({2.197/(2*pi*freq*edge)} * sin({2*pi*freq} * time - {2*pi*freq*(delay + edge/2)})))
rs a out {rsrc}
.ends
