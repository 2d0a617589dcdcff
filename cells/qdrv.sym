v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -192.5 -2.5 -187.5 2.5 {name=in dir=in}
B 5 187.5 -2.5 192.5 2.5 {name=qgate dir=out}
B 5 -132.5 -62.5 -127.5 -57.5 {name=anode dir=inout}
B 5 -72.5 -62.5 -67.5 -57.5 {name=vq dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=vqd dir=inout}
B 5 47.5 -62.5 52.5 -57.5 {name=vql dir=inout}
B 5 107.5 -62.5 112.5 -57.5 {name=vss dir=inout}
L 4 -170 -40 170 -40 {}
L 4 170 -40 170 40 {}
L 4 170 40 -170 40 {}
L 4 -170 40 -170 -40 {}
L 4 -190 0 -170 0 {}
T {in} -165 -7 0 0 0.2 0.2 {}
L 4 170 0 190 0 {}
T {qgate} 165 -7 0 1 0.2 0.2 {}
L 4 -130 -60 -130 -40 {}
T {anode} -127 -37 0 0 0.2 0.2 {}
L 4 -70 -60 -70 -40 {}
T {vq} -67 -37 0 0 0.2 0.2 {}
L 4 -10 -60 -10 -40 {}
T {vqd} -7 -37 0 0 0.2 0.2 {}
L 4 50 -60 50 -40 {}
T {vql} 53 -37 0 0 0.2 0.2 {}
L 4 110 -60 110 -40 {}
T {vss} 113 -37 0 0 0.2 0.2 {}
T {@symname} -160 15 0 0 0.2 0.2 {}
T {@name} 175 -80 0 0 0.2 0.2 {}
