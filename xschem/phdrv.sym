v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
P 4 5 130 -170 -130 -170 -130 170 130 170 130 -170 {}
B 5 147.5 -162.5 152.5 -157.5 {name=vdd dir=inout}
L 7 130 -160 150 -160 {}
T {vdd} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vss dir=inout}
L 7 130 -140 150 -140 {}
T {vss} 125 -144 0 1 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=s1 dir=in}
L 4 -150 -160 -130 -160 {}
T {s1} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=s2 dir=in}
L 4 -150 -140 -130 -140 {}
T {s2} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=r1 dir=in}
L 4 -150 -120 -130 -120 {}
T {r1} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=r2 dir=in}
L 4 -150 -100 -130 -100 {}
T {r2} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=z1 dir=in}
L 4 -150 -80 -130 -80 {}
T {z1} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=z2 dir=in}
L 4 -150 -60 -130 -60 {}
T {z2} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=tsw dir=in}
L 4 -150 -40 -130 -40 {}
T {tsw} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=smpi dir=in}
L 4 -150 -20 -130 -20 {}
T {smpi} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=s1n dir=out}
L 4 130 -120 150 -120 {}
T {s1n} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=s1p dir=out}
L 4 130 -100 150 -100 {}
T {s1p} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=s2n dir=out}
L 4 130 -80 150 -80 {}
T {s2n} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=s2p dir=out}
L 4 130 -60 150 -60 {}
T {s2p} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=r1n dir=out}
L 4 130 -40 150 -40 {}
T {r1n} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=r1p dir=out}
L 4 130 -20 150 -20 {}
T {r1p} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=r2n dir=out}
L 4 130 0 150 0 {}
T {r2n} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=r2p dir=out}
L 4 130 20 150 20 {}
T {r2p} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=z1n dir=out}
L 4 130 40 150 40 {}
T {z1n} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=z1p dir=out}
L 4 130 60 150 60 {}
T {z1p} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=z2n dir=out}
L 4 130 80 150 80 {}
T {z2n} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=z2p dir=out}
L 4 130 100 150 100 {}
T {z2p} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=tswn dir=out}
L 4 130 120 150 120 {}
T {tswn} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=tswp dir=out}
L 4 130 140 150 140 {}
T {tswp} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=smp dir=out}
L 4 130 160 150 160 {}
T {smp} 125 156 0 1 0.2 0.2 {}
T {generated from phdrv.sch by make symbols} -130 190 0 0 0.15 0.15 {}
