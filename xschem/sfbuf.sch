v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=bp}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=bn}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=ifp}
C {devices/opin.sym} -400 -20 0 0 {name=p8 lab=ifn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=27.55 pd=185.22 ps=195.51 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=ifp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {source 0.2 mA, twice the cmgen diode} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.35 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=ifp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=bp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=drp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=ifp}
T {weak inversion, low V_SG} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=drp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {footer, 20 mV drop} 60 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 -100 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 250 -130 0 0 {name=l13 lab=ifp}
C {devices/lab_pin.sym} 250 -70 0 0 {name=l14 lab=vss}
T {wire load to pad} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M2 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=27.55 pd=185.22 ps=195.51 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l17 lab=ifn}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l18 lab=vdd}
T {source 0.2 mA, twice the cmgen diode} 560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M4 L=0.35 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19 lab=ifn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l20 lab=bn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l21 lab=drn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l22 lab=ifn}
T {weak inversion, low V_SG} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l23 lab=drn}
C {devices/lab_pin.sym} 480 200 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 520 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l26 lab=vss}
T {footer, 20 mV drop} 560 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -100 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l27 lab=ifn}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l28 lab=vss}
T {wire load to pad} 780 -110 0 0 0.2 0.2 {}
