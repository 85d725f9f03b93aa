v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=lop dir=in}
L 4 -150 -50 -130 -50 {}
T {lop} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=lon dir=in}
L 4 -150 -30 -130 -30 {}
T {lon} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=en dir=in}
L 4 -150 -10 -130 -10 {}
T {en} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=lo_hold dir=in}
L 4 -150 10 -130 10 {}
T {lo_hold} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=lo1n dir=out}
L 4 130 -10 150 -10 {}
T {lo1n} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=lo1p dir=out}
L 4 130 10 150 10 {}
T {lo1p} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=lo2n dir=out}
L 4 130 30 150 30 {}
T {lo2n} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=lo2p dir=out}
L 4 130 50 150 50 {}
T {lo2p} 125 46 0 1 0.2 0.2 {}
T {generated from lodrv.sch by make symbols} -130 80 0 0 0.15 0.15 {}
