v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock input} -400 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ck}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ckd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MGNA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l7 lab=ck_b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 lab=clk}
C {devices/lab_pin.sym} 20 330 0 0 {name=l9 lab=mg_m}
C {devices/lab_pin.sym} 20 300 0 0 {name=l10 lab=vss}
T {gates clk with en} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MGNB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l13 lab=mg_m}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 300 0 0 {name=MGPA L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l18 lab=ck_b}
C {devices/lab_pin.sym} 580 300 0 0 {name=l19 lab=clk}
C {devices/lab_pin.sym} 620 270 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 300 0 0 {name=MGPB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 330 0 0 {name=l23 lab=ck_b}
C {devices/lab_pin.sym} 880 300 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 920 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 920 300 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MOAN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l28 lab=ck}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l29 lab=ck_b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l31 lab=vss}
T {output buffer} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 300 0 0 {name=MOAP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l35 lab=ck_b}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MD1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l39 lab=d1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l40 lab=ck_b}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l42 lab=vss}
T {long-L delay stage} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 300 0 0 {name=MD1P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l46 lab=ck_b}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MD2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l50 lab=d2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 600 0 0 {name=MD2P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l55 lab=d2}
C {devices/lab_pin.sym} 280 600 0 0 {name=l56 lab=d1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MD3N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l60 lab=d3}
C {devices/lab_pin.sym} 580 600 0 0 {name=l61 lab=d2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=MD3P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l65 lab=d3}
C {devices/lab_pin.sym} 880 600 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 920 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MD4N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l70 lab=d4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l71 lab=d3}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=MD4P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l75 lab=d4}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l76 lab=d3}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MOBN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l80 lab=ckd}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l81 lab=d4}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l83 lab=vss}
T {output buffer, same as ck} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 600 0 0 {name=MOBP L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l86 lab=ckd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l87 lab=d4}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l89 lab=vdd}
