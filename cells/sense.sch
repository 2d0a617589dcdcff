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
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -480 0 1 {name=l11 lab=vpass}
C {lab_pin.sym} 600 -420 0 1 {name=l12 lab=vss}
T {about 0.6 pF reservoir} 690 -455 0 0 0.2 0.2 {}
T {start-up charger from vqd, off once vpass nears its level} 1140 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -600 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l13 lab=vqd}
C {lab_pin.sym} 1180 -600 0 0 {name=l14 lab=start}
C {lab_pin.sym} 1220 -570 0 1 {name=l15 lab=vpass}
C {lab_pin.sym} 1220 -600 0 1 {name=l16 lab=vss}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -450 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -480 0 1 {name=l317 lab=start}
C {lab_pin.sym} 1780 -450 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 1820 -420 0 1 {name=l319 lab=vqd}
C {lab_pin.sym} 1820 -450 0 1 {name=l320 lab=vss}
T {holds start at vqd while vqd is below vdd} 1910 -455 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -30 0 0 {name=M10 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -60 0 1 {name=l41 lab=shiftb}
C {lab_pin.sym} 430 -30 0 0 {name=l42 lab=pass}
C {lab_pin.sym} 470 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 470 -30 0 1 {name=l44 lab=vss}
T {two fingers: wins over M12 at ss_cold} 560 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -30 0 0 {name=M11 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -60 0 1 {name=l45 lab=shift}
C {lab_pin.sym} 880 -30 0 0 {name=l46 lab=passb}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 -30 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -130 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -160 0 1 {name=l49 lab=vpass}
C {lab_pin.sym} 430 -130 0 0 {name=l50 lab=shift}
C {lab_pin.sym} 470 -100 0 1 {name=l51 lab=shiftb}
C {lab_pin.sym} 470 -130 0 1 {name=l52 lab=vpass}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -130 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts shift and its wiring within 1 ns} 1010 -135 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -160 0 1 {name=l53 lab=vpass}
C {lab_pin.sym} 880 -130 0 0 {name=l54 lab=shiftb}
C {lab_pin.sym} 920 -100 0 1 {name=l55 lab=shift}
C {lab_pin.sym} 920 -130 0 1 {name=l56 lab=vpass}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -130 0 0 {name=M14 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -160 0 1 {name=l57 lab=vpass}
C {lab_pin.sym} 1330 -130 0 0 {name=l58 lab=shift}
C {lab_pin.sym} 1370 -100 0 1 {name=l59 lab=pgateb}
C {lab_pin.sym} 1370 -130 0 1 {name=l60 lab=vpass}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 -30 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
T {level sense: replica copy against a reference} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 950 0 0 {name=R2 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 920 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 0 980 0 1 {name=l202 lab=nref}
T {about 1.3 uA at tt} 90 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 950 0 0 {name=M26 l=2u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 920 0 1 {name=l203 lab=nref}
C {lab_pin.sym} 430 950 0 0 {name=l204 lab=nref}
C {lab_pin.sym} 470 980 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 470 950 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 950 0 0 {name=M27 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 1 {name=l207 lab=level}
C {lab_pin.sym} 880 950 0 0 {name=l208 lab=nref}
C {lab_pin.sym} 920 980 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 920 950 0 1 {name=l210 lab=vss}
T {half the reference} 1010 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1150 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l211 lab=vpass}
C {lab_pin.sym} -20 1150 0 0 {name=l212 lab=vpass}
C {lab_pin.sym} 20 1180 0 1 {name=l213 lab=copy}
C {lab_pin.sym} 20 1150 0 1 {name=l214 lab=vss}
T {half of M2 at half its current} 110 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1150 0 0 {name=M29 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1120 0 1 {name=l215 lab=copy}
C {lab_pin.sym} 430 1150 0 0 {name=l216 lab=level}
C {lab_pin.sym} 470 1180 0 1 {name=l217 lab=level}
C {lab_pin.sym} 470 1150 0 1 {name=l218 lab=copy}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1150 0 0 {name=M30 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1120 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 880 1150 0 0 {name=l220 lab=level}
C {lab_pin.sym} 920 1180 0 1 {name=l221 lab=vpre}
C {lab_pin.sym} 920 1150 0 1 {name=l222 lab=vdd}
T {feeds the pump, twice M29} 1010 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 1150 0 0 {name=C5 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1120 0 1 {name=l223 lab=vpre}
C {lab_pin.sym} 1350 1180 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1150 0 0 {name=C8 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1120 0 1 {name=l321 lab=level}
C {lab_pin.sym} 1650 1180 0 1 {name=l322 lab=vss}
T {holds level low at power-up} 1740 1145 0 0 0.2 0.2 {}
T {doubler} -40 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1450 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l225 lab=topa}
C {lab_pin.sym} -20 1450 0 0 {name=l226 lab=topb}
C {lab_pin.sym} 20 1480 0 1 {name=l227 lab=vpre}
C {lab_pin.sym} 20 1450 0 1 {name=l228 lab=vpre}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1450 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1420 0 1 {name=l229 lab=topb}
C {lab_pin.sym} 430 1450 0 0 {name=l230 lab=topa}
C {lab_pin.sym} 470 1480 0 1 {name=l231 lab=vpre}
C {lab_pin.sym} 470 1450 0 1 {name=l232 lab=vpre}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1450 0 0 {name=M33 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1420 0 1 {name=l233 lab=vpass}
C {lab_pin.sym} 880 1450 0 0 {name=l234 lab=topb}
C {lab_pin.sym} 920 1480 0 1 {name=l235 lab=topa}
C {lab_pin.sym} 920 1450 0 1 {name=l236 lab=vpass}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1450 0 0 {name=M34 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1420 0 1 {name=l237 lab=vpass}
C {lab_pin.sym} 1330 1450 0 0 {name=l238 lab=topa}
C {lab_pin.sym} 1370 1480 0 1 {name=l239 lab=topb}
C {lab_pin.sym} 1370 1450 0 1 {name=l240 lab=vpass}
C {sg13g2_pr/cap_cmim.sym} 1800 1450 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 1 {name=l241 lab=topa}
C {lab_pin.sym} 1800 1480 0 1 {name=l242 lab=clka}
T {about 0.6 pF} 1890 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2400 1450 0 0 {name=D1 model=isolbox w=7.62u l=6.1u spiceprefix=X}
C {lab_pin.sym} 2400 1390 0 1 {name=l323 lab=vpre}
C {lab_pin.sym} 2400 1450 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 2400 1510 0 1 {name=l325 lab=vss}
T {isolated p-well, M31 and M32 bodies at vpre} 2460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1450 0 0 {name=C7 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1420 0 1 {name=l243 lab=topb}
C {lab_pin.sym} 2100 1480 0 1 {name=l244 lab=clkb}
T {ring oscillator and clock drivers} -40 1630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=M35 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} -20 1750 0 0 {name=l246 lab=ring5}
C {lab_pin.sym} 20 1780 0 1 {name=l247 lab=ring1}
C {lab_pin.sym} 20 1750 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=M36 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l249 lab=ring1}
C {lab_pin.sym} -20 1850 0 0 {name=l250 lab=ring5}
C {lab_pin.sym} 20 1880 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 20 1850 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1750 0 0 {name=M37 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1720 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 430 1750 0 0 {name=l254 lab=ring1}
C {lab_pin.sym} 470 1780 0 1 {name=l255 lab=ring2}
C {lab_pin.sym} 470 1750 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1850 0 0 {name=M38 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1820 0 1 {name=l257 lab=ring2}
C {lab_pin.sym} 430 1850 0 0 {name=l258 lab=ring1}
C {lab_pin.sym} 470 1880 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 470 1850 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1750 0 0 {name=M39 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 880 1750 0 0 {name=l262 lab=ring2}
C {lab_pin.sym} 920 1780 0 1 {name=l263 lab=ring3}
C {lab_pin.sym} 920 1750 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1850 0 0 {name=M40 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1820 0 1 {name=l265 lab=ring3}
C {lab_pin.sym} 880 1850 0 0 {name=l266 lab=ring2}
C {lab_pin.sym} 920 1880 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 920 1850 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1750 0 0 {name=M41 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1720 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1330 1750 0 0 {name=l270 lab=ring3}
C {lab_pin.sym} 1370 1780 0 1 {name=l271 lab=ring4}
C {lab_pin.sym} 1370 1750 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1850 0 0 {name=M42 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1820 0 1 {name=l273 lab=ring4}
C {lab_pin.sym} 1330 1850 0 0 {name=l274 lab=ring3}
C {lab_pin.sym} 1370 1880 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1370 1850 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=M43 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1720 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1780 1750 0 0 {name=l278 lab=ring4}
C {lab_pin.sym} 1820 1780 0 1 {name=l279 lab=ring5}
C {lab_pin.sym} 1820 1750 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1850 0 0 {name=M44 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 1 {name=l281 lab=ring5}
C {lab_pin.sym} 1780 1850 0 0 {name=l282 lab=ring4}
C {lab_pin.sym} 1820 1880 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1820 1850 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2050 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} -20 2050 0 0 {name=l286 lab=ring5}
C {lab_pin.sym} 20 2080 0 1 {name=l287 lab=phase}
C {lab_pin.sym} 20 2050 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2150 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l289 lab=phase}
C {lab_pin.sym} -20 2150 0 0 {name=l290 lab=ring5}
C {lab_pin.sym} 20 2180 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2050 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2020 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 430 2050 0 0 {name=l294 lab=phase}
C {lab_pin.sym} 470 2080 0 1 {name=l295 lab=phaseb}
C {lab_pin.sym} 470 2050 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2150 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2120 0 1 {name=l297 lab=phaseb}
C {lab_pin.sym} 430 2150 0 0 {name=l298 lab=phase}
C {lab_pin.sym} 470 2180 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 470 2150 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2050 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2020 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 880 2050 0 0 {name=l302 lab=phase}
C {lab_pin.sym} 920 2080 0 1 {name=l303 lab=clka}
C {lab_pin.sym} 920 2050 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2150 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2120 0 1 {name=l305 lab=clka}
C {lab_pin.sym} 880 2150 0 0 {name=l306 lab=phase}
C {lab_pin.sym} 920 2180 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 920 2150 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2050 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2020 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1330 2050 0 0 {name=l310 lab=phaseb}
C {lab_pin.sym} 1370 2080 0 1 {name=l311 lab=clkb}
C {lab_pin.sym} 1370 2050 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2150 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2120 0 1 {name=l313 lab=clkb}
C {lab_pin.sym} 1330 2150 0 0 {name=l314 lab=phaseb}
C {lab_pin.sym} 1370 2180 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1370 2150 0 1 {name=l316 lab=vss}
