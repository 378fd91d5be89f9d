v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ladder3}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=ladder2}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=ladder1}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=ladder0}
C {devices/opin.sym} -600 -240 0 0 {name=p5 lab=vgate}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
T {ladder, 30 units of 8 kohm, 40 mV a tap} -400 -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 0 0 0 {name=R1 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l1 lab=bot1}
C {devices/lab_pin.sym} -400 30 0 0 {name=l2 lab=vss}
T {8 kohm unit, 4.6 uA at tt, 5.4 uA at ff} -360 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=R2 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l3 lab=bot2}
C {devices/lab_pin.sym} -400 130 0 0 {name=l4 lab=bot1}
C {sg13g2_pr/rhigh.sym} -400 200 0 0 {name=R3 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 170 0 0 {name=l5 lab=bot3}
C {devices/lab_pin.sym} -400 230 0 0 {name=l6 lab=bot2}
C {sg13g2_pr/rhigh.sym} -400 300 0 0 {name=R4 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 270 0 0 {name=l7 lab=bot4}
C {devices/lab_pin.sym} -400 330 0 0 {name=l8 lab=bot3}
C {sg13g2_pr/rhigh.sym} -400 400 0 0 {name=R5 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 370 0 0 {name=l9 lab=tap0}
C {devices/lab_pin.sym} -400 430 0 0 {name=l10 lab=bot4}
C {sg13g2_pr/rhigh.sym} -400 500 0 0 {name=R6 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 470 0 0 {name=l11 lab=tap1}
C {devices/lab_pin.sym} -400 530 0 0 {name=l12 lab=tap0}
C {sg13g2_pr/rhigh.sym} -400 600 0 0 {name=R7 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l13 lab=tap2}
C {devices/lab_pin.sym} -400 630 0 0 {name=l14 lab=tap1}
C {sg13g2_pr/rhigh.sym} -400 700 0 0 {name=R8 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 670 0 0 {name=l15 lab=tap3}
C {devices/lab_pin.sym} -400 730 0 0 {name=l16 lab=tap2}
C {sg13g2_pr/rhigh.sym} -400 800 0 0 {name=R9 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 770 0 0 {name=l17 lab=tap4}
C {devices/lab_pin.sym} -400 830 0 0 {name=l18 lab=tap3}
C {sg13g2_pr/rhigh.sym} -400 900 0 0 {name=R10 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 870 0 0 {name=l19 lab=tap5}
C {devices/lab_pin.sym} -400 930 0 0 {name=l20 lab=tap4}
C {sg13g2_pr/rhigh.sym} -400 1000 0 0 {name=R11 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 970 0 0 {name=l21 lab=tap6}
C {devices/lab_pin.sym} -400 1030 0 0 {name=l22 lab=tap5}
C {sg13g2_pr/rhigh.sym} -400 1100 0 0 {name=R12 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1070 0 0 {name=l23 lab=tap7}
C {devices/lab_pin.sym} -400 1130 0 0 {name=l24 lab=tap6}
C {sg13g2_pr/rhigh.sym} -400 1200 0 0 {name=R13 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1170 0 0 {name=l25 lab=tap8}
C {devices/lab_pin.sym} -400 1230 0 0 {name=l26 lab=tap7}
C {sg13g2_pr/rhigh.sym} -400 1300 0 0 {name=R14 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l27 lab=tap9}
C {devices/lab_pin.sym} -400 1330 0 0 {name=l28 lab=tap8}
C {sg13g2_pr/rhigh.sym} -400 1400 0 0 {name=R15 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1370 0 0 {name=l29 lab=tap10}
C {devices/lab_pin.sym} -400 1430 0 0 {name=l30 lab=tap9}
C {sg13g2_pr/rhigh.sym} -400 1500 0 0 {name=R16 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1470 0 0 {name=l31 lab=tap11}
C {devices/lab_pin.sym} -400 1530 0 0 {name=l32 lab=tap10}
C {sg13g2_pr/rhigh.sym} -400 1600 0 0 {name=R17 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1570 0 0 {name=l33 lab=tap12}
C {devices/lab_pin.sym} -400 1630 0 0 {name=l34 lab=tap11}
C {sg13g2_pr/rhigh.sym} -400 1700 0 0 {name=R18 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1670 0 0 {name=l35 lab=tap13}
C {devices/lab_pin.sym} -400 1730 0 0 {name=l36 lab=tap12}
C {sg13g2_pr/rhigh.sym} -400 1800 0 0 {name=R19 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1770 0 0 {name=l37 lab=tap14}
C {devices/lab_pin.sym} -400 1830 0 0 {name=l38 lab=tap13}
C {sg13g2_pr/rhigh.sym} -400 1900 0 0 {name=R20 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1870 0 0 {name=l39 lab=tap15}
C {devices/lab_pin.sym} -400 1930 0 0 {name=l40 lab=tap14}
C {sg13g2_pr/rhigh.sym} -400 2000 0 0 {name=R21 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 1970 0 0 {name=l41 lab=top1}
C {devices/lab_pin.sym} -400 2030 0 0 {name=l42 lab=tap15}
C {sg13g2_pr/rhigh.sym} -400 2100 0 0 {name=R22 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2070 0 0 {name=l43 lab=top2}
C {devices/lab_pin.sym} -400 2130 0 0 {name=l44 lab=top1}
C {sg13g2_pr/rhigh.sym} -400 2200 0 0 {name=R23 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2170 0 0 {name=l45 lab=top3}
C {devices/lab_pin.sym} -400 2230 0 0 {name=l46 lab=top2}
C {sg13g2_pr/rhigh.sym} -400 2300 0 0 {name=R24 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2270 0 0 {name=l47 lab=top4}
C {devices/lab_pin.sym} -400 2330 0 0 {name=l48 lab=top3}
C {sg13g2_pr/rhigh.sym} -400 2400 0 0 {name=R25 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2370 0 0 {name=l49 lab=top5}
C {devices/lab_pin.sym} -400 2430 0 0 {name=l50 lab=top4}
C {sg13g2_pr/rhigh.sym} -400 2500 0 0 {name=R26 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2470 0 0 {name=l51 lab=top6}
C {devices/lab_pin.sym} -400 2530 0 0 {name=l52 lab=top5}
C {sg13g2_pr/rhigh.sym} -400 2600 0 0 {name=R27 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2570 0 0 {name=l53 lab=top7}
C {devices/lab_pin.sym} -400 2630 0 0 {name=l54 lab=top6}
C {sg13g2_pr/rhigh.sym} -400 2700 0 0 {name=R28 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2670 0 0 {name=l55 lab=top8}
C {devices/lab_pin.sym} -400 2730 0 0 {name=l56 lab=top7}
C {sg13g2_pr/rhigh.sym} -400 2800 0 0 {name=R29 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2770 0 0 {name=l57 lab=top9}
C {devices/lab_pin.sym} -400 2830 0 0 {name=l58 lab=top8}
C {sg13g2_pr/rhigh.sym} -400 2900 0 0 {name=R30 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 2870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -400 2930 0 0 {name=l60 lab=top9}
T {select inverters} 200 -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l61 lab=ladderb0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l62 lab=ladder0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l64 lab=vdd}
T {minimum inverter} 240 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l65 lab=ladderb0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l66 lab=ladder0}
C {devices/lab_pin.sym} 220 230 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l69 lab=ladderb1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l70 lab=ladder1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 520 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l73 lab=ladderb1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l74 lab=ladder1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l77 lab=ladderb2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l78 lab=ladder2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l81 lab=ladderb2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l82 lab=ladder2}
C {devices/lab_pin.sym} 820 230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l85 lab=ladderb3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l86 lab=ladder3}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l89 lab=ladderb3}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l90 lab=ladder3}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l92 lab=vss}
T {tap selection tree} 200 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l93 lab=tap0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l94 lab=ladderb0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l95 lab=mux0_0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l96 lab=vss}
T {passes 0.2 to 0.8 V at 1.14 V} 240 580 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 600 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 630 0 0 {name=l97 lab=tap0}
C {devices/lab_pin.sym} 330 600 0 0 {name=l98 lab=ladder0}
C {devices/lab_pin.sym} 370 570 0 0 {name=l99 lab=mux0_0}
C {devices/lab_pin.sym} 370 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 0 {name=l101 lab=tap1}
C {devices/lab_pin.sym} 530 600 0 0 {name=l102 lab=ladder0}
C {devices/lab_pin.sym} 570 630 0 0 {name=l103 lab=mux0_0}
C {devices/lab_pin.sym} 570 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l105 lab=tap1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l106 lab=ladderb0}
C {devices/lab_pin.sym} 720 570 0 0 {name=l107 lab=mux0_0}
C {devices/lab_pin.sym} 720 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l109 lab=tap2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l110 lab=ladderb0}
C {devices/lab_pin.sym} 920 630 0 0 {name=l111 lab=mux0_1}
C {devices/lab_pin.sym} 920 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 630 0 0 {name=l113 lab=tap2}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l114 lab=ladder0}
C {devices/lab_pin.sym} 1070 570 0 0 {name=l115 lab=mux0_1}
C {devices/lab_pin.sym} 1070 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l117 lab=tap3}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l118 lab=ladder0}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l119 lab=mux0_1}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l121 lab=tap3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l122 lab=ladderb0}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l123 lab=mux0_1}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l125 lab=tap4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l126 lab=ladderb0}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l127 lab=mux0_2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l129 lab=tap4}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l130 lab=ladder0}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l131 lab=mux0_2}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 600 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 570 0 0 {name=l133 lab=tap5}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l134 lab=ladder0}
C {devices/lab_pin.sym} 1970 630 0 0 {name=l135 lab=mux0_2}
C {devices/lab_pin.sym} 1970 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l137 lab=tap5}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l138 lab=ladderb0}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l139 lab=mux0_2}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l141 lab=tap6}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l142 lab=ladderb0}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l143 lab=mux0_3}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 600 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 630 0 0 {name=l145 lab=tap6}
C {devices/lab_pin.sym} 2430 600 0 0 {name=l146 lab=ladder0}
C {devices/lab_pin.sym} 2470 570 0 0 {name=l147 lab=mux0_3}
C {devices/lab_pin.sym} 2470 600 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 570 0 0 {name=l149 lab=tap7}
C {devices/lab_pin.sym} 2630 600 0 0 {name=l150 lab=ladder0}
C {devices/lab_pin.sym} 2670 630 0 0 {name=l151 lab=mux0_3}
C {devices/lab_pin.sym} 2670 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l153 lab=tap7}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l154 lab=ladderb0}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l155 lab=mux0_3}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l157 lab=tap8}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l158 lab=ladderb0}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l159 lab=mux0_4}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 600 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 630 0 0 {name=l161 lab=tap8}
C {devices/lab_pin.sym} 3130 600 0 0 {name=l162 lab=ladder0}
C {devices/lab_pin.sym} 3170 570 0 0 {name=l163 lab=mux0_4}
C {devices/lab_pin.sym} 3170 600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 600 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3370 570 0 0 {name=l165 lab=tap9}
C {devices/lab_pin.sym} 3330 600 0 0 {name=l166 lab=ladder0}
C {devices/lab_pin.sym} 3370 630 0 0 {name=l167 lab=mux0_4}
C {devices/lab_pin.sym} 3370 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l169 lab=tap9}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l170 lab=ladderb0}
C {devices/lab_pin.sym} 3520 570 0 0 {name=l171 lab=mux0_4}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 0 {name=l173 lab=tap10}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l174 lab=ladderb0}
C {devices/lab_pin.sym} 3720 630 0 0 {name=l175 lab=mux0_5}
C {devices/lab_pin.sym} 3720 600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 600 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3870 630 0 0 {name=l177 lab=tap10}
C {devices/lab_pin.sym} 3830 600 0 0 {name=l178 lab=ladder0}
C {devices/lab_pin.sym} 3870 570 0 0 {name=l179 lab=mux0_5}
C {devices/lab_pin.sym} 3870 600 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 570 0 0 {name=l181 lab=tap11}
C {devices/lab_pin.sym} 4030 600 0 0 {name=l182 lab=ladder0}
C {devices/lab_pin.sym} 4070 630 0 0 {name=l183 lab=mux0_5}
C {devices/lab_pin.sym} 4070 600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l185 lab=tap11}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l186 lab=ladderb0}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l187 lab=mux0_5}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l189 lab=tap12}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l190 lab=ladderb0}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l191 lab=mux0_6}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 600 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4570 630 0 0 {name=l193 lab=tap12}
C {devices/lab_pin.sym} 4530 600 0 0 {name=l194 lab=ladder0}
C {devices/lab_pin.sym} 4570 570 0 0 {name=l195 lab=mux0_6}
C {devices/lab_pin.sym} 4570 600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4750 600 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4770 570 0 0 {name=l197 lab=tap13}
C {devices/lab_pin.sym} 4730 600 0 0 {name=l198 lab=ladder0}
C {devices/lab_pin.sym} 4770 630 0 0 {name=l199 lab=mux0_6}
C {devices/lab_pin.sym} 4770 600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 630 0 0 {name=l201 lab=tap13}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l202 lab=ladderb0}
C {devices/lab_pin.sym} 4920 570 0 0 {name=l203 lab=mux0_6}
C {devices/lab_pin.sym} 4920 600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 570 0 0 {name=l205 lab=tap14}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l206 lab=ladderb0}
C {devices/lab_pin.sym} 5120 630 0 0 {name=l207 lab=mux0_7}
C {devices/lab_pin.sym} 5120 600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 600 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5270 630 0 0 {name=l209 lab=tap14}
C {devices/lab_pin.sym} 5230 600 0 0 {name=l210 lab=ladder0}
C {devices/lab_pin.sym} 5270 570 0 0 {name=l211 lab=mux0_7}
C {devices/lab_pin.sym} 5270 600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 600 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5470 570 0 0 {name=l213 lab=tap15}
C {devices/lab_pin.sym} 5430 600 0 0 {name=l214 lab=ladder0}
C {devices/lab_pin.sym} 5470 630 0 0 {name=l215 lab=mux0_7}
C {devices/lab_pin.sym} 5470 600 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 600 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 630 0 0 {name=l217 lab=tap15}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l218 lab=ladderb0}
C {devices/lab_pin.sym} 5620 570 0 0 {name=l219 lab=mux0_7}
C {devices/lab_pin.sym} 5620 600 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l221 lab=mux0_0}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l222 lab=ladderb1}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l223 lab=mux1_0}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1100 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 1130 0 0 {name=l225 lab=mux0_0}
C {devices/lab_pin.sym} 330 1100 0 0 {name=l226 lab=ladder1}
C {devices/lab_pin.sym} 370 1070 0 0 {name=l227 lab=mux1_0}
C {devices/lab_pin.sym} 370 1100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1100 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1070 0 0 {name=l229 lab=mux0_1}
C {devices/lab_pin.sym} 530 1100 0 0 {name=l230 lab=ladder1}
C {devices/lab_pin.sym} 570 1130 0 0 {name=l231 lab=mux1_0}
C {devices/lab_pin.sym} 570 1100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l233 lab=mux0_1}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l234 lab=ladderb1}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l235 lab=mux1_0}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l237 lab=mux0_2}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l238 lab=ladderb1}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l239 lab=mux1_1}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1100 0 0 {name=M46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1130 0 0 {name=l241 lab=mux0_2}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=l242 lab=ladder1}
C {devices/lab_pin.sym} 1070 1070 0 0 {name=l243 lab=mux1_1}
C {devices/lab_pin.sym} 1070 1100 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1100 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1070 0 0 {name=l245 lab=mux0_3}
C {devices/lab_pin.sym} 1230 1100 0 0 {name=l246 lab=ladder1}
C {devices/lab_pin.sym} 1270 1130 0 0 {name=l247 lab=mux1_1}
C {devices/lab_pin.sym} 1270 1100 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l249 lab=mux0_3}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l250 lab=ladderb1}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l251 lab=mux1_1}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l253 lab=mux0_4}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l254 lab=ladderb1}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l255 lab=mux1_2}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1100 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1130 0 0 {name=l257 lab=mux0_4}
C {devices/lab_pin.sym} 1730 1100 0 0 {name=l258 lab=ladder1}
C {devices/lab_pin.sym} 1770 1070 0 0 {name=l259 lab=mux1_2}
C {devices/lab_pin.sym} 1770 1100 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1100 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 1070 0 0 {name=l261 lab=mux0_5}
C {devices/lab_pin.sym} 1930 1100 0 0 {name=l262 lab=ladder1}
C {devices/lab_pin.sym} 1970 1130 0 0 {name=l263 lab=mux1_2}
C {devices/lab_pin.sym} 1970 1100 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l265 lab=mux0_5}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l266 lab=ladderb1}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l267 lab=mux1_2}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l269 lab=mux0_6}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l270 lab=ladderb1}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l271 lab=mux1_3}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1100 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 1130 0 0 {name=l273 lab=mux0_6}
C {devices/lab_pin.sym} 2430 1100 0 0 {name=l274 lab=ladder1}
C {devices/lab_pin.sym} 2470 1070 0 0 {name=l275 lab=mux1_3}
C {devices/lab_pin.sym} 2470 1100 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1100 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1070 0 0 {name=l277 lab=mux0_7}
C {devices/lab_pin.sym} 2630 1100 0 0 {name=l278 lab=ladder1}
C {devices/lab_pin.sym} 2670 1130 0 0 {name=l279 lab=mux1_3}
C {devices/lab_pin.sym} 2670 1100 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=l281 lab=mux0_7}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l282 lab=ladderb1}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l283 lab=mux1_3}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l285 lab=mux1_0}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l286 lab=ladderb2}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l287 lab=mux2_0}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1600 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 1630 0 0 {name=l289 lab=mux1_0}
C {devices/lab_pin.sym} 330 1600 0 0 {name=l290 lab=ladder2}
C {devices/lab_pin.sym} 370 1570 0 0 {name=l291 lab=mux2_0}
C {devices/lab_pin.sym} 370 1600 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1600 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1570 0 0 {name=l293 lab=mux1_1}
C {devices/lab_pin.sym} 530 1600 0 0 {name=l294 lab=ladder2}
C {devices/lab_pin.sym} 570 1630 0 0 {name=l295 lab=mux2_0}
C {devices/lab_pin.sym} 570 1600 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l297 lab=mux1_1}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l298 lab=ladderb2}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l299 lab=mux2_0}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l301 lab=mux1_2}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l302 lab=ladderb2}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l303 lab=mux2_1}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1600 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1630 0 0 {name=l305 lab=mux1_2}
C {devices/lab_pin.sym} 1030 1600 0 0 {name=l306 lab=ladder2}
C {devices/lab_pin.sym} 1070 1570 0 0 {name=l307 lab=mux2_1}
C {devices/lab_pin.sym} 1070 1600 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1600 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 0 {name=l309 lab=mux1_3}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l310 lab=ladder2}
C {devices/lab_pin.sym} 1270 1630 0 0 {name=l311 lab=mux2_1}
C {devices/lab_pin.sym} 1270 1600 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l313 lab=mux1_3}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l314 lab=ladderb2}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l315 lab=mux2_1}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l317 lab=mux2_0}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l318 lab=ladderb3}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l319 lab=vgate}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2100 0 0 {name=M66 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 2130 0 0 {name=l321 lab=mux2_0}
C {devices/lab_pin.sym} 330 2100 0 0 {name=l322 lab=ladder3}
C {devices/lab_pin.sym} 370 2070 0 0 {name=l323 lab=vgate}
C {devices/lab_pin.sym} 370 2100 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2100 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 2070 0 0 {name=l325 lab=mux2_1}
C {devices/lab_pin.sym} 530 2100 0 0 {name=l326 lab=ladder3}
C {devices/lab_pin.sym} 570 2130 0 0 {name=l327 lab=vgate}
C {devices/lab_pin.sym} 570 2100 0 0 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=M68 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l329 lab=mux2_1}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l330 lab=ladderb3}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l331 lab=vgate}
C {devices/lab_pin.sym} 720 2100 0 0 {name=l332 lab=vdd}
T {vgate decoupling} 200 2700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2900 0 0 {name=C1 model=cap_cmim w=25.82e-6 l=25.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2870 0 0 {name=l333 lab=vgate}
C {devices/lab_pin.sym} 200 2930 0 0 {name=l334 lab=vss}
T {1 pF holds the gate feed ripple near 1 mV, tau about 70 ns} 240 2880 0 0 0 0.2 0.2 {}
T {wire estimates} 800 2700 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2900 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l335 lab=vgate}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l336 lab=vss}
T {wire estimate} 840 2880 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 2900 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l337 lab=ladderb0}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l338 lab=vss}
T {wire estimate} 1040 2880 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2900 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2870 0 0 {name=l339 lab=ladderb1}
C {devices/lab_pin.sym} 1200 2930 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 1400 2900 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 2870 0 0 {name=l341 lab=ladderb2}
C {devices/lab_pin.sym} 1400 2930 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 1600 2900 0 0 {name=C6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 2870 0 0 {name=l343 lab=ladderb3}
C {devices/lab_pin.sym} 1600 2930 0 0 {name=l344 lab=vss}
