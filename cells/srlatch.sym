v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=s dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=r dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
B 5 77.5 37.5 82.5 42.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {s} -55 -45 0 0 0.2 0.2 {}
T {r} -55 35 0 0 0.2 0.2 {}
T {q} 45 -45 0 0 0.2 0.2 {}
T {qb} 40 35 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
