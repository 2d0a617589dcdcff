v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=anode dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pass dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=hold dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ctrls dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=det dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vpass dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vqd dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {anode} -75 -65 0 0 0.2 0.2 {}
T {pass} -75 -25 0 0 0.2 0.2 {}
T {hold} -75 15 0 0 0.2 0.2 {}
T {ctrls} -75 55 0 0 0.2 0.2 {}
T {det} 50 -65 0 0 0.2 0.2 {}
T {vpass} 35 -25 0 0 0.2 0.2 {}
T {vqd} -50 -95 0 0 0.2 0.2 {}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 80 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
