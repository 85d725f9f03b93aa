v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling core} -400 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=gmp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=gmn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=lo1n}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=lo1p}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=lo2n}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=lo2p}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=s1n}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=s1p}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=s2n}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=s2p}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=r1n}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=r1p}
C {devices/ipin.sym} -400 600 0 0 {name=p16 lab=r2n}
C {devices/ipin.sym} -400 640 0 0 {name=p17 lab=r2p}
C {devices/ipin.sym} -400 680 0 0 {name=p18 lab=z1n}
C {devices/ipin.sym} -400 720 0 0 {name=p19 lab=z1p}
C {devices/ipin.sym} -400 760 0 0 {name=p20 lab=z2n}
C {devices/ipin.sym} -400 800 0 0 {name=p21 lab=z2p}
C {devices/ipin.sym} -400 840 0 0 {name=p22 lab=tswn}
C {devices/ipin.sym} -400 880 0 0 {name=p23 lab=tswp}
C {devices/iopin.sym} -400 920 0 0 {name=p24 lab=tip}
C {devices/iopin.sym} -400 960 0 0 {name=p25 lab=tin}
C {devices/iopin.sym} -400 1000 0 0 {name=p26 lab=bp}
C {devices/iopin.sym} -400 1040 0 0 {name=p27 lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MLAPN L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l28 lab=gmp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l29 lab=lo1n}
C {devices/lab_pin.sym} 20 330 0 0 {name=l30 lab=xp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l31 lab=vss}
T {LO TG: R_on about 160 ohm, under 25 fF on gm node} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MLAPP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l34 lab=gmp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l35 lab=lo1p}
C {devices/lab_pin.sym} 320 270 0 0 {name=l36 lab=xp}
C {devices/lab_pin.sym} 320 300 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MLANN L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l39 lab=gmn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l40 lab=lo1n}
C {devices/lab_pin.sym} 620 330 0 0 {name=l41 lab=xn}
C {devices/lab_pin.sym} 620 300 0 0 {name=l42 lab=vss}
T {LO TG: R_on about 160 ohm, under 25 fF on gm node} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MLANP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l45 lab=gmn}
C {devices/lab_pin.sym} 880 300 0 0 {name=l46 lab=lo1p}
C {devices/lab_pin.sym} 920 270 0 0 {name=l47 lab=xn}
C {devices/lab_pin.sym} 920 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MLBPN L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l50 lab=gmp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l51 lab=lo2n}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l52 lab=xn}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l53 lab=vss}
T {LO TG: R_on about 160 ohm, under 25 fF on gm node} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MLBPP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l56 lab=gmp}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l57 lab=lo2p}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l58 lab=xn}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MLBNN L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l61 lab=gmn}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l62 lab=lo2n}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l63 lab=xp}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l64 lab=vss}
T {LO TG: R_on about 160 ohm, under 25 fF on gm node} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=MLBNP L=0.35 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l67 lab=gmn}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l68 lab=lo2p}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l69 lab=xp}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MS1PN L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l72 lab=xp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 lab=s1n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l74 lab=c1p}
C {devices/lab_pin.sym} 20 600 0 0 {name=l75 lab=vss}
T {S switch N 80, P 48: P 48 shares to 0.1 % at ss, -40 C; wider moves a1 by its channel charge} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MS1PP L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l78 lab=xp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l79 lab=s1p}
C {devices/lab_pin.sym} 320 570 0 0 {name=l80 lab=c1p}
C {devices/lab_pin.sym} 320 600 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MS1NN L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l83 lab=xn}
C {devices/lab_pin.sym} 580 600 0 0 {name=l84 lab=s1n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l85 lab=c1n}
C {devices/lab_pin.sym} 620 600 0 0 {name=l86 lab=vss}
T {S switch N 80, P 48: P 48 shares to 0.1 % at ss, -40 C; wider moves a1 by its channel charge} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MS1NP L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l89 lab=xn}
C {devices/lab_pin.sym} 880 600 0 0 {name=l90 lab=s1p}
C {devices/lab_pin.sym} 920 570 0 0 {name=l91 lab=c1n}
C {devices/lab_pin.sym} 920 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MS2PN L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l94 lab=xp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l95 lab=s2n}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l96 lab=c2p}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l97 lab=vss}
T {S switch N 80, P 48: P 48 shares to 0.1 % at ss, -40 C; wider moves a1 by its channel charge} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MS2PP L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l100 lab=xp}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l101 lab=s2p}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l102 lab=c2p}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MS2NN L=0.15 W=80 nf=20 mult=1 ad=11.6 as=12.76 pd=85.8 ps=94.38 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l105 lab=xn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l106 lab=s2n}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l107 lab=c2n}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l108 lab=vss}
T {S switch N 80, P 48: P 48 shares to 0.1 % at ss, -40 C; wider moves a1 by its channel charge} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=MS2NP L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0.00604 nrs=0.00604 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l111 lab=xn}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l112 lab=s2p}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l113 lab=c2n}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MR1PN L=0.15 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l116 lab=c1p}
C {devices/lab_pin.sym} -20 900 0 0 {name=l117 lab=r1n}
C {devices/lab_pin.sym} 20 930 0 0 {name=l118 lab=bp}
C {devices/lab_pin.sym} 20 900 0 0 {name=l119 lab=vss}
T {R switch, PMOS charge holds plates near vcm} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MR1PP L=0.35 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l122 lab=c1p}
C {devices/lab_pin.sym} 280 900 0 0 {name=l123 lab=r1p}
C {devices/lab_pin.sym} 320 870 0 0 {name=l124 lab=bp}
C {devices/lab_pin.sym} 320 900 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MR1NN L=0.15 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l127 lab=c1n}
C {devices/lab_pin.sym} 580 900 0 0 {name=l128 lab=r1n}
C {devices/lab_pin.sym} 620 930 0 0 {name=l129 lab=bn}
C {devices/lab_pin.sym} 620 900 0 0 {name=l130 lab=vss}
T {R switch, PMOS charge holds plates near vcm} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 900 0 0 {name=MR1NP L=0.35 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l133 lab=c1n}
C {devices/lab_pin.sym} 880 900 0 0 {name=l134 lab=r1p}
C {devices/lab_pin.sym} 920 870 0 0 {name=l135 lab=bn}
C {devices/lab_pin.sym} 920 900 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MR2PN L=0.15 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l138 lab=c2p}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l139 lab=r2n}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l140 lab=bp}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l141 lab=vss}
T {R switch, PMOS charge holds plates near vcm} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MR2PP L=0.35 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l144 lab=c2p}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l145 lab=r2p}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l146 lab=bp}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 900 0 0 {name=MR2NN L=0.15 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l149 lab=c2n}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l150 lab=r2n}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l151 lab=bn}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l152 lab=vss}
T {R switch, PMOS charge holds plates near vcm} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 900 0 0 {name=MR2NP L=0.35 W=128 nf=32 mult=1 ad=18.56 as=19.72 pd=137.28 ps=145.86 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l155 lab=c2n}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l156 lab=r2p}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l157 lab=bn}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MZ1SN L=0.15 W=88 nf=22 mult=1 ad=12.76 as=13.92 pd=94.38 ps=102.96 nrd=0.0033 nrs=0.0033 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l160 lab=c1p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l161 lab=z1n}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l162 lab=c1n}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l163 lab=vss}
T {short R_on 30 ohm at ss 85 C} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=MZ1SP L=0.35 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l166 lab=c1p}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l167 lab=z1p}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l168 lab=c1n}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l169 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=MZ1PN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l171 lab=c1p}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l172 lab=z1n}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l173 lab=vcm}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l174 lab=vss}
T {sets common mode only} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1200 0 0 {name=MZ1PP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l177 lab=c1p}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l178 lab=z1p}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l179 lab=vcm}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MZ1NN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l182 lab=c1n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l183 lab=z1n}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l184 lab=vcm}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l185 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MZ1NP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l187 lab=c1n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l188 lab=z1p}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l189 lab=vcm}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1200 0 0 {name=MZ2SN L=0.15 W=88 nf=22 mult=1 ad=12.76 as=13.92 pd=94.38 ps=102.96 nrd=0.0033 nrs=0.0033 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l192 lab=c2p}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l193 lab=z2n}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l194 lab=c2n}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l195 lab=vss}
T {short R_on 30 ohm at ss 85 C} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1200 0 0 {name=MZ2SP L=0.35 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l198 lab=c2p}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l199 lab=z2p}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l200 lab=c2n}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1500 0 0 {name=MZ2PN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l203 lab=c2p}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l204 lab=z2n}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l205 lab=vcm}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l206 lab=vss}
T {sets common mode only} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1500 0 0 {name=MZ2PP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l209 lab=c2p}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l210 lab=z2p}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l211 lab=vcm}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1500 0 0 {name=MZ2NN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l214 lab=c2n}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l215 lab=z2n}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l216 lab=vcm}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1500 0 0 {name=MZ2NP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l219 lab=c2n}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l220 lab=z2p}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l221 lab=vcm}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MTPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l224 lab=gmp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l225 lab=tswn}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l226 lab=tp}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l227 lab=vss}
T {minimum, junction on gm node} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=MTPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l230 lab=gmp}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l231 lab=tswp}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l232 lab=tp}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=MTNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l235 lab=gmn}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l236 lab=tswn}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l237 lab=tn}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1500 0 0 {name=MTNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l240 lab=gmn}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l241 lab=tswp}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l242 lab=tn}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l243 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=RTP W=0.35 L=9.2 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l245 lab=tip}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l246 lab=tp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l247 lab=vss}
T {10 kohm test resistor} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=RTN W=0.35 L=9.2 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l250 lab=tin}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l251 lab=tn}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1800 0 0 {name=CH1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l254 lab=xp}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l255 lab=xn}
T {C_H 6 pF, 1 pF units} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CH2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l258 lab=xp}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l259 lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CH3 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l261 lab=xp}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l262 lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1800 0 0 {name=CH4 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l264 lab=xn}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l265 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1800 0 0 {name=CH5 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l267 lab=xn}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l268 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1800 0 0 {name=CH6 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l270 lab=xn}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l271 lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CRA1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l273 lab=c1p}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l274 lab=c1n}
T {C_R1 10 pF} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2100 0 0 {name=CRA2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2070 0 0 {name=l277 lab=c1p}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l278 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2100 0 0 {name=CRA3 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l280 lab=c1p}
C {devices/lab_pin.sym} 600 2130 0 0 {name=l281 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2100 0 0 {name=CRA4 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2070 0 0 {name=l283 lab=c1p}
C {devices/lab_pin.sym} 900 2130 0 0 {name=l284 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CRA5 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l286 lab=c1p}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l287 lab=c1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2100 0 0 {name=CRA6 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l289 lab=c1n}
C {devices/lab_pin.sym} 1500 2130 0 0 {name=l290 lab=c1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2100 0 0 {name=CRA7 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2070 0 0 {name=l292 lab=c1n}
C {devices/lab_pin.sym} 1800 2130 0 0 {name=l293 lab=c1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2100 0 0 {name=CRA8 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l295 lab=c1n}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l296 lab=c1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CRA9 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l298 lab=c1n}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l299 lab=c1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2400 0 0 {name=CRA10 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l301 lab=c1n}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l302 lab=c1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CRB1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l304 lab=c2p}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l305 lab=c2n}
T {C_R2 10 pF} 640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2400 0 0 {name=CRB2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l308 lab=c2p}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l309 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=CRB3 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l311 lab=c2p}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l312 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2400 0 0 {name=CRB4 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l314 lab=c2p}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l315 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=CRB5 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l317 lab=c2p}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l318 lab=c2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2400 0 0 {name=CRB6 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l320 lab=c2n}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l321 lab=c2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2700 0 0 {name=CRB7 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l323 lab=c2n}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l324 lab=c2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2700 0 0 {name=CRB8 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2670 0 0 {name=l326 lab=c2n}
C {devices/lab_pin.sym} 300 2730 0 0 {name=l327 lab=c2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2700 0 0 {name=CRB9 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l329 lab=c2n}
C {devices/lab_pin.sym} 600 2730 0 0 {name=l330 lab=c2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2700 0 0 {name=CRB10 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2670 0 0 {name=l332 lab=c2n}
C {devices/lab_pin.sym} 900 2730 0 0 {name=l333 lab=c2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2700 0 0 {name=CB1 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2670 0 0 {name=l335 lab=bp}
C {devices/lab_pin.sym} 1200 2730 0 0 {name=l336 lab=bn}
T {C_B 20 pF} 1240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2700 0 0 {name=CB2 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l339 lab=bp}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l340 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2700 0 0 {name=CB3 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2670 0 0 {name=l342 lab=bp}
C {devices/lab_pin.sym} 1800 2730 0 0 {name=l343 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2700 0 0 {name=CB4 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2670 0 0 {name=l345 lab=bp}
C {devices/lab_pin.sym} 2100 2730 0 0 {name=l346 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3000 0 0 {name=CB5 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l348 lab=bp}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l349 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3000 0 0 {name=CB6 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2970 0 0 {name=l351 lab=bp}
C {devices/lab_pin.sym} 300 3030 0 0 {name=l352 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3000 0 0 {name=CB7 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l354 lab=bp}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l355 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3000 0 0 {name=CB8 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2970 0 0 {name=l357 lab=bp}
C {devices/lab_pin.sym} 900 3030 0 0 {name=l358 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3000 0 0 {name=CB9 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l360 lab=bp}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l361 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3000 0 0 {name=CB10 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2970 0 0 {name=l363 lab=bp}
C {devices/lab_pin.sym} 1500 3030 0 0 {name=l364 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3000 0 0 {name=CB11 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2970 0 0 {name=l366 lab=bn}
C {devices/lab_pin.sym} 1800 3030 0 0 {name=l367 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3000 0 0 {name=CB12 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2970 0 0 {name=l369 lab=bn}
C {devices/lab_pin.sym} 2100 3030 0 0 {name=l370 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3300 0 0 {name=CB13 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l372 lab=bn}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l373 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 3300 0 0 {name=CB14 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3270 0 0 {name=l375 lab=bn}
C {devices/lab_pin.sym} 300 3330 0 0 {name=l376 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3300 0 0 {name=CB15 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3270 0 0 {name=l378 lab=bn}
C {devices/lab_pin.sym} 600 3330 0 0 {name=l379 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 3300 0 0 {name=CB16 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 3270 0 0 {name=l381 lab=bn}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l382 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3300 0 0 {name=CB17 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3270 0 0 {name=l384 lab=bn}
C {devices/lab_pin.sym} 1200 3330 0 0 {name=l385 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 3300 0 0 {name=CB18 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 3270 0 0 {name=l387 lab=bn}
C {devices/lab_pin.sym} 1500 3330 0 0 {name=l388 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3300 0 0 {name=CB19 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3270 0 0 {name=l390 lab=bn}
C {devices/lab_pin.sym} 1800 3330 0 0 {name=l391 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3300 0 0 {name=CB20 W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 3270 0 0 {name=l393 lab=bn}
C {devices/lab_pin.sym} 2100 3330 0 0 {name=l394 lab=bp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MHPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l395 lab=tip}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l396 lab=tswp}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l397 lab=vcm}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l398 lab=vss}
T {pin hold: 20 pF to vcm in about 30 ns, minimum junction} 40 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3600 0 0 {name=MHPP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l399 lab=tip}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l400 lab=tswn}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l401 lab=vcm}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l402 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3600 0 0 {name=MHNN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 0 {name=l403 lab=tin}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l404 lab=tswp}
C {devices/lab_pin.sym} 620 3630 0 0 {name=l405 lab=vcm}
C {devices/lab_pin.sym} 620 3600 0 0 {name=l406 lab=vss}
T {pin hold: 20 pF to vcm in about 30 ns, minimum junction} 640 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3600 0 0 {name=MHNP L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3630 0 0 {name=l407 lab=tin}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l408 lab=tswn}
C {devices/lab_pin.sym} 920 3570 0 0 {name=l409 lab=vcm}
C {devices/lab_pin.sym} 920 3600 0 0 {name=l410 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MS1PDX L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l411 lab=xp}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l412 lab=s1p}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l413 lab=xp}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l414 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 40 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 3900 0 0 {name=MS1PDC L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3870 0 0 {name=l415 lab=c1p}
C {devices/lab_pin.sym} 280 3900 0 0 {name=l416 lab=s1p}
C {devices/lab_pin.sym} 320 3930 0 0 {name=l417 lab=c1p}
C {devices/lab_pin.sym} 320 3900 0 0 {name=l418 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 340 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3900 0 0 {name=MS1NDX L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3870 0 0 {name=l419 lab=xn}
C {devices/lab_pin.sym} 580 3900 0 0 {name=l420 lab=s1p}
C {devices/lab_pin.sym} 620 3930 0 0 {name=l421 lab=xn}
C {devices/lab_pin.sym} 620 3900 0 0 {name=l422 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 640 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 3900 0 0 {name=MS1NDC L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3870 0 0 {name=l423 lab=c1n}
C {devices/lab_pin.sym} 880 3900 0 0 {name=l424 lab=s1p}
C {devices/lab_pin.sym} 920 3930 0 0 {name=l425 lab=c1n}
C {devices/lab_pin.sym} 920 3900 0 0 {name=l426 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 940 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3900 0 0 {name=MS2PDX L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l427 lab=xp}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l428 lab=s2p}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l429 lab=xp}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l430 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 1240 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 3900 0 0 {name=MS2PDC L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 3870 0 0 {name=l431 lab=c2p}
C {devices/lab_pin.sym} 1480 3900 0 0 {name=l432 lab=s2p}
C {devices/lab_pin.sym} 1520 3930 0 0 {name=l433 lab=c2p}
C {devices/lab_pin.sym} 1520 3900 0 0 {name=l434 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 1540 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 3900 0 0 {name=MS2NDX L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 3870 0 0 {name=l435 lab=xn}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l436 lab=s2p}
C {devices/lab_pin.sym} 1820 3930 0 0 {name=l437 lab=xn}
C {devices/lab_pin.sym} 1820 3900 0 0 {name=l438 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 1840 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 3900 0 0 {name=MS2NDC L=0.15 W=36 nf=12 mult=1 ad=5.22 as=6.09 pd=39.48 ps=46.06 nrd=0.00806 nrs=0.00806 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 3870 0 0 {name=l439 lab=c2n}
C {devices/lab_pin.sym} 2080 3900 0 0 {name=l440 lab=s2p}
C {devices/lab_pin.sym} 2120 3930 0 0 {name=l441 lab=c2n}
C {devices/lab_pin.sym} 2120 3900 0 0 {name=l442 lab=vss}
T {S dummy: half of N 80 less the P charge, on as S opens} 2140 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4200 0 0 {name=MR1PDC L=0.15 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l443 lab=c1p}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l444 lab=r1p}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l445 lab=c1p}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l446 lab=vss}
T {R dummy on the C_R plate only: about half the R charge, none on C_B to keep a2} 40 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 4200 0 0 {name=MR1NDC L=0.15 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4170 0 0 {name=l451 lab=c1n}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l452 lab=r1p}
C {devices/lab_pin.sym} 620 4230 0 0 {name=l453 lab=c1n}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l454 lab=vss}
T {R dummy on the C_R plate only: about half the R charge, none on C_B to keep a2} 640 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 4200 0 0 {name=MR2PDC L=0.15 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 4170 0 0 {name=l459 lab=c2p}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l460 lab=r2p}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=l461 lab=c2p}
C {devices/lab_pin.sym} 1220 4200 0 0 {name=l462 lab=vss}
T {R dummy on the C_R plate only: about half the R charge, none on C_B to keep a2} 1240 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 4200 0 0 {name=MR2NDC L=0.15 W=56 nf=14 mult=1 ad=8.12 as=9.28 pd=60.06 ps=68.64 nrd=0.00518 nrs=0.00518 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 4170 0 0 {name=l467 lab=c2n}
C {devices/lab_pin.sym} 1780 4200 0 0 {name=l468 lab=r2p}
C {devices/lab_pin.sym} 1820 4230 0 0 {name=l469 lab=c2n}
C {devices/lab_pin.sym} 1820 4200 0 0 {name=l470 lab=vss}
T {R dummy on the C_R plate only: about half the R charge, none on C_B to keep a2} 1840 4140 0 0 0.2 0.2 {}
