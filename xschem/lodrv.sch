v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO driver} -400 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=lop}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=lon}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=lo_hold}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=lo1n}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=lo1p}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=lo2n}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=lo2p}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MENN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l11 lab=en_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l14 lab=vss}
T {hold logic, static} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 300 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 0 {name=l17 lab=en_b}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 320 270 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MHBNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l22 lab=hold_b}
C {devices/lab_pin.sym} 580 300 0 0 {name=l23 lab=en_b}
C {devices/lab_pin.sym} 620 330 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MHBNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l27 lab=hold_b}
C {devices/lab_pin.sym} 880 300 0 0 {name=l28 lab=lo_hold}
C {devices/lab_pin.sym} 920 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 920 300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=MHBPA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l32 lab=hold_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l34 lab=mhb_m}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 300 0 0 {name=MHBPB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l37 lab=mhb_m}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 lab=lo_hold}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MHDN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l42 lab=hold}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l43 lab=hold_b}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 300 0 0 {name=MHDP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l47 lab=hold}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l48 lab=hold_b}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGANA L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l52 lab=a_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l53 lab=lop}
C {devices/lab_pin.sym} 20 630 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l55 lab=vss}
T {gates lop at the first stage; standard-Vt PMOS, sized with the stages below for the drawn core's 60 fF lines at ss, 1.62 V, -40 C} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MGANB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l58 lab=a_b}
C {devices/lab_pin.sym} 280 600 0 0 {name=l59 lab=hold}
C {devices/lab_pin.sym} 320 630 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MGAPA L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l63 lab=a_b}
C {devices/lab_pin.sym} 580 600 0 0 {name=l64 lab=lop}
C {devices/lab_pin.sym} 620 570 0 0 {name=l65 lab=mga_m}
C {devices/lab_pin.sym} 620 600 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MGAPB L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l68 lab=mga_m}
C {devices/lab_pin.sym} 880 600 0 0 {name=l69 lab=hold}
C {devices/lab_pin.sym} 920 570 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MGBNA L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 lab=b_b}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 lab=lon}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l75 lab=mgb_m}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 lab=vss}
T {gates lon at the first stage, sized as the lop side} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MGBNB L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l79 lab=mgb_m}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l80 lab=hold_b}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MGBPA L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l84 lab=b_b}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l85 lab=lon}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MGBPB L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l89 lab=b_b}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l90 lab=hold_b}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MDANN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l94 lab=lo1n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l95 lab=a_b}
C {devices/lab_pin.sym} 20 930 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l97 lab=vss}
T {n lines: pull-down 6 um against pull-up 16 um, so they cross high (both TGs on at the change), yet fall within a quarter LO period at ss} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MDANP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l100 lab=lo1n}
C {devices/lab_pin.sym} 280 900 0 0 {name=l101 lab=a_b}
C {devices/lab_pin.sym} 320 870 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 320 900 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MDBNN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l105 lab=lo2n}
C {devices/lab_pin.sym} 580 900 0 0 {name=l106 lab=b_b}
C {devices/lab_pin.sym} 620 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MDBNP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l110 lab=lo2n}
C {devices/lab_pin.sym} 880 900 0 0 {name=l111 lab=b_b}
C {devices/lab_pin.sym} 920 870 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MDAMN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l115 lab=a}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l116 lab=a_b}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MDAMP L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l120 lab=a}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l121 lab=a_b}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MDAPN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l125 lab=lo1p}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l126 lab=a}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l128 lab=vss}
T {p lines: pull-up 10 um against pull-down 8 um, so they cross low; the 10 um is the least that reaches the rail at ss} 1840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MDAPP L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l131 lab=lo1p}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l132 lab=a}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MDBMN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l136 lab=b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l137 lab=b_b}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MDBMP L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l141 lab=b}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l142 lab=b_b}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MDBPN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l146 lab=lo2p}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l147 lab=b}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MDBPP L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l151 lab=lo2p}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l152 lab=b}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l154 lab=vdd}
