v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transconductor} 0 -160 0 0 0.6 0.6 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=gm_off}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=rfp}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=rfn}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=gmp}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=gmn}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=vha}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=vcasp}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=vcasn}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=vbb}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=vba}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MANP L=0.15 W=144 nf=24 mult=1 ad=20.88 as=22.62 pd=150.96 ps=163.54 nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {A gm N, about 25 mS with the P half} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MAPP L=0.35 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vra}
T {A gm P, its gate biased apart for header room} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CCAP W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=pap}
T {C_c of A's P gate, 10 times its gate, bottom plate on the gate side} 880 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 0 0 0 {name=CWPAP value=266f m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l11 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plate at 0.107 fF/um2} 1200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 0 0 0 {name=RPAP W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l13 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 1480 30 0 0 {name=l14 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {A's P gate bias, 25k, its noise shunted by C_c at RF} 1520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RFP W=5.73 L=2.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l16 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l17 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {R_F, match with gain 3} 1840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MHAP L=0.5 W=1800 nf=180 mult=1 ad=261 as=263.9 pd=1852.2 ps=1872.78 nrd=0.0002 nrs=0.0002 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 2140 30 0 0 {name=l21 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {A header, mirrored from vha, L 0.5 for a fast bias line} 2160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MFAP L=0.15 W=150 nf=20 mult=1 ad=21.75 as=23.925 pd=155.8 ps=171.38 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l23 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l24 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {A footer, V_DS under 20 mV at 3.2 mA} 2480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CCNP W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l27 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 200 230 0 0 {name=l28 sig_type=std_logic lab=ap}
T {C_c of B's N gate, k_c about 0.9} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CCPP W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 sig_type=std_logic lab=pgp}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 sig_type=std_logic lab=ap}
T {C_c of B's P gate, k_c about 0.9} 560 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 200 0 0 {name=CWAP value=207f m=1}
C {devices/lab_pin.sym} 840 170 0 0 {name=l31 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 840 230 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plates at 0.107 fF/um2} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=MBPP L=0.15 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=l33 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l34 sig_type=std_logic lab=pgp}
C {devices/lab_pin.sym} 1180 230 0 0 {name=l35 sig_type=std_logic lab=bpp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 sig_type=std_logic lab=vrbp}
T {B gm P and current source on vbb, standard Vt at L 0.15 for V_Dsat} 1200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MBPCP L=0.15 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l37 sig_type=std_logic lab=bpp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l38 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l39 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l40 sig_type=std_logic lab=bpp}
T {B cascode, wide for the swing at -20 dBm, own well against body effect} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MBNCP L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l41 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l42 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l43 sig_type=std_logic lab=bnp}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {B cascode, min L for the swing at -20 dBm, W for small C_p} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 200 0 0 {name=MBNP L=0.15 W=96 nf=12 mult=1 ad=13.92 as=16.24 pd=99.48 ps=116.06 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l45 sig_type=std_logic lab=bnp}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l46 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l47 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {B gm N, the constant-g_m unit times 4} 2160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 200 0 0 {name=RBP W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l49 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l50 sig_type=std_logic lab=rbpm}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l51 sig_type=std_logic lab=vss}
T {R_B self-bias, 450k} 2480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l52 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l54 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {R_B switch, min size} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 400 0 0 {name=RPBP W=0.35 L=50 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l56 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 520 430 0 0 {name=l57 sig_type=std_logic lab=pgp}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {B's P gate bias, 46k, RC of 90 ns} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 400 0 0 {name=MHBP L=0.15 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l60 sig_type=std_logic lab=hdrb}
C {devices/lab_pin.sym} 860 430 0 0 {name=l61 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 860 400 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {B power switch, V_DS under 20 mV, high Vt to isolate the gm nodes in test mode} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 400 0 0 {name=MFBP L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 370 0 0 {name=l63 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l64 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1180 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {B footer, off in test mode} 1200 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 400 0 0 {name=CWOP value=10f m=1}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l67 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1480 430 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire load} 1520 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 400 0 0 {name=CWIP value=20f m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l69 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire load, pad route} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 400 0 0 {name=RZP W=5.73 L=18 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l71 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l72 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l73 sig_type=std_logic lab=vss}
T {R_B loop zero, 1k} 2160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 400 0 0 {name=CZP W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 370 0 0 {name=l74 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 2440 430 0 0 {name=l75 sig_type=std_logic lab=vss}
T {R_B loop pole, 10 pF} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=RBOP W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l76 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 200 630 0 0 {name=l77 sig_type=std_logic lab=rbpm}
C {devices/lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {R_B output piece, 90k, small end C} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MBYP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l79 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 500 600 0 0 {name=l80 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 540 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {wake bypass of R_B} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=MBYBP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l83 sig_type=std_logic lab=pgp}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 860 630 0 0 {name=l85 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 860 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {wake bypass of B's P gate resistor, LVT to conduct at ss_cold} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 600 0 0 {name=MBYBQP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l87 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l88 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l89 sig_type=std_logic lab=pgp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {P half, the level reaches 1.3 V} 1200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 600 0 0 {name=MBYAP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l91 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l92 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l93 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wake bypass of A's P gate resistor, LVT to conduct at ss_cold} 1520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MBYAQP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l95 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l96 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l97 sig_type=std_logic lab=pap}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {P half, the level reaches 1.4 V} 1840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 600 0 0 {name=MANN L=0.15 W=144 nf=24 mult=1 ad=20.88 as=22.62 pd=150.96 ps=163.54 nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l99 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l100 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 2140 630 0 0 {name=l101 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l102 sig_type=std_logic lab=vss}
T {A gm N, about 25 mS with the P half} 2160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 600 0 0 {name=MAPN L=0.35 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 570 0 0 {name=l103 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l104 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 2460 630 0 0 {name=l105 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l106 sig_type=std_logic lab=vra}
T {A gm P, its gate biased apart for header room} 2480 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CCAN W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l107 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 200 830 0 0 {name=l108 sig_type=std_logic lab=pan}
T {C_c of A's P gate, 10 times its gate, bottom plate on the gate side} 240 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 800 0 0 {name=CWPAN value=266f m=1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l109 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 520 830 0 0 {name=l110 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plate at 0.107 fF/um2} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 800 0 0 {name=RPAN W=0.35 L=25 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 0 {name=l111 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 840 830 0 0 {name=l112 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 820 800 0 0 {name=l113 sig_type=std_logic lab=vss}
T {A's P gate bias, 25k, its noise shunted by C_c at RF} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 800 0 0 {name=RFN W=5.73 L=2.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 0 0 {name=l114 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l115 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {R_F, match with gain 3} 1200 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 800 0 0 {name=MHAN L=0.5 W=1800 nf=180 mult=1 ad=261 as=263.9 pd=1852.2 ps=1872.78 nrd=0.0002 nrs=0.0002 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l118 sig_type=std_logic lab=vha}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l119 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {A header, mirrored from vha, L 0.5 for a fast bias line} 1520 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MFAN L=0.15 W=150 nf=20 mult=1 ad=21.75 as=23.925 pd=155.8 ps=171.38 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l121 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l122 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {A footer, V_DS under 20 mV at 3.2 mA} 1840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 800 0 0 {name=CCNN W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l125 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l126 sig_type=std_logic lab=an}
T {C_c of B's N gate, k_c about 0.9} 2160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 800 0 0 {name=CCPN W=34 L=34 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 770 0 0 {name=l127 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 2440 830 0 0 {name=l128 sig_type=std_logic lab=an}
T {C_c of B's P gate, k_c about 0.9} 2480 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1000 0 0 {name=CWAN value=207f m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l129 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l130 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plates at 0.107 fF/um2} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MBPN L=0.15 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l131 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l132 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l133 sig_type=std_logic lab=bpn}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l134 sig_type=std_logic lab=vrbn}
T {B gm P and current source on vbb, standard Vt at L 0.15 for V_Dsat} 560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MBPCN L=0.15 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l135 sig_type=std_logic lab=bpn}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l136 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l137 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l138 sig_type=std_logic lab=bpn}
T {B cascode, wide for the swing at -20 dBm, own well against body effect} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1000 0 0 {name=MBNCN L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l139 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l140 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l141 sig_type=std_logic lab=bnn}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l142 sig_type=std_logic lab=vss}
T {B cascode, min L for the swing at -20 dBm, W for small C_p} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1000 0 0 {name=MBNN L=0.15 W=96 nf=12 mult=1 ad=13.92 as=16.24 pd=99.48 ps=116.06 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l143 sig_type=std_logic lab=bnn}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l144 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l145 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1500 1000 0 0 {name=l146 sig_type=std_logic lab=vss}
T {B gm N, the constant-g_m unit times 4} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1000 0 0 {name=RBN W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l147 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l148 sig_type=std_logic lab=rbnm}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l149 sig_type=std_logic lab=vss}
T {R_B self-bias, 450k} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1000 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l150 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l151 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l152 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l153 sig_type=std_logic lab=vss}
T {R_B switch, min size} 2160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 1000 0 0 {name=RPBN W=0.35 L=50 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2440 970 0 0 {name=l154 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 2440 1030 0 0 {name=l155 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {B's P gate bias, 46k, RC of 90 ns} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1200 0 0 {name=MHBN L=0.15 W=160 nf=16 mult=1 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l158 sig_type=std_logic lab=hdrb}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l159 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {B power switch, V_DS under 20 mV, high Vt to isolate the gm nodes in test mode} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1200 0 0 {name=MFBN L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l161 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l162 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {B footer, off in test mode} 560 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1200 0 0 {name=CWON value=10f m=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l165 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l166 sig_type=std_logic lab=vss}
T {wire load} 880 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 1200 0 0 {name=CWIN value=20f m=1}
C {devices/lab_pin.sym} 1160 1170 0 0 {name=l167 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 1160 1230 0 0 {name=l168 sig_type=std_logic lab=vss}
T {wire load, pad route} 1200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1200 0 0 {name=RZN W=5.73 L=18 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1480 1170 0 0 {name=l169 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1480 1230 0 0 {name=l170 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l171 sig_type=std_logic lab=vss}
T {R_B loop zero, 1k} 1520 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CZN W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l172 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l173 sig_type=std_logic lab=vss}
T {R_B loop pole, 10 pF} 1840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 1200 0 0 {name=RBON W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l174 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l175 sig_type=std_logic lab=rbnm}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {R_B output piece, 90k, small end C} 2160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1200 0 0 {name=MBYN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=l177 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l178 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2460 1230 0 0 {name=l179 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l180 sig_type=std_logic lab=vss}
T {wake bypass of R_B} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1400 0 0 {name=MBYBN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l181 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l182 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l183 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wake bypass of B's P gate resistor, LVT to conduct at ss_cold} 240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1400 0 0 {name=MBYBQN L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l185 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l186 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l187 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l188 sig_type=std_logic lab=vdd}
T {P half, the level reaches 1.3 V} 560 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1400 0 0 {name=MBYAN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l189 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l190 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l191 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wake bypass of A's P gate resistor, LVT to conduct at ss_cold} 880 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1400 0 0 {name=MBYAQN L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l193 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l194 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l195 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {P half, the level reaches 1.4 V} 1200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1400 0 0 {name=CDA W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1370 0 0 {name=l197 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1480 1430 0 0 {name=l198 sig_type=std_logic lab=vss}
T {A rail decoupling} 1520 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=CDB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l199 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=l200 sig_type=std_logic lab=vss}
T {B rail decoupling} 1840 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1400 0 0 {name=CDBN W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1370 0 0 {name=l201 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 2120 1430 0 0 {name=l202 sig_type=std_logic lab=vss}
T {B rail decoupling} 2160 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 1400 0 0 {name=CWRA value=30f m=1}
C {devices/lab_pin.sym} 2440 1370 0 0 {name=l203 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 2440 1430 0 0 {name=l204 sig_type=std_logic lab=vss}
T {wire load} 2480 1445 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1600 0 0 {name=CWRB value=20f m=1}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l205 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l206 sig_type=std_logic lab=vss}
T {wire load} 240 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1600 0 0 {name=CWRBN value=20f m=1}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l207 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l208 sig_type=std_logic lab=vss}
T {wire load} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1600 0 0 {name=CVB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l209 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l210 sig_type=std_logic lab=vrbn}
T {B rails, differential RF bypass} 880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1600 0 0 {name=CFB W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1570 0 0 {name=l211 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 1160 1630 0 0 {name=l212 sig_type=std_logic lab=fbn}
T {B footers, differential RF bypass} 1200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1600 0 0 {name=MSCN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l213 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l214 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l215 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l216 sig_type=std_logic lab=vss}
T {cascode pass, min size} 1520 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MSCNP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=l217 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l218 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l219 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=l220 sig_type=std_logic lab=vdd}
T {cascode pass, min size} 1840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1600 0 0 {name=MCNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1570 0 0 {name=l221 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 2100 1600 0 0 {name=l222 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 2140 1630 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {cascode off pull-down} 2160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1600 0 0 {name=MSCP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1570 0 0 {name=l225 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l226 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2460 1630 0 0 {name=l227 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 2460 1600 0 0 {name=l228 sig_type=std_logic lab=vss}
T {cascode pass, min size} 2480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MSCPP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l229 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l230 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l231 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {cascode pass, min size} 240 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MCPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l234 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l235 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {cascode off pull-up} 560 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1800 0 0 {name=CDCN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1770 0 0 {name=l237 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 840 1830 0 0 {name=l238 sig_type=std_logic lab=vss}
T {cascode gate decoupling} 880 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1800 0 0 {name=CDCP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1770 0 0 {name=l239 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 1160 1830 0 0 {name=l240 sig_type=std_logic lab=vss}
T {cascode gate decoupling} 1200 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 1800 0 0 {name=MSBB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l241 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l242 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l243 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l244 sig_type=std_logic lab=vss}
T {P gate bias pass, carries the wake charge of both gates} 1520 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=MSBBP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l245 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l246 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l247 sig_type=std_logic lab=vbb}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l248 sig_type=std_logic lab=vdd}
T {P gate bias pass, LVT to conduct at ss_cold} 1840 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1800 0 0 {name=MBBO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1770 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l250 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2140 1830 0 0 {name=l251 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 2140 1800 0 0 {name=l252 sig_type=std_logic lab=vdd}
T {P gates off in test mode} 2160 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1800 0 0 {name=CDBB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1770 0 0 {name=l253 sig_type=std_logic lab=vbbl}
C {devices/lab_pin.sym} 2440 1830 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {P gate bias decoupling} 2480 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2000 0 0 {name=MSBA L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l255 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l256 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l257 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l258 sig_type=std_logic lab=vss}
T {A's P gate bias pass, carries the wake charge of both gates} 240 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2000 0 0 {name=MSBAP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 1970 0 0 {name=l259 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 500 2000 0 0 {name=l260 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 540 2030 0 0 {name=l261 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 540 2000 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {A's P gate bias pass, LVT to conduct at ss_cold} 560 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2000 0 0 {name=MBAO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1970 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l264 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 860 2030 0 0 {name=l265 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {A's P gates off in test mode} 880 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2000 0 0 {name=CDBA W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1970 0 0 {name=l267 sig_type=std_logic lab=vbal}
C {devices/lab_pin.sym} 1160 2030 0 0 {name=l268 sig_type=std_logic lab=vdd}
T {A's P gate bias decoupling} 1200 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2000 0 0 {name=MIOFN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l269 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l270 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l271 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2000 0 0 {name=l272 sig_type=std_logic lab=vss}
T {min inverter} 1520 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MIOFP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l274 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l275 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {min inverter} 1840 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2000 0 0 {name=MIENN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1970 0 0 {name=l277 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2100 2000 0 0 {name=l278 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2140 2030 0 0 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 2000 0 0 {name=l280 sig_type=std_logic lab=vss}
T {min inverter} 2160 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2000 0 0 {name=MIENP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1970 0 0 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 2000 0 0 {name=l282 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2460 2030 0 0 {name=l283 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2460 2000 0 0 {name=l284 sig_type=std_logic lab=vdd}
T {min inverter} 2480 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l285 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l286 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l288 sig_type=std_logic lab=vss}
T {NOR for the footers} 240 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2200 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2170 0 0 {name=l289 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 500 2200 0 0 {name=l290 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 540 2230 0 0 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2200 0 0 {name=l292 sig_type=std_logic lab=vss}
T {NOR for the footers} 560 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2200 0 0 {name=MPA1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l294 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 2230 0 0 {name=l295 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l296 sig_type=std_logic lab=vdd}
T {NOR series P} 880 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2200 0 0 {name=MPA2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2170 0 0 {name=l297 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} 1140 2200 0 0 {name=l298 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1180 2230 0 0 {name=l299 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l300 sig_type=std_logic lab=vdd}
T {NOR series P} 1200 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2200 0 0 {name=MIHN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l301 sig_type=std_logic lab=hdrb}
C {devices/lab_pin.sym} 1460 2200 0 0 {name=l302 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l303 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 2200 0 0 {name=l304 sig_type=std_logic lab=vss}
T {switch driver, 0.3 pF of gate} 1520 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MIHP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l306 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l307 sig_type=std_logic lab=hdrb}
C {devices/lab_pin.sym} 1820 2200 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {switch driver} 1840 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2120 2200 0 0 {name=RDLY W=0.35 L=600 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2120 2170 0 0 {name=l309 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 2230 0 0 {name=l310 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 2100 2200 0 0 {name=l311 sig_type=std_logic lab=vss}
T {wake timer R, 550k, releases near 0.5 us} 2160 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2200 0 0 {name=CDLY W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2170 0 0 {name=l312 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 2440 2230 0 0 {name=l313 sig_type=std_logic lab=vss}
T {wake timer C, 1 pF} 2480 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=MDLN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l314 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l315 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 220 2430 0 0 {name=l316 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2400 0 0 {name=l317 sig_type=std_logic lab=vss}
T {long L, slow input} 240 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2400 0 0 {name=MDLP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l319 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l320 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l321 sig_type=std_logic lab=vdd}
T {long L, slow input} 560 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2400 0 0 {name=MHN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2370 0 0 {name=l322 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l323 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 860 2430 0 0 {name=l324 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2400 0 0 {name=l325 sig_type=std_logic lab=vss}
T {NOR for bypass} 880 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2400 0 0 {name=MHN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2370 0 0 {name=l326 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1140 2400 0 0 {name=l327 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1180 2430 0 0 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l329 sig_type=std_logic lab=vss}
T {NOR for bypass} 1200 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2400 0 0 {name=MHP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2400 0 0 {name=l331 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l332 sig_type=std_logic lab=holdm}
C {devices/lab_pin.sym} 1500 2400 0 0 {name=l333 sig_type=std_logic lab=vdd}
T {NOR series P} 1520 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MHP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 0 {name=l334 sig_type=std_logic lab=holdm}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l335 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 2430 0 0 {name=l336 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 2400 0 0 {name=l337 sig_type=std_logic lab=vdd}
T {NOR series P} 1840 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2400 0 0 {name=MDRS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 2370 0 0 {name=l338 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 2400 0 0 {name=l339 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2140 2430 0 0 {name=l340 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 2140 2400 0 0 {name=l341 sig_type=std_logic lab=vdd}
T {min, re-arms the timer at once when en falls} 2160 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2400 0 0 {name=MHIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 2370 0 0 {name=l342 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2420 2400 0 0 {name=l343 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2460 2430 0 0 {name=l344 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 2400 0 0 {name=l345 sig_type=std_logic lab=vss}
T {min inverter} 2480 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2600 0 0 {name=MHIP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2570 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l347 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 2630 0 0 {name=l348 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l349 sig_type=std_logic lab=vdd}
T {min inverter} 240 2645 0 0 0.2 0.2 {}
