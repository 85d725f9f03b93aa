v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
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
B 5 147.5 -42.5 152.5 -37.5 {name=vbp dir=out}
L 4 130 -40 150 -40 {}
T {vbp} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vcasp dir=out}
L 4 130 -20 150 -20 {}
T {vcasp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vcasn dir=out}
L 4 130 0 150 0 {}
T {vcasn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vcm dir=out}
L 4 130 20 150 20 {}
T {vcm} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vbb dir=out}
L 4 130 40 150 40 {}
T {vbb} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vba dir=out}
L 4 130 60 150 60 {}
T {vba} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vha dir=out}
L 4 130 80 150 80 {}
T {vha} 125 76 0 1 0.2 0.2 {}
T {generated from cmgen.sch by make symbols} -130 110 0 0 0.15 0.15 {}
