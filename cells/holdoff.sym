v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=ctrl dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=range dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
T {in} -55 -47 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {ctrl} -55 -7 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {range} -55 33 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
T {out} 55 -47 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} 5 63 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -100 0 0 0.2 0.2 {}
