v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -27 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=en dir=in}
L 4 -150 -80 -130 -80 {}
T {en} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=gm_off dir=in}
L 4 -150 -60 -130 -60 {}
T {gm_off} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=rfp dir=in}
L 4 -150 -40 -130 -40 {}
T {rfp} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=rfn dir=in}
L 4 -150 -20 -130 -20 {}
T {rfn} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=gmp dir=out}
L 4 130 -40 150 -40 {}
T {gmp} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=gmn dir=out}
L 4 130 -20 150 -20 {}
T {gmn} 125 -24 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=vha dir=in}
L 4 -150 0 -130 0 {}
T {vha} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vcasp dir=in}
L 4 -150 20 -130 20 {}
T {vcasp} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vcasn dir=in}
L 4 -150 40 -130 40 {}
T {vcasn} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vbb dir=in}
L 4 -150 60 -130 60 {}
T {vbb} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vba dir=in}
L 4 -150 80 -130 80 {}
T {vba} -125 76 0 0 0.2 0.2 {}
T {generated from gm.sch by make symbols} -130 110 0 0 0.15 0.15 {}
