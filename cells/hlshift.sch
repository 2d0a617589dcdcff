v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=in}
C {opin.sym} -600 -160 0 0 {name=p2 lab=qoff}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vqd}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=vql}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=vpass}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=quench_on}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vqd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vqd}
T {high trip, off only with in near vqd} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=quench_on}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vql}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l9 lab=quench_off}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=quench_on}
C {lab_pin.sym} 1020 -230 0 1 {name=l11 lab=vqd}
C {lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l13 lab=quench_off}
C {lab_pin.sym} 1480 -200 0 0 {name=l14 lab=quench_on}
C {lab_pin.sym} 1520 -170 0 1 {name=l15 lab=vql}
C {lab_pin.sym} 1520 -200 0 1 {name=l16 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l17 lab=delay1}
C {lab_pin.sym} 1980 -200 0 0 {name=l18 lab=quench_off}
C {lab_pin.sym} 2020 -230 0 1 {name=l19 lab=vqd}
C {lab_pin.sym} 2020 -200 0 1 {name=l20 lab=vqd}
T {with C3 and C4 sets the pulse length} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l21 lab=delay1}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=quench_off}
C {lab_pin.sym} 2520 -170 0 1 {name=l23 lab=vql}
C {lab_pin.sym} 2520 -200 0 1 {name=l24 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l25 lab=delay2}
C {lab_pin.sym} 2980 -200 0 0 {name=l26 lab=delay1}
C {lab_pin.sym} 3020 -230 0 1 {name=l27 lab=vqd}
C {lab_pin.sym} 3020 -200 0 1 {name=l28 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l29 lab=delay2}
C {lab_pin.sym} 3480 -200 0 0 {name=l30 lab=delay1}
C {lab_pin.sym} 3520 -170 0 1 {name=l31 lab=vql}
C {lab_pin.sym} 3520 -200 0 1 {name=l32 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -170 0 1 {name=l33 lab=delay3}
C {lab_pin.sym} 3980 -200 0 0 {name=l34 lab=delay2}
C {lab_pin.sym} 4020 -230 0 1 {name=l35 lab=vqd}
C {lab_pin.sym} 4020 -200 0 1 {name=l36 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l37 lab=delay3}
C {lab_pin.sym} 4480 -200 0 0 {name=l38 lab=delay2}
C {lab_pin.sym} 4520 -170 0 1 {name=l39 lab=vql}
C {lab_pin.sym} 4520 -200 0 1 {name=l40 lab=vql}
C {sg13g2_pr/cap_cmim.sym} 5000 -200 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -230 0 1 {name=l41 lab=delay1}
C {lab_pin.sym} 5000 -170 0 1 {name=l42 lab=vql}
T {MIM load, long gates kicked delay1 below vql} 5060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5500 -200 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 5500 -230 0 1 {name=l43 lab=delay2}
C {lab_pin.sym} 5500 -170 0 1 {name=l44 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l45 lab=on_pulse}
C {lab_pin.sym} -20 60 0 0 {name=l46 lab=quench_on}
C {lab_pin.sym} 20 30 0 1 {name=l47 lab=vqd}
C {lab_pin.sym} 20 60 0 1 {name=l48 lab=vqd}
T {low while in has just fallen} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 60 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l49 lab=on_pulse}
C {lab_pin.sym} 480 60 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 520 30 0 1 {name=l51 lab=vqd}
C {lab_pin.sym} 520 60 0 1 {name=l52 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l53 lab=on_pulse}
C {lab_pin.sym} 980 60 0 0 {name=l54 lab=quench_on}
C {lab_pin.sym} 1020 90 0 1 {name=l55 lab=on_stack}
C {lab_pin.sym} 1020 60 0 1 {name=l56 lab=vql}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l57 lab=on_stack}
C {lab_pin.sym} 1480 60 0 0 {name=l58 lab=delay2}
C {lab_pin.sym} 1520 90 0 1 {name=l59 lab=vql}
C {lab_pin.sym} 1520 60 0 1 {name=l60 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 60 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 1 {name=l61 lab=off_pulse}
C {lab_pin.sym} 1980 60 0 0 {name=l62 lab=quench_off}
C {lab_pin.sym} 2020 30 0 1 {name=l63 lab=vqd}
C {lab_pin.sym} 2020 60 0 1 {name=l64 lab=vqd}
T {low while in has just risen} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 60 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 90 0 1 {name=l65 lab=off_pulse}
C {lab_pin.sym} 2480 60 0 0 {name=l66 lab=delay3}
C {lab_pin.sym} 2520 30 0 1 {name=l67 lab=vqd}
C {lab_pin.sym} 2520 60 0 1 {name=l68 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 60 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l69 lab=off_pulse}
C {lab_pin.sym} 2980 60 0 0 {name=l70 lab=quench_off}
C {lab_pin.sym} 3020 90 0 1 {name=l71 lab=off_stack}
C {lab_pin.sym} 3020 60 0 1 {name=l72 lab=vql}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 60 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l73 lab=off_stack}
C {lab_pin.sym} 3480 60 0 0 {name=l74 lab=delay3}
C {lab_pin.sym} 3520 90 0 1 {name=l75 lab=vql}
C {lab_pin.sym} 3520 60 0 1 {name=l76 lab=vql}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M19 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l77 lab=on_sense}
C {lab_pin.sym} -20 320 0 0 {name=l78 lab=on_pulse}
C {lab_pin.sym} 20 290 0 1 {name=l79 lab=vqd}
C {lab_pin.sym} 20 320 0 1 {name=l80 lab=vqd}
T {about 40 uA at ss_cold into the diode} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 320 0 0 {name=M20 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 350 0 1 {name=l81 lab=off_sense}
C {lab_pin.sym} 480 320 0 0 {name=l82 lab=off_pulse}
C {lab_pin.sym} 520 290 0 1 {name=l83 lab=vqd}
C {lab_pin.sym} 520 320 0 1 {name=l84 lab=vqd}
T {as M19} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l85 lab=on_sense}
C {lab_pin.sym} 980 320 0 0 {name=l86 lab=on_sense}
C {lab_pin.sym} 1020 350 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 320 0 1 {name=l88 lab=vss}
T {diode keeps on_sense near 1 V at most} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l89 lab=off_state}
C {lab_pin.sym} 1480 320 0 0 {name=l90 lab=on_sense}
C {lab_pin.sym} 1520 350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 320 0 1 {name=l92 lab=vss}
T {gain of 4, beats M27} 1560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l93 lab=off_sense}
C {lab_pin.sym} 1980 320 0 0 {name=l94 lab=off_sense}
C {lab_pin.sym} 2020 350 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 320 0 1 {name=l96 lab=vss}
T {as M21} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 320 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l97 lab=on_state}
C {lab_pin.sym} 2480 320 0 0 {name=l98 lab=off_sense}
C {lab_pin.sym} 2520 350 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2520 320 0 1 {name=l100 lab=vss}
T {as M22} 2560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 320 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l101 lab=on_sense}
C {lab_pin.sym} 2980 320 0 0 {name=l102 lab=off_sense}
C {lab_pin.sym} 3020 350 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 3020 320 0 1 {name=l104 lab=vss}
T {empties the other diode node} 3060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l105 lab=off_sense}
C {lab_pin.sym} 3480 320 0 0 {name=l106 lab=on_sense}
C {lab_pin.sym} 3520 350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3520 320 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=M27 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l109 lab=off_state}
C {lab_pin.sym} -20 580 0 0 {name=l110 lab=on_state}
C {lab_pin.sym} 20 550 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l112 lab=vdd}
T {weak latch, the mirrors beat it, the level feed too} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l113 lab=off_state}
C {lab_pin.sym} 480 580 0 0 {name=l114 lab=on_state}
C {lab_pin.sym} 520 610 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 580 0 0 {name=M29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l117 lab=on_state}
C {lab_pin.sym} 980 580 0 0 {name=l118 lab=off_state}
C {lab_pin.sym} 1020 550 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 580 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 580 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l121 lab=on_state}
C {lab_pin.sym} 1480 580 0 0 {name=l122 lab=off_state}
C {lab_pin.sym} 1520 610 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 580 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 580 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l125 lab=qoff}
C {lab_pin.sym} 1980 580 0 0 {name=l126 lab=on_state}
C {lab_pin.sym} 2020 550 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2020 580 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 580 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l129 lab=qoff}
C {lab_pin.sym} 2480 580 0 0 {name=l130 lab=on_state}
C {lab_pin.sym} 2520 610 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2520 580 0 1 {name=l132 lab=vss}
C {sg13g2_pr/isolbox.sym} 3000 580 0 0 {name=D1 model=isolbox w=10u l=10u spiceprefix=X}
C {lab_pin.sym} 3000 520 0 1 {name=l133 lab=vql}
C {lab_pin.sym} 3000 580 0 1 {name=l134 lab=vqd}
C {lab_pin.sym} 3000 640 0 1 {name=l135 lab=vss}
T {isolated p-well, lv nMOS bodies at vql} 3060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 580 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 550 0 1 {name=l136 lab=on_sense}
C {lab_pin.sym} 3500 610 0 1 {name=l137 lab=vss}
T {wire} 3560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 580 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4000 550 0 1 {name=l138 lab=off_sense}
C {lab_pin.sym} 4000 610 0 1 {name=l139 lab=vss}
T {wire} 4060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=M33 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l201 lab=on_sense}
C {lab_pin.sym} -20 820 0 0 {name=l202 lab=quench_off}
C {lab_pin.sym} 20 790 0 1 {name=l203 lab=vqd}
C {lab_pin.sym} 20 820 0 1 {name=l204 lab=vqd}
T {level feed while the quench is on, 2.5 to 10 uA, restores a latch that missed an edge or came up wrong} 60 800 0 0 0.2 0.2 {}
