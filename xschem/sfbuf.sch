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
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=up}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {source 0.2 mA, twice the cmgen diode} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M3 L=0.35 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=up}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=bp}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 lab=ifp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=up}
T {wide for low V_SG at ss_cold, drain on the output} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M7 L=0.35 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=up}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=ifp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=ifp}
T {shifts the output to 0.4 V, body on source in deep n-well} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M9 L=0.5 W=360 nf=72 mult=1 ad=52.2 as=53.65 pd=380.88 ps=391.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=ifp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=ftp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {sink 0.6 mA, six times the bias diode} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l17 lab=ftp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {footer, 10 to 20 mV drop} 60 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 -100 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l21 lab=ifp}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l22 lab=vss}
T {wire load to pad} 680 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 60 0 0 {name=C3 m=1 value=60f}
C {devices/lab_pin.sym} 650 30 0 0 {name=l23 lab=ifp}
C {devices/lab_pin.sym} 650 90 0 0 {name=l24 lab=vdd}
T {p-well to deep n-well, estimated} 680 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 650 -300 0 0 {name=C5 m=1 value=30f}
C {devices/lab_pin.sym} 650 -330 0 0 {name=l25 lab=up}
C {devices/lab_pin.sym} 650 -270 0 0 {name=l26 lab=vss}
T {follower n-well to substrate, estimated} 680 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M2 L=0.5 W=180 nf=18 mult=1 ad=26.1 as=29 pd=185.22 ps=205.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l29 lab=un}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l30 lab=vdd}
T {source 0.2 mA, twice the cmgen diode} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M4 L=0.35 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=327.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l31 lab=un}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 lab=bn}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l33 lab=ifn}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l34 lab=un}
T {wide for low V_SG at ss_cold, drain on the output} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M8 L=0.35 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=un}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l37 lab=ifn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l38 lab=ifn}
T {shifts the output to 0.4 V, body on source in deep n-well} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M10 L=0.5 W=360 nf=72 mult=1 ad=52.2 as=53.65 pd=380.88 ps=391.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l39 lab=ifn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=ftn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l42 lab=vss}
T {sink 0.6 mA, six times the bias diode} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M6 L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l43 lab=ftn}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l46 lab=vss}
T {footer, 10 to 20 mV drop} 1260 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 -100 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1850 -130 0 0 {name=l47 lab=ifn}
C {devices/lab_pin.sym} 1850 -70 0 0 {name=l48 lab=vss}
T {wire load to pad} 1880 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 60 0 0 {name=C4 m=1 value=60f}
C {devices/lab_pin.sym} 1850 30 0 0 {name=l49 lab=ifn}
C {devices/lab_pin.sym} 1850 90 0 0 {name=l50 lab=vdd}
T {p-well to deep n-well, estimated} 1880 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1850 -300 0 0 {name=C6 m=1 value=30f}
C {devices/lab_pin.sym} 1850 -330 0 0 {name=l51 lab=un}
C {devices/lab_pin.sym} 1850 -270 0 0 {name=l52 lab=vss}
T {follower n-well to substrate, estimated} 1880 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M11 L=0.5 W=90 nf=9 mult=1 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l56 lab=vdd}
T {copy of the cmgen diode, 0.1 mA} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M12 L=0.5 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l59 lab=fbn}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l60 lab=vss}
T {bias diode at the sink length} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M13 L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l61 lab=fbn}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l64 lab=vss}
T {footer, current density of the sink footers} 2460 180 0 0 0.2 0.2 {}
