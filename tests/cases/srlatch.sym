v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -82.5 -42.5 -77.5 -37.5 {name=s dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=r dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=q dir=out}
B 5 77.5 37.5 82.5 42.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
