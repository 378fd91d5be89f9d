v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica-referred gate bias} -600 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=ladder3}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=ladder2}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=ladder1}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=ladder0}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=bypass}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=iref}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=vgate}
C {devices/iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {replica-referred ladder, 45 kohm units} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=Mrep l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -180 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} -180 0 0 0 {name=l4 lab=vss}
T {replica of the pair at half of iref, iref sits at its Vgs} -160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msink l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=tap0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {copy of Mrep, the lower chain carries 1 uA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mrep2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=top0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=top0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
T {second replica at the foot of the upper chain} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=Rl1 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l13 lab=iref}
C {devices/lab_pin.sym} -400 130 0 0 {name=l14 lab=tap5}
T {45 kohm, 50 mV a code at the half of iref in Msink} -360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 300 0 0 {name=Rl2 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 270 0 0 {name=l15 lab=tap5}
C {devices/lab_pin.sym} -400 330 0 0 {name=l16 lab=tap4}
C {sg13g2_pr/rhigh.sym} -400 400 0 0 {name=Rl3 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 370 0 0 {name=l17 lab=tap4}
C {devices/lab_pin.sym} -400 430 0 0 {name=l18 lab=tap3}
C {sg13g2_pr/rhigh.sym} -400 500 0 0 {name=Rl4 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 470 0 0 {name=l19 lab=tap3}
C {devices/lab_pin.sym} -400 530 0 0 {name=l20 lab=tap2}
C {sg13g2_pr/rhigh.sym} -400 600 0 0 {name=Rl5 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 570 0 0 {name=l21 lab=tap2}
C {devices/lab_pin.sym} -400 630 0 0 {name=l22 lab=tap1}
C {sg13g2_pr/rhigh.sym} -400 700 0 0 {name=Rl6 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -400 670 0 0 {name=l23 lab=tap1}
C {devices/lab_pin.sym} -400 730 0 0 {name=l24 lab=tap0}
C {sg13g2_pr/rhigh.sym} -200 200 0 0 {name=Ru1 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 170 0 0 {name=l25 lab=tap7}
C {devices/lab_pin.sym} -200 230 0 0 {name=l26 lab=top0}
T {ten units from vdd, about 1 uA} -160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=Ru2 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 370 0 0 {name=l27 lab=tap8}
C {devices/lab_pin.sym} -200 430 0 0 {name=l28 lab=tap7}
C {sg13g2_pr/rhigh.sym} -200 500 0 0 {name=Ru3 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 470 0 0 {name=l29 lab=tap9}
C {devices/lab_pin.sym} -200 530 0 0 {name=l30 lab=tap8}
C {sg13g2_pr/rhigh.sym} -200 600 0 0 {name=Ru4 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 570 0 0 {name=l31 lab=tap10}
C {devices/lab_pin.sym} -200 630 0 0 {name=l32 lab=tap9}
C {sg13g2_pr/rhigh.sym} -200 700 0 0 {name=Ru5 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 670 0 0 {name=l33 lab=tap11}
C {devices/lab_pin.sym} -200 730 0 0 {name=l34 lab=tap10}
C {sg13g2_pr/rhigh.sym} -200 800 0 0 {name=Ru6 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 770 0 0 {name=l35 lab=tap12}
C {devices/lab_pin.sym} -200 830 0 0 {name=l36 lab=tap11}
C {sg13g2_pr/rhigh.sym} -200 900 0 0 {name=Ru7 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 870 0 0 {name=l37 lab=tap13}
C {devices/lab_pin.sym} -200 930 0 0 {name=l38 lab=tap12}
C {sg13g2_pr/rhigh.sym} -200 1000 0 0 {name=Ru8 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 970 0 0 {name=l39 lab=tap14}
C {devices/lab_pin.sym} -200 1030 0 0 {name=l40 lab=tap13}
C {sg13g2_pr/rhigh.sym} -200 1100 0 0 {name=Ru9 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 1070 0 0 {name=l41 lab=tap15}
C {devices/lab_pin.sym} -200 1130 0 0 {name=l42 lab=tap14}
C {sg13g2_pr/rhigh.sym} -200 1200 0 0 {name=Ru10 w=0.5e-6 l=16.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 1170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -200 1230 0 0 {name=l44 lab=tap15}
T {select and bypass inverters} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mi1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l45 lab=ladder0b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l47 lab=ladder0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l48 lab=vdd}
T {minimum inverter} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 lab=ladder0b}
C {devices/lab_pin.sym} 420 230 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l51 lab=ladder0}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=Mi3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l53 lab=ladder1b}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l55 lab=ladder1}
C {devices/lab_pin.sym} 720 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l57 lab=ladder1b}
C {devices/lab_pin.sym} 720 230 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 680 200 0 0 {name=l59 lab=ladder1}
C {devices/lab_pin.sym} 720 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mi5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l61 lab=ladder2b}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l63 lab=ladder2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mi6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l65 lab=ladder2b}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l67 lab=ladder2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=Mi7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l69 lab=ladder3b}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l71 lab=ladder3}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mi8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l73 lab=ladder3b}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l75 lab=ladder3}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Mi9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l77 lab=bypassb}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l79 lab=bypass}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mi10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 lab=bypassb}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l83 lab=bypass}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 lab=vss}
T {tap selection tree, transmission gates} 200 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l85 lab=tap0}
C {devices/lab_pin.sym} 220 630 0 0 {name=l86 lab=mux0_0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l87 lab=ladder0b}
C {devices/lab_pin.sym} 220 600 0 0 {name=l88 lab=vss}
T {passes 0.3 to 1.1 V} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 600 0 0 {name=Mt2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 630 0 0 {name=l89 lab=mux0_0}
C {devices/lab_pin.sym} 370 570 0 0 {name=l90 lab=tap0}
C {devices/lab_pin.sym} 330 600 0 0 {name=l91 lab=ladder0}
C {devices/lab_pin.sym} 370 600 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 600 0 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 0 {name=l93 lab=tap1}
C {devices/lab_pin.sym} 570 630 0 0 {name=l94 lab=mux0_0}
C {devices/lab_pin.sym} 530 600 0 0 {name=l95 lab=ladder0}
C {devices/lab_pin.sym} 570 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=Mt4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l97 lab=mux0_0}
C {devices/lab_pin.sym} 720 570 0 0 {name=l98 lab=tap1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l99 lab=ladder0b}
C {devices/lab_pin.sym} 720 600 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=Mt5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l101 lab=tap2}
C {devices/lab_pin.sym} 920 630 0 0 {name=l102 lab=mux0_1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l103 lab=ladder0b}
C {devices/lab_pin.sym} 920 600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 600 0 0 {name=Mt6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 630 0 0 {name=l105 lab=mux0_1}
C {devices/lab_pin.sym} 1070 570 0 0 {name=l106 lab=tap2}
C {devices/lab_pin.sym} 1030 600 0 0 {name=l107 lab=ladder0}
C {devices/lab_pin.sym} 1070 600 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 600 0 0 {name=Mt7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l109 lab=tap3}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l110 lab=mux0_1}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l111 lab=ladder0}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=Mt8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l113 lab=mux0_1}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l114 lab=tap3}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l115 lab=ladder0b}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Mt9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l117 lab=tap4}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l118 lab=mux0_2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l119 lab=ladder0b}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 600 0 0 {name=Mt10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l121 lab=mux0_2}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l122 lab=tap4}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l123 lab=ladder0}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 600 0 0 {name=Mt11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 570 0 0 {name=l125 lab=tap5}
C {devices/lab_pin.sym} 1970 630 0 0 {name=l126 lab=mux0_2}
C {devices/lab_pin.sym} 1930 600 0 0 {name=l127 lab=ladder0}
C {devices/lab_pin.sym} 1970 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Mt12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l129 lab=mux0_2}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l130 lab=tap5}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l131 lab=ladder0b}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=Mt13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 0 {name=l133 lab=iref}
C {devices/lab_pin.sym} 2320 630 0 0 {name=l134 lab=mux0_3}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l135 lab=ladder0b}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 600 0 0 {name=Mt14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 630 0 0 {name=l137 lab=mux0_3}
C {devices/lab_pin.sym} 2470 570 0 0 {name=l138 lab=iref}
C {devices/lab_pin.sym} 2430 600 0 0 {name=l139 lab=ladder0}
C {devices/lab_pin.sym} 2470 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 600 0 0 {name=Mt15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 570 0 0 {name=l141 lab=tap7}
C {devices/lab_pin.sym} 2670 630 0 0 {name=l142 lab=mux0_3}
C {devices/lab_pin.sym} 2630 600 0 0 {name=l143 lab=ladder0}
C {devices/lab_pin.sym} 2670 600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=Mt16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l145 lab=mux0_3}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l146 lab=tap7}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l147 lab=ladder0b}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=Mt17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l149 lab=tap8}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l150 lab=mux0_4}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l151 lab=ladder0b}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 600 0 0 {name=Mt18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3170 630 0 0 {name=l153 lab=mux0_4}
C {devices/lab_pin.sym} 3170 570 0 0 {name=l154 lab=tap8}
C {devices/lab_pin.sym} 3130 600 0 0 {name=l155 lab=ladder0}
C {devices/lab_pin.sym} 3170 600 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 600 0 0 {name=Mt19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3370 570 0 0 {name=l157 lab=tap9}
C {devices/lab_pin.sym} 3370 630 0 0 {name=l158 lab=mux0_4}
C {devices/lab_pin.sym} 3330 600 0 0 {name=l159 lab=ladder0}
C {devices/lab_pin.sym} 3370 600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=Mt20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 630 0 0 {name=l161 lab=mux0_4}
C {devices/lab_pin.sym} 3520 570 0 0 {name=l162 lab=tap9}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l163 lab=ladder0b}
C {devices/lab_pin.sym} 3520 600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=Mt21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3720 570 0 0 {name=l165 lab=tap10}
C {devices/lab_pin.sym} 3720 630 0 0 {name=l166 lab=mux0_5}
C {devices/lab_pin.sym} 3680 600 0 0 {name=l167 lab=ladder0b}
C {devices/lab_pin.sym} 3720 600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 600 0 0 {name=Mt22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3870 630 0 0 {name=l169 lab=mux0_5}
C {devices/lab_pin.sym} 3870 570 0 0 {name=l170 lab=tap10}
C {devices/lab_pin.sym} 3830 600 0 0 {name=l171 lab=ladder0}
C {devices/lab_pin.sym} 3870 600 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 600 0 0 {name=Mt23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4070 570 0 0 {name=l173 lab=tap11}
C {devices/lab_pin.sym} 4070 630 0 0 {name=l174 lab=mux0_5}
C {devices/lab_pin.sym} 4030 600 0 0 {name=l175 lab=ladder0}
C {devices/lab_pin.sym} 4070 600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=Mt24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 630 0 0 {name=l177 lab=mux0_5}
C {devices/lab_pin.sym} 4220 570 0 0 {name=l178 lab=tap11}
C {devices/lab_pin.sym} 4180 600 0 0 {name=l179 lab=ladder0b}
C {devices/lab_pin.sym} 4220 600 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 600 0 0 {name=Mt25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l181 lab=tap12}
C {devices/lab_pin.sym} 4420 630 0 0 {name=l182 lab=mux0_6}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l183 lab=ladder0b}
C {devices/lab_pin.sym} 4420 600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 600 0 0 {name=Mt26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4570 630 0 0 {name=l185 lab=mux0_6}
C {devices/lab_pin.sym} 4570 570 0 0 {name=l186 lab=tap12}
C {devices/lab_pin.sym} 4530 600 0 0 {name=l187 lab=ladder0}
C {devices/lab_pin.sym} 4570 600 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4750 600 0 0 {name=Mt27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4770 570 0 0 {name=l189 lab=tap13}
C {devices/lab_pin.sym} 4770 630 0 0 {name=l190 lab=mux0_6}
C {devices/lab_pin.sym} 4730 600 0 0 {name=l191 lab=ladder0}
C {devices/lab_pin.sym} 4770 600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=Mt28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4920 630 0 0 {name=l193 lab=mux0_6}
C {devices/lab_pin.sym} 4920 570 0 0 {name=l194 lab=tap13}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l195 lab=ladder0b}
C {devices/lab_pin.sym} 4920 600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 600 0 0 {name=Mt29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5120 570 0 0 {name=l197 lab=tap14}
C {devices/lab_pin.sym} 5120 630 0 0 {name=l198 lab=mux0_7}
C {devices/lab_pin.sym} 5080 600 0 0 {name=l199 lab=ladder0b}
C {devices/lab_pin.sym} 5120 600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 600 0 0 {name=Mt30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5270 630 0 0 {name=l201 lab=mux0_7}
C {devices/lab_pin.sym} 5270 570 0 0 {name=l202 lab=tap14}
C {devices/lab_pin.sym} 5230 600 0 0 {name=l203 lab=ladder0}
C {devices/lab_pin.sym} 5270 600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 600 0 0 {name=Mt31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5470 570 0 0 {name=l205 lab=tap15}
C {devices/lab_pin.sym} 5470 630 0 0 {name=l206 lab=mux0_7}
C {devices/lab_pin.sym} 5430 600 0 0 {name=l207 lab=ladder0}
C {devices/lab_pin.sym} 5470 600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 600 0 0 {name=Mt32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 630 0 0 {name=l209 lab=mux0_7}
C {devices/lab_pin.sym} 5620 570 0 0 {name=l210 lab=tap15}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l211 lab=ladder0b}
C {devices/lab_pin.sym} 5620 600 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mt33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l213 lab=mux0_0}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l214 lab=mux1_0}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l215 lab=ladder1b}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1100 0 0 {name=Mt34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 1130 0 0 {name=l217 lab=mux1_0}
C {devices/lab_pin.sym} 370 1070 0 0 {name=l218 lab=mux0_0}
C {devices/lab_pin.sym} 330 1100 0 0 {name=l219 lab=ladder1}
C {devices/lab_pin.sym} 370 1100 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1100 0 0 {name=Mt35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1070 0 0 {name=l221 lab=mux0_1}
C {devices/lab_pin.sym} 570 1130 0 0 {name=l222 lab=mux1_0}
C {devices/lab_pin.sym} 530 1100 0 0 {name=l223 lab=ladder1}
C {devices/lab_pin.sym} 570 1100 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=Mt36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l225 lab=mux1_0}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l226 lab=mux0_1}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l227 lab=ladder1b}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=Mt37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l229 lab=mux0_2}
C {devices/lab_pin.sym} 920 1130 0 0 {name=l230 lab=mux1_1}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l231 lab=ladder1b}
C {devices/lab_pin.sym} 920 1100 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1100 0 0 {name=Mt38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1130 0 0 {name=l233 lab=mux1_1}
C {devices/lab_pin.sym} 1070 1070 0 0 {name=l234 lab=mux0_2}
C {devices/lab_pin.sym} 1030 1100 0 0 {name=l235 lab=ladder1}
C {devices/lab_pin.sym} 1070 1100 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1100 0 0 {name=Mt39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1070 0 0 {name=l237 lab=mux0_3}
C {devices/lab_pin.sym} 1270 1130 0 0 {name=l238 lab=mux1_1}
C {devices/lab_pin.sym} 1230 1100 0 0 {name=l239 lab=ladder1}
C {devices/lab_pin.sym} 1270 1100 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=Mt40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l241 lab=mux1_1}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l242 lab=mux0_3}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l243 lab=ladder1b}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Mt41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l245 lab=mux0_4}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l246 lab=mux1_2}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l247 lab=ladder1b}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1100 0 0 {name=Mt42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 1130 0 0 {name=l249 lab=mux1_2}
C {devices/lab_pin.sym} 1770 1070 0 0 {name=l250 lab=mux0_4}
C {devices/lab_pin.sym} 1730 1100 0 0 {name=l251 lab=ladder1}
C {devices/lab_pin.sym} 1770 1100 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1100 0 0 {name=Mt43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1970 1070 0 0 {name=l253 lab=mux0_5}
C {devices/lab_pin.sym} 1970 1130 0 0 {name=l254 lab=mux1_2}
C {devices/lab_pin.sym} 1930 1100 0 0 {name=l255 lab=ladder1}
C {devices/lab_pin.sym} 1970 1100 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=Mt44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l257 lab=mux1_2}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l258 lab=mux0_5}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l259 lab=ladder1b}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1100 0 0 {name=Mt45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 1070 0 0 {name=l261 lab=mux0_6}
C {devices/lab_pin.sym} 2320 1130 0 0 {name=l262 lab=mux1_3}
C {devices/lab_pin.sym} 2280 1100 0 0 {name=l263 lab=ladder1b}
C {devices/lab_pin.sym} 2320 1100 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1100 0 0 {name=Mt46 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2470 1130 0 0 {name=l265 lab=mux1_3}
C {devices/lab_pin.sym} 2470 1070 0 0 {name=l266 lab=mux0_6}
C {devices/lab_pin.sym} 2430 1100 0 0 {name=l267 lab=ladder1}
C {devices/lab_pin.sym} 2470 1100 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1100 0 0 {name=Mt47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1070 0 0 {name=l269 lab=mux0_7}
C {devices/lab_pin.sym} 2670 1130 0 0 {name=l270 lab=mux1_3}
C {devices/lab_pin.sym} 2630 1100 0 0 {name=l271 lab=ladder1}
C {devices/lab_pin.sym} 2670 1100 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=Mt48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=l273 lab=mux1_3}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=l274 lab=mux0_7}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l275 lab=ladder1b}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mt49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l277 lab=mux1_0}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l278 lab=mux2_0}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l279 lab=ladder2b}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1600 0 0 {name=Mt50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 1630 0 0 {name=l281 lab=mux2_0}
C {devices/lab_pin.sym} 370 1570 0 0 {name=l282 lab=mux1_0}
C {devices/lab_pin.sym} 330 1600 0 0 {name=l283 lab=ladder2}
C {devices/lab_pin.sym} 370 1600 0 0 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1600 0 0 {name=Mt51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 1570 0 0 {name=l285 lab=mux1_1}
C {devices/lab_pin.sym} 570 1630 0 0 {name=l286 lab=mux2_0}
C {devices/lab_pin.sym} 530 1600 0 0 {name=l287 lab=ladder2}
C {devices/lab_pin.sym} 570 1600 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=Mt52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l289 lab=mux2_0}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l290 lab=mux1_1}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l291 lab=ladder2b}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mt53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l293 lab=mux1_2}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l294 lab=mux2_1}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l295 lab=ladder2b}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 1600 0 0 {name=Mt54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 1630 0 0 {name=l297 lab=mux2_1}
C {devices/lab_pin.sym} 1070 1570 0 0 {name=l298 lab=mux1_2}
C {devices/lab_pin.sym} 1030 1600 0 0 {name=l299 lab=ladder2}
C {devices/lab_pin.sym} 1070 1600 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1600 0 0 {name=Mt55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 1570 0 0 {name=l301 lab=mux1_3}
C {devices/lab_pin.sym} 1270 1630 0 0 {name=l302 lab=mux2_1}
C {devices/lab_pin.sym} 1230 1600 0 0 {name=l303 lab=ladder2}
C {devices/lab_pin.sym} 1270 1600 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=Mt56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 0 {name=l305 lab=mux2_1}
C {devices/lab_pin.sym} 1420 1570 0 0 {name=l306 lab=mux1_3}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l307 lab=ladder2b}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=Mt57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l309 lab=mux2_0}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l310 lab=vsel}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l311 lab=ladder3b}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 2100 0 0 {name=Mt58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 2130 0 0 {name=l313 lab=vsel}
C {devices/lab_pin.sym} 370 2070 0 0 {name=l314 lab=mux2_0}
C {devices/lab_pin.sym} 330 2100 0 0 {name=l315 lab=ladder3}
C {devices/lab_pin.sym} 370 2100 0 0 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 2100 0 0 {name=Mt59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 2070 0 0 {name=l317 lab=mux2_1}
C {devices/lab_pin.sym} 570 2130 0 0 {name=l318 lab=vsel}
C {devices/lab_pin.sym} 530 2100 0 0 {name=l319 lab=ladder3}
C {devices/lab_pin.sym} 570 2100 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2100 0 0 {name=Mt60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l321 lab=vsel}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l322 lab=mux2_1}
C {devices/lab_pin.sym} 680 2100 0 0 {name=l323 lab=ladder3b}
C {devices/lab_pin.sym} 720 2100 0 0 {name=l324 lab=vdd}
T {unity-gain buffer} 200 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3100 0 0 {name=Mtail l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 0 {name=l325 lab=tail}
C {devices/lab_pin.sym} 220 3130 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l327 lab=iref}
C {devices/lab_pin.sym} 220 3100 0 0 {name=l328 lab=vss}
T {three Mrep units, about 3 uA} 240 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2900 0 0 {name=Min1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2870 0 0 {name=l329 lab=diode}
C {devices/lab_pin.sym} 120 2930 0 0 {name=l330 lab=tail}
C {devices/lab_pin.sym} 80 2900 0 0 {name=l331 lab=vbuf}
C {devices/lab_pin.sym} 120 2900 0 0 {name=l332 lab=vss}
T {feedback input, long for low flicker} 140 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2900 0 0 {name=Min2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 0 {name=l333 lab=stage1}
C {devices/lab_pin.sym} 420 2930 0 0 {name=l334 lab=tail}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l335 lab=vsel}
C {devices/lab_pin.sym} 420 2900 0 0 {name=l336 lab=vss}
T {tap input} 440 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2750 0 0 {name=Mload1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2780 0 0 {name=l337 lab=diode}
C {devices/lab_pin.sym} 120 2720 0 0 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 80 2750 0 0 {name=l339 lab=diode}
C {devices/lab_pin.sym} 120 2750 0 0 {name=l340 lab=vdd}
T {mirror load, wide for headroom at the top codes} 140 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2750 0 0 {name=Mload2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2780 0 0 {name=l341 lab=stage1}
C {devices/lab_pin.sym} 420 2720 0 0 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 380 2750 0 0 {name=l343 lab=diode}
C {devices/lab_pin.sym} 420 2750 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2750 0 0 {name=Mout l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2780 0 0 {name=l345 lab=vbuf}
C {devices/lab_pin.sym} 820 2720 0 0 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 780 2750 0 0 {name=l347 lab=stage1}
C {devices/lab_pin.sym} 820 2750 0 0 {name=l348 lab=vdd}
T {pull-up, its gate swings freely on a step up} 840 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2900 0 0 {name=Mpull l=0.6u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 0 {name=l349 lab=vbuf}
C {devices/lab_pin.sym} 820 2930 0 0 {name=l350 lab=vss}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l351 lab=nbias}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l352 lab=vss}
T {2.5 Mrep units, about 2.7 uA at rest} 840 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 2950 0 0 {name=Rab w=0.5e-6 l=1470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 2920 0 0 {name=l353 lab=iref}
C {devices/lab_pin.sym} 1100 2980 0 0 {name=l354 lab=nbias}
T {4 Mohm holds nbias at the replica gate, 0.9 us with Cab} 1140 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2800 0 0 {name=Cab model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2770 0 0 {name=l355 lab=stage1}
C {devices/lab_pin.sym} 1100 2830 0 0 {name=l356 lab=nbias}
T {lifts nbias as stage1 rises, so a step down is not slew limited} 1140 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 2800 0 0 {name=Cc model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2770 0 0 {name=l357 lab=stage1}
C {devices/lab_pin.sym} 1400 2830 0 0 {name=l358 lab=zero}
T {38 fF Miller capacitor} 1440 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 2950 0 0 {name=Rz w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 2920 0 0 {name=l359 lab=zero}
C {devices/lab_pin.sym} 1400 2980 0 0 {name=l360 lab=vbuf}
T {10 kohm moves the zero out} 1440 2930 0 0 0.2 0.2 {}
T {vgate filter} 1800 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1800 2850 0 0 {name=Rf w=0.5e-6 l=1470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 2820 0 0 {name=l361 lab=vbuf}
C {devices/lab_pin.sym} 1800 2880 0 0 {name=l362 lab=vgate}
T {4 Mohm, corner near 20 kHz with Cf alone and lower with the core's gates} 1840 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2850 0 0 {name=Cf model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2820 0 0 {name=l363 lab=vfilt}
C {devices/lab_pin.sym} 2100 2880 0 0 {name=l364 lab=vss}
T {2 pF, sets the filtered noise at 1 MHz} 2140 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2850 0 0 {name=Mbyp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2820 0 0 {name=l365 lab=vbuf}
C {devices/lab_pin.sym} 2420 2880 0 0 {name=l366 lab=vgate}
C {devices/lab_pin.sym} 2380 2850 0 0 {name=l367 lab=bypass}
C {devices/lab_pin.sym} 2420 2850 0 0 {name=l368 lab=vss}
T {bypass, a few kohm on} 2440 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 2850 0 0 {name=Mbyp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 2880 0 0 {name=l369 lab=vgate}
C {devices/lab_pin.sym} 2570 2820 0 0 {name=l370 lab=vbuf}
C {devices/lab_pin.sym} 2530 2850 0 0 {name=l371 lab=bypassb}
C {devices/lab_pin.sym} 2570 2850 0 0 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3100 0 0 {name=Meng1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3070 0 0 {name=l373 lab=vgate}
C {devices/lab_pin.sym} 2420 3130 0 0 {name=l374 lab=vfilt}
C {devices/lab_pin.sym} 2380 3100 0 0 {name=l375 lab=bypassb}
C {devices/lab_pin.sym} 2420 3100 0 0 {name=l376 lab=vss}
T {connects Cf once engaged, wide for low noise} 2440 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 3100 0 0 {name=Meng2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 3130 0 0 {name=l377 lab=vfilt}
C {devices/lab_pin.sym} 2570 3070 0 0 {name=l378 lab=vgate}
C {devices/lab_pin.sym} 2530 3100 0 0 {name=l379 lab=bypass}
C {devices/lab_pin.sym} 2570 3100 0 0 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3350 0 0 {name=Mpre1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3320 0 0 {name=l381 lab=vbuf}
C {devices/lab_pin.sym} 2420 3380 0 0 {name=l382 lab=vpre}
C {devices/lab_pin.sym} 2380 3350 0 0 {name=l383 lab=bypass}
C {devices/lab_pin.sym} 2420 3350 0 0 {name=l384 lab=vss}
T {precharges Cf while bypassed} 2440 3330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 3350 0 0 {name=Mpre2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 3380 0 0 {name=l385 lab=vpre}
C {devices/lab_pin.sym} 2570 3320 0 0 {name=l386 lab=vbuf}
C {devices/lab_pin.sym} 2530 3350 0 0 {name=l387 lab=bypassb}
C {devices/lab_pin.sym} 2570 3350 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/rhigh.sym} 2800 3350 0 0 {name=Rp w=0.5e-6 l=5.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 3320 0 0 {name=l389 lab=vpre}
C {devices/lab_pin.sym} 2800 3380 0 0 {name=l390 lab=vfilt}
T {15 kohm, Cf follows vbuf within 30 ns} 2840 3330 0 0 0.2 0.2 {}
T {Cf is charged from vbuf while bypassed, so engaging moves vgate by only the switch charge.} 1800 3550 0 0 0.2 0.2 {}
T {wire estimates} 200 3300 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 3450 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 3420 0 0 {name=l391 lab=vgate}
C {devices/lab_pin.sym} 200 3480 0 0 {name=l392 lab=vss}
T {wire estimate} 240 3430 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 3450 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 3420 0 0 {name=l393 lab=vsel}
C {devices/lab_pin.sym} 400 3480 0 0 {name=l394 lab=vss}
C {devices/capa.sym} 600 3450 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 3420 0 0 {name=l395 lab=vbuf}
C {devices/lab_pin.sym} 600 3480 0 0 {name=l396 lab=vss}
C {devices/capa.sym} 800 3450 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 3420 0 0 {name=l397 lab=ladder0b}
C {devices/lab_pin.sym} 800 3480 0 0 {name=l398 lab=vss}
C {devices/capa.sym} 1000 3450 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 3420 0 0 {name=l399 lab=ladder1b}
C {devices/lab_pin.sym} 1000 3480 0 0 {name=l400 lab=vss}
C {devices/capa.sym} 1200 3450 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 3420 0 0 {name=l401 lab=ladder2b}
C {devices/lab_pin.sym} 1200 3480 0 0 {name=l402 lab=vss}
C {devices/capa.sym} 1400 3450 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 3420 0 0 {name=l403 lab=ladder3b}
C {devices/lab_pin.sym} 1400 3480 0 0 {name=l404 lab=vss}
