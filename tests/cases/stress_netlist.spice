* two levels of hierarchy around kit MOS
.subckt inverter y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP0 y a vdd vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1
.ends inverter
.subckt stage out in vdd vss
x1 mid in vdd vss inverter
x2 out mid vdd vss inverter
XH1 out in 0 vss sg13_hv_nmos w=4u l=0.45u
.ends stage
xdut q d vdd 0 stage
vvdd vdd 0 1.2
