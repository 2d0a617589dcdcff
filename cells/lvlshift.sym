v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=set dir=in}
B 5 -132.5 17.5 -127.5 22.5 {name=reset dir=in}
B 5 127.5 -22.5 132.5 -17.5 {name=q dir=out}
B 5 127.5 17.5 132.5 22.5 {name=qb dir=out}
B 5 -72.5 -82.5 -67.5 -77.5 {name=vqd dir=inout}
B 5 -12.5 -82.5 -7.5 -77.5 {name=vql dir=inout}
B 5 47.5 -82.5 52.5 -77.5 {name=vss dir=inout}
L 4 -110 -60 110 -60 {}
L 4 110 -60 110 60 {}
L 4 110 60 -110 60 {}
L 4 -110 60 -110 -60 {}
L 4 -130 -20 -110 -20 {}
T {set} -105 -27 0 0 0.2 0.2 {}
L 4 -130 20 -110 20 {}
T {reset} -105 13 0 0 0.2 0.2 {}
L 4 110 -20 130 -20 {}
T {q} 105 -27 0 1 0.2 0.2 {}
L 4 110 20 130 20 {}
T {qb} 105 13 0 1 0.2 0.2 {}
L 4 -70 -80 -70 -60 {}
T {vqd} -67 -57 0 0 0.2 0.2 {}
L 4 -10 -80 -10 -60 {}
T {vql} -7 -57 0 0 0.2 0.2 {}
L 4 50 -80 50 -60 {}
T {vss} 53 -57 0 0 0.2 0.2 {}
T {@symname} -100 35 0 0 0.2 0.2 {}
T {@name} 115 -100 0 0 0.2 0.2 {}
