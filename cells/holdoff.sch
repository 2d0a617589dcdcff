v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=in}
C {opin.sym} -900 -260 0 0 {name=p2 lab=out}
C {ipin.sym} -900 -220 0 0 {name=p3 lab=ctrl}
C {ipin.sym} -900 -180 0 0 {name=p4 lab=range}
C {iopin.sym} -900 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -900 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=inb}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -160 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -190 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -620 -160 0 0 {name=l6 lab=in}
C {lab_pin.sym} -580 -130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -580 -160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=1.7u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=ctrl}
C {lab_pin.sym} 20 -270 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 -270 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 620 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l17 lab=mid}
C {lab_pin.sym} -20 -160 0 0 {name=l18 lab=inb}
C {lab_pin.sym} 20 -130 0 1 {name=l19 lab=cap}
C {lab_pin.sym} 20 -160 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=cap}
C {lab_pin.sym} -20 -20 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 20 10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -20 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -50 0 1 {name=l25 lab=cap}
C {lab_pin.sym} 600 10 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -20 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -50 0 1 {name=l27 lab=cap}
C {lab_pin.sym} 1000 10 0 1 {name=l28 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l29 lab=plate}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=range}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -20 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 1 {name=l33 lab=cap}
C {lab_pin.sym} 1400 10 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l36 lab=cap}
C {lab_pin.sym} 1820 -270 0 1 {name=l37 lab=trip}
C {lab_pin.sym} 1820 -300 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2180 -300 0 0 {name=l40 lab=in}
C {lab_pin.sym} 2220 -270 0 1 {name=l41 lab=trip}
C {lab_pin.sym} 2220 -300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -160 0 0 {name=M10 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l43 lab=trip}
C {lab_pin.sym} 1780 -160 0 0 {name=l44 lab=cap}
C {lab_pin.sym} 1820 -130 0 1 {name=l45 lab=stack}
C {lab_pin.sym} 1820 -160 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -60 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -90 0 1 {name=l47 lab=stack}
C {lab_pin.sym} 1780 -60 0 0 {name=l48 lab=in}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1820 -60 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2580 -300 0 0 {name=l52 lab=trip}
C {lab_pin.sym} 2620 -270 0 1 {name=l53 lab=out}
C {lab_pin.sym} 2620 -300 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -160 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -190 0 1 {name=l55 lab=out}
C {lab_pin.sym} 2580 -160 0 0 {name=l56 lab=trip}
C {lab_pin.sym} 2620 -130 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2620 -160 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -160 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 -190 0 1 {name=l59 lab=out}
C {lab_pin.sym} 3000 -130 0 1 {name=l60 lab=vss}
T {drives the switches} -540 -320 0 0 0.2 0.2 {}
T {single device, 4.4 um2 for matching, never m>1} 60 -320 0 0 0.2 0.2 {}
T {floor, about 0.12 uA, ends the hold-off at ctrl = vdd} 660 -320 0 0 0.2 0.2 {}
T {start switch, small drop at full current} 60 -180 0 0 0.2 0.2 {}
T {empties both caps within 2 ns} 60 -40 0 0 0.2 0.2 {}
T {short range, about 0.27 pF with the node} 660 20 0 0 0.2 0.2 {}
T {long range, 1 pF} 1060 20 0 0 0.2 0.2 {}
T {switches the bottom plate} 1060 80 0 0 0.2 0.2 {}
T {wire estimate} 1460 20 0 0 0.2 0.2 {}
T {long devices limit crowbar on the slow ramp} 1860 -320 0 0 0.2 0.2 {}
T {out falls as soon as in falls} 2260 -320 0 0 0.2 0.2 {}
T {drives one gate input} 2660 -320 0 0 0.2 0.2 {}
T {wire estimate} 3060 -120 0 0 0.2 0.2 {}
T {trip = !(cap & in)} 1800 -400 0 0 0.2 0.2 {}
