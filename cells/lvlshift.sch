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
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=R1 w=0.5u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=set}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=set_delay}
T {about 1 ns with C1, sets the pulse} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l3 lab=set_delay}
C {lab_pin.sym} 500 -170 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 1 {name=l5 lab=set}
C {lab_pin.sym} 1000 -170 0 1 {name=l6 lab=set_pulse}
T {kicks set_pulse up with the edge} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l7 lab=set_pulse}
C {lab_pin.sym} 1480 -200 0 0 {name=l8 lab=set_delay}
C {lab_pin.sym} 1520 -230 0 1 {name=l9 lab=set}
C {lab_pin.sym} 1520 -200 0 1 {name=l10 lab=set}
T {powered from set, the cell has no vdd} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l11 lab=set_pulse}
C {lab_pin.sym} 1980 -200 0 0 {name=l12 lab=set_delay}
C {lab_pin.sym} 2020 -170 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l14 lab=vss}
T {ends the pulse as set_delay rises} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l15 lab=set_pulse}
C {lab_pin.sym} 2480 -200 0 0 {name=l16 lab=reset}
C {lab_pin.sym} 2520 -170 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 2520 -200 0 1 {name=l18 lab=vss}
T {reset blocks set} 2560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 -200 0 0 {name=R2 w=0.5u l=110u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -230 0 1 {name=l19 lab=set_pulse}
C {lab_pin.sym} 3000 -170 0 1 {name=l20 lab=vss}
T {holds M4 off between edges} 3060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -200 0 0 {name=M4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l21 lab=set_node}
C {lab_pin.sym} 3480 -200 0 0 {name=l22 lab=set_pulse}
C {lab_pin.sym} 3520 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 3520 -200 0 1 {name=l24 lab=vss}
T {beats M8 at every corner, wider only slows set_pulse} 3560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=R3 w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 30 0 1 {name=l25 lab=reset}
C {lab_pin.sym} 0 90 0 1 {name=l26 lab=reset_delay}
T {longer than R1, so reset outlasts set} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l27 lab=reset_delay}
C {lab_pin.sym} 500 90 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 60 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 30 0 1 {name=l29 lab=reset}
C {lab_pin.sym} 1000 90 0 1 {name=l30 lab=reset_pulse}
T {as C2} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l31 lab=reset_pulse}
C {lab_pin.sym} 1480 60 0 0 {name=l32 lab=reset_delay}
C {lab_pin.sym} 1520 30 0 1 {name=l33 lab=reset}
C {lab_pin.sym} 1520 60 0 1 {name=l34 lab=reset}
T {as M1} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l35 lab=reset_pulse}
C {lab_pin.sym} 1980 60 0 0 {name=l36 lab=reset_delay}
C {lab_pin.sym} 2020 90 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l38 lab=vss}
T {as M2} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 60 0 0 {name=R4 w=0.5u l=110u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 30 0 1 {name=l39 lab=reset_pulse}
C {lab_pin.sym} 2500 90 0 1 {name=l40 lab=vss}
T {as R2} 2560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 60 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l41 lab=reset_node}
C {lab_pin.sym} 2980 60 0 0 {name=l42 lab=reset_pulse}
C {lab_pin.sym} 3020 90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 3020 60 0 1 {name=l44 lab=vss}
T {same as M4} 3060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M8 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l45 lab=set_node}
C {lab_pin.sym} -20 320 0 0 {name=l46 lab=reset_node}
C {lab_pin.sym} 20 290 0 1 {name=l47 lab=vqd}
C {lab_pin.sym} 20 320 0 1 {name=l48 lab=vqd}
T {weak keeper, M4 beats it} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l49 lab=set_node}
C {lab_pin.sym} 480 320 0 0 {name=l50 lab=reset_node}
C {lab_pin.sym} 520 350 0 1 {name=l51 lab=vql}
C {lab_pin.sym} 520 320 0 1 {name=l52 lab=vql}
T {holds set_node within 0.1 V of vql against M4} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 320 0 0 {name=M10 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 350 0 1 {name=l53 lab=reset_node}
C {lab_pin.sym} 980 320 0 0 {name=l54 lab=set_node}
C {lab_pin.sym} 1020 290 0 1 {name=l55 lab=vqd}
C {lab_pin.sym} 1020 320 0 1 {name=l56 lab=vqd}
T {as M8} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l57 lab=reset_node}
C {lab_pin.sym} 1480 320 0 0 {name=l58 lab=set_node}
C {lab_pin.sym} 1520 350 0 1 {name=l59 lab=vql}
C {lab_pin.sym} 1520 320 0 1 {name=l60 lab=vql}
T {as M9} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2000 320 0 0 {name=D1 model=isolbox w=10u l=10u spiceprefix=X}
C {lab_pin.sym} 2000 260 0 1 {name=l61 lab=vql}
C {lab_pin.sym} 2000 320 0 1 {name=l62 lab=vqd}
C {lab_pin.sym} 2000 380 0 1 {name=l63 lab=vss}
T {isolated p-well, lv nMOS bodies at vql} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 320 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2500 290 0 1 {name=l64 lab=set_node}
C {lab_pin.sym} 2500 350 0 1 {name=l65 lab=vss}
T {wire} 2560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 320 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3000 290 0 1 {name=l66 lab=reset_node}
C {lab_pin.sym} 3000 350 0 1 {name=l67 lab=vss}
T {wire} 3060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 320 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 290 0 1 {name=l68 lab=q}
C {lab_pin.sym} 3500 350 0 1 {name=l69 lab=vss}
T {wire to qdrv} 3560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l70 lab=set_boost}
C {lab_pin.sym} -20 580 0 0 {name=l71 lab=reset_node}
C {lab_pin.sym} 20 550 0 1 {name=l72 lab=vqd}
C {lab_pin.sym} 20 580 0 1 {name=l73 lab=vqd}
T {lifts set_node while reset_node falls} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 580 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l74 lab=set_node}
C {lab_pin.sym} 480 580 0 0 {name=l75 lab=set_copy}
C {lab_pin.sym} 520 550 0 1 {name=l76 lab=set_boost}
C {lab_pin.sym} 520 580 0 1 {name=l77 lab=vqd}
T {off once set_node is up, so M4 meets only M8} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 580 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l78 lab=reset_boost}
C {lab_pin.sym} 980 580 0 0 {name=l79 lab=set_node}
C {lab_pin.sym} 1020 550 0 1 {name=l80 lab=vqd}
C {lab_pin.sym} 1020 580 0 1 {name=l81 lab=vqd}
T {lifts reset_node before set_node reaches vql} 1060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l82 lab=reset_node}
C {lab_pin.sym} 1480 580 0 0 {name=l83 lab=reset_copy}
C {lab_pin.sym} 1520 550 0 1 {name=l84 lab=reset_boost}
C {lab_pin.sym} 1520 580 0 1 {name=l85 lab=vqd}
T {off once reset_node is up} 1560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 580 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 550 0 1 {name=l86 lab=set_pulse}
C {lab_pin.sym} 2000 610 0 1 {name=l87 lab=vss}
T {wire} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 580 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2500 550 0 1 {name=l88 lab=reset_pulse}
C {lab_pin.sym} 2500 610 0 1 {name=l89 lab=vss}
T {wire} 2560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l90 lab=q}
C {lab_pin.sym} -20 840 0 0 {name=l91 lab=set_node}
C {lab_pin.sym} 20 810 0 1 {name=l92 lab=vqd}
C {lab_pin.sym} 20 840 0 1 {name=l93 lab=vqd}
T {high trip, q rises early} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 840 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l94 lab=q}
C {lab_pin.sym} 480 840 0 0 {name=l95 lab=set_node}
C {lab_pin.sym} 520 870 0 1 {name=l96 lab=vql}
C {lab_pin.sym} 520 840 0 1 {name=l97 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l98 lab=qb}
C {lab_pin.sym} 980 840 0 0 {name=l99 lab=reset_node}
C {lab_pin.sym} 1020 810 0 1 {name=l100 lab=vqd}
C {lab_pin.sym} 1020 840 0 1 {name=l101 lab=vqd}
T {as M16, M17} 1060 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l102 lab=qb}
C {lab_pin.sym} 1480 840 0 0 {name=l103 lab=reset_node}
C {lab_pin.sym} 1520 870 0 1 {name=l104 lab=vql}
C {lab_pin.sym} 1520 840 0 1 {name=l105 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l106 lab=set_copy}
C {lab_pin.sym} 1980 840 0 0 {name=l107 lab=q}
C {lab_pin.sym} 2020 810 0 1 {name=l108 lab=vqd}
C {lab_pin.sym} 2020 840 0 1 {name=l109 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 840 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l110 lab=set_copy}
C {lab_pin.sym} 2480 840 0 0 {name=l111 lab=q}
C {lab_pin.sym} 2520 870 0 1 {name=l112 lab=vql}
C {lab_pin.sym} 2520 840 0 1 {name=l113 lab=vql}
T {wide n holds set_copy at vql against M13} 2560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 840 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l114 lab=reset_copy}
C {lab_pin.sym} 2980 840 0 0 {name=l115 lab=qb}
C {lab_pin.sym} 3020 810 0 1 {name=l116 lab=vqd}
C {lab_pin.sym} 3020 840 0 1 {name=l117 lab=vqd}
T {as M20, M21} 3060 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 840 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 810 0 1 {name=l118 lab=reset_copy}
C {lab_pin.sym} 3480 840 0 0 {name=l119 lab=qb}
C {lab_pin.sym} 3520 870 0 1 {name=l120 lab=vql}
C {lab_pin.sym} 3520 840 0 1 {name=l121 lab=vql}
