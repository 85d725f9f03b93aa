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
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=vbb}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=vba}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=vha}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.5 W=90 nf=9 mult=1 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0.0032 nrs=0.0032 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {mirror diode, wide for low V_Dsat; every vbp device at L 0.5 for a fast bias line} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2 L=0.5 W=90 nf=9 mult=1 ad=14.5 as=14.5 pd=102.9 ps=102.9 nrd=0.0032 nrs=0.0032 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RHA W=2.85 L=8.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l52 sig_type=std_logic lab=vas}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {R_h, A's header V_SD} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 200 0 0 {name=MAPR L=0.35 W=21 nf=2 mult=1 ad=3.045 as=6.09 pd=21.58 ps=43.16 nrd=0.0138095 nrs=0.0138095 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l55 sig_type=std_logic lab=vas}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l56 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l57 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l58 sig_type=std_logic lab=vas}
T {copy of A's P input at A's density, two units' current} 2160 245 0 0 0.2 0.2 {}
T {2 copies of MN1, so the copy above runs at A's density} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPDA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 430 0 0 {name=l65 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 220 400 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {A's P gates off when disabled} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 400 0 0 {name=MQP1 L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l68 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 540 430 0 0 {name=l69 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 540 400 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {core mirror, long L for balance between the branches} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 400 0 0 {name=MQNC1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l71 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l72 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 860 430 0 0 {name=l73 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 860 400 0 0 {name=l74 sig_type=std_logic lab=vss}
T {copy of B's N cascode at 1/4} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 400 0 0 {name=MQN1 L=0.15 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l75 sig_type=std_logic lab=q1n}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l76 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l77 sig_type=std_logic lab=q1f}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l78 sig_type=std_logic lab=vss}
T {unit, B's N input at 1/4, same density} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 400 0 0 {name=MQF1 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l79 sig_type=std_logic lab=q1f}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l80 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l82 sig_type=std_logic lab=vss}
T {copy of B's footer} 1520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MQP2 L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l84 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l85 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {core mirror diode} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 400 0 0 {name=MQNC2 L=0.5 W=13 nf=2 mult=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nrd=0.0223 nrs=0.0223 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 370 0 0 {name=l87 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l88 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2140 430 0 0 {name=l89 sig_type=std_logic lab=q2n}
C {devices/lab_pin.sym} 2140 400 0 0 {name=l90 sig_type=std_logic lab=vss}
T {long L against the drain swing, V_GS as MQNC1} 2160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 400 0 0 {name=MQN2 L=0.15 W=96 nf=12 mult=1 ad=13.92 as=16.24 pd=99.48 ps=116.06 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 370 0 0 {name=l91 sig_type=std_logic lab=q2n}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l92 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 2460 430 0 0 {name=l93 sig_type=std_logic lab=q2s}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l94 sig_type=std_logic lab=vss}
T {K = 4 units} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RQ W=5.73 L=7.8 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l95 sig_type=std_logic lab=q2s}
C {devices/lab_pin.sym} 200 630 0 0 {name=l96 sig_type=std_logic lab=q2f}
C {devices/lab_pin.sym} 180 600 0 0 {name=l97 sig_type=std_logic lab=vss}
T {R_S, sets g_m of the unit, 0.12 mA at tt} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MQF2 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l98 sig_type=std_logic lab=q2f}
C {devices/lab_pin.sym} 500 600 0 0 {name=l99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 630 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 600 0 0 {name=l101 sig_type=std_logic lab=vss}
T {copy of B's footer} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 600 0 0 {name=MQS3 L=0.15 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l103 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 630 0 0 {name=l104 sig_type=std_logic lab=q3r}
C {devices/lab_pin.sym} 860 600 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {copy of B's switch} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=MQP3 L=0.15 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l106 sig_type=std_logic lab=q3r}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l107 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l108 sig_type=std_logic lab=q3p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l109 sig_type=std_logic lab=q3r}
T {copy of B's P input, diode through its cascode} 1200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 600 0 0 {name=MQPC3 L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l110 sig_type=std_logic lab=q3p}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l111 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l112 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l113 sig_type=std_logic lab=q3p}
T {copy of B's P cascode} 1520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 600 0 0 {name=MQNC3 L=0.5 W=5.5 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527 nrs=0.0527 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l114 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l115 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l116 sig_type=std_logic lab=q3n}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l117 sig_type=std_logic lab=vss}
T {long L against the drain swing, V_GS as MQNC1} 1840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 600 0 0 {name=MQN3 L=0.15 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l118 sig_type=std_logic lab=q3n}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l119 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 2140 630 0 0 {name=l120 sig_type=std_logic lab=q3f}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l121 sig_type=std_logic lab=vss}
T {copy of the unit} 2160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 600 0 0 {name=MQF3 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 570 0 0 {name=l122 sig_type=std_logic lab=q3f}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l123 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2460 630 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l125 sig_type=std_logic lab=vss}
T {copy of B's footer} 2480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MSV1 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 800 0 0 {name=l127 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 830 0 0 {name=l128 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 240 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=MSV2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l130 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 500 800 0 0 {name=l131 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 540 830 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 800 0 0 {name=l133 sig_type=std_logic lab=vss}
T {senses the unit's gate} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MSV3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 770 0 0 {name=l134 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l135 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 830 0 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 800 0 0 {name=l137 sig_type=std_logic lab=vss}
T {off in power-down} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 800 0 0 {name=MSV4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 770 0 0 {name=l138 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l139 sig_type=std_logic lab=st2}
C {devices/lab_pin.sym} 1180 830 0 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l141 sig_type=std_logic lab=vss}
T {start kick on the core mirror} 1200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 800 0 0 {name=MPDB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l143 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l144 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {P inputs off when disabled} 1520 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPDM L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l147 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l148 sig_type=std_logic lab=vqp}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {core mirror off when disabled} 1840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 800 0 0 {name=MPDQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 770 0 0 {name=l150 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l151 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2140 830 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l153 sig_type=std_logic lab=vss}
T {reference held off} 2160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2440 800 0 0 {name=MCPS L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 770 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l155 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2460 830 0 0 {name=l156 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {copy of B's switch at the gen's current} 2480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=RCP1 W=0.69 L=30 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l158 sig_type=std_logic lab=cpt}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l159 sig_type=std_logic lab=cpr}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {divider top, sets B's P input V_SD to about 0.35 of its stack} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1000 0 0 {name=RCP2 W=0.69 L=55 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l161 sig_type=std_logic lab=cnu}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l162 sig_type=std_logic lab=cpt}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l163 sig_type=std_logic lab=vss}
T {divider bottom, to B's output level} 560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MCPD L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l164 sig_type=std_logic lab=cpt}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l165 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l166 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l167 sig_type=std_logic lab=cpt}
T {B's P cascode density} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1000 0 0 {name=MCPN L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l168 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l169 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l171 sig_type=std_logic lab=vss}
T {copy of MN1 at a tenth} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1000 0 0 {name=MCNP L=0.5 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l173 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l174 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l175 sig_type=std_logic lab=vdd}
T {copy of MP1, about I_B/32} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MCND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l176 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l177 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l178 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l179 sig_type=std_logic lab=vss}
T {B's N cascode density, bulk as in B} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1000 0 0 {name=MCUP L=0.5 W=75 nf=9 mult=1 ad=12.0833 as=12.0833 pd=86.2333 ps=86.2333 nrd=0.0039 nrs=0.0039 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l181 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l182 sig_type=std_logic lab=cnu}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {copy of MP1 for the V_GS diode} 2160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 1000 0 0 {name=MCUD L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 970 0 0 {name=l184 sig_type=std_logic lab=cnu}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l185 sig_type=std_logic lab=cnu}
C {devices/lab_pin.sym} 2460 1030 0 0 {name=l186 sig_type=std_logic lab=cnf}
C {devices/lab_pin.sym} 2460 1000 0 0 {name=l187 sig_type=std_logic lab=vss}
T {B's N input V_GS, so its V_DS follows B's output level} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RCN1 W=1.41 L=20.5 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l188 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l189 sig_type=std_logic lab=cnu}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l190 sig_type=std_logic lab=vss}
T {divider top, sets B's N input V_DS to about 0.4 of V_GS} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1200 0 0 {name=RCN2 W=1.41 L=13 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l191 sig_type=std_logic lab=cnf}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l192 sig_type=std_logic lab=cnt}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l193 sig_type=std_logic lab=vss}
T {divider bottom} 560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MCNF L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l194 sig_type=std_logic lab=cnf}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l195 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l197 sig_type=std_logic lab=vss}
T {copy of B's footer, off when disabled} 880 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 1200 0 0 {name=MHR L=0.15 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l199 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l200 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l201 sig_type=std_logic lab=vdd}
T {B's switch, one half of B} 1200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1200 0 0 {name=MRP L=0.15 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l202 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l203 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l204 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l205 sig_type=std_logic lab=vrr}
T {B P input, one half of B} 1520 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MRPC L=0.15 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l206 sig_type=std_logic lab=rpp}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l207 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l208 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l209 sig_type=std_logic lab=rpp}
T {B P cascode, one half of B} 1840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1200 0 0 {name=MRNC L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 0 {name=l210 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l211 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2140 1230 0 0 {name=l212 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l213 sig_type=std_logic lab=vss}
T {B N cascode, one half of B} 2160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2440 1200 0 0 {name=MRN L=0.15 W=96 nf=12 mult=1 ad=13.92 as=16.24 pd=99.48 ps=116.06 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=l214 sig_type=std_logic lab=rnn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l215 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2460 1230 0 0 {name=l216 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l217 sig_type=std_logic lab=vss}
T {B N input, full size for vcm matching} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MFR L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l218 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l219 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l221 sig_type=std_logic lab=vss}
T {B footer, one half of B} 240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1400 0 0 {name=CVCM W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l222 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l223 sig_type=std_logic lab=vss}
T {vcm decoupling, 10 pF} 560 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1400 0 0 {name=CVRR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l224 sig_type=std_logic lab=vrr}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l225 sig_type=std_logic lab=vss}
T {replica rail decoupling} 880 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1400 0 0 {name=CVBB W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1370 0 0 {name=l226 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1160 1430 0 0 {name=l227 sig_type=std_logic lab=vdd}
T {vbb decoupling to the supply it follows} 1200 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 1400 0 0 {name=CWBP value=50f m=1}
C {devices/lab_pin.sym} 1480 1370 0 0 {name=l228 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 1430 0 0 {name=l229 sig_type=std_logic lab=vss}
T {wire load, bias route} 1520 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1400 0 0 {name=CWCM value=50f m=1}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l230 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l231 sig_type=std_logic lab=vss}
T {wire load, bias route} 1840 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 1400 0 0 {name=CWBB value=50f m=1}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l232 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l233 sig_type=std_logic lab=vss}
T {wire load, bias route} 2160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1600 0 0 {name=MASK L=0.15 W=48 nf=6 mult=1 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.00604167 nrs=0.00604167 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l234 sig_type=std_logic lab=asn}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l235 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l236 sig_type=std_logic lab=asf}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l237 sig_type=std_logic lab=vss}
T {2 copies of the unit, so MAPR runs at A's density} 240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1600 0 0 {name=MASC L=0.5 W=11 nf=2 mult=1 ad=1.595 as=3.19 pd=11.58 ps=23.16 nrd=0.0263636 nrs=0.0263636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1570 0 0 {name=l238 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l239 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 540 1630 0 0 {name=l240 sig_type=std_logic lab=asn}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l241 sig_type=std_logic lab=vss}
T {long L against the drain swing} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MASF L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1570 0 0 {name=l242 sig_type=std_logic lab=asf}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l243 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 1630 0 0 {name=l244 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1600 0 0 {name=l245 sig_type=std_logic lab=vss}
T {copy of B's footer, off when disabled} 880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1600 0 0 {name=MQN4 L=0.15 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1570 0 0 {name=l246 sig_type=std_logic lab=q4n}
C {devices/lab_pin.sym} 1140 1600 0 0 {name=l247 sig_type=std_logic lab=vq1}
C {devices/lab_pin.sym} 1180 1630 0 0 {name=l248 sig_type=std_logic lab=q4f}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l249 sig_type=std_logic lab=vss}
T {copy of the unit, A's header reference} 1200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1600 0 0 {name=MQNC4 L=0.5 W=5.5 nf=1 mult=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 nrd=0.0527273 nrs=0.0527273 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l250 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l251 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l252 sig_type=std_logic lab=q4n}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l253 sig_type=std_logic lab=vss}
T {long L against the drain swing} 1520 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MQF4 L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l254 sig_type=std_logic lab=q4f}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l255 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l257 sig_type=std_logic lab=vss}
T {copy of B's footer} 1840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1600 0 0 {name=MHD L=0.5 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1570 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1600 0 0 {name=l259 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 2140 1630 0 0 {name=l260 sig_type=std_logic lab=hdm}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l261 sig_type=std_logic lab=vdd}
T {A's header at 1/15, L 0.5 for a fast vha line} 2160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 1600 0 0 {name=MHC L=0.35 W=10.5 nf=1 mult=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 nrd=0.027619 nrs=0.027619 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 1570 0 0 {name=l262 sig_type=std_logic lab=hdm}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l263 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 2460 1630 0 0 {name=l264 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 2460 1600 0 0 {name=l265 sig_type=std_logic lab=hdm}
T {A's P input at A's density, holds the diode at the header's V_SD} 2480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPDH L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l267 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l268 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l269 sig_type=std_logic lab=vdd}
T {A's headers off when disabled} 240 1845 0 0 0.2 0.2 {}
