v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qb = !((s & !r) | q), q = !(r | qb)} -200 -380 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=r}
C {opin.sym} -240 -200 0 0 {name=p3 lab=q}
C {opin.sym} -240 -160 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=r}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=rb}
T {inverter, light load} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=r}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=rb}
C {lab_pin.sym} 20 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l9 lab=q}
C {lab_pin.sym} 320 -330 0 1 {name=l10 lab=p1}
C {lab_pin.sym} 320 -300 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l12 lab=qb}
T {q switch at the output, so the edges of s and rb reach only p1} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l13 lab=s}
C {lab_pin.sym} 320 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l16 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M5 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=l17 lab=rb}
C {lab_pin.sym} 520 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -170 0 1 {name=l20 lab=p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l21 lab=s}
C {lab_pin.sym} 320 -90 0 1 {name=l22 lab=qb}
C {lab_pin.sym} 320 -60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l24 lab=n1}
T {two in series} 360 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l25 lab=rb}
C {lab_pin.sym} 320 10 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 320 40 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 70 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -60 0 0 {name=l29 lab=q}
C {lab_pin.sym} 520 -90 0 1 {name=l30 lab=qb}
C {lab_pin.sym} 520 -60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 -30 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M9 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l33 lab=r}
C {lab_pin.sym} 820 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l36 lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M10 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 820 -230 0 1 {name=l38 lab=p2}
C {lab_pin.sym} 820 -200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 -170 0 1 {name=l40 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M11 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l41 lab=r}
C {lab_pin.sym} 820 -90 0 1 {name=l42 lab=q}
C {lab_pin.sym} 820 -60 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l44 lab=vss}
T {q drives glue and a buffer} 860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=M12 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1020 -90 0 1 {name=l46 lab=q}
C {lab_pin.sym} 1020 -60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -120 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -150 0 1 {name=l49 lab=q}
C {lab_pin.sym} 1200 -90 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -120 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -150 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 1300 -90 0 1 {name=l52 lab=vss}
T {wire estimate} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M13 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 520 70 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 520 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 130 0 1 {name=l56 lab=vss}
T {keeper, returns n1 to vss after the kick of M7 turning off} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M14 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1020 -430 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1020 -400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 -370 0 1 {name=l60 lab=p2}
T {keeper, returns p2 to vdd after the kick of M9 turning off} 1060 -420 0 0 0.2 0.2 {}
