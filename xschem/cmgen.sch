v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and common-mode generator} 0 -160 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=vcasp}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=vcasn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.5 W=90 nf=9 mult=1 ad=13.05 as=14.5 pd=92.61 ps=102.9 nrd=0.0032 nrs=0.0032 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror diode, wide for low V_Dsat; every vbp device at L 0.5 for a fast bias line} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2 L=0.5 W=90 nf=9 mult=1 ad=13.05 as=14.5 pd=92.61 ps=102.9 nrd=0.0032 nrs=0.0032 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {mirror copy, matched} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {beta multiplier unit} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 0 0 0 {name=MN2 L=1 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l15 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 units} 1200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=RS W=2.85 L=9 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l17 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets 100 uA} 1520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSU1 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l22 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=MSU2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l24 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l27 sig_type=std_logic lab=vss}
T {senses bias, same type as MN1} 2160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MSU3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l28 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l31 sig_type=std_logic lab=vss}
T {off in power-down} 2480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSU4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l33 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 220 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {start kick, slews vbp fast} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MPD1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 200 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 230 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 200 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {headers off when disabled} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 230 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {reference held off} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l44 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l47 sig_type=std_logic lab=vss}
T {min inverter} 1200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l49 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {min inverter} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPCN L=0.5 W=30 nf=3 mult=1 ad=4.35 as=5.8 pd=30.87 ps=41.16 nrd=0.0096 nrs=0.0096 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l54 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {mirror copy, 33 uA} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 200 0 0 {name=MCN L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l56 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l57 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l58 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l59 sig_type=std_logic lab=vss}
T {B cascode density} 2160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 200 0 0 {name=RCN W=1.41 L=32 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l60 sig_type=std_logic lab=cnr}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l62 sig_type=std_logic lab=vss}
T {sets B N input V_DS} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPCP L=0.5 W=30 nf=3 mult=1 ad=4.35 as=5.8 pd=30.87 ps=41.16 nrd=0.0096 nrs=0.0096 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l65 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {mirror copy, 33 uA} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RCP W=1.41 L=45 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l67 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 520 430 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {sets B P cascode level} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MHR L=0.5 W=720 nf=72 mult=1 ad=104.4 as=105.85 pd=740.88 ps=751.17 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 430 0 0 {name=l72 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 860 400 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {B header, one half of B} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 400 0 0 {name=MRP L=0.35 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l74 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l76 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l77 sig_type=std_logic lab=vrr}
T {B P input, one half of B} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 400 0 0 {name=MRPC L=0.35 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l78 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l79 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l80 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l81 sig_type=std_logic lab=vrr}
T {B P cascode, one half of B} 1520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=MRNC L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l82 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l83 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l84 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l85 sig_type=std_logic lab=vss}
T {B N cascode, one half of B} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 400 0 0 {name=MRN L=0.15 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 370 0 0 {name=l86 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l87 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l88 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l89 sig_type=std_logic lab=vss}
T {B N input, full size for vcm matching} 2160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 400 0 0 {name=MFR L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 370 0 0 {name=l90 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l91 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2460 430 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l93 sig_type=std_logic lab=vss}
T {B footer, one half of B} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CVCM W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 630 0 0 {name=l95 sig_type=std_logic lab=vss}
T {vcm decoupling, 10 pF} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CVRR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l96 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 520 630 0 0 {name=l97 sig_type=std_logic lab=vss}
T {replica rail decoupling} 560 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 600 0 0 {name=CWBP value=50f m=1}
C {devices/lab_pin.sym} 840 570 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 630 0 0 {name=l99 sig_type=std_logic lab=vss}
T {wire load, bias route} 880 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 600 0 0 {name=CWCM value=50f m=1}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l100 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l101 sig_type=std_logic lab=vss}
T {wire load, bias route} 1200 645 0 0 0.2 0.2 {}
