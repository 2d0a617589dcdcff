v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -160 0 0 {name=p2 lab=qgate}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=anode}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vq}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vqd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vql}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vqd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vqd}
T {light load on the latch} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=stage1}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vql}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vql}
T {wide n, the quench edge falls here} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l9 lab=stage2}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 1020 -230 0 1 {name=l11 lab=vqd}
C {lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vqd}
T {wide p, the quench edge rises here} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l13 lab=stage2}
C {lab_pin.sym} 1480 -200 0 0 {name=l14 lab=stage1}
C {lab_pin.sym} 1520 -170 0 1 {name=l15 lab=vql}
C {lab_pin.sym} 1520 -200 0 1 {name=l16 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M5 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l17 lab=qgate}
C {lab_pin.sym} 1980 -200 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 2020 -230 0 1 {name=l19 lab=vqd}
C {lab_pin.sym} 2020 -200 0 1 {name=l20 lab=vqd}
T {turns the quench pMOS off for qoff} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l21 lab=qgate}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=stage2}
C {lab_pin.sym} 2520 -170 0 1 {name=l23 lab=vql}
C {lab_pin.sym} 2520 -200 0 1 {name=l24 lab=vql}
T {pulls the gate to vql} 2560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=M7 l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l25 lab=anode}
C {lab_pin.sym} 2980 -200 0 0 {name=l26 lab=qgate}
C {lab_pin.sym} 3020 -230 0 1 {name=l27 lab=vq}
C {lab_pin.sym} 3020 -200 0 1 {name=l28 lab=vq}
T {quench pMOS, about 24 fF on the anode} 3060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 3500 -200 0 0 {name=D1 model=isolbox w=12.47u l=9.1u spiceprefix=X}
C {lab_pin.sym} 3500 -260 0 1 {name=l29 lab=vql}
C {lab_pin.sym} 3500 -200 0 1 {name=l30 lab=vqd}
C {lab_pin.sym} 3500 -140 0 1 {name=l31 lab=vss}
T {isolated p-well, lv nMOS bodies at vql} 3560 -220 0 0 0.2 0.2 {}
