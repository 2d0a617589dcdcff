v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=anode dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=off dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
T {in} -55 -7 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {anode} 55 -7 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {off} 55 13 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {vss} 5 23 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
