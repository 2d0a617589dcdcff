v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ctrl dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
T {in} -55 -27 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {ctrl} -55 13 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
T {out} 55 -27 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vss} 5 43 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
