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
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=vcasp}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=vcasn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MANP L=0.15 W=144 nf=24 mult=1 ad=20.88 as=22.62 pd=150.96 ps=163.54 nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {A gm, 2 mA at gm/I 15} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MAPP L=0.35 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vra}
T {A gm P, wide for header room} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=RFP W=5.73 L=2.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 840 30 0 0 {name=l10 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {R_F, match with gain 3} 880 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MHAP L=0.5 W=1800 nf=180 mult=1 ad=261 as=262.45 pd=1852.2 ps=1862.49 nrd=0.0002 nrs=0.0002 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l14 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {A header, 2 mA; L 0.5 keeps the vbp line small enough to settle by 0.5 us} 1200 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MFAP L=0.15 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l17 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {A footer, low R_on} 1520 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CCP W=39 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l20 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l21 sig_type=std_logic lab=ap}
T {C_c, k_c about 0.9} 1840 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 0 0 0 {name=CWAP value=162.1f m=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plate} 2160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=MBPP L=0.35 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l24 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l25 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l26 sig_type=std_logic lab=bpp}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l27 sig_type=std_logic lab=vrbp}
T {B gm P, halved for gate C} 2480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MBPCP L=0.35 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l28 sig_type=std_logic lab=bpp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l29 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 220 230 0 0 {name=l30 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 220 200 0 0 {name=l31 sig_type=std_logic lab=vrbp}
T {B cascode, min L, small C_p} 240 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=MBNCP L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l32 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 500 200 0 0 {name=l33 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 540 230 0 0 {name=l34 sig_type=std_logic lab=bnp}
C {devices/lab_pin.sym} 540 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {B cascode, min L for the swing at -20 dBm, W for small C_p} 560 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=MBNP L=0.15 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=l36 sig_type=std_logic lab=bnp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l37 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 860 230 0 0 {name=l38 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 860 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {B gm N, min L for gm/C} 880 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 200 0 0 {name=RBP W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l40 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l41 sig_type=std_logic lab=rbpm}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {R_B self-bias, 450k} 1200 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l43 sig_type=std_logic lab=rbp}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l44 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {R_B switch, min size} 1520 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MHBP L=0.5 W=720 nf=72 mult=1 ad=104.4 as=105.85 pd=740.88 ps=751.17 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l48 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l49 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {B header, off in test mode; L 0.5 as A's header} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 200 0 0 {name=MFBP L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 170 0 0 {name=l51 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l52 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2140 230 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {B footer, off in test mode} 2160 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 200 0 0 {name=CWOP value=10f m=1}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l55 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load} 2480 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=CWIP value=20f m=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l57 sig_type=std_logic lab=rfp}
C {devices/lab_pin.sym} 200 430 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire load, pad route} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 400 0 0 {name=MANN L=0.15 W=144 nf=24 mult=1 ad=20.88 as=22.62 pd=150.96 ps=163.54 nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 0 {name=l59 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 500 400 0 0 {name=l60 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 540 430 0 0 {name=l61 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 540 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {A gm, 2 mA at gm/I 15} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 400 0 0 {name=MAPN L=0.35 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 370 0 0 {name=l63 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 820 400 0 0 {name=l64 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 860 430 0 0 {name=l65 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 860 400 0 0 {name=l66 sig_type=std_logic lab=vra}
T {A gm P, wide for header room} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1160 400 0 0 {name=RFN W=5.73 L=2.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l67 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l68 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {R_F, match with gain 3} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 400 0 0 {name=MHAN L=0.5 W=1800 nf=180 mult=1 ad=261 as=262.45 pd=1852.2 ps=1862.49 nrd=0.0002 nrs=0.0002 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l72 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {A header, 2 mA; L 0.5 keeps the vbp line small enough to settle by 0.5 us} 1520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MFAN L=0.15 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l74 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l75 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l77 sig_type=std_logic lab=vss}
T {A footer, low R_on} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 400 0 0 {name=CCN W=39 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l78 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l79 sig_type=std_logic lab=an}
T {C_c, k_c about 0.9} 2160 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 400 0 0 {name=CWAN value=162.1f m=1}
C {devices/lab_pin.sym} 2440 370 0 0 {name=l80 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 2440 430 0 0 {name=l81 sig_type=std_logic lab=vss}
T {wire load, C_c bottom plate} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MBPN L=0.35 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l82 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 180 600 0 0 {name=l83 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 630 0 0 {name=l84 sig_type=std_logic lab=bpn}
C {devices/lab_pin.sym} 220 600 0 0 {name=l85 sig_type=std_logic lab=vrbn}
T {B gm P, halved for gate C} 240 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=MBPCN L=0.35 W=32 nf=2 mult=1 ad=4.64 as=9.28 pd=32.58 ps=65.16 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l86 sig_type=std_logic lab=bpn}
C {devices/lab_pin.sym} 500 600 0 0 {name=l87 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 540 630 0 0 {name=l88 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 540 600 0 0 {name=l89 sig_type=std_logic lab=vrbn}
T {B cascode, min L, small C_p} 560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 600 0 0 {name=MBNCN L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 570 0 0 {name=l90 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 820 600 0 0 {name=l91 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 860 630 0 0 {name=l92 sig_type=std_logic lab=bnn}
C {devices/lab_pin.sym} 860 600 0 0 {name=l93 sig_type=std_logic lab=vss}
T {B cascode, min L for the swing at -20 dBm, W for small C_p} 880 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 600 0 0 {name=MBNN L=0.15 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l94 sig_type=std_logic lab=bnn}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l95 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l96 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l97 sig_type=std_logic lab=vss}
T {B gm N, min L for gm/C} 1200 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 600 0 0 {name=RBN W=0.35 L=500 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1480 570 0 0 {name=l98 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1480 630 0 0 {name=l99 sig_type=std_logic lab=rbnm}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {R_B self-bias, 450k} 1520 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l101 sig_type=std_logic lab=rbn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l102 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l103 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {R_B switch, min size} 1840 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 600 0 0 {name=MHBN L=0.5 W=720 nf=72 mult=1 ad=104.4 as=105.85 pd=740.88 ps=751.17 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l106 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 2140 630 0 0 {name=l107 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {B header, off in test mode; L 0.5 as A's header} 2160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 600 0 0 {name=MFBN L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 570 0 0 {name=l109 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l110 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2460 630 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {B footer, off in test mode} 2480 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 800 0 0 {name=CWON value=10f m=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l113 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 200 830 0 0 {name=l114 sig_type=std_logic lab=vss}
T {wire load} 240 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 800 0 0 {name=CWIN value=20f m=1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l115 sig_type=std_logic lab=rfn}
C {devices/lab_pin.sym} 520 830 0 0 {name=l116 sig_type=std_logic lab=vss}
T {wire load, pad route} 560 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 800 0 0 {name=CDA W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 770 0 0 {name=l117 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 840 830 0 0 {name=l118 sig_type=std_logic lab=vss}
T {A rail decoupling} 880 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 800 0 0 {name=CDB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 770 0 0 {name=l119 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l120 sig_type=std_logic lab=vss}
T {B rail decoupling} 1200 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1480 800 0 0 {name=CWRA value=30f m=1}
C {devices/lab_pin.sym} 1480 770 0 0 {name=l121 sig_type=std_logic lab=vra}
C {devices/lab_pin.sym} 1480 830 0 0 {name=l122 sig_type=std_logic lab=vss}
T {wire load} 1520 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=CWRB value=20f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l123 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l124 sig_type=std_logic lab=vss}
T {wire load} 1840 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 800 0 0 {name=MSCN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 770 0 0 {name=l125 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l126 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2140 830 0 0 {name=l127 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {cascode pass, min size} 2160 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 800 0 0 {name=MSCNP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 770 0 0 {name=l129 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l130 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 2460 830 0 0 {name=l131 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {cascode pass, min size} 2480 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MCNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l133 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l134 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l136 sig_type=std_logic lab=vss}
T {cascode off pull-down} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MSCP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 970 0 0 {name=l137 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l138 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l139 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {cascode pass, min size} 560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MSCPP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l141 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l142 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 860 1030 0 0 {name=l143 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 860 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {cascode pass, min size} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1000 0 0 {name=MCPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l146 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1180 1030 0 0 {name=l147 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {cascode off pull-up} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1000 0 0 {name=CDCN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 0 {name=l149 sig_type=std_logic lab=vcnl}
C {devices/lab_pin.sym} 1480 1030 0 0 {name=l150 sig_type=std_logic lab=vss}
T {cascode gate decoupling} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CDCP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 970 0 0 {name=l151 sig_type=std_logic lab=vcpl}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l152 sig_type=std_logic lab=vss}
T {cascode gate decoupling} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1000 0 0 {name=MIOFN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 970 0 0 {name=l153 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l154 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 2140 1030 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {min inverter} 2160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1000 0 0 {name=MIOFP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 970 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l158 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 2460 1030 0 0 {name=l159 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 2460 1000 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {min inverter} 2480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MIENN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l161 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l162 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {min inverter} 240 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MIENP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l166 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l167 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {min inverter} 560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l169 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l170 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {NOR for the footers} 880 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1200 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l173 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l174 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1180 1230 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {NOR for the footers} 1200 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1200 0 0 {name=MPA1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l178 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l179 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {NOR series P} 1520 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPA2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l181 sig_type=std_logic lab=nora}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l182 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l183 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {NOR series P} 1840 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1200 0 0 {name=MBYP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1170 0 0 {name=l185 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 2100 1200 0 0 {name=l186 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2140 1230 0 0 {name=l187 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wake bypass of R_B} 2160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1200 0 0 {name=MBYN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1170 0 0 {name=l189 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l190 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2460 1230 0 0 {name=l191 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wake bypass of R_B} 2480 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RDLY W=0.35 L=600 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l193 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l194 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l195 sig_type=std_logic lab=vss}
T {wake timer R, 550k, releases near 0.5 us} 240 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1400 0 0 {name=CDLY W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1370 0 0 {name=l196 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l197 sig_type=std_logic lab=vss}
T {wake timer C, 1 pF} 560 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MDLN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1370 0 0 {name=l198 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l199 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 860 1430 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1400 0 0 {name=l201 sig_type=std_logic lab=vss}
T {long L, slow input} 880 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1400 0 0 {name=MDLP L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 1400 0 0 {name=l203 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l204 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l205 sig_type=std_logic lab=vdd}
T {long L, slow input} 1200 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1400 0 0 {name=MHN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l206 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l207 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 1400 0 0 {name=l209 sig_type=std_logic lab=vss}
T {NOR for bypass} 1520 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MHN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l210 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l211 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l213 sig_type=std_logic lab=vss}
T {NOR for bypass} 1840 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1400 0 0 {name=MHP1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l215 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 2140 1430 0 0 {name=l216 sig_type=std_logic lab=holdm}
C {devices/lab_pin.sym} 2140 1400 0 0 {name=l217 sig_type=std_logic lab=vdd}
T {NOR series P} 2160 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1400 0 0 {name=MHP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2460 1370 0 0 {name=l218 sig_type=std_logic lab=holdm}
C {devices/lab_pin.sym} 2420 1400 0 0 {name=l219 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 2460 1430 0 0 {name=l220 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2460 1400 0 0 {name=l221 sig_type=std_logic lab=vdd}
T {NOR series P} 2480 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2760 1400 0 0 {name=MDRS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1370 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2740 1400 0 0 {name=l301 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2780 1430 0 0 {name=l302 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {min, re-arms the timer at once when en falls} 2800 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1600 0 0 {name=RZP W=5.73 L=18 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l222 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l223 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l224 sig_type=std_logic lab=vss}
T {R_B loop zero, 1k} 240 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1600 0 0 {name=CZP W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1570 0 0 {name=l225 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 520 1630 0 0 {name=l226 sig_type=std_logic lab=vss}
T {R_B loop pole, 10 pF} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1600 0 0 {name=RZN W=5.73 L=18 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 840 1570 0 0 {name=l227 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 840 1630 0 0 {name=l228 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l229 sig_type=std_logic lab=vss}
T {R_B loop zero, 1k} 880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1600 0 0 {name=CZN W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1570 0 0 {name=l230 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1160 1630 0 0 {name=l231 sig_type=std_logic lab=vss}
T {R_B loop pole, 10 pF} 1200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 1600 0 0 {name=RBOP W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1480 1570 0 0 {name=l232 sig_type=std_logic lab=gmp}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l233 sig_type=std_logic lab=rbpm}
C {devices/lab_pin.sym} 1460 1600 0 0 {name=l234 sig_type=std_logic lab=vss}
T {R_B output piece, 90k, small end C} 1520 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1600 0 0 {name=RBON W=0.35 L=100 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l235 sig_type=std_logic lab=gmn}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l236 sig_type=std_logic lab=rbnm}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l237 sig_type=std_logic lab=vss}
T {R_B output piece, 90k, small end C} 1840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1600 0 0 {name=CDBN W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 0 0 {name=l238 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 2120 1630 0 0 {name=l239 sig_type=std_logic lab=vss}
T {B rail decoupling} 2160 1645 0 0 0.2 0.2 {}
C {devices/capa.sym} 2440 1600 0 0 {name=CWRBN value=20f m=1}
C {devices/lab_pin.sym} 2440 1570 0 0 {name=l240 sig_type=std_logic lab=vrbn}
C {devices/lab_pin.sym} 2440 1630 0 0 {name=l241 sig_type=std_logic lab=vss}
T {wire load} 2480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1800 0 0 {name=CVB W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l242 sig_type=std_logic lab=vrbp}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l243 sig_type=std_logic lab=vrbn}
T {B rails, differential RF bypass} 240 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1800 0 0 {name=CFB W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l244 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l245 sig_type=std_logic lab=fbn}
T {B footers, differential RF bypass} 560 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=MHGN L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l246 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l247 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l248 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l249 sig_type=std_logic lab=vss}
T {header gate pass, wide to keep the wake order} 880 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1800 0 0 {name=MHGP L=0.15 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1770 0 0 {name=l250 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 1140 1800 0 0 {name=l251 sig_type=std_logic lab=gm_off}
C {devices/lab_pin.sym} 1180 1830 0 0 {name=l252 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l253 sig_type=std_logic lab=vdd}
T {header gate pass, wide to keep the wake order} 1200 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1800 0 0 {name=MHGU L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l254 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1800 0 0 {name=l255 sig_type=std_logic lab=gm_offb}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l256 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 1500 1800 0 0 {name=l257 sig_type=std_logic lab=vdd}
T {B headers off in test mode} 1520 1845 0 0 0.2 0.2 {}
