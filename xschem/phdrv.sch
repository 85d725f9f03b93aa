v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase drivers} -400 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=s1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=s2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=r1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=r2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=z1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=z2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=tsw}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=smpi}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=s1n}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=s1p}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=s2n}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=s2p}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=r1n}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=r1p}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=r2n}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=r2p}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=z1n}
C {devices/opin.sym} -400 760 0 0 {name=p20 lab=z1p}
C {devices/opin.sym} -400 800 0 0 {name=p21 lab=z2n}
C {devices/opin.sym} -400 840 0 0 {name=p22 lab=z2p}
C {devices/opin.sym} -400 880 0 0 {name=p23 lab=tswn}
C {devices/opin.sym} -400 920 0 0 {name=p24 lab=tswp}
C {devices/opin.sym} -400 960 0 0 {name=p25 lab=smp}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 lab=s1_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l29 lab=vss}
T {input stage} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=MS1AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l32 lab=s1_b}
C {devices/lab_pin.sym} 280 300 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} 320 270 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MS1BN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l37 lab=s1n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l38 lab=s1_b}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l40 lab=vss}
T {drives 2 x 80 um LVT NMOS gates} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 300 0 0 {name=MS1BP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l43 lab=s1n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l44 lab=s1_b}
C {devices/lab_pin.sym} 920 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS1DN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l48 lab=s1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l50 lab=s1_d}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l51 lab=vss}
T {wide always-on TG: the P gate leads, so the dummies form before S opens} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 300 0 0 {name=MS1DP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l54 lab=s1}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l56 lab=s1_d}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MS1CN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l59 lab=s1p}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l60 lab=s1_d}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l62 lab=vss}
T {drives 2 x 48 um PMOS and 4 x 36 um dummy gates} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 300 0 0 {name=MS1CP L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l65 lab=s1p}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l66 lab=s1_d}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS2AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l70 lab=s2_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 lab=s2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l73 lab=vss}
T {input stage} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=MS2AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l76 lab=s2_b}
C {devices/lab_pin.sym} 280 600 0 0 {name=l77 lab=s2}
C {devices/lab_pin.sym} 320 570 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MS2BN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l81 lab=s2n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 lab=s2_b}
C {devices/lab_pin.sym} 620 630 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l84 lab=vss}
T {drives 2 x 80 um LVT NMOS gates} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=MS2BP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l87 lab=s2n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l88 lab=s2_b}
C {devices/lab_pin.sym} 920 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MS2DN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l92 lab=s2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l94 lab=s2_d}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l95 lab=vss}
T {wide always-on TG: the P gate leads, so the dummies form before S opens} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=MS2DP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l98 lab=s2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l100 lab=s2_d}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MS2CN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l103 lab=s2p}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l104 lab=s2_d}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l106 lab=vss}
T {drives 2 x 48 um PMOS and 4 x 36 um dummy gates} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 600 0 0 {name=MS2CP L=0.15 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.00906 nrs=0.00906 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l109 lab=s2p}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l110 lab=s2_d}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MR1AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l114 lab=r1_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l115 lab=r1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l117 lab=vss}
T {input stage} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 900 0 0 {name=MR1AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l120 lab=r1_b}
C {devices/lab_pin.sym} 280 900 0 0 {name=l121 lab=r1}
C {devices/lab_pin.sym} 320 870 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 320 900 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MR1BN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l125 lab=r1n}
C {devices/lab_pin.sym} 580 900 0 0 {name=l126 lab=r1_b}
C {devices/lab_pin.sym} 620 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l128 lab=vss}
T {drives 2 x 128 um LVT NMOS gates} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 900 0 0 {name=MR1BP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l131 lab=r1n}
C {devices/lab_pin.sym} 880 900 0 0 {name=l132 lab=r1_b}
C {devices/lab_pin.sym} 920 870 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MR1DN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l136 lab=r1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l138 lab=r1_d}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l139 lab=vss}
T {wide always-on TG: the P gate leads, so the dummies form before R opens} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 900 0 0 {name=MR1DP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l142 lab=r1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l144 lab=r1_d}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MR1CN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l147 lab=r1p}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l148 lab=r1_d}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l150 lab=vss}
T {drives 2 x 128 um PMOS and 2 x 56 um dummy gates, standard-Vt P opens R before Z closes and is on in power-down} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MR1CP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l153 lab=r1p}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l154 lab=r1_d}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MR2AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l158 lab=r2_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l159 lab=r2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l161 lab=vss}
T {input stage} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1200 0 0 {name=MR2AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l164 lab=r2_b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l165 lab=r2}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MR2BN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l169 lab=r2n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l170 lab=r2_b}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l172 lab=vss}
T {drives 2 x 128 um LVT NMOS gates} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1200 0 0 {name=MR2BP L=0.15 W=14 nf=1 mult=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l175 lab=r2n}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l176 lab=r2_b}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MR2DN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l180 lab=r2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l182 lab=r2_d}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l183 lab=vss}
T {wide always-on TG: the P gate leads, so the dummies form before R opens} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1200 0 0 {name=MR2DP L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l186 lab=r2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l188 lab=r2_d}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l189 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MR2CN L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l191 lab=r2p}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l192 lab=r2_d}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l194 lab=vss}
T {drives 2 x 128 um PMOS and 2 x 56 um dummy gates, standard-Vt P opens R before Z closes and is on in power-down} 1840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MR2CP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l197 lab=r2p}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l198 lab=r2_d}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MZ1AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l202 lab=z1_b}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l203 lab=z1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l205 lab=vss}
T {input stage} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1500 0 0 {name=MZ1AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l208 lab=z1_b}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l209 lab=z1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MZ1BN L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l213 lab=z1n}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l214 lab=z1_b}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l216 lab=vss}
T {drives 88 um short and 2 x 2 um NMOS gates} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1500 0 0 {name=MZ1BP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l219 lab=z1n}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l220 lab=z1_b}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MZ1DN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l224 lab=z1}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l226 lab=z1_d}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l227 lab=vss}
T {always-on TG matches the input stage delay} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1500 0 0 {name=MZ1DP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l230 lab=z1}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l232 lab=z1_d}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MZ1CN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l235 lab=z1p}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l236 lab=z1_d}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l238 lab=vss}
T {drives PMOS gates} 1840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1500 0 0 {name=MZ1CP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l241 lab=z1p}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l242 lab=z1_d}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MZ2AN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l246 lab=z2_b}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l247 lab=z2}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l249 lab=vss}
T {input stage} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1800 0 0 {name=MZ2AP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l252 lab=z2_b}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l253 lab=z2}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l255 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MZ2BN L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l257 lab=z2n}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l258 lab=z2_b}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l260 lab=vss}
T {drives 88 um short and 2 x 2 um NMOS gates} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1800 0 0 {name=MZ2BP L=0.15 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l263 lab=z2n}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l264 lab=z2_b}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MZ2DN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l268 lab=z2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l270 lab=z2_d}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l271 lab=vss}
T {always-on TG matches the input stage delay} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 1800 0 0 {name=MZ2DP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l274 lab=z2}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l276 lab=z2_d}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l277 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MZ2CN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l279 lab=z2p}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l280 lab=z2_d}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l282 lab=vss}
T {drives PMOS gates} 1840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1800 0 0 {name=MZ2CP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l285 lab=z2p}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l286 lab=z2_d}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MTSWAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l290 lab=tsw_b}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l291 lab=tsw}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l293 lab=vss}
T {input stage} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 2100 0 0 {name=MTSWAP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l296 lab=tsw_b}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l297 lab=tsw}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l299 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MTSWBN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l301 lab=tswn}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l302 lab=tsw_b}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l304 lab=vss}
T {test TGs, static} 640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2100 0 0 {name=MTSWBP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l307 lab=tswn}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l308 lab=tsw_b}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l310 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MTSWDN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l312 lab=tsw}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l314 lab=tsw_d}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l315 lab=vss}
T {always-on TG matches the input stage delay} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 2100 0 0 {name=MTSWDP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l318 lab=tsw}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l320 lab=tsw_d}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l321 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MTSWCN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l323 lab=tswp}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l324 lab=tsw_d}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l325 lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l326 lab=vss}
T {drives PMOS gates} 1840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 2100 0 0 {name=MTSWCP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l329 lab=tswp}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l330 lab=tsw_d}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MSMAN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l334 lab=smp_b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l335 lab=smpi}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l336 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l337 lab=vss}
T {smp buffer} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 2400 0 0 {name=MSMAP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l340 lab=smp_b}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l341 lab=smpi}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l343 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MSMBN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l345 lab=smp}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l346 lab=smp_b}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2400 0 0 {name=MSMBP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l350 lab=smp}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l351 lab=smp_b}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l352 lab=vdd}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l353 lab=vdd}
