v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -192 0 0 0.2 0.2 {}
P 4 5 130 -180 -130 -180 -130 180 130 180 130 -180 {}
B 5 147.5 -172.5 152.5 -167.5 {name=vdd dir=inout}
L 7 130 -170 150 -170 {}
T {vdd} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=vss dir=inout}
L 7 130 -150 150 -150 {}
T {vss} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=gmp dir=inout}
L 7 130 -130 150 -130 {}
T {gmp} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=gmn dir=inout}
L 7 130 -110 150 -110 {}
T {gmn} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vcm dir=inout}
L 7 130 -90 150 -90 {}
T {vcm} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=lo1n dir=in}
L 4 -150 -170 -130 -170 {}
T {lo1n} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=lo1p dir=in}
L 4 -150 -150 -130 -150 {}
T {lo1p} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=lo2n dir=in}
L 4 -150 -130 -130 -130 {}
T {lo2n} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=lo2p dir=in}
L 4 -150 -110 -130 -110 {}
T {lo2p} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=s1n dir=in}
L 4 -150 -90 -130 -90 {}
T {s1n} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=s1p dir=in}
L 4 -150 -70 -130 -70 {}
T {s1p} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=s2n dir=in}
L 4 -150 -50 -130 -50 {}
T {s2n} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=s2p dir=in}
L 4 -150 -30 -130 -30 {}
T {s2p} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=r1n dir=in}
L 4 -150 -10 -130 -10 {}
T {r1n} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=r1p dir=in}
L 4 -150 10 -130 10 {}
T {r1p} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=r2n dir=in}
L 4 -150 30 -130 30 {}
T {r2n} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=r2p dir=in}
L 4 -150 50 -130 50 {}
T {r2p} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=z1n dir=in}
L 4 -150 70 -130 70 {}
T {z1n} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=z1p dir=in}
L 4 -150 90 -130 90 {}
T {z1p} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=z2n dir=in}
L 4 -150 110 -130 110 {}
T {z2n} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=z2p dir=in}
L 4 -150 130 -130 130 {}
T {z2p} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=tswn dir=in}
L 4 -150 150 -130 150 {}
T {tswn} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=tswp dir=in}
L 4 -150 170 -130 170 {}
T {tswp} -125 166 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=tip dir=inout}
L 7 130 -70 150 -70 {}
T {tip} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=tin dir=inout}
L 7 130 -50 150 -50 {}
T {tin} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=bp dir=inout}
L 7 130 -30 150 -30 {}
T {bp} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bn dir=inout}
L 7 130 -10 150 -10 {}
T {bn} 125 -14 0 1 0.2 0.2 {}
T {generated from core.sch by make symbols} -130 200 0 0 0.15 0.15 {}
