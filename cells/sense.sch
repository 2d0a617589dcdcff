v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=anode}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=pass}
C {ipin.sym} -500 -520 0 0 {name=p3 lab=hold}
C {ipin.sym} -500 -480 0 0 {name=p4 lab=ctrls}
C {opin.sym} -500 -440 0 0 {name=p5 lab=det}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=vpass}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vqd}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=vss}
T {pass switch and vpass bias} -40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=anode}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=sense}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vss}
T {wide for a fast sense node} 110 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -450 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 lab=vpass}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=vpass}
C {lab_pin.sym} 20 -420 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=vss}
T {replica, far lower current density than M1} 110 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=R1 w=0.5u l=150u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -630 0 1 {name=l9 lab=vqd}
C {lab_pin.sym} 600 -570 0 1 {name=l10 lab=vpass}
T {about 1 uA at vq = 2.5 V} 690 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -480 0 1 {name=l11 lab=vpass}
C {lab_pin.sym} 600 -420 0 1 {name=l12 lab=vss}
T {about 1 pF reservoir} 690 -455 0 0 0.2 0.2 {}
T {start-up charger, off once vpass nears its level} 1140 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l13 lab=vqd}
C {lab_pin.sym} 1180 -600 0 0 {name=l14 lab=startb}
C {lab_pin.sym} 1220 -570 0 1 {name=l15 lab=vpass}
C {lab_pin.sym} 1220 -600 0 1 {name=l16 lab=vqd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -450 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l17 lab=start}
C {lab_pin.sym} 1180 -450 0 0 {name=l18 lab=vpass}
C {lab_pin.sym} 1220 -420 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 -450 0 1 {name=l20 lab=vss}
T {pulls start low near the target} 1310 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l21 lab=vqd}
C {lab_pin.sym} 1780 -600 0 0 {name=l22 lab=vpass}
C {lab_pin.sym} 1820 -570 0 1 {name=l23 lab=start}
C {lab_pin.sym} 1820 -600 0 1 {name=l24 lab=vqd}
T {weak, strong only while vpass is low} 1910 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -450 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l25 lab=vqd}
C {lab_pin.sym} 1780 -450 0 0 {name=l26 lab=start}
C {lab_pin.sym} 1820 -420 0 1 {name=l27 lab=startb}
C {lab_pin.sym} 1820 -450 0 1 {name=l28 lab=vqd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -350 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 1 {name=l29 lab=startb}
C {lab_pin.sym} 1780 -350 0 0 {name=l30 lab=start}
C {lab_pin.sym} 1820 -320 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1820 -350 0 1 {name=l32 lab=vss}
T {trips well above vdd} 1910 -355 0 0 0.2 0.2 {}
T {pass gate driver} -40 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -130 0 0 {name=l34 lab=pass}
C {lab_pin.sym} 20 -100 0 1 {name=l35 lab=passb}
C {lab_pin.sym} 20 -130 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l37 lab=passb}
C {lab_pin.sym} -20 -30 0 0 {name=l38 lab=pass}
C {lab_pin.sym} 20 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -30 0 0 {name=M10 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -60 0 1 {name=l41 lab=shiftb}
C {lab_pin.sym} 430 -30 0 0 {name=l42 lab=pass}
C {lab_pin.sym} 470 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 470 -30 0 1 {name=l44 lab=vss}
T {wins over M12 at ss_cold} 560 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -30 0 0 {name=M11 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l45 lab=shift}
C {lab_pin.sym} 880 -30 0 0 {name=l46 lab=passb}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 -30 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -130 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -160 0 1 {name=l49 lab=vpass}
C {lab_pin.sym} 430 -130 0 0 {name=l50 lab=shift}
C {lab_pin.sym} 470 -100 0 1 {name=l51 lab=shiftb}
C {lab_pin.sym} 470 -130 0 1 {name=l52 lab=vpass}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -130 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -160 0 1 {name=l53 lab=vpass}
C {lab_pin.sym} 880 -130 0 0 {name=l54 lab=shiftb}
C {lab_pin.sym} 920 -100 0 1 {name=l55 lab=shift}
C {lab_pin.sym} 920 -130 0 1 {name=l56 lab=vpass}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -130 0 0 {name=M14 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -160 0 1 {name=l57 lab=vpass}
C {lab_pin.sym} 1330 -130 0 0 {name=l58 lab=shift}
C {lab_pin.sym} 1370 -100 0 1 {name=l59 lab=pgateb}
C {lab_pin.sym} 1370 -130 0 1 {name=l60 lab=vpass}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -30 0 0 {name=M15 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -60 0 1 {name=l61 lab=pgateb}
C {lab_pin.sym} 1330 -30 0 0 {name=l62 lab=shift}
C {lab_pin.sym} 1370 0 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1370 -30 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -130 0 0 {name=M16 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -160 0 1 {name=l65 lab=vpass}
C {lab_pin.sym} 1780 -130 0 0 {name=l66 lab=pgateb}
C {lab_pin.sym} 1820 -100 0 1 {name=l67 lab=pgate}
C {lab_pin.sym} 1820 -130 0 1 {name=l68 lab=vpass}
T {holds pgate while the anode slews} 1910 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -30 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 1 {name=l69 lab=pgate}
C {lab_pin.sym} 1780 -30 0 0 {name=l70 lab=pgateb}
C {lab_pin.sym} 1820 0 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 -30 0 1 {name=l72 lab=vss}
T {sense resistor and ratioed inverter} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l73 lab=sense}
C {lab_pin.sym} -20 250 0 0 {name=l74 lab=ctrls}
C {lab_pin.sym} 20 280 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l76 lab=vss}
T {under 100 uA up to ctrls = vdd} 110 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 250 0 0 {name=M19 l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 220 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 430 250 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 470 280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 470 250 0 1 {name=l80 lab=vss}
T {floor, keeps sense below vdd at ctrls = 0} 560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l81 lab=det}
C {lab_pin.sym} 880 250 0 0 {name=l82 lab=sense}
C {lab_pin.sym} 920 280 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l84 lab=vss}
T {long channel for a low trip point} 1010 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 250 0 0 {name=M21 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 220 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1330 250 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1370 280 0 1 {name=l87 lab=det}
C {lab_pin.sym} 1370 250 0 1 {name=l88 lab=vdd}
T {weak load} 1460 245 0 0 0.2 0.2 {}
T {clamps} -40 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l89 lab=sense}
C {lab_pin.sym} -20 550 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 20 580 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l92 lab=vss}
T {small, bounds the current while pass turns off} 110 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 550 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 430 550 0 0 {name=l94 lab=holdb}
C {lab_pin.sym} 470 580 0 1 {name=l95 lab=det}
C {lab_pin.sym} 470 550 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 920 530 0 1 {name=l99 lab=holdb}
C {lab_pin.sym} 920 500 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l101 lab=holdb}
C {lab_pin.sym} 880 600 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 920 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l104 lab=vss}
T {wire estimates} 1290 430 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1350 550 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1350 520 0 1 {name=l105 lab=sense}
C {lab_pin.sym} 1350 580 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 550 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 520 0 1 {name=l107 lab=det}
C {lab_pin.sym} 1500 580 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 550 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1650 520 0 1 {name=l109 lab=pgate}
C {lab_pin.sym} 1650 580 0 1 {name=l110 lab=vss}
