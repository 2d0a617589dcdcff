v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=set}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=reset}
C {opin.sym} -600 -120 0 0 {name=p3 lab=q}
C {opin.sym} -600 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vqd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vql}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=set_mirror}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=set}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {on while set is high, pulls from vqd through M3} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=M2 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=reset_mirror}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=reset}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vss}
T {as M1} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l9 lab=set_mirror}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=set_mirror}
C {lab_pin.sym} 1020 -230 0 1 {name=l11 lab=vqd}
C {lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vqd}
T {diode, holds set_mirror above vql} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l13 lab=q}
C {lab_pin.sym} 1480 -200 0 0 {name=l14 lab=set_mirror}
C {lab_pin.sym} 1520 -230 0 1 {name=l15 lab=vqd}
C {lab_pin.sym} 1520 -200 0 1 {name=l16 lab=vqd}
T {mirror, gain 4, lifts q} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l17 lab=reset_mirror}
C {lab_pin.sym} 1980 -200 0 0 {name=l18 lab=reset_mirror}
C {lab_pin.sym} 2020 -230 0 1 {name=l19 lab=vqd}
C {lab_pin.sym} 2020 -200 0 1 {name=l20 lab=vqd}
T {as M3} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=reset_mirror}
C {lab_pin.sym} 2520 -230 0 1 {name=l23 lab=vqd}
C {lab_pin.sym} 2520 -200 0 1 {name=l24 lab=vqd}
T {as M4, lifts qb} 2560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M7 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l25 lab=q}
C {lab_pin.sym} 2980 -200 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 3020 -230 0 1 {name=l27 lab=vqd}
C {lab_pin.sym} 3020 -200 0 1 {name=l28 lab=vqd}
T {weak keeper} 3060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -200 0 0 {name=M8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l29 lab=q}
C {lab_pin.sym} 3480 -200 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 3520 -170 0 1 {name=l31 lab=vql}
C {lab_pin.sym} 3520 -200 0 1 {name=l32 lab=vql}
T {holds q at vql, M4 overpowers it} 3560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M9 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l33 lab=qb}
C {lab_pin.sym} -20 60 0 0 {name=l34 lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=vqd}
C {lab_pin.sym} 20 60 0 1 {name=l36 lab=vqd}
T {as M7} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l37 lab=qb}
C {lab_pin.sym} 480 60 0 0 {name=l38 lab=q}
C {lab_pin.sym} 520 90 0 1 {name=l39 lab=vql}
C {lab_pin.sym} 520 60 0 1 {name=l40 lab=vql}
T {as M8} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1000 60 0 0 {name=D1 model=isolbox w=7.1u l=12.1u spiceprefix=X}
C {lab_pin.sym} 1000 0 0 1 {name=l41 lab=vql}
C {lab_pin.sym} 1000 60 0 1 {name=l42 lab=vqd}
C {lab_pin.sym} 1000 120 0 1 {name=l43 lab=vss}
T {isolated p-well, lv nMOS bodies at vql} 1060 40 0 0 0.2 0.2 {}
