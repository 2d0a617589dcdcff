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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vqd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=quench_on}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vqd}
T {high trip, off only with in near vqd; 3 um for 12 fF of drawn quench_on} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=quench_on}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vql}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l9 lab=vqd}
C {lab_pin.sym} 980 -200 0 0 {name=l10 lab=quench_on}
C {lab_pin.sym} 1020 -170 0 1 {name=l11 lab=quench_off}
C {lab_pin.sym} 1020 -200 0 1 {name=l12 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l13 lab=quench_off}
C {lab_pin.sym} 1480 -200 0 0 {name=l14 lab=quench_on}
C {lab_pin.sym} 1520 -170 0 1 {name=l15 lab=vql}
C {lab_pin.sym} 1520 -200 0 1 {name=l16 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M5 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l17 lab=vqd}
C {lab_pin.sym} 1980 -200 0 0 {name=l18 lab=quench_off}
C {lab_pin.sym} 2020 -170 0 1 {name=l19 lab=delay1}
C {lab_pin.sym} 2020 -200 0 1 {name=l20 lab=vqd}
T {with C3 and C4 sets the pulse length; 0.9 um against 15 to 17 fF of drawn delay nets} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l21 lab=delay1}
C {lab_pin.sym} 2480 -200 0 0 {name=l22 lab=quench_off}
C {lab_pin.sym} 2520 -170 0 1 {name=l23 lab=vql}
C {lab_pin.sym} 2520 -200 0 1 {name=l24 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l25 lab=vqd}
C {lab_pin.sym} 2980 -200 0 0 {name=l26 lab=delay1}
C {lab_pin.sym} 3020 -170 0 1 {name=l27 lab=delay2}
C {lab_pin.sym} 3020 -200 0 1 {name=l28 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -200 0 0 {name=M8 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l29 lab=delay2}
C {lab_pin.sym} 3480 -200 0 0 {name=l30 lab=delay1}
C {lab_pin.sym} 3520 -170 0 1 {name=l31 lab=vql}
C {lab_pin.sym} 3520 -200 0 1 {name=l32 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=M9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l33 lab=vqd}
C {lab_pin.sym} 3980 -200 0 0 {name=l34 lab=delay2}
C {lab_pin.sym} 4020 -170 0 1 {name=l35 lab=delay3}
C {lab_pin.sym} 4020 -200 0 1 {name=l36 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=M10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l37 lab=delay3}
C {lab_pin.sym} 4480 -200 0 0 {name=l38 lab=delay2}
C {lab_pin.sym} 4520 -170 0 1 {name=l39 lab=vql}
C {lab_pin.sym} 4520 -200 0 1 {name=l40 lab=vql}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l41 lab=delay1}
C {lab_pin.sym} 0 90 0 1 {name=l42 lab=vql}
T {MIM load, long gates kicked delay1 below vql} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=C4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l43 lab=delay2}
C {lab_pin.sym} 500 90 0 1 {name=l44 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=vqd}
C {lab_pin.sym} 980 60 0 0 {name=l46 lab=quench_on}
C {lab_pin.sym} 1020 90 0 1 {name=l47 lab=on_pulse}
C {lab_pin.sym} 1020 60 0 1 {name=l48 lab=vqd}
T {low while in has just fallen; 1.2 um and 1.5 um stacks for 6 to 12 fF of drawn pulse net} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 60 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l49 lab=vqd}
C {lab_pin.sym} 1480 60 0 0 {name=l50 lab=delay2}
C {lab_pin.sym} 1520 90 0 1 {name=l51 lab=on_pulse}
C {lab_pin.sym} 1520 60 0 1 {name=l52 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l53 lab=on_pulse}
C {lab_pin.sym} 1980 60 0 0 {name=l54 lab=quench_on}
C {lab_pin.sym} 2020 90 0 1 {name=l55 lab=on_stack}
C {lab_pin.sym} 2020 60 0 1 {name=l56 lab=vql}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l57 lab=on_stack}
C {lab_pin.sym} 2480 60 0 0 {name=l58 lab=delay2}
C {lab_pin.sym} 2520 90 0 1 {name=l59 lab=vql}
C {lab_pin.sym} 2520 60 0 1 {name=l60 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 60 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l61 lab=vqd}
C {lab_pin.sym} 2980 60 0 0 {name=l62 lab=quench_off}
C {lab_pin.sym} 3020 90 0 1 {name=l63 lab=off_pulse}
C {lab_pin.sym} 3020 60 0 1 {name=l64 lab=vqd}
T {low while in has just risen} 3060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 60 0 0 {name=M16 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l65 lab=vqd}
C {lab_pin.sym} 3480 60 0 0 {name=l66 lab=delay3}
C {lab_pin.sym} 3520 90 0 1 {name=l67 lab=off_pulse}
C {lab_pin.sym} 3520 60 0 1 {name=l68 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 60 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 30 0 1 {name=l69 lab=off_pulse}
C {lab_pin.sym} 3980 60 0 0 {name=l70 lab=quench_off}
C {lab_pin.sym} 4020 90 0 1 {name=l71 lab=off_stack}
C {lab_pin.sym} 4020 60 0 1 {name=l72 lab=vql}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 60 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 30 0 1 {name=l73 lab=off_stack}
C {lab_pin.sym} 4480 60 0 0 {name=l74 lab=delay3}
C {lab_pin.sym} 4520 90 0 1 {name=l75 lab=vql}
C {lab_pin.sym} 4520 60 0 1 {name=l76 lab=vql}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M19 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l77 lab=vqd}
C {lab_pin.sym} -20 320 0 0 {name=l78 lab=on_pulse}
C {lab_pin.sym} 20 350 0 1 {name=l79 lab=on_source}
C {lab_pin.sym} 20 320 0 1 {name=l80 lab=vqd}
T {drives the source of M21; 4.5 um for its 14 um and 11 fF of drawn source} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l81 lab=on_source}
C {lab_pin.sym} 480 320 0 0 {name=l82 lab=on_pulse}
C {lab_pin.sym} 520 350 0 1 {name=l83 lab=vql}
C {lab_pin.sym} 520 320 0 1 {name=l84 lab=vql}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 320 0 0 {name=M21 l=0.4u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l85 lab=on_source}
C {lab_pin.sym} 980 320 0 0 {name=l86 lab=vql}
C {lab_pin.sym} 1020 350 0 1 {name=l87 lab=on_sense}
C {lab_pin.sym} 1020 320 0 1 {name=l88 lab=vqd}
T {switched at the source, no gate edge on on_sense; 14 um for 12 fF of drawn sense node} 1060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=M22 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l89 lab=vqd}
C {lab_pin.sym} 1480 320 0 0 {name=l90 lab=off_pulse}
C {lab_pin.sym} 1520 350 0 1 {name=l91 lab=off_source}
C {lab_pin.sym} 1520 320 0 1 {name=l92 lab=vqd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l93 lab=off_source}
C {lab_pin.sym} 1980 320 0 0 {name=l94 lab=off_pulse}
C {lab_pin.sym} 2020 350 0 1 {name=l95 lab=vql}
C {lab_pin.sym} 2020 320 0 1 {name=l96 lab=vql}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 320 0 0 {name=M24 l=0.4u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l97 lab=off_source}
C {lab_pin.sym} 2480 320 0 0 {name=l98 lab=vql}
C {lab_pin.sym} 2520 350 0 1 {name=l99 lab=off_sense}
C {lab_pin.sym} 2520 320 0 1 {name=l100 lab=vqd}
T {as M21} 2560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 320 0 0 {name=M25 l=1.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l101 lab=vqd}
C {lab_pin.sym} 2980 320 0 0 {name=l102 lab=quench_off}
C {lab_pin.sym} 3020 350 0 1 {name=l103 lab=on_sense}
C {lab_pin.sym} 3020 320 0 1 {name=l104 lab=vqd}
T {level feed while the quench is on, 0.5 to 2 uA} 3060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 320 0 0 {name=M26 l=1.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l105 lab=vqd}
C {lab_pin.sym} 3480 320 0 0 {name=l106 lab=quench_on}
C {lab_pin.sym} 3520 350 0 1 {name=l107 lab=off_sense}
C {lab_pin.sym} 3520 320 0 1 {name=l108 lab=vqd}
T {level feed while the quench is off, 0.5 to 2 uA} 3560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 290 0 1 {name=l109 lab=on_sense}
C {lab_pin.sym} 3980 320 0 0 {name=l110 lab=on_sense}
C {lab_pin.sym} 4020 350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4020 320 0 1 {name=l112 lab=vss}
T {diode keeps on_sense below 1 V} 4060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 320 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l113 lab=off_state}
C {lab_pin.sym} 4480 320 0 0 {name=l114 lab=on_sense}
C {lab_pin.sym} 4520 350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4520 320 0 1 {name=l116 lab=vss}
T {mirror, the feed alone beats the latch} 4560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l117 lab=off_sense}
C {lab_pin.sym} -20 580 0 0 {name=l118 lab=off_sense}
C {lab_pin.sym} 20 610 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=M30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l121 lab=on_state}
C {lab_pin.sym} 480 580 0 0 {name=l122 lab=off_sense}
C {lab_pin.sym} 520 610 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 580 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 550 0 1 {name=l125 lab=on_sense}
C {lab_pin.sym} 980 580 0 0 {name=l126 lab=off_sense}
C {lab_pin.sym} 1020 610 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1020 580 0 1 {name=l128 lab=vss}
T {empties on_sense, holds it at vss when M21 turns on} 1060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 580 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l129 lab=off_sense}
C {lab_pin.sym} 1480 580 0 0 {name=l130 lab=on_sense}
C {lab_pin.sym} 1520 610 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 580 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 580 0 0 {name=M33 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1980 580 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2020 610 0 1 {name=l135 lab=off_pull}
C {lab_pin.sym} 2020 580 0 1 {name=l136 lab=vdd}
T {weak pull-up, long device on the vdd side} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 580 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l137 lab=off_pull}
C {lab_pin.sym} 2480 580 0 0 {name=l138 lab=on_state}
C {lab_pin.sym} 2520 610 0 1 {name=l139 lab=off_state}
C {lab_pin.sym} 2520 580 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 580 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 550 0 1 {name=l141 lab=off_state}
C {lab_pin.sym} 2980 580 0 0 {name=l142 lab=on_state}
C {lab_pin.sym} 3020 610 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3020 580 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 580 0 0 {name=M36 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 550 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 3480 580 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 3520 610 0 1 {name=l147 lab=on_pull}
C {lab_pin.sym} 3520 580 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 580 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 550 0 1 {name=l149 lab=on_pull}
C {lab_pin.sym} 3980 580 0 0 {name=l150 lab=off_state}
C {lab_pin.sym} 4020 610 0 1 {name=l151 lab=on_state}
C {lab_pin.sym} 4020 580 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 580 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 550 0 1 {name=l153 lab=on_state}
C {lab_pin.sym} 4480 580 0 0 {name=l154 lab=off_state}
C {lab_pin.sym} 4520 610 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 4520 580 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M39 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l158 lab=on_sense}
C {lab_pin.sym} 20 870 0 1 {name=l159 lab=on_kick}
C {lab_pin.sym} 20 840 0 1 {name=l160 lab=vdd}
T {kick while on_sense is high and qoff not yet low; nMOS 1.5 um and pMOS 0.15 um, so it trips at the diode level of 0.5 to 0.8 V} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 840 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 480 840 0 0 {name=l162 lab=qoff}
C {lab_pin.sym} 520 870 0 1 {name=l163 lab=on_kick}
C {lab_pin.sym} 520 840 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l165 lab=on_kick}
C {lab_pin.sym} 980 840 0 0 {name=l166 lab=on_sense}
C {lab_pin.sym} 1020 870 0 1 {name=l167 lab=on_kick_stack}
C {lab_pin.sym} 1020 840 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l169 lab=on_kick_stack}
C {lab_pin.sym} 1480 840 0 0 {name=l170 lab=qoff}
C {lab_pin.sym} 1520 870 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1520 840 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1980 840 0 0 {name=l174 lab=on_kick}
C {lab_pin.sym} 2020 870 0 1 {name=l175 lab=on_state}
C {lab_pin.sym} 2020 840 0 1 {name=l176 lab=vdd}
T {kick, 3 um for 15 fF of drawn on_state} 2060 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 840 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 810 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2480 840 0 0 {name=l178 lab=off_sense}
C {lab_pin.sym} 2520 870 0 1 {name=l179 lab=off_kick}
C {lab_pin.sym} 2520 840 0 1 {name=l180 lab=vdd}
T {kick while off_sense is high and off_state still low} 2560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 840 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 810 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2980 840 0 0 {name=l182 lab=on_report}
C {lab_pin.sym} 3020 870 0 1 {name=l183 lab=off_kick}
C {lab_pin.sym} 3020 840 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 840 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 810 0 1 {name=l185 lab=off_kick}
C {lab_pin.sym} 3480 840 0 0 {name=l186 lab=off_sense}
C {lab_pin.sym} 3520 870 0 1 {name=l187 lab=off_kick_stack}
C {lab_pin.sym} 3520 840 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 840 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l189 lab=off_kick_stack}
C {lab_pin.sym} 3980 840 0 0 {name=l190 lab=on_report}
C {lab_pin.sym} 4020 870 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 4020 840 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 840 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 810 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 4480 840 0 0 {name=l194 lab=off_kick}
C {lab_pin.sym} 4520 870 0 1 {name=l195 lab=off_state}
C {lab_pin.sym} 4520 840 0 1 {name=l196 lab=vdd}
T {kick, 2 um for 27 fF of drawn off_state} 4560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M49 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l198 lab=on_state}
C {lab_pin.sym} 20 1130 0 1 {name=l199 lab=qoff}
C {lab_pin.sym} 20 1100 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=M50 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l201 lab=qoff}
C {lab_pin.sym} 480 1100 0 0 {name=l202 lab=on_state}
C {lab_pin.sym} 520 1130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 520 1100 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 980 1100 0 0 {name=l206 lab=off_state}
C {lab_pin.sym} 1020 1130 0 1 {name=l207 lab=on_report}
C {lab_pin.sym} 1020 1100 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l209 lab=on_report}
C {lab_pin.sym} 1480 1100 0 0 {name=l210 lab=off_state}
C {lab_pin.sym} 1520 1130 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l212 lab=vss}
C {sg13g2_pr/isolbox.sym} 0 1360 0 0 {name=D1 model=isolbox w=16.97u l=5.6u spiceprefix=X}
C {lab_pin.sym} 0 1300 0 1 {name=l213 lab=vql}
C {lab_pin.sym} 0 1360 0 1 {name=l214 lab=vqd}
C {lab_pin.sym} 0 1420 0 1 {name=l215 lab=vss}
T {isolated p-well, lv nMOS bodies at vql} 60 1340 0 0 0.2 0.2 {}
T {2.4 um and M4 1.2 um drive 15 fF of drawn quench_off} 1060 -220 0 0 0.2 0.2 {}
T {3 um mirror for 15 fF of drawn on_state} 560 560 0 0 0.2 0.2 {}
T {qoff buffer, 1.8 um and 0.9 um for 9 fF of drawn qoff and two gate loads} 60 1080 0 0 0.2 0.2 {}
