v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=anode}
C {opin.sym} -500 -40 0 0 {name=p5 lab=off}
C {iopin.sym} -500 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=drive}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {drives M3, M4 and the dummy M11} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=drive}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l10 lab=drive}
C {lab_pin.sym} 620 -170 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 620 -200 0 1 {name=l12 lab=vdd}
T {fast turn-on} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 580 -60 0 0 {name=l14 lab=drive}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=vss}
T {fast turn-off, M11 takes back its charge} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -130 0 0 {name=M5 l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -160 0 1 {name=l17 lab=anode}
C {lab_pin.sym} 1380 -130 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1420 -100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1420 -130 0 1 {name=l20 lab=vss}
T {saturation current at 1.08 V drive sets the width} 1460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M11 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l21 lab=anode}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=drive}
C {lab_pin.sym} 1420 130 0 1 {name=l23 lab=anode}
C {lab_pin.sym} 1420 100 0 1 {name=l24 lab=vss}
T {dummy in antiphase, cancels the turn-off charge of M5} 1460 80 0 0 0.2 0.2 {}
T {off = !(in | gate)} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=stack}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=stack}
C {lab_pin.sym} -20 360 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 20 390 0 1 {name=l31 lab=off}
C {lab_pin.sym} 20 360 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=off}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=in}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l37 lab=off}
C {lab_pin.sym} 380 480 0 0 {name=l38 lab=gate}
C {lab_pin.sym} 420 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l40 lab=vss}
T {low trip, off only once M5 is off} 460 460 0 0 0.2 0.2 {}
